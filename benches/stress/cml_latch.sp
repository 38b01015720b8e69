* cml_latch tracking and holding both values of D, with CK through npn13G2
* followers and Q into the D input of a transparent cml_latch
xdut d d_n ck ck_n q q_n vb vcc 0 cml_latch
xbias vb vcc 0 cml_bias
vcc vcc 0 {vdd}

* D at L1: falls while CK is high, rises while it is low, falls again while
* it is low and rises while it is high. Edges of 20 ps are about those of a
* 150 ohm output into a fan-out of one. benches/swing.sp measures the settled
* end of each phase, so its windows move with these times.
vd d 0 pwl(0 {vdd} 0.5n {vdd} 0.52n {vdd-0.3} 1.5n {vdd-0.3} 1.52n {vdd}
+ 3.5n {vdd} 3.52n {vdd-0.3} 4.5n {vdd-0.3} 4.52n {vdd})
vdn d_n 0 pwl(0 {vdd-0.3} 0.5n {vdd-0.3} 0.52n {vdd} 1.5n {vdd} 1.52n {vdd-0.3}
+ 3.5n {vdd-0.3} 3.52n {vdd} 4.5n {vdd} 4.52n {vdd-0.3})

* CK at L2: an L1 clock through a follower, high for the first nanosecond so
* that the op is the transparent latch's single state
vckin ckin 0 pulse({vdd} {vdd-0.3} 1n 20p 20p 0.98n 2n)
vckinn ckinn 0 pulse({vdd-0.3} {vdd} 1n 20p 20p 0.98n 2n)
xqck vcc ckin ck 0 npn13G2 Nx=1
xrck ck 0 0 rppd w=1u l=9u
xqckn vcc ckinn ck_n 0 npn13G2 Nx=1
xrckn ck_n 0 0 rppd w=1u l=9u

* fan-out of one: a cml_latch held transparent, CK one follower below VCC
* and CK_N one lower still
xload q q_n lck lck_n lq lq_n vb vcc 0 cml_latch
xqlck vcc vcc lck 0 npn13G2 Nx=1
xrlck lck 0 0 rppd w=1u l=9u
xqlckn vcc lck lck_n 0 npn13G2 Nx=1
xrlckn lck_n 0 0 rppd w=1u l=9u

* With larger steps ngspice stops at a CK edge at 125 C with "Timestep too
* small", and a coarser grid also misses the off clock device's peak Vce.
.tran 1p 5n 0 1p
