# cml_latch

cml_latch is a differential D latch in current-mode logic. While CK is high it is transparent and Q follows D; when CK falls it holds the value D had at the falling edge. D, D_N, Q and Q_N are at the L1 level (high at VCC, low one swing below), and CK and CK_N are at L2, one emitter follower lower. It is the first sequential cell of the library and the fan-out-of-one load that every Ufrez bench puts on a logic output.

## Pins

| pin | direction | level | layer, track | description |
|---|---|---|---|---|
| D, D_N | input | L1 | Metal2, x = 4.08 and 21.84 um | data pair |
| CK, CK_N | input | L2 | Metal2, x = 12.24 and 11.28 um | clock pair, transparent while CK is high |
| Q, Q_N | output | L1 | Metal2, x = 25.68 and 1.68 um | output pair, 150 ohm to VCC |
| VB | input | | Metal3 rail, track 6 | tail bias from cml_bias, 10.27 fF at tt and 11.7 fF at ss |
| VCC | inout, power | | Metal1 rail, top edge | supply, 3.3 V (3.135 to 3.465 V) |
| VEE | inout, ground | | Metal1 rail, bottom edge | ground and substrate |

CK must come from an L2 source, which is one npn13G2 follower below an L1 output. Until cml_buf exists (release 2), the benches build that follower themselves.

## Circuit

The clock pair XQCK and XQCKN steers the tail current either into the tracking pair XQD and XQDN, which copies D onto the loads, or into the cross-coupled hold pair XQH and XQHN, which keeps the state. Both upper pairs share the two 150 ohm loads, so the output swing is the unit tail current times 150 ohm, about 0.27 V. The clock pair is driven at L2 and not degenerated, so its emitters sit two Vbe below VCC. XRSPLIT between the clock pair and the tail takes about 0.2 V off the tail's Vce, as stack rule 1 asks.

| instance | device | size | role |
|---|---|---|---|
| XRL, XRLN | rppd | w = 4 um, l = 2.04 um | 150 ohm loads of Q and Q_N |
| XQD, XQDN | npn13G2 | Nx = 2 | tracking pair, bases on D and D_N |
| XQH, XQHN | npn13G2 | Nx = 2 | hold pair, bases on Q and Q_N |
| XQCK, XQCKN | npn13G2 | Nx = 2 | clock pair |
| XRSPLIT | rppd | w = 4 um, l = 1.5 um | split resistor of stack rule 1, about 100 ohm |
| XQTAIL | npn13G2 | Nx = 2 | unit tail, base on VB |
| XRTAIL | rppd | w = 4 um, l = 2.82 um | unit tail emitter resistor, 200 ohm |

The resistors that carry the tail current are 4 um wide so that each head has enough contacts at 0.3 mA a contact. Peaking inductors and the regulated cascode of the RZ summer in "A 100-GS/s Four-to-One Analog Time Interleaver in 55-nm SiGe BiCMOS" (section III.B) are left out, as in every Ufrez cell.

The split resistor was sized on the schematic with CK through a follower. At l = 1.5 um the tail's Vce stays at 1.27 V or less at 3.465 V and 125 C and at 0.72 V or more at 3.135 V and -40 C. A shorter one would ease the tail's Vbc at the clock crossing (see below) but would put the tail over rule 1's 1.30 V, for example 1.328 V at l = 1.0 um.

## Layout

![Layout of cml_latch](../pictures/cml_latch.png)

The whole cell with every drawn layer in the kit's colours, VCC at the top and VEE at the bottom, drawn by `make pictures` from commit ab14762.

The cell is drawn in three tiers between the rails. The tail row sits over VEE with XRTAIL, XQTAIL and XRSPLIT side by side, and XRTAIL's lower head is strapped to the VEE rail over its full width. Above it the D tier holds XQD, XQCK and XQDN, and the hold tier holds XQH, XQCKN and XQHN. Each clock device sits in the middle of the pair it switches, so the pair's emitter straps leave through the lanes beside it and meet over its collector. The loads lie under the VCC rail with their upper heads strapped to it over their full width, XRLN over the left column and XRL over the right one. Q_N therefore runs up the left lanes and Q up the right ones, and only the two hold bases cross over, Q on a short Metal3 hop.

