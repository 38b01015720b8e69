cml_bias power-up: VCC swept slowly from 0 to 3.465 V at ss and -40 C
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerMOShv.lib mos_ss
.include ../../cells/cml_bias/cml_bias.spice
.option temp=-40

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

vcc vcc 0 0
xbias vb vcc 0 cml_bias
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

.control
set num_threads=1
dc vcc 0 3.465 0.005
let ref_vce = v(xbias.refcol) - v(xbias.refemit)
let unit_vce = v(xbias.unitcol) - v(xbias.common)
meas dc ref_vce_max max ref_vce
meas dc ref_vce_at when ref_vce=ref_vce_max
meas dc unit_vce_max max unit_vce
meas dc unit_vce_at when unit_vce=unit_vce_max
.endc
.end
