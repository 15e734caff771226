# -----------------------------------------------------------------------------
# Makefile  --  colsar build, benches and tests
# -----------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/colsar.toml
COSIM   := build/cosim/colsar_cosim.so
RTL     := rtl/colsar_cosim.v rtl/colsar_seq.sv

LAYOUT  := build/layout/resamp.gds build/layout/comp1.gds build/layout/cdac1.gds build/layout/cdac2.gds \
           build/layout/comp2.gds

.PHONY: all cosim layout layout-plot flow test logic conv8 signoff ron mismatch crossings settling comp-check plots sndr wires wires-check clean

all: cosim layout

# ---------------------------------------------------------------- sequencer for d_cosim

cosim: $(COSIM)

# vlnggen names the library after the first .v file and builds in the current folder.
# The shim maps output bits in the order of outputs.h, which the benches assume.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,din,4,0)' | cmp - build/cosim/colsar_cosim_obj_dir/inputs.h
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(,ctl_a,29,0)' 'VL_DATA(,ctl_b,28,0)' \
	    | cmp - build/cosim/colsar_cosim_obj_dir/outputs.h

# ---------------------------------------------------------------- drawn blocks

layout: $(LAYOUT)

build/layout/%.gds: layout/%.py
	$(PYTHON_EXE) $<

# doc/plots/*_layout.png are committed; remake them after a layout change.
layout-plot: $(LAYOUT)
	for cell in resamp comp1 cdac1 cdac2 comp2; do $(PYTHON_EXE) doc/plots/block_layout.py $$cell || exit 1; done

# Column floorplan and the wiring between the drawn blocks. spice/colsar_wires.sp
# and doc/plots/column_floorplan.png are committed; remake them after a layout
# or floorplan change. CI checks that the committed netlist is current.
wires: layout
	$(PYTHON) layout/column.py --plot

wires-check: layout
	$(PYTHON_EXE) layout/column.py
	git diff --exit-code spice/colsar_wires.sp || { echo "spice/colsar_wires.sp is stale: run make wires" >&2; exit 1; }

# ---------------------------------------------------------------- sequencer through ORFS

# The whole flow runs afresh into build/flow and prints the sign-off figures.
flow:
	$(PYTHON) flow/run.py

# ---------------------------------------------------------------- tests and benches

test: cosim
	$(PYTHON) -m unittest discover -s tests -t . -v

# Sequencer bench and reset test in Icarus; fails unless both figures are zero
logic:
	$(PYTHON) tb/run_logic.py --check

conv8: cosim layout
	$(SIGNOFF) sim $(CONFIG) conv8 --corner tt

signoff: cosim layout
	for config in $(CONFIG) signoff/resamp.toml signoff/comp1.toml signoff/cdac1.toml signoff/cdac2.toml \
	    signoff/comp2.toml; do $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done

# Recorded design sweeps, outside CI
ron:
	$(SIGNOFF) sim $(CONFIG) ron --corner ss_cold

# Whole converter with ten fixed mismatch seeds at the two extreme corners
mismatch: cosim layout
	$(SIGNOFF) sim $(CONFIG) dec8 redund --corner ss_cold,ff_hot --samples 10 -j $(JOBS) --out build/mismatch

# Each block's shortest bench, and conv8, at the crossings of the specified ranges
crossings: cosim layout
	$(SIGNOFF) sim sweeps/crossings.toml c1off comp_check vingate raloop biaswake rastep conv8 \
	    --corner ss_cold_rc_low,ff_hot_low_supply --samples 0 -j $(JOBS) --out build/crossings

# The amplifier's benches at the twelve crossings of supply and temperature
# with tt, ss and ff, and at the two corners above
CROSSINGS := tt_cold_low_supply tt_hot_low_supply tt_cold_high_supply tt_hot_high_supply \
             ss_cold ss_hot_low_supply ss_cold_high_supply ss_hot_high_supply \
             ff_cold_low_supply ff_hot_low_supply_rc_low ff_cold_high_supply ff_hot \
             ss_cold_rc_low ff_hot_low_supply
comma := ,
space := $(subst ,, )
settling: cosim layout
	$(SIGNOFF) sim sweeps/crossings.toml raloop ranoise rastep biaswake \
	    --corner $(subst $(space),$(comma),$(strip $(CROSSINGS))) --samples 0 -j $(JOBS) --out build/settling

# Transistor SNDR of the drawn converter on a 128-point coherent sine, 16 runs
# of eight conversions at each corner, beside the model's SNDR on the same
# inputs; about 25 minutes on 8 cores, not part of CI
SNDR_RUNS := $(shell seq -s, 0 15)
sndr: cosim layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/sndr_model
	$(SIGNOFF) sim $(CONFIG) sndr8 --corner tt,ss_cold,ff_hot --at run=$(SNDR_RUNS) --samples 0 -j $(JOBS) --out build/sndr
	$(PYTHON) -m colsar.sndr build/sndr build/sndr_model tt ss_cold ff_hot

clean:
	rm -rf build

comp-check:
	$(SIGNOFF) sim $(CONFIG) comp_check --corner tt,ss_cold,ff_hot

# Datasheet figures: doc/plots/*.png come from these runs and plots.py. The
# frame deck runs on a copy of the benches in which $$ROOT is this folder,
# with the extracted residue amplifier core and comparator 1 in place of
# their schematics.
plots: cosim layout
	rm -rf build/plots && mkdir -p build/plots/bench build/plots/spice
	cp spice/*.sp build/plots/spice/
	for cell in cdac1 comp1 resamp cdac2 comp2; do \
	    $(SIGNOFF) extract signoff/$$cell.toml $$cell && cp build/extracted/$$cell.spice build/plots/spice/$$cell.sp || exit 1; done
	for deck in bench/*.sp doc/plots/frame_tt.sp; do \
	    sed -e "s#\$$ROOT#$(CURDIR)#g" -e "s#\$$PDK_ROOT#$(PDK_ROOT)#g" $$deck > build/plots/bench/$$(basename $$deck); done
	printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > build/plots/bench/.spiceinit
	cd build/plots/bench && ngspice -b -r ../frame_tt.raw frame_tt.sp > ../frame_tt.log
	$(PYTHON) doc/plots/plots.py frame build/plots/frame_tt.raw
	$(PYTHON) doc/plots/plots.py linearity build/signoff/colsar
	$(PYTHON) doc/plots/plots.py model build/signoff/colsar
