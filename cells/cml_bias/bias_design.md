# cml_bias design note

cml_bias drives the VB rail of a row of up to 32 unit tails. Its reference current is a bandgap voltage divided by an rppd resistor, so the swing I x R_load of a unit tail with a 150 ohm rppd load stays near 275 mV over supply, temperature and every model corner. The reference device and its buffer follow rule 4 of the architecture.

The schematic is `cml_bias.spice` beside this note. Every figure below comes from ngspice runs with the kit's models, one thread per run. The decks are listed at the end.

## Circuit

The cell has three parts.

- A bandgap core. QPTAT and QUNIT (both npn13G2 Nx=2) share the base node `bandgap`. The mirror MMIRROR and MCOPY (1 to 4) runs QUNIT at four times the current of QPTAT, so RDELTA carries Vt ln 4 and RCOMMON carries five times that PTAT current. The voltage on `bandgap` is therefore Vbe(QUNIT) plus a PTAT term, about 1.1 V.
- A current source. The NMOS follower MFOLLOW drives `bandgap` from the high-impedance collector node `drive`, which closes the core loop. RSET turns the bandgap voltage into a set current of about 230 uA, which flows through MFOLLOW into the diode MSENSE. MOUT mirrors it eight times into node X.
- The rule-4 reference. QREF has the unit tail's own emitter resistor (rppd w=2u l=1.28u, 200 ohm). It is diode-connected through the buffer QBUF, with RSERIES between X and its collector. QBUF drives VB, with RCOLLECT in its collector and the diode-connected QPULL as its pull-down.

Because RSET and the loads are the same material, the tail current follows 1/R_rppd at the resistor corners and the swing does not. RCOMMON sets the temperature slope of the swing and RSET sets its level.

| instance | device | size | operating point | role |
|---|---|---|---|---|
| XMMIRROR | sg13_hv_pmos | w=3u l=1u ng=1 | 7 to 14 uA | core mirror diode |
| XMCOPY | sg13_hv_pmos | w=12u l=1u ng=4 | 29 to 55 uA | core mirror output, 4 times |
| XQDROPPTAT | npn13G2 | Nx=2 | | collector drop of QPTAT |
| XQPTAT | npn13G2 | Nx=2 | | low-density device of the pair |
| XRDELTA | rppd | w=1u l=13.5u | 3537 ohm | delta-Vbe resistor |
| XQDROPUNIT | npn13G2 | Nx=2 | | collector drop of QUNIT |
| XQUNIT | npn13G2 | Nx=2 | | high-density device of the pair |
| XRCOMMON | rppd | w=0.5u l=14u | 7247 ohm | PTAT resistor |
| XMFOLLOW | sg13_hv_nmos | w=20u l=0.5u ng=2 | | drives `bandgap` |
| XMSENSE | sg13_hv_pmos | w=10u l=0.5u ng=1 | 212 to 235 uA | set current diode |
| XRSET | rppd | w=1u l=18.45u | 4809 ohm | sets the reference current |
| XQSTART | npn13G2 | Nx=2 | | start-up follower |
| XMOUT | sg13_hv_pmos | w=80u l=0.5u ng=8 | 1.65 to 1.89 mA | reference current, 8 times MSENSE |
| XRSERIES | rppd | w=2u l=2.28u | 330 ohm | rule-4 series resistor |
| XQREF | npn13G2 | Nx=2 | | reference device |
| XREMIT | rppd | w=2u l=1.28u | 200 ohm | emitter resistor, same as a unit tail |
| XQBUF | npn13G2 | Nx=2 | | VB follower |
| XRCOLLECT | rppd | w=1u l=5.3u | 1431 ohm | buffer collector resistor |
| XQPULL | npn13G2 | Nx=2 | | buffer pull-down, about 0.7 mA |
| XRPULL | rppd | w=2u l=4.4u | 603 ohm | pull-down emitter resistor |

