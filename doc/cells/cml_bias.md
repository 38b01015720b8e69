# cml_bias

cml_bias drives the VB rail of a row of up to 32 unit tails. A unit tail is an npn13G2 of Nx = 2 with its base on VB and an rppd emitter resistor of w = 4 um and l = 2.82 um (200 ohm) to VEE. The cell sets VB so that each unit tail carries a current set by a bandgap voltage over an rppd resistor. Because the gates' loads are rppd too, the swing I x R_load stays flat over supply, temperature and the resistor corner, and it stays inside the window that the logic needs: at least 0.25 V, and at most the 0.3 V that keeps every switching device's Vbc at or below 0.3 V.

## Pins

| pin | direction | layer | description |
|---|---|---|---|
| VB | output | Metal3 rail, track 6 (y = 2.52 um), the full cell width | tail bias of the row, 29.68 fF at tt and 33.1 fF at ss with the cell unpowered |
| VCC | inout, power | Metal1 rail, top edge | supply, 3.3 V (3.135 to 3.465 V), rising slowly, see Open points |
| VEE | inout, ground | Metal1 rail, bottom edge | ground and substrate |

One cml_bias drives each VB net, best from the middle of its row, and VB reaches the tails by abutment. A net must never hold two, because their buffers fight (`doc/block.md`). VB is an output here and an input of every other cell, so each VB net has exactly one driver.

The capacitance that the Liberty gives VB is taken with the cell unpowered, VCC, VEE and VB all at 0 V, so the buffer is off, as a three-state pin's capacitance is taken with its driver off. With the supplies on, VB looks into QBUF's emitter, which is 5.1 + j12.3 ohm at 1 GHz (tt), an inductive impedance with no capacitance to give. The figures come from `make liberty` of commit ab14762 (`tcl/ufrez/characterise.tcl`, an AC run at 1 GHz on the extracted netlist), and the impedance from an ngspice AC run made directly on the same netlist, outside make.

By hand, the unpowered figure is the wiring on VB in the extracted netlist, 10.86 fF, plus the zero-bias junctions of the three devices on VB, each an npn13G2 of Nx = 2 (`sg13g2_hbt_mod.lib`, overlaps included):

| device | junctions on VB | capacitance |
|---|---|---|
| QBUF | base-emitter | 4.69 fF |
| QREF | base-emitter, base-collector | 4.69 + 3.73 fF |
| QPULL | base-emitter, collector-substrate | 4.69 + 2.62 fF |

That is 31.3 fF in all, 5 % above the 29.68 fF of the run at tt. The hand sum takes every junction to ground, where QBUF's base and QREF's collector reach VEE only through further junctions of the unpowered cell.

## How it works

The cell has three parts.

- A bandgap core. QPTAT and QUNIT share the base node `bandgap`. The mirror MMIRROR and MCOPY runs QUNIT at four times the current of QPTAT, so RDELTA carries Vt ln 4 and RCOMMON carries a PTAT current. The node `bandgap` therefore sits at Vbe(QUNIT) plus a PTAT term, a bandgap-like voltage. The diode-connected QDROPPTAT and QDROPUNIT hold the core collectors one Vbe down, which keeps their Vce under 1.3 V and leaves the core no saturated second state.
- A current source. The HV NMOS follower MFOLLOW drives `bandgap` from the collector node `drive`, which closes the core loop. RSET turns the bandgap voltage into a set current, which flows through MFOLLOW into the diode MSENSE, and MOUT mirrors it eight times into node X. QSTART lifts `drive` from the mirror node while no current flows, and carries only a few pA once the core runs.
- The reference of stack rule 4. QREF has the unit tail's own emitter resistor and is diode-connected through the buffer QBUF. RSERIES, between X and QREF's collector, takes the follower drop that would otherwise put QREF over BVCEO. QBUF drives VB with RCOLLECT in its collector (rule 3), and the diode-connected QPULL draws a nearly constant current of up to 0.7 mA as its pull-down.

