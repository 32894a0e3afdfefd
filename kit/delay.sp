xor2_1 A rising with B low, two extractions side by side (0.1317 ns from 20 to 80 %, 16 fF), tt, 25 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "left.spice"
.include "right.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vb b 0 0

* a straight ramp with 0.1317 ns from 20 % to 80 %, so 0.2195 ns from rail to rail
va a 0 pwl(0 0 0.2n 0 0.4195n 1.8)
xleft a b vgnd vgnd vpwr vpwr x_left xor2_1_left
xright a b vgnd vgnd vpwr vpwr x_right xor2_1_right
cleft x_left 0 16f
cright x_right 0 16f

.control
set num_threads=1
tran 0.5p 3n
meas tran delay_left trig v(a) val=0.9 rise=1 targ v(x_left) val=0.9 rise=1
meas tran delay_right trig v(a) val=0.9 rise=1 targ v(x_right) val=0.9 rise=1
meas tran low_left find v(x_left) at=0.2n
meas tran low_right find v(x_right) at=0.2n
meas tran high_left find v(x_left) at=3n
meas tran high_right find v(x_right) at=3n
echo delay_left $&delay_left
echo delay_right $&delay_right
echo low_left $&low_left
echo low_right $&low_right
echo high_left $&high_left
echo high_right $&high_right
quit
.endc
.end
