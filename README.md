# KEPT

KEPT is a net delay calculator for people who write timing engines. It gives the delay and slew of RLC lines and trees from the first two moments of their transfer function, with the two-pole model of "An Analytical Delay Model for RLC Interconnects" (Kahng and Muddu), and drives the nets from sky130_fd_sc_hd cells that it characterises itself in ngspice. Every number that KEPT writes comes from its own ngspice runs, and every figure is held against ngspice and OpenSTA.

This release characterises six sky130_fd_sc_hd cells (inv_1, nor2_2, a22o_1, mux2_4, clkbuf_4 and buf_8) at tt_025C_1v80, with one timing group for each sensitising side state, and writes them as Liberty that Yosys maps a design on. It gives b1, b2, the pole class, the delay and the transition of RLC lines and trees at the library's thresholds, from the exact two-pole response corrected by delay tables that are fitted on half of the project's grid of nets and judged on the other half and on a fixed draw of 200 nets. It drives nets from those cells: a current source built from KEPT's own runs of the driver into lumped loads gives the pin waveform on the net's pi load, and that waveform through each sink's two-pole response gives the wire. It times designs of those cells and writes their SDF, SPEF and Verilog, which OpenSTA and Yosys read, and sets OpenSTA's delay calculators beside KEPT and ngspice. It times four paths through all six cells in OpenSTA on KEPT's SDF and holds them to ngspice. The frozen sample of cell-driven nets and the playback are still open, and `signoff/pending` lists each of them.

## What you need

| Tool | Use |
| --- | --- |
| ngspice 45 | every reference number |
| `sky130A` under `$PDK_ROOT` | cell netlists, device models, the kit's Liberty header, LEF and Verilog |
| OpenSTA (`sta`) and Yosys | read the Liberty that KEPT writes |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| CMake, g++, ccache, Boost, Eigen, GoogleTest | the build; `make` installs the Debian packages that are missing |

`signoff` is a tool that the project needs and does not contain. It simulates the written Liberty again and compares it with the kit and with ngspice. Its last line is the verdict. `SIGNOFF OPEN` means that everything that failed stands on the pending list, which is not a sign-off.

## Two commands

```
make run     # install what is missing, build, characterise, run the paper cases, refit and judge the delay tables, run the driven nets, time the designs and write their SDF, SPEF and Verilog, set OpenSTA's calculators beside KEPT, time the path sample
make test    # make run, then the generated files, the unit tests, the bench, the Yosys check, the pending list and signoff run signoff/kept_hd.toml
```

`make test` is what CI runs (`.ci/run`). Its bench stage prints the time per net into the log and fails only when the bench cannot run. It fails when a unit test fails, when a generated file differs from what its generator writes, when a paper case misses its bound without standing on the pending list, when the refitted delay tables differ from the committed ones or a judged net misses its bound, when a driven net of case R2 misses its bound without standing on the pending list or a listed one passes, when Yosys cannot map the test design on the library or prove the result, when the committed design differs from a fresh draw, breaks a design rule, or has a view that OpenSTA or Yosys does not read cleanly with every arc and net annotated, when the SDF figures of net n51 miss its transistor-level run, when a SPEF is not read clean or misses its capacitance or Elmore check, when OpenSTA's calculators cannot be run on case R2, when a timed path misses the path gate or the path sample differs from a fresh draw, when a row of `signoff/pending` names an accuracy gate, or when the last line of `signoff` is `SIGNOFF FAIL` or `SIGNOFF ERROR`. `JOBS=N` sets the number of ngspice workers (default: one a core).

## One line

`kept line` gives the coefficients, the pole class, KEPT's delay and transition and the classic delays of one uniform line with source R_S + sL_S and load C_T. Every value takes an SI prefix and an optional unit word, and per-length values take a length word (per um when none is given). A prefix letter wins as it does in SPICE, so `2f` is 2 fF even for a capacitance.

```
$ build/cmake/kept line --length 1000um --r 0.8929ohm/um --l 0.246pH/um --c 0.172375fF/um --rs 100ohm --ls 0 --ct 20fF --ramp 166.7ps
R = 892.9 ohm, L = 246 pH, C = 172.4 fF, R_S = 100 ohm, L_S = 0 H, C_T = 20 fF
b1 = 114.1 ps
b2 = 2.06737e-21 s^2
M1 = 114.1 ps
M2 = 1.09406e-20 s^2
zeta = 1.25419, real poles
input: ramp of 166.7 ps, output threshold 0.5
exact two-pole delay  97.41 ps
KEPT delay            96.67 ps, inside the domain
K                     1.057 (the document gives K for a step at 90% only)
KEPT transition       154.9 ps, inside the domain
document's form, Elmore and Sakurai are step forms and are not given for a ramp
```

