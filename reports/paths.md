# Timed paths

The path sample, from `kept check paths --steps 2000` as `make paths JOBS=2` runs it, on the working tree that became commit b8b2702.

The path gate holds OpenSTA's path delay on KEPT's SDF within 10% of the transistor-level run. The baseline is OpenSTA's dmp_ceff_elmore on KEPT's Liberty and SPEF with no SDF. KEPT, selected states is KEPT's own path delay with every stage in the group that the constants select, at the transitions that those groups give, where the SDF was computed at the largest transition of all groups; the difference is the pessimism of propagating the worst transition. OpenSTA's JSON report gives times to four significant digits.

| Path | ngspice | OpenSTA on KEPT's SDF | Error | dmp_ceff_elmore | Error | KEPT, selected states | SDF less selected |
| --- | --- | --- | --- | --- | --- | --- | --- |
| p1 rise | 1.789 ns | 1.748 ns | -2.32% | 1.76 ns | -1.65% | 1.748 ns | 282.5 fs |
| p1 fall | 2.358 ns | 2.331 ns | -1.14% | 2.344 ns | -0.59% | 2.331 ns | 193.8 fs |
| p2 rise | 2.206 ns | 2.163 ns | -1.95% | 2.17 ns | -1.63% | 2.162 ns | 1.324 ps |
| p2 fall | 2.315 ns | 2.238 ns | -3.34% | 2.243 ns | -3.12% | 2.235 ns | 3.078 ps |
| p3 rise | 1.858 ns | 1.845 ns | -0.70% | 1.838 ns | -1.08% | 1.84 ns | 5.057 ps |
| p3 fall | 1.903 ns | 1.816 ns | -4.59% | 1.815 ns | -4.64% | 1.816 ns | 87.72 fs |
| p4 rise | 3.223 ns | 3.136 ns | -2.69% | 3.139 ns | -2.60% | 3.136 ns | 150.5 fs |
| p4 fall | 2.685 ns | 2.617 ns | -2.53% | 2.622 ns | -2.35% | 2.617 ns | -128.8 fs |

## Arrivals along the paths

Each pin's arrival from the path's start, ngspice against OpenSTA on KEPT's SDF.

### p1 rise

| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |
| --- | --- | --- | --- |
| p1_u1/A | 31.21 ps | 31.27 ps | 56.89 fs |
| p1_u1/Y | 458.1 ps | 457.2 ps | -887.2 fs |
| p1_u2/A1 | 462.6 ps | 461.7 ps | -886.3 fs |
| p1_u2/X | 930.7 ps | 922 ps | -8.721 ps |
| p1_u3/A0 | 930.9 ps | 922.1 ps | -8.795 ps |
| p1_u3/X | 1.336 ns | 1.308 ns | -27.92 ps |
| p1_u4/A | 1.348 ns | 1.32 ns | -27.61 ps |
| p1_u4/X | 1.607 ns | 1.575 ns | -31.58 ps |
| p1_u5/A | 1.609 ns | 1.577 ns | -31.73 ps |
| p1_u5/X | 1.789 ns | 1.747 ns | -42.21 ps |

### p1 fall

| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |
| --- | --- | --- | --- |
| p1_u1/A | 29.42 ps | 29.65 ps | 234 fs |
| p1_u1/Y | 891.6 ps | 884.1 ps | -7.533 ps |
| p1_u2/A1 | 896.2 ps | 888.7 ps | -7.467 ps |
| p1_u2/X | 1.507 ns | 1.498 ns | -9.454 ps |
| p1_u3/A0 | 1.508 ns | 1.498 ns | -9.63 ps |
| p1_u3/X | 1.889 ns | 1.872 ns | -16.89 ps |
| p1_u4/A | 1.901 ns | 1.884 ns | -16.88 ps |
| p1_u4/X | 2.188 ns | 2.165 ns | -22.52 ps |
| p1_u5/A | 2.19 ns | 2.167 ns | -22.75 ps |
| p1_u5/X | 2.358 ns | 2.331 ns | -26.55 ps |

### p2 rise

| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |
| --- | --- | --- | --- |
| p2_u1/A | 21.6 ps | 21.78 ps | 175.8 fs |
| p2_u1/Y | 109.9 ps | 108.1 ps | -1.781 ps |
| p2_u2/B2 | 110 ps | 108.2 ps | -1.754 ps |
| p2_u2/X | 397.7 ps | 389.6 ps | -8.077 ps |
| p2_u3/A | 404.2 ps | 396.1 ps | -8.069 ps |
| p2_u3/Y | 1.293 ns | 1.255 ns | -37.95 ps |
| p2_u4/S | 1.297 ns | 1.259 ns | -37.84 ps |
| p2_u4/X | 1.931 ns | 1.89 ns | -41.04 ps |
| p2_u5/A | 1.933 ns | 1.892 ns | -40.96 ps |
| p2_u5/X | 2.165 ns | 2.122 ns | -43.06 ps |

