# noble-settle: one target a step. `make help` lists them.
# The default block is the first release's amplifier, amp4 (requests/amp4.req); the spine keeps
# its own request: `make BLOCK=spine`, `make signoff BLOCK=spine`.
NS      := tclsh bin/noble-settle
BLOCK   ?= amp4
REQUEST ?= requests/$(BLOCK).req
GRID    ?= short
# The view of `make bench`: pre (the schematic), post (the block's extraction) or a view its spec
# declares (amp4's ota: the schematic amplifier around the extracted OTA, once `make extract
# BLOCK=fcota` has run).
VIEW    ?= pre

# Files each step leaves, so that a step builds what it needs first: the tables, the sizing's
# prediction, the pre-layout figures.
TABLES_DONE := build/tables/$(GRID)/made
PREDICTED   := build/$(BLOCK)/size/predicted.txt
FIGURES_PRE := build/$(BLOCK)/pre/figures.txt
LIB         := $(wildcard lib/noble/*.tcl)

.PHONY: all help tables tables-full tables-bench agree size vcvs bench bench-long mc-long layout drc lvs rings extract bench-post check signoff unmet test clean

all: $(FIGURES_PRE) ## the main job on the default request (amp4): tables, sizing, pre-layout benches, each when missing or older than its inputs

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z-]+):.*## /  \1\t/'

tables: ## gm/ID tables from ngspice sweeps (GRID=short, the CI grid)
	$(NS) tables --grid $(GRID)
	touch $(TABLES_DONE)

$(TABLES_DONE): lib/noble/tables.tcl
	$(NS) tables --grid $(GRID)
	touch $@

tables-full: ## gm/ID tables on the full grid
	$(NS) tables --grid full

tables-bench: ## benchmark: the full grid built on every core and on one; wall times and their ratio
	$(NS) tables-bench --grid full

agree: $(TABLES_DONE) ## the tables against independent .op decks at the committed off-grid points; report
	$(NS) agree --grid $(GRID)

size: $(TABLES_DONE) ## size BLOCK for REQUEST; writes the schematics and the CACE datasheet
	$(NS) size $(REQUEST)
	touch $(PREDICTED)

$(PREDICTED): $(TABLES_DONE) $(REQUEST) $(LIB)
	$(NS) size $(REQUEST)
	touch $@

vcvs: ## ideal-VCVS bench of the unity-gain sampler's Vo formula
	$(NS) vcvs

bench: $(PREDICTED) ## benches of BLOCK in VIEW (pre; VIEW=ota: amp4 around the extracted OTA) at every corner pair (and its Monte Carlo, if it has one)
	$(NS) bench $(BLOCK) --view $(VIEW)

bench-long: $(PREDICTED) ## the same benches in their long form (four times the time steps of CI's short form; a Monte Carlo with seeds_long runs them)
	$(NS) bench $(BLOCK) --view pre --long

mc-long: $(PREDICTED) ## the Monte Carlo alone in its long form (seeds_long, four times the time steps); the collected figures then hold its rows only: `make bench` before `make check`
	$(NS) bench $(BLOCK) --view pre --long --mc-only

$(FIGURES_PRE): $(PREDICTED) $(wildcard blocks/$(BLOCK)/*.sch)
	$(NS) bench $(BLOCK) --view pre

layout: ## layout of BLOCK (KLayout PCells, Magic assembly)
	$(NS) layout $(BLOCK)

drc: ## the kit's KLayout DRC deck on BLOCK's layout
	$(NS) drc $(BLOCK)

lvs: ## the kit's KLayout LVS deck, BLOCK's layout against its schematic
	$(NS) lvs $(BLOCK)

rings: ## the ring-and-dummy check of BLOCK's layout: guard rings, matched rows with their dummies, centroids (the spec's rings and matched)
	$(NS) rings $(BLOCK)

extract: ## Magic flat extraction with coupling and bottom-plate caps
	$(NS) extract $(BLOCK)

bench-post: ## the same benches on the extracted netlist
	$(NS) bench $(BLOCK) --view post

check: $(FIGURES_PRE) ## every measured figure against BLOCK's limits; verdict table
	$(NS) check $(BLOCK)

signoff: $(FIGURES_PRE) ## tables, sizing and pre-layout benches first, then layout, DRC, LVS, extraction, post-layout benches and the verdict of BLOCK
	$(NS) signoff $(BLOCK)

unmet: ## the unmet list: every requirement not built or not met, one a line
	$(NS) unmet

test: ## the test suite: unit tests, then the whole flow and its must-fail cases
	tclsh tests/all.tcl

clean: ## remove derived files
	rm -rf build
