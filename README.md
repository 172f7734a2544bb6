# udslice

udslice generates a pitch-matched macro of physically unclonable bits, random bits and a tamper-sense mesh for IHP SG13G2. It draws every leaf slice at one fixed pitch from a rule table taken from the kit's values, so that slices abut in any order, and writes the views that a digital flow needs. The macro is meant to sit beside an LNA and a PLL, so its bit array runs from a quiet supply (VDDQ) and precharges one row at a time.

This release holds the rule table, the pitch, the primitives with their comparison against ihp-gdsfactory, five slices and their Liberty and Verilog views, the channel router, and the tiler that places the slices into a macro and routes its periphery.

| Cell | Function |
|---|---|
| udslice_guard_tap | the library's tap: ptap1 to VSS, ntap1 to VDD |
| udslice_end_cap | the library's endcap: ends a row and closes NWell and pSD |
| udslice_row_drv | gates PRE, EVAL and RD with SEL into PRE_N_R (on VDDQ), EVAL_R and RWL |
| udslice_puf_bit | one physically unclonable bit on VDDQ, read onto RBL through RWL |
| udslice_col_sense | precharges RBL while PCH_N is low and latches it into Q when SAE falls |

Every cell carries the prefix `udslice_` in every view, so that a chip GDS can merge it with the kit's `sg13g2_` cells. The Python modules and the command line use the short names (`row_drv`).

The pitch, the ports and every number that verification needs are in the udslice specification (doc/spec.rst). The design review (doc/design_review.rst) keeps each case found in the plan with the test or run that covers it. What is not built or not met yet is listed in signoff/pending. Each row starts in the first column with its key, followed by its reason. The peer comparison and the tests read the list with `udslice/pending.py`, which refuses a row with no reason, an indented row and a key listed twice.

## Setting up

