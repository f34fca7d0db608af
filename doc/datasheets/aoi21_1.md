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

The sizes balance the rising and the falling delay of each arc. The study simulates the schematic at tt (1.80 V, 25 C) with the models of `libs.tech/combined/sky130.lib.spice`. The switching input is a straight ramp of 50 ps from 20 % to 80 %, Y carries 6 fF, and delays are taken at 50 % of VDD. The skew of an arc is abs(tplh - tphl) as a percentage of the mean of the two. Each of tplh and tphl is taken at the arc's slowest side state. The A1 and A2 arcs have one sensitising state (the other A input at 1, B1 at 0), and the B1 arc has three (A1 A2 = 00, 01 and 10). The specification allows at most 10 % on every arc. The schematic is held to 5 % or less, because the extracted layout adds capacitance that moves the figure.

You can repeat the study from the project's root, in the project's Python environment:

```
wamul size aoi21_1
```

This command made every figure in this section. It writes each ngspice run to its own folder under `build/sizing/aoi21_1/` and prints the table of candidates. The decks are built from `benches/skew.sp`, the testbench that signoff runs on the extracted netlist, so the study and the bench take the same measurement. On the schematic, `signoff sim signoff/wamul.toml skew --corner tt --schematic` prints 4.78709 % for `aoi21_1_worst_pct`, as the study does.

### Candidates

An input can have a different finger count on its n-channel side (fn) and its p-channel side (fp), because a poly column can carry a device on one side only. An input takes max(fn, fp) poly columns. A1 and A2 form a series stack on the n-channel side, so they share fn, while their p-channel devices are in parallel and can differ. In the CDL every device is still one transistor of the total width.

B1 has one n-channel finger of 0.42 um in every candidate. Its fall runs through that single device, which makes it the fastest edge of the cell, and everything else is sized to match it. Sizes are given as fingers x finger width in um, and delays in ps. The width column is the sum of all gate widths, and the sites column is the estimated cell width (columns plus one). Every candidate has its extra fingers on the p-channel side only, so no diffusion break is counted.

