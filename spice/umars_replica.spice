* umars_replica: the replica bitline that times every read.
* A dummy column loaded as a real bitline is (16 cells with their wire, a precharge pair,
* a column-mux gate), of which N_rep = 8 cells are umars_repcell: the bitcell's access and
* pull-down in series, gate held high (R11). RWL reaches them through a dummy row loaded
* as a real wordline (16 bitcells with their wire), so the replica starts when the far end
* of a real wordline does. With a matched column the tracked bitline signal is
*   dV_track = (VDD - V_trip) / N_rep,
* V_trip being the detector's threshold in umars_ctrl (R2).
* Ports: RWL (from the 17th row driver), RBL (to the detector), RWL_FAR (the dummy row's
* far end, back to the control: precharge waits for it to fall, R7), PCH_B, VDD, VSS.
* Wire estimates are the array's (tools/gen_array.py): per cell CW on a wordline
* segment, CB on a bitline segment.
.subckt umars_replica RWL RBL RWL_FAR PCH_B VDD VSS
.param CW=0.54f RW=2.7 CB=0.60f
* Dummy row: 16 bitcells on RWL, wire segments between them. Each dummy cell's bitlines
* are stubs of their own (dbl, dblb) that no precharge drives: with bitlines held at VDD,
* every dummy cell would sink a read current while RWL is high (16 x I_read, about
* 0.7 pJ a read at tt), which a real row's cells draw from their floating bitlines only.
xd0 dbl0 dblb0 rw1 VDD VSS umars_bitcell
xd1 dbl1 dblb1 rw2 VDD VSS umars_bitcell
xd2 dbl2 dblb2 rw3 VDD VSS umars_bitcell
xd3 dbl3 dblb3 rw4 VDD VSS umars_bitcell
xd4 dbl4 dblb4 rw5 VDD VSS umars_bitcell
xd5 dbl5 dblb5 rw6 VDD VSS umars_bitcell
xd6 dbl6 dblb6 rw7 VDD VSS umars_bitcell
xd7 dbl7 dblb7 rw8 VDD VSS umars_bitcell
xd8 dbl8 dblb8 rw9 VDD VSS umars_bitcell
xd9 dbl9 dblb9 rw10 VDD VSS umars_bitcell
xd10 dbl10 dblb10 rw11 VDD VSS umars_bitcell
xd11 dbl11 dblb11 rw12 VDD VSS umars_bitcell
xd12 dbl12 dblb12 rw13 VDD VSS umars_bitcell
xd13 dbl13 dblb13 rw14 VDD VSS umars_bitcell
xd14 dbl14 dblb14 rw15 VDD VSS umars_bitcell
xd15 dbl15 dblb15 RWL_FAR VDD VSS umars_bitcell
rw1 RWL rw1 {RW}
rw2 rw1 rw2 {RW}
rw3 rw2 rw3 {RW}
rw4 rw3 rw4 {RW}
rw5 rw4 rw5 {RW}
rw6 rw5 rw6 {RW}
rw7 rw6 rw7 {RW}
rw8 rw7 rw8 {RW}
rw9 rw8 rw9 {RW}
rw10 rw9 rw10 {RW}
rw11 rw10 rw11 {RW}
rw12 rw11 rw12 {RW}
rw13 rw12 rw13 {RW}
rw14 rw13 rw14 {RW}
rw15 rw14 rw15 {RW}
rw16 rw15 RWL_FAR {RW}
cw1 rw1 VSS {CW}
cw2 rw2 VSS {CW}
cw3 rw3 VSS {CW}
cw4 rw4 VSS {CW}
cw5 rw5 VSS {CW}
cw6 rw6 VSS {CW}
cw7 rw7 VSS {CW}
cw8 rw8 VSS {CW}
cw9 rw9 VSS {CW}
cw10 rw10 VSS {CW}
cw11 rw11 VSS {CW}
cw12 rw12 VSS {CW}
cw13 rw13 VSS {CW}
cw14 rw14 VSS {CW}
cw15 rw15 VSS {CW}
cw16 RWL_FAR VSS {CW}
* Replica column: N_rep = 8 replica cells at the far end of the dummy row, then 8
* bitcells with their wordline off (their access devices leak as a real column's do).
xr0 RBL RWL_FAR VDD VSS umars_repcell
xr1 RBL RWL_FAR VDD VSS umars_repcell
xr2 RBL RWL_FAR VDD VSS umars_repcell
xr3 RBL RWL_FAR VDD VSS umars_repcell
xr4 RBL RWL_FAR VDD VSS umars_repcell
xr5 RBL RWL_FAR VDD VSS umars_repcell
xr6 RBL RWL_FAR VDD VSS umars_repcell
xr7 RBL RWL_FAR VDD VSS umars_repcell
xo8 RBL VDD VSS VDD VSS umars_bitcell
xo9 RBL VDD VSS VDD VSS umars_bitcell
xo10 RBL VDD VSS VDD VSS umars_bitcell
xo11 RBL VDD VSS VDD VSS umars_bitcell
xo12 RBL VDD VSS VDD VSS umars_bitcell
xo13 RBL VDD VSS VDD VSS umars_bitcell
xo14 RBL VDD VSS VDD VSS umars_bitcell
xo15 RBL VDD VSS VDD VSS umars_bitcell
* The column's wire, lumped: 16 cell pitches of bitline.
crbl RBL VSS {16*CB}
* The complementary line of the dummy column is VDD itself; the precharge pair and an
* unselected column-mux gate (data-line side at VDD) load RBL as they load a real bitline.
xpre RBL VDD PCH_B PCH_B VDD umars_precharge
xmux RBL VDD VDD VDD VSS VDD VDD VSS umars_colmux
.ends umars_replica