You need these tools on `PATH`, and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`). The versions are those installed on the machine that builds and tests the project.

| Tool | Version | Used by |
|---|---|---|
| Python 3.11, as `python3.11` | 3.11.7 | every make target, through the environment in `.venv` |
| GNU make | 4.4.1 | every command below |
| IHP SG13G2 kit | 0.3.0 | its rule values, models, DRC and LVS decks and layer properties |
| signoff | 1.6c | `make test`, `make models` and `make signoff` (`signoff extract` and `signoff run`) |
| Magic and Netgen | 8.3.629 and 1.5.321 | `signoff extract` and signoff's LVS |
| KLayout | 0.30.8 | the kit's DRC and LVS decks in `make test`, `make signoff` and `make peer` |
| ngspice | 45 | `make test`, `make models` and the other benches |
| Python 3.12 | 3.12.1 | `make peer` only |

The first command makes the Python environment in `.venv` and builds the views of every cell, the default macro of 4 rows by 8 bit columns and a 3 by 9 macro:

    make views

The second extracts the cells with `signoff extract` and runs the tests, which print each test file with its progress as they run:

    make test

Some tests simulate the extracted udslice_row_drv and udslice_col_sense again and compare them with the committed Liberty, and others run the kit's DRC deck.

## Outputs

Everything under `build/` is made again by the commands and is never committed.

| Folder | Contents | Written by |
|---|---|---|
| build/gds | GDS of each cell (`udslice_row_drv.gds`) | `make views` |
| build/cdl | CDL netlist of each cell | `make views` |
| build/lef | LEF of each cell and of the site `udslice_site` | `make views` |
| build/macro | GDS, CDL and block LEF of each macro (`udslice_macro_4x8.gds`) | `make views`, `make macro` |
| build/extracted | netlists that `signoff extract` takes from the built GDS | `make test`, `make models` |
| build/lib | Liberty at tt and ss (`udslice_tt.lib`, `udslice_ss.lib`) | `make models` |
| build/verilog | Verilog models with specify delays from the tt Liberty | `make models` |
| build/signoff | the reports and tool logs of signoff | `make signoff` |

The LEF, Liberty and Verilog views are also committed, in `lef/`, `lib/` and `verilog/`. `make lef` copies the built LEF files to `lef/`, and `make commit-models` copies the built Liberty and Verilog to `lib/` and `verilog/`. Sign-off compares the committed files with the built ones.

To look at a layout, open it in KLayout with the kit's layer properties:

    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/udslice_puf_bit.gds

## Primitives and the peer

The primitives nmos, pmos, ptap1, ntap1, rsil, cmim and via_array take the parameters of the ihp-gdsfactory cells of the same name. To write one as GDS, run

    .venv/bin/python -m udslice primitive rsil width=0.8 length=2.0 --out build/rsil.gds

The request holds each primitive to the ihp-gdsfactory cell of equal parameters, extracted by the kit's KLayout LVS deck. To compare them, run

    make peer

which installs ihp-gdsfactory 2.0.1 with uv in a Python 3.12 environment of its own (`.venv-peer`, from `/root/.pyenv/versions/3.12.1/bin/python`; set `PYTHON312` for another), used for nothing else, and then compares every case in `tests/cases/peer/cases.toml` and passes the rsil and cmim cases through the kit's DRC deck. It writes `reports/peer.md` and exits non-zero when a case fails. A case that differs for a reason found in the peer is listed on `signoff/pending` as `request:peer:CASE`. The specification describes what is compared and the results. The `peer` step of `.ci/run` took 44 s on 2 cores at commit e5c1967, after 14 s more in its installs for the peer's environment.

## Liberty and Verilog

The project characterises its own cells. `make models` extracts every cell with `signoff extract`, runs the characteriser on those netlists at the corners tt and ss, and writes `build/lib/udslice_tt.lib`, `build/lib/udslice_ss.lib` and the Verilog models under `build/verilog`:

    make models

Each ngspice run uses one thread and holds one deck, and the decks are spread over every core, each worker in its own folder under `build/lib/work`. The command prints a line as each deck finishes and as each cell and corner is complete, with the decks done and left, and at the end the runs, CPU seconds and time points of each kind of deck. It took 247 s on 2 cores (`taskset -c 0,1`) in the characterisation step of `.ci/run` on a clean clone of commit d0230db, and 93 s on 8 cores (`make models` in the same clone). `make commit-models` copies the results to `lib/` and `verilog/`, where they are committed. `make between` compares the committed Liberty with ngspice at the midpoint of every grid cell and writes `reports/between_tt.md` and `reports/between_ss.md`. The conventions (thresholds, grids, side states, energy and capacitance) are in the specification.

The specification gives the reason the project writes its own characteriser rather than configuring an open one.

## puf_bit

puf_bit, the physically unclonable bit, has no logic function, so its Liberty entry gives its pins, their capacitance and its idle leakage, and the bench `benches/puf_bias.sp` judges it in signoff over 200 mismatch samples. To measure its built-in offset and its idle and power-up currents on the extracted netlist, run

    make puf-study

which writes `reports/puf_bit.md`. The specification describes the cell, its layout and its results.

## col_sense

col_sense, the column's read latch, enters Liberty as a latch in the form of the kit's sg13g2_dlhq_1, with setup and hold of RBL against the falling edge of SAE and the least high pulse of SAE. To read a puf_bit through col_sense at tt and ss on the extracted netlists, for both bit values, run

    make read-bench

which writes `reports/read_bench.md` and exits non-zero when a read fails. The specification describes the cell, its layout, the latch conventions and the results.

## Macro

The tiler places R rows of puf_bit over a row of col_sense, with row_drv, guard_tap and end_cap, routes a channel beside the rows and one below them, and joins the supplies on Metal4 stripes at the right edge. `make views` builds the 4 by 8 and 3 by 9 macros, which signoff judges. For another size, run

    make macro ROWS=16 COLS=32

or `.venv/bin/python -m udslice macro --rows 16 --cols 32 --out build/macro`.
R runs from 1 to 64 and C from 1 to 38, the widest row whose RWL load row_drv can drive. A wider C stops with an error that gives the load and the limit. The command writes `udslice_macro_RxC.gds`, `.cdl` (from the array description) and `.lef` (a block abstract), and stops on a router miss. `make rails` checks that no signal shape lies on a rail band or the strap track in any slice or the macro, and `make bench-macro` times the 4 by 8, 16 by 32 and 64 by 38 macros and prints their area per bit. The floorplan, pins and results are in the specification.

## Channel router

The channel router routes one channel on Metal2 and Metal3, writes its GDS, and compares the GDS extracted again with the case. To route one of the test cases, run

    .venv/bin/python -m udslice route tests/cases/router/chain.toml --gds build/route/chain.gds

The case format, the rules behind the spacing and the test cases are in the channel router guide (doc/router.rst). `make bench-route` times large channels.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. It judges the built views against the kit's DRC deck, Magic and netgen LVS, extraction, the LEF, Liberty and the locked limits in `signoff/udslice.limits.toml`:

    make signoff

which builds the views and the Liberty and Verilog models first, because sign-off compares the built LEF, Liberty and Verilog with the committed ones, and then runs `signoff run signoff/udslice.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, with its reason.

