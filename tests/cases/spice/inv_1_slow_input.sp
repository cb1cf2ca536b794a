* inv_1 with a slow rising input into a small load, between index points
* The between-points test fills the @NAME@ fields and reads the delay and the transition.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

.param supply=1.8 ramp=@RAMP@ load=@LOAD@

vpwr vpwr 0 {supply}
va a 0 pwl(0 0 100p 0 {100p+ramp} {supply})

* ports: A VGND VNB VPB VPWR Y
xinv a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cy y 0 {load}

.options method=gear reltol=1e-4
.tran 0.05p @STOP@ 0 0.05p

.meas tran delay trig v(a) val={supply/2} rise=1 targ v(y) val={supply/2} fall=1
.meas tran slew trig v(y) val={0.8*supply} fall=1 targ v(y) val={0.2*supply} fall=1
.end
