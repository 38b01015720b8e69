* dead cml_latch: its schematic with XQTAIL removed on purpose, and the cml_bias schematic
* both copied by hand from cells/cml_latch and cells/cml_bias, never from an extraction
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

* unit tail with its split resistor; the tail device XQTAIL is removed on purpose
XRSPLIT split tail VEE rppd w=4u l=1.5u
XRTAIL emit VEE VEE rppd w=4u l=2.82u
.ends cml_latch

.subckt cml_bias VB VCC VEE

* core mirror, 1 to 4
XMMIRROR mirror mirror VCC VCC sg13_hv_pmos w=3u l=1u ng=1
XMCOPY drive mirror VCC VCC sg13_hv_pmos w=12u l=1u ng=4

* delta-Vbe pair with collector drop diodes
XQDROPPTAT mirror mirror ptatcol VEE npn13G2 Nx=2
XQPTAT ptatcol bandgap ptatemit VEE npn13G2 Nx=2
XRDELTA ptatemit common VEE rppd w=1u l=13.5u
XQDROPUNIT drive drive unitcol VEE npn13G2 Nx=2
XQUNIT unitcol bandgap common VEE npn13G2 Nx=2
XRCOMMON common VEE VEE rppd w=0.5u l=14u

* bandgap drive and set resistor
XMFOLLOW sense drive bandgap VEE sg13_hv_nmos w=20u l=0.5u ng=2
XMSENSE sense sense VCC VCC sg13_hv_pmos w=10u l=0.5u ng=1
XRSET bandgap VEE VEE rppd w=1u l=18.45u

* start-up
XQSTART VCC mirror drive VEE npn13G2 Nx=2

* reference current source
XMOUT X sense VCC VCC sg13_hv_pmos w=80u l=0.5u ng=8

* reference device, same as a unit tail
XRSERIES X refcol VEE rppd w=4u l=4.82u
XQREF refcol VB refemit VEE npn13G2 Nx=2
XREMIT refemit VEE VEE rppd w=4u l=2.82u

* VB buffer
XQBUF bufcol X VB VEE npn13G2 Nx=2
XRCOLLECT VCC bufcol VEE rppd w=1.5u l=7.75u
XQPULL VB VB pullemit VEE npn13G2 Nx=2
XRPULL pullemit VEE VEE rppd w=2u l=4.4u

.ends cml_bias
