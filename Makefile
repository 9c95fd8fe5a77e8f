#--------------------------------------------------------------------------------------------------
# Makefile: netlists, decoder, layout, tests and runs
#--------------------------------------------------------------------------------------------------
# declination-rotator: 7-bit current-efficient baseband phase rotator, IHP SG13G2 (sg13_lv, 1.2 V)
# Every target runs from the project's root; everything built lands in build/ (never committed).

SHELL     := /bin/bash
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit)
endif
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES    := rot_mirror rot_dac rot_switch rot_load rot_buffer
CONFIG    := signoff/rotator.toml
BENCH     ?= static
CORNER    ?= tt

.PHONY: all netlist rtl synth cosim decoder test sim signoff crossings layout assembly plots model yield clean

# What the benches read and CI builds; the committed generated files are remade by `make rtl synth`.
all: netlist cosim

# xschem leaves -> build/netlist/CELL.spice (the netlists carry local paths, so they are built, not committed)
netlist: $(LEAVES:%=build/netlist/%.spice)
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$${HOME}/.xschem"
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlist $*.sch >/dev/null
	@test -s $@ || { echo "netlist: xschem wrote no $@" >&2; exit 1; }
	@! grep -q 'MISSING' $@ || { echo "netlist: $@ has MISSING symbols" >&2; exit 1; }

# ---- decoder ----
# rtl: the weight table and everything made from it (committed): rtl/rot_table.svh, rtl/rot_table.csv,
#      benches/stimulus/states.inc, spice/rot_decoder_cosim.inc
# synth: yosys (typical library) -> build/decoder/rot_decoder_syn.v -> spice/rot_decoder_cells.sp (committed)
# cosim: the RTL compiled for ngspice's d_cosim (Icarus) -> build/cosim/rot_decoder.vvp
# decoder: the decoder bench (prints failures = N, checks = N)
DEC_RTL := rtl/rot_decoder.sv rtl/rot_table.svh

rtl:
	$(PYTHON) rtl/gen_table.py
	$(PYTHON) benches/prbs.py

synth: rtl
	@mkdir -p build/decoder
	TMPDIR=/tmp yosys -q -l build/decoder/synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/cells2spice.py build/decoder/rot_decoder_syn.v spice/rot_decoder_cells.sp
	@grep -E '^ +[0-9]+ +[0-9.E+]+ +cells$$|Chip area' build/decoder/synth.log | tail -2

cosim: build/cosim/rot_decoder.vvp
build/cosim/rot_decoder.vvp: rtl/rot_decoder_cosim.sv $(DEC_RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -Irtl -s rot_decoder_cosim -o $@ rtl/rot_decoder_cosim.sv rtl/rot_decoder.sv

decoder:
	bash benches/decoder.sh
# ---- end decoder ----

test:
	$(PYTHON) -m pytest -q tests

# ---- crossings ----
# The corners the locked set leaves out, outside CI: each bench once a corner, no mismatch, then the
# record doc/crossings.rst (generated). A run that fails is kept in the record, not hidden.
CROSS_CORNERS := fs_cold fs_hot sf_cold sf_hot ff_low_hot ff_low_cold ss_high_cold tt_wcs tt_bcs
CROSS_BENCHES := static ac loop
CROSS_LOGS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b)_$(c).log))

crossings: netlist cosim layout
	rm -rf build/crossings
	$(MAKE) --no-print-directory $(CROSS_LOGS)
	tclsh crossings/table.tcl build/crossings > doc/crossings.rst
	@grep -c missed doc/crossings.rst | sed 's/^/rows missed at a crossing: /'

build/crossings/%.log:
	@mkdir -p build/crossings
	-signoff sim crossings/crossings.toml $(firstword $(subst _, ,$*)) \
	  --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) --samples 0 -j 1 \
	  --out build/crossings/$* > $@ 2>&1; echo "exit=$$?" >> $@
# ---- end crossings ----