| # | A1, A2 n | A1 p | A2 p | B1 p | columns | sites | width | A1 tplh | A1 tphl | A1 skew % | A2 tplh | A2 tphl | A2 skew % | B1 tplh | B1 tphl | B1 skew % | worst % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 x 0.65 | 2 x 1.00 | 2 x 1.00 | 2 x 1.00 | 6 | 7 | 7.72 | 95.5 | 80.6 | 16.87 | 103.4 | 82.6 | 22.39 | 88.9 | 63.6 | 33.14 | 33.14 |
| 1 | 1 x 0.65 | 2 x 1.00 | 2 x 1.00 | 3 x 1.00 | 7 | 8 | 8.72 | 90.8 | 89.8 | 1.11 | 97.5 | 91.7 | 6.09 | 81.3 | 68.0 | 17.77 | 17.77 |
| 2 | 1 x 0.65 | 2 x 1.00 | 2 x 1.00 | 4 x 1.00 | 8 | 9 | 9.72 | 89.6 | 98.8 | 9.76 | 95.8 | 100.8 | 5.11 | 78.2 | 72.3 | 7.79 | 9.76 |
| 3 | 1 x 0.65 | 3 x 1.00 | 3 x 1.00 | 2 x 1.00 | 8 | 9 | 9.72 | 83.7 | 84.2 | 0.61 | 90.1 | 86.3 | 4.37 | 77.3 | 63.1 | 20.19 | 20.19 |
| 4 | 1 x 0.65 | 3 x 1.00 | 3 x 1.00 | 3 x 1.00 | 9 | 10 | 10.72 | 77.9 | 93.7 | 18.41 | 83.1 | 95.8 | 14.18 | 68.8 | 67.2 | 2.37 | 18.41 |
| 5 | 1 x 0.65 | 3 x 1.00 | 3 x 1.00 | 4 x 1.00 | 10 | 11 | 11.72 | 75.9 | 103.0 | 30.37 | 80.4 | 105.0 | 26.58 | 65.0 | 71.2 | 9.13 | 30.37 |
| 6 | 1 x 0.65 | 4 x 1.00 | 4 x 1.00 | 2 x 1.00 | 10 | 11 | 11.72 | 77.8 | 87.6 | 11.89 | 83.4 | 89.7 | 7.22 | 71.8 | 62.9 | 13.21 | 13.21 |
| 7 | 1 x 0.65 | 4 x 1.00 | 4 x 1.00 | 3 x 1.00 | 11 | 12 | 12.72 | 71.4 | 97.4 | 30.83 | 75.8 | 99.5 | 27.07 | 62.9 | 66.7 | 6.00 | 30.83 |
| 8 | 1 x 0.65 | 4 x 1.00 | 4 x 1.00 | 4 x 1.00 | 12 | 13 | 13.72 | 68.8 | 106.9 | 43.36 | 72.6 | 109.0 | 40.12 | 58.6 | 70.5 | 18.40 | 43.36 |
| 9 | 2 x 0.42 | 2 x 1.00 | 2 x 1.00 | 2 x 1.00 | 6 | 7 | 8.10 | 96.7 | 64.3 | 40.34 | 107.4 | 66.1 | 47.54 | 92.2 | 64.1 | 35.97 | 47.54 |
| 10 | 2 x 0.42 | 2 x 1.00 | 2 x 1.00 | 3 x 1.00 | 7 | 8 | 9.10 | 91.9 | 70.9 | 25.75 | 100.9 | 72.8 | 32.38 | 84.1 | 68.5 | 20.47 | 32.38 |
| 11 | 2 x 0.42 | 2 x 1.00 | 2 x 1.00 | 4 x 1.00 | 8 | 9 | 10.10 | 90.6 | 77.5 | 15.67 | 98.9 | 79.4 | 21.92 | 80.8 | 72.8 | 10.39 | 21.92 |
| 12 | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 2 x 1.00 | 8 | 9 | 10.10 | 84.7 | 66.7 | 23.76 | 93.3 | 68.7 | 30.44 | 80.0 | 63.6 | 22.81 | 30.44 |
| 13 | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 3 x 1.00 | 9 | 10 | 11.10 | 78.8 | 73.6 | 6.70 | 85.7 | 75.6 | 12.51 | 71.0 | 67.7 | 4.78 | 12.51 |
| 14 | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 4 x 1.00 | 10 | 11 | 12.10 | 76.6 | 80.4 | 4.85 | 82.7 | 82.4 | 0.44 | 66.9 | 71.7 | 6.88 | 6.88 |
| 15 | 2 x 0.42 | 4 x 1.00 | 4 x 1.00 | 2 x 1.00 | 10 | 11 | 12.10 | 78.7 | 69.0 | 13.06 | 86.3 | 71.0 | 19.41 | 74.2 | 63.4 | 15.70 | 19.41 |
| 16 | 2 x 0.42 | 4 x 1.00 | 4 x 1.00 | 3 x 1.00 | 11 | 12 | 13.10 | 72.1 | 76.2 | 5.54 | 78.0 | 78.2 | 0.27 | 64.7 | 67.2 | 3.80 | 5.54 |
| 17 | 2 x 0.42 | 4 x 1.00 | 4 x 1.00 | 4 x 1.00 | 12 | 13 | 14.10 | 69.5 | 83.2 | 17.97 | 74.5 | 85.2 | 13.34 | 60.2 | 71.0 | 16.40 | 17.97 |
| 18 | 2 x 0.42 | 3 x 1.00 | 4 x 1.00 | 3 x 1.00 | 10 | 11 | 12.10 | 79.3 | 74.3 | 6.60 | 77.5 | 77.6 | 0.11 | 64.9 | 67.2 | 3.63 | 6.60 |
| 19 | 2 x 0.42 | 3 x 1.00 | 4 x 1.00 | 4 x 1.00 | 11 | 12 | 13.10 | 77.1 | 81.1 | 4.98 | 74.1 | 84.5 | 13.15 | 60.4 | 71.2 | 16.46 | 16.46 |
| 20 | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 4 x 0.80 | 10 | 11 | 11.30 | 78.1 | 75.0 | 4.06 | 84.8 | 77.0 | 9.74 | 69.9 | 68.5 | 2.06 | 9.74 |
| 21 | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 4 x 0.85 | 10 | 11 | 11.50 | 77.6 | 76.4 | 1.61 | 84.2 | 78.3 | 7.18 | 69.0 | 69.3 | 0.43 | 7.18 |
| 22 | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 4 x 0.90 | 10 | 11 | 11.70 | 77.2 | 77.7 | 0.68 | 83.6 | 79.7 | 4.79 | 68.2 | 70.1 | 2.73 | 4.79 |
| 23 | 2 x 0.42 | 3 x 1.00 | 3 x 1.00 | 4 x 0.95 | 10 | 11 | 11.90 | 76.9 | 79.1 | 2.82 | 83.1 | 81.0 | 2.55 | 67.5 | 70.9 | 4.88 | 4.88 |

