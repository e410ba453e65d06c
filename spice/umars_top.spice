* umars_top: the UMARS macro, 64 words of 4 bits, on transistors
* The five supply pins, one a group of the energy table, are one supply on the chip:
*   VDD_IO   umars_io
*   VDD_CTL  umars_ctrl: control logic and the control lines' drivers
*   VDD_DEC  umars_rowdec: predecoders, wordline drivers, the replica wordline's driver
*   VDD_ARR  umars_array and umars_replica
*   VDD_SL   four umars_slice and four umars_wdrv
* TM and TS[2:0] are taken by umars_io's write-gated data flops; TM_Q and the one-hot step
* TW[7:0] reach only the write drivers, so a read sees no test-mode device.
.include build/spice/umars_array.spice
.include spice/umars_rowdec.spice
.include spice/umars_replica.spice
.include spice/umars_slice.spice
.include build/spice/umars_io.spice
.include build/xschem/umars_ctrl.spice

.subckt umars_top CLK CS WE TM TS0 TS1 TS2 A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3
+ VDD_IO VDD_CTL VDD_DEC VDD_ARR VDD_SL VSS
xio CLK CS WE TM TS0 TS1 TS2 A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 CS_Q WE_Q AR0 AR1 AR2 AR3
+ SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 DQ0 DQ1 DQ2 DQ3 TM_Q
+ TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 VDD_IO VSS umars_io

xctrl CLK CS_Q WE_Q RBL RWL_FAR SAD0 SAD1 SAD2 SAD3 WLEN RWLEN PCH_B EQ_B SAE WDEN KILL
+ VDD_CTL VSS umars_ctrl

xrow AR0 AR1 AR2 AR3 WLEN RWLEN KILL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 RWL VDD_DEC VSS umars_rowdec

xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_ARR VSS umars_array

xrep RWL RBL RWL_FAR PCH_B VDD_ARR VSS umars_replica

xs0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PCH_B EQ_B SEL0 SEL1 SEL2 SEL3
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SAE DL0 DLB0 Q0 SAD0 VDD_SL VSS umars_slice
xs1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 PCH_B EQ_B SEL0 SEL1 SEL2 SEL3
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SAE DL1 DLB1 Q1 SAD1 VDD_SL VSS umars_slice
xs2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 PCH_B EQ_B SEL0 SEL1 SEL2 SEL3
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SAE DL2 DLB2 Q2 SAD2 VDD_SL VSS umars_slice
xs3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 PCH_B EQ_B SEL0 SEL1 SEL2 SEL3
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SAE DL3 DLB3 Q3 SAD3 VDD_SL VSS umars_slice

xw0 DQ0 WDEN TM_Q TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 DL0 DLB0 VDD_SL VSS umars_wdrv
xw1 DQ1 WDEN TM_Q TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 DL1 DLB1 VDD_SL VSS umars_wdrv
xw2 DQ2 WDEN TM_Q TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 DL2 DLB2 VDD_SL VSS umars_wdrv
xw3 DQ3 WDEN TM_Q TW0 TW1 TW2 TW3 TW4 TW5 TW6 TW7 DL3 DLB3 VDD_SL VSS umars_wdrv

* Wires between blocks that no block holds, estimated from the floorplan (array 48 um
* wide and 64 um tall at the 3.0 x 4.0 um cell; slices below, decoder and control to
* the left). Metal at about 0.15 fF/um with its neighbours.
* The replica column stands beside the row decoder, next to umars_ctrl.
* RBL from the replica column's foot to the detector in umars_ctrl: about 20 um.
crbl RBL VSS 3f
* RWL_FAR from the top of the replica column back to umars_ctrl: about 40 um.
crwlf RWL_FAR VSS 6f
* WLEN and RWLEN from umars_ctrl to the predecoders: about 20 um each.
cwlen WLEN VSS 3f
* KILL from umars_ctrl to the high predecoder: about 20 um.
ckill KILL VSS 3f
crwlen RWLEN VSS 3f
* SA_done of each slice back to umars_ctrl: 10 to 50 um, 30 um on average.
csad0 SAD0 VSS 1.5f
csad1 SAD1 VSS 3f
csad2 SAD2 VSS 4.5f
csad3 SAD3 VSS 6f
* AR[3:0] from the input flops to the predecoders: about 30 um each.
car0 AR0 VSS 4.5f
car1 AR1 VSS 4.5f
car2 AR2 VSS 4.5f
car3 AR3 VSS 4.5f
* SEL and SEL_B from the column decode to the first slice: about 20 um each (their run
* across the four slices is in umars_slice).
csel0 SEL0 VSS 3f
csel1 SEL1 VSS 3f
csel2 SEL2 VSS 3f
csel3 SEL3 VSS 3f
cselb0 SEL_B0 VSS 3f
cselb1 SEL_B1 VSS 3f
cselb2 SEL_B2 VSS 3f
cselb3 SEL_B3 VSS 3f
* WDEN and DQ to the write drivers beside the slices: about 50 um and 20 um.
cwden WDEN VSS 7.5f
cdq0 DQ0 VSS 3f
cdq1 DQ1 VSS 3f
cdq2 DQ2 VSS 3f
cdq3 DQ3 VSS 3f
* TM_Q and TW[7:0] from the data flops to the four write drivers: about 50 um each, as
* WDEN; static on reads.
ctmq TM_Q VSS 7.5f
ctw0 TW0 VSS 7.5f
ctw1 TW1 VSS 7.5f
ctw2 TW2 VSS 7.5f
ctw3 TW3 VSS 7.5f
ctw4 TW4 VSS 7.5f
ctw5 TW5 VSS 7.5f
ctw6 TW6 VSS 7.5f
ctw7 TW7 VSS 7.5f
.ends umars_top
