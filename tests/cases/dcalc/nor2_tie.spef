// Hand-written test fixture for the delay calculator comparison
// Net w is 200 um of met1 (0.8929 ohm/um, 0.1724 fF/um) to u1:A with a 50 um branch to port s1 at its middle.
*SPEF "IEEE 1481-1998"
*DESIGN "stage_nor2_tie"
*DATE "Thu Jan  1 00:00:00 1970"
*VENDOR "KEPT"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 w
*2 u0
*3 u1

*PORTS
in I
tie0 I
o1 O
s1 O

*D_NET *1 43.1
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nor2_2
*I *3:A I *D sky130_fd_sc_hd__inv_1
*P s1 O
*CAP
1 *2:Y 8.62
2 *1:1 21.55
3 *3:A 8.62
4 s1 4.31
*RES
1 *2:Y *1:1 89.29
2 *1:1 *3:A 89.29
3 *1:1 s1 44.645
*END