## Repository

| Path | Contents |
|---|---|
| udslice/rules.py | the rule table, each entry with its name and section in "SG13G2 Layout Rules" |
| udslice/pitch.py | the slice pitch and its check against the rule table |
| udslice/primitives.py | nmos, pmos, ptap1, ntap1, rsil, cmim and via_array, with the parameter names of the ihp-gdsfactory cells |
| udslice/peer.py | the comparison of every primitive with the ihp-gdsfactory cell of equal parameters (`make peer`) |
| udslice/peer_cells.py | the script that draws the peer cells, run in the peer's own environment |
| udslice/slices/ | the slices, each with its netlist description, pins and drawing |
| udslice/lef.py | the LEF writer, which works from the pitch and the declared pins |
| udslice/characteriser/ | the characteriser, the Liberty and Verilog writers and the between-point check |
| udslice/router.py | the channel router and its case reader |
| udslice/connectivity.py | the comparison of a routed GDS, extracted again with klayout.db, with its case |
| udslice/macro.py | the tiler: floorplan, array description, channels, supplies, GDS and block LEF of the macro |
| udslice/bench/netlists.py | the netlist reader that every bench and study shares |
| udslice/bench/puf_study.py | the offset, idle and power-up study of the extracted puf_bit |
| udslice/bench/read_bench.py | the read of a puf_bit through col_sense on the extracted netlists |
| udslice/bench/macro_bench.py | the writer of the macros' read benches in `benches/` (`make macro-bench`) |
| udslice/rails.py | the check for signal shapes on a rail band or the strap track |
| benches/ | the ngspice benches of the specification's rows (`macro_read.sp` and `macro_read_3x9.sp` generated by `udslice/bench/macro_bench.py`) |
| benchmarks/ | the router benchmark (`make bench-route`) and the macro benchmark (`make bench-macro`) |
| lib/ | committed Liberty at tt and ss (generated by `make commit-models`) |
| reports/ | the between-point check of the committed Liberty (generated by `make between`), the puf_bit study (generated by `make puf-study`), the read bench (generated by `make read-bench`) and the peer comparison (generated by `make peer`) |
| lef/ | committed LEF of the site and of each cell (generated by `make lef`) |
| verilog/ | Verilog models of the cells, with specify delays from the tt Liberty (generated by `make commit-models`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the tests (`make test`), among them the check of this README's commands, their own inputs in tests/cases (router channels in tests/cases/router, peer cases in tests/cases/peer), planted faults in tests/faults |
| .ci/run | the CI script: installs, builds, signs off, tests and prints each step's time |
