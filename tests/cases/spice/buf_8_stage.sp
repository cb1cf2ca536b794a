* buf_8 A rising into two lumped loads and into the pi load of case R2 at 1 mm of met1
* The stage test fills the @NAME@ fields and reads the delays and transitions.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

.param supply=1.8

vpwr vpwr 0 {supply}
* one input at an index transition for the lumped loads, one at 86 ps for the pi load
vindex a 0 pwl(0 0 100p 0 {100p+@RAMP_INDEX@} {supply})
vpi b 0 pwl(0 0 100p 0 {100p+@RAMP_PI@} {supply})

* ports: A VGND VNB VPB VPWR X
xtable a 0 0 vpwr vpwr ytable sky130_fd_sc_hd__buf_8
ctable ytable 0 @TABLE_LOAD@
xbetween a 0 0 vpwr vpwr ybetween sky130_fd_sc_hd__buf_8
cbetween ybetween 0 @BETWEEN_LOAD@
xpi b 0 0 vpwr vpwr ypi sky130_fd_sc_hd__buf_8
cnear ypi 0 30f
rpi ypi yfar 447
cfar yfar 0 150f

.options method=gear reltol=1e-4
.tran 0.05p @STOP@ 0 0.1p

.meas tran delay_table trig v(a) val={supply/2} rise=1 targ v(ytable) val={supply/2} rise=1
.meas tran slew_table trig v(ytable) val={0.2*supply} rise=1 targ v(ytable) val={0.8*supply} rise=1
.meas tran delay_between trig v(a) val={supply/2} rise=1 targ v(ybetween) val={supply/2} rise=1
.meas tran slew_between trig v(ybetween) val={0.2*supply} rise=1 targ v(ybetween) val={0.8*supply} rise=1
.meas tran delay_pi trig v(b) val={supply/2} rise=1 targ v(ypi) val={supply/2} rise=1
.meas tran slew_pi trig v(ypi) val={0.2*supply} rise=1 targ v(ypi) val={0.8*supply} rise=1
.end