| instance | device | size | role |
|---|---|---|---|
| XMMIRROR | sg13_hv_pmos | w = 3 um, l = 1 um | core mirror diode |
| XMCOPY | sg13_hv_pmos | w = 12 um, l = 1 um, 4 fingers | core mirror output, 4 times |
| XQDROPPTAT, XQDROPUNIT | npn13G2 | Nx = 2 | collector drops of the core pair |
| XQPTAT, XQUNIT | npn13G2 | Nx = 2 | delta-Vbe pair |
| XRDELTA | rppd | w = 1 um, l = 13.5 um | delta-Vbe resistor |
| XRCOMMON | rppd | w = 0.5 um, l = 14 um | PTAT resistor |
| XMFOLLOW | sg13_hv_nmos | w = 20 um, l = 0.5 um, 2 fingers | drives `bandgap` |
| XRSET | rppd | w = 1 um, l = 18.45 um | sets the reference current |
| XMSENSE | sg13_hv_pmos | w = 10 um, l = 0.5 um | set-current diode |
| XQSTART | npn13G2 | Nx = 2 | start-up |
| XMOUT | sg13_hv_pmos | w = 80 um, l = 0.5 um, 8 fingers | reference current, 8 times MSENSE |
| XRSERIES | rppd | w = 4 um, l = 4.82 um | rule-4 series resistor, 330 ohm |
| XQREF | npn13G2 | Nx = 2 | reference device |
| XREMIT | rppd | w = 4 um, l = 2.82 um | emitter resistor, the same as a unit tail's |
| XQBUF | npn13G2 | Nx = 2 | VB follower |
| XRCOLLECT | rppd | w = 1.5 um, l = 7.75 um | buffer collector resistor |
| XQPULL | npn13G2 | Nx = 2 | buffer pull-down |
| XRPULL | rppd | w = 2 um, l = 4.4 um | pull-down emitter resistor |

The resistors that carry the reference current are 4 um wide so that each head has enough contacts for it (0.3 mA a contact, SG13G2 Process Specification, table of maximum current densities). The unit tail of every logic cell uses the same 4 um emitter resistor for the same reason, and so that QREF matches it.

## Layout

![Layout of cml_bias](../pictures/cml_bias.png)

The whole cell with every drawn layer in the kit's colours, VCC at the top and VEE at the bottom, drawn by `make pictures` from commit ab14762.

| item | value |
|---|---|
| size | 83.04 x 30.24 um (173 sites), 2511.1 um2 |
| floorplan | the long core resistors in columns at the left, the eight npn13G2 devices in one row over VB, the reference resistors at the right, the HV MOS devices under the VCC rail |
| wiring | Metal2 risers and Metal3 trunks, none in the rail bands; Metal4 and Metal5 are free |
| area against the kit | not compared: the plan names no kit cell for a bias generator |

The npn13G2 PCell covers its emitters with a Metal2 strap of its own, so collector risers leave each device upwards, base risers downwards, and vertical wires pass the device row only in the gaps between devices. The supply risers stop in a via1 just outside the rail bands (y = 28.6 um under VCC, 1.64 um over VEE) and reach their rail on Metal1, so a grid's via stack can land anywhere on the rails.

Point currents on the rails, at the largest supply current (tt, 125 C, 3.465 V):

| rail | x (um) | current | from |
|---|---|---|---|
| VCC | 68.8 to 74.0, four risers | 1.9 mA | MOUT |
| VCC | 60.0 to 61.5 | 0.9 mA at most | RCOLLECT, the buffer's current |
| VCC | 64.7 | 0.24 mA | MSENSE |
| VCC | 12.5 to 19.9 | 0.07 mA | the core mirror |
| VEE | 78.5 to 82.5 | 1.9 mA | REMIT |
| VEE | 58.7 | 0.7 mA | RPULL |
| VEE | 0.8 to 3.3 | 0.3 mA | RSET and RCOMMON |

The two 1.9 mA points are near the right edge, so the block's grid should drop a via stack on each rail within a few um of x = 70 to 82 um of the cell.

## Measured

All figures come from signoff's runs on the extracted netlist, with 32 unit tails on VB, each under a 3-level stack as in a cell (benches/bias.sp, benches/stress/cml_bias.sp): `signoff sim signoff/ufrez.toml bias`, `stress` and `headroom`, at commit "Loads of the benches at the width their current needs". The swing is the drop on a 150 ohm rppd load of tail 1, drawn 4 um wide (l = 2.04 um) as a load carrying 2 mA must be for its contacts. The supply is the current cml_bias itself draws.

