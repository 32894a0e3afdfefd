xor3_1 chain, four stages through each input and a fan-out of four

* supply and source
vpwr vdd 0 {vdd}
vsource source 0 pwl(0 0 0.5n 0 0.6n {vdd} 4.5n {vdd} 4.6n 0)

* stages 1 to 4 hold the two other inputs, in port order, at 00, 01, 11 and
* 10, so that the chain takes every side state once, stages 1 and 3 follow
* their input, stages 2 and 4 invert it, and every stage sees both edges

* chain through A
xa0 source 0 0 0 0 vdd vdd a0 xor3_1
xa1 a0 0 0 0 0 vdd vdd a1 xor3_1
xa2 a1 0 vdd 0 0 vdd vdd a2 xor3_1
xa3 a2 vdd vdd 0 0 vdd vdd a3 xor3_1
xa4 a3 vdd 0 0 0 vdd vdd a4 xor3_1
* fan-out of four
xa5 a4 0 0 0 0 vdd vdd a5 xor3_1
xa6 a4 0 0 0 0 vdd vdd a6 xor3_1
xa7 a4 0 0 0 0 vdd vdd a7 xor3_1
xa8 a4 0 0 0 0 vdd vdd a8 xor3_1

* chain through B
xb0 0 source 0 0 0 vdd vdd b0 xor3_1
xb1 0 b0 0 0 0 vdd vdd b1 xor3_1
xb2 0 b1 vdd 0 0 vdd vdd b2 xor3_1
xb3 vdd b2 vdd 0 0 vdd vdd b3 xor3_1
xb4 vdd b3 0 0 0 vdd vdd b4 xor3_1
* fan-out of four
xb5 0 b4 0 0 0 vdd vdd b5 xor3_1
xb6 0 b4 0 0 0 vdd vdd b6 xor3_1
xb7 0 b4 0 0 0 vdd vdd b7 xor3_1
xb8 0 b4 0 0 0 vdd vdd b8 xor3_1

* chain through C
xc0 0 0 source 0 0 vdd vdd c0 xor3_1
xc1 0 0 c0 0 0 vdd vdd c1 xor3_1
xc2 0 vdd c1 0 0 vdd vdd c2 xor3_1
xc3 vdd vdd c2 0 0 vdd vdd c3 xor3_1
xc4 vdd 0 c3 0 0 vdd vdd c4 xor3_1
* fan-out of four
xc5 0 0 c4 0 0 vdd vdd c5 xor3_1
xc6 0 0 c4 0 0 vdd vdd c6 xor3_1
xc7 0 0 c4 0 0 vdd vdd c7 xor3_1
xc8 0 0 c4 0 0 vdd vdd c8 xor3_1
.control
set num_threads=1
tran 1p 9n 0 2p

let supply = v(vdd)[0]
let half = 0.5 * supply
let lower = 0.2 * supply
let upper = 0.8 * supply

* crossings of every chain node, in the window of the source's rising edge
* (first) and of its falling edge (second). A node that crosses the wrong
* way, or outside its window, fails its measure and voids the run. meas
* prints in seconds, so its lines go to crossings.txt and only the figures
* in ps reach the log.
foreach chain a b c
  foreach node 0 1 2 3 4
    set first = rise
    set second = fall
    if ($node eq 2) or ($node eq 3)
      set first = fall
      set second = rise
    end
    meas tran {$chain}{$node}_first_half when v({$chain}{$node})=$&half {$first}=1 from=0 to=4.5n >> crossings.txt
    meas tran {$chain}{$node}_first_lower when v({$chain}{$node})=$&lower {$first}=1 from=0 to=4.5n >> crossings.txt
    meas tran {$chain}{$node}_first_upper when v({$chain}{$node})=$&upper {$first}=1 from=0 to=4.5n >> crossings.txt
    meas tran {$chain}{$node}_second_half when v({$chain}{$node})=$&half {$second}=1 from=4.5n to=9n >> crossings.txt
    meas tran {$chain}{$node}_second_lower when v({$chain}{$node})=$&lower {$second}=1 from=4.5n to=9n >> crossings.txt
    meas tran {$chain}{$node}_second_upper when v({$chain}{$node})=$&upper {$second}=1 from=4.5n to=9n >> crossings.txt
  end
end

* delay and input slew of each stage in ps, and the mean stage delay
foreach chain a b c
  let sum = 0
  set previous = 0
  foreach stage 1 2 3 4
    foreach edge first second
      let delay = ({$chain}{$stage}_{$edge}_half - {$chain}{$previous}_{$edge}_half) * 1e12
      let slew = abs({$chain}{$previous}_{$edge}_upper - {$chain}{$previous}_{$edge}_lower) * 1e12
      echo {$chain}{$stage}_{$edge}_ps = $&delay
      echo {$chain}{$stage}_{$edge}_slew_ps = $&slew
      let sum = sum + delay
    end
    set previous = $stage
  end
  let mean = sum / 8
  echo {$chain}_stage_ps = $&mean
end

* swing, the highest low level and the lowest high level of any stage's
* output in any chain, in percent of the supply
let low = -100
let high = 200
foreach chain a b c
  foreach stage 0 1 2 3 4 5 6 7 8
    let level = 100 * vecmin(v({$chain}{$stage})) / supply
    if level > low
      let low = level
    end
    let level = 100 * vecmax(v({$chain}{$stage})) / supply
    if level < high
      let high = level
    end
  end
end
echo low_pct = $&low
echo high_pct = $&high
.endc

.end
