# KEPT flow

CORNER ?= tt_025C_1v80
CELLS ?= inv_1,nor2_2,a22o_1,mux2_4,clkbuf_4,buf_8
JOBS ?= $(shell nproc)
BUILD := build
KEPT := $(BUILD)/cmake/kept
LIBERTY := $(BUILD)/lib/kept_hd__$(CORNER).lib
STAGE := tools/stage.sh
STEPS ?= 2000
# pi segments an edge and steps a run of the driven-net decks, from their convergence run
NET_SEGMENTS ?= 32
NET_STEPS ?= 2000
NET_RUN = --reference-segments $(NET_SEGMENTS) --steps $(NET_STEPS)

PYTHON := /usr/bin/python3
DRIVE := $(BUILD)/drive/kept_hd__$(CORNER).drive
# The committed design's seed, and its cell-driven net of the largest wire capacitance, which ngspice runs again
DESIGN_SEED := 20261221
DESIGN_NET := n51
# most steps of the path run, from its convergence run
PATH_STEPS ?= 2000
FAULT_CASES := table2-19,table1-2,table2-5,table4-5
# The tests that guard the unit-test faults, as one gtest filter with no space in it
UNIT_CASES := TreeLumping.*:TreeWholeNetwork.*:UnitsFormat.*:Program.Line*:Program.Net*:FitTruncation.*
UNIT_CASES := $(UNIT_CASES):FitHistogram.*:PolesExact.TransitionRefusesEqualOrSwappedLevels:StageErrors.*

# Paths under the tree are hashed relative to it, so that a copy of the tree hits the same entries
export CCACHE_DIR ?= $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1

.PHONY: run test deps build characterize paper fit nets design dcalc paths generated unit bench yosys pending fault-cases unit-cases signoff \
    convergence drive-convergence net-convergence

run: characterize paper fit nets design dcalc paths
	@echo "== summary"
	@grep -c '^ *cell (' $(LIBERTY) | xargs echo "cells in $(LIBERTY):"
	@tail -n 1 $(BUILD)/paper.out
	@tail -n 1 $(BUILD)/fit.out
	@tail -n 1 $(BUILD)/nets.out
	@grep "timed in" $(BUILD)/design.out
	@tail -n 1 $(BUILD)/paths.out

test: run generated unit bench yosys pending fault-cases signoff

deps:
	@$(STAGE) deps tools/install_deps.sh

build: deps
	@$(STAGE) build sh -c 'cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null && cmake --build $(BUILD)/cmake -j $(JOBS)'

characterize: build
	@$(STAGE) characterize $(KEPT) characterize --corner $(CORNER) --cells $(CELLS) -j $(JOBS) --steps $(STEPS) --build $(BUILD) \
	    --pending signoff/pending

paper: build
	@$(STAGE) paper bash -o pipefail -c '$(KEPT) paper -j $(JOBS) --build $(BUILD) --report $(BUILD)/reports/paper_cases.md | tee $(BUILD)/paper.out'

# Refit the delay tables, hold the committed ones to the refit, and judge them
fit: build
	@$(STAGE) fit bash -o pipefail -c '$(KEPT) check fit -j $(JOBS) --build $(BUILD) | grep -v ": shard " | tee $(BUILD)/fit.out'

# Run the driven nets of case R2 and the net of the fF fault at transistor level, and judge KEPT on them
nets: characterize
	@$(STAGE) nets bash -o pipefail -c '{ $(KEPT) check nets --cases tests/cases/nets/r2 -j $(JOBS) --build $(BUILD) \
	    $(NET_RUN) --report $(BUILD)/reports/nets.md --title "Case R2" --pending signoff/pending && \
	    $(KEPT) check nets --cases tests/cases/nets/fault -j $(JOBS) --build $(BUILD) $(NET_RUN) \
	    --pending signoff/pending; } | \
	    grep -v ": shard " | tee $(BUILD)/nets.out'

