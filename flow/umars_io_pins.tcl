# umars_io pins: the chip's inputs on the bottom edge, the macro's lines on the top edge
set_io_pin_constraint -pin_names {CLK CS WE TM TS[0] TS[1] TS[2] A[0] A[1] A[2] A[3] A[4] A[5] D[0] D[1] D[2] D[3]} -region bottom:*
set_io_pin_constraint -pin_names {CS_Q WE_Q AR[0] AR[1] AR[2] AR[3] SEL[0] SEL[1] SEL[2] SEL[3] SEL_B[0] SEL_B[1] SEL_B[2] SEL_B[3] DQ[0] DQ[1] DQ[2] DQ[3] TM_Q TW[0] TW[1] TW[2] TW[3] TW[4] TW[5] TW[6] TW[7]} -region top:*
