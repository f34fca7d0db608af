# wamul

wamul draws, checks and characterises the transistor-level cells of one block on SKY130A: the 8x8 ripple-carry array multiplier of the Comparative Study of Approximate Multipliers (Section 4.1), with exact mirror adders in the upper half of the product and approximate mirror adders (AMA1, AMA4) in the lower half. The cells sit on the unithd template of sky130_fd_sc_hd, so you can place them in rows beside the kit's own taps, fills and gates.

## Getting started

You need a machine with sky130A under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, ngspice, KLayout, OpenROAD and OpenSTA, Icarus Verilog and the sign-off tool `signoff` on the path. Two commands do all the set-up on a fresh machine.

```
make signoff    # installs the Python environment, draws and characterises every built cell, routes, proves and times the library block, runs signoff
make test       # installs the Python environment, draws every built cell, routes the library block and runs the EM4 study if they have not run yet, runs the tests
```

`signoff` is the project's sign-off tool and is not part of this repository. It judges the layouts, the schematics, the views and the benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, so the library is not signed off yet.

## Cells

Nine cells of release 1 are built. Each has a schematic in `cells/`, a layout source in `wamul/cells/` and a datasheet in `doc/datasheets/` that sets it beside its nearest kit cell. The others of the release stand in `signoff/pending`.

| cell | function | transistors | width (sites) | kit cell (sites) |
|---|---|---|---|---|
| nand2_1 | Y = !(A&B) | 4 | 3 | sky130_fd_sc_hd__nand2_1 (3) |
| aoi21_1 | Y = !((A1&A2)\|B1) | 6 | 11 | sky130_fd_sc_hd__a21oi_1 (4) |
| mfa_1 | exact full adder, mirror topology (COUT = majority, SUM = A^B^CIN) | 28 | 19 | sky130_fd_sc_hd__fa_1 (16) |
| ama1_1 | approximate full adder AMA1, fully complementary stages (COUT = B\|(A&CIN), SUM = CIN&!(A^B)) | 20 | 14 | sky130_fd_sc_hd__fa_1 (16) |
| ama4_1 | approximate full adder AMA4, fully complementary stages (COUT = A, SUM = CIN&(!A\|B)) | 15 | 12 | sky130_fd_sc_hd__fa_1 (16) |
| nand2_2 | Y = !(A&B), double drive | 4 | 5 | sky130_fd_sc_hd__nand2_2 (5) |
| nor2_1 | Y = !(A\|B) | 4 | 7 | sky130_fd_sc_hd__nor2_1 (3) |
| oai21_1 | Y = !((A1\|A2)&B1) | 6 | 6 | sky130_fd_sc_hd__o21ai_1 (4) |
| aoi22_1 | Y = !((A1&A2)\|(B1&B2)) | 8 | 9 | sky130_fd_sc_hd__a22oi_1 (6) |

## Commands

