* stress_current: an Nx=2 npn13G2 whose collector only meets a 4 mA source
.subckt stress_current C B
XQ C B 0 0 npn13G2 Nx=2
.ends stress_current
