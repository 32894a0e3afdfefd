xor2_1 A rising with B low at one table point (slew 0.2963 ns, load 16 fF), tt_025C_1v80
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "xor2_1.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vb b 0 0

* a straight ramp with 0.2963 ns from 20 % to 80 %, so 0.49383 ns from rail to rail
va a 0 pwl(0 0 0.2n 0 0.69383n 1.8)
xdut a b vgnd vgnd vpwr vpwr x xor2_1
cl x 0 16f

.control
set num_threads=1
tran 0.5p 5n
meas tran delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
echo point_delay $&delay
quit
.endc
.end
