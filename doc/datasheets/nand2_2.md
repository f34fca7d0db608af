# nand2_2

nand2_2 is a two-input NAND gate of double drive, Y = !(A&B), with 4 transistors in the schematic. Two n-channel devices in series pull Y low, with A next to Y and B next to VGND. Two p-channel devices (pfet_01v8_hvt) in parallel pull Y high. Every device is drawn as two fingers. You can find the schematic in `cells/nand2_2.cdl`. Its port order is A B VGND VNB VPB VPWR Y.

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

nand2_2 takes the same row space as sky130_fd_sc_hd__nand2_2, because both cells are 5 sites wide. In the array it inverts each a operand bit, whose net reaches a partial product in every row (see the block's guide, `doc/block.md`).

| cell | transistors | width (sites) | width (um) | area (um²) |
|---|---|---|---|---|
| nand2_2 | 4 | 5 | 2.30 | 6.26 |
| sky130_fd_sc_hd__nand2_2 | 4 | 5 | 2.30 | 6.26 |

## Sizing study

The sizes keep the rising and the falling delay of both arcs close together over the loads and input slews of the array. The specification's locked skew rows name the central cells only, so nand2_2 is held to no row of its own. The study takes the points of the central cells' range with every load doubled for the double drive, as the Liberty's loads are.

| points | load (fF) | input slew, 20 % to 80 % (ps) | ramp, 0 to 100 % (ps) |
|---|---|---|---|
| bench's point | 6 | 50 | 83.33 |
| range | 6, 12, 20 and 30 | 20, 50 and 150 | 33.33, 83.33 and 250 |

The study simulates at tt (1.80 V, 25 C) on the nand2_2 section of `benches/skew.sp`. Each arc has one sensitising side state, with the other input at 1. The skew of an arc is abs(tplh - tphl) as a percentage of the mean of the two. You can repeat the study from the project's root:

```
wamul size nand2_2
```

This command made every figure of this section. It writes each ngspice run under `build/sizing/nand2_2/` and its table to `build/sizing/nand2_2/table.md`. Sizes are given as fingers x finger width in um.

The study ran on the skew bench as it was before commit a8a18a8. That bench took every falling-input edge 1.3 ns after the rising one and none from the settled state, so `wamul size nand2_2` on this checkout can give other figures. The figures of the drawn cell on the present bench are given under Skew after extraction.

### Candidates and pick

The layout source draws each input with 2 n-channel and 2 p-channel fingers. The n-channel stack shares one width of 0.42, 0.45 or 0.50 um, and the p-channel fingers of A and of B each take one of 0.75, 0.80, 0.85, 0.90, 0.95 and 1.00 um, which gives 108 candidates. The layout source draws all of them. Each runs at the bench's point and at the 12 points of the range with one device per finger.

| # | n, both inputs | A p | B p | A skew (%) | B skew (%) | worst over the range (%) | at |
|---|---|---|---|---|---|---|---|
| 35 | 2 x 0.42 | 2 x 1.00 | 2 x 1.00 | 2.53 | 2.85 | 22.88 | 6 fF, 150 ps (B) |
| 29 | 2 x 0.42 | 2 x 0.95 | 2 x 1.00 | 0.37 | 2.92 | 22.96 | 6 fF, 150 ps (B) |
| 23 (pick) | 2 x 0.42 | 2 x 0.90 | 2 x 1.00 | 3.50 | 2.99 | 23.04 | 6 fF, 150 ps (B) |
| 17 | 2 x 0.42 | 2 x 0.85 | 2 x 1.00 | 6.89 | 3.06 | 23.12 | 6 fF, 150 ps (B) |
| 71 | 2 x 0.45 | 2 x 1.00 | 2 x 1.00 | 2.24 | 8.04 | 27.11 | 6 fF, 150 ps (B) |

No candidate holds 10 % over the range. The widest B fingers read lowest. From 0.85 um to 1.00 um, A's width moves the figure by only 0.24 points, but it sets A's skew at the bench's point. The study therefore checks one fallback: of the candidates within 5 % at the bench's point and within 0.5 points of the lowest figure (35, 29 and 23), all 5 sites wide, it takes the one of least gate width, candidate 23. The check runs it again over the range, plain and with extra capacitance to VGND on Y and n1, which stands in for wiring that the schematic lacks.

| extra on Y (fF) | extra on n1 (fF) | bench's point (%) | worst over the range (%) | at | points over 10 % |
|---|---|---|---|---|---|
| 0 | 0 | 3.50 | 23.04 | 6 fF, 150 ps (B) | 5 of 12 |
| 1 | 0.5 | 3.20 | 19.96 | 6 fF, 150 ps (B) | 5 of 12 |
| 2 | 1 | 2.95 | 17.21 | 6 fF, 150 ps (B) | 4 of 12 |

The pick is in `cells/nand2_2.cdl` and `wamul/cells/sizes.py`: A and B at 2 x 0.42 um n-channel, A at 2 x 0.90 um and B at 2 x 1.00 um p-channel.

### The drawn pick over the range

`wamul size` then draws the pick, has `signoff extract` write its netlist and runs that netlist on the same bench. The kit cell runs on the same bench from the kit's own netlist. The study drew the layout as it was before commit 31cf7a4, which had the B columns 0.055 um further left, and the figures of the present layout are given under Skew after extraction.

| load, slew | worst arc | tplh (ps) | tphl (ps) | nand2_2 skew (%) | sky130_fd_sc_hd__nand2_2, its worst arc (%) |
|---|---|---|---|---|---|
| 6 fF, 20 ps | B | 53.8 | 58.9 | 8.96 | 34.20 |
| 12 fF, 20 ps | B | 76.4 | 85.3 | 10.94 | 33.55 |
| 20 fF, 20 ps | B | 106.2 | 120.1 | 12.31 | 33.10 |
| 30 fF, 20 ps | B | 143.2 | 163.5 | 13.24 | 32.78 |
| 6 fF, 50 ps | A | 63.5 | 61.6 | 2.97 | 35.75 |
| 12 fF, 50 ps | B | 90.0 | 94.3 | 4.67 | 34.58 |
| 20 fF, 50 ps | B | 119.9 | 129.4 | 7.62 | 33.85 |
| 30 fF, 50 ps | B | 156.9 | 172.9 | 9.67 | 33.36 |
| 6 fF, 150 ps | B | 112.8 | 93.5 | 18.75 | 49.93 |
| 12 fF, 150 ps | B | 136.4 | 122.7 | 10.61 | 41.56 |
| 20 fF, 150 ps | A | 167.5 | 158.0 | 5.83 | 37.20 |
| 30 fF, 150 ps | A | 208.6 | 201.6 | 3.42 | 35.63 |

In the study the drawn pick reads 2.97 % at the bench's point and 18.75 % at 6 fF and 150 ps on the B arc, with 5 of the 12 points over 10 %. The kit cell reads 49.93 % at its worst and is over 10 % at every point. `signoff run signoff/wamul.toml` runs the same bench on the netlist that `signoff extract` writes, at the bench's point and at the specification's range points, whose loads are not doubled. On the bench before commit a8a18a8, its run on commit b70191c read nand2_2 at 2.97 % at the bench's point (A 63.5 ps rise, 61.6 ps fall), as the table gives, and 24.61 % at 3 fF and 150 ps, a point below nand2_2's range.

### Where the range is not met

The points over 10 % lie at the two ends of the range. At 150 ps and the light loads the rise is slow: a falling input turns on the hvt p devices only once it has come down past their threshold, and at a light load that late start is a large share of the delay. At 20 ps and the heavy loads the fall through the two n devices in series is the slow edge. Wider p fingers speed the rise at every slew, so they help at 150 ps and hurt at 20 ps. nand2_1 stops at the same corner of the range for the same reason (its datasheet), and DR31 of the design review finds no plain stage of these devices under about 20 % over the range.

## Layout

The layout source is `wamul/cells/nand2_2.py`. The four columns run A A B B at x = 0.405, 0.825, 1.300 and 1.720 um, and each input's two fingers, 0.42 um apart, share a poly bar with one contact and one pin. The VPWR region between the A and B fingers, where the p diffusion steps between A's 0.90 um and B's 1.00 um, is 0.325 um long rather than the 0.27 um of a contacted region between fingers of one width. A region between fingers of different widths must be that long, because the step must stand poly.4 (0.075 um) clear of the narrower gate and the wider diffusion must still run poly.7 (0.25 um) past the wider gate. On the n side the regions are n1, Y, n1, VGND and n1: the A fingers share the Y drain, the B fingers share the VGND source, and the three n1 regions are joined on a met1 strap at y = 0.615 um, which the LEF gives as an obstruction. On the p side the regions alternate VPWR and Y. Y rises on li1 from the n drain between the A fingers to the p drain above it and runs along a strap under the p row to the p drain between the B fingers. The Y drains of the p row take two contacts each, because a third brings their li1 within li.3 of the VPWR rail at 0.98 um and wider. The pins are on li1 at (0.23, 1.19) for A, (0.69, 1.19) for Y and (1.61, 1.19) for B.

## Skew after extraction

The skew bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge, and keeps the slower of the two. The figures below come from the nand2_2 section of `benches/skew.sp`, run by a one-off script, which is not committed, on the netlist that `signoff extract` writes from the drawn cell of commit 31cf7a4 (`build/extracted/nand2_2.spice`, written by `make char`), at the bench's point and at the study's 12 points (loads doubled). At the bench's point, 50 ps and 6 fF, both arcs are within 10 %.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to Y | 63.5 | 61.6 | 3.00 |
| B to Y | 67.5 | 67.8 | 0.55 |

Over the range the worst arc at each point reads as follows.

| load, slew | worst arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| 6 fF, 20 ps | B | 54.0 | 59.0 | 8.96 |
| 12 fF, 20 ps | B | 76.5 | 85.4 | 10.93 |
| 20 fF, 20 ps | B | 106.3 | 120.2 | 12.29 |
| 30 fF, 20 ps | B | 143.3 | 163.6 | 13.23 |
| 6 fF, 50 ps | A | 63.5 | 61.6 | 3.00 |
| 12 fF, 50 ps | B | 90.2 | 94.5 | 4.69 |
| 20 fF, 50 ps | B | 120.0 | 129.5 | 7.63 |
| 30 fF, 50 ps | B | 157.1 | 173.0 | 9.67 |
| 6 fF, 150 ps | B | 113.0 | 93.7 | 18.67 |
| 12 fF, 150 ps | B | 136.5 | 122.8 | 10.56 |
| 20 fF, 150 ps | A | 167.5 | 158.0 | 5.84 |
| 30 fF, 150 ps | A | 208.6 | 201.6 | 3.43 |

The drawn cell reads 3.00 % at the bench's point and 18.67 % at its worst point, 6 fF and 150 ps on the B arc, with 5 of the 12 points over 10 % (12, 20 and 30 fF at 20 ps, 6 and 12 fF at 150 ps). An edge that follows a falling input is as fast from the settled state as after the short hold, within 0.001 ps, so the present bench reads the cell as the study's bench did. The worst arc at each point is the one of the study's drawn pick, and each delay is within 0.2 ps of the table under The drawn pick over the range.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run given in their first paragraph, from the Liberty that `make char WORKERS=7` (`wamul char` on every built cell with `--corners tt,ss --out build --workers 7`) had written into `build/liberty/` from the sources of commit 31cf7a4. The kit cell runs on the testbench of wamul char at the same point, 50 ps and 12 fF, which is the skew point of the Liberty scaled by the drive.

At tt and 12 fF the Liberty gives nand2_2 0.44 % of skew on A and 4.71 % on B, where the kit cell reads 28.90 % and 33.74 %, because its fall is the faster edge by 22 to 28 ps. nand2_2 gets there with less input capacitance (3.85 fF and 3.91 fF against 4.82 fF and 4.70 fF) and less energy per edge (11.14 fJ and 15.87 fJ against 13.78 fJ and 20.42 fJ). At ss (1.60 V, 100 C) nand2_2's fall is the slower edge, and the skew rises to 24.05 % and 31.79 %, where the kit cell reads 15.29 % and 18.07 %. The specification sets the skew target at tt only, so you should expect this spread in a slow-corner timing run.

### nand2_2 and sky130_fd_sc_hd__nand2_2

Generated by wamul datasheet (`python -m wamul.char.datasheet nand2_2 --build build --extract --workers 2`) from build/liberty/tt/nand2_2.lib, build/liberty/ss/nand2_2.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__nand2_2.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 12 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| nand2_2 | 5 | 2.30 | 6.26 |
| sky130_fd_sc_hd__nand2_2 | 5 | 2.30 | 6.26 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 12 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to Y | tt | nand2_2 | 88.6 | 88.2 | 0.44 | 11.14 |
| A to Y | tt | sky130_fd_sc_hd__nand2_2 | 86.2 | 64.4 | 28.90 | 13.78 |
| A to Y | ss | nand2_2 | 117.0 | 149.0 | 24.05 | 9.40 |
| A to Y | ss | sky130_fd_sc_hd__nand2_2 | 113.9 | 97.7 | 15.29 | 11.72 |
| B to Y | tt | nand2_2 | 90.1 | 94.5 | 4.71 | 15.87 |
| B to Y | tt | sky130_fd_sc_hd__nand2_2 | 97.1 | 69.1 | 33.74 | 20.42 |
| B to Y | ss | nand2_2 | 118.0 | 162.6 | 31.79 | 13.05 |
| B to Y | ss | sky130_fd_sc_hd__nand2_2 | 128.6 | 107.3 | 18.07 | 16.92 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | nand2_2 (fF) | sky130_fd_sc_hd__nand2_2 (fF) |
|---|---|---|---|
| A | tt | 3.85 | 4.82 |
| A | ss | 3.76 | 4.72 |
| B | tt | 3.91 | 4.70 |
| B | ss | 3.81 | 4.60 |

Leakage is the mean over every input state.

| corner | nand2_2 (pW) | sky130_fd_sc_hd__nand2_2 (pW) |
|---|---|---|
| tt | 2.75 | 2.91 |
| ss | 3.74 | 8.87 |
