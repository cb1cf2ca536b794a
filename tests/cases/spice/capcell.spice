* KEPT test cell: 2 fF input and an ideal inverting output
.subckt capcell A VGND VNB VPB VPWR Y
c1 A VGND 2f
e1 Y VGND VPWR A 1
.ends capcell
