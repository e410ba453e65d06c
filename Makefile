# UMARS build. Everything under build/ is made from the sources here.
#   make            netlist the leaf cells, take the logic through the stock flow into SPICE,
#                   draw the slice
#   make pattern    the main job: the pattern bench at typical, with its figures
#   make test       the project's unit tests, then the whole sign-off run of both configurations
#   make datasheet  docs/datasheet.md's tables and plots from the last whole sign-off run
#   make march      outside CI: March C- over the whole array, on the model in Icarus
#   make model-params  the timed model's parameter files at the five corners (rtl/params/)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export TMPDIR := /tmp

CELLS := umars_bitcell umars_repcell umars_predec umars_wldrv umars_precharge \
         umars_colmux umars_senseamp umars_wdrv umars_ctrl
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic flow synth array stimuli layout layout-png pattern test unit signoff clean crossings \
        datasheet march model-params
all: netlists flow logic array stimuli layout

netlists: $(NETLISTS)

# xschem wants a .xschem folder in HOME; CI runs with an empty HOME, so give it one here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

# The 16 x 16 array: 256 repeated bitcells and their wire, written by one loop.
array: build/spice/umars_array.spice
build/spice/umars_array.spice: tools/gen_array.py
	$(PYTHON) tools/gen_array.py $@

# The drawn slice: layout/umars_slice.tcl run in Magic writes its GDS. Its schematic for LVS
# is the slice without the estimated wire loads (cw_*), which the extraction replaces,
# followed by its three leaf cells.
layout: build/layout/umars_slice.gds build/spice/umars_slice_cell.spice
build/layout/umars_slice.gds: layout/umars_slice.tcl
	@mkdir -p build/layout
	@rm -f $@
	UMARS_LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  </dev/null >build/layout/umars_slice.log 2>&1
	@test -s $@ || { grep -i error build/layout/umars_slice.log; echo "Magic wrote no $@"; exit 1; }
build/spice/umars_slice_cell.spice: spice/umars_slice.spice build/xschem/umars_precharge.spice \
    build/xschem/umars_colmux.spice build/xschem/umars_senseamp.spice
	@mkdir -p build/spice
	grep -v '^cw_' $< >$@
	cat $(filter build/xschem/%,$^) >>$@
# The slice's picture in docs/, from the layout just built (kept in the repository).
layout-png: build/layout/umars_slice.gds
	$${PYTHON_EXE:-python3} layout/umars_slice_png.py $< docs/umars_slice.png

# Input waveforms of the whole-circuit benches, from their cycle schedules.
STIMULI := $(foreach b,pattern read walk powerup race,build/stim/$(b)_stim.spice)
stimuli: $(STIMULI)
build/stim/%_stim.spice: benches/gen_stimuli.py benches/schedule.py
	$(PYTHON) benches/gen_stimuli.py $* $@

# The main job: the pattern bench at typical, with every figure it prints.
pattern: all
	signoff sim signoff/umars.toml pattern --corner tt

# The test command: the project's unit tests, then the whole sign-off run.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# As many simulations at once as cores and memory allow: a whole-macro ngspice run holds
# about 2.1 GB from its first seconds (the kit's models), so one is counted as 2.3 GB, and
# 2 GB stay free for the rest; every bench runs one macro a run.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); m=$$(awk '/^MemAvailable:/ {print int(($$2 / 1048576 - 2) / 2.3)}' /proc/meminfo); \
                  j=$$(( n < m ? n : m )); echo $$(( j < 1 ? 1 : j )))
signoff: all
	signoff run signoff/umars.toml -j $(SIGNOFF_JOBS)
	signoff run signoff/slice.toml -j $(SIGNOFF_JOBS)

clean:
	rm -rf build

# The timed model's parameter files, rtl/params/umars_CORNER.params: the model bench run
# through the sign-off at each corner (build/model_params/CORNER), its fitted file copied
# with the header that says what made it. One simulation a corner; make -j2 runs two.
# signoff sim exits 1 where a row misses, as model_committed does while the committed file
# is stale, so its status is not what stops this: the bench names its file only once every
# run and figure has come out, and a missing file stops it.
MODEL_CORNERS := tt ss ff sf fs
model-params: $(MODEL_CORNERS:%=model-params-%)
model-params-%: all
	@mkdir -p rtl/params
	rm -rf build/model_params/$*
	-signoff sim signoff/umars.toml model --corner $* --out build/model_params/$* -j 1
	@test -s build/model_params/$*/spec/model/$*/umars_$*.params || \
	  { echo "the model bench did not finish at $*: no parameter file (build/model_params/$*/spec/model/$*/command.log)"; exit 1; }
	cp build/model_params/$*/spec/model/$*/umars_$*.params rtl/params/umars_$*.params

