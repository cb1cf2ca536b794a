# Two-pole truncation

Made by `kept check fit` at commit bebdaac, from 1830 ngspice samples: lines as 200 pi segments and drawn trees as 50 an edge, at 2000 steps a ramp and 32000 a step, KEPT's main path of a drawn net at 32 pi segments an edge.

The error of the bare exact two-pole core, with no table, against the ngspice ladder. It is the part of KEPT's error that no correction on b1 and b2 can remove, and the underdamped bound of 10% rests on it.

## Grid and draw

| Population | Class | Output | Inside: figures | Inside: median | Inside: worst | Outside: figures | Outside: worst |
|---|---|---|---|---|---|---|---|
| grid | real | delay | 1038 | 0.00% | 2.95% (met1/1000um/10ohm/0pH/2fF/10ps) | 56 | 8.42% (met5/2000um/100ohm/0pH/2fF/10ps) |
| grid | real | delay90 | 1069 | 0.00% | 5.86% (document/50um/300ohm/24.6pH/2fF/step) | 61 | 14.01% (document/200um/100ohm/24.6pH/2fF/step) |
| grid | real | transition | 1038 | 0.00% | 3.37% (met3/500um/30ohm/0pH/50fF/10ps) | 56 | 8.20% (met3/1000um/10ohm/0pH/2fF/10ps) |
| grid | double | delay | 1 | 0.00% | 0.00% (review_b/n1) | 0 | none |
| grid | double | delay90 | 1 | 0.00% | 0.00% (review_b/n1) | 0 | none |
| grid | double | transition | 1 | 0.00% | 0.00% (review_b/n1) | 0 | none |
| grid | complex | delay | 263 | 0.00% | 1.49% (met5/500um/10ohm/0pH/50fF/60ps) | 85 | 185.96% (document/100um/10ohm/24.6pH/2fF/10ps) |
| grid | complex | delay90 | 263 | 0.00% | 0.11% (document/100um/30ohm/0pH/50fF/10ps) | 109 | 58.65% (document/200um/30ohm/0pH/2fF/step) |
| grid | complex | transition | 263 | 0.00% | 0.70% (document/200um/30ohm/0pH/2fF/10ps) | 85 | 61.93% (document/2000um/30ohm/24.6pH/50fF/10ps) |
| draw | real | delay | 160 | 0.02% | 2.60% (d074/n5) | 127 | 198.85% (d152/n4) |
| draw | real | delay90 | 160 | 0.01% | 1.25% (d093/n1) | 127 | 84.78% (d185/n4) |
| draw | real | transition | 160 | 0.01% | 6.17% (d074/n5) | 127 | 33.56% (d185/n4) |
| draw | complex | delay | 31 | 0.00% | 0.43% (d184/n1) | 9 | 6.22% (d142/n1) |
| draw | complex | delay90 | 31 | 0.00% | 0.01% (d184/n1) | 9 | 4.33% (d142/n1) |
| draw | complex | transition | 31 | 0.00% | 0.85% (d184/n1) | 9 | 5.98% (d142/n1) |

## Paper cases

The document's cases, a step timed to 90%, the core against the 200-segment ladder (lines) and the 50-segment-an-edge tree ladder (Table 4, at N4).

| Class | Rows | Worst | Rows over 5% | Rows over 10% |
|---|---|---|---|---|
| real | 14 | +8.68% (table4-6) | 1 | 0 |
| double | 1 | +0.44% (double-pole) | 0 | 0 |
| complex | 26 | +13.95% (table2-11) | 13 | 12 |
