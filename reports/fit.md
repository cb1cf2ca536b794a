# Delay tables

Made by `kept check fit` at commit bebdaac, from 1830 ngspice samples: lines as 200 pi segments and drawn trees as 50 an edge, at 2000 steps a ramp and 32000 a step, KEPT's main path of a drawn net at 32 pi segments an edge.

KEPT's figure is the exact two-pole response to the ramp, corrected by q = t / t_core - 1 from a table over log10 zeta and the slew axis S / (S + max(b1, 2 pi sqrt(b2))). Each output has one table fitted across both pole classes and stored split at zeta = 1, so the two classes share their nodes there. The fit uses the grid's training half inside the domain. The gate holds the delay and the transition of every other figure inside the domain, from the grid's judged half and from the draw, to 5% on overdamped and double-pole paths and 10% on underdamped ones, with no picosecond floor. The delay to 90% is held to the same bounds as the document's cases are, and each miss stands on the pending list by name. Outside the domain KEPT gives the core's figure.

The gate: pass.

## Fit

| Output | Training figures | Free nodes | Held nodes | Rank | Condition | Worst residual (q) | Regularisation |
|---|---|---|---|---|---|---|---|
| delay | 650 | 87 | 33 | 87 | 693 | 0.0139 | none |
| delay90 | 665 | 87 | 33 | 87 | 693 | 0.0108 | none |
| transition | 650 | 87 | 33 | 87 | 693 | 0.0075 | none |

Held nodes stay at q = 0: the slow-ramp end of the slew axis, and nodes that no training figure reaches, which no judged figure inside the domain reaches either unless a training figure shares its cell.

- delay: 21 nodes with no training figure (log10 zeta -1.05, slew 0; log10 zeta -1.05, slew 0.03; log10 zeta -1.05, slew 0.1; log10 zeta -1.05, slew 0.25; log10 zeta -1.05, slew 0.45; log10 zeta -1.05, slew 0.6; log10 zeta -0.75, slew 0; log10 zeta -0.75, slew 0.03; log10 zeta -0.75, slew 0.1; log10 zeta -0.75, slew 0.25; log10 zeta -0.75, slew 0.45; log10 zeta -0.5, slew 0; log10 zeta -0.5, slew 0.03; log10 zeta -0.5, slew 0.1; log10 zeta -0.5, slew 0.25; log10 zeta -0.5, slew 0.45; log10 zeta -0.25, slew 0; log10 zeta -0.25, slew 0.03; log10 zeta -0.25, slew 0.1; log10 zeta -0.25, slew 0.25; log10 zeta 2, slew 0)
- delay90: 21 nodes with no training figure (log10 zeta -1.05, slew 0; log10 zeta -1.05, slew 0.03; log10 zeta -1.05, slew 0.1; log10 zeta -1.05, slew 0.25; log10 zeta -1.05, slew 0.45; log10 zeta -1.05, slew 0.6; log10 zeta -0.75, slew 0; log10 zeta -0.75, slew 0.03; log10 zeta -0.75, slew 0.1; log10 zeta -0.75, slew 0.25; log10 zeta -0.75, slew 0.45; log10 zeta -0.5, slew 0; log10 zeta -0.5, slew 0.03; log10 zeta -0.5, slew 0.1; log10 zeta -0.5, slew 0.25; log10 zeta -0.5, slew 0.45; log10 zeta -0.25, slew 0; log10 zeta -0.25, slew 0.03; log10 zeta -0.25, slew 0.1; log10 zeta -0.25, slew 0.25; log10 zeta 2, slew 0)
- transition: 21 nodes with no training figure (log10 zeta -1.05, slew 0; log10 zeta -1.05, slew 0.03; log10 zeta -1.05, slew 0.1; log10 zeta -1.05, slew 0.25; log10 zeta -1.05, slew 0.45; log10 zeta -1.05, slew 0.6; log10 zeta -0.75, slew 0; log10 zeta -0.75, slew 0.03; log10 zeta -0.75, slew 0.1; log10 zeta -0.75, slew 0.25; log10 zeta -0.75, slew 0.45; log10 zeta -0.5, slew 0; log10 zeta -0.5, slew 0.03; log10 zeta -0.5, slew 0.1; log10 zeta -0.5, slew 0.25; log10 zeta -0.5, slew 0.45; log10 zeta -0.25, slew 0; log10 zeta -0.25, slew 0.03; log10 zeta -0.25, slew 0.1; log10 zeta -0.25, slew 0.25; log10 zeta 2, slew 0)

## Domain

Figures of every sample, inside and outside the domain, with the worst error of the core's figure that KEPT gives outside it.

| Group | Output | Inside | Outside | Worst error outside |
|---|---|---|---|---|
| document | delay | 492 | 84 | 185.96% (document/100um/10ohm/24.6pH/2fF/10ps) |
| document | delay90 | 523 | 113 | 58.65% (document/200um/30ohm/0pH/2fF/step) |
| document | transition | 492 | 84 | 61.93% (document/2000um/30ohm/24.6pH/50fF/10ps) |
| met1 | delay | 288 | 0 | none |
| met1 | delay90 | 288 | 0 | none |
| met1 | transition | 288 | 0 | none |
| met3 | delay | 269 | 19 | 5.68% (met3/1000um/10ohm/0pH/2fF/10ps) |
| met3 | delay90 | 269 | 19 | 6.71% (met3/500um/10ohm/0pH/2fF/10ps) |
| met3 | transition | 269 | 19 | 8.20% (met3/1000um/10ohm/0pH/2fF/10ps) |
| met5 | delay | 250 | 38 | 72.93% (met5/500um/10ohm/0pH/2fF/10ps) |
| met5 | delay90 | 250 | 38 | 18.54% (met5/2000um/10ohm/0pH/50fF/10ps) |
| met5 | transition | 250 | 38 | 52.76% (met5/2000um/30ohm/0pH/50fF/10ps) |
| draw line | delay | 129 | 5 | 6.22% (d142/n1) |
| draw line | delay90 | 129 | 5 | 4.33% (d142/n1) |
| draw line | transition | 129 | 5 | 5.98% (d142/n1) |
| draw tree | delay | 62 | 131 | 198.85% (d152/n4) |
| draw tree | delay90 | 62 | 131 | 84.78% (d185/n4) |
| draw tree | transition | 62 | 131 | 33.56% (d185/n4) |

