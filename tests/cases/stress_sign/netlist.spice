* stress_sign: XREV has its emitter 0.9 V above its base, XFWD its base 0.9 V above its emitter
.subckt stress_sign C HI
XREV C 0 HI 0 npn13G2 Nx=1
XFWD C HI 0 0 npn13G2 Nx=1
.ends stress_sign
