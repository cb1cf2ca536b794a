// Small UDPs for the kit reader tests
`ifdef NO_PRIMITIVES
`else
primitive kit_udp_majority (X, A, B, C);
    output X;
    input  A, B, C;
    table
     //  A  B  C  :  X
         1  1  ?  :  1 ;
         1  ?  1  :  1 ;
         ?  1  1  :  1 ;
         00?:0;
         0?0:0;
         ?00:0;
         x  1  1  :  1 ;
         x  0  0  :  0 ;
    endtable
endprimitive

primitive kit_udp_latch (Q, D, GATE);
    output Q;
    reg    Q;
    input  D, GATE;
    table
     //  D  GATE : Q : Q+
         0  1    : ? : 0 ;
         1  1    : ? : 1 ;
         ?  0    : ? : - ;
    endtable
endprimitive

primitive kit_udp_gap (Y, A, B);
    output Y;
    input  A, B;
    table
     //  A  B  :  Y
         0  0  :  0 ;
         1  1  :  1 ;
    endtable
endprimitive
`endif
