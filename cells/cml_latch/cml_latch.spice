* cml_latch schematic, written by hand
* transparent while CK is high; D and Q at L1, CK at L2
.subckt cml_latch D D_N CK CK_N Q Q_N VB VCC VEE

* loads, 150 ohm
XRL VCC Q VEE rppd w=4u l=2.04u
XRLN VCC Q_N VEE rppd w=4u l=2.04u

* tracking pair
XQD Q_N D track VEE npn13G2 Nx=2
XQDN Q D_N track VEE npn13G2 Nx=2

* hold pair, cross-coupled
XQH Q_N Q hold VEE npn13G2 Nx=2
XQHN Q Q_N hold VEE npn13G2 Nx=2

* clock pair
XQCK track CK split VEE npn13G2 Nx=2
XQCKN hold CK_N split VEE npn13G2 Nx=2

* unit tail with its split resistor
XRSPLIT split tail VEE rppd w=4u l=1.5u
XQTAIL tail VB emit VEE npn13G2 Nx=2
XRTAIL emit VEE VEE rppd w=4u l=2.82u
.ends cml_latch
