eq2_1 chains on the schematic, four stages through each input, then a fan-out of four

.include corner.spice
.include eq2_1.spice

* supply and source
vpwr vdd 0 {vdd}
vsource source 0 pwl(0 0 0.5n 0 0.6n {vdd} 4.5n {vdd} 4.6n 0)

* each chain holds its input's partner low (p0) or high (p1) and the other pair
* low, so that EQ rises through the four series pfets in the p0 chains

* chain through A0, B0 low
xa0p0_1 source 0 0 0 0 0 vdd vdd a0p0_1 eq2_1
xa0p0_2 a0p0_1 0 0 0 0 0 vdd vdd a0p0_2 eq2_1
xa0p0_3 a0p0_2 0 0 0 0 0 vdd vdd a0p0_3 eq2_1
xa0p0_4 a0p0_3 0 0 0 0 0 vdd vdd a0p0_4 eq2_1
xa0p0_5 a0p0_4 0 0 0 0 0 vdd vdd a0p0_5 eq2_1
xa0p0_6 a0p0_4 0 0 0 0 0 vdd vdd a0p0_6 eq2_1
xa0p0_7 a0p0_4 0 0 0 0 0 vdd vdd a0p0_7 eq2_1
xa0p0_8 a0p0_4 0 0 0 0 0 vdd vdd a0p0_8 eq2_1

* chain through A0, B0 high
xa0p1_1 source 0 vdd 0 0 0 vdd vdd a0p1_1 eq2_1
xa0p1_2 a0p1_1 0 vdd 0 0 0 vdd vdd a0p1_2 eq2_1
xa0p1_3 a0p1_2 0 vdd 0 0 0 vdd vdd a0p1_3 eq2_1
xa0p1_4 a0p1_3 0 vdd 0 0 0 vdd vdd a0p1_4 eq2_1
xa0p1_5 a0p1_4 0 vdd 0 0 0 vdd vdd a0p1_5 eq2_1
xa0p1_6 a0p1_4 0 vdd 0 0 0 vdd vdd a0p1_6 eq2_1
xa0p1_7 a0p1_4 0 vdd 0 0 0 vdd vdd a0p1_7 eq2_1
xa0p1_8 a0p1_4 0 vdd 0 0 0 vdd vdd a0p1_8 eq2_1

* chain through A1, B1 low
xa1p0_1 0 source 0 0 0 0 vdd vdd a1p0_1 eq2_1
xa1p0_2 0 a1p0_1 0 0 0 0 vdd vdd a1p0_2 eq2_1
xa1p0_3 0 a1p0_2 0 0 0 0 vdd vdd a1p0_3 eq2_1
xa1p0_4 0 a1p0_3 0 0 0 0 vdd vdd a1p0_4 eq2_1
xa1p0_5 0 a1p0_4 0 0 0 0 vdd vdd a1p0_5 eq2_1
xa1p0_6 0 a1p0_4 0 0 0 0 vdd vdd a1p0_6 eq2_1
xa1p0_7 0 a1p0_4 0 0 0 0 vdd vdd a1p0_7 eq2_1
xa1p0_8 0 a1p0_4 0 0 0 0 vdd vdd a1p0_8 eq2_1

* chain through A1, B1 high
xa1p1_1 0 source 0 vdd 0 0 vdd vdd a1p1_1 eq2_1
xa1p1_2 0 a1p1_1 0 vdd 0 0 vdd vdd a1p1_2 eq2_1
xa1p1_3 0 a1p1_2 0 vdd 0 0 vdd vdd a1p1_3 eq2_1
xa1p1_4 0 a1p1_3 0 vdd 0 0 vdd vdd a1p1_4 eq2_1
xa1p1_5 0 a1p1_4 0 vdd 0 0 vdd vdd a1p1_5 eq2_1
xa1p1_6 0 a1p1_4 0 vdd 0 0 vdd vdd a1p1_6 eq2_1
xa1p1_7 0 a1p1_4 0 vdd 0 0 vdd vdd a1p1_7 eq2_1
xa1p1_8 0 a1p1_4 0 vdd 0 0 vdd vdd a1p1_8 eq2_1

