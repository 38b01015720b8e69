* collector stepped from 1.0 V up to 2.0 V and back, base held at 0.8 V, so
* an op alone would give 1.0 V for the largest Vce too
xdut c b stress_tran
vc c 0 pulse(1.0 2.0 1n 0.1n 0.1n 1n 4n)
vb b 0 0.8
.tran 10p 3n
