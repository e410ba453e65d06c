# Synthesis of umars_io onto sky130_fd_sc_hd (typical Liberty, 25 C, 1.80 V).
# Run from the project root:  TMPDIR=/tmp yosys -c synth/umars_io.tcl
# Writes build/logic/umars_io.v, a gate-level netlist of kit cells only: no Yosys
# internal cells, no constant assigns (tie cells instead), no port-to-port assigns.
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set: it must point at the folder that holds sky130A"
}
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $lib]} {
    error "no Liberty file at $lib"
}
set out build/logic/umars_io.v
file mkdir [file dirname $out]

# The kit's cells as black boxes, so that the RTL may instantiate the clock gate by name.
read_liberty -lib $lib
read_slang rtl/umars_io.sv --top umars_io
hierarchy -check -top umars_io

synth -top umars_io -flatten
# The flow's rule for sky130hd: no low-power-flow (lpflow) or probe cells in plain logic.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge

# Constants become tie cells; a port driven straight from another net gets a buffer,
# so the netlist holds no assign.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Nothing but kit cells may remain.
check -assert
select -assert-none t:$*
select -assert-none t:* t:sky130_fd_sc_hd__* %d

tee -o build/logic/umars_io.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
