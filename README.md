# Ufrez

Ufrez is a Tcl toolkit and a current-mode logic (CML) cell library for the IHP SG13G2 SiGe BiCMOS process. It lays out two rival 2-to-1 serialising multiplexers, the classic analog multiplexer (AMUX) and a return-to-zero generator with summation, extracts them, and ranks them by the highest data rate at which each still gives the right bits. The cells are row cells on a site of our own (`ufrez_cml`, 0.48 by 30.24 um), so they can be placed and routed by OpenROAD in a real block.

The layouts are drawn by Tcl procedures in Magic on the kit's device generators. Resistors and MOS devices come from Magic's generators. The npn13G2 devices are one exception: Magic's own npn13G2 generator gives a layout that the kit's KLayout deck refuses (on an Nx = 2 device we saw NBL.a, NBL.b, NBL.e, NBL.f, nSDB.c, nSDB.e and CntB.h1). We therefore write the kit's KLayout PCell npn13G2 (library SG13_dev) for each Nx with `klayout/npn13g2.py` and read it into Magic after `gds readonly true`. That is the nearest served form of the device generator the specification names.

The substrate ties are the other. Magic's generator for the kit has no ptap1: the kit's device script lists ptap1 among the devices that are not part of the generator, and `magic::gencell sg13g2::ptap1` stops with "No import routine for sg13g2 library cell ptap1!" (test `ptap-no-generator` in `tests/magic/devices.tcl` runs it). No layout rule stands in the way, there is simply no generator to call, so the ties are painted: the template's strip of psubdiff with psubdiffcont and Metal1 under the VEE rail, 0.24 um in from each side (`ufrez::devices::ptap1`), and in the two narrowest fillers a tie of their own (`doc/cells/cml_fill.md`).

## Set-up

On a machine with the tools below and `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`:

    make          # builds the devices, every cell's GDS and LEF, build/gds/ufrez.gds,
                  # each row cell's array in build/gds/ufrez_tiles.gds,
                  # the Liberty of the logic cells, cml_latch's flip-flop rate
                  # and the routed demonstrator block
    make test     # runs the unit tests, then the whole sign-off

`make` extracts every drawn cell with `signoff extract`, and cml_bias and cml_latch once more with their wiring resistance for the bias-spread bench. It characterises the cells on those netlists at tt and ss (`tcl/ufrez/characterise.tcl`, one ngspice run a core, each with one thread): delay, setup and hold arcs of the logic cells and the pin capacitance of every cell, written to `build/lib/ufrez_tt.lib` and `build/lib/ufrez_ss.lib`. The core count is what `nproc` gives with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset, so a `taskset` mask bounds it and a one-thread OpenMP setting does not. `make` also lays each drawn row cell out three by two, its upper row flipped about the shared VCC rail as in the block (`klayout/tile.py`), and signoff checks drc and lvs on that array as the cell `CELL_tile`. `make block` places and routes the demonstrator block in OpenROAD (`block/ufrez_block.tcl`), merges our cells' GDS into it (`klayout/blockgds.py`) and analyses its power grid (`block/power.tcl`), all under `build/block/`. It also times the block in OpenSTA at tt and ss on the committed Liberty, with the constraints of `block/ufrez_block.sdc` and the routed wires' parasitics, and writes the worst setup and hold slacks to `build/block/timing_tt.rpt` and `timing_ss.rpt` (`block/timing.tcl`). `make density` judges that grid's current density against the kit's limits (`tcl/ufrez/density.tcl`), and `make test` runs it. `make views` copies the rebuilt LEF and Liberty over the committed files after a deliberate change and writes each logic cell's Verilog model from the committed typical Liberty (`tcl/ufrez/verilog.tcl`). `make pictures` draws each drawn cell and the routed block to `doc/pictures/` in the kit's KLayout layer colours (`klayout/picture.py`), and each picture names the last commit that changed the files its layout is drawn from, in its PNG text and in the caption of the document that shows it. Neither `make` nor `make test` draws them: run `make pictures` in a git checkout after a layout change has been committed, and `make test` fails while a committed picture names an older commit than that or weighs 200 kB or more. `make clean` removes `build/` (it needs no kit). `make CELLS="cml_bias"` builds a subset of the drawn cells. `.ci/run` installs the Debian packages we use, checks that every tool is present and calls `make test`.


## Using the library in a flow

A place-and-route flow reads the LEF in this order: the kit's technology LEF (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`) for the layers and vias, then `lef/ufrez_site.lef` for the site `ufrez_cml`, which every cell names, then `lef/CELL.lef` for each cell. Timing comes from the committed Liberty of each corner, the layouts from `build/gds/ufrez.gds` after `make`, and the Verilog models from `cells/`. `block/ufrez_block.tcl` reads the library this way in OpenROAD, and `block/ufrez_block.sdc` shows how both clock pins of a latch pair are clocked. Each VB net needs a placement region of its own with exactly one cml_bias in it (`doc/block.md`). The cml_latch tables assume symmetric straight ramps on D and D_N and a load on top of one cml_latch input, so with a real cml_latch as the driver OpenSTA gives pessimistic max delays and optimistic hold slacks, and hold checks need a margin (cml_latch datasheet, section Views).

