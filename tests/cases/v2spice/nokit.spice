* A made-up cell library with pin orders of its own, for the tests.
.subckt nokit__inv_1 VPWR Y VGND A
+ VNB VPB
.ends
.subckt nokit__nand2_1 Y B A VGND VNB VPB VPWR
.ends
