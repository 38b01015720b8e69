* cml_bias driving 32 unit tails (npn13G2 Nx=2 over about 200 ohm of rppd)
xdut vb vcc 0 cml_bias
vcc vcc 0 {vdd}
vtail tail 0 {vdd - 1.6}

* bench tails, not part of the cell
xtail1 tail vb tail_e1 0 npn13G2 Nx=2
xrtail1 tail_e1 0 0 rppd w=1u l=0.5u
xtail2 tail vb tail_e2 0 npn13G2 Nx=2
xrtail2 tail_e2 0 0 rppd w=1u l=0.5u
xtail3 tail vb tail_e3 0 npn13G2 Nx=2
xrtail3 tail_e3 0 0 rppd w=1u l=0.5u
xtail4 tail vb tail_e4 0 npn13G2 Nx=2
xrtail4 tail_e4 0 0 rppd w=1u l=0.5u
xtail5 tail vb tail_e5 0 npn13G2 Nx=2
xrtail5 tail_e5 0 0 rppd w=1u l=0.5u
xtail6 tail vb tail_e6 0 npn13G2 Nx=2
xrtail6 tail_e6 0 0 rppd w=1u l=0.5u
xtail7 tail vb tail_e7 0 npn13G2 Nx=2
xrtail7 tail_e7 0 0 rppd w=1u l=0.5u
xtail8 tail vb tail_e8 0 npn13G2 Nx=2
xrtail8 tail_e8 0 0 rppd w=1u l=0.5u
xtail9 tail vb tail_e9 0 npn13G2 Nx=2
xrtail9 tail_e9 0 0 rppd w=1u l=0.5u
xtail10 tail vb tail_e10 0 npn13G2 Nx=2
xrtail10 tail_e10 0 0 rppd w=1u l=0.5u
xtail11 tail vb tail_e11 0 npn13G2 Nx=2
xrtail11 tail_e11 0 0 rppd w=1u l=0.5u
xtail12 tail vb tail_e12 0 npn13G2 Nx=2
xrtail12 tail_e12 0 0 rppd w=1u l=0.5u
xtail13 tail vb tail_e13 0 npn13G2 Nx=2
xrtail13 tail_e13 0 0 rppd w=1u l=0.5u
xtail14 tail vb tail_e14 0 npn13G2 Nx=2
xrtail14 tail_e14 0 0 rppd w=1u l=0.5u
xtail15 tail vb tail_e15 0 npn13G2 Nx=2
xrtail15 tail_e15 0 0 rppd w=1u l=0.5u
xtail16 tail vb tail_e16 0 npn13G2 Nx=2
xrtail16 tail_e16 0 0 rppd w=1u l=0.5u
xtail17 tail vb tail_e17 0 npn13G2 Nx=2
xrtail17 tail_e17 0 0 rppd w=1u l=0.5u
xtail18 tail vb tail_e18 0 npn13G2 Nx=2
xrtail18 tail_e18 0 0 rppd w=1u l=0.5u
xtail19 tail vb tail_e19 0 npn13G2 Nx=2
xrtail19 tail_e19 0 0 rppd w=1u l=0.5u
xtail20 tail vb tail_e20 0 npn13G2 Nx=2
xrtail20 tail_e20 0 0 rppd w=1u l=0.5u
xtail21 tail vb tail_e21 0 npn13G2 Nx=2
xrtail21 tail_e21 0 0 rppd w=1u l=0.5u
xtail22 tail vb tail_e22 0 npn13G2 Nx=2
xrtail22 tail_e22 0 0 rppd w=1u l=0.5u
xtail23 tail vb tail_e23 0 npn13G2 Nx=2
xrtail23 tail_e23 0 0 rppd w=1u l=0.5u
xtail24 tail vb tail_e24 0 npn13G2 Nx=2
xrtail24 tail_e24 0 0 rppd w=1u l=0.5u
xtail25 tail vb tail_e25 0 npn13G2 Nx=2
xrtail25 tail_e25 0 0 rppd w=1u l=0.5u
xtail26 tail vb tail_e26 0 npn13G2 Nx=2
xrtail26 tail_e26 0 0 rppd w=1u l=0.5u
xtail27 tail vb tail_e27 0 npn13G2 Nx=2
xrtail27 tail_e27 0 0 rppd w=1u l=0.5u
xtail28 tail vb tail_e28 0 npn13G2 Nx=2
xrtail28 tail_e28 0 0 rppd w=1u l=0.5u
xtail29 tail vb tail_e29 0 npn13G2 Nx=2
xrtail29 tail_e29 0 0 rppd w=1u l=0.5u
xtail30 tail vb tail_e30 0 npn13G2 Nx=2
xrtail30 tail_e30 0 0 rppd w=1u l=0.5u
xtail31 tail vb tail_e31 0 npn13G2 Nx=2
xrtail31 tail_e31 0 0 rppd w=1u l=0.5u
xtail32 tail vb tail_e32 0 npn13G2 Nx=2
xrtail32 tail_e32 0 0 rppd w=1u l=0.5u
