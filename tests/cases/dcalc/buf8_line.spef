// Hand-written test fixture for the delay calculator comparison
// Net w is 1000 um of met1 (0.8929 ohm/um, 0.1724 fF/um) in four pi segments to u1:A, then 20 um to u2:A.
*SPEF "IEEE 1481-1998"
*DESIGN "stage_buf8_line"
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
*4 u2

*PORTS
in I
o1 O
o2 O

*D_NET *1 175.848
*CONN
*I *2:X O *D sky130_fd_sc_hd__buf_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:X 21.55
2 *1:1 43.1
3 *1:2 43.1
4 *1:3 43.1
5 *3:A 23.274
6 *4:A 1.724
*RES
1 *2:X *1:1 223.225
2 *1:1 *1:2 223.225
3 *1:2 *1:3 223.225
4 *1:3 *3:A 223.225
5 *3:A *4:A 17.858
*END