# Logic
# umars_io through the stock flow (OpenROAD-flow-scripts, sky130hd) by flow/umars_io.sh,
# then the flow's final netlist as a SPICE subcircuit of kit cells, with the port order
# that the macro's top level uses. The clock tree's dummy loads keep their outputs open.
UMARS_IO_PORTS := CLK CS WE TM TS0 TS1 TS2 A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CS_Q WE_Q AR0 AR1 AR2 AR3 \
                  SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 DQ0 DQ1 DQ2 DQ3 TM_Q \
                  TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 VDD VSS
FLOW_RUN := build/flow
FLOW_NETLIST := $(FLOW_RUN)/results/sky130hd/umars_io/base/6_final.v

logic: build/spice/umars_io.spice
flow: $(FLOW_RUN)/flow.txt

$(FLOW_RUN)/flow.txt: rtl/umars_io.sv flow/config.mk flow/umars_io.sdc flow/umars_io_pins.tcl \
    flow/umars_io_sta.tcl flow/umars_io.sh flow/flow_figures.py
	PDK_ROOT=$(PDK_ROOT) flow/umars_io.sh $(FLOW_RUN)

# made from the flow's run as a whole, so that a new run always remakes it
build/spice/umars_io.spice: $(FLOW_RUN)/flow.txt tools/v2spice.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) tools/v2spice.py --open-outputs --ports "$(UMARS_IO_PORTS)" -o $@ $(FLOW_NETLIST)

# The project's own Yosys synthesis of umars_io, kept to compare with the flow's.
synth: build/logic/umars_io.v
build/logic/umars_io.v: rtl/umars_io.sv synth/umars_io.tcl
	@mkdir -p build/logic
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/logic/umars_io.log -c synth/umars_io.tcl

# March C- over all 64 words x 4 bits, on the model in Icarus: too long a record for CI.
# Its result is kept in docs/march.txt.
march:
	benches/march.sh docs/march.txt

# Crossings, outside CI: each block's shortest bench (snm for the bitcell, offset for the
# slice, read for the whole macro) at the corners that the ranges allow beyond the five
# signed-off ones, and the slow corner on the kit's own ngspice library (review S9) with the
# first run's netlists (the slice and the kit's cells extracted). The results are written up
# in docs/crossings.md.
crossings: all
	@mkdir -p build/crossings
	set -o pipefail; signoff sim crossings/umars_crossings.toml snm offset read stress --out build/crossings/signoff \
	  -j 2 | tee build/crossings/signoff.txt
	set -o pipefail; $(PYTHON) tools/kitlib_run.py snm ss 1.62 -40 build/crossings/kitlib_snm_ss \
	  --cells build/crossings/signoff/spec/snm/ss_cold/cells.spice | tee build/crossings/kitlib_snm_ss.txt
	set -o pipefail; $(PYTHON) tools/kitlib_run.py read ss 1.62 -40 build/crossings/kitlib_read_ss \
	  --cells build/crossings/signoff/spec/read/ss_cold/cells.spice --post read_post.py \
	  | tee build/crossings/kitlib_read_ss.txt

# Datasheet, outside CI: the generated blocks of docs/datasheet.md and its plots in docs/,
# from the last whole sign-off run of both configurations (make signoff). Needs matplotlib
# (python3 -m pip install matplotlib). Benches whose parts are still being built may be
# missing from the run; they are listed here and printed as 'not in this run'.
DATASHEET_RUN ?= build/signoff/umars
DATASHEET_SLICE_RUN ?= build/signoff/slice
DATASHEET_OPTIONAL ?= model logic flow
datasheet:
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) --slice-run $(DATASHEET_SLICE_RUN) \
	  --optional "$(DATASHEET_OPTIONAL)" $(DATASHEET_ARGS)

# The weak-write sweep, outside CI: at every corner each of the ladder's eight steps marked
# detect, hold or write-good, its detection threshold (R_weak by bisection, and the read SNM
# that it leaves), the 40 seeds' share written and margin, and the table by test condition,
# from the one-column bench's sweep mode (benches/weak_column.py with WEAK_SWEEP set); written
# to docs/weak_sweep.md. SWEEP_JOBS corners at once, each one simulation at a time (about 25
# CPU-minutes a corner).
SWEEP_JOBS ?= 2
.PHONY: sweep
sweep: all
	$(PYTHON) tools/weak_sweep.py --jobs $(SWEEP_JOBS) --out build/sweep --doc docs/weak_sweep.md
