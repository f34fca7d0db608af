# aoi21_1

aoi21_1 is an AND-OR-invert gate, Y = !((A1&A2)|B1), with 6 transistors in the schematic. On the n-channel side, A1 and A2 in series (A1 next to Y) pull Y low in parallel with B1. On the p-channel side (pfet_01v8_hvt), A1 and A2 in parallel feed the node p1 from VPWR, and B1 connects p1 to Y. You can find the schematic in `cells/aoi21_1.cdl`. Its port order is A1 A2 B1 VGND VNB VPB VPWR Y.

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 0 |
| x | x | 1 | 0 |

aoi21_1 balances its rise and fall at the cost of area. It is 11 sites wide against the 4 sites of sky130_fd_sc_hd__a21oi_1, so you must plan 7 more sites per instance than for the kit cell. The widths and areas below are those of the generated tables in Characterised figures. The layout draws the 6 transistors as 15 fingers, and the kit cell's count is that of its extracted netlist.

| cell | transistors | width (sites) | width (um) | area (um²) |
|---|---|---|---|---|
| aoi21_1 | 6 | 11 | 5.06 | 13.76 |
| sky130_fd_sc_hd__a21oi_1 | 6 | 4 | 1.84 | 5.00 |

## Sizing study

The sizes are chosen to keep the rising and the falling delay of each arc close together over the loads and input slews that the cell meets in the array. The study simulates at tt (1.80 V, 25 C) on the aoi21_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist. The switching input is a straight ramp, and delays are taken at 50 % of VDD. The skew of an arc is abs(tplh - tphl) as a percentage of the mean of the two, with each edge taken at the arc's slowest side state. The A1 and A2 arcs have one sensitising state (the other A input at 1, B1 at 0), and the B1 arc has three (A1 A2 = 00, 01 and 10). The specification holds the worst arc to 10 % in two rows.

| row | load (fF) | input slew, 20 % to 80 % (ps) | ramp, 0 to 100 % (ps) | limit |
|---|---|---|---|---|
| skew_aoi21_1 | 6 | 50 | 83.33 | 10 % |
| skew_range_aoi21_1 | 3, 6, 10 and 15 | 20, 50 and 150 | 33.33, 83.33 and 250 | 10 % at each of the 12 points |

The study judges a candidate by its worst skew over the bench's point and the 12 points of the range, and it aims for 5 % on that figure to leave room for the extracted layout. You can repeat it from the project's root:

```
wamul size aoi21_1
```

This command made every figure of this section. It writes each ngspice run under `build/sizing/aoi21_1/` and its table to `build/sizing/aoi21_1/table.md`. Slews below are from 20 % to 80 %, and sizes are given as fingers x finger width in um.

The study ran on the skew bench as it was before commit a8a18a8. That bench took every falling-input edge 1.3 ns after the rising one and none from the settled state, so `wamul size aoi21_1` on this checkout gives other figures. On the present bench the chosen sizes, as the study builds them (the plain schematic, one device per finger), read 5.18 % at the bench's point, past the study's aim of 5 %, and 15.54 % at 3 fF and 150 ps, where the tables below give 3.45 % and 13.30 %. The figures of the drawn cell on the present bench are given under Skew after extraction.

### Candidates

The layout source draws A1 and A2 with 2 n-channel and 3 p-channel fingers each, and B1 with 1 n-channel and 4 p-channel fingers. The study keeps those counts and searches a fixed grid of finger widths. A1 and A2 form the n-channel series stack and share one width of 0.42 or 0.50 um. The p-channel fingers of A1 and of A2 each take 0.90 or 1.00 um, and those of B1 take one of 0.60, 0.65, 0.75, 0.80, 0.85, 0.90 and 0.95 um. B1 keeps its single n-channel finger of 0.42 um, because its fall through that one device is the edge that the p network has to match. This gives 56 candidates, all of them 10 poly columns and an estimated 11 sites wide.

The study asks the layout source to draw each candidate and sets aside the 8 that it refuses. These are the candidates with the B1 p fingers at 0.65 um. At that width the li1 that brings Y up a B1 drain comes within 0.140 um of the VPWR rail, under the 0.17 um of li.3.