The rise of every arc passes through two p-channel devices in series, one A device and B1, and the hvt devices are weak. Matching the single 0.42 um B1 fall takes about 3 um or more on each of them. With 2 p fingers on A1 and A2 or on B1, no candidate reaches the 5 % aim, and only candidate 2 (8 columns, 9.76 %) is within the limit, with no margin left. With 3 fingers of 1.00 um everywhere (candidate 13, 9 columns) the B1 arc is balanced, but the A1-A2 stack cannot follow. One n finger of 0.65 um falls too slowly (candidate 4) and two fingers of 0.42 um fall too fast (candidate 13), and no total n width lies between the two.

A fourth B1 p finger closes that gap. It slows the A falls (A1 tphl 73.6 ps in candidate 13 and 80.4 ps in candidate 14), because B1's p device is on during an A arc, so the falling Y also discharges p1 through it, and a wider device ties the two nodes more closely. At 1.00 um the fourth finger overshoots on the B1 arc (candidate 14), so candidates 20 to 23 trim the B1 p finger width. Candidates 15 to 19 show that extra A p fingers trade one arc against another and need more columns.

The study ranks the candidates at 5 % or less by estimated sites and then by total gate width, and takes the first one that stays within 10 % in the margin runs below. That is candidate 22. Candidate 23 also meets the aim at the same 10 columns.

### Chosen size

| input | fn | wn (um) | fp | wp (um) | n total (um) | p total (um) | columns |
|---|---|---|---|---|---|---|---|
| A1 | 2 | 0.42 | 3 | 1.00 | 0.84 | 3.00 | 3 |
| A2 | 2 | 0.42 | 3 | 1.00 | 0.84 | 3.00 | 3 |
| B1 | 1 | 0.42 | 4 | 0.90 | 0.42 | 3.60 | 4 |

| arc | slowest side state | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| A1 to Y | A2 = 1, B1 = 0 | 77.2 | 77.7 | 0.68 |
| A2 to Y | A1 = 1, B1 = 0 | 83.6 | 79.7 | 4.79 |
| B1 to Y | A1 A2 = 10 | 68.2 | 70.1 | 2.73 |

The worst skew on the schematic is 4.79 %, on the A2 arc. The B1 arc's three side states differ mainly in the rise, which is fastest when both A devices conduct.

| A1 A2 | B1 tplh (ps) | B1 tphl (ps) |
|---|---|---|
| 00 | 51.4 | 68.5 |
| 01 | 61.0 | 69.7 |
| 10 | 68.2 | 70.1 |

The finger counts and widths that the layout source reads are in `wamul/cells/sizes.py`.

### Columns and area

The cell takes 10 poly columns. The n-channel devices fill only 5 of them, so the n diffusion is placed under a run of 5 columns and ends on both sides, and the other 5 columns carry p-channel devices only. The order below needs no diffusion break. The p diffusion is continuous, and the two n1 regions of the folded stack are strapped.

| column | p-channel device (nodes) | n-channel device (nodes) |
|---|---|---|
| 1 | B1 (p1, Y) | none |
| 2 | B1 (Y, p1) | none |
| 3 | B1 (p1, Y) | none |
| 4 | B1 (Y, p1) | B1 (VGND, Y) |
| 5 | A1 (p1, VPWR) | A1 (Y, n1) |
| 6 | A2 (VPWR, p1) | A2 (n1, VGND) |
| 7 | A2 (p1, VPWR) | A2 (VGND, n1) |
| 8 | A1 (VPWR, p1) | A1 (n1, Y) |
| 9 | A1 (p1, VPWR) | none |
| 10 | A2 (VPWR, p1) | none |