| corner | VCC | T | VB | unit tail | swing | supply |
|---|---|---|---|---|---|---|
| tt | 3.3 V | 25 C | 1.2435 V | 1.848 mA | 275.7 mV | 2.91 mA |
| tt | 3.135 V | -40 C | 1.2809 V | 1.792 mA | 267.6 mV | 2.79 mA |
| tt | 3.135 V | 125 C | 1.1658 V | 1.848 mA | 277.1 mV | 3.01 mA |
| tt | 3.465 V | -40 C | 1.2892 V | 1.841 mA | 274.9 mV | 2.84 mA |
| tt | 3.465 V | 125 C | 1.1753 V | 1.900 mA | 285.0 mV | 3.07 mA |
| ss | 3.135 V | 125 C | 1.1760 V | 1.682 mA | 273.8 mV | 2.85 mA |
| ss | 3.135 V | -40 C | 1.2882 V | 1.634 mA | 265.1 mV | 2.58 mA |
| ss | 3.465 V | -40 C | 1.2968 V | 1.678 mA | 272.2 mV | 2.63 mA |
| ss | 3.465 V | 125 C | 1.1861 V | 1.731 mA | 281.7 mV | 2.92 mA |

Over the 18 points of the run (tt and ss, each at 3.135, 3.3 and 3.465 V and at -40, 25 and 125 C) the swing stays between 265.1 and 285.0 mV. The tail current is lower at ss because res_wcs makes every rppd about 8 % larger (the term bench of cml_load_term), and the swing is what the bias holds.

### Stack and headroom

Each entry is the worst over both corners, each at 3.135 and 3.465 V and -40 and 125 C, with the point that gave it. The limits are Vce 1.4 V, Vcb 3.8 V, reverse Vbe 1.0 V, Ic/Nx 3.5 mA, and for headroom Vce at least 0.5 V and Vbc at most 0.3 V.

| device | Vce, largest | Vcb, largest | reverse Vbe, largest | Ic/Nx, largest | Vce, least | Vbc, largest |
|---|---|---|---|---|---|---|
| QREF | 1.232 V (ss, -40 C, 3.135 V) | 0.303 V | forward | 0.942 mA (tt, 125 C, 3.465 V) | 0.914 V | -0.121 V |
| QBUF | 1.184 V (tt, -40 C, 3.465 V) | 0.307 V | forward | 0.460 mA | 0.584 V (ss, 125 C, 3.135 V) | 0.184 V (ss, 125 C, 3.135 V) |
| QPULL | 0.891 V | 0 V | forward | 0.353 mA | 0.741 V | 0 V |
| QPTAT | 1.282 V (tt, -40 C, 3.465 V) | 0.548 V | forward | 0.007 mA | 0.778 V | -0.117 V |
| QUNIT | 1.245 V (ss, 125 C, 3.135 V) | 0.597 V | forward | 0.028 mA | 1.151 V | -0.337 V |
| QDROPPTAT | 0.790 V | 0 V | forward | 0.007 mA | 0.591 V | 0 V |
| QDROPUNIT | 0.818 V | 0 V | forward | 0.028 mA | 0.641 V | 0 V |
| QSTART | 1.207 V | 1.207 V | 0.467 V (ss, 125 C, 3.135 V) | below 1 nA | 0.737 V | -1.075 V |

The largest Vce in the cell is 1.282 V, on QPTAT, and the least headroom is QBUF's 0.584 V of Vce at ss, 3.135 V and 125 C.

### Spread along a row

In the block each row holds one cml_bias with 16 cml_latch cells on either side, so VB runs from QBUF's emitter (x = 64.55 um in the cell, 18.49 um from its left side when the cell is turned end for end) along the Metal3 rail to 32 unit tails. The `biasrow` bench (`tcl/ufrez/biasrow.tcl`) takes each VB net's cells with their places and orientations from the routed DEF and simulates each net's row on the RC extractions of cml_bias and cml_latch, which `make` writes to `build/extracted/rc` with `signoff extract -D extraction=rc`. Extraction keeps VB as one port of each cell, so the bench joins the taps with the rail's own resistance, worked out from the technology LEF's Metal3 sheet resistance (0.103 ohm/sq at 300 K, as in cml_fill's `rails` bench) over the 0.42 um rail. The rail's resistors carry Metal3's TC1 of 3500 ppm/K about 300 K (SG13G2 Process Specification, section 2.13), so ngspice takes them to the corner's temperature. That is 0.1170 ohm a site at tt (25 C) and 0.1582 ohm a site at ss (125 C). Every run reads one site of rail back and fails if it is more than 0.1 % from that figure at the corner's temperature, so a deck that ran at another temperature cannot pass. Each latch's VEE is set to the drop between it and the row's cml_bias that the block's power-grid analysis reports, and its CK pair comes through npn13G2 followers. Each run powers the row up with a supply ramp and reads it once it has settled, because a plain op of the whole row does not always converge. The power-up needs steps of a few ns, since with 60 ns steps the start-up missed and the bias stayed dead, so the bench bounds the step and fails a row whose tails carry no current.

