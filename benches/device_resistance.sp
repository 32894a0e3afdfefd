on-resistance of one pfet of 0.84 um and one nfet of 0.64 um at tt, gate at the rail

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

* pfet with source and body at VPWR and gate at VGND, drain held by vpd
vpwr vdd 0 1.8
vpd pdrain 0 0
xp pdrain 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* nfet with gate at VPWR, drain held by vnd
vnd ndrain 0 0
xn ndrain vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

.control
set num_threads=1

* 1.8 V across each device
alter vpd dc=0
alter vnd dc=1.8
op
let p_full_ua = abs(i(vpd)) * 1e6
let n_full_ua = abs(i(vnd)) * 1e6
print p_full_ua n_full_ua

* 0.9 V across each device
alter vpd dc=0.9
alter vnd dc=0.9
op
let p_half_ua = abs(i(vpd)) * 1e6
let n_half_ua = abs(i(vnd)) * 1e6
print p_half_ua n_half_ua
quit
.endc
.end
