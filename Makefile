# khn_biquad build targets.
# netlists: render each xschem leaf cell to a SPICE subcircuit in build/netlists/ and print the
# device count of each cell.
CELLS   := khn_split khn_ota5 khn_ota3 khn_bias khn_hpsum
NETDIR  := build/netlists
XSCHEM  ?= xschem
export PDK ?= ihp-sg13g2

.PHONY: all netlists clean
all: netlists

netlists: $(CELLS:%=$(NETDIR)/%.spice)
	@echo "device count:"; python3 tools/device_count.py $^ spice/khn_core.spice

$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETDIR) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf build

# schematics: regenerate xschem/CELL.sch for every cell with a device table in tools/schgen/
# (python3 tools/schgen/CELL.py). The .sch files are committed, so netlists does not depend on this.
# Add a cell here once its table exists.
SCHGEN_CELLS := khn_bias khn_ota5 khn_ota3 khn_split

.PHONY: schematics
schematics:
	@for c in $(SCHGEN_CELLS); do \
	  echo "python3 tools/schgen/$$c.py"; python3 tools/schgen/$$c.py || exit 1; \
	done

# ---- Sign-off and tests ----
# check: the project's test command (README): build from source, then sign-off on every
# configuration in signoff/ (only SIGNOFF PASS is signed off; SIGNOFF OPEN lists what is pending).
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml signoff/datasheet.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: check measures main blocks
# measures: short tests of the benches' own measurements on circuits with known answers.
measures:
	python3 -m pytest -q tests

check: netlists measures
	@status=0; for c in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c -j $(JOBS) || status=1; \
	done; \
	echo "== pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# main: the main job, the ac bench at typical (f0, Q, BP and HP at 5 kHz). Every target that
# simulates needs the drawn core as well as the netlists.
main: netlists layout
	signoff sim signoff/khn_biquad.toml ac --corner tt --samples 0 --out build/main

# blocks: the leaf cells' own benches at the three corners (design figures; no row judges them,
# so `signoff run` does not run them).
BLOCK_BENCHES := bias_dc split_dc hpsum_dc ota5_ac ota3_ac
blocks: netlists layout
	signoff sim signoff/khn_biquad.toml $(BLOCK_BENCHES) --corner tt,slow,fast --samples 0 --out build/blocks

# layout: draw khn_core with Magic's IHP device generators (layout/khn_core.tcl) into build/gds/.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout:
	rm -f build/gds/khn_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/khn_core.tcl
	@test -s build/gds/khn_core.gds || { echo "layout: build/gds/khn_core.gds was not written"; exit 1; }
# the sign-off of the drawn core reads its GDS
check: layout

# rules: the project's own check of LU.b (every part of N+ within 20 um of a tie) and the
# wide-line spacing rules on the core layout.
.PHONY: rules
rules: layout
	python3 layout/rules.py build/gds/khn_core.gds --cell khn_core
# it stands in for the kit deck's LU.b and wide-line checks (see signoff/pending)
check: rules

# crossings: each block's shortest bench and the whole-circuit ac bench at the crossings of
# signoff/crossings.toml (outside CI), written to doc/crossings.md with the commit they ran on.
.PHONY: crossings
crossings: netlists layout
	python3 tools/crossings.py

# statistics: 30 fixed-seed mismatch samples of the block benches and the ac bench at tt, the model
# bench at tt, then 1000 model draws of HP(5k) beside the transistors (outside CI), written to
# doc/statistics.md with the commit they ran on.
.PHONY: statistics
statistics: netlists layout
	rm -rf build/statistics
	signoff sim signoff/khn_biquad.toml hpsum_dc ota3_ac ota5_ac ac --corner tt --samples 30 --out build/statistics/runs -j $(JOBS)
	signoff sim signoff/khn_biquad.toml model --corner tt --samples 0 --out build/statistics/model
	python3 model/rejection.py build/statistics

# datasheet: the datasheet's plots in doc/datasheet/ from the benches of signoff/datasheet.toml
# (outside CI), each PNG's command and commit in doc/datasheet/runs.md; and the layout plot
# doc/khn_core_layout.png.
.PHONY: datasheet
datasheet: netlists layout
	klayout -zz -r layout/khn_core_png.py
	python3 tools/datasheet.py