In the routed block (`doc/block.md`), with each tail's VEE from the block's power-grid analysis, the bench gives:

| corner | spread | smallest and largest tail | VB drop to the far tail | base current of a tail | spread with VEE ideal |
|---|---|---|---|---|---|
| tt, 3.3 V, 25 C | 0.84 % | 1.8367 and 1.8522 mA | 3.11 mV | 2.86 uA | 0.60 % |
| ss, 3.135 V, 125 C | 2.18 % | 1.6400 and 1.6766 mA | 11.35 mV | 7.74 uA | 2.11 % |

These come from the `biasrow` bench in `signoff run signoff/ufrez.toml --only spec` on commit e1ab397, with `build/block/ufrez_block.def` and `build/block/vee_drops.txt` from `make block` (each tail's VEE at most 1.84 mV above its bias cell's). The worst row is row 1 (vb1) with the block's VEE and row 0 (vb0) with every VEE ideal. In row 0, bias0 sits at the start of its four slots. QBUF is near the cell's right edge, so the left half of that row is the far one. Its first rail piece, 82.4 um from the tap to the nearest tail, is 27.15 ohm at ss and carries 16 base currents, and the 15 pieces of one cell pitch beyond it (9.01 ohm each) carry 15 down to 1. By hand that is 1516 ohm times the far half's mean base current, about 7.8 uA, or 11.8 mV. The bench gives 11.72 mV for that row with every VEE ideal and 11.67 mV with the block's VEE. Row 1's bias is turned end for end and set 55 sites in, which puts its tap 62.7 and 74.1 um from the first tails on either side. `tests/biasrow.test` holds the hand calculation to 3 % on the committed schematics at tt, and one site of rail in the deck at 125 C to 0.1 % of 0.103 x 0.48 / 0.42 x (1 + 0.0035 x 98.15) = 0.15815 ohm.

A row whose cml_bias sits at its end is far worse, and a placer left to itself can put it there (`doc/block.md`). The test `end-fed` of `tests/biasrow.test` runs row 0 of `tests/cases/biasrow/block.def` with its bias moved to the row's left end, where QBUF's tap lies 28.0 um from the first tail, on the schematics at ss. It spreads 7.34 % with every VEE ideal, against 2.37 % for the same row fed from its middle (`tclsh tests/biasrow.test`, commit e1ab397). The far tail sits 34.7 mV below the tap, and by hand the rail carries 32 base currents on its first piece and 31 down to 1 on the 31 pitches of 9.01 ohm after it, 35.2 mV at the row's mean base current of 7.39 uA. That is about 0.21 % a millivolt of VB drop.

At ss the rail alone takes 2.11 of the 3 % that the row `bias_spread` allows, and a millivolt of VEE between a tail and its cml_bias moves that tail by about 0.22 %, so the block's grid has about 4 mV left for VEE differences along a row.

## Open points

- During a slow power-up at ss and -40 C, QREF's Vce passes 1.4 V (1.64 V at VCC = 1.74 V) and QUNIT's reaches 1.41 V at VCC = 2.37 V, because RSERIES drops little while the reference current is still small (`benches/review/bias_powerup.sp`, run directly by ngspice in batch mode, outside make). Inside the supply range every device holds its limits, provided the supply rises slowly enough for the bandgap core to start before VCC reaches 3.135 V.
- A supply that reaches its range within a few nanoseconds outruns the core's start-up. VB is then still low while VCC is already in range, so QBUF and QPTAT see a Vce over 1.4 V until the core starts. The power-up deck above sweeps VCC as a DC source and cannot show this. Both cases stand in `signoff/pending` under one row.
- Mismatch is not simulated.
- Peaking inductors and the regulated cascode of the RZ summer in "A 100-GS/s Four-to-One Analog Time Interleaver in 55-nm SiGe BiCMOS" (section III.B) are left out, as in every Ufrez cell.
