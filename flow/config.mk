# umars_io through the stock flow (OpenROAD-flow-scripts, platform sky130hd).
# Read by flow/umars_io.sh, which sets UMARS_ROOT; the flow's synthesis reads the RTL
# through slang, with the kit's clock gate as a Liberty black box.
export DESIGN_NAME     = umars_io
export DESIGN_NICKNAME = umars_io
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(UMARS_ROOT)/rtl/umars_io.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(UMARS_ROOT)/flow/umars_io.sdc

# timed and repaired at both corners; slow is cold and fast is hot near 1.6 V in this
# kit's Liberty, as the macro's corners are chosen
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# 39 cells, 587 um2: a 49 x 49 um core holds them at low density, with one met4 and
# one met5 strap of each supply; inputs enter at the bottom, outputs leave at the top
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.74 54.4
export PLACE_DENSITY  = 0.45
export IO_CONSTRAINTS = $(UMARS_ROOT)/flow/umars_io_pins.tcl

# the ports are nets inside the macro, not a chip's long wires: no buffers at the ports,
# so that SEL and AR come straight from the decode and the flops
export DONT_BUFFER_PORTS = 1

# hold repaired with margin, so that the last slack stays positive after routing
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# a small block: two threads, no equivalence check
export NUM_CORES = 2
export EQUIVALENCE_CHECK = 0

# the stock tree with no delay buffers to balance the gated branch: the data flops and
# the flops clocked every cycle share no path; no dummy load, which would only add
# clock energy every cycle; clkbuf_2 throughout, since each buffer drives a handful of
# flops (umars_io's share of a read's energy: 0.55 pJ with the stock clkbuf_8, 0.40);
# clusters as large as the block (nine sinks in a 49 um core). The tree is built on CLK
# alone: the clock gate (dlclkp_2) drives its 13 write-gated flops itself, where a tree
# under it (a root and two leaves) put DQ, TM_Q and TW 0.16 ns past the output budget at
# slow; the gated branch moves on writes only
export CTS_ARGS = -clk_nets CLK -sink_clustering_enable -no_insertion_delay -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 -sink_clustering_size 30 -sink_clustering_max_diameter 100
