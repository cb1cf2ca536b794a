* a22o_1 A1 falling with A2 high, in side states B1=1 B2=0 and B1=B2=0
* The side-state test fills the @NAME@ fields and reads the two delays.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

.param supply=1.8 ramp=@RAMP@ load=@LOAD@

* one supply and one A1 source drive both instances
vpwr vpwr 0 {supply}
va1 a1 0 pwl(0 {supply} 100p {supply} {100p+ramp} 0)

* ports: A1 A2 B1 B2 VGND VNB VPB VPWR X
xb1high a1 vpwr vpwr 0 0 0 vpwr vpwr x_b1high sky130_fd_sc_hd__a22o_1
xblow a1 vpwr 0 0 0 0 vpwr vpwr x_blow sky130_fd_sc_hd__a22o_1
cb1high x_b1high 0 {load}
cblow x_blow 0 {load}

.options method=trap reltol=1e-4
.tran 0.2p @STOP@

.meas tran delay_b1high trig v(a1) val={supply/2} fall=1 targ v(x_b1high) val={supply/2} fall=1
.meas tran delay_blow trig v(a1) val={supply/2} fall=1 targ v(x_blow) val={supply/2} fall=1
.end
