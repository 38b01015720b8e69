* a cml_latch stand-in that lacks VB
.subckt cml_latch D D_N CK CK_N Q Q_N VCC VEE
R1 D Q 1k
R2 D_N Q_N 1k
.ends cml_latch
.subckt cml_bias VB VCC VEE
R1 VB VEE 1k
.ends cml_bias
