* cml_load_term schematic, written by hand
* 50 ohm from each line of a pair to VCC; VB only passes through

.subckt cml_load_term A A_N VB VCC VEE
XRA VCC A VEE rppd w=8u l=1.27u
XRAN VCC A_N VEE rppd w=8u l=1.27u
.ends cml_load_term