The study ran when the layout source refused only those 8. On this checkout the layout source also refuses 46 others by poly.7, every remaining candidate whose p fingers differ in width where A1 meets B1 or B1 meets A2. At each of these meetings the two fingers share a p1 region 0.27 um long, so the p diffusion would step within 0.25 um of the wider gate. `wamul size aoi21_1` on this checkout therefore compares only two candidates, the pick (A1 and A2 n at 2 x 0.42 um, every p finger at 0.90 um) and the same p widths with the 0.50 um stack, and numbers them afresh. The rest of this section describes the study's run of 48 candidates. Every candidate of its table except the pick is among those that the layout source refuses on this checkout (candidates 9, 10, 20, 3, 5, 22 and 47).

The remaining 48 candidates run at the bench's point and at the 12 points of the range with one device per finger, as the extracted netlist has them. The models are binned by width, so a folded device does not behave like one transistor of its total width. The table gives the best candidates, the previous sizes (candidate 22) and the best candidate with the wider stack. The A1, A2 and B1 columns give the skew of each arc at the bench's point, and the gate width is the sum over all fingers.

| # | A1, A2 n | A1 p | A2 p | B1 p | gate width (um) | A1 skew (%) | A2 skew (%) | B1 skew (%) | worst over the range (%) | at |
|---|---|---|---|---|---|---|---|---|---|---|
| 9 | 2 x 0.42 | 3 x 0.90 | 3 x 1.00 | 4 x 0.85 | 11.20 | 1.36 | 0.17 | 0.55 | 13.07 | 3 fF, 150 ps (B1) |
| 10 | 2 x 0.42 | 3 x 0.90 | 3 x 1.00 | 4 x 0.90 | 11.40 | 3.50 | 2.47 | 2.71 | 13.25 | 3 fF, 20 ps (A1) |
| 4 (pick) | 2 x 0.42 | 3 x 0.90 | 3 x 0.90 | 4 x 0.90 | 11.10 | 3.45 | 2.49 | 1.02 | 13.30 | 3 fF, 150 ps (B1) |
| 20 | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 4 x 0.80 | 11.30 | 3.65 | 2.27 | 1.72 | 15.04 | 3 fF, 150 ps (B1) |
| 3 | 2 x 0.42 | 3 x 0.90 | 3 x 0.90 | 4 x 0.85 | 10.90 | 1.32 | 4.72 | 3.11 | 15.09 | 3 fF, 150 ps (B1) |
| 5 | 2 x 0.42 | 3 x 0.90 | 3 x 0.90 | 4 x 0.95 | 11.30 | 5.45 | 0.41 | 0.89 | 15.60 | 3 fF, 20 ps (A1) |
| 22 (previous) | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 4 x 0.90 | 11.70 | 8.23 | 2.53 | 2.80 | 18.74 | 3 fF, 20 ps (A1) |
| 47 | 2 x 0.50 | 3 x 1.00 | 3 x 1.00 | 4 x 0.95 | 12.22 | 4.03 | 10.67 | 2.95 | 19.06 | 3 fF, 150 ps (A2) |

Every rise of Y passes through two p-channel devices in series, an A device and B1, so the p widths set the figure. The worst point is either 3 fF at 150 ps or 3 fF at 20 ps, and the two pull the widths in opposite directions. With A1 and A2 at 0.90 um, B1 at 0.85 um reads worst on the B1 arc at 150 ps (15.09 %), 0.90 um brings that point down to 13.30 %, and 0.95 um moves the worst point to the A1 arc at 20 ps (15.60 %). The wider stack speeds the A falls, so at the same p widths it reads worse over the range, with A2 worst at 3 fF and 150 ps.

### Pick

The study ranks the candidates whose figure is within its aim of 5 %, then those within 10 %, and checks up to three of them. No candidate of the grid holds 10 % over the range (the lowest figure is 13.07 %), so none is ranked, and the study checks one fallback instead. From the 7 candidates within 5 % at the bench's point it takes those within 0.5 points of the lowest figure, here candidates 9, 10 and 4. All three take 11 sites, and the fallback is the one with the least gate width, candidate 4 at 11.10 um. It is the only checked candidate, so it is the pick as the checked candidate of the lowest figure, and the study reports the range as not met. At the bench's point the pick is within the aim, at 3.45 % on the A1 arc.

