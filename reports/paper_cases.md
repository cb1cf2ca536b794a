# Paper cases

The line cases of "An Analytical Delay Model for RLC Interconnects" (sections 1 and 3), run as the document gives them: an ideal step through R_S and L_S into the line, loaded by C_T, timed from the input's 50% point to the far end's first 90% crossing. The reference is ngspice on a ladder of pi segments. LTRA is a second reference. KEPT's figure is the exact two-pole core, corrected by the fitted 90% table where the case lies inside the model's domain. Outside it KEPT gives the core's figure, with the worst error measured outside the domain beside it. Every row is judged, inside or not: KEPT's error against the ladder is bounded by 5% on overdamped and double-pole rows and 10% on underdamped rows, relative and with no picosecond floor. K is KEPT's delay over the class's time scale, beside the document's 2.36, 1.66 and 3.89, which are never pass marks.

Made by `kept paper --report build/reports/paper_cases.md` at commit bebdaac, with 200 pi segments a line, 50 an edge of the tree, and 4000 steps a run.

28 of 41 rows pass.

## Figure 1

| Case | R_S (ohm) | L_S (pH) | C_T (pF) | Class | zeta | Document SPICE (ps) | Ladder (ps) | LTRA (ps) | Elmore (ps) | Document's form (ps) | Core (ps) | KEPT (ps) | Domain | K, KEPT | K, document | Document SPICE | LTRA | Elmore | Document's form | Core | KEPT | Bound | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| figure1-rlc | 10 | 0 | 2 | real | 1.445 | 288.00 | 358.73 | 357.62 | 386.83 | 341.30 | 358.50 | 358.71 | inside | 2.480 | 2.36 | -19.7% | -0.3% | +7.8% | -4.9% | -0.1% | -0.0% | 5% | pass |
| figure1-rc | 10 | 0 | 2 | real | 1.486 | 358.00 | 360.32 | 360.18 | 386.83 | 344.86 | 360.16 | 360.47 | inside | 2.467 | 2.36 | -0.6% | -0.0% | +7.4% | -4.3% | -0.0% | +0.0% | 5% | pass |

## Table 1

| Case | R_S (ohm) | L_S (pH) | C_T (pF) | Class | zeta | Document SPICE (ps) | Ladder (ps) | LTRA (ps) | Elmore (ps) | Document's form (ps) | Core (ps) | KEPT (ps) | Domain | K, KEPT | K, document | Document SPICE | LTRA | Elmore | Document's form | Core | KEPT | Bound | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| table1-1 | 50 | 2.46 | 0.176 | real | 2.195 | 22.33 | 22.24 | 22.24 | 22.93 | 22.21 | 22.23 | 22.24 | inside | 2.364 | 2.36 | +0.4% | +0.0% | +3.1% | -0.1% | -0.0% | +0.0% | 5% | pass |
| table1-2 | 100 | 2.46 | 0.176 | real | 4.280 | 45.30 | 44.86 | 44.86 | 45.22 | 45.70 | 44.86 | 44.76 | inside | 2.311 | 2.36 | +1.0% | +0.0% | +0.8% | +1.9% | +0.0% | -0.2% | 5% | pass |
| table1-3 | 500 | 2.46 | 0.176 | real | 19.456 | 224.50 | 223.45 | 223.44 | 223.53 | 228.95 | 223.44 | 223.55 | inside | 2.304 | 2.36 | +0.5% | -0.0% | +0.0% | +2.5% | -0.0% | +0.0% | 5% | pass |
| table1-4 | 1000 | 2.46 | 0.176 | real | 35.577 | 446.20 | 446.37 | 446.25 | 446.42 | 457.46 | 446.37 | 446.76 | inside | 2.305 | 2.36 | -0.0% | -0.0% | +0.0% | +2.5% | -0.0% | +0.1% | 5% | pass |
| table1-5 | 25 | 2.46 | 1.76 | real | 3.382 | 107.10 | 107.08 | 107.08 | 108.44 | 108.65 | 107.08 | 106.10 | inside | 2.305 | 2.36 | +0.0% | +0.0% | +1.3% | +1.5% | -0.0% | -0.9% | 5% | pass |
| table1-6 | 50 | 2.46 | 1.76 | real | 6.534 | 210.10 | 210.06 | 210.12 | 210.76 | 214.75 | 210.06 | 210.88 | inside | 2.318 | 2.36 | +0.0% | +0.0% | +0.3% | +2.2% | -0.0% | +0.4% | 5% | pass |
| table1-7 | 100 | 2.46 | 1.76 | real | 12.728 | 415.20 | 415.05 | 414.90 | 415.42 | 425.12 | 415.05 | 415.07 | inside | 2.304 | 2.36 | +0.0% | -0.0% | +0.1% | +2.4% | +0.0% | +0.0% | 5% | pass |
| table1-8 | 500 | 2.46 | 1.76 | real | 57.759 | 2052.60 | 2052.61 | 2052.21 | 2052.65 | 2103.67 | 2052.56 | 2053.51 | inside | 2.304 | 2.36 | -0.0% | -0.0% | +0.0% | +2.5% | -0.0% | +0.0% | 5% | pass |
| table1-9 | 1000 | 2.46 | 1.76 | real | 105.485 | 4099.50 | 4099.12 | 4098.63 | 4099.18 | 4201.30 | 4099.13 | 4099.13 | outside, worst 84.8% there | 2.303 | 2.36 | +0.0% | -0.0% | +0.0% | +2.5% | +0.0% | +0.0% | 5% | pass |

