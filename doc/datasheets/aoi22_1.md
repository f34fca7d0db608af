# aoi22_1

aoi22_1 is an AND-OR-invert gate of two pairs, Y = !((A1&A2)|(B1&B2)), with 8 transistors in the schematic. On the n-channel side, two series stacks pull Y low in parallel, A1 over A2 and B1 over B2, with A1 and B1 next to Y. On the p-channel side (pfet_01v8_hvt), A1 and A2 in parallel feed the node p1 from VPWR, and B1 and B2 in parallel connect p1 to Y. You can find the schematic in `cells/aoi22_1.cdl`. Its port order is A1 A2 B1 B2 VGND VNB VPB VPWR Y.

| A1 | A2 | B1 | B2 | Y |
|---|---|---|---|---|
| 1 | 1 | x | x | 0 |
| x | x | 1 | 1 | 0 |
| any other levels | | | | 1 |

aoi22_1 is 9 sites wide against the 6 sites of sky130_fd_sc_hd__a22oi_1, so you must plan 3 more sites per instance than for the kit cell. In the array it forms the sum of the half adder of row 1, column 0 as the XOR of two partial products from both polarities (see the block's guide, `doc/block.md`).

| cell | transistors | width (sites) | width (um) | area (um²) |
|---|---|---|---|---|
| aoi22_1 | 8 | 9 | 4.14 | 11.26 |
| sky130_fd_sc_hd__a22oi_1 | 8 | 6 | 2.76 | 7.51 |

## Sizing study

The sizes keep the rising and the falling delay of every arc close together over the loads and input slews of the array. The specification's locked skew rows name the central cells only, so aoi22_1 is held to no row of its own. The study takes the points of the central cells' range.

| points | load (fF) | input slew, 20 % to 80 % (ps) | ramp, 0 to 100 % (ps) |
|---|---|---|---|
| bench's point | 6 | 50 | 83.33 |
| range | 3, 6, 10 and 15 | 20, 50 and 150 | 33.33, 83.33 and 250 |

The study simulates at tt (1.80 V, 25 C) on the aoi22_1 section of `benches/skew.sp`. Each arc has three sensitising side states, the other input of its pair at 1 and the other pair at 00, 01 or 10. You can repeat the study from the project's root:

```
wamul size aoi22_1
```

This command made every figure of this section, except those of the first grid, which are named as such. It writes each ngspice run under `build/sizing/aoi22_1/` and its table to `build/sizing/aoi22_1/table.md`. Sizes are given as fingers x finger width in um.

The study ran on the skew bench as it was before commit a8a18a8. That bench took every falling-input edge 1.3 ns after the rising one and none from the settled state, so `wamul size aoi22_1` on this checkout gives other figures. The figures of the drawn cell on the present bench are given under Skew after extraction.

### Candidates and pick

Every rise runs through an A device and a B device in series, and every fall through one of the n stacks, so each input takes 2 p fingers and 1 n finger. The two pairs are not alike. On the A arcs, with the B devices on, Y falls together with p1, which carries the drains of eight p fingers. On the B arcs the B device that switches cuts p1 off, so p1 stays high and the fall discharges Y alone. A first grid of this study, with every n device at 0.42 um and each pair's p fingers at 0.75 to 1.00 um (36 candidates, in a run of `wamul size aoi22_1` before the grid took its present form), read 26.49 % at best over the range. Its pick rose in 79.4 ps and fell in 103.7 ps on A1 at 3 fF and 20 ps. The grid was therefore widened to let the A stack take wider n devices than the B stack.

The present grid gives A1 and A2 one n width of 0.42, 0.50 or 0.60 um and one p width of 0.75, 0.80 or 0.85 um, and B1 and B2 an n width of 0.42 um and one p width of 0.90, 0.95 or 1.00 um, which gives 27 candidates. The layout source draws all of them. Each runs at the bench's point and at the 12 points of the range with one device per finger.

| # | A n | A p | B n | B p | A1 skew (%) | A2 skew (%) | B1 skew (%) | B2 skew (%) | worst over the range (%) | at |
|---|---|---|---|---|---|---|---|---|---|---|
| 26 | 1 x 0.60 | 2 x 0.85 | 1 x 0.42 | 2 x 1.00 | 6.91 | 11.79 | 0.64 | 3.98 | 22.13 | 3 fF, 150 ps (B2) |
| 14 (pick) | 1 x 0.50 | 2 x 0.80 | 1 x 0.42 | 2 x 1.00 | 7.96 | 3.87 | 1.70 | 5.21 | 22.31 | 3 fF, 150 ps (B2) |
| 17 | 1 x 0.50 | 2 x 0.85 | 1 x 0.42 | 2 x 1.00 | 11.10 | 7.07 | 0.89 | 2.56 | 22.38 | 3 fF, 20 ps (A1) |
| 16 | 1 x 0.50 | 2 x 0.85 | 1 x 0.42 | 2 x 0.95 | 8.57 | 4.50 | 1.25 | 4.74 | 22.59 | 3 fF, 150 ps (B2) |
| 11 | 1 x 0.50 | 2 x 0.75 | 1 x 0.42 | 2 x 1.00 | 4.50 | 0.33 | 4.60 | 8.18 | 23.79 | 3 fF, 150 ps (B2) |

No candidate holds 10 % over the range, and none holds 5 % on every arc at the bench's point. The study therefore checks one fallback from those within 10 % there: of the candidates within 0.5 points of their lowest figure (14 and 16), both 9 sites wide and of equal gate width, the one of the lower figure, candidate 14. The check runs it again over the range, plain and with extra capacitance to VGND on Y and on n1, n2 and p1.

| extra on Y (fF) | extra on n1, n2 and p1 (fF) | bench's point (%) | worst over the range (%) | at | points over 10 % |
|---|---|---|---|---|---|
| 0 | 0 | 7.96 | 22.31 | 3 fF, 150 ps (B2) | 6 of 12 |
| 1 | 0.5 | 6.62 | 19.68 | 3 fF, 150 ps (B2) | 4 of 12 |
| 2 | 1 | 7.81 | 18.16 | 3 fF, 150 ps (B2) | 5 of 12 |

The pick is in `cells/aoi22_1.cdl` and `wamul/cells/sizes.py`: A1 and A2 at 1 x 0.50 um n-channel and 2 x 0.80 um p-channel, B1 and B2 at 1 x 0.42 um n-channel and 2 x 1.00 um p-channel.

### The drawn pick over the range

`wamul size` then draws the pick, has `signoff extract` write its netlist and runs that netlist on the same bench. The kit cell runs on the same bench from the kit's own netlist. The study drew the layout as it was before commit 31cf7a4, which had the B columns 0.055 um further left, and the figures of the present layout are given under Skew after extraction.

| load, slew | worst arc | tplh (ps, side) | tphl (ps, side) | aoi22_1 skew (%) | sky130_fd_sc_hd__a22oi_1, its worst arc (%) |
|---|---|---|---|---|---|
| 3 fF, 20 ps | A1 | 98.7 (110) | 115.4 (100) | 15.61 | 99.87 |
| 6 fF, 20 ps | A1 | 125.0 (110) | 138.7 (100) | 10.38 | 98.60 |
| 10 fF, 20 ps | A1 | 159.8 (110) | 169.2 (100) | 5.66 | 97.77 |
| 15 fF, 20 ps | B1 | 178.5 (101) | 182.3 (101) | 2.09 | 97.20 |
| 3 fF, 50 ps | A1 | 111.8 (110) | 125.1 (100) | 11.23 | 91.15 |
| 6 fF, 50 ps | A1 | 138.3 (110) | 148.6 (100) | 7.12 | 92.09 |
| 10 fF, 50 ps | A1 | 173.3 (110) | 179.1 (100) | 3.27 | 92.93 |
| 15 fF, 50 ps | A2 | 224.1 (110) | 219.3 (100) | 2.14 | 93.54 |
| 3 fF, 150 ps | B2 | 132.8 (101) | 113.5 (101) | 15.62 | 83.60 |
| 6 fF, 150 ps | B2 | 158.8 (101) | 141.8 (101) | 11.32 | 81.30 |
| 10 fF, 150 ps | B2 | 193.8 (101) | 178.1 (101) | 8.47 | 82.41 |
| 15 fF, 150 ps | A2 | 266.5 (110) | 248.5 (100) | 7.01 | 84.76 |

In the study the drawn pick reads 7.12 % at the bench's point and 15.62 % at 3 fF and 150 ps on the B2 arc, with 5 of the 12 points over 10 %. The kit cell reads 81.30 % to 99.87 %. `signoff run signoff/wamul.toml` runs the same bench on the netlist that `signoff extract` writes, at the bench's point and at the points of the range. On the bench before commit a8a18a8, its run on commit b70191c read aoi22_1 at 7.12 % at the bench's point, 15.61 % at 3 fF and 20 ps and 15.62 % at 3 fF and 150 ps, as the table gives.

### Where the range is not met

On the present bench the drawn cell fails at 150 ps, at 3, 6 and 15 fF (see Skew after extraction). There the rise is the slow edge: the hvt p devices turn on only once the slow input has come down past their threshold, and the rise runs through two of them in series. B2 holds 3 fF and 6 fF back, and A2 15 fF. Wider B p fingers would speed the B rises, but they are at the 1.00 um that the row holds.

On the study's bench the failing points lay at 3 fF and 6 fF and pulled in opposite directions. At 20 ps and 50 ps A1 fell slower than it rose, because its fall takes p1 down with Y through the B devices. Wider A n devices speed the A falls, but at 0.60 um they overshoot and A2 reads 11.79 % at the bench's point (candidate 26). From the settled state the A rises are slower, which brings those points within 10 % on the present bench.

## Layout

The layout source is `wamul/cells/aoi22_1.py`. The p row is one diffusion under eight columns, A2 A2 A1 A1 B1 B1 B2 B2, whose regions run p1, VPWR, p1, VPWR, p1, Y, p1, Y and p1. The columns stand at x = 0.47, 0.89, 1.365, 1.785, 2.26, 2.68, 3.155 and 3.575 um. The p1 region between A1 and B1, where the p diffusion steps between the A width of 0.80 um and the B width of 1.00 um, is 0.325 um long rather than the 0.27 um of a contacted region between fingers of one width. A region between fingers of different widths must be that long, because the step must stand poly.4 (0.075 um) clear of the narrower gate and the wider diffusion must still run poly.7 (0.25 um) past the wider gate. Each input's two fingers are joined by one poly bar with one contact and one pin. The five p1 regions are strapped on met1 at y = 2.085 um, which the LEF gives as an obstruction. On the n side the A stack (VGND, A2, n1, A1, Y) sits under the second and the third column and the B stack (Y, B1, n2, B2, VGND) under the sixth and the seventh. n1 and n2 have no contacts, and the gates of each stack stand 0.475 um apart rather than 0.42 um, because Magic's poly.7 flags the stepped n region between two gates of different n widths in the narrower gap. The two Y drains are joined on li1 along the bottom, and Y rises between the A1 and B1 landings to a strap under the p row. The pins are on li1 at (0.69, 1.19) for A2, (1.61, 1.19) for A1, (2.53, 1.19) for B1, (3.45, 1.19) for B2 and (2.07, 0.51) for Y.

## Skew after extraction

The skew bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge, and keeps the slower of the two. The figures below come from the aoi22_1 section of `benches/skew.sp`, run by a one-off script, which is not committed, on the netlist that `signoff extract` writes from the drawn cell of commit 31cf7a4 (`build/extracted/aoi22_1.spice`, written by `make char`), at the bench's point and at the study's 12 points. At the bench's point, 50 ps and 6 fF, all four arcs are within 10 %. The side state of each edge is given as the levels of the other inputs (A2 B1 B2 for A1, and so on).

| arc | tplh (ps, side) | tphl (ps, side) | skew (%) |
|---|---|---|---|
| A1 to Y | 145.7 (110) | 148.9 (100) | 2.14 |
| A2 to Y | 153.3 (110) | 151.6 (100) | 1.12 |
| B1 to Y | 111.7 (101) | 112.7 (101) | 0.89 |
| B2 to Y | 117.9 (101) | 115.3 (101) | 2.14 |

Over the range the worst arc at each point reads as follows.

| load, slew | worst arc | tplh (ps, side) | tphl (ps, side) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | A1 | 105.9 (110) | 115.7 (100) | 8.87 |
| 6 fF, 20 ps | A1 | 132.3 (110) | 139.0 (100) | 4.98 |
| 10 fF, 20 ps | B1 | 135.1 (101) | 138.6 (101) | 2.58 |
| 15 fF, 20 ps | A2 | 217.6 (110) | 210.7 (100) | 3.22 |
| 3 fF, 50 ps | A1 | 119.1 (110) | 125.4 (100) | 5.15 |
| 6 fF, 50 ps | B2 | 117.8 (101) | 115.3 (101) | 2.14 |
| 10 fF, 50 ps | A2 | 188.2 (110) | 182.1 (100) | 3.29 |
| 15 fF, 50 ps | A2 | 231.6 (110) | 219.7 (100) | 5.30 |
| 3 fF, 150 ps | B2 | 132.9 (101) | 113.7 (101) | 15.52 |
| 6 fF, 150 ps | B2 | 158.9 (101) | 142.0 (101) | 11.25 |
| 10 fF, 150 ps | A2 | 232.1 (110) | 211.1 (100) | 9.47 |
| 15 fF, 150 ps | A2 | 275.6 (110) | 248.8 (100) | 10.20 |

The drawn cell reads 2.14 % at the bench's point and 15.52 % at its worst point, 3 fF and 150 ps on the B2 arc, with 3 of the 12 points over 10 %, all at 150 ps. Every rise of an A arc is 6.9 to 8.7 ps slower from the settled state than after the short hold, and the two histories of every other edge differ by at most 1.1 ps. Through the B p devices that are on, p1 follows the low Y and drifts on leakage, so a falling A input must charge it from a lower level. This brings the 20 ps and 50 ps points, where A1 falls slower than it rises, within 10 %, and takes 15 fF at 150 ps, where A2 rises slower than it falls, to 10.20 %.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run given in their first paragraph, from the Liberty that `make char WORKERS=7` (`wamul char` on every built cell with `--corners tt,ss --out build --workers 7`) had written into `build/liberty/` from the sources of commit 31cf7a4.

At tt the Liberty gives aoi22_1 0.93 % to 5.44 % of skew, where the kit cell rises 2.4 to 2.7 times as slowly as it falls and reads 81.29 % to 92.55 %. aoi22_1's rises are 0.56 to 0.65 times the kit cell's, and its falls 1.5 to 1.6 times, for 1.15 to 1.31 times the input capacitance. The A arcs cost more energy than the kit cell's (26.90 fJ and 28.86 fJ against 20.74 fJ and 23.29 fJ), because their edges charge and discharge p1 with Y, and the B arcs a little less. At ss the fall is the slower edge on every arc, with 18.31 % to 21.34 % of skew.

### aoi22_1 and sky130_fd_sc_hd__a22oi_1

Generated by wamul datasheet (`python -m wamul.char.datasheet aoi22_1 --build build --extract --workers 2`) from build/liberty/tt/aoi22_1.lib, build/liberty/ss/aoi22_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__a22oi_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| aoi22_1 | 9 | 4.14 | 11.26 |
| sky130_fd_sc_hd__a22oi_1 | 6 | 2.76 | 7.51 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A1 to Y | tt | aoi22_1 | 140.9 | 148.8 | 5.44 | 26.90 |
| A1 to Y | tt | sky130_fd_sc_hd__a22oi_1 | 215.5 | 90.9 | 81.29 | 20.74 |
| A1 to Y | ss | aoi22_1 | 199.6 | 246.2 | 20.90 | 22.06 |
| A1 to Y | ss | sky130_fd_sc_hd__a22oi_1 | 310.3 | 142.9 | 73.91 | 17.15 |
| A2 to Y | tt | aoi22_1 | 148.5 | 151.5 | 2.01 | 28.86 |
| A2 to Y | tt | sky130_fd_sc_hd__a22oi_1 | 233.9 | 93.7 | 85.56 | 23.29 |
| A2 to Y | ss | aoi22_1 | 210.4 | 252.8 | 18.31 | 23.56 |
| A2 to Y | ss | sky130_fd_sc_hd__a22oi_1 | 336.9 | 149.4 | 77.11 | 19.14 |
| B1 to Y | tt | aoi22_1 | 111.6 | 112.7 | 0.93 | 15.11 |
| B1 to Y | tt | sky130_fd_sc_hd__a22oi_1 | 193.6 | 75.1 | 88.23 | 15.71 |
| B1 to Y | ss | aoi22_1 | 157.4 | 195.0 | 21.34 | 12.56 |
| B1 to Y | ss | sky130_fd_sc_hd__a22oi_1 | 279.2 | 115.9 | 82.65 | 13.03 |
| B2 to Y | tt | aoi22_1 | 117.8 | 115.3 | 2.08 | 16.74 |
| B2 to Y | tt | sky130_fd_sc_hd__a22oi_1 | 211.6 | 77.7 | 92.55 | 18.26 |
| B2 to Y | ss | aoi22_1 | 166.0 | 202.2 | 19.67 | 13.78 |
| B2 to Y | ss | sky130_fd_sc_hd__a22oi_1 | 305.0 | 122.2 | 85.57 | 15.02 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | aoi22_1 (fF) | sky130_fd_sc_hd__a22oi_1 (fF) |
|---|---|---|---|
| A1 | tt | 2.95 | 2.53 |
| A1 | ss | 2.89 | 2.48 |
| A2 | tt | 2.83 | 2.46 |
| A2 | ss | 2.77 | 2.41 |
| B1 | tt | 3.34 | 2.54 |
| B1 | ss | 3.28 | 2.49 |
| B2 | tt | 3.20 | 2.44 |
| B2 | ss | 3.14 | 2.39 |

Leakage is the mean over every input state.

| corner | aoi22_1 (pW) | sky130_fd_sc_hd__a22oi_1 (pW) |
|---|---|---|
| tt | 3.55 | 1.90 |
| ss | 6.99 | 9.67 |