The split node reaches XQCKN on a Metal3 bar over both clock devices, with via2 straight onto their emitter straps. No other net's Metal2 crosses an emitter strap.

| item | value |
|---|---|
| size | 27.36 x 30.24 um (57 sites), 827.4 um2 |
| tail row | XRTAIL at x = 0.7 to 4.7 um, XQTAIL with its emitter at (8.6, 4.8) um, XRSPLIT at x = 14.35 to 18.35 um |
| D tier | XQD, XQCK and XQDN with their emitters at x = 3.855, 12.755 and 21.655 um, y = 13.11 um |
| hold tier | XQH, XQCKN and XQHN at the same x, y = 21.42 um |
| loads | XRLN at x = 0.8 to 4.8 um and XRL at x = 22.56 to 26.56 um, lower edge at y = 25.75 um |
| wiring | Metal1 to Metal3, with Metal3 only in the split bar (x = 11.98 to 15.38 um) and Q's hop, so Metal4 and Metal5 are free |
| tail current path | Metal2 plates 1.08 um or wider, at least 9 via1 on every collector pad and resistor head, 24 via2 at each end of the split bar, 11 contacts a resistor head |

Every device ring and resistor keeps at least 0.5 um from the cell sides, so the pSD and EXTBlock spacing rules (0.31 um) hold against any neighbour. The npn13G2 rings are tied only through the template's strip under VEE.

| pin | track k | x (um) | y (um) |
|---|---|---|---|
| D | 8 | 4.08 | 9.61 to 11.60 |
| D_N | 45 | 21.84 | 9.61 to 11.60 |
| CK | 25 | 12.24 | 9.61 to 11.60 |
| CK_N | 23 | 11.28 | 18.22 to 19.91 |
| Q | 53 | 25.68, 1.2 um wide | 17.52 to 18.62 |
| Q_N | 3 | 1.68, 1.2 um wide | 15.52 to 17.32 |

Every pin has free Metal3 above it, so the router can land a via2 on it.

Point currents on the rails:

| rail | x (um) | current | from |
|---|---|---|---|
| VCC | 0.8 to 4.8 | up to the whole tail current, while Q_N is low | XRLN |
| VCC | 22.56 to 26.56 | up to the whole tail current, while Q is low | XRL |
| VEE | 0.7 to 4.7 | the tail current | XRTAIL |

The tail current is about 1.85 mA and 2 mA at most, and the two VCC points always add up to it. VB feeds only XQTAIL's base, at x = 9.525 um.

## Views

The Liberty files `lib/ufrez_tt.lib` and `lib/ufrez_ss.lib` come from `tcl/ufrez/characterise.tcl` on the netlist that `signoff extract` writes. Every deck but VB's (below) wraps the cell in the fixture that signoff's own logic and arcs checks use: a cml_bias drives VB, Q and Q_N drive the D input of a second cml_latch held transparent by two followers, and the table's load is added to that. Input edges are straight ramps between the pin's levels, with the 20 to 80 % slew of the table index. Delays run from the input's 50 % point to the output's 50 % point, where the output's levels are its settled values before and after the edge.

The tables therefore assume symmetric straight ramps on D and D_N and a load on top of one cml_latch input. A cml_latch output rises through its load more slowly than it falls, so with a cml_latch as the driver a rising D crosses D_N before its own 50 % point and the latch switches early. D-rising setup and D to Q rise then come out shorter than the tables, and D-rising hold later. OpenSTA also adds the real load latch's D capacitance to an index that already holds one latch input, so it counts that latch twice. On a path the doubled load outweighs the slower fall, so max delays come out pessimistic while hold slacks on a rising D are optimistic, and hold checks need a margin.

| table | index | points |
|---|---|---|
| delay and slew, D to Q and CK to Q (rising edge) | input slew, added load | 5, 15, 40 ps by 1, 10, 30 fF |
| setup and hold of D against the falling edge of CK | CK slew, D slew | 5, 40 ps by 5, 40 ps |

Setup and hold come from a bisection of the D edge against the closing CK edge to 0.2 ps, judged on Q - Q_N at the end of each trial. A latch has one boundary for both, so the hold figure is close to minus the setup figure. The supply figure is the cell's own VCC current, written as `cell_leakage_power`, because a CML cell draws its tail current whatever its state. Pin capacitance is the charge into each pin over its edges, less the base current, divided by the swing, averaged over both edges and both states of the other input pair.