## Table 2

| Case | R_S (ohm) | L_S (pH) | C_T (pF) | Class | zeta | Document SPICE (ps) | Ladder (ps) | LTRA (ps) | Elmore (ps) | Document's form (ps) | Core (ps) | KEPT (ps) | Domain | K, KEPT | K, document | Document SPICE | LTRA | Elmore | Document's form | Core | KEPT | Bound | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| table2-1 | 10 | 0.0246 | 0.0176 | complex | 0.242 | 1.22 | 1.24 | 1.24 | 0.90 | 1.38 | 1.39 | 1.39 | outside, worst 58.7% there | 1.668 | 1.66 | -1.4% | -0.0% | -27.1% | +11.8% | +12.3% | +12.3% | 10% | MISS |
| table2-2 | 15 | 0.0246 | 0.0176 | complex | 0.351 | 1.33 | 1.34 | 1.34 | 1.31 | 1.43 | 1.51 | 1.51 | outside, worst 58.7% there | 1.748 | 1.66 | -1.0% | +0.0% | -2.7% | +6.8% | +12.5% | +12.5% | 10% | MISS |
| table2-3 | 20 | 0.0246 | 0.0176 | complex | 0.459 | 1.47 | 1.47 | 1.47 | 1.71 | 1.51 | 1.66 | 1.66 | outside, worst 58.7% there | 1.818 | 1.66 | +0.1% | -0.0% | +16.6% | +3.1% | +12.9% | +12.9% | 10% | MISS |
| table2-4 | 25 | 0.0246 | 0.0176 | complex | 0.567 | 1.60 | 1.62 | 1.62 | 2.12 | 1.63 | 1.84 | 1.84 | outside, worst 58.7% there | 1.870 | 1.66 | -1.4% | +0.0% | +30.5% | +0.7% | +13.5% | +13.5% | 10% | MISS |
| table2-5 | 10 | 0.0246 | 0.176 | complex | 0.517 | 4.50 | 4.56 | 4.56 | 5.10 | 4.15 | 4.62 | 4.62 | outside, worst 58.7% there | 1.850 | 1.66 | -1.3% | +0.0% | +11.7% | -9.0% | +1.4% | +1.4% | 10% | pass |
| table2-6 | 15 | 0.0246 | 0.176 | complex | 0.743 | 5.85 | 5.82 | 5.82 | 7.32 | 5.31 | 5.94 | 5.94 | outside, worst 58.7% there | 1.856 | 1.66 | +0.5% | +0.0% | +25.8% | -8.8% | +2.0% | +2.0% | 10% | pass |
| table2-7 | 20 | 0.0246 | 0.176 | complex | 0.967 | 7.90 | 7.93 | 7.93 | 9.55 | 14.03 | 7.99 | 7.99 | outside, worst 58.7% there | 0.945 | 1.66 | -0.4% | +0.0% | +20.4% | +76.9% | +0.8% | +0.8% | 10% | pass |
| table2-8 | 10 | 2.46 | 0.0176 | complex | 0.228 | 1.31 | 1.29 | 1.29 | 0.90 | 1.47 | 1.46 | 1.46 | outside, worst 58.7% there | 1.657 | 1.66 | +1.6% | +0.0% | -30.1% | +13.7% | +13.4% | +13.4% | 10% | MISS |
| table2-9 | 15 | 2.46 | 0.0176 | complex | 0.330 | 1.40 | 1.39 | 1.39 | 1.31 | 1.51 | 1.58 | 1.58 | outside, worst 58.7% there | 1.733 | 1.66 | +0.7% | +0.0% | -6.0% | +8.9% | +13.7% | +13.7% | 10% | MISS |
| table2-10 | 20 | 2.46 | 0.0176 | complex | 0.432 | 1.55 | 1.51 | 1.51 | 1.71 | 1.59 | 1.72 | 1.72 | outside, worst 58.7% there | 1.802 | 1.66 | +2.6% | +0.0% | +13.3% | +4.9% | +13.9% | +13.9% | 10% | MISS |
| table2-11 | 25 | 2.46 | 0.0176 | complex | 0.533 | 1.63 | 1.66 | 1.66 | 2.12 | 1.69 | 1.89 | 1.89 | outside, worst 58.7% there | 1.857 | 1.66 | -1.9% | -0.0% | +27.5% | +1.9% | +13.9% | +13.9% | 10% | MISS |
| table2-12 | 10 | 2.46 | 0.176 | complex | 0.493 | 4.65 | 4.66 | 4.66 | 5.10 | 4.29 | 4.74 | 4.74 | outside, worst 58.7% there | 1.837 | 1.66 | -0.2% | +0.0% | +9.4% | -8.0% | +1.8% | +1.8% | 10% | pass |
| table2-13 | 15 | 2.46 | 0.176 | complex | 0.707 | 5.85 | 5.85 | 5.85 | 7.32 | 5.28 | 5.97 | 5.97 | outside, worst 58.7% there | 1.876 | 1.66 | -0.0% | +0.0% | +25.2% | -9.7% | +2.0% | +2.0% | 10% | pass |
| table2-14 | 20 | 2.46 | 0.176 | complex | 0.921 | 7.98 | 7.82 | 7.82 | 9.55 | 9.61 | 7.89 | 7.89 | outside, worst 58.7% there | 1.363 | 1.66 | +2.0% | -0.0% | +22.1% | +22.8% | +0.9% | +0.9% | 10% | pass |
| table2-15 | 10 | 24.6 | 0.0176 | complex | 0.159 | 1.80 | 1.81 | 1.81 | 0.90 | 2.07 | 2.00 | 2.00 | outside, worst 58.7% there | 1.602 | 1.66 | -0.3% | +0.0% | -50.1% | +14.7% | +10.8% | +10.8% | 10% | MISS |
| table2-16 | 15 | 24.6 | 0.0176 | complex | 0.230 | 1.89 | 1.89 | 1.89 | 1.31 | 2.10 | 2.10 | 2.10 | outside, worst 58.7% there | 1.658 | 1.66 | +0.1% | +0.0% | -30.8% | +11.4% | +11.3% | +11.3% | 10% | MISS |
| table2-17 | 20 | 24.6 | 0.0176 | complex | 0.301 | 2.00 | 1.99 | 1.99 | 1.71 | 2.15 | 2.22 | 2.22 | outside, worst 58.7% there | 1.712 | 1.66 | +0.6% | -0.0% | -13.9% | +8.0% | +11.4% | +11.4% | 10% | MISS |
| table2-18 | 25 | 24.6 | 0.0176 | complex | 0.373 | 2.19 | 2.33 | 2.33 | 2.12 | 2.21 | 2.34 | 2.34 | outside, worst 58.7% there | 1.763 | 1.66 | -5.8% | +0.0% | -9.0% | -5.1% | +0.8% | +0.8% | 10% | pass |
| table2-19 | 10 | 24.6 | 0.176 | complex | 0.362 | 5.65 | 5.67 | 5.67 | 5.10 | 5.44 | 5.76 | 5.76 | outside, worst 58.7% there | 1.756 | 1.66 | -0.3% | -0.0% | -10.0% | -4.0% | +1.6% | +1.6% | 10% | pass |
| table2-20 | 15 | 24.6 | 0.176 | complex | 0.520 | 6.50 | 6.57 | 6.57 | 7.32 | 5.94 | 6.63 | 6.63 | outside, worst 58.7% there | 1.851 | 1.66 | -1.0% | +0.0% | +11.5% | -9.5% | +0.9% | +0.9% | 10% | pass |
| table2-21 | 20 | 24.6 | 0.176 | complex | 0.678 | 7.66 | 7.72 | 7.72 | 9.55 | 6.91 | 7.84 | 7.84 | outside, worst 58.7% there | 1.885 | 1.66 | -0.8% | -0.0% | +23.8% | -10.5% | +1.6% | +1.6% | 10% | pass |
| table2-22 | 25 | 24.6 | 0.176 | complex | 0.836 | 9.47 | 9.50 | 9.50 | 11.78 | 9.26 | 9.57 | 9.57 | outside, worst 58.7% there | 1.715 | 1.66 | -0.4% | -0.0% | +24.0% | -2.6% | +0.6% | +0.6% | 10% | pass |

