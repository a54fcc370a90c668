# attest-rows

attest-rows is a small SKY130 standard-cell library (the `at_` cells) together with a checker for SKY130 cell libraries. Our cells are drawn by our own generator from Hdl21 netlists, pass through Magic, and are judged by the machine's sign-off command. They use the row template of sky130_fd_sc_hd, so they abut the kit's cells in the same rows.

## Set-up

On a fresh machine two commands do all of the set-up:

```
make signoff    # venvs, every cell from source, extraction, Liberty and Verilog, and the whole sign-off
make test       # the tests (pytest)
```

The project needs these tools on the machine: GNU make, Python 3.10 or later, Magic, Netgen, ngspice, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT` (both must be set), and `signoff`, the sign-off command. `signoff run signoff/at_sc.toml` ends with one verdict line. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the list of what is not built or not met yet.

The Makefile makes two venvs: `.venv` for our packages (gdstk, klayout, networkx, numba, numpy, pytest) and `.venv-hdl21` for the netlists (hdl21 and sky130-hdl21 7.0.0). If Hdl21 stops being served, the netlists can be written as plain Python with the same device names.

## The checker

`attest-rows` checks a SKY130 cell library, ours or the kit's, before it reaches OpenROAD. `make venv` installs it in `.venv/bin`.

```
attest-rows grid lib/                                          # every vertex and LEF coordinate on the grid
attest-rows lef lib/at_einvp_1                                 # one cell's LEF against its GDS and schematic
attest-rows lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd     # a kit library
```

Each finding is one line with the check, the rule, the cell, the layer, the shape and its coordinates in um. The exit status is 0 when every check ran and found nothing, 1 on findings, and 2 when a check could not run or an input could not be read, and the checks that did not run are listed at the end. `--json FILE` writes the same findings. `grid` and `lef` are built. `abut`, `wells`, `pins` and `report` exit 2 with "not implemented yet" until their issues land. `make check` runs `grid` and `lef` on our cells, and `make signoff` runs it before the sign-off. The rules, the library shapes and the findings on sky130_fd_sc_hd and sky130_fd_sc_hdll are in `doc/checker.rst`, and the labelled kit findings in `reports/grid_*.txt` and `reports/lef_*.txt`.

## How a cell is made

| Step | Command | Writes |
|---|---|---|
| schematic | `python -m cells.netlists` (Hdl21) | `build/netlists/CELL.spice`, committed as `lib/CELL.spice` |
| sticks | `python -m cellgen.stick lib/CELL.spice` (ordering, placement, routing) | `build/sticks/CELL.stick`, committed in `cells/sticks/` |
| drawing | `python -m cellgen.draw cells/sticks/CELL.stick` | `build/raw/CELL.gds` |
| Magic | `cellgen/magic/import.tcl` | `lib/CELL.mag`, `lib/CELL.gds` (not committed) |
| LEF | `python -m cellgen.lef lib/CELL.gds` | `build/views/CELL.lef`, committed as `lib/CELL.lef` |
| extraction | `signoff extract signoff/at_sc.toml CELL` (`make extract`) | `build/extracted/CELL.spice` |
| Liberty | `python -m char --corner tt --out build/views/at_sc_tt.lib` (`make liberty`, tt, ss and ff) | `build/views/at_sc_CORNER.lib`, committed in `lib/` |
| Verilog | `python -m cellgen.verilog build/views/at_sc_tt.lib --out build/views` | `build/views/CELL.v`, committed as `lib/CELL.v` |

`make lib` writes only under `build/` and the uncommitted layouts in `lib/`. The layout is drawn from the committed stick file, so it is decided by committed text. `make views` is the developers' command that copies regenerated schematics, stick files and views into the committed folders. CI never runs it, so a stale committed file fails the tests (`tests/test_committed.py`) or signoff's `rebuilt` check.

The row template, the kit's layer numbers and the rule values live in `attest_rows/kit.py`, which the generator imports, and the channel's y positions and routing levels in `cellgen/channel.py`. The stick step searches in one process per core (`ROUTE_JOBS=N` caps it). Its two inner loops, the placement's constraint solve (`cellgen/relax.py`) and the router's path search (`cellgen/search.py`), are compiled by numba for plain x86-64 and cached under `build/numba`, and `make stick-cost` times each cell's step with two search processes into `reports/stick_cost.txt`. The cells and their template are described in `doc/cells.rst`, the overlap flop at_dfxtp_ov_1 and its window in `doc/overlap.rst`, the characterisation, its shared simulation set-up (`simsetup.py`) and its cost in `doc/characterisation.rst`, the routed block in `doc/block.rst`, and the project's design-review table is `doc/design_review.rst`.

More targets serve the designer:

| Command | Writes |
|---|---|
| `make stick-cost` | `reports/stick_cost.txt`: each cell's stick step on its own with two search processes, its CPU and wall time against the 2 core-minute budget, and whether it wrote the committed stick file (fails when a cell is over or differs) |
| `make overlap-corners` | `reports/overlap_corners.txt`: at_dfxtp_ov_1's overlap bench and a chain of three flops at 270 points (five process corners, -40, 25 and 100 C, 1.60, 1.80 and 1.95 V, three CLK slews, CLK as a straight ramp and from a kit clkbuf_8), naming the extracted netlist's sha256; `tests/test_overlap_corners.py` reruns its worst points (`doc/overlap.rst`) |
| `make sizing` | `reports/overlap_sizing.txt`: at_dfxtp_ov_1's stack, clock inverter NMOS, M6 and M7 resized jointly on its extracted netlist and screened at the binding points of the corner sweep `SWEEP` (default `reports/overlap_corners.txt`), with each variant's CLK capacitance, sites, V1 dip and supply current and its margins at signoff's corners; the committed table screened the sweep of the drawing before it (`reports/overlap_corners_linv145.txt`), and `reports/overlap_sizing_race300.txt` the race bound at 20 to 300 ps (`doc/overlap.rst`) |
| `make race` | `reports/race_chain.txt`: eight extracted at_dfxtp_ov_1 in a shift register at tt, ss and ff, CLK from a ramp and from the kit's clkbuf_8 and clkbuf_16 at 20 to 160 ps, each wrong capture set against OpenSTA's hold slack of its path on the committed Liberty, naming the netlist's and the Liberty's sha256; `tests/test_race.py` fails when either differs (`doc/overlap.rst`) |
| `make overlap-sf` | `build/overlap/sf/`: the overlap bench at the sf corner, which the sign-off does not run |
| `make compare` | `reports/kit_compare.txt`: each of our cells against its kit counterpart in ngspice at tt, on `signoff extract` netlists of both, every input driven by the kit's buf_1 and from an ideal ramp (committed) |
| `make mux4-sweep` | `reports/mux4_sweep.txt`: at_mux4_2's input inverters and S0 gates resized on its schematic, driven by buf_1 against the kit's mux4_2 |
| `python -m cellgen.met1 CELL...` | prints each cell's met1 besides the rails beside its kit counterpart's |
| `make pictures` | `build/pictures/CELL.png`: our cells and their kit counterparts drawn by KLayout with the kit's layer properties |
| `make block` | `build/block/`: the block of `block/` (a 16-stage shift register of at_dfxtp_ov_1, at_mux2i_1, four at_mux4_2 and four at_einvp_1 on a tri-state bus) routed by ORFS on our committed LEF and tt and ff Liberty, its setup and hold repaired at both corners, with the even-row check after detailed placement, the CLK slew check of every flop after clock-tree synthesis and on the routed block at tt and ff, and the hold check of the routed block at tt and ff with its SPEF (`doc/block.rst`); `make test` and `make signoff` run it first, and signoff's `routed` check judges its GDS |
| `make block-picture` | `doc/block.png`: the routed block drawn by KLayout (committed) |
| `make rows` | `build/rows/`: a small block with eight double-height cells among kit cells placed by ORFS through detailed placement, and the check that none starts on an odd row (`doc/rows.rst`) |

## CI

`.ci/run` builds the library from a clean clone, extracts it, characterises it and routes the block at once (`make -j3 liberty block`), runs `make test` and the whole `signoff run`, prints `signoff/pending`, and fails when the sign-off says FAIL.

The runs below were made on clean clones with an empty HOME on the same 8-core machine, one after the other: the 8-core run on commit 44c0106 first, then the two-core one on commit c4fd740, which differs from it only in three benches sharing helpers and leaves the cells, the characteriser and the block as they were. The cells step holds the stick step of every cell (`reports/stick_cost.txt` gives each one's CPU time with two search processes), the drawing, Magic and the LEF writer. The characterise step runs `char` at tt, ss and ff and writes the Verilog, and routes the block at the same time (`make -j3 liberty block`), with its checks: even rows, CLK slews at tt and ff, and hold at tt and ff on the routed SPEF. `build/char/CORNER/cost.txt` gives the characteriser's ngspice time and `build/block/cost.txt` the block's. The tests run the stick step again for at_einvp_1 and at_mux2i_1, the block's checks on its databases, the overlap bench at tt, the overlap bench and the chain at the worst point of each bound of `reports/overlap_corners.txt` with their second simulation (`tests/test_overlap_corners.py`, 51 s of wall time and 1.2 core-minutes on its own pinned to two cores, with its unit tests), the comparison bench, the block's hold check and its tests (`tests/test_block_hold.py`), and the second simulations of the Liberty figures, of the block's CLK slew and of the ff hold in a direct link.

| Run | Install | Cells | Extraction | Characterise and block | Tests | Sign-off | Wall time |
|---|---|---|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run`, 2 cores | 43 s | 35 s | 3 s | 693 s | 311 s | 200 s | 21 min 25 s |
| `bash .ci/run`, 8 cores | 60 s | 25 s | 3 s | 273 s | 249 s | 87 s | 11 min 37 s |

In the two-core run the whole of `.ci/run` took 39.3 core-minutes (user and system time), the characteriser's ngspice 20.5 core-minutes (6.6 at tt, 7.7 at ss, 6.2 at ff), and the block's ORFS run 1.7 core-minutes in 112 s. In the 8-core run the whole run took 49.8 core-minutes, the characteriser's ngspice 24.2 core-minutes (7.8 at tt, 9.2 at ss, 7.2 at ff), and ORFS 2.7 core-minutes in 77 s. The ff corner costs 6.2 to 7.2 core-minutes of ngspice and the third corner of signoff's logic, liberty, arcs and spec checks. In the two-core run every step is inside its budget in the plan's table; tt and ss alone take 14.3 of the 20 core-minutes that the plan gives the first four cells there. The characteriser's decks took 24.2 core-minutes of ngspice at tt and ss alone in a two-core run of commit 385d17f, so this machine's speed can differ from run to run by a factor of two. Both runs passed 682 tests with 7 expected failures and ended SIGNOFF OPEN, every failure on `signoff/pending`.
