eq2_1 output in every input state, on the extracted netlist

* each input state holds for 10 ns, A0 A1 B0 B1 counting from the most
* significant bit; the output node is called out, because ngspice reads a
* vector named eq as its comparison operator
vpwr vdd 0 {vdd}
vb1 b1 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
vb0 b0 0 pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 40n)
va1 a1 0 pulse(0 {vdd} 40n 0.1n 0.1n 39.9n 80n)
va0 a0 0 pulse(0 {vdd} 80n 0.1n 0.1n 79.9n 160n)
xdut a0 a1 b0 b1 0 0 vdd vdd out eq2_1

.control
set num_threads=1
tran 10p 160n 0 100p

let supply = v(vdd)[0]
let wrong = 0
let right = 0
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit_a0 = floor($state / 8) - 2 * floor($state / 16)
  let bit_a1 = floor($state / 4) - 2 * floor($state / 8)
  let bit_b0 = floor($state / 2) - 2 * floor($state / 4)
  let bit_b1 = $state - 2 * floor($state / 2)
  let expected = (1 - abs(bit_a0 - bit_b0)) * (1 - abs(bit_a1 - bit_b1))
  let sample = $state * 10e-9 + 9e-9
  meas tran level find v(out) at=$&sample >> levels.txt
  if abs(level / supply - expected) > 0.1
    let wrong = wrong + 1
  else
    let right = right + 1
  end
end
echo wrong_states = $&wrong
echo right_states = $&right
.endc

.end
