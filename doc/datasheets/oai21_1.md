# oai21_1

oai21_1 is an OR-AND-invert gate, Y = !((A1|A2)&B1), with 6 transistors in the schematic. On the n-channel side, A1 and A2 in parallel feed the node n1 from VGND, and B1 connects n1 to Y. On the p-channel side (pfet_01v8_hvt), A1 and A2 in series (A1 next to VPWR, joined at p1) pull Y high in parallel with B1. It is the dual of aoi21_1. You can find the schematic in `cells/oai21_1.cdl`. Its port order is A1 A2 B1 VGND VNB VPB VPWR Y.

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | x | 1 |
| x | x | 0 | 1 |
| 1 | x | 1 | 0 |
| x | 1 | 1 | 0 |

oai21_1 is 6 sites wide against the 4 sites of sky130_fd_sc_hd__o21ai_1, so you must plan 2 more sites per instance than for the kit cell. In the array it forms the XNOR of the half adder of row 1, column 7 (see the block's guide, `doc/block.md`).

| cell | transistors | width (sites) | width (um) | area (um²) |
|---|---|---|---|---|
| oai21_1 | 6 | 6 | 2.76 | 7.51 |
| sky130_fd_sc_hd__o21ai_1 | 6 | 4 | 1.84 | 5.00 |

## Sizing study

The sizes keep the rising and the falling delay of every arc close together over the loads and input slews of the array. The specification's locked skew rows name the central cells only, so oai21_1 is held to no row of its own. The study takes the points of the central cells' range.

| points | load (fF) | input slew, 20 % to 80 % (ps) | ramp, 0 to 100 % (ps) |
|---|---|---|---|
| bench's point | 6 | 50 | 83.33 |
| range | 3, 6, 10 and 15 | 20, 50 and 150 | 33.33, 83.33 and 250 |

The study simulates at tt (1.80 V, 25 C) on the oai21_1 section of `benches/skew.sp`. The A1 and A2 arcs have one sensitising side state (the other A input at 0, B1 at 1), and the B1 arc has three (A1 A2 = 01, 10 and 11). You can repeat the study from the project's root:

```
wamul size oai21_1
```

This command made every figure of this section. It writes each ngspice run under `build/sizing/oai21_1/` and its table to `build/sizing/oai21_1/table.md`. Sizes are given as fingers x finger width in um.

The study ran on the skew bench as it was before commit a8a18a8. That bench took every falling-input edge 1.3 ns after the rising one and none from the settled state, so `wamul size oai21_1` on this checkout gives other figures. The figures of the drawn cell on the present bench are given under Skew after extraction.

### Candidates and pick

The rise of the A arcs runs through the two p devices of A1 and A2 in series, so each of them takes 2 fingers, and the fall of every arc runs through two n devices in series. Every n device is one finger of 0.42 um. The p fingers of A1 and of A2 each take 0.80, 0.90 or 1.00 um, and B1 takes one finger of 0.60, 0.70, 0.80, 0.90 or 1.00 um or two of 0.60 um, which gives 54 candidates. The study ran when the layout source drew all of them. Each runs at the bench's point and at the 12 points of the range with one device per finger. On this checkout the layout source refuses the 9 candidates with two B1 fingers. There the second A2 finger (0.80 to 1.00 um) and the second B1 finger (0.60 um) share a region 0.27 um long, so the p diffusion would step within 0.25 um of the A2 finger (poly.7). `wamul size oai21_1` sets these 9 aside, candidate 5 of the table among them, and numbers the other 45 afresh. The pick has one B1 finger and is drawn.

| # | A1 p | A2 p | B1 p | sites | A1 skew (%) | A2 skew (%) | B1 skew (%) | worst over the range (%) | at |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 2 x 0.80 | 2 x 1.00 | 1 x 0.60 | 6 | 8.35 | 0.33 | 5.17 | 19.40 | 15 fF, 150 ps (B1) |
| 37 | 2 x 1.00 | 2 x 0.80 | 1 x 0.70 | 6 | 9.53 | 0.18 | 4.06 | 19.88 | 3 fF, 150 ps (A2) |
| 6 | 2 x 0.80 | 2 x 0.90 | 1 x 0.60 | 6 | 4.19 | 3.65 | 7.18 | 20.80 | 3 fF, 150 ps (A2) |
| 7 | 2 x 0.80 | 2 x 0.90 | 1 x 0.70 | 6 | 4.22 | 3.60 | 5.52 | 21.18 | 3 fF, 20 ps (B1) |
| 19 (pick) | 2 x 0.90 | 2 x 0.80 | 1 x 0.70 | 6 | 4.87 | 3.86 | 3.74 | 21.75 | 3 fF, 150 ps (A2) |
| 5 | 2 x 0.80 | 2 x 0.80 | 2 x 0.60 | 7 | 0.52 | 8.11 | 41.45 | 58.82 | 3 fF, 20 ps (B1) |

B1 needs the narrowest p device of the cell. Its rise runs through one p device and its fall through two n devices in series, so a single finger of 0.60 to 0.70 um matches them, and two fingers rise far too fast (candidate 5). The A arcs pull the other way: their rise runs through the two p devices in series. No candidate holds 10 % over the range, so the study checks one fallback, the candidate of the lowest figure among those within 5 % on every arc at the bench's point. That is candidate 19. Candidates 12, 37, 6 and 7 read lower over the range but 5.5 % to 9.5 % on one arc at the bench's point. The check runs it again over the range, plain and with extra capacitance to VGND on Y and on n1 and p1.

| extra on Y (fF) | extra on n1 and p1 (fF) | bench's point (%) | worst over the range (%) | at | points over 10 % |
|---|---|---|---|---|---|
| 0 | 0 | 4.87 | 21.75 | 3 fF, 150 ps (A2) | 5 of 12 |
| 1 | 0.5 | 5.23 | 17.18 | 3 fF, 150 ps (A2) | 4 of 12 |
| 2 | 1 | 5.51 | 15.16 | 3 fF, 20 ps (B1) | 4 of 12 |

The pick is in `cells/oai21_1.cdl` and `wamul/cells/sizes.py`: every n device at 1 x 0.42 um, A1 at 2 x 0.90 um, A2 at 2 x 0.80 um and B1 at 1 x 0.70 um p-channel.

### The drawn pick over the range

`wamul size` then draws the pick, has `signoff extract` write its netlist and runs that netlist on the same bench. The kit cell runs on the same bench from the kit's own netlist. The study drew the layout as it was before commit 31cf7a4, with B1's p device 0.015 um further left. The figures of the present layout are given under Skew after extraction.

| load, slew | worst arc | tplh (ps, side) | tphl (ps, side) | oai21_1 skew (%) | sky130_fd_sc_hd__o21ai_1, its worst arc (%) |
|---|---|---|---|---|---|
| 3 fF, 20 ps | B1 | 69.4 (10) | 82.3 (10) | 16.97 | 87.67 |
| 6 fF, 20 ps | A1 | 113.0 (01) | 124.4 (01) | 9.64 | 90.17 |
| 10 fF, 20 ps | A1 | 148.7 (01) | 160.0 (01) | 7.32 | 91.79 |
| 15 fF, 20 ps | A1 | 193.1 (01) | 204.0 (01) | 5.48 | 92.81 |
| 3 fF, 50 ps | B1 | 82.4 (10) | 92.5 (10) | 11.61 | 79.08 |
| 6 fF, 50 ps | A1 | 126.2 (01) | 133.8 (01) | 5.86 | 83.63 |
| 10 fF, 50 ps | A1 | 162.0 (01) | 169.5 (01) | 4.55 | 86.90 |
| 15 fF, 50 ps | B1 | 209.4 (10) | 199.7 (10) | 4.75 | 89.11 |
| 3 fF, 150 ps | A2 | 127.8 (01) | 110.2 (01) | 14.79 | 75.05 |
| 6 fF, 150 ps | A2 | 155.0 (01) | 138.7 (01) | 11.08 | 74.25 |
| 10 fF, 150 ps | A2 | 191.0 (01) | 174.8 (01) | 8.89 | 76.95 |
| 15 fF, 150 ps | B1 | 254.9 (10) | 234.8 (10) | 8.22 | 80.58 |

In the study the drawn pick reads 5.86 % at the bench's point and 16.97 % at 3 fF and 20 ps on the B1 arc, with 4 of the 12 points over 10 %. The kit cell rises about twice as slowly as it falls and reads 74.25 % to 92.81 %. `signoff run signoff/wamul.toml` runs the same bench on the netlist that `signoff extract` writes, at the bench's point and at the points of the range. On the bench before commit a8a18a8, its run on commit b70191c read oai21_1 at 5.86 % at the bench's point and 16.97 % at 3 fF and 20 ps, as the table gives.

### Where the range is not met

The failing points lie at 3 fF, and at 6 fF for the slowest slew. At 20 ps and 50 ps B1 falls slower than it rises, because its fall runs through B1 and an A device in series while its rise runs through B1's own p device alone. At 150 ps A2 rises slower than it falls: the hvt p devices turn on only once the slow input has come down past their threshold, the rise runs through two of them in series, and at a light load that late start is a large share of the delay. A wider B1 finger would fix neither, and wider A fingers trade the 150 ps points against the 20 ps points of the A1 arc, as in aoi21_1 and nor2_1.

## Layout

The layout source is `wamul/cells/oai21_1.py`. The p row is one diffusion under five columns, A1 A1 B1 A2 A2, whose regions run VPWR, p1, VPWR, Y, p1 and Y. The A1 pair folds about a shared VPWR region and the A2 pair about a shared Y region, rather than into two mirrored copies of the stack, so that each input's two fingers lie side by side on one poly bar. The VPWR region between A1 and B1 is 0.325 um long, because the diffusion steps there from the 0.90 um of A1 to the 0.70 um of B1. The step must lie 0.075 um from the narrower gate (poly.4), and the diffusion must still run 0.25 um past the wider gate (poly.7). B1's p device therefore lies at x 1.29 to 1.44 um. The two p1 regions are strapped on met1 at y 2.11 to 2.34 um. On the n side the devices of A1 and B1 form one island (VGND, A1, n1, B1, Y) under the first and the third column, with n1 running on under the second, and A2 sits alone under the fifth. B1's n device lies at x 1.275 to 1.425 um, 0.015 um left of its p device, so that the first island ends 0.27 um from the second. The two parts of B1's gate are joined through the poly pad of its contact, which sits at x 1.235 um. The two n1 regions are strapped on met1 at y 0.38 to 0.61 um. Both straps appear as obstructions in the LEF. Y climbs on li1 from its n contact beside B1 and runs under the p contacts of both Y regions. The layout source also draws B1 with two fingers, which joins them on met1 and takes 7 sites. It draws them only where the second A2 finger and the second B1 finger have the same width, because the Y region between them is 0.27 um long and leaves no room for a step. The pins are on li1 at (0.69, 1.19) for A1, (1.15, 1.19) for B1, (2.07, 1.19) for A2 and (2.53, 1.87) for Y.

## Skew after extraction

The skew bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge, and keeps the slower of the two. The figures below come from the oai21_1 section of `benches/skew.sp` on commit 31cf7a4, run at the bench's point and at the study's 12 points by a one-off script, which is not committed. The script ran the netlist that `signoff extract` writes from the drawn cell of commit 31cf7a4, which `make char` leaves in `build/extracted/oai21_1.spice`. At the bench's point, 50 ps and 6 fF, all three arcs are within 10 %. The side state of each edge is given as the levels of the other inputs (A2 B1 for A1, A1 B1 for A2 and A1 A2 for B1).

| arc | tplh (ps, side) | tphl (ps, side) | skew (%) |
|---|---|---|---|
| A1 to Y | 128.7 (01) | 133.7 (01) | 3.80 |
| A2 to Y | 113.2 (01) | 111.1 (01) | 1.80 |
| B1 to Y | 114.8 (10) | 119.8 (10) | 4.22 |

Over the range the worst arc at each point reads as follows.

| load, slew | worst arc | tplh (ps, side) | tphl (ps, side) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | B1 | 69.7 (10) | 82.2 (10) | 16.40 |
| 6 fF, 20 ps | A1 | 115.2 (01) | 124.3 (01) | 7.66 |
| 10 fF, 20 ps | A1 | 150.9 (01) | 159.9 (01) | 5.79 |
| 15 fF, 20 ps | A1 | 195.4 (01) | 203.9 (01) | 4.28 |
| 3 fF, 50 ps | B1 | 82.7 (10) | 92.4 (10) | 11.13 |
| 6 fF, 50 ps | B1 | 114.8 (10) | 119.8 (10) | 4.22 |
| 10 fF, 50 ps | A1 | 164.6 (01) | 169.4 (01) | 2.91 |
| 15 fF, 50 ps | B1 | 209.9 (10) | 199.6 (10) | 5.04 |
| 3 fF, 150 ps | A2 | 127.7 (01) | 110.1 (01) | 14.82 |
| 6 fF, 150 ps | A2 | 154.9 (01) | 138.6 (01) | 11.10 |
| 10 fF, 150 ps | A2 | 191.0 (01) | 174.7 (01) | 8.90 |
| 15 fF, 150 ps | B1 | 255.4 (10) | 234.7 (10) | 8.45 |

The drawn cell reads 4.22 % at the bench's point and 16.40 % at its worst point, 3 fF and 20 ps on the B1 arc, with 4 of the 12 points over 10 %, the same four as in the study (3 fF at every slew and 6 fF at 150 ps). The rise of the A1 arc is 2.2 to 3.4 ps slower from the settled state than after the short hold, and that of B1 0.4 to 0.6 ps. While A1 is high, p1 follows the low Y through the A2 fingers and drifts on leakage, so the falling A1 must charge it from a lower level. This brings A1 at the bench's point from the study's 5.86 % down to 3.80 %, and B1 at 3 fF and 20 ps from 16.97 % down to 16.40 %.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run given in their first paragraph, from the Liberty that `make char WORKERS=7` (`wamul char` on every built cell with `--corners tt,ss --out build --workers 7`) had written into `build/liberty/` from the sources of commit 31cf7a4.

At tt the Liberty gives oai21_1 1.76 % to 5.08 % of skew, where the kit cell reads 83.52 % and 84.96 % on the A arcs and 43.88 % on B1. oai21_1's A rises are 0.62 to 0.66 times the kit cell's, and its A falls 1.5 to 1.7 times. Its input capacitance is within 0.6 fF of the kit cell's, lower on B1. At ss the fall is the slower edge on every arc, with 19.86 % to 27.75 % of skew.

### oai21_1 and sky130_fd_sc_hd__o21ai_1

Generated by wamul datasheet (`python -m wamul.char.datasheet oai21_1 --build build --extract --workers 2`) from build/liberty/tt/oai21_1.lib, build/liberty/ss/oai21_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__o21ai_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| oai21_1 | 6 | 2.76 | 7.51 |
| sky130_fd_sc_hd__o21ai_1 | 4 | 1.84 | 5.00 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A1 to Y | tt | oai21_1 | 127.0 | 133.7 | 5.08 | 18.56 |
| A1 to Y | tt | sky130_fd_sc_hd__o21ai_1 | 193.5 | 79.5 | 83.52 | 15.07 |
| A1 to Y | ss | oai21_1 | 177.5 | 234.7 | 27.75 | 15.12 |
| A1 to Y | ss | sky130_fd_sc_hd__o21ai_1 | 276.8 | 124.6 | 75.81 | 12.38 |
| A2 to Y | tt | oai21_1 | 113.1 | 111.1 | 1.76 | 12.60 |
| A2 to Y | tt | sky130_fd_sc_hd__o21ai_1 | 182.4 | 73.6 | 84.96 | 12.12 |
| A2 to Y | ss | oai21_1 | 157.9 | 192.7 | 19.86 | 10.39 |
| A2 to Y | ss | sky130_fd_sc_hd__o21ai_1 | 261.6 | 114.7 | 78.10 | 10.05 |
| B1 to Y | tt | oai21_1 | 114.6 | 119.7 | 4.40 | 14.48 |
| B1 to Y | tt | sky130_fd_sc_hd__o21ai_1 | 113.6 | 72.7 | 43.88 | 10.83 |
| B1 to Y | ss | oai21_1 | 157.3 | 207.0 | 27.26 | 11.85 |
| B1 to Y | ss | sky130_fd_sc_hd__o21ai_1 | 156.8 | 111.5 | 33.81 | 9.02 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | oai21_1 (fF) | sky130_fd_sc_hd__o21ai_1 (fF) |
|---|---|---|---|
| A1 | tt | 2.93 | 2.36 |
| A1 | ss | 2.86 | 2.31 |
| A2 | tt | 2.91 | 2.72 |
| A2 | ss | 2.84 | 2.67 |
| B1 | tt | 1.82 | 2.21 |
| B1 | ss | 1.77 | 2.16 |

Leakage is the mean over every input state.

| corner | oai21_1 (pW) | sky130_fd_sc_hd__o21ai_1 (pW) |
|---|---|---|
| tt | 2.36 | 1.79 |
| ss | 4.39 | 6.08 |
