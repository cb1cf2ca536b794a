// Hand-written test fixture for the SDF and Verilog read checks
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "chain")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "chain")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT a[0] u1/A (3.1) (2.9))
        (INTERCONNECT a[1] u3/A2 (4.4) (4.0))
        (INTERCONNECT a[2] u3/B1 (5.2) (4.8))
        (INTERCONNECT a[3] u3/B2 (2.6) (2.5))
        (INTERCONNECT b u2/B (1.8) (1.7))
        (INTERCONNECT s u4/S (6.3) (6.0))
        (INTERCONNECT u1/Y u2/A (7.5) (6.9))
        (INTERCONNECT u1/Y u4/A1 (11.2) (10.4))
        (INTERCONNECT u2/Y u3/A1 (3.7) (3.3))
        (INTERCONNECT u2/Y y (8.1) (7.6))
        (INTERCONNECT u3/X u4/A0 (2.2) (2.1))
        (INTERCONNECT u4/X u5/A (1.4) (1.3))
        (INTERCONNECT u4/X z[0] (9.8) (9.1))
        (INTERCONNECT u5/Y z[1] (4.9) (4.5))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (38.6) (24.1))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__nor2_2")
    (INSTANCE u2)
    (DELAY
      (ABSOLUTE
        (COND !B (IOPATH A Y (61.3) (27.8)))
        (COND !A (IOPATH B Y (72.5) (31.0)))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__a22o_1")
    (INSTANCE u3)
    (DELAY
      (ABSOLUTE
        (COND A2&!B1&!B2 (IOPATH A1 X (142.7) (188.3)))
        (COND A2&!B1&B2 (IOPATH A1 X (145.0) (203.6)))
        (COND A2&B1&!B2 (IOPATH A1 X (144.2) (199.4)))
        (COND A1&!B1&!B2 (IOPATH A2 X (151.9) (195.2)))
        (COND A1&!B1&B2 (IOPATH A2 X (154.3) (210.8)))
        (COND A1&B1&!B2 (IOPATH A2 X (153.6) (206.7)))
        (COND !A1&!A2&B2 (IOPATH B1 X (131.4) (176.5)))
        (COND !A1&A2&B2 (IOPATH B1 X (133.0) (181.9)))
        (COND A1&!A2&B2 (IOPATH B1 X (132.6) (180.2)))
        (COND !A1&!A2&B1 (IOPATH B2 X (138.8) (185.1)))
        (COND !A1&A2&B1 (IOPATH B2 X (140.1) (190.7)))
        (COND A1&!A2&B1 (IOPATH B2 X (139.5) (189.0)))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__mux2_4")
    (INSTANCE u4)
    (DELAY
      (ABSOLUTE
        (COND !A1&!S (IOPATH A0 X (-4.6) (112.4)))
        (COND A1&!S (IOPATH A0 X (98.2) (114.9)))
        (COND !A0&S (IOPATH A1 X (101.7) (117.3)))
        (COND A0&S (IOPATH A1 X (103.5) (119.8)))
        (COND !A0&A1 (IOPATH S X (121.6) (135.2)))
        (COND A0&!A1 (IOPATH S X (126.4) (130.7)))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u5)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (19.7) (12.3))
      )
    )
  )
)
