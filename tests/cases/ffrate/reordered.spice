* stand-ins with the bench's ports in another order, as an extractor may write them
.subckt CML_LATCH VEE VCC VB Q_N Q CK_N CK D_N D
R1 D Q 1k
R2 D_N Q_N 1k
R3 CK CK_N 1k
R4 VB VEE 1k
R5 VCC VEE 1k
.ends CML_LATCH
.subckt cml_bias VEE VB VCC
R1 VB VEE 1k
R2 VCC VEE 1k
.ends cml_bias
