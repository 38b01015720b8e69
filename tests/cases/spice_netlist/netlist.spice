* cml_sample, extracted by Magic
.subckt cml_sample VB VCC VEE
XQREF net_c VB net_e VEE npn13G2 Nx=2 le=0.96u
XQ2 VCC VB
+ net_e2 VEE npn13G2
+ NX=3
XQ3 VCC net_c net_e3 VEE npn13g2 nx = 1 $ spaces around the sign
X0 VCC A_N VEE rppd l=1.27u w=8u
X1 net_e 0 VEE rppd l=0.5u w=1u
Cw0 A A_N 5.2e-17
.ends cml_sample

* cml_plain, extracted by Magic
.subckt cml_plain A A_N VB VCC VEE
X0 VCC A_N VEE rppd l=1.27u w=8u
X1 VCC A VEE rppd l=1.27u w=8u
Cw0 A A_N 5.215e-17
.ends cml_plain

* cml_pair, two halves in a chain
.subckt cml_pair IN OUT VEE
XLEFT IN mid VEE cml_half
XRIGHT mid OUT VEE cml_half
.ends cml_pair

.subckt cml_half C B VEE
XQ C B e VEE npn13G2 Nx=4
R1 e VEE 100
.ends cml_half