## Double pole

| Case | R_S (ohm) | L_S (pH) | C_T (pF) | Class | zeta | Document SPICE (ps) | Ladder (ps) | LTRA (ps) | Elmore (ps) | Document's form (ps) | Core (ps) | KEPT (ps) | Domain | K, KEPT | K, document | Document SPICE | LTRA | Elmore | Document's form | Core | KEPT | Bound | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| double-pole | 30.2113987 | 24.6 | 0.176 | double | 1.000 | n/a | 11.86 | 11.86 | 14.11 | 11.91 | 11.91 | 11.91 | outside, worst 58.7% there | 3.890 | 3.89 | n/a | -0.0% | +18.9% | +0.4% | +0.4% | +0.4% | 5% | pass |

## Table 4

The Figure 5 tree as read in `tests/cases/figure5_tree.json`, timed to N4 with the row's line on every edge and its load at all five sinks. KEPT's model is that of the main path with each edge cut into two pi segments and each off-path subtree lumped. The document's form and Elmore use its own two L segments an edge. The whole network's column keeps the off-path resistance and inductance, and shows what lumping costs.

| Case | R (ohm/um) | L (pH/um) | R_S (ohm) | C_T (pF) | Class | zeta | Document SPICE (ps) | Ladder (ps) | LTRA (ps) | Elmore (ps) | Document's form (ps) | Core (ps) | KEPT (ps) | Whole network (ps) | Domain | Document SPICE | LTRA | Elmore | Document's form | Core | KEPT | Whole network | Bound | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| table4-1 | 0.015 | 0.246 | 10 | 0.02 | complex | 0.560 | 5.70 | 6.53 | 6.53 | 6.66 | 5.20 | 5.80 | 5.80 | 5.74 | outside, worst 58.7% there | -12.6% | +0.0% | +2.0% | -20.4% | -11.1% | -11.1% | -12.0% | 10% | MISS |
| table4-2 | 0.0015 | 2.46 | 10 | 0.2 | complex | 0.322 | 37.00 | 34.57 | 34.57 | 26.93 | 31.89 | 33.12 | 33.12 | 33.09 | outside, worst 58.7% there | +7.0% | -0.0% | -22.1% | -7.7% | -4.2% | -4.2% | -4.3% | 10% | pass |
| table4-3 | 0.015 | 2.46 | 10 | 0.2 | complex | 0.368 | 39.00 | 36.04 | 36.03 | 31.11 | 32.78 | 34.69 | 34.69 | 34.41 | outside, worst 58.7% there | +8.2% | -0.0% | -13.7% | -9.0% | -3.7% | -3.7% | -4.5% | 10% | pass |
| table4-4 | 0.0015 | 2.46 | 10 | 2 | complex | 0.938 | 179.00 | 187.92 | 187.90 | 237.90 | 262.65 | 197.36 | 197.36 | 197.86 | outside, worst 58.7% there | -4.7% | -0.0% | +26.6% | +39.8% | +5.0% | +5.0% | +5.3% | 10% | pass |
| table4-5 | 0.0015 | 0.246 | 10 | 2 | real | 2.767 | 231.00 | 224.94 | 224.87 | 237.90 | 235.59 | 233.41 | 233.41 | 234.18 | outside, worst 84.8% there | +2.7% | -0.0% | +5.8% | +4.7% | +3.8% | +3.8% | +4.1% | 5% | pass |
| table4-6 | 0.015 | 2.46 | 10 | 2 | real | 1.008 | 199.00 | 214.71 | 214.65 | 275.64 | 158.75 | 233.35 | 233.35 | 240.61 | outside, worst 84.8% there | -7.3% | -0.0% | +28.4% | -26.1% | +8.7% | +8.7% | +12.1% | 5% | MISS |
| table4-7 | 0.015 | 2.46 | 100 | 2 | real | 5.784 | 2419.00 | 2376.31 | 2374.93 | 2378.97 | 2419.93 | 2368.85 | 2368.85 | 2376.32 | outside, worst 84.8% there | +1.8% | -0.1% | +0.1% | +1.8% | -0.3% | -0.3% | +0.0% | 5% | pass |

