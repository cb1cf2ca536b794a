# OpenSTA's delay calculators beside KEPT

Case R2, from `kept check dcalc --repeats 20` as `make dcalc JOBS=2` runs it, on the working tree that became commit 2b5390f (with the header of its tables renamed since), with the R2 runs of `make nets` on the same tree. The times were taken on 2 cores while a CI run used them too.

Each cell is the median and the worst error against ngspice, relative. A wire delay is a sink's arrival less the driver pin's, and a calculator that puts a sink's arrival on the driver pin's gives that sink no wire delay; such sinks are counted as none and left out of its errors. OpenSTA reads no inductance from SPEF, so every calculator sees the nets as RC ladders, while ngspice and KEPT see R, L and C. OpenSTA's JSON report gives times to four significant digits.

prima gives exactly the figures of dmp_ceff_elmore on every net.

## Stage delay

| Group (figures) | KEPT | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | prima |
| --- | --- | --- | --- | --- | --- |
| all nets (24) | -0.25% / -4.02% | +0.59% / +6.38% | +0.59% / +6.38% | -0.30% / +26.91% | +0.59% / +6.38% |
| driver buf_8 (12) | -0.61% / -4.02% | +0.61% / +6.38% | +0.61% / +6.38% | -1.79% / +26.91% | +0.61% / +6.38% |
| driver inv_1 (12) | +0.21% / +1.16% | +0.36% / +1.39% | +0.36% / +1.39% | +1.16% / +4.28% | +0.36% / +1.39% |

## Wire delay

| Group (figures) | KEPT | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | prima |
| --- | --- | --- | --- | --- | --- |
| all nets (48) | +0.47% / -4.97% | -4.98% / -12.36% | none (48) | +4.16% / +19.39% | -4.98% / -12.36% |
| driver buf_8 (24) | +1.77% / +2.50% | -5.53% / -12.36% | none (24) | +10.09% / +19.39% | -5.53% / -12.36% |
| driver inv_1 (24) | -2.09% / -4.97% | -3.12% / -6.50% | none (24) | -1.51% / -5.03% | -3.12% / -6.50% |
| class real (48) | +0.47% / -4.97% | -4.98% / -12.36% | none (48) | +4.16% / +19.39% | -4.98% / -12.36% |

## Sink transition

| Group (figures) | KEPT | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | prima |
| --- | --- | --- | --- | --- | --- |
| all nets (48) | -0.27% / +1.45% | +1.04% / +25.23% | -4.89% / -76.58% | +4.35% / +24.97% | +1.04% / +25.23% |
| driver buf_8 (24) | +0.40% / +1.45% | +8.07% / +25.23% | -26.03% / -76.58% | +16.54% / +24.97% | +8.07% / +25.23% |
| driver inv_1 (24) | -0.38% / -0.69% | -0.27% / -1.93% | -0.61% / -2.07% | +1.31% / +4.85% | -0.27% / -1.93% |
| class real (48) | -0.27% / +1.45% | +1.04% / +25.23% | -4.89% / -76.58% | +4.35% / +24.97% | +1.04% / +25.23% |

## Time a net

| Model | Time a net |
| --- | --- |
| KEPT | 8082.48 us |
| dmp_ceff_elmore | 94.08 us |
| dmp_ceff_two_pole | 78.18 us |
| arnoldi | 277.36 us |
| prima | 113.99 us |