That is 8 npn13G2 (all Nx=2), 5 HV MOS and 7 rppd resistors, with no bends. The PMOS devices use two finger sizes (3u/1u and 10u/0.5u). The currents are ranges over every corner and combination. The resistor values are at res_typ and 25 C, and res_wcs makes them about 10 % higher.

## How it works

Take tt at 25 C as an example (`final/op_tt.sp`). QPTAT carries 10.4 uA and QUNIT 41.5 uA, so RCOMMON sees about 52 uA. The bandgap node sits at 1.124 V and RSET passes 234 uA, which MOUT scales to 1.85 mA. QREF takes that current and sets VB to 1.244 V, and every unit tail on VB copies it. A unit tail then carries 1.847 mA and drops 276 mV on its 150 ohm load.

The two diode-connected drop devices are there for breakdown and to rule out a saturated state. QDROPPTAT holds the QPTAT collector one Vbe below the mirror node, which keeps its Vce under 1.3 V at 3.465 V. The node `drive` sits one MFOLLOW Vgs (1.16 V at tt and 25 C) above `bandgap`, and QDROPUNIT takes one Vbe back off, so QUNIT's Vce stays near one Vgs and its collector can never fall below its base. An earlier version drove `bandgap` with a PMOS from VCC instead. It had a second stable state with both core devices saturated and `bandgap` at 1.995 V (loop scan in `comp/v1_latch_scan.sp`), and the follower removes it.

QSTART is an emitter follower from the mirror node into `drive`. With no current flowing, the mirror node floats near VCC and QSTART lifts `drive` until the core conducts. In operation its Vbe is between -0.47 V and +0.13 V, and its current stays under 1 pA. A loop scan that forces `drive` from 0 V to VCC finds one stable point and no other crossing at every corner and combination, so the zero-current state does not exist. An NMOS start-up in the same place switched off too early and took 1031 ns to settle at ss, 3.135 V and -40 C (`comp/v8_ramp_ss_3.135_-40.sp`), against 213 ns for QSTART.

QPULL is a diode-connected copy of QREF with a larger emitter resistor. It draws a nearly constant 0.60 to 0.70 mA, so the buffer current (0.61 to 0.91 mA) moves only with the base current of the row. RCOLLECT sits between two limits. It must drop enough to hold QBUF below 1.3 V Vce at 3.465 V and 125 C with one tail, and little enough to keep Vbc below 0.3 V at 3.135 V and 125 C with 32 tails.

## Bench

The row bench (`bench/row.inc`) puts each of the 32 unit tails (npn13G2 Nx=2 and rppd w=2u l=1.28u) under a 3-level stack, as in a cell. The tail collector goes through a 100 ohm split resistor to a clock device driven at L2 by its own npn13G2 follower, then to an upper device with its base at VCC, then to a 150 ohm rppd load (w=2u l=0.89u). This keeps the tail Vce between 0.77 V and 1.34 V, as the architecture's stack budget gives. The swing is the drop on the load of tail 1.

We did not hang the load straight on the tail collector. That puts the tail at a Vce of 2.2 to 2.6 V, where the model's avalanche reverses the base current (+11.7 uA at 2.21 V and +50 uA at 2.61 V, against -2.8 uA at 0.63 V, at 25 C and VB = 1.25 V, `char/tailvce.sp`). Thirty-two tails would then push current into VB.

## Results

The supply is the current cml_bias itself draws from VCC. The tables hold the tt and ss model sets at their nominal points and at the four VCC and temperature combinations.