# Redraw the committed design, time every design, write its SDF and Verilog and read them in OpenSTA and Yosys, then
# hold one net's SDF figures to its transistor-level run
design: characterize
	@$(STAGE) design bash -o pipefail -c '{ $(PYTHON) tools/design_from_yosys.py --yosys-json tests/cases/yosys/adder_mux.mapped.json \
	        --top adder_mux --seed $(DESIGN_SEED) --out tests/cases/designs/adder_mux.json --kept $(KEPT) --liberty $(LIBERTY) \
	        --drive $(DRIVE) --check && \
	    $(PYTHON) tools/path_design.py --kept $(KEPT) --liberty $(LIBERTY) --drive $(DRIVE) --check && \
	    for file in tests/cases/designs/*.json; do \
	        name=$$(basename $$file .json); \
	        $(KEPT) design $$file --out $(BUILD)/design/$$name --liberty $(LIBERTY) --drive $(DRIVE) && \
	        sta/read_views.sh $(LIBERTY) $(BUILD)/design/$$name/$$name.v $(BUILD)/design/$$name/$$name.sdf $$name \
	            $(BUILD)/design/$$name/$$name.spef $(BUILD)/design/$$name/$$name.wires.csv | \
	            grep "^read_views: " && \
	        tools/yosys_read.sh $(LIBERTY) $(BUILD)/design/$$name/$$name.v $$name || exit 1; \
	    done && \
	    $(KEPT) design tests/cases/designs/adder_mux.json --liberty $(LIBERTY) --drive $(DRIVE) \
	        --driven-net $(DESIGN_NET) --driven-out $(BUILD)/design/adder_mux_net | tail -n 1 && \
	    $(KEPT) check nets --cases $(BUILD)/design/adder_mux_net -j $(JOBS) --build $(BUILD) $(NET_RUN) \
	        --pending signoff/pending | grep -v ": shard " && \
	    $(KEPT) check sdf --sdf $(BUILD)/design/adder_mux/adder_mux.sdf --map $(BUILD)/design/adder_mux_net/sdf_figures.csv \
	        --figures $(BUILD)/nets/adder_mux_net/figures.csv; } | tee $(BUILD)/design.out'

# Set OpenSTA's delay calculators beside KEPT and ngspice on the nets of case R2
dcalc: nets
	@$(STAGE) dcalc bash -o pipefail -c '$(KEPT) check dcalc --cases tests/cases/nets/r2 --figures $(BUILD)/nets/r2/figures.csv \
	    --work $(BUILD)/dcalc --report $(BUILD)/reports/dcalc.md --liberty $(LIBERTY) --drive $(DRIVE) \
	    --title "Case R2, from kept check dcalc in make test." | grep -v "^compare_dcalc: r2_" | tee $(BUILD)/dcalc.out'

# Time the path sample in OpenSTA on KEPT's SDF and at transistor level, and hold every path to the path gate
paths: design
	@$(STAGE) paths bash -o pipefail -c '$(KEPT) check paths --design tests/cases/designs/path_sample.json \
	    --paths tests/cases/paths/path_sample.json --views $(BUILD)/design/path_sample -j $(JOBS) --build $(BUILD) \
	    --steps $(PATH_STEPS) --liberty $(LIBERTY) --drive $(DRIVE) --report $(BUILD)/reports/paths.md \
	    --title "The path sample, from kept check paths in make test." | grep -v "^time_paths: [se]" | tee $(BUILD)/paths.out'

generated: deps
	@$(STAGE) generated sh -c '$(PYTHON) tools/derive_line_coefficients.py --check && \
	    $(PYTHON) tools/read_paper_tables.py --check && $(PYTHON) tools/draw_nets.py --check && \
	    $(PYTHON) tools/r2_nets.py --check && $(PYTHON) -m unittest discover -s tests/tools'

unit: build
	@$(STAGE) unit sh -c 'cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)'

# Time KEPT's figures per net for the log. The stage fails only when the bench cannot run.
bench: build
	@$(STAGE) bench $(KEPT) bench