| arc | slowest side state | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| A1 to Y | A2 = 1, B1 = 0 | 81.1 | 83.9 | 3.45 |
| A2 to Y | A1 = 1, B1 = 0 | 87.9 | 85.7 | 2.49 |
| B1 to Y | A1 A2 = 10 | 71.5 | 70.7 | 1.02 |

The check runs the pick over the range again, one device per finger, first plain and then with extra capacitance to VGND on Y and on each of the internal nodes n1 and p1. The extra capacitance stands in for the wiring and diffusion that the schematic lacks. The study does not extract its candidates, so the figures on the drawn cell are signoff's, given under Skew after extraction.

| extra on Y (fF) | extra on n1 and p1 (fF) | bench's point (%) | worst over the range (%) | at | points over 10 % |
|---|---|---|---|---|---|
| 0 | 0 | 3.45 | 13.30 | 3 fF, 150 ps (B1) | 5 of 12 |
| 1 | 0.5 | 2.61 | 12.89 | 3 fF, 150 ps (B1) | 5 of 12 |
| 2 | 1 | 3.38 | 12.41 | 3 fF, 150 ps (B1) | 4 of 12 |

Extra capacitance lowers the worst point slightly, because the late start of the rise (see below) is then a smaller share of a longer delay.

### Chosen size

The pick is in `cells/aoi21_1.cdl` and in `wamul/cells/sizes.py`, which the layout source reads. The CDL gives each transistor at its total width, 2.7 um for the p devices of A1 and A2. The previous sizes are those of commit 50c0b79.

| input | n-channel, previous | n-channel, chosen | p-channel, previous | p-channel, chosen |
|---|---|---|---|---|
| A1 | 2 x 0.42 | 2 x 0.42 | 3 x 1.00 | 3 x 0.90 |
| A2 | 2 x 0.42 | 2 x 0.42 | 3 x 1.00 | 3 x 0.90 |
| B1 | 1 x 0.42 | 1 x 0.42 | 4 x 0.90 | 4 x 0.90 |

The finger counts are unchanged, so the cell stays 11 sites wide and the range cost no area. The total gate width drops from 11.70 um to 11.10 um. The narrower A p devices pay for the previous worst point of the range, 3 fF at 20 ps on the A1 arc, where the rise is the fast edge and a narrower device slows it. At that point the study's figure drops from 18.74 % to 13.21 %, and on the bench before commit a8a18a8 signoff's drops from 16.17 % to 10.23 %. At the bench's point the A1 skew in the study drops from 8.23 % to 3.45 %. Narrower A p devices also slow the rise at 150 ps, where the rise is the slow edge, so the 150 ps points now hold the figure back.

### Where the range is not met

aoi21_1 is a single stage, so each edge of an arc is one network switching Y. The drawn cell fails at the four points of the slowest input slew, 150 ps. After extraction the rise is the slow edge there on every arc at every load. A2 rises in 136.2 ps and falls in 117.0 ps at 3 fF (15.14 %) and reads 13.08 % to 14.16 % from 6 fF to 15 fF, and B1 reads 13.56 % at 3 fF. On the bench before commit a8a18a8 the study's plain check finds these four points and 3 fF at 20 ps over 10 %, with B1 rising in 92.5 ps and falling in 81.0 ps at 3 fF (13.30 %).

A rising output starts with a falling input, and the hvt p devices conduct only once that input has come down past their threshold. A slow ramp gets there late, and at a small load the output edge itself is short, so the late start is a large share of the delay. The n devices have the standard threshold and start the fall earlier in a rising ramp. The rise also runs through two p devices in series, an A device and B1.

