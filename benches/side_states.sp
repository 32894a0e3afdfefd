xor2_1 and xnor2_1 delays in each side state, extracted netlists at tt

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../build/extracted/xor2_1.spice
.include ../build/extracted/xnor2_1.spice
.temp 25

* supply and one input ramp, rising at 0.5 ns and falling at 2.5 ns
vpwr vdd 0 1.8
vramp ramp 0 pwl(0 0 0.5n 0 0.6n 1.8 2.5n 1.8 2.6n 0)

* xor2_1, one input toggling, the other held
xxor_a0 ramp 0 0 0 vdd vdd xor2_1_a_b0 xor2_1
xxor_a1 ramp vdd 0 0 vdd vdd xor2_1_a_b1 xor2_1
xxor_b0 0 ramp 0 0 vdd vdd xor2_1_b_a0 xor2_1
xxor_b1 vdd ramp 0 0 vdd vdd xor2_1_b_a1 xor2_1

* xnor2_1, likewise
xxnor_a0 ramp 0 0 0 vdd vdd xnor2_1_a_b0 xnor2_1
xxnor_a1 ramp vdd 0 0 vdd vdd xnor2_1_a_b1 xnor2_1
xxnor_b0 0 ramp 0 0 vdd vdd xnor2_1_b_a0 xnor2_1
xxnor_b1 vdd ramp 0 0 vdd vdd xnor2_1_b_a1 xnor2_1

* loads
cxor_a0 xor2_1_a_b0 0 5f
cxor_a1 xor2_1_a_b1 0 5f
cxor_b0 xor2_1_b_a0 0 5f
cxor_b1 xor2_1_b_a1 0 5f
cxnor_a0 xnor2_1_a_b0 0 5f
cxnor_a1 xnor2_1_a_b1 0 5f
cxnor_b0 xnor2_1_b_a0 0 5f
cxnor_b1 xnor2_1_b_a1 0 5f

.control
set num_threads=1
tran 1p 4.5n 0 2p

* an output that follows the input rises on the input's rise, one that
* inverts it rises on the input's fall. meas prints each delay in seconds,
* so those lines go to delays.txt and only the figures in ps reach the log.
meas tran xor2_1_A_B0_rise trig v(ramp) val=0.9 rise=1 targ v(xor2_1_a_b0) val=0.9 rise=1 >> delays.txt
meas tran xor2_1_A_B0_fall trig v(ramp) val=0.9 fall=1 targ v(xor2_1_a_b0) val=0.9 fall=1 >> delays.txt
meas tran xor2_1_A_B1_rise trig v(ramp) val=0.9 fall=1 targ v(xor2_1_a_b1) val=0.9 rise=1 >> delays.txt
meas tran xor2_1_A_B1_fall trig v(ramp) val=0.9 rise=1 targ v(xor2_1_a_b1) val=0.9 fall=1 >> delays.txt
meas tran xor2_1_B_A0_rise trig v(ramp) val=0.9 rise=1 targ v(xor2_1_b_a0) val=0.9 rise=1 >> delays.txt
meas tran xor2_1_B_A0_fall trig v(ramp) val=0.9 fall=1 targ v(xor2_1_b_a0) val=0.9 fall=1 >> delays.txt
meas tran xor2_1_B_A1_rise trig v(ramp) val=0.9 fall=1 targ v(xor2_1_b_a1) val=0.9 rise=1 >> delays.txt
meas tran xor2_1_B_A1_fall trig v(ramp) val=0.9 rise=1 targ v(xor2_1_b_a1) val=0.9 fall=1 >> delays.txt
meas tran xnor2_1_A_B0_rise trig v(ramp) val=0.9 fall=1 targ v(xnor2_1_a_b0) val=0.9 rise=1 >> delays.txt
meas tran xnor2_1_A_B0_fall trig v(ramp) val=0.9 rise=1 targ v(xnor2_1_a_b0) val=0.9 fall=1 >> delays.txt
meas tran xnor2_1_A_B1_rise trig v(ramp) val=0.9 rise=1 targ v(xnor2_1_a_b1) val=0.9 rise=1 >> delays.txt
meas tran xnor2_1_A_B1_fall trig v(ramp) val=0.9 fall=1 targ v(xnor2_1_a_b1) val=0.9 fall=1 >> delays.txt
meas tran xnor2_1_B_A0_rise trig v(ramp) val=0.9 fall=1 targ v(xnor2_1_b_a0) val=0.9 rise=1 >> delays.txt
meas tran xnor2_1_B_A0_fall trig v(ramp) val=0.9 rise=1 targ v(xnor2_1_b_a0) val=0.9 fall=1 >> delays.txt
meas tran xnor2_1_B_A1_rise trig v(ramp) val=0.9 rise=1 targ v(xnor2_1_b_a1) val=0.9 rise=1 >> delays.txt
meas tran xnor2_1_B_A1_fall trig v(ramp) val=0.9 fall=1 targ v(xnor2_1_b_a1) val=0.9 fall=1 >> delays.txt

* figures in ps. A failed measure leaves no vector, and unlet keeps the
* previous figure from being printed in its place.
setcs figures = ( xor2_1_A_B0_rise xor2_1_A_B0_fall xor2_1_A_B1_rise xor2_1_A_B1_fall xor2_1_B_A0_rise xor2_1_B_A0_fall xor2_1_B_A1_rise xor2_1_B_A1_fall xnor2_1_A_B0_rise xnor2_1_A_B0_fall xnor2_1_A_B1_rise xnor2_1_A_B1_fall xnor2_1_B_A0_rise xnor2_1_B_A0_fall xnor2_1_B_A1_rise xnor2_1_B_A1_fall )
foreach name $figures
  let figure = $name * 1e12
  echo {$name}_ps = $&figure
  unlet figure
end
.endc

.end