VB's capacitance comes from an AC run at 1 GHz outside the fixture, with the supplies on, D and CK held high and VB at the level that a cml_bias sets. A controlled source copies that level onto the cell's VB, so only the cell's own VB current is measured. VB reaches only XQTAIL's base and 2.77 fF of wiring. By hand, from XQTAIL's operating point in that deck (ngspice `show` after an op) and the npn13G2 model's overlap capacitances, the pin comes to about 9.6 fF at tt:

| part | capacitance | weight | on VB |
|---|---|---|---|
| XQTAIL base-emitter: junction, diffusion and overlap | 17.2 fF | 1 / (1 + gm RE) = 1 / (1 + 53.8 mS x 200 ohm), because the emitter follows the base | 1.46 fF |
| XQTAIL base-collector: cbc, cbep and overlap | 3.73 fF | 1.55, because the collector moves 0.55 times as far as VB the other way (about 120 ohm of XRSPLIT and clock device over 219 ohm at the emitter) | 5.78 fF |
| wiring | 2.77 fF | 1, but its 0.44 fF to the tail's emitter is bootstrapped as well | 2.39 fF |

`make liberty` of commit ab14762 gives 10.27 fF, 7 % more than the hand figure. A transient run of the same deck that steps VB by 10 mV and takes the charge over the step, the way signoff measures pin capacitance, also gives 10.27 fF. The operating point and the transient are ngspice runs made directly on the extracted netlist, outside make, during commit ab14762.

`cells/cml_latch/cml_latch.v` is generated by `tcl/ufrez/verilog.tcl` from `lib/ufrez_tt.lib` and the behaviour in `cells/cml_latch/cml_latch.vt`. Its specify delays are the typical table entries at the middle input slew (15 ps) and the least added load (1 fF), and its setup and hold are those at 5 ps on both pins, the larger of D rising and D falling. `tests/verilog.test` checks that every specify number is an entry of its table.

## Measured

Swing, tail current and delay at the two corners of the specification. The swing is the least settled single-ended swing of Q and Q_N into the fan-out-of-one load, tracking and holding. The tail current is the cell's VCC current. The delays are at 15 ps input slew and 1 fF of added load, and setup and hold at 5 ps on both pins, the larger of D rising and D falling. The rate is the highest on the study grid (20 to 300 Gb/s in 10 Gb/s steps, the scan stopping at the first failure) at which two cml_latch cells as a master-slave flip-flop retime 127 bits of PRBS7 without an error and with an eye of at least 20 % of the swing at 20 Gb/s, at the best of 8 clock phases and 16 sample points. The clock is a sine at the data rate through npn13G2 followers, and the flip-flop drives a third cml_latch held transparent.

| corner | swing | tail current | D to Q, rise / fall | CK to Q, rise / fall | setup / hold | rate |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 25 C | 0.2745 V | 1.848 mA | 8.05 / 5.70 ps | 8.10 / 7.64 ps | 3.52 / -3.29 ps | 60 Gb/s |
| ss, 3.135 V, 125 C | 0.2701 V | 1.684 mA | 9.83 / 7.08 ps | 10.29 / 10.29 ps | 3.99 / -3.75 ps | 40 Gb/s |

Runs:
- swing: the `swing` bench (`benches/swing.sp`) in `signoff run signoff/ufrez.toml` on the extracted netlist, at commit "cml_latch with its characterisation, Liberty and Verilog";
- tail current, delays, setup and hold: `make liberty` (`tcl/ufrez/characterise.tcl`) on the extracted netlist, the committed `lib/ufrez_tt.lib` and `lib/ufrez_ss.lib` of that commit;
- rate: `make` (`tcl/ufrez/ffrate.tcl`, reports `build/report/cml_latch_rate_tt.txt` and `_ss.txt`) on the extracted netlists of cml_latch and cml_bias, at the same commit. On the schematics the same bench gave 80 Gb/s at tt and 50 Gb/s at ss.