At 3 fF and 20 ps the skew has the other sign, and A1 falls slower than it rises. Its fall runs through both devices of the n stack. In the study it falls in 60.1 ps and rises in 52.7 ps (13.21 %). After extraction it falls in 72.4 ps and rises in 65.3 ps after the short hold, which the bench before commit a8a18a8 read as 10.23 %. From the settled state it rises in 69.5 ps, so the present bench reads 4.06 % on A1 there. Wider p devices speed the rise at every slew, so widening them for the 150 ps points also widens the gap at 20 ps. Within the grid no candidate reads below 13.07 % over the range.

The row skew_range_aoi21_1 is therefore not met, and it stands in signoff's pending list with this reason. The row skew_aoi21_1 at 50 ps and 6 fF is met, at 5.69 % after extraction (A2 to Y).

## Layout

The layout source is `wamul/cells/aoi21_1.py`. The cell is 11 sites (5.06 um by 2.72 um, 13.76 um²) wide. sky130_fd_sc_hd__a21oi_1 is 4 sites (1.84 um, 5.00 um²), so the skew target costs 7 sites, 2.75 times the kit cell's area.

The p row is one diffusion under all ten columns, in the order A1 A1 A1 B1 B1 B1 B1 A2 A2 A2. Each p finger hangs from the top edge of the diffusion. With the new sizes all ten fingers are 0.90 um deep, so the row has one depth, where the previous sizes stepped it between the 1.00 um A fingers and the 0.90 um B1 fingers. Each input's fingers are joined by one poly bar in the middle band, so every input has one contact and one pin on the track at y = 1.19 um. The n devices form three islands under columns 1 and 2 (A1), 5 (B1) and 9 and 10 (A2). The folded A1-A2 stack is split between the two outer islands, and its node n1 is strapped on met1 along the n row. The node p1 is strapped on met1 along the p row, because the VPWR ties to the rail would cut an li1 strap. Y gathers on an li1 strap under the p row, which takes the Y drains of the A1 and B1 islands up through the middle band. The met1 straps appear as obstructions in the LEF.

The new widths keep the columns, the islands, the straps and the pin landings of the previous sizes. The outline and the pins in the LEF are therefore unchanged, and only the antenna gate areas of A1 and A2 are smaller.

## Skew after extraction

signoff runs `benches/skew.sp` at tt on the netlist that `signoff extract` writes from the drawn cell (Magic, wiring capacitance only). The bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge, and keeps the slower of the two. The figures below come from `signoff sim signoff/wamul.toml skew --corner tt` on commit a8a18a8, read from the bench's log of each point, which it writes under `build/signoff/wamul.sim.skew/spec/skew/` (`tt` for the bench's point and `tt_cload_LOAD_ramp_RAMP` for the range). At the bench's point, 50 ps and 6 fF, all three arcs are within the specification's 10 %.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A1 to Y | 98.2 | 96.3 | 2.03 |
| A2 to Y | 109.2 | 103.2 | 5.69 |
| B1 to Y | 84.4 | 81.0 | 4.07 |

The row skew_aoi21_1 is met at 5.69 % (A2 to Y).

Over the range the worst arc at each point reads as follows.

| load, slew | worst arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | B1 to Y | 57.3 | 54.9 | 4.18 |
| 6 fF, 20 ps | A1 to Y | 85.0 | 86.7 | 1.93 |
| 10 fF, 20 ps | A2 to Y | 115.8 | 112.3 | 3.10 |
| 15 fF, 20 ps | A2 to Y | 141.0 | 134.9 | 4.44 |
| 3 fF, 50 ps | B1 to Y | 68.7 | 63.9 | 7.24 |
| 6 fF, 50 ps | A2 to Y | 109.2 | 103.2 | 5.69 |
| 10 fF, 50 ps | A2 to Y | 129.6 | 121.7 | 6.29 |
| 15 fF, 50 ps | A2 to Y | 154.8 | 144.4 | 7.01 |
| 3 fF, 150 ps | A2 to Y | 136.2 | 117.0 | 15.14 |
| 6 fF, 150 ps | A2 to Y | 151.8 | 131.8 | 14.16 |
| 10 fF, 150 ps | A2 to Y | 172.3 | 150.5 | 13.52 |
| 15 fF, 150 ps | A2 to Y | 197.6 | 173.3 | 13.08 |

