* umars_replica: the replica bitline that times every read.
* A dummy column of half a real column's height, beside the row decoder: 8 cell places,
* of which N_rep = 4 are umars_repcell (the bitcell's access and pull-down in series, gate
* held high, R11) on RWL, and 4 are bitcells with their wordline off; a precharge pair and
* an unselected column-mux gate load RBL as they load a real bitline. Measured by charge
* at tt (1.8 V to 0.9 V, scratch runs of the blocks): a full dummy column 16.2 fF, a real
* bitline 16.2 fF unselected and 31.9 fF with its data line joined. Half the height and
* half the replica cells keep t_rep = C_RBL (VDD - V_trip) / (N_rep I_rep) as it was, and
* the tracked bitline signal is
*   dV_track = (C_RBL / C_BL) (VDD - V_trip) / N_rep,
* V_trip being the detector's threshold in umars_ctrl (R2).
* RWL comes from its own driver in umars_rowdec and runs up the column over the replica
* cells; RWL_FAR is its top end, back to the control (precharge waits for it, R7).
* Wire estimates are the array's (tools/gen_array.py): per cell CW on a wordline
* segment (here 4 um of metal1 along the column), CB on a bitline segment.
.subckt umars_replica RWL RBL RWL_FAR PCH_B VDD VSS
.param CW=0.47f RW=3.6 CB=0.60f
* RWL along the four replica cells
rw1 RWL rw1 {RW}
rw2 rw1 rw2 {RW}
rw3 rw2 rw3 {RW}
rw4 rw3 RWL_FAR {RW}
cw1 rw1 VSS {CW}
cw2 rw2 VSS {CW}
cw3 rw3 VSS {CW}
cw4 RWL_FAR VSS {CW}
* N_rep = 4 replica cells, then 4 bitcells with their wordline off (their access
* devices leak as a real column's do). Eight replica cells cut t_rep by 3% only, since
* RBL waits for RWL's rise, and took the lowest RBL from -0.17 V to -0.42 V through
* their gates' coupling at RWL's fall (scratch read runs at tt).
xr0 RBL rw1 VDD VSS umars_repcell
xr1 RBL rw2 VDD VSS umars_repcell
xr2 RBL rw3 VDD VSS umars_repcell
xr3 RBL RWL_FAR VDD VSS umars_repcell
xo4 RBL VDD VSS VDD VSS umars_bitcell
xo5 RBL VDD VSS VDD VSS umars_bitcell
xo6 RBL VDD VSS VDD VSS umars_bitcell
xo7 RBL VDD VSS VDD VSS umars_bitcell
* the column's wire, lumped: 8 cell pitches of bitline
crbl RBL VSS {8*CB}
* The complementary line of the dummy column is VDD itself. A real bitline's precharge
* device and equaliser (0.42/0.15 each, umars_slice) and its column-mux gate, held off
* (1.0/0.15 each), load RBL with their junctions; they are drawn here as devices, since
* the slice's children are simulated only inside its extraction.
xmpre RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29'
+ pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
xmeq RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29'
+ pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
xmmn VDD VSS RBL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='1.0*0.29' as='1.0*0.29'
+ pd='2*(1.0+0.29)' ps='2*(1.0+0.29)' nrd='0.29/1.0' nrs='0.29/1.0' sa=0 sb=0 sd=0 mult=1 m=1
xmmp VDD VDD RBL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad='1.0*0.29' as='1.0*0.29'
+ pd='2*(1.0+0.29)' ps='2*(1.0+0.29)' nrd='0.29/1.0' nrs='0.29/1.0' sa=0 sb=0 sd=0 mult=1 m=1
* Restore: RBL falls to about 0 V on every access, a real bitline by 0.4 V at most, so
* RBL gets a pull-up of its own beside the bitline's precharge: the control clears DONE
* only once RBL is restored, and that must end 1 ns before the next CLK edge at ss after
* a write at 60% duty (S9).
xmrs RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad='1.2*0.29' as='1.2*0.29'
+ pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2' sa=0 sb=0 sd=0 mult=1 m=1
.ends umars_replica