## Gate

| Population | Class | Output | Judged | Median | Worst | Core alone, worst | Bound |
|---|---|---|---|---|---|---|---|
| grid | real | delay | 518 | 0.00% | 2.07% (document/500um/100ohm/0pH/50fF/10ps) | 2.95% (met1/1000um/10ohm/0pH/2fF/10ps) | 5% |
| grid | real | delay90 | 534 | 0.00% | 5.17% (document/50um/300ohm/24.6pH/2fF/step) | 5.86% (document/50um/300ohm/24.6pH/2fF/step) | 5%, misses listed |
| grid | real | transition | 518 | 0.00% | 1.17% (document/500um/100ohm/24.6pH/50fF/10ps) | 2.82% (met1/500um/30ohm/0pH/2fF/10ps) | 5% |
| grid | complex | delay | 131 | 0.01% | 1.28% (document/50um/10ohm/0pH/2fF/10ps) | 1.48% (document/500um/10ohm/0pH/2fF/60ps) | 10% |
| grid | complex | delay90 | 131 | 0.00% | 0.56% (met3/100um/10ohm/0pH/50fF/10ps) | 0.00% (met3/100um/10ohm/0pH/50fF/10ps) | 10%, misses listed |
| grid | complex | transition | 131 | 0.00% | 0.48% (met3/100um/10ohm/0pH/50fF/10ps) | 0.38% (met5/500um/10ohm/0pH/2fF/60ps) | 10% |
| draw | real | delay | 160 | 0.02% | 2.28% (d131/n5) | 2.60% (d074/n5) | 5% |
| draw | real | delay90 | 160 | 0.03% | 0.77% (d074/n5) | 1.25% (d093/n1) | 5%, misses listed |
| draw | real | transition | 160 | 0.02% | 1.46% (d074/n5) | 6.17% (d074/n5) | 5% |
| draw | complex | delay | 31 | 0.01% | 0.20% (d184/n1) | 0.43% (d184/n1) | 10% |
| draw | complex | delay90 | 31 | 0.00% | 0.59% (d184/n1) | 0.01% (d184/n1) | 10%, misses listed |
| draw | complex | transition | 31 | 0.00% | 1.43% (d069/n1) | 0.85% (d184/n1) | 10% |

- listed miss, delay to 90%: document/50um/300ohm/24.6pH/2fF/step real +5.17% against 5% (core +5.86%)

Every judged delay and transition lies within its bound.

## Probe cases

Nets that a design review or a probe found, outside the grid and the draw. They are held to the same bounds, and a miss inside the domain stands on the pending list by name.

| Case | Output | Class | zeta | Slew | Domain | ngspice | KEPT | Core | Error | Bound |
|---|---|---|---|---|---|---|---|---|---|---|
| review_a/n1 | delay | real | 1.0117 | 0.096 | inside | 25.64 ps | 24.32 ps | 25.7 ps | -5.17% | 5% |
| review_a/n1 | delay90 | real | 1.0117 | 0.096 | inside | 59.85 ps | 59.88 ps | 59.91 ps | +0.04% | 5% |
| review_a/n1 | transition | real | 1.0117 | 0.096 | inside | 33.68 ps | 32.1 ps | 33.81 ps | -4.69% | 5% |
| review_b/n1 | delay | double | 1.0001 | 0.100 | inside | 17.01 ps | 16.06 ps | 17.01 ps | -5.61% | 5% |
| review_b/n1 | delay90 | double | 1.0001 | 0.100 | inside | 39.32 ps | 39.3 ps | 39.32 ps | -0.06% | 5% |
| review_b/n1 | transition | double | 1.0001 | 0.100 | inside | 22.24 ps | 21.06 ps | 22.24 ps | -5.28% | 5% |
| review_c/n1 | delay | real | 1.0206 | 0.100 | inside | 14.81 ps | 14.02 ps | 14.81 ps | -5.33% | 5% |
| review_c/n1 | delay90 | real | 1.0206 | 0.100 | inside | 34.73 ps | 34.71 ps | 34.73 ps | -0.05% | 5% |
| review_c/n1 | transition | real | 1.0206 | 0.100 | inside | 19.61 ps | 18.63 ps | 19.62 ps | -4.98% | 5% |

## Histograms

Counts of judged figures by relative error, the grid's judged half and the draw together.

| Class | Output | below 0.5% | 0.5% to 1.0% | 1.0% to 2.0% | 2.0% to 3.0% | 3.0% to 5.0% | 5.0% to 10.0% | 10% or more |
|---|---|---|---|---|---|---|---|---|
| real | delay | 666 | 2 | 7 | 3 | 0 | 0 | 0 |
| real | delay90 | 684 | 8 | 1 | 0 | 0 | 1 | 0 |
| real | transition | 666 | 8 | 4 | 0 | 0 | 0 | 0 |
| complex | delay | 157 | 2 | 3 | 0 | 0 | 0 | 0 |
| complex | delay90 | 160 | 2 | 0 | 0 | 0 | 0 | 0 |
| complex | transition | 161 | 0 | 1 | 0 | 0 | 0 | 0 |