* chain through B0, A0 low
xb0p0_1 0 0 source 0 0 0 vdd vdd b0p0_1 eq2_1
xb0p0_2 0 0 b0p0_1 0 0 0 vdd vdd b0p0_2 eq2_1
xb0p0_3 0 0 b0p0_2 0 0 0 vdd vdd b0p0_3 eq2_1
xb0p0_4 0 0 b0p0_3 0 0 0 vdd vdd b0p0_4 eq2_1
xb0p0_5 0 0 b0p0_4 0 0 0 vdd vdd b0p0_5 eq2_1
xb0p0_6 0 0 b0p0_4 0 0 0 vdd vdd b0p0_6 eq2_1
xb0p0_7 0 0 b0p0_4 0 0 0 vdd vdd b0p0_7 eq2_1
xb0p0_8 0 0 b0p0_4 0 0 0 vdd vdd b0p0_8 eq2_1

* chain through B0, A0 high
xb0p1_1 vdd 0 source 0 0 0 vdd vdd b0p1_1 eq2_1
xb0p1_2 vdd 0 b0p1_1 0 0 0 vdd vdd b0p1_2 eq2_1
xb0p1_3 vdd 0 b0p1_2 0 0 0 vdd vdd b0p1_3 eq2_1
xb0p1_4 vdd 0 b0p1_3 0 0 0 vdd vdd b0p1_4 eq2_1
xb0p1_5 vdd 0 b0p1_4 0 0 0 vdd vdd b0p1_5 eq2_1
xb0p1_6 vdd 0 b0p1_4 0 0 0 vdd vdd b0p1_6 eq2_1
xb0p1_7 vdd 0 b0p1_4 0 0 0 vdd vdd b0p1_7 eq2_1
xb0p1_8 vdd 0 b0p1_4 0 0 0 vdd vdd b0p1_8 eq2_1

* chain through B1, A1 low
xb1p0_1 0 0 0 source 0 0 vdd vdd b1p0_1 eq2_1
xb1p0_2 0 0 0 b1p0_1 0 0 vdd vdd b1p0_2 eq2_1
xb1p0_3 0 0 0 b1p0_2 0 0 vdd vdd b1p0_3 eq2_1
xb1p0_4 0 0 0 b1p0_3 0 0 vdd vdd b1p0_4 eq2_1
xb1p0_5 0 0 0 b1p0_4 0 0 vdd vdd b1p0_5 eq2_1
xb1p0_6 0 0 0 b1p0_4 0 0 vdd vdd b1p0_6 eq2_1
xb1p0_7 0 0 0 b1p0_4 0 0 vdd vdd b1p0_7 eq2_1
xb1p0_8 0 0 0 b1p0_4 0 0 vdd vdd b1p0_8 eq2_1

* chain through B1, A1 high
xb1p1_1 0 vdd 0 source 0 0 vdd vdd b1p1_1 eq2_1
xb1p1_2 0 vdd 0 b1p1_1 0 0 vdd vdd b1p1_2 eq2_1
xb1p1_3 0 vdd 0 b1p1_2 0 0 vdd vdd b1p1_3 eq2_1
xb1p1_4 0 vdd 0 b1p1_3 0 0 vdd vdd b1p1_4 eq2_1
xb1p1_5 0 vdd 0 b1p1_4 0 0 vdd vdd b1p1_5 eq2_1
xb1p1_6 0 vdd 0 b1p1_4 0 0 vdd vdd b1p1_6 eq2_1
xb1p1_7 0 vdd 0 b1p1_4 0 0 vdd vdd b1p1_7 eq2_1
xb1p1_8 0 vdd 0 b1p1_4 0 0 vdd vdd b1p1_8 eq2_1

.control
set num_threads=1
tran 1p 9n 0 2p
let half = 0.5 * v(vdd)[0]

* each stage's delay on the source's rise (first) and fall (second), as the
* first crossing of half the supply in each window, whichever way it goes.
* meas prints in seconds, so its lines go to crossings.txt.
setcs chains = ( a0p0 a0p1 a1p0 a1p1 b0p0 b0p1 b1p0 b1p1 )
foreach chain $chains
  let sum = 0
  let worst = 0
  set previous = source
  foreach stage 1 2 3 4
    meas tran first trig v($previous) val=$&half cross=1 targ v({$chain}_{$stage}) val=$&half cross=1 >> crossings.txt
    meas tran second trig v($previous) val=$&half cross=1 td=4.5n targ v({$chain}_{$stage}) val=$&half cross=1 td=4.5n >> crossings.txt
    foreach edge first second
      let delay = $edge * 1e12
      echo {$chain}_{$stage}_{$edge}_ps = $&delay
      let sum = sum + delay
      if delay > worst
        let worst = delay
      end
      unlet delay
    end
    unlet first
    unlet second
    set previous = {$chain}_{$stage}
  end
  let mean = sum / 8
  echo {$chain}_stage_ps = $&mean
  echo {$chain}_worst_ps = $&worst
end
.endc

.end