| Option | Meaning |
| --- | --- |
| `--length`, `--r`, `--l`, `--c` | the line: length and resistance, inductance and capacitance per length |
| `--rs`, `--ls`, `--ct` | source resistance and inductance, load capacitance |
| `--threshold` | output threshold as a fraction of the swing (default 0.5, the library's delay threshold) |
| `--ramp` | full ramp time of the input (default 0, a step); its Liberty transition is the ramp times 0.6 at the kit's 20% and 80% thresholds |
| `--models` | folder of the fitted tables (default: `models/` of the tree that built the program) |

A missing value, a negative one or a unit that does not fit its field is an error that names the field, and the command exits 1. The thresholds come from the kit's Liberty header, so `PDK_ROOT` must be set. KEPT's delay has tables at the library's delay threshold and at 90%, and its transition runs between the slew thresholds. Outside the model's domain KEPT prints the exact two-pole figure, says why the line lies outside, and gives the worst error measured outside the domain beside it (see Delay tables). K is KEPT's delay over the pole class's time scale. The document's own closed forms use its K_r = 2.36 and K_c = 1.66, which hold for a step at 90% only, so at any other threshold KEPT prints no value for them.

## Nets

`kept net FILE` gives every sink of a net file its b1, b2, zeta, pole class, KEPT's delay and transition and the classic delays, and names the worst sink, which is the one with the largest KEPT delay (the first in file order among equal ones). Each edge on a sink's path from the source is cut into `--segments` pieces (default 2, as in the document's tree study) of the `--model` (`pi` by default, `T` or `L`), and each subtree off the path is lumped at the node where it leaves it. It also gives the delay from the whole network's b1 and b2, with the off-path resistance and inductance kept and every edge cut the same way, and prints what the lumping costs. The whole network's b2 can be negative at a sink near the source with a long sibling branch, because the sink's transfer function has zeros. That sink keeps KEPT's figures, its whole-net column reads `b2 <= 0` and its lumping column `none`, and a note gives the value (`tests/cases/nets/good/met3_near_sink.json` shows it). The table is printed only once every row is ready, so an error leaves no part of it.

```
$ build/cmake/kept net tests/cases/figure5_tree.json
net figure5 from tests/cases/figure5_tree.json: 8 edges, 5 sinks, pi segments (2 an edge), a step input, threshold 0.5
sink               b1       b2 (s^2)     zeta class            KEPT domain     transition         core     document       Elmore    whole net   lumping
N4           2.881 ps    6.61317e-24   0.5601 complex      3.425 ps outside      3.201 ps     3.425 ps          n/a     1.997 ps      3.37 ps    +1.63%
N5           2.975 ps     8.3853e-24   0.5137 complex      3.772 ps outside      3.419 ps     3.772 ps          n/a     2.062 ps     3.731 ps    +1.10%
...
worst sink: N5, 3.772 ps
N4: delay outside the domain, a step is held at 90% only; the core's figure, worst error measured outside 186.0%
...
```

Two segments an edge misstate b2 of a line whose own RC dominates: on the drawn net `tests/cases/fit/draw/d112.json` (a 739 um line at 1.5 ohm/um) b2 comes out 23% low, against 0.09% low at 32 segments. The main path and the whole network both take time linear in the segments, so give `--segments 32` where accuracy matters; the delay-table gate judges drawn nets at 32. A note under the table gives, for every sink outside the domain, the reason and the worst error measured outside it. `--threshold` sets the output threshold (default 0.5). A sink whose load is a cell pin takes the pin's capacitance from KEPT's Liberty (`--liberty`, default `build/lib/kept_hd__tt_025C_1v80.lib`).

`kept bench` times the figures that `kept net` gives, in process and with the thresholds and the delay tables loaded once, for a met3 line and a two-branch met3 tree at 8, 64, 512 and 4,096 segments in all. It prints the time per net, its ratio to the size before, and the time of a 60-segment net against the goal of 7 us. `make test` runs it in a stage of its own, and `doc/method.rst` (Benchmark) gives the figures of a CI run.

### Net files

A net file describes one net as a JSON object. It holds an ideal source at one node, a tree of uniform distributed lines (edges) between named nodes, and the sinks with their loads. The key of every value names its unit, so you write `"length_um": 50` for a 50 um line. You can also give a value as a string of the number followed by exactly that unit (`"50um"` or `"50 um"`), and KEPT then checks the unit against the key.

```json
{
  "net": "two_sinks",
  "note": "Free text for your own use",
  "source": {"node": "N1", "r_ohm": 10, "l_ph": 0, "ramp_ps": 0},
  "edges": [
    {"name": "I1", "from": "N1", "to": "N2", "length_um": 50, "r_ohm_per_um": 0.015, "l_ph_per_um": 0.246, "c_ff_per_um": 0.176},
    {"name": "I2", "from": "N3", "to": "N2", "length_um": "100um", "r_ohm_per_um": "0.015ohm/um", "l_ph_per_um": "0.246 pH/um", "c_ff_per_um": "0.176fF/um"}
  ],
  "sinks": [
    {"node": "N2", "c_ff": 20},
    {"node": "N3", "pin": "sky130_fd_sc_hd__inv_1/A"}
  ]
}
```

| Key | Unit | Required | Meaning |
| --- | --- | --- | --- |
| `net` | | yes | name of the net, used in every message |
| `note` | | no | free text |
| `source.node` | | yes | node that the source drives |
| `source.r_ohm` | ohm | yes | source resistance R_S (write 0 for none) |
| `source.l_ph` | pH | yes | source inductance L_S (write 0 for none) |
| `source.ramp_ps` | ps | no | full ramp time of the input (0 or absent for a step) |
| `driver.node` | | instead of `source` | node of the driver's output pin |
| `driver.cell`, `driver.pin` | | with `driver` | the driver cell (short or full name) and its switching input |
| `driver.when` | | no | the Liberty `when` of the timing group, absent or empty for an arc of one group |
| `driver.edge` | | with `driver` | the input edge, `rise` or `fall` |
| `driver.transition_ps` | ps | with `driver` | the Liberty transition at the driver's input |
| `edges[].name` | | no | name of the edge (by default FROM-TO, after the edge is turned away from the source) |
| `edges[].from`, `edges[].to` | | yes | the two end nodes |
| `edges[].length_um` | um | yes | length of the line, above zero |
| `edges[].r_ohm_per_um` | ohm/um | yes | resistance per length |
| `edges[].l_ph_per_um` | pH/um | yes | inductance per length |
| `edges[].c_ff_per_um` | fF/um | yes | capacitance per length |
| `sinks[].node` | | yes | node of the sink |
| `sinks[].c_ff` | fF | one of these two | load capacitance |
| `sinks[].pin` | | one of these two | cell input pin as CELL/PIN, whose capacitance comes from KEPT's Liberty |

The edges must form a tree that has the source node as its only root, and you can write an edge in either direction. A sink can sit on a leaf or on an inner node, with at most one sink on a node. Every value except the length can be zero, and none can be negative. In a unit string the case of the unit word does not matter, and any other unit is refused and never converted, including a different prefix (`"2pF"` for `c_ff`) and a bare SPICE scale letter (`"20f"`). Reference decks get every per-length value and every length in um as ngspice text, with ngspice's own scale suffix (`0.246p` for 0.246 pH/um), so ngspice multiplies them itself and its parser checks the units independently of KEPT's.

KEPT refuses a faulty file as a whole and writes nothing. The message begins with the file, the net and the field, as in `nets/a.json: net a: edges[2].length_um: must be positive, not 0`, and the command exits 1.

| Fault | Field named |
| --- | --- |
| The file is missing or cannot be read | none |
| The file is not valid JSON | line and column |
| A key is missing, unknown (for example misspelt) or given twice | that key |
| A value has the wrong type, is not finite, or is negative | that key |
| A length is zero or negative | that key |
| A string has a unit other than its key's | that key |
| There are no edges or no sinks | `edges` or `sinks` |
| An edge runs from a node to itself | `edges[i].to` |
| An edge closes a cycle or a second path between two nodes | `edges[i]`, the edge that closes it |
| There is a second source (`source` given as an array or twice, or an edge that gives the source node a second path) | `source` or `edges[i]` |
| An edge cannot be reached from the source | `edges[i]` |
| The source node is on no edge | `source.node` |
| A sink is on a node that no edge touches, or two sinks share a node | `sinks[i].node` |
| A sink has both `c_ff` and `pin`, or neither | `sinks[i]` or `sinks[i].c_ff` |
| A pin is not written as CELL/PIN, or the library has no positive capacitance for it | `sinks[i].pin` |
| Both `source` and `driver` are given, or neither | `driver` or `source` |
| The library has no such driver cell, the pin is not one of its inputs, or no timing group of the arc has the `when` | `driver.cell`, `driver.pin` or `driver.when` |
| The edge is not `rise` or `fall`, or the transition is missing or negative | `driver.edge` or `driver.transition_ps` |
| Two edges have the same name | `edges[i].name` |

## Delay tables

KEPT's delay and transition come from the exact two-pole response of 1 / (1 + b1 s + b2 s^2) to the input ramp, corrected by a table of q = t / t_core - 1 over log10 zeta and the slew axis S / (S + max(b1, 2 pi sqrt(b2))), one table for each output (the delay at the library's threshold, the delay to 90% and the transition) and pole class. The tables live in `models/` and are fitted by `kept fit --write` on the training half of the project's grid of ideal-source nets (`tests/cases/fit/grid.json`: the document's line and sky130 met1, met3 and met5, 50 um to 2 mm, R_S 10 ohm to 3 kohm, C_T 2 and 50 fF, transitions of 10 ps to 1.5 ns). They are judged on the grid's other half and on 200 nets drawn with a fixed seed (`tests/cases/fit/draw/`, a third of them trees).