### p2 fall

| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |
| --- | --- | --- | --- |
| p2_u1/A | 22.09 ps | 22.22 ps | 128.6 fs |
| p2_u1/Y | 367.4 ps | 364 ps | -3.358 ps |
| p2_u2/B2 | 367.4 ps | 364 ps | -3.436 ps |
| p2_u2/X | 851.4 ps | 846.7 ps | -4.713 ps |
| p2_u3/A | 857.9 ps | 853.3 ps | -4.634 ps |
| p2_u3/Y | 1.439 ns | 1.389 ns | -50.15 ps |
| p2_u4/S | 1.443 ns | 1.393 ns | -49.9 ps |
| p2_u4/X | 2.057 ns | 1.983 ns | -74.09 ps |
| p2_u5/A | 2.059 ns | 1.985 ns | -74 ps |
| p2_u5/X | 2.277 ns | 2.2 ns | -76.74 ps |

### p3 rise

| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |
| --- | --- | --- | --- |
| p3_u1/A | 230.1 fs | -9 fs | -239.1 fs |
| p3_u1/X | 450.4 ps | 451.4 ps | 958.5 fs |
| p3_u2/B | 474.5 ps | 475 ps | 452 fs |
| p3_u2/Y | 762.8 ps | 757.8 ps | -4.953 ps |
| p3_u3/A0 | 763.9 ps | 759 ps | -4.916 ps |
| p3_u3/X | 1.185 ns | 1.175 ns | -10.36 ps |
| p3_u4/A | 1.186 ns | 1.176 ns | -9.826 ps |
| p3_u4/Y | 1.842 ns | 1.828 ns | -13.67 ps |

### p3 fall

| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |
| --- | --- | --- | --- |
| p3_u1/A | 87.37 fs | 37 fs | -50.37 fs |
| p3_u1/X | 390.6 ps | 393.1 ps | 2.462 ps |
| p3_u2/B | 414.4 ps | 416.8 ps | 2.448 ps |
| p3_u2/Y | 1.086 ns | 1.034 ns | -52.37 ps |
| p3_u3/A0 | 1.088 ns | 1.035 ns | -52.55 ps |
| p3_u3/X | 1.511 ns | 1.453 ns | -58.27 ps |
| p3_u4/A | 1.512 ns | 1.454 ns | -57.71 ps |
| p3_u4/Y | 1.887 ns | 1.8 ns | -87.07 ps |

### p4 rise

| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |
| --- | --- | --- | --- |
| p4_u1/A | 8.703 ps | 8.595 ps | -107.7 fs |
| p4_u1/X | 204.1 ps | 201.1 ps | -3.046 ps |
| p4_u2/A1 | 209.2 ps | 206.2 ps | -3.028 ps |
| p4_u2/X | 648.1 ps | 633.4 ps | -14.72 ps |
| p4_u3/A2 | 649.3 ps | 634.6 ps | -14.68 ps |
| p4_u3/X | 1.423 ns | 1.405 ns | -17.61 ps |
| p4_u4/A | 1.442 ns | 1.423 ns | -18.59 ps |
| p4_u4/X | 1.99 ns | 1.97 ns | -20.01 ps |
| p4_u5/A | 2 ns | 1.979 ns | -20.94 ps |
| p4_u5/Y | 2.431 ns | 2.38 ns | -51.4 ps |
| p4_u6/B | 2.432 ns | 2.381 ns | -50.68 ps |
| p4_u6/Y | 3.207 ns | 3.12 ns | -87.23 ps |

### p4 fall

| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |
| --- | --- | --- | --- |
| p4_u1/A | 8.455 ps | 8.595 ps | 140 fs |
| p4_u1/X | 213.6 ps | 212.9 ps | -654.6 fs |
| p4_u2/A1 | 218.6 ps | 218 ps | -621.6 fs |
| p4_u2/X | 624.3 ps | 616.4 ps | -7.887 ps |
| p4_u3/A2 | 625.5 ps | 617.6 ps | -7.866 ps |
| p4_u3/X | 1.096 ns | 1.086 ns | -9.598 ps |
| p4_u4/A | 1.114 ns | 1.104 ns | -10.39 ps |
| p4_u4/X | 1.594 ns | 1.574 ns | -20.34 ps |
| p4_u5/A | 1.604 ns | 1.584 ns | -20.24 ps |
| p4_u5/Y | 2.302 ns | 2.243 ns | -59.24 ps |
| p4_u6/B | 2.303 ns | 2.243 ns | -59.52 ps |
| p4_u6/Y | 2.67 ns | 2.602 ns | -67.7 ps |

8 paths and edges judged, 0 outside 10%; the worst is p3 fall at -4.59%