| command | what it does |
|---|---|
| `wamul cell CELL --out build` | draws CELL from `wamul/cells/CELL.py` and `cells/CELL.cdl`, writes `build/CELL.gds`, `build/CELL.mag` and `build/lef/CELL.lef` |
| `wamul char CELL --corners tt,ss --out build` | has `signoff extract` write `build/extracted/CELL.spice`, simulates it at each corner and writes `build/liberty/CORNER/CELL.lib` and the merged `build/liberty/wamul_CORNER.lib`; without `--out` it writes `liberty/` |
| `wamul char KITCELL --corners tt,ss --out build/study` | the same for a cell of the kit's fixed set (for example sky130_fd_sc_hd__fa_1), into `build/study/liberty/CORNER/KITCELL.lib` and the merged `build/study/liberty/kit_CORNER.lib`; kit cells never go into `liberty/` |
| `wamul lib --build build` | merges the views into `build/lef/wamul.lef`, `build/liberty/wamul_CORNER.lib` and `build/verilog/wamul.v`, and writes each cell's Verilog model with a specify block taken from the tt Liberty |
| `wamul check [CELL ...]` | redraws every built cell whose GDS is missing or older than its sources, runs signoff's drawn checks (drc, abutment, lvs, pex, lef, original) and passes its verdict on unchanged; with cell names it ends with each named cell's own items, the shared abutment rows and a one-line count of them |
| `python -m wamul.geometry.feol GDS ...` | runs the front-end rules of the kit's KLayout deck on each GDS file and prints each file's violations by rule, or clean; it exits non-zero on any violation or on a file, tool or report it can't read |
| `wamul size CELL` | runs the sizing study of CELL at tt over the loads and slews of its skew_range row (nand2_2, nor2_1, oai21_1 and aoi22_1 have none and take the central cells' points with the loads scaled by the drive); it draws and extracts the pick and runs it over the same points, beside the kit cell where it has one. For the adders it also repeats the study on each pick's parasitics and splits each arc at the output inverters |
| `wamul metrics VARIANT` | prints the error metrics of the array variant EE, EM1 or EM4 from the Python model |
| `wamul block VARIANT` | the study run of the array variant ee, em1 or em4: routes the library's array and the same array from kit cells with one flow, characterises the kit cells, proves, times and measures both, and writes `doc/study_VARIANT.md` (see the block's guide) |
| `wamul block VARIANT --netlist --out build/block` | writes the structural Verilog of the array variant ee, em1 or em4 under `build/block/VARIANT/` and prints its cell counts |
| `wamul block lib --out build/block` | writes the structural Verilog of the library block and prints its cell counts |
| `wamul block VARIANT --routed build/block/lib` | also simulates the routed library block in Icarus Verilog over all 65536 operand pairs, fails on the first product that differs from the Python model, prints the four error metrics beside the model's, and prints the worst path of the array at tt and ss with the block's area and cell count |
| `make char`, `make lib` | the two commands above for every built cell, writing under `build/` |
| `make benchmark` | `make char` timed, with the core count and a projection of the whole release. `WORKERS=N` sets the number of ngspice processes at once for it and for `make char`; left empty, as CI leaves it, there is one per core that the command may run on |
| `make metrics-benchmark` | times `wamul metrics em1 --exhaustive` on one core against its 2 s bar |
| `make views` | copies the LEF, Liberty and Verilog views from `build/` into `lef/`, `liberty/` and `verilog/` for commit |
| `make block` | writes the library block's netlist and routes it with OpenROAD-flow-scripts (`flow/route.sh`) into `build/block/lib/`; `FLOW_CORES=N` sets the flow's cores, one per core by default |
| `make prove` | runs `wamul block em1` and `wamul block em4` with `--routed build/block/lib` |
| `make study-em4`, `make study-em1`, `make study` | run `wamul block em4`, `wamul block em1` or both with `--cores $(FLOW_CORES)`. CI runs `make study-em4` |

Every generator writes under `build/`, and each file has one writer: `wamul cell` the layout and LEF, `wamul char` the Liberty, and `make lib` the Verilog models and merged files. Run `make char views` before you commit a change that moves a view, because signoff's rebuilt check compares each committed view with its fresh copy. CI characterises every built cell from scratch.

## Characterisation

`wamul char` simulates the netlist that `signoff extract` writes, the one that signoff's own checks simulate, with the models of the corner's section of `libs.tech/combined/sky130.lib.spice`.

