# noble-settle: one target a step. `make help` lists them.
NS      := tclsh bin/noble-settle
BLOCK   ?= spine
REQUEST ?= requests/$(BLOCK).req
GRID    ?= short

.PHONY: all help tables tables-full tables-bench agree size vcvs bench layout drc lvs extract bench-post check signoff unmet test clean

all: tables size bench ## the main job on the default request: tables, sizing, pre-layout benches

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z-]+):.*## /  \1\t/'

tables: ## gm/ID tables from ngspice sweeps (GRID=short, the CI grid)
	$(NS) tables --grid $(GRID)

tables-full: ## gm/ID tables on the full grid
	$(NS) tables --grid full

tables-bench: ## benchmark: the full grid built on every core and on one; wall times and their ratio
	$(NS) tables-bench --grid full

agree: ## the tables against independent .op decks at the committed off-grid points; report
	$(NS) agree --grid $(GRID)

size: ## size the block for REQUEST; writes the schematic and the CACE datasheet
	$(NS) size $(REQUEST)

vcvs: ## ideal-VCVS bench of the unity-gain sampler's Vo formula
	$(NS) vcvs

bench: ## pre-layout benches of BLOCK at every corner and the Monte Carlo
	$(NS) bench $(BLOCK) --view pre

layout: ## layout of BLOCK (KLayout PCells, Magic assembly)
	$(NS) layout $(BLOCK)

drc: ## the kit's KLayout DRC deck on BLOCK's layout
	$(NS) drc $(BLOCK)

lvs: ## the kit's KLayout LVS deck, BLOCK's layout against its schematic
	$(NS) lvs $(BLOCK)

extract: ## Magic flat extraction with coupling and bottom-plate caps
	$(NS) extract $(BLOCK)

bench-post: ## the same benches on the extracted netlist
	$(NS) bench $(BLOCK) --view post

check: ## every measured figure against BLOCK's limits; verdict table
	$(NS) check $(BLOCK)

signoff: ## DRC, LVS, extraction, post-layout benches and the verdict table of BLOCK
	$(NS) signoff $(BLOCK)

unmet: ## the unmet list: every requirement not built or not met, one a line
	$(NS) unmet

test: ## the test suite: unit tests, then the whole flow and its must-fail cases
	tclsh tests/all.tcl

clean: ## remove derived files
	rm -rf build