With one site added to the 10 columns, the cell is an estimated 11 sites (5.06 um) wide. sky130_fd_sc_hd__a21oi_1 is 4 sites (1.84 um), so the skew target costs 7 sites, and the cell is 2.75 times as wide as the kit cell.

### Margin

The schematic carries no diffusion or wiring capacitance, so the study also runs the chosen size with extra capacitance on Y and on each of the internal nodes n1 and p1.

| extra on Y (fF) | extra on n1 and p1 (fF) | A1 skew (%) | A2 skew (%) | B1 skew (%) | worst (%) |
|---|---|---|---|---|---|
| 0 | 0 | 0.68 | 4.79 | 2.73 | 4.79 |
| 1 | 0.5 | 0.07 | 4.68 | 1.73 | 4.68 |
| 2 | 1 | 0.70 | 4.60 | 0.86 | 4.60 |

Added capacitance lowers the figure slightly. The B1 rise slows more than its fall, and on the A2 arc the gap between the edges stays near 4 ps while both delays grow.

The extracted netlist will have one device per finger, and the models are binned by device width, so a 0.42 um finger does not carry half the current of a 0.84 um device. The study therefore also runs the chosen size with one device per finger.

| devices | extra on Y (fF) | extra on n1 and p1 (fF) | A1 tplh (ps) | A1 tphl (ps) | A1 skew (%) | A2 skew (%) | B1 skew (%) | worst (%) |
|---|---|---|---|---|---|---|---|---|
| one per finger | 0 | 0 | 78.1 | 84.8 | 8.23 | 2.53 | 2.80 | 8.23 |
| one per finger | 2 | 1 | 89.9 | 96.4 | 6.96 | 2.75 | 0.80 | 6.96 |

The two 0.42 um fingers of the A1-A2 stack are weaker than the single device of the schematic, so the A1 fall slows and the A1 arc rises to 8.23 %. This is within the limit but leaves less margin than the schematic suggests, so you should expect the extracted figure nearer to this one. Note that the figure that signoff judges is the one on the extracted netlist.

## Layout

The layout source is `wamul/cells/aoi21_1.py`. The cell is 11 sites (5.06 um by 2.72 um, 13.76 um²) wide. sky130_fd_sc_hd__a21oi_1 is 4 sites (1.84 um, 5.00 um²), so the skew target costs 7 sites, 2.75 times the kit cell's area.

The p row is one diffusion under all ten columns, in the order A1 A1 A1 B1 B1 B1 B1 A2 A2 A2. Each input's fingers are joined by one poly bar in the middle band, so every input has one contact and one pin on the track at y = 1.19 um. The n devices form three islands under columns 1 and 2 (A1), 5 (B1) and 9 and 10 (A2). The folded A1-A2 stack is split between the two outer islands, and its node n1 is strapped on met1 along the n row. The node p1 is strapped on met1 along the p row, because the VPWR ties to the rail would cut an li1 strap. Y gathers on an li1 strap under the p row, which takes the drains of both n islands up through the middle band. The met1 straps appear as obstructions in the LEF.

## Skew after extraction

signoff runs `benches/skew.sp` on the netlist that `signoff extract` writes (Magic, wiring capacitance only) at tt. The figures below come from `signoff run signoff/wamul.toml`, read from `build/signoff/wamul/spec/skew/tt/run.log`.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A1 to Y | 90.2 | 97.4 | 7.65 |
| A2 to Y | 100.6 | 104.3 | 3.65 |
| B1 to Y | 80.7 | 80.8 | 0.09 |