The model holds inside a stated domain, because two moments cannot tell a transmission line from a lumped circuit of the same zeta. A path lies inside when zeta is between 0.0892 and 100, lumping its off-path subtrees adds at most 5% to b2, and:

| Path | Inside when |
| --- | --- |
| underdamped, ramp | half the ramp lasts at least 4 times the ringing's decay time 2 b2 / b1 |
| overdamped, ramp | inductance holds at most 5% of b2, or the ramp lasts at least 4 flight times of the path |
| step | the delay to 90% only, on an overdamped path whose flight time is at most 0.2 b1 |

Outside the domain KEPT gives the exact two-pole figure, says why, and prints the worst error measured outside the domain beside it. `doc/method.rst` gives the grid, the draw, the fit and how the domain was chosen on the training half.

```
build/cmake/kept check fit -j 8    # run the grid and the draw, refit, compare with models/, judge, write build/reports/fit.md
build/cmake/kept fit --write       # replace models/ with the refit (then commit models/ and the reports)
```

`kept check fit` fails when a node of the refit differs from the committed one by more than 0.001 in q, or when any judged figure inside the domain misses 5% (overdamped and double-pole paths) or 10% (underdamped), relative and with no picosecond floor. It writes `fit.md` (the fit, the domain's reach for each line and for the draw, the gate and the histograms) and `truncation.md` (the bare two-pole core against the ladder) into `build/reports/`, and the histograms as `build/reports/fit_errors.csv`.

## Paper cases

`kept paper` runs the cases of the reference document against ngspice, on ladders of pi segments and on LTRA, and writes `build/reports/paper_cases.md`. The line cases are Figure 1 with and without inductance, the nine rows of Table 1, the 22 rows of Table 2 and a double-pole line, and the tree cases are the seven rows of Table 4 on the Figure 5 tree, timed to N4. The committed `reports/paper_cases.md` names the commit that made it. KEPT's delay is the model's 90% figure, the corrected core inside the domain and the core alone outside it, and the report prints K = delay / tau beside the document's 2.36, 1.66 and 3.89. KEPT's delay must lie within 5% of the ladder on overdamped rows and within 10% on underdamped rows, inside the domain or not, and a row that misses must stand on `signoff/pending` with its error. Every row that misses is a step on an underdamped path or on the Figure 5 tree outside the domain, where KEPT gives the core's figure.

## Faults

`signoff` plants each fault of `signoff/kept_hd.toml` in a copy of the tree and runs `make fault-cases`, which builds `build/fault` through ccache and judges the fault cases against the cached ladder and transistor runs. The command must pass on a clean copy and fail on a patched one.

| Fault | Patch | Caught on |
| --- | --- | --- |
| L_S dropped from b2 | `tests/faults/ls_dropped.patch` | Table 2 row 19 (R_S = 10 ohm, L_S = 24.6 pH, C_T = 0.176 pF), -18.4% |
| Real and complex branches exchanged | `tests/faults/classes_swapped.patch` | Table 1 row 2 (real) and Table 2 row 5 (complex), no finite delay |
| Off-path subtree capacitance omitted at one node | `tests/faults/offpath_cap_dropped.patch` | Table 4 row 5 at N4 of the Figure 5 tree |
| fF read as pF | `tests/faults/femto_as_pico.patch` | the driven net `tests/cases/nets/fault/fault_buf_8_met3_300um.json` (buf_8 into 300 um of met3 and a 0.5 fF sink, read as 500 fF), against its cached transistor run |

Seven more faults are caught by unit tests. Their command is `make unit-cases`, which builds `build/unit-fault` through ccache and runs the tests that guard the net moments, the printed numbers, the fit reports and the stage's errors.

| Fault | Patch | Caught by |
| --- | --- | --- |
| A subtree that leaves the path at the source node is not lumped | `tests/mutants/source_subtree_dropped.patch` | `TreeLumping.SubtreeOnTheSourceNode`, `TreeWholeNetwork.NegativeB2AtASinkNearTheSource`, `Program.NetLumpsTheSiblingOnTheSourceNode` |
| A value of exactly one unit prints as 0 | `tests/mutants/one_unit_as_zero.patch` | `UnitsFormat.OneZeroAndNegativeZero`, `Program.LinePrintsAOneOhmSource` |
| The truncation report subtracts its rows over 10% | `tests/mutants/over10_subtracted.patch` | `FitTruncation.ReportCountsRowsOverEachLimitAndTheWorstInEitherOrder` |
| The error histogram drops its last bins | `tests/mutants/histogram_bins_short.patch` | `FitHistogram.EveryBinEdgeExactlyAndJustBelow` |
| A row at exactly 5% counts as over 5% | `tests/mutants/over5_at_limit.patch` | `FitTruncation.RowsOverEachLimitOnlyPastIt` |
| Equal slew levels are accepted | `tests/mutants/equal_levels_accepted.patch` | `PolesExact.TransitionRefusesEqualOrSwappedLevels` |
| The end of a stage's steps is the start plus the count over the step | `tests/mutants/stage_end_divided.patch` | `StageErrors.TooFewStepsNameTheEndOfTheirRun` |

## Characterisation

`kept characterize` characterises the six cells of the first release (inv_1, nor2_2, a22o_1, mux2_4, clkbuf_4 and buf_8) at tt_025C_1v80. It runs three sweeps a cell in ngspice with the kit's SPICE netlist and `libs.tech/combined/sky130.lib.spice`. The first sweeps the load at the slowest input transition, the second refines the load between the two points around an output transition of 1.5 ns, which gives `max_capacitance`, and the third fills the tables.

| Table item | Value |
| --- | --- |
| Input transition index | 8 points, geometric, 10 ps to 1.5 ns, with points added where a cell's centre misses |
| Load index | 8 points, geometric, 0.5 fF to `max_capacitance`, with points added the same way |
| Tables | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` per timing group |
| Timing groups | one per sensitising side state, with `when` and `sdf_cond` where the cell has side inputs (23 in all, 12 of them on a22o_1) |
| Pin capacitance | charge drawn through the input source over the swing, per edge, at a 50 ps transition into 0.5 fF, the largest over the side states |
| Thresholds | the kit's own header for the corner, written unchanged |

The input is a straight ramp whose transition is the Liberty value, so its full swing lasts the transition times `slew_derate_from_library` divided by the span of the slew thresholds. This is the waveform that `signoff` drives, because the library names no driver waveform. `doc/method.rst` gives the deck, the measurements and the convergence run that sets the step count.

A sweep is cut into shards of about 200 points, and each shard is one ngspice process with one thread in its own folder under `build/runs/`. Results are cached under `build/cache/`. A point whose measurement fails is reported by name, the cell is left out of the library, and the command exits 1. A cell that the kit does not have is refused, by name, before anything is simulated. The command ends with a table of each cell's points and the ngspice time spent on it.

```
build/cmake/kept characterize --corner tt_025C_1v80 --cells inv_1,nor2_2,a22o_1,mux2_4,clkbuf_4,buf_8 -j 8
```

The same command writes the driver current tables to `build/drive/kept_hd__tt_025C_1v80.drive`: every kept timing group and output edge is run, at each index transition, into 22 lumped loads side by side in one transient, which writes every pin's voltage once, and KEPT times each pin at 52 levels of its swing from that file. A 23rd instance on an R-shielded calibration load fits each group's output capacitance. The tables feed `kept stage` and are not part of the Liberty. `--no-drive` leaves them out.

## Driver stages

`kept stage` gives the stage delay (from the input's delay threshold to the driver pin's) and the pin transition of a driver cell into a pi load, from KEPT's current source, with the total-capacitance and effective-capacitance baselines beside it.

```
build/cmake/kept stage --cell buf_8 --pin A --edge rise --transition-ps 86 --c1-ff 30 --r-ohm 447 --c2-ff 150
```

| Option | Meaning |
| --- | --- |
| `--cell`, `--pin`, `--when` | the driver, its switching input and the timing group's `when` (empty for a cell without side inputs) |
| `--edge` | the input edge, `rise` or `fall` |
| `--transition-ps` | the Liberty transition at the input |
| `--c1-ff`, `--r-ohm`, `--c2-ff` | the pi load, or `--net FILE` to reduce a net file to its pi load at the source node (`--segments` pi segments an edge, R and C only) |
| `--steps` | integration steps that the stage may take (200,000), each a 10,000th of the whole load's lumped swing |

A transition outside the index range of the timing group is refused, not extrapolated. A cell or pin that the library does not have, a `when` that no group of the arc has, a net whose pi load does not exist, and a pin that does not reach its last level within the steps are each refused with a message that names them, and the command exits 1. `doc/method.rst` (Driver stage) gives the model and its measured errors.

## Driven nets

A net file with a `driver` in place of a `source` is driven by a cell of the library in one timing group. Its pin sinks take the capacitance of the edge that reaches them, so an inverting driver loads its sinks with their fall capacitance on a rising input.

```json
{
  "net": "r2_buf_8_1000um_rise_85.6ps",
  "driver": {"node": "pin", "cell": "buf_8", "pin": "A", "when": "", "edge": "rise", "transition_ps": 85.6},
  "edges": [
    {"name": "line", "from": "pin", "to": "near", "length_um": 1000, "r_ohm_per_um": 0.8929, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1724},
    {"name": "branch", "from": "near", "to": "far", "length_um": 20, "r_ohm_per_um": 0.8929, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1724}
  ],
  "sinks": [{"node": "near", "pin": "sky130_fd_sc_hd__inv_1/A"}, {"node": "far", "pin": "sky130_fd_sc_hd__inv_1/A"}]
}
```

`kept net` on such a file reduces the net to its pi load (R and C only), runs the driver's current source into it as `kept stage` does, and drives every sink's path, taken with R_S = 0 and L_S = 0, by the pin waveform through the sink's exact two-pole response. The wire delay is the sink's crossing of the delay threshold less the pin's, the arrival is the stage delay plus the wire delay, and the sink transition runs between the slew thresholds over the derate. Each sink gets the delay tables' domain verdict with the pin transition as the ramp. The two baselines look the driver's tables up at the total capacitance and at one effective capacitance, and drive the wire with the table's transition as a ramp through the delay tables. The worst sink is the one with the latest arrival. A driven net is cut into 32 pi segments an edge unless `--segments` says otherwise, and `--drive` names the current tables (default `build/drive/kept_hd__tt_025C_1v80.drive`).

```
$ build/cmake/kept net tests/cases/nets/r2/r2_buf_8_1000um_rise_85.6ps.json
net r2_buf_8_1000um_rise_85.6ps from tests/cases/nets/r2/r2_buf_8_1000um_rise_85.6ps.json: driver sky130_fd_sc_hd__buf_8 A, input rise at 85.6 ps, output rise; 2 edges, 2 sinks, pi segments (32 an edge)
pi load: C1 30.06 fF, R 447.7 ohm, C2 149.9 fF (total 180 fF); C_out 6.44 fF
stage                         delay  pin transition  load looked up
current source             193.2 ps        264.3 ps
total capacitance          242.3 ps        243.4 ps          180 fF
effective capacitance      181.3 ps        156.9 ps          114 fF
sink               b1       b2 (s^2)     zeta class            wire      arrival   transition domain    total: wire      arrival   transition   eff.: wire      arrival   transition
near         83.72 ps    1.18248e-21   1.2173 real         88.36 ps     281.5 ps       287 ps inside       82.44 ps     324.8 ps     251.5 ps     79.83 ps     261.1 ps     172.4 ps
far          83.79 ps    1.18791e-21   1.2155 real         88.43 ps     281.6 ps       287 ps inside        82.5 ps     324.8 ps     251.5 ps      79.9 ps     261.2 ps     172.4 ps
worst sink: far, arrival 281.6 ps
...
```

`kept check nets --cases DIR` simulates every driven net of a folder at transistor level on `spice/cell_net.sp.in` and judges KEPT's stage delay, wire delay and sink transition against it, at 5% or 2 ps, whichever is larger (10% or 2 ps on an underdamped path). The deck holds the kit's netlist of the driver with its side inputs tied to the state's rails, the Liberty ramp at its input, a ladder of 32 pi segments with R, L and C for each edge, and at each pin sink the kit's netlist of the receiver with its other inputs tied in a state that passes the edge and its output loaded by 2 fF. Up to 12 nets stand side by side in one circuit under one `.lib`, and the crossings come from one `wrdata` file a run. With `--pending` every miss must stand on the list as `kept:net:NET/FIGURE[/SINK]` and every listed figure must still miss; `--report` writes the tables with both baselines. The ngspice figures and every net's input, pin and sink voltages stay under `build/nets/FOLDER/`.

`make run` runs the 24 nets of case R2 (`tests/cases/nets/r2/`, written by `tools/r2_nets.py`): buf_8 into 0.5, 1 and 2 mm of met1 and inv_1 into 0.25, 0.5 and 0.75 mm, each line ending in a 20 um branch so that two inv_1 sinks stand 20 um apart, both input edges, at 85.6 ps (an index transition) and 120 ps (between two). `reports/nets.md` gives every figure with both baselines and the run that made it. `doc/method.rst` (Driven nets) gives the wire model, the deck and the convergence run that sets its segments and steps.

## Designs

A design file (`tests/cases/designs/NAME.json`) holds a flat netlist of KEPT's cells together with the wiring of every net. `kept design` times it and writes the SDF and Verilog that OpenSTA and Yosys read.

```json
{
  "design": "small",
  "inputs": [{"port": "a[0]", "rise_ps": 100, "fall_ps": 80}, {"port": "s", "rise_ps": 60, "fall_ps": 70}],
  "constants": [{"port": "s", "value": 0}],
  "outputs": [{"port": "y", "c_ff": 5}],
  "instances": [
    {"name": "u1", "cell": "inv_1", "pins": {"A": "a[0]", "Y": "n1"}},
    {"name": "u2", "cell": "sky130_fd_sc_hd__mux2_4", "pins": {"A0": "n1", "A1": "a[1]", "S": "s", "X": "y"}}
  ],
  "nets": [
    {"net": "n1", "edges": [
      {"layer": "met1", "from": "u1/Y", "to": "u2/A0", "length_um": 200, "r_ohm_per_um": 0.8929, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1724}]},
    {"net": "y", "edges": [
      {"name": "trunk", "layer": "met5", "from": "u2/X", "to": "t", "length_um": 500, "r_ohm_per_um": 0.01781, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1541},
      {"layer": "met5", "from": "t", "to": "y", "length_um": 30, "r_ohm_per_um": 0.01781, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1541}]}
  ]
}
```

(The full file, with a tree for every net, is `tests/cases/designs/unit/small.json`.)

| Field | Contents |
| --- | --- |
| `design` | the module name, written into the Verilog and the SDF |
| `inputs` | every primary input with its Liberty transition in ps for each edge; a bus is given bit by bit (`a[0]`) |
| `constants` | the inputs that are held at 0 or 1; each is also listed under `inputs`, and its transitions still time its net |
| `outputs` | every primary output with its load in fF |
| `instances` | a name, a cell (short or full name) and a net for every pin of the cell |
| `nets` | one tree of lines for each net, with the fields of net-file edges and a `layer` name beside them |

A net that is a port carries the port's name. In a tree, a node named `INSTANCE/PIN` is that pin and a node named after a port is the port. The driver (a cell output or an input port) is the root, and every other pin and port of the net must be a node of the tree. Any other node is a branch point, and its name must hold no `/`. A branch that ends in no pin is refused. `kept design` refuses, naming the entry and the field, a cell that the library lacks, a pin that the cell lacks, a cell pin on no net, a net with two drivers or with no sink, a combinational loop (with the instances on it), and a missing or bad field. Nothing is written then.

```
build/cmake/kept design tests/cases/designs/adder_mux.json --out build/design/adder_mux
```

The command orders the instances from the inputs and propagates a rise and a fall transition to every pin. At each cell output it runs every timing group of every arc into it, in every `when` state and not only the state that the constants select, at the transition that reaches the group's input, exactly as `kept net` runs a driven net. The largest pin transition of those groups sets the output's transition for that edge, and the pin waveform of that group drives the wire to every sink, which gives the sink's transition and the INTERCONNECT delay. An input port drives its net with the Liberty ramp of its transition. The command prints one line a net (the driver, the sink of the latest arrival, the edge, the stage delay, the wire delay and the sink transition) and the time that the whole design took in process.

Design rules are checked as the transitions are propagated, as an STA's design-rule check would. Every input transition and every transition at a cell input pin must be no larger than that pin's `max_transition` in KEPT's Liberty (1.5 ns, the last index), and no smaller than the first index of the receiving cell's tables (10 ps). Every net's total capacitance on each edge must be no larger than its driver's `max_capacitance`. A value that equals its limit is kept. A break prints `design rule: net NET: ...` with the pin or net, its figure and the limit, the nets behind it are not timed, nothing is written, and the command exits 1. The stage is therefore never extrapolated past the tables inside a design.

With `--out DIR` the command writes two views.

| File | Contents |
| --- | --- |
| `DIR/NAME.sdf` | SDF 3.0 in `TIMESCALE 1ps`: for every instance one `(COND expr (IOPATH in out (rise) (fall)))` per timing group, with `expr` the group's `sdf_cond` exactly (a group without `when` has no COND), and one `INTERCONNECT` from each net's driver to each of its sinks |
| `DIR/NAME.v` | the structural netlist, with buses grouped and the constants as primary inputs |
| `DIR/NAME.spef` | SPEF (IEEE 1481) of every net as a ladder of 32 pi segments an edge with R and C, no inductance, a name map, `*DESIGN_FLOW "PIN_CAP NONE"` and the units `*T_UNIT 1 PS`, `*C_UNIT 1 FF`, `*R_UNIT 1 OHM` and `*L_UNIT 1 HENRY` |
| `DIR/NAME.wires.csv` | each net's wire capacitance and each sink's b1 at R_S = 0, for the wire alone and with either edge's loads, which the SPEF read check compares with OpenSTA |

IOPATH rise and fall are the output's edges, so a negative unate arc's rise comes from its input's fall, and each state of mux2_4 S carries the pair of its own sense. A negative stage delay is written as computed. `--driven-net NET --driven-out DIR` also writes that net as two driven-net files, one an output edge with the driver of its largest pin transition, and `sdf_figures.csv`, which names the SDF entry behind each of their figures.

`tools/design_from_yosys.py` makes a design file from a netlist that Yosys mapped on KEPT's library (its `write_json` output; `tools/yosys_check.sh` writes it as `mapped.json`). It renames the instances u1, u2 and the inner nets n1, n2, turns a constant bit into a held input (`tie_lo` or `tie_hi`), and draws each net's wiring from a fixed seed: one layer of met1, met3 or met5, a trunk from the driver to a branch point and a branch to each sink, each 20 um to 1 mm. Input transitions are drawn from 20 to 400 ps and output loads from 2 to 20 fF. It then runs `kept design` on the draw, draws every net that breaks a design rule again, and stops after 40 runs at most. The committed `tests/cases/designs/adder_mux.json` came from `tests/cases/yosys/adder_mux.mapped.json` with seed 20261221, and its note names the script, the seed and the Yosys version. `make test` draws it again with `--check` and fails if it differs.

Two checks read every committed design's views.

```
sta/read_views.sh build/lib/kept_hd__tt_025C_1v80.lib build/design/adder_mux/adder_mux.v build/design/adder_mux/adder_mux.sdf adder_mux \
    build/design/adder_mux/adder_mux.spef build/design/adder_mux/adder_mux.wires.csv
tools/yosys_read.sh build/lib/kept_hd__tt_025C_1v80.lib build/design/adder_mux/adder_mux.v adder_mux
```

`sta/read_views.tcl` reads the Liberty, links the Verilog and reads the SDF in OpenSTA. It fails on any warning or error, on any cell or net arc that `report_annotated_delay` reports as not annotated, on an SDF whose IOPATH or INTERCONNECT count differs from the arc counts, and on a report that it cannot parse. OpenSTA matches COND by its text, so a COND that is no group's `sdf_cond` leaves a warning and an arc without a delay, and the check fails on both. Given the SPEF and its `wires.csv`, the check also reads the SPEF and fails on any warning, on a driver that the SPEF leaves unannotated, on a net whose wire capacitance in OpenSTA differs from the design file's by more than 0.1%, and on a sink where OpenSTA's Elmore delay from the SPEF (`sta::find_elmore`) differs from KEPT's b1 at R_S = 0 by more than 1%, so that a resistance written in the wrong unit fails. OpenSTA's Elmore delay at a cell pin holds that pin's Liberty capacitance, so it is compared with the b1 of the same edge's loads, and at an output port, which has no `set_load` in the check, with the b1 of the wire alone. `tools/yosys_read.sh` reads the Liberty with `read_liberty -lib` and the Verilog, and requires `hierarchy -check` and `check -assert` to pass with no warning.

`make test` also runs one net of the committed design at transistor level. The net is n51 of `adder_mux.json`, its cell-driven net of the largest wire capacitance (1,154 um of met3 from mux2_4 u57 to u58). `kept check sdf` holds its IOPATH and INTERCONNECT values in the SDF, for both output edges, to the `cell_net` deck's stage delay and wire delay within 5% or 2 ps.

## OpenSTA's calculators

`kept check dcalc` sets OpenSTA's delay calculators beside KEPT and ngspice on a folder of driven nets that `kept check nets` has run.

```
build/cmake/kept check dcalc --cases tests/cases/nets/r2 --figures build/nets/r2/figures.csv --report build/reports/dcalc.md
```

Each net becomes a one-stage design under `--work` (default `build/dcalc`): an input port `in` on the driver `u0`, the net `w` in SPEF with 32 pi segments an edge, a receiver `uK` on every pin sink with its output on port `oK` and loaded by 2 fF, and the side inputs of the driver's state and of each receiver's first state on ports `tie0` and `tie1`, held by `set_case_analysis`. `sta/compare_dcalc.sh` runs `sta/compare_dcalc.tcl` once for the whole folder. For `dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi` and `prima` it reports every sink's path with `report_checks -format json`, and times the calculator's `find_delays` after `delays_invalid` over `--repeats` runs (20 by default). It fails on any OpenSTA warning or error. KEPT's figures come from `kept net`'s code, timed over the same count in process.

The report gives, for KEPT and for each calculator, the median and the worst error of the stage delay (the driver pin's arrival), the wire delay (the sink's arrival less the driver pin's) and the sink transition, over all nets, per driver and per pole class, and the time a net of each. A calculator that puts a sink's arrival on the driver pin's, as `dmp_ceff_two_pole` does, gives that sink no wire delay, and the sink is counted as none. OpenSTA reads no inductance from SPEF, and its JSON report gives times to four significant digits. `make test` runs it on the 24 nets of case R2 in place of the net sample of step 6c, which is not drawn yet, and `reports/dcalc.md` holds a copy with the run that made it.

## Timed paths

The path sample is four paths in one design, `tests/cases/designs/path_sample.json`, with their pins listed in `tests/cases/paths/path_sample.json`. Both are written by `tools/path_design.py` with the fixed seed 20261222, and `make test` draws them again with `--check`. Together the paths pass through all six cells, a22o_1 in three side states and mux2_4 in four, met1, met3 and met5 nets of 50 um to 1 mm, and a net of three sinks. Every side input is held by a constant input.

```
build/cmake/kept design tests/cases/designs/path_sample.json --out build/design/path_sample
build/cmake/kept check paths --design tests/cases/designs/path_sample.json --paths tests/cases/paths/path_sample.json \
    --views build/design/path_sample --report build/reports/paths.md
```

`kept check paths` times each path for both edges at its start in three ways.

| Timing | How |
| --- | --- |
| ngspice | `spice/path.sp.in`: the whole design at transistor level with the kit's netlists, every net a ladder of 32 pi segments an edge with R, L and C, every output port loaded, the constants on their rails and every path start on the Liberty ramp of its transition; the rising and the falling starts are two circuits that run side by side |
| OpenSTA on KEPT's SDF | `sta/time_paths.sh`: KEPT's Liberty, Verilog and SDF with `set_case_analysis` on the constants, one `report_checks -format json` a path and edge |
| dmp_ceff_elmore | the same paths from KEPT's Liberty and SPEF with no SDF, as a baseline |

The path gate holds OpenSTA's path delay on KEPT's SDF within 10% of the ngspice path delay on every path and edge, and a miss fails the command and CI. `reports/paths.md` gives every path's delay in the three timings with their errors, each pin's arrival beside ngspice's so that a miss can be placed on a stage or a net, and KEPT's own delay of the path with every stage in the group that the constants select. The SDF was computed with the largest transition of all groups at each pin, so the difference between the two is the pessimism of that rule.

## Yosys

`make yosys` maps `tests/cases/yosys/adder_mux.v` (a 4-bit adder with carry and a 4-bit 4-to-1 multiplexer) on the library just written and proves the mapped netlist equal to the RTL.

```
tools/yosys_check.sh build/lib/kept_hd__tt_025C_1v80.lib tests/cases/yosys/adder_mux.v adder_mux build/yosys
```

The script reads the library with its cell functions, maps the design with `synth` and `abc -liberty`, prints the cell counts, and proves the netlist with `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`, reading the cells' logic from the library's `function` attributes. It fails on any Yosys warning, on a cell that the library lacks or whose function is missing, on a Yosys cell left unmapped, and on a failed or undecided proof. Its logs and the mapped netlist stay in the work folder.

## Outputs

| File | Contents |
| --- | --- |
| `build/lib/kept_hd__tt_025C_1v80.lib` | the library just built |
| `lib/kept_hd__tt_025C_1v80.lib` | the committed sample, which `signoff` holds equal to the rebuilt one |
| `build/results/*.csv` | every point of every sweep with its measured values |
| `build/drive/kept_hd__tt_025C_1v80.drive` | the driver current tables and each group's output capacitance, for `kept stage` and driven nets |
| `build/nets/r2/figures.csv`, `build/nets/r2/NET.csv` | the figures of case R2 from ngspice, KEPT and both baselines, and each net's input, pin and sink voltages |
| `build/reports/nets.md` | case R2, from `kept check nets`; `reports/` holds a committed copy |
| `models/*.table`, `models/outside.txt` | the fitted delay tables and the worst errors outside the domain, written by `kept fit --write` |
| `build/reports/fit.md`, `build/reports/truncation.md` | the delay-table gate and the two-pole truncation, from `kept check fit`; `reports/` holds committed copies |
| `build/design/NAME/NAME.sdf`, `build/design/NAME/NAME.v` | each committed design's SDF and Verilog, from `kept design` |
| `build/design/adder_mux_net/`, `build/nets/adder_mux_net/` | the driven-net files of net n51 and their transistor-level figures |
| `build/paths/`, `build/reports/paths.md` | OpenSTA's path list and reports, and the timed paths against ngspice; `reports/` holds a copy |
| `build/dcalc/`, `build/reports/dcalc.md` | the one-stage designs of case R2, OpenSTA's output, and the calculators beside KEPT; `reports/` holds a copy |
| `build/signoff/kept_hd/` | signoff's report, decks and logs |

## Accuracy

These figures are `signoff run signoff/kept_hd.toml` on the library that commit 2299775 built and committed as `lib/kept_hd__tt_025C_1v80.lib` (six cells at tt_025C_1v80, 23 timing groups, 10,075 ngspice points with the index values added between points). The whole corner's kit median is signoff's `reference` figure. A cell's kit median is the median over that cell's rows of the `reference` comparison that signoff leaves in `build/signoff/kept_hd/models/reference.tt_025C_1v80.csv`. The arcs are signoff's `arcs` items (a delay and a slew on a grid point and between grid points for each group and edge, and each pin's capacitance), and the largest error is the largest of the delay and slew items.

| Cell | Groups | Kit median (entries) | Arcs within bound | Largest arc error |
| --- | --- | --- | --- | --- |
| inv_1 | 1 | 10.7% (826) | 9 of 9 | -1.83%, A to Y fall delay between points (24.43 ps against 24.88 ps) |
| nor2_2 | 2 | 6.3% (1,316) | 18 of 18 | -1.23%, A to Y rise delay between points in `!B` (97.86 ps against 99.09 ps) |
| a22o_1 | 12 | 19.3% (3,876) | 100 of 100 | +2.31%, B1 to X fall slew between points in `!A1&!A2&B2` (14.71 ps against 14.38 ps) |
| mux2_4 | 6 | 12.6% (1,576) | 51 of 51 | -1.73%, A1 to X fall delay between points in `A0&S` (700.4 ps against 712.7 ps) |
| clkbuf_4 | 1 | 15.3% (306) | 9 of 9 | -1.57%, A to X rise slew between points (43.91 ps against 44.61 ps) |
| buf_8 | 1 | 16.9% (402) | 9 of 9 | -0.61%, A to X rise slew between points (35.93 ps against 36.15 ps) |
| All six | 23 | 14.2% (8,302), bound 25% | 196 of 196, bound 5% or 2 ps | |

Pin capacitance is written as the largest charge over the side states, and signoff finds it within its factor of 1.35 on all 12 input pins (inv_1 A 2.056 fF against 2.054 to 2.057 fF in ngspice). The rebuilt library differs from the committed one in no entry. `make test` prints each cell's points and ngspice time in its characterisation stage, and the centres checked, the index values added and their cost.

The characteriser checks every cell of every table at its centre and adds index values where bilinear interpolation misses half the bound (`doc/method.rst`, Index values between points).

The delay tables are judged by `kept check fit` at commit bebdaac (`reports/fit.md` and `reports/truncation.md`), on 1,830 ngspice samples: the grid's 1,500 nets, the draw's 327 sinks and three probe cases.

| Figure | Value | Bound |
| --- | --- | --- |
| Delay, judged half of the grid and the draw inside the domain (840 figures) | worst 2.28% overdamped (d131/n5), 1.28% underdamped | 5% overdamped, 10% underdamped |
| Transition, the same (840 figures) | worst 1.46% overdamped (d074/n5), 1.43% underdamped | 5%, 10% |
| Delay to 90%, the same (856 figures) | worst 5.17% (document/50um/300ohm/24.6pH/2fF/step), a listed miss; all others within 2% | 5%, 10%, misses listed |
| Reach of the domain (delay) | 1,299 of 1,440 grid ramps; 129 of 134 drawn lines and 62 of 193 drawn tree sinks | |
| Probe cases of the design review inside the domain | 4 of 9 figures miss, by 5.17% to 5.61%, all listed | 5% |
| Refit against the committed tables | largest node difference 1.9e-11 in q | 0.001 |

Most drawn tree sinks lie outside the domain because lumping their off-path subtrees adds more than 5% to b2. Outside the domain KEPT's figure is the core's, with the worst error measured there printed beside it (186% on the delay of an underdamped line with a 10 ps input, 199% on a tree sink).

Case R2 is judged by `kept check nets` at commit 74876f7 (`reports/nets.md`), on 24 stages of buf_8 and inv_1 into met1 with two inv_1 sinks each, at transistor level.

| Figure | Judged | KEPT's largest error | Share of the bound | Total capacitance outside the bound | Effective capacitance outside the bound |
| --- | --- | --- | --- | --- | --- |
| Stage delay | 24 | -4.02% (buf_8 into 2 mm, rising at 120 ps) | 0.80 | 14 | 5 |
| Wire delay | 48 | -4.62% (inv_1 into 0.75 mm, falling, far sink) | 0.92 | 20 | 20 |
| Sink transition | 48 | +1.45% (buf_8 into 0.5 mm, falling at 120 ps) | 0.29 | 24 | 32 |

The bound is 5% or 2 ps, whichever is larger. Every sink of case R2 lies inside the domain and is overdamped.

The kit median is the distance to the kit's own tables of the same corner, which KEPT never reads for its values. Its bound is 25% because KEPT simulates the plain netlists without wiring parasitics. The convergence of the step count is in `doc/method.rst`.

## Open items

`signoff/pending` holds every part of the first release that is not built yet, a row each, and CI prints it. A row may never name an accuracy gate (kit median, unseen points, timed paths), and `kept check pending` fails CI if one does. A cell whose arcs or kit median miss is left out of the library and listed by name with its measured error.