Over the supply and temperature ends (3.135 and 3.465 V, -40 and 125 C, the project's rows `swing_supply_min` and `swing_supply_max`) the least swing is 0.2641 V (ss, -40 C, 3.135 V) and the largest 0.2837 V (tt, 125 C, 3.465 V), from `signoff run` on the extracted netlist at commit "Swing at the supply and temperature ends (S4): two rows of the project".

The data of the rate bench come from ideal differential L1 sources with edges of 20 % of a unit interval. At tt the flip-flop passed up to 60 Gb/s (eye 0.267 V at its passing phase) and failed at 70 Gb/s at every phase. At ss it passed up to 40 Gb/s (eye 0.338 V) and at 50 Gb/s some phases had no wrong bit but an eye under the 0.117 V limit.

### Against the kit

The nearest kit cell is sg13g2_dlhq_1, a CMOS D latch of 8.16 x 3.78 um (30.84 um2). cml_latch is 827.4 um2, 26.8 times its area. The kit cell's typical D to Q rise is 176 ps at 18.6 ps of input slew and 1 fF (`sg13g2_stdcell_typ_1p20V_25C.lib`), about 22 times cml_latch's 8.05 ps. cml_latch draws 6.1 mW at tt whatever its state, where the kit cell leaks 0.37 uW.

### Stack and headroom

Each entry is the worst over both corners, each at 3.135 and 3.465 V and -40 and 125 C, over the full switching pattern of `benches/stress/cml_latch.sp` (D changing while CK is high and while it is low, CK and CK_N through npn13G2 followers), from the `stress` and `headroom` benches in the same signoff run. The limits are Vce 1.4 V, Vcb 3.8 V, reverse Vbe 1.0 V, Ic/Nx 3.5 mA, and for headroom Vce at least 0.5 V and Vbc at most 0.3 V.

| device | Vce, largest | Vcb, largest | Ic/Nx, largest | Vce, least | Vbc, largest |
|---|---|---|---|---|---|
| XQTAIL | 1.268 V (tt, 125 C, 3.465 V) | 0.477 V | 0.961 mA | 0.597 V | 0.335 V (ss, -40 C, 3.135 V) |
| XQCK | 1.254 V (ss, -40 C, 3.465 V) | 0.577 V | 1.189 mA | 0.683 V | 0.123 V |
| XQCKN | 1.360 V (ss, -40 C, 3.465 V) | 0.603 V | 1.192 mA | 0.734 V | 0.085 V |
| XQD | 1.053 V | 0.308 V | 1.137 mA | 0.235 V (tt, 125 C, 3.465 V) | 0.315 V (tt, 125 C, 3.465 V) |
| XQDN | 1.053 V | 0.308 V | 1.141 mA | 0.234 V | 0.314 V |
| XQH | 0.962 V | 0.300 V | 1.181 mA | 0.221 V | 0.301 V |
| XQHN | 0.960 V | 0.301 V | 1.218 mA | 0.219 V (tt, 125 C, 3.465 V) | 0.300 V |

No device's base-emitter junction is ever reversed: the largest emitter-over-base voltage in the cell is -0.214 V, on XQDN. R1's case, the tail at 3.465 V and 125 C with CK from a real follower, is 1.268 V against 1.4 V. The largest Vce is on XQCKN at a CK crossing at -40 C, 40 mV under the limit. On the schematic it grows with faster clock edges, from 1.339 V at 100 ps edges to 1.384 V at 10 ps.

Two headroom rows are not met, and both stand in `signoff/pending`:
- The least Vce of the upper pairs, 0.219 V, is on the pair that the clock has switched off. With no current its shared emitter floats one small-current Vbe below its high base, so its device with the low collector sees 0.22 to 0.37 V. The conducting devices sit at 0.51 V or more when settled, and dip to about 0.34 V while they switch.
- The largest Vbc, 0.335 V, is on XQTAIL at each CK crossing at 3.135 V and -40 C, where both clock bases sit mid-swing and the split node drops about 0.12 V. Settled, the tail is at 0.226 V. The D pair overshoots to 0.315 V on D edges.

## Open points

- The headroom rows above.
- signoff's own logic and arcs runs drive CK from an ideal L2 source, because signoff drives each input port directly. The characterisation does the same, so the tables and signoff's checks agree, and the benches that drive CK through followers (stress, headroom, swing, rate) hold rule 5.
- signoff reads the cell's leakage as every source of its deck, the fixture's included, so its leakage item stays open with a `tool:` row.
- Mismatch is not simulated.