The worst arc is A1 at 7.65 %, within the specification's 10 %. As the study expected from the per-finger netlist, the A1 fall through the two 0.42 um stack fingers is the slow edge.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet aoi21_1 --build build --extract
```

from the Liberty that `wamul char nand2_1 aoi21_1 mfa_1 --corners tt,ss --out build` (`make char`) had written into `build/liberty/`. The `--extract` option had signoff write the kit cell's netlist first (`signoff extract signoff/wamul.toml sky130_fd_sc_hd__a21oi_1`). The kit cell runs on the same testbench as aoi21_1, so you can compare the two cells row by row. To refresh the tables, run both commands again and replace the generated part, from its heading to the end of the page, with the new output.

At tt the worst arc in the Liberty is A1 at 6.01 %. The falls match signoff's skew bench after extraction within 0.1 ps, but the rises of A1 and A2 are 1.4 ps and 1.3 ps slower than the bench's (91.6 ps against 90.2 ps on A1), so the Liberty's A1 skew is lower than the 7.65 % that signoff judges. The rise depends on how long the input was high before it falls. While Y is low, p1 follows it down through B1's p-channel device, and it sinks further the longer it stays there. The skew bench lowers the input 1.38 ns after raising it, and wamul char 8.08 ns after. A single-point run of the wamul char testbench (`simulate()` at 50 ps and 6 fF on the A1 arc, with the settling time set to 1.3 ns and to 8 ns) gave an A1 rise of 90.2 ps and 91.6 ps, with the fall at 97.4 ps in both. The Liberty therefore holds the settled and slower rise. The figure held to the specification's 10 % is the skew bench's. At ss (1.60 V, 100 C) every arc falls slower than it rises, and the skew grows to 14 % to 28 %. The specification sets the skew target at tt only, so you should expect this spread in a slow-corner timing run.

The kit cell rises 2.3 to 3.5 times as slowly as it falls, with 78 % to 111 % skew at tt. Its rise is 1.9 to 2.1 times that of aoi21_1 on every arc, while its fall takes 75 % to 78 % of the aoi21_1 fall on the A arcs and 61 % on B1. aoi21_1 pays for this with about twice the input capacitance of the kit cell and 1.9 to 2.4 times its switching energy. Its wider devices also leak 3.6 times as much at tt (5.49 pW against 1.51 pW), while at ss the two cells leak about the same.

### aoi21_1 and sky130_fd_sc_hd__a21oi_1

Generated by wamul datasheet (`python -m wamul.char.datasheet aoi21_1 --build build --extract`) from build/liberty/tt/aoi21_1.lib, build/liberty/ss/aoi21_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__a21oi_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| aoi21_1 | 11 | 5.06 | 13.76 |
| sky130_fd_sc_hd__a21oi_1 | 4 | 1.84 | 5.00 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the internal energy of the rising and the falling output edge together.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A1 to Y | tt | aoi21_1 | 91.6 | 97.3 | 6.01 | 30.51 |
| A1 to Y | tt | sky130_fd_sc_hd__a21oi_1 | 173.8 | 76.4 | 77.89 | 12.84 |
| A1 to Y | ss | aoi21_1 | 126.0 | 167.6 | 28.38 | 25.07 |
| A1 to Y | ss | sky130_fd_sc_hd__a21oi_1 | 248.0 | 118.2 | 70.87 | 10.67 |
| A2 to Y | tt | aoi21_1 | 101.9 | 104.3 | 2.29 | 35.62 |
| A2 to Y | tt | sky130_fd_sc_hd__a21oi_1 | 191.8 | 78.7 | 83.64 | 15.43 |
| A2 to Y | ss | aoi21_1 | 139.6 | 181.7 | 26.19 | 28.93 |
| A2 to Y | ss | sky130_fd_sc_hd__a21oi_1 | 273.5 | 124.1 | 75.16 | 12.67 |
| B1 to Y | tt | aoi21_1 | 80.6 | 80.8 | 0.17 | 20.69 |
| B1 to Y | tt | sky130_fd_sc_hd__a21oi_1 | 171.4 | 48.9 | 111.23 | 11.00 |
| B1 to Y | ss | aoi21_1 | 109.7 | 126.7 | 14.37 | 17.02 |
| B1 to Y | ss | sky130_fd_sc_hd__a21oi_1 | 245.6 | 67.1 | 114.14 | 9.00 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | aoi21_1 (fF) | sky130_fd_sc_hd__a21oi_1 (fF) |
|---|---|---|---|
| A1 | tt | 5.16 | 2.61 |
| A1 | ss | 5.05 | 2.55 |
| A2 | tt | 4.96 | 2.37 |
| A2 | ss | 4.84 | 2.33 |
| B1 | tt | 5.46 | 2.57 |
| B1 | ss | 5.37 | 2.51 |

Leakage is the mean over every input state.

| corner | aoi21_1 (pW) | sky130_fd_sc_hd__a21oi_1 (pW) |
|---|---|---|
| tt | 5.49 | 1.51 |
| ss | 6.39 | 6.44 |
