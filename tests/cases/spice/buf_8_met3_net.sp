* buf_8 A rising into 300 um of met3, 32 pi segments, and a 0.5 fF sink: the fault net of the driven-net check
* The driven-net test fills the @NAME@ fields and reads the stage delay, the pin transition and the sink's figures.
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

.param supply=1.8

vpwr vpwr 0 {supply}
* 85.6 ps from 20% to 80% is a ramp of 85.6 / 0.6 ps from rail to rail
vin in 0 pwl(0 0 20p 0 {20p+85.6p/0.6} {supply})

* ports: A VGND VNB VPB VPWR X
xdriver in 0 0 vpwr vpwr n0 sky130_fd_sc_hd__buf_8

* one pi segment of 300 um / 32 of met3: 0.1567 ohm, 0.246 pH and 0.215 fF per um
.subckt segment near far
cnear near 0 {0.215f*300/64}
rline near middle {0.1567*300/32}
lline middle far {0.246p*300/32}
cfar far 0 {0.215f*300/64}
.ends
x1 n0 n1 segment
x2 n1 n2 segment
x3 n2 n3 segment
x4 n3 n4 segment
x5 n4 n5 segment
x6 n5 n6 segment
x7 n6 n7 segment
x8 n7 n8 segment
x9 n8 n9 segment
x10 n9 n10 segment
x11 n10 n11 segment
x12 n11 n12 segment
x13 n12 n13 segment
x14 n13 n14 segment
x15 n14 n15 segment
x16 n15 n16 segment
x17 n16 n17 segment
x18 n17 n18 segment
x19 n18 n19 segment
x20 n19 n20 segment
x21 n20 n21 segment
x22 n21 n22 segment
x23 n22 n23 segment
x24 n23 n24 segment
x25 n24 n25 segment
x26 n25 n26 segment
x27 n26 n27 segment
x28 n27 n28 segment
x29 n28 n29 segment
x30 n29 n30 segment
x31 n30 n31 segment
x32 n31 n32 segment
csink n32 0 0.5f

.options method=gear reltol=1e-4
.tran 0.05p @STOP@ 0 0.1p

.meas tran stage_delay trig v(in) val={supply/2} rise=1 targ v(n0) val={supply/2} rise=1
.meas tran pin_transition trig v(n0) val={0.2*supply} rise=1 targ v(n0) val={0.8*supply} rise=1
.meas tran arrival trig v(in) val={supply/2} rise=1 targ v(n32) val={supply/2} rise=1
.meas tran sink_transition trig v(n32) val={0.2*supply} rise=1 targ v(n32) val={0.8*supply} rise=1
.end