| models | VCC | T | tail current | swing | VB | cml_bias supply |
|---|---|---|---|---|---|---|
| tt | 3.300 V | 25 C | 1.847 mA | 276.4 mV | 1.2439 V | 2.91 mA |
| tt | 3.135 V | -40 C | 1.792 mA | 270.4 mV | 1.2835 V | 2.79 mA |
| tt | 3.135 V | 125 C | 1.848 mA | 274.1 mV | 1.1625 V | 3.00 mA |
| tt | 3.465 V | -40 C | 1.841 mA | 277.8 mV | 1.2918 V | 2.85 mA |
| tt | 3.465 V | 125 C | 1.901 mA | 281.9 mV | 1.1719 V | 3.06 mA |
| ss | 3.135 V | 125 C | 1.683 mA | 268.2 mV | 1.1701 V | 2.85 mA |
| ss | 3.135 V | -40 C | 1.634 mA | 264.9 mV | 1.2877 V | 2.58 mA |
| ss | 3.465 V | -40 C | 1.678 mA | 272.0 mV | 1.2963 V | 2.63 mA |
| ss | 3.465 V | 125 C | 1.732 mA | 275.9 mV | 1.1800 V | 2.91 mA |

The swing stays between 264.9 and 281.9 mV with 32 tails (282.1 mV with one tail), inside 255 to 295 mV. The tail current is lower at ss because res_wcs makes every rppd about 10 % larger, and the swing is what the bias holds.

The swing also depends on how the loads are drawn, because the rppd head resistance has its own temperature coefficient. With a 150 ohm load of w=4u l=2.04u instead, the same cell gives 265.0 to 285.1 mV (`final/wideload_tt_row32.sp`, `final/wideload_ss_row32.sp`).

### Load regulation

| models | VCC | T | VB, 32 tails | VB, 1 tail | tail current, 32 tails | tail current, 1 tail |
|---|---|---|---|---|---|---|
| tt | 3.300 V | 25 C | 1.2439 V | 1.2441 V | 1.8475 mA | 1.8482 mA |
| tt | 3.135 V | -40 C | 1.2835 V | 1.2836 V | 1.7921 mA | 1.7925 mA |
| tt | 3.135 V | 125 C | 1.1625 V | 1.1630 V | 1.8481 mA | 1.8501 mA |
| tt | 3.465 V | -40 C | 1.2918 V | 1.2919 V | 1.8407 mA | 1.8410 mA |
| tt | 3.465 V | 125 C | 1.1719 V | 1.1722 V | 1.9006 mA | 1.9022 mA |
| ss | 3.135 V | 125 C | 1.1701 V | 1.1710 V | 1.6828 mA | 1.6864 mA |
| ss | 3.135 V | -40 C | 1.2877 V | 1.2879 V | 1.6342 mA | 1.6349 mA |
| ss | 3.465 V | -40 C | 1.2963 V | 1.2964 V | 1.6782 mA | 1.6787 mA |
| ss | 3.465 V | 125 C | 1.1800 V | 1.1807 V | 1.7315 mA | 1.7344 mA |

VB moves by at most 0.9 mV between 1 and 32 tails, because the loop through QREF sets VB and the buffer only supplies base current.

### Device limits

Each column is the worst case over both model sets, all five conditions of each, and both loads (1 and 32 tails). The limits are Vce 1.4 V (1.30 V aimed at 3.465 V and 125 C), Vcb 3.8 V, reverse Vbe 1.0 V and Ic/Nx 3.5 mA, with Vce at least 0.5 V and Vbc at most 0.3 V for headroom. We held the headroom limits at every condition, not only at the two extremes.