# Map the adder and multiplexer on the library just written and prove the netlist equal to the RTL
yosys: characterize
	@$(STAGE) yosys tools/yosys_check.sh $(LIBERTY) tests/cases/yosys/adder_mux.v adder_mux $(BUILD)/yosys

pending: build
	@$(STAGE) pending sh -c 'cat signoff/pending && $(KEPT) check pending signoff/pending'

# Configure and build targets $(2) in a build folder $(1) of its own in this tree, compiled through ccache
fault_build = rm -rf $(BUILD)/$(1) && cmake -S . -B $(BUILD)/$(1) -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null && \
    cmake --build $(BUILD)/$(1) --target $(2) -j $(JOBS) >/dev/null

# The command of the paper-case faults and the driven-net fault
fault-cases:
	@$(STAGE) fault-cases sh -c '$(call fault_build,fault,kept) && \
	    $(BUILD)/fault/kept paper --no-ltra --build $(BUILD) -j $(JOBS) --only $(FAULT_CASES) && \
	    $(BUILD)/fault/kept check nets --cases tests/cases/nets/fault --build $(BUILD) -j $(JOBS) $(NET_RUN)'

# The command of the unit-test faults: the tests that guard the net moments, the printed numbers and the fit reports
unit-cases:
	@$(STAGE) unit-cases sh -c '$(call fault_build,unit-fault,kept kept_tests) && \
	    $(BUILD)/unit-fault/kept_tests --gtest_filter="$(UNIT_CASES)" --gtest_brief=1'

signoff: characterize paper
	@$(STAGE) signoff sh -c 'signoff run signoff/kept_hd.toml | tee $(BUILD)/signoff.out; \
	    last=$$(tail -n 1 $(BUILD)/signoff.out); \
	    case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) echo "signoff did not pass: $$last" >&2; exit 1;; esac'

# Doubling the steps of the drive runs must move every curve's delay and transition, and each fitted C_out, by less
# than 0.2%; the sweeps come from the cache
drive-convergence: characterize
	@$(STAGE) drive-convergence sh -c '$(KEPT) characterize --corner $(CORNER) --cells $(CELLS) -j $(JOBS) \
	    --steps $(STEPS) --drive-steps 1000 --build $(BUILD) --out $(BUILD)/convergence/drive.lib \
	    --drive-out $(BUILD)/convergence/kept_hd__$(CORNER).drive && \
	    $(KEPT) compare $(LIBERTY) $(BUILD)/convergence/drive.lib --bound 0.2 \
	    --drive $(BUILD)/drive/kept_hd__$(CORNER).drive,$(BUILD)/convergence/kept_hd__$(CORNER).drive'

# Doubling the segments or the steps of the driven-net runs must move every figure by less than 0.2%
net-convergence: nets
	@$(STAGE) net-convergence sh -c 'for run in $$(( $(NET_SEGMENTS) * 2 )),$(NET_STEPS) $(NET_SEGMENTS),$$(( $(NET_STEPS) * 2 )); do \
	        $(KEPT) check nets --cases tests/cases/nets/r2 -j $(JOBS) --build $(BUILD)/convergence/nets-$${run%,*}-$${run#*,} \
	            --reference-segments $${run%,*} --steps $${run#*,} | tail -n 1; \
	        $(KEPT) compare --nets $(BUILD)/nets/r2/figures.csv,$(BUILD)/convergence/nets-$${run%,*}-$${run#*,}/nets/r2/figures.csv \
	            --bound 0.2 || status=1; \
	    done; exit $${status:-0}'

# Doubling the step count must move every table entry by less than 0.2%, on the same index values
convergence: characterize
	@$(STAGE) convergence sh -c '$(KEPT) characterize --corner $(CORNER) --cells $(CELLS) -j $(JOBS) \
	    --steps $$(( $(STEPS) * 2 )) --grids-from $(LIBERTY) --no-drive --build $(BUILD)/convergence \
	    --out $(BUILD)/convergence/kept_hd__$(CORNER).lib && \
	    $(KEPT) compare $(LIBERTY) $(BUILD)/convergence/kept_hd__$(CORNER).lib --bound 0.2'
