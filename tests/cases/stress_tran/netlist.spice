* stress_tran: one npn13G2 whose collector and base the fixture drives
.subckt stress_tran C B
XQ C B 0 0 npn13G2 Nx=1
.ends stress_tran
