* a cml_latch stand-in and no cml_bias
.subckt cml_latch D D_N CK CK_N Q Q_N VB VCC VEE
R1 D Q 1k
R2 D_N Q_N 1k
.ends cml_latch
