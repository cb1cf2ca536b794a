* Small subcircuits for the kit reader tests

.subckt kit_wrapped A B
+ VGND VPWR
+ Y w=1
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt kit_plain A Y ; trailing comment
.ends