With this reading of Figure 5, the Elmore delay on the document's two-L path lies at most 7.3% from the document's Elmore column (table4-3), and the ladder at most 12.6% from its SPICE column (table4-1).

## Notes

A note marks every row whose document SPICE value lies more than 5% from the ladder, and every row whose printed model value lies more than 1% from the document's own form as KEPT evaluates it.

- figure1-rlc: read from the caption and section 1; the document's SPICE value 288.00 ps is -19.7% from the ladder's 358.73 ps, and LTRA gives 357.62 ps
- figure1-rc: read from the caption and section 1; L = 0 for the RC model
- table1-9: the document prints 4101.30 ps for its model, and its form gives 4201.30 ps
- table2-1: the document prints 1.30 ps for its model, and its form gives 1.38 ps
- table2-2: the document prints 1.38 ps for its model, and its form gives 1.43 ps
- table2-5: the document prints 4.25 ps for its model, and its form gives 4.15 ps
- table2-7: the document prints 8.60 ps for its model, and its form gives 14.03 ps
- table2-8: the scan lost the model error percentage; the document prints 1.40 ps for its model, and its form gives 1.47 ps
- table2-9: the document prints 1.49 ps for its model, and its form gives 1.51 ps
- table2-14: the document prints 8.70 ps for its model, and its form gives 9.61 ps
- table2-15: the document prints 1.96 ps for its model, and its form gives 2.07 ps
- table2-16: the document prints 2.06 ps for its model, and its form gives 2.10 ps
- table2-18: the document's SPICE value 2.19 ps is -5.8% from the ladder's 2.33 ps, and LTRA gives 2.33 ps
- double-pole: R_S solved by KEPT for b1^2 = 4 b2