| device | Vce max | Vce at 3.465 V, 125 C | Vcb max | reverse Vbe max | Ic/Nx max | Vce min | Vbc max |
|---|---|---|---|---|---|---|---|
| QBUF | 1.258 V (tt, 3.465 V, 125 C, 1 tail) | 1.258 V | 0.52 V | none | 0.456 mA | 0.554 V (ss, 3.135 V, 125 C, 32 tails) | +0.214 V (ss, 3.135 V, 125 C, 32 tails) |
| QDROPPTAT | 0.790 V (ss, 3.465 V, -40 C) | 0.599 V | 0.00 V | none | 0.007 mA | 0.591 V (tt, 3.135 V, 125 C) | 0.000 V |
| QDROPUNIT | 0.818 V (ss, 3.465 V, -40 C) | 0.649 V | 0.00 V | none | 0.028 mA | 0.641 V (tt, 3.135 V, 125 C) | 0.000 V |
| QPTAT | 1.282 V (tt, 3.465 V, -40 C) | 1.140 V | 0.55 V | none | 0.007 mA | 0.778 V (ss, 3.135 V, 125 C) | -0.117 V (ss, 3.135 V, -40 C) |
| QPULL | 0.891 V (ss, 3.465 V, -40 C) | 0.751 V | 0.00 V | none | 0.351 mA | 0.741 V (tt, 3.135 V, 125 C) | 0.000 V |
| QREF | 1.233 V (ss, 3.135 V, -40 C) | 0.949 V | 0.30 V | none | 0.942 mA | 0.907 V (tt, 3.465 V, 125 C, 1 tail) | -0.114 V (tt, 3.465 V, 125 C, 1 tail) |
| QSTART | 1.207 V (tt, 3.465 V, -40 C) | 1.141 V | 1.21 V | 0.47 V | below 1 pA | 0.737 V (ss, 3.135 V, 125 C) | -1.075 V (tt, 3.135 V, -40 C) |
| QUNIT | 1.245 V (ss, 3.135 V, 125 C) | 1.232 V | 0.60 V | none | 0.028 mA | 1.151 V (tt, 3.465 V, -40 C) | -0.337 V (tt, 3.465 V, -40 C) |

The HV MOS devices stay in saturation at every point. The least amount by which |Vds| exceeds |Vdsat| is 0.11 V on MFOLLOW and 0.32 V on MCOPY (both at ss, 3.135 V and 125 C), and 0.45 V on MOUT (ss, 3.135 V and -40 C).

### Start-up

VCC ramps from 0 V in 100 ns with 32 tails on VB. At 1.5 us a 200 uA step is drawn from VB.

| models | VCC | T | tail current within 1 % | VB peak / final | tail current peak / final | VB after the step |
|---|---|---|---|---|---|---|
| tt | 3.3 V | 25 C | 114 ns | 1.2439 / 1.2439 V | 1.847 / 1.847 mA | 1.2435 V |
| tt | 3.135 V | -40 C | 144 ns | 1.2835 / 1.2835 V | 1.792 / 1.792 mA | 1.2831 V |
| tt | 3.465 V | 125 C | 95 ns | 1.1845 / 1.1719 V | 1.945 / 1.901 mA | 1.1715 V |
| ss | 3.135 V | 125 C | 111 ns | 1.1701 / 1.1701 V | 1.683 / 1.683 mA | 1.1693 V |
| ss | 3.135 V | -40 C | 213 ns | 1.2878 / 1.2877 V | 1.634 / 1.634 mA | 1.2873 V |
| ss | 3.465 V | 125 C | 98 ns | 1.1866 / 1.1800 V | 1.749 / 1.732 mA | 1.1794 V |

Every run settles to its DC point. After the step, VB undershoots its new value by at most 0.5 mV.

Note that Vce goes past 1.4 V for a short time during power-up. Two devices are involved.

- QREF reaches 1.63 V (tt) and 1.64 V (ss) at -40 C in a slow DC sweep of VCC, at a VCC of about 1.7 V (`final/sweep_tt_-40.sp`, `final/sweep_ss_-40.sp`). Rule 4's RSERIES drops only a fraction of its 0.6 V while the reference current is still small. In the 100 ns ramp at ss, 3.135 V and -40 C it stays above 1.4 V from 60 to 169 ns, carrying up to 1.09 mA (`final/overstress_ss_cold.sp`).
- QPTAT reaches 1.80 V in the same ramp, but at 2.6 uA or less, while the core lags the supply. In the slow sweeps it stays at or below 1.28 V.