| corner | models | VCC | temperature | Liberty |
|---|---|---|---|---|
| tt | typical | 3.3 V | 25 C | `lib/ufrez_tt.lib` |
| ss | slow MOS, worst-case HBT, resistors and capacitors | 3.135 V | 125 C | `lib/ufrez_ss.lib` |

These are the specification's two corners. `CORNERS` in the Makefile lists them for the characteriser, the flip-flop rate bench and the block's timing.

Each drawn cell's state in the `signoff run` of `.ci/run` on a fresh clone of commit f8479d6 (every item that fails is in `signoff/pending`):

| cell | release | state |
|---|---|---|
| cml_bias | 1 | drawn; every item and row of its own passes. Open: a slow power-up below the supply range, and a supply that reaches its range within a few nanoseconds, before the bandgap core has started (`plan:cml_bias:power_up`) |
| cml_load_term | 1 | drawn; every item and its resistance row pass |
| cml_latch | 1 | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, the delay and constraint arcs and the stress and swing rows pass. It misses the headroom rows `headroom_vce_min` and `headroom_vbc_max` (issues 17 and 18), and its leakage arc has a `tool:` row |
| cml_fill_1, cml_fill_2, cml_fill_4, cml_fill_8 | 1 | drawn; every item and the rail rows pass |
| amux2 | 1 | not drawn yet (issue 9) |
| rzgen | 1 | not drawn yet (issue 10) |
| rzsum | 1 | not drawn yet (issue 19) |
| rzmux2 | 1 | not drawn yet (issue 20) |
| cml_buf, cml_div2, cml_xor, the PRBS source, cml_drv | 2 | not drawn yet |
| mux4 | 3 | not drawn yet |

Every drawn row cell is also checked in its three-by-two array (`CELL_tile`), where drc and lvs pass.

`make` on a fresh clone of commit 07efd65 took 242 s on 8 cores and 444 s on 2 (`taskset -c 0,1 make`), each with the machine otherwise idle. On 2 cores the characterisation took 235 s of it and the flip-flop rate bench 159 s, by the recipes' own time stamps, and both run one ngspice job a core.

## What `make test` prints

The unit tests print one line for each test file and a line of totals. Each file's whole output, Magic's console included, goes to `build/test/FILE.log`, and a failing file's line names its log and its failed tests. Then `signoff run` prints its report, and its last line is the verdict.

While `signoff/pending` holds rows, the verdict is SIGNOFF OPEN and `make test` exits 0. That means every item that failed is one we already list as not built or not met, with its reason, and nothing failed that we did not expect. It does not mean that the library is signed off: only a last line of SIGNOFF PASS is. Until then, use a cell only where its own items pass (the report lists them by cell) and read its rows in `signoff/pending`. An item that fails without a pending row gives SIGNOFF FAIL and exit 1.

## Tools

| tool | used for |
|---|---|
| `signoff` | the sign-off: DRC, abutment, LVS, extraction, LEF, originality, the specification rows and the planted faults. Only a last line of SIGNOFF PASS is signed off. |
| Magic 8.3 | layout from the Tcl sources, GDS and LEF |
| netgen | LVS, run by signoff |
| ngspice 45 | the benches, the characterisation and the flip-flop rate bench |
| `iverilog` (Icarus Verilog) | compiles and runs the generated Verilog models in the tests |
| KLayout | the npn13G2 PCells, the EXTBlock fix-up, the batched GDS and the layout pictures |
| OpenROAD | the placed and routed block, its power-grid analysis and its wire parasitics |
| `sta` (OpenSTA) | the block's static timing |
| tclsh 8.6 with tcllib | the toolkit and the tests |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/CELL/` | hand-written schematic and Tcl layout source of one cell, and its Verilog: written by hand for cells without logic, generated from a behaviour template (`CELL.vt`) and the Liberty for logic cells |
| `tcl/ufrez/` | the Tcl package: template, devices, wiring, the Magic build driver, ngspice runs, the breakdown bench, the characteriser with its Liberty writer, the Verilog writer, the flip-flop rate bench, the abstract filter for LEF pins, a small GDS reader, the filler rail bench, the bias-spread bench and the current-density check |
| `klayout/` | the npn13G2 device script, the EXTBlock fix-up, the GDS merges of the library and the block, the cells' arrays and the picture script |
| `block/` | the demonstrator block: its hand-written Verilog netlist, its timing constraints, our OpenROAD and OpenSTA scripts and the cells' stated point currents |
| `benches/` | SPICE benches for the specification rows |
| `lef/` | committed LEF, checked equal to the rebuilt files |
| `lib/` | committed Liberty at tt and ss, checked equal to the rebuilt files |
| `doc/` | the template, datasheets, the block (`block.md`), the design review table and the layout pictures (`pictures/`) |
| `signoff/` | `ufrez.toml`, the locked `ufrez.limits.toml` and `pending` |
| `tests/` | tcltest files, the runner that `tests/all.tcl` uses, and `cases/` (inputs we write) |

Items that are not met yet are listed, with their reasons and the release each belongs to, in `signoff/pending`. No release is cut while it holds a row.
