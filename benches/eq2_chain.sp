eq2_1 chain, four stages through each input and a fan-out of four

* supply and source
vpwr vdd 0 {vdd}
vsource source 0 pwl(0 0 0.5n 0 0.6n {vdd} 4.5n {vdd} 4.6n 0)

* stages 1 to 4 hold the three other inputs, in port order, in the four side
* states that pass the edge, so that the chain takes every one of them once,
* stages 1 and 3 follow their input, stages 2 and 4 invert it, and every stage
* sees both edges. The nets of chain a0 are a0_0 to a0_8.

* chain through A0
xa0_0 source 0 vdd 0 0 0 vdd vdd a0_0 eq2_1
xa0_1 a0_0 0 vdd 0 0 0 vdd vdd a0_1 eq2_1
xa0_2 a0_1 0 0 0 0 0 vdd vdd a0_2 eq2_1
xa0_3 a0_2 vdd vdd vdd 0 0 vdd vdd a0_3 eq2_1
xa0_4 a0_3 vdd 0 vdd 0 0 vdd vdd a0_4 eq2_1
* fan-out of four
xa0_5 a0_4 0 0 0 0 0 vdd vdd a0_5 eq2_1
xa0_6 a0_4 0 0 0 0 0 vdd vdd a0_6 eq2_1
xa0_7 a0_4 0 0 0 0 0 vdd vdd a0_7 eq2_1
xa0_8 a0_4 0 0 0 0 0 vdd vdd a0_8 eq2_1

* chain through A1
xa1_0 0 source 0 vdd 0 0 vdd vdd a1_0 eq2_1
xa1_1 0 a1_0 0 vdd 0 0 vdd vdd a1_1 eq2_1
xa1_2 0 a1_1 0 0 0 0 vdd vdd a1_2 eq2_1
xa1_3 vdd a1_2 vdd vdd 0 0 vdd vdd a1_3 eq2_1
xa1_4 vdd a1_3 vdd 0 0 0 vdd vdd a1_4 eq2_1
* fan-out of four
xa1_5 0 a1_4 0 0 0 0 vdd vdd a1_5 eq2_1
xa1_6 0 a1_4 0 0 0 0 vdd vdd a1_6 eq2_1
xa1_7 0 a1_4 0 0 0 0 vdd vdd a1_7 eq2_1
xa1_8 0 a1_4 0 0 0 0 vdd vdd a1_8 eq2_1

* chain through B0
xb0_0 vdd 0 source 0 0 0 vdd vdd b0_0 eq2_1
xb0_1 vdd 0 b0_0 0 0 0 vdd vdd b0_1 eq2_1
xb0_2 0 0 b0_1 0 0 0 vdd vdd b0_2 eq2_1
xb0_3 vdd vdd b0_2 vdd 0 0 vdd vdd b0_3 eq2_1
xb0_4 0 vdd b0_3 vdd 0 0 vdd vdd b0_4 eq2_1
* fan-out of four
xb0_5 0 0 b0_4 0 0 0 vdd vdd b0_5 eq2_1
xb0_6 0 0 b0_4 0 0 0 vdd vdd b0_6 eq2_1
xb0_7 0 0 b0_4 0 0 0 vdd vdd b0_7 eq2_1
xb0_8 0 0 b0_4 0 0 0 vdd vdd b0_8 eq2_1

* chain through B1
xb1_0 0 vdd 0 source 0 0 vdd vdd b1_0 eq2_1
xb1_1 0 vdd 0 b1_0 0 0 vdd vdd b1_1 eq2_1
xb1_2 0 0 0 b1_1 0 0 vdd vdd b1_2 eq2_1
xb1_3 vdd vdd vdd b1_2 0 0 vdd vdd b1_3 eq2_1
xb1_4 vdd 0 vdd b1_3 0 0 vdd vdd b1_4 eq2_1
* fan-out of four
xb1_5 0 0 0 b1_4 0 0 vdd vdd b1_5 eq2_1
xb1_6 0 0 0 b1_4 0 0 vdd vdd b1_6 eq2_1
xb1_7 0 0 0 b1_4 0 0 vdd vdd b1_7 eq2_1
xb1_8 0 0 0 b1_4 0 0 vdd vdd b1_8 eq2_1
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
foreach chain a0 a1 b0 b1
  foreach node 0 1 2 3 4
    set first = rise
    set second = fall
    if ($node eq 2) or ($node eq 3)
      set first = fall
      set second = rise
    end
    meas tran {$chain}_{$node}_first_half when v({$chain}_{$node})=$&half {$first}=1 from=0 to=4.5n >> crossings.txt
    meas tran {$chain}_{$node}_first_lower when v({$chain}_{$node})=$&lower {$first}=1 from=0 to=4.5n >> crossings.txt
    meas tran {$chain}_{$node}_first_upper when v({$chain}_{$node})=$&upper {$first}=1 from=0 to=4.5n >> crossings.txt
    meas tran {$chain}_{$node}_second_half when v({$chain}_{$node})=$&half {$second}=1 from=4.5n to=9n >> crossings.txt
    meas tran {$chain}_{$node}_second_lower when v({$chain}_{$node})=$&lower {$second}=1 from=4.5n to=9n >> crossings.txt
    meas tran {$chain}_{$node}_second_upper when v({$chain}_{$node})=$&upper {$second}=1 from=4.5n to=9n >> crossings.txt
  end
end

* delay and input slew of each stage in ps, and the mean stage delay
foreach chain a0 a1 b0 b1
  let sum = 0
  set previous = 0
  foreach stage 1 2 3 4
    foreach edge first second
      let delay = ({$chain}_{$stage}_{$edge}_half - {$chain}_{$previous}_{$edge}_half) * 1e12
      let slew = abs({$chain}_{$previous}_{$edge}_upper - {$chain}_{$previous}_{$edge}_lower) * 1e12
      echo {$chain}_{$stage}_{$edge}_ps = $&delay
      echo {$chain}_{$stage}_{$edge}_slew_ps = $&slew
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
foreach chain a0 a1 b0 b1
  foreach stage 0 1 2 3 4 5 6 7 8
    let level = 100 * vecmin(v({$chain}_{$stage})) / supply
    if level > low
      let low = level
    end
    let level = 100 * vecmax(v({$chain}_{$stage})) / supply
    if level < high
      let high = level
    end
  end
end
echo low_pct = $&low
echo high_pct = $&high
.endc

.end