QUNIT reaches 1.41 V at a VCC of 2.37 V in the slow sweep at ss and -40 C. At VCC of 3.135 V and above, every device is inside the limits.

## The plan circuit

The plan's circuit (`plan/plan_bias.spice`) feeds X from VCC through a reference resistor (rppd w=2u l=4.4u) sized for 2 mA at tt. It has the same QREF and emitter resistor, a series resistor of w=2u l=2.04u, an npn13G2 follower with a collector resistor (w=1u l=8.8u) as the buffer, and a resistor (w=1u l=15.2u) as its pull-down. On the same bench with 32 tails it gives the following.

| models | VCC | T | tail current | swing | VB | supply |
|---|---|---|---|---|---|---|
| tt | 3.300 V | 25 C | 1.995 mA | 298.4 mV | 1.2780 V | 2.43 mA |
| tt | 3.135 V | -40 C | 1.669 mA | 251.9 mV | 1.2551 V | 2.05 mA |
| tt | 3.135 V | 125 C | 1.987 mA | 294.7 mV | 1.1954 V | 2.46 mA |
| tt | 3.465 V | -40 C | 2.074 mA | 313.0 mV | 1.3452 V | 2.48 mA |
| tt | 3.465 V | 125 C | 2.385 mA | 353.5 mV | 1.2850 V | 2.92 mA |
| ss | 3.135 V | 125 C | 1.782 mA | 283.9 mV | 1.1957 V | 2.33 mA |
| ss | 3.135 V | -40 C | 1.512 mA | 245.1 mV | 1.2569 V | 1.89 mA |
| ss | 3.465 V | -40 C | 1.880 mA | 304.7 mV | 1.3470 V | 2.29 mA |
| ss | 3.465 V | 125 C | 2.140 mA | 340.9 mV | 1.2849 V | 2.78 mA |

The swing runs from 245.1 to 353.5 mV (357.7 mV with one tail), below 250 mV when cold at low supply and well above 300 mV when hot at high supply. The current follows (VCC - 2 Vbe)/R, so it moves with both supply and temperature.

## Open points

- The tail current at ss is 1.63 to 1.73 mA, under the 1.8 mA aimed for, because the bias holds the swing at res_wcs.
- The power-up excursions of QREF and QPTAT above 1.4 V (see Start-up) are not covered by any rule yet.
- MFOLLOW keeps only 0.11 V of saturation margin at ss, 3.135 V and 125 C.
- Mismatch, the drop along an extracted VB rail and the layout parasitics are not simulated here.

## Decks

All decks are in `/tmp/bias_design`. They read the schematic from this folder and the kit's models through `.lib`.

| deck | gives |
|---|---|
| `final/dc_tt_row32.sp`, `final/dc_ss_row32.sp` | DC results and device limits with 32 tails |
| `final/dc_tt_row1.sp`, `final/dc_ss_row1.sp` | the same with one tail |
| `final/ramp_*.sp` | start-up and the VB step |
| `final/scan_*.sp` | loop scans of `drive` at each corner and combination |
| `final/sweep_*.sp` | slow VCC sweeps for the power-up excursions |
| `final/overstress_ss_cold.sp` | Vce and Ic of QREF and QPTAT during the ramp |
| `final/wideload_*.sp` | swing with a w=4u l=2.04u load |
| `final/op_tt.sp` | internal operating point at tt |
| `final/rvalues_res_typ.sp`, `final/rvalues_res_wcs.sp` | resistor values |
| `plan/plan_tt_row32.sp`, `plan/plan_ss_row32.sp`, `plan/plan_*_row1.sp` | the plan circuit |
| `comp/v1_latch_scan.sp` | the saturated second state of the earlier core |
| `comp/v8_ramp_ss_3.135_-40.sp` | the slow start with an NMOS start-up |
| `char/tailvce.sp` | tail current and base current against Vce |
| `bench/row.inc` | the row of 32 unit tails in their stacks |
