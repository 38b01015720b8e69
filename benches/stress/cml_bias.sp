* cml_bias driving VB of 32 unit tails, each under a 3-level stack as in
* benches/bias.sp; the stacks are bench devices, not counted
xdut vb vcc 0 cml_bias
vcc vcc 0 {vdd}

.subckt unit_stack vb vcc vee
xrload vcc out vee rppd w=4u l=2.04u
xqupper out vcc mid vee npn13G2 Nx=2
xqfollow vcc vcc l2 vee npn13G2 Nx=2
xrfollow l2 vee vee rppd w=1u l=9u
xqclock mid l2 split vee npn13G2 Nx=2
xrsplit split tc vee rppd w=2u l=0.5u
xqtail tc vb te vee npn13G2 Nx=2
xrtail te vee vee rppd w=4u l=2.82u
.ends unit_stack

xs1 vb vcc 0 unit_stack
xs2 vb vcc 0 unit_stack
xs3 vb vcc 0 unit_stack
xs4 vb vcc 0 unit_stack
xs5 vb vcc 0 unit_stack
xs6 vb vcc 0 unit_stack
xs7 vb vcc 0 unit_stack
xs8 vb vcc 0 unit_stack
xs9 vb vcc 0 unit_stack
xs10 vb vcc 0 unit_stack
xs11 vb vcc 0 unit_stack
xs12 vb vcc 0 unit_stack
xs13 vb vcc 0 unit_stack
xs14 vb vcc 0 unit_stack
xs15 vb vcc 0 unit_stack
xs16 vb vcc 0 unit_stack
xs17 vb vcc 0 unit_stack
xs18 vb vcc 0 unit_stack
xs19 vb vcc 0 unit_stack
xs20 vb vcc 0 unit_stack
xs21 vb vcc 0 unit_stack
xs22 vb vcc 0 unit_stack
xs23 vb vcc 0 unit_stack
xs24 vb vcc 0 unit_stack
xs25 vb vcc 0 unit_stack
xs26 vb vcc 0 unit_stack
xs27 vb vcc 0 unit_stack
xs28 vb vcc 0 unit_stack
xs29 vb vcc 0 unit_stack
xs30 vb vcc 0 unit_stack
xs31 vb vcc 0 unit_stack
xs32 vb vcc 0 unit_stack