# ---- layout ----
# The drawn blocks: Magic runs layout/CELL.tcl, the core in build/layout and every other block in
# build/layout/CELL, each writing CELL.mag with its device subcells and CELL.gds, and printing its
# source-rail drop; layout/latchup.py then fails the block, the macro or the assembly where a part of
# its n+ diffusion lies beyond 20 um of a p-tap (the kit's latch-up rule, part by part). A block with
# an isolated well also writes CELL.wells, and layout/extract.tcl then writes the block's own
# extracted netlist (Magic's extraction has no isolbox device). Each block's abstract, CELL.lef
# beside its .mag, comes from layout/lef.tcl. The macro rot_analog comes last, from
# the leaves as built: its flat netlist with the wells, matched to spice/rot_analog.sp, and its joining
# wires' capacitance (layout/wires.tcl writes rot_analog.wires.sp, generated). Then the pictures in
# doc/plots.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# every part of a drawn GDS's n+ diffusion within 20 um of a p-tap; append the GDS's path
LATCHUP := klayout -zz -r layout/latchup.py -rd gds=
BLOCKS  := $(filter-out rot_core rot_analog extract draw wires lef rotator joins,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
.PHONY: layout-rot_core layout-rot_analog

layout: layout-rot_analog

# the macro: the leaves placed and joined (build/layout/rot_analog), then its flat netlist with the
# isolated wells matched to spice/rot_analog.sp, then its joining wires' capacitance
layout-rot_analog: layout-rot_core $(BLOCKS:%=layout-%)
	rm -rf build/layout/rot_analog
	@mkdir -p build/layout/rot_analog
	cd build/layout/rot_analog && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/rot_analog.tcl \
	  > magic.log 2>&1 < /dev/null
	@test -s build/layout/rot_analog/rot_analog.gds || { echo "layout: Magic wrote no rot_analog.gds (build/layout/rot_analog/magic.log)" >&2; exit 1; }
	@sed -n -E 's/^(wire_len|ring_drop|bbox|area|wells|pins_)/rot_analog: &/p' build/layout/rot_analog/magic.log
	$(LATCHUP)build/layout/rot_analog/rot_analog.gds
	tclsh layout/extract.tcl build/layout/rot_analog rot_analog
	tclsh layout/wires.tcl build/layout/rot_analog rot_analog
	tclsh layout/lef.tcl build/layout/rot_analog rot_analog

layout-rot_core:
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds build/layout/*.ext build/layout/*.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rot_core.tcl \
	  > magic.log 2>&1 < /dev/null
	@test -s build/layout/rot_core.gds || { echo "layout: Magic wrote no rot_core.gds (build/layout/magic.log)" >&2; exit 1; }
	@grep -E '^(units drawn|rail_|devices|bbox)' build/layout/magic.log
	$(LATCHUP)build/layout/rot_core.gds
	tclsh layout/lef.tcl build/layout rot_core

layout-%:
	rm -rf build/layout/$*
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
	  > magic.log 2>&1 < /dev/null
	@test -s build/layout/$*/$*.gds || { echo "layout: Magic wrote no $*.gds (build/layout/$*/magic.log)" >&2; exit 1; }
	@sed -n -E 's/^(rail_|devices|bbox|well)/$*: &/p' build/layout/$*/magic.log
	$(LATCHUP)build/layout/$*/$*.gds
	@if [ -f build/layout/$*/$*.wells ]; then tclsh layout/extract.tcl build/layout/$* $*; fi
	tclsh layout/lef.tcl build/layout/$* $*

# the committed plots: the drawn blocks, and the datasheet's curves from a whole sign-off run (PLOT_RUN)
PLOT_RUN ?= build/signoff/rotator/spec

plots: layout
	klayout -zz -r layout/layout_png.py -rd gds=build/layout/rot_core.gds -rd png=doc/plots/rot_core_layout.png
	for c in $(BLOCKS) rot_analog; do klayout -zz -r layout/layout_png.py -rd gds=build/layout/$$c/$$c.gds \
	  -rd png=doc/plots/$${c}_layout.png || exit 1; done
	@test -s build/layout/rotator/rotator.gds || { echo "plots: no assembly (make flow assembly)" >&2; exit 1; }
	klayout -zz -r layout/layout_png.py -rd gds=build/layout/rotator/rotator.gds -rd png=doc/plots/rotator_layout.png
	tclsh doc/plots.tcl $(PLOT_RUN) doc/plots
# ---- end layout ----

# ---- assembly ----
# The macro above the routed decoder, after make layout and make flow: layout/rotator.tcl in
# build/layout/rotator writes rotator.gds (printing the pins, the wires and the size), layout/lef.tcl
# its LEF, and layout/joins.tcl checks from Magic's extraction that each control net joins the
# decoder's pin and the macro's pin of its name alone. DEC_GDS names the routed decoder: make flow's
# by default, the rotator's flow bench's in CI.
DEC_GDS ?= build/flow/results/ihp-sg13g2/rot_decoder/base/6_final.gds

assembly:
	@test -s build/layout/rot_analog/rot_analog.mag || { echo "assembly: no macro (make layout)" >&2; exit 1; }
	@test -s $(DEC_GDS) || { echo "assembly: no routed decoder $(DEC_GDS) (make flow)" >&2; exit 1; }
	rm -rf build/layout/rotator
	@mkdir -p build/layout/rotator
	cd build/layout/rotator && DEC_GDS=$(abspath $(DEC_GDS)) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/rotator.tcl > magic.log 2>&1 < /dev/null || { grep '^rotator:' magic.log >&2; exit 1; }
	@test -s build/layout/rotator/rotator.gds || { echo "assembly: Magic wrote no rotator.gds (build/layout/rotator/magic.log)" >&2; exit 1; }
	@! grep 'Calma output error' build/layout/rotator/magic.log >&2 || { echo "assembly: rotator.gds is incomplete (build/layout/rotator/magic.log)" >&2; exit 1; }
	@grep -E '^(decoder pins|macro pins|macro placed|wire |bbox|size_um)' build/layout/rotator/magic.log
	$(LATCHUP)build/layout/rotator/rotator.gds -rd cell=rotator
	tclsh layout/lef.tcl build/layout/rotator rotator
	tclsh layout/joins.tcl build/layout/rotator
# ---- end assembly ----

# ---- flow ----
# The decoder through the kit's OpenROAD flow in build/flow (a fresh run each time): prints the worst
# slack over the slow and fast corners and the KLayout DRC count of the final GDS.
.PHONY: flow
flow:
	tclsh flow/flow.tcl build/flow
# ---- end flow ----

# ---- model ----
# model: the model bench at one corner. yield: the model bench's block runs at the four corners, then
# the model over 1000 fixed mismatch seeds on each corner's parameters (build/yield/yield.txt).
YIELD_CORNERS := tt ss_cold ss_hot ff_hot
YIELD_SEEDS   := 1000

model: netlist cosim layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out build/model/$(CORNER)

yield: netlist cosim layout
	rm -rf build/yield
	$(MAKE) --no-print-directory -j4 $(YIELD_CORNERS:%=build/yield/%/params.txt)
	set -o pipefail; tclsh model/yield.tcl $(YIELD_SEEDS) build/yield/seeds \
	  $(YIELD_CORNERS:%=build/yield/%/params.txt) | tee build/yield/yield.txt

build/yield/%/params.txt:
	@mkdir -p build/yield
	signoff sim $(CONFIG) model --corner $* --samples 0 -j 1 --out build/yield/$* > build/yield/$*.log 2>&1 \
	  || { tail -5 build/yield/$*.log; exit 1; }
	@test -s build/yield/$*/spec/model/$*/params.txt
	@cp build/yield/$*/spec/model/$*/params.txt $@
# ---- end model ----

sim: netlist cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all layout
	signoff run $(CONFIG)

clean:
	rm -rf build