The worst is 15.14 % at 3 fF and 150 ps (A2 to Y), and 4 of the 12 points are over the specification's 10 %, the four at 150 ps. The table gives only the worst arc. At 3 fF and 150 ps B1 to Y is over as well, at 13.56 %.

Every rise of an A arc is 4.0 to 6.1 ps slower from the settled state than after the short hold, and the two histories of every other edge differ by at most 2.1 ps. While Y is low, p1 follows it down through the p device of B1 and sinks further on leakage, so the falling A input must charge it from a lower level. This takes 3 fF at 20 ps below 10 % and puts the 150 ps points further over. On the bench before commit a8a18a8, signoff's run on commit 50c0b79 read the previous sizes at 16.17 % at 3 fF and 20 ps, with 4 of 12 points over 10 %.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet aoi21_1 --build build --extract --previous build/previous --workers 2
```

from the Liberty that `wamul char aoi21_1 --corners tt,ss --out build --workers 2` had written into `build/liberty/`, beside the Liberty of the previous sizes (commit 50c0b79) in `build/previous/liberty/`. The `--extract` option has signoff write the kit cell's netlist first (`signoff extract signoff/wamul.toml sky130_fd_sc_hd__a21oi_1`). The kit cell runs on the same testbench as aoi21_1, so you can compare the cells row by row. To refresh the tables, run both commands again and replace the generated part, from its heading to the end of the page, with the new output.

The previous sizes are characterised by the same wamul char as the new sizes, so both sets of rows book energy by the same rule. To rebuild their Liberty, make a git worktree of commit 50c0b79 and copy this checkout's `wamul/char/*.py` and `wamul/cells/kit.py` into it. From the worktree, run this checkout's `.venv/bin/python -m wamul.cli cell nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --out build`, which draws the cells with the worktree's own layout sources, and then `.venv/bin/python -m wamul.cli char nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --corners tt,ss --out FOLDER --workers 4`, which characterises the netlists that `signoff extract` writes from those layouts. Copy `FOLDER/liberty/tt/` and `FOLDER/liberty/ss/` into `build/previous/liberty/`.

At tt the Liberty gives the falls of signoff's skew bench after extraction at 50 ps and 6 fF within 0.1 ps, and the B1 rise as well (84.3 ps against 84.4 ps). The rise of an A arc depends on how long the input was high before it falls (see Skew after extraction). wamul char lowers the input about 8 ns after raising it, so the Liberty holds a slower rise than the bench after its short hold, and a rise after a longer hold is slower still. A1 rises in 95.3 ps, where the bench reads 93.8 ps after the short hold and 98.2 ps from the settled state, and A2 in 106.4 ps against 105.0 ps and 109.2 ps. The bench keeps the slower rise, so the Liberty reads 0.93 % on A1 and 3.15 % on A2 against the 2.03 % and 5.69 % that signoff judges. The worst arc in the Liberty is B1 at 4.04 %. The figure held to the specification's 10 % is the skew bench's.

Against the previous sizes, the narrower A p devices slow the A1 rise from 91.6 ps to 95.3 ps and the A2 rise from 102.0 ps to 106.4 ps. The B1 rise runs through the same devices and slows from 80.7 ps to 84.3 ps, while no fall moves by more than 1.2 ps. At ss (1.60 V, 100 C) every arc falls slower than it rises, and the skew is 22.68 % on A1, 20.20 % on A2 and 9.66 % on B1, against 28.41 %, 26.14 % and 14.34 % with the previous sizes. The specification sets the skew target at tt only, so you should expect this spread in a slow-corner timing run. The narrower devices also lower the input capacitance at tt of A1 from 5.17 fF to 4.89 fF and of A2 from 4.97 fF to 4.69 fF, and the energy of those arcs by 0.6 fJ to 0.7 fJ. Leakage stays at 5.49 pW at tt.

The kit cell rises 2.3 to 3.5 times as slowly as it falls, with 78 % to 111 % skew at tt. Its rise is 1.8 to 2.0 times that of aoi21_1 on every arc, while its fall takes 76 % to 79 % of the aoi21_1 fall on the A arcs and 60 % on B1. aoi21_1 pays for this with 1.9 to 2.1 times the input capacitance of the kit cell and 1.9 to 2.3 times its switching energy. Its wider devices also leak 3.6 times as much at tt (5.49 pW against 1.51 pW), while at ss the two cells leak about the same (6.34 pW against 6.44 pW).

### aoi21_1, aoi21_1 previous and sky130_fd_sc_hd__a21oi_1

Generated by wamul datasheet (`python -m wamul.char.datasheet aoi21_1 --build build --extract --previous build/previous --workers 2`) from build/liberty/tt/aoi21_1.lib, build/liberty/ss/aoi21_1.lib, build/previous/liberty/tt/aoi21_1.lib, build/previous/liberty/ss/aoi21_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__a21oi_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| aoi21_1 | 11 | 5.06 | 13.76 |
| aoi21_1 previous | 11 | 5.06 | 13.76 |
| sky130_fd_sc_hd__a21oi_1 | 4 | 1.84 | 5.00 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A1 to Y | tt | aoi21_1 | 95.3 | 96.2 | 0.93 | 29.86 |
| A1 to Y | tt | aoi21_1 previous | 91.6 | 97.4 | 6.07 | 30.50 |
| A1 to Y | tt | sky130_fd_sc_hd__a21oi_1 | 173.8 | 76.4 | 77.89 | 12.84 |
| A1 to Y | ss | aoi21_1 | 131.7 | 165.4 | 22.68 | 24.50 |
| A1 to Y | ss | aoi21_1 previous | 126.0 | 167.7 | 28.41 | 25.05 |
| A1 to Y | ss | sky130_fd_sc_hd__a21oi_1 | 248.0 | 118.2 | 70.87 | 10.67 |
| A2 to Y | tt | aoi21_1 | 106.4 | 103.1 | 3.15 | 34.96 |
| A2 to Y | tt | aoi21_1 previous | 102.0 | 104.3 | 2.26 | 35.62 |
| A2 to Y | tt | sky130_fd_sc_hd__a21oi_1 | 191.8 | 78.7 | 83.64 | 15.43 |
| A2 to Y | ss | aoi21_1 | 146.4 | 179.3 | 20.20 | 28.33 |
| A2 to Y | ss | aoi21_1 previous | 139.7 | 181.7 | 26.14 | 28.89 |
| A2 to Y | ss | sky130_fd_sc_hd__a21oi_1 | 273.5 | 124.1 | 75.16 | 12.67 |
| B1 to Y | tt | aoi21_1 | 84.3 | 81.0 | 4.04 | 20.75 |
| B1 to Y | tt | aoi21_1 previous | 80.7 | 80.8 | 0.11 | 20.69 |
| B1 to Y | tt | sky130_fd_sc_hd__a21oi_1 | 171.4 | 48.9 | 111.23 | 10.82 |
| B1 to Y | ss | aoi21_1 | 115.4 | 127.1 | 9.66 | 17.06 |
| B1 to Y | ss | aoi21_1 previous | 109.8 | 126.8 | 14.34 | 17.00 |
| B1 to Y | ss | sky130_fd_sc_hd__a21oi_1 | 245.6 | 67.1 | 114.14 | 9.00 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | aoi21_1 (fF) | aoi21_1 previous (fF) | sky130_fd_sc_hd__a21oi_1 (fF) |
|---|---|---|---|---|
| A1 | tt | 4.89 | 5.17 | 2.61 |
| A1 | ss | 4.79 | 5.07 | 2.55 |
| A2 | tt | 4.69 | 4.97 | 2.37 |
| A2 | ss | 4.58 | 4.85 | 2.33 |
| B1 | tt | 5.46 | 5.47 | 2.57 |
| B1 | ss | 5.38 | 5.37 | 2.51 |

Leakage is the mean over every input state.

| corner | aoi21_1 (pW) | aoi21_1 previous (pW) | sky130_fd_sc_hd__a21oi_1 (pW) |
|---|---|---|---|
| tt | 5.49 | 5.49 | 1.51 |
| ss | 6.34 | 6.39 | 6.44 |