| item | setting |
|---|---|
| corners | tt (1.80 V, 25 C) and ss (1.60 V, 100 C); ff (1.95 V, -40 C) on request |
| thresholds | 50 % for delay, 20 % to 80 % for slew, slew derate 1.0 |
| input edge | a straight ramp of the slew divided by 0.6 |
| input history | each rising input edge starts from the settled state and each falling edge follows 8 ns after it. A node inside a series stack drifts on leakage while the inputs hold, so after a longer hold the edge that a falling input causes can be slower than the tables in every cell except nand2_1 and nand2_2 |
| input slews | 0.01, 0.025, 0.05, 0.1, 0.25, 0.6 and 1.5 ns |
| loads of a drive-1 cell | 0.0005, 0.002, 0.006, 0.012, 0.025, 0.05 and 0.1 pF, scaled by the drive |
| timing groups | one per input, output and sense; each point is the slowest side state that gives that sense |
| pin capacitance | charge over swing at 50 ps and 6 fF, the larger of rise and fall over the side states |
| leakage | every input state at a gmin of 1e-15 S, and the cell value as their mean |
| internal energy | supply charge times VDD, less leakage and less the load's C·VDD² where the output rises |
| internal power groups | one per input and output. Each edge's energy over the whole table comes from the side state that is slowest at 50 ps and 6 fF, divided among the outputs that the input edge switches in that state, so an edge that switches SUM and COUT is booked once. Where an input reaches SUM in both senses, the group holds the mean of the two senses weighted by their counts of side states, because OpenSTA averages groups of one pin |
| silent input edges | an input edge that switches no output still moves internal nodes. Its energy, the mean over the side states where it is silent, is booked as input-pin internal power with a when condition naming those states, over the input slew, at a load of 6 fF on each output. Each edge runs from its own DC start with the input at its starting level, because a node that floats in that state (aoi21_1's pull-up node with A1 and A2 high) otherwise keeps the level that the previous edge left |
| leakage subtracted from an edge | the mean supply current over the last nanosecond before each input edge |
| energy span of an edge | from the input edge to the next one, and at least six output slews past the output's crossing, so that the tail of a slow edge is not taken for leakage |

Every side state is first simulated at the four corners of the table and at the skew point (50 ps, 6 fF), with a copy of the cell for each of these probe points in one transient. Only the slowest state, with any state within 5 % of it at a probe point, is simulated over the whole grid. There each point runs as a transient of its own, and the probes place its output edges by bilinear interpolation between the table corners. Time points are forced from the start of each input edge to past its output edge: 20 spread evenly up to a window around the predicted output edge, and one every ninth of the predicted output slew inside that window. Between the edges the step is free to grow, because one transient shared by all 49 points steps every copy at the pace of the fastest edge, which took five to ten times as long. Against a plain transient with a largest step of 1 ps, the grid of ama1_1's A to SUM arc (positive sense) at tt agrees within 0.31 % on every delay and slew (`tests/test_grid_step.py`). A point whose 20 %, 50 % or 80 % crossing falls outside its window is simulated again in a shared transient, and `wamul char` says so.

One ngspice process, single-threaded and in a run folder of its own under `build/char/`, runs one batch: one cell, corner, arc and side state, at the probe points or over the grid. A pool runs one process per core. Each progress line of the pool's workers is written whole, in one write under one lock, so that lines never run together on any number of cores. The decks load the corner's section of the model library as its include lines, because ngspice takes about 8 s to read the file through a `.lib` card. The Verilog models take their specify delays from the tt tables at 50 ps and 6 fF, which are grid points.

## Error metrics

`wamul metrics` runs the Python model of the 8x8 array and prints its error metrics beside the row of Table 3 of the Comparative Study of Approximate Multipliers (Section 4.1). The study's figures come from a 65 nm design and are printed as context, not as a target. EE is exact throughout, and EM1 and EM4 put AMA1 or AMA4 in the 21 full adders whose weight is 7 or less. The half adders stay exact.

The adder functions come from `wamul/model/truth_tables.toml`, the transcription of Table 1 (Section 3). The catalog derives the Liberty and Verilog functions of mfa_1, mfa_2, ama1_1 and ama4_1 from the same file, so a wrong row shows up in the model and in the views at once. The file also states how many rows of each table are wrong and how many SUM and COUT outputs are wrong. `wamul metrics` refuses a table whose counts differ from these.

| command | what it does |
|---|---|
| `wamul metrics VARIANT --exhaustive` | runs all 65536 operand pairs |
| `wamul metrics VARIANT --samples N --seed S` | draws N pairs at random (4096 pairs and seed 1 by default) and says that it sampled |
| `wamul metrics VARIANT --tables FILE` | reads the truth tables from FILE instead of the package's |

| metric | definition |
|---|---|
| ER | share of operand pairs whose product is wrong |
| MED | mean absolute error distance over all pairs |
| NMED | MED divided by 255 x 255, the largest exact product |
| MRED | mean relative error distance over the pairs whose exact product is not zero (65025 pairs in an exhaustive run) |

`wamul metrics ee --exhaustive`, `wamul metrics em1 --exhaustive` and `wamul metrics em4 --exhaustive` printed these figures.

| variant | ER | MED | NMED | MRED | Table 3 (65 nm): ER, MED, NMED, MRED |
|---|---|---|---|---|---|
| EE | 0 | 0 | 0 | 0 | 0, 0, 0, 0 |
| EM1 | 0.961 | 247.4 | 3.80e-3 | 8.77e-2 | 0.970, 255, 3.93e-3, 8.55e-2 |
| EM4 | 0.961 | 101.4 | 1.56e-3 | 3.37e-2 | 0.970, 111, 1.71e-3, 3.64e-2 |

An unknown variant stops the command with exit code 2 and lists the known ones. A truth-table file that is missing or garbled stops it with exit code 1 and a message that names the file. `benches/metrics_benchmark.py` times the exhaustive EM1 run on one core and exits non-zero if it takes 2 s or more.

## Front-end rules

signoff's drc check does not hold the source and drain rule poly.7 (0.25 um of diffusion past a gate) where a diffusion steps to a narrower width: it passed cells whose shared p drain stepped 0.195 um past the wider gate. The kit's own deck, `libs.tech/klayout/drc/sky130A.lydrc`, holds poly.7 among its front-end rules, which it runs only with its FEOL switch on. `wamul.geometry.feol` writes a copy of that deck with the front-end rules on and the back-end rules off into a temporary folder outside the project, runs it in KLayout and reads the report. A report without a poly.7 category, a missing or garbled GDS or report, a KLayout failure, or a run still going after 900 one-second polls stops the check.

`tests/test_feol.py` runs it in CI on every built cell, on two abutted rows that hold every cell as drawn, mirrored and flipped, and on the routed library block, and each must be clean. It also holds a 0.15 um gate with 0.245 um and 0.25 um of diffusion on each side, plain and stepping to a narrower width, to the deck's verdict. The layout sources keep the same rule: a region between two devices of different widths is at least 0.325 um long, poly.4 from the narrower gate and poly.7 past the wider one, and `Cell.check` refuses any gate with less than 0.25 um of diffusion beside it.

## The library block

The library block, `wamul_lib_block`, holds the EM1 and EM4 arrays side by side on shared operand ports, placed and routed from the library's cells. `doc/block.md` gives the mapping of the array onto the cells, the cell counts of each variant and the flow's settings. signoff's routed check judges its DRC and LVS, and CI proves both arrays over every operand pair.

## Planted faults

signoff's faults check applies each patch of `tests/faults/` to a copy of the project, runs its build and expects a check that passed to fail. Every patch says in its first lines that it is a deliberate test bug.

| fault | patch | build | must fail |
|---|---|---|---|
| rebuilt_width | nand2_1's p-channel widths narrowed in the layout source and the CDL | `make char lib CELLS=nand2_1` | rebuilt, because the committed Liberty is stale |
| ama4_swap_a_cin | A and CIN of ama4_1 exchanged in its CDL and its layout source | `make cells` | logic, because COUT then follows CIN |
| truth_table_row_flip_logic | COUT of AMA4 row 010 flipped in the truth table | `make lib views` | logic, because the regenerated Verilog and Liberty functions no longer match the transistors |
| truth_table_row_flip_count | the same flip | none (the table test is the command) | the table test, which counts COUT errors apart from SUM errors |
| say_two_writes | `say()` of `wamul/progress.py` back to a plain `print()` without its lock | none (the progress-line test is the command) | the progress-line test, whose many threads then run their lines together |

`tests/test_block_proof.py` applies one more patch itself, `tests/faults/ama4_swap_a_b.patch`, to a copy of the routed netlist. It exchanges the A and B pins of the ama4_1 adder of row 1, column 1 in the EM4 array, and the proof must then fail and name the first operand pair whose product differs. An exact adder would not show the swap, because its function is symmetric in A and B.

The row flip keeps the table at three wrong rows, because row 010 is already wrong in SUM. Only a count of each output's errors gives it away. `make lib` takes every output function of the merged Liberty from the truth tables, so this fault needs no ngspice.

## Corners

CI builds the tt and ss corners (`signoff/corners_base.toml`) and compares their committed views with fresh ones. A library of a corner that CI does not build, such as ff, cannot be compared that way, so each cell group of every committed Liberty file must carry the hash of the extracted netlist it was characterised from, and a test in CI must compare those hashes with the netlists it has just extracted. Neither the ff library nor that test exists yet, and the pending list says so.

## Layout

| path | contents |
|---|---|
| `wamul/geometry/` | layer and rule tables, shapes, GDS and .mag writers |
| `wamul/cells/` | device generators and one layout source per cell |
| `wamul/views/` | LEF and Verilog writers, Liberty reader, library merge |
| `wamul/char/` | characteriser, Liberty writer, sizing study |
| `wamul/model/` | adder truth tables, array model and error metrics |
| `cells/` | CDL schematics, one file per cell, with the sizes of each study |
| `lef/`, `liberty/`, `verilog/` | committed views |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `benches/` | SPICE testbenches and the characterisation benchmark |
| `wamul/block/` | array netlists, exhaustive proof and timing of the routed block |
| `flow/` | OpenROAD-flow-scripts configuration of the library block |
| `doc/` | datasheets, the block's guide and the design review |
| `tests/` | tests, with their own inputs in `tests/cases/` and fault patches in `tests/faults/` |
