# KEPT flow

CORNER ?= tt_025C_1v80
CELLS ?= inv_1,buf_8
JOBS ?= $(shell nproc)
BUILD := build
KEPT := $(BUILD)/cmake/kept
LIBERTY := $(BUILD)/lib/kept_hd__$(CORNER).lib
STAGE := tools/stage.sh
STEPS ?= 2000

export CCACHE_DIR ?= $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)

.PHONY: run test deps build characterize unit pending signoff convergence

run: characterize
	@echo "== summary"
	@grep -c '^ *cell (' $(LIBERTY) | xargs echo "cells in $(LIBERTY):"

test: run unit pending signoff

deps:
	@$(STAGE) deps tools/install_deps.sh

build: deps
	@$(STAGE) build sh -c 'cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null && cmake --build $(BUILD)/cmake -j $(JOBS)'

characterize: build
	@$(STAGE) characterize $(KEPT) characterize --corner $(CORNER) --cells $(CELLS) -j $(JOBS) --steps $(STEPS) --build $(BUILD)

unit: build
	@$(STAGE) unit sh -c 'cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)'

pending: build
	@$(STAGE) pending sh -c 'cat signoff/pending && $(KEPT) check pending signoff/pending'

signoff: characterize
	@$(STAGE) signoff sh -c 'signoff run signoff/kept_hd.toml | tee $(BUILD)/signoff.out; \
	    last=$$(tail -n 1 $(BUILD)/signoff.out); \
	    case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) echo "signoff did not pass: $$last" >&2; exit 1;; esac'

# Doubling the step count must move every table entry by less than 0.2%
convergence: characterize
	@$(STAGE) convergence sh -c '$(KEPT) characterize --corner $(CORNER) --cells $(CELLS) -j $(JOBS) \
	    --steps $$(( $(STEPS) * 2 )) --build $(BUILD)/convergence --out $(BUILD)/convergence/kept_hd__$(CORNER).lib && \
	    $(KEPT) compare $(LIBERTY) $(BUILD)/convergence/kept_hd__$(CORNER).lib --bound 0.2'
