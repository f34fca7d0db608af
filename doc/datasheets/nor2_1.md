# nor2_1

nor2_1 is a two-input NOR gate, Y = !(A|B), with 4 transistors in the schematic. Two n-channel devices in parallel pull Y low. Two p-channel devices (pfet_01v8_hvt) in series pull Y high, with A next to VPWR and B next to Y, joined at the node p1. You can find the schematic in `cells/nor2_1.cdl`. Its port order is A B VGND VNB VPB VPWR Y.

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

Every rise of Y runs through two hvt p devices in series against a fall through one n device, so the p devices fold into three fingers each. nor2_1 is 7 sites wide against the 3 sites of sky130_fd_sc_hd__nor2_1, so you must plan 4 more sites per instance than for the kit cell. In the array it forms every partial product from the inverted operands and two gates of each half adder (see the block's guide, `doc/block.md`).

| cell | transistors | width (sites) | width (um) | area (um²) |
|---|---|---|---|---|
| nor2_1 | 4 | 7 | 3.22 | 8.76 |
| sky130_fd_sc_hd__nor2_1 | 4 | 3 | 1.38 | 3.75 |

## Sizing study

The sizes keep the rising and the falling delay of both arcs close together over the loads and input slews of the array. The specification's locked skew rows name the central cells only, so nor2_1 is held to no row of its own. The study takes the points of the central cells' range.

| points | load (fF) | input slew, 20 % to 80 % (ps) | ramp, 0 to 100 % (ps) |
|---|---|---|---|
| bench's point | 6 | 50 | 83.33 |
| range | 3, 6, 10 and 15 | 20, 50 and 150 | 33.33, 83.33 and 250 |

The study simulates at tt (1.80 V, 25 C) on the nor2_1 section of `benches/skew.sp`. Each arc has one sensitising side state, with the other input at 0. You can repeat the study from the project's root:

```
wamul size nor2_1
```

This command made every figure of this section. It writes each ngspice run under `build/sizing/nor2_1/` and its table to `build/sizing/nor2_1/table.md`. Sizes are given as fingers x finger width in um.

The study ran on the skew bench as it was before commit a8a18a8. That bench took every falling-input edge 1.3 ns after the rising one and none from the settled state, so `wamul size nor2_1` on this checkout gives other figures. The figures of the drawn cell on the present bench are given under Skew after extraction.

### Candidates and pick

DR24 of the design review estimated four p fingers a device from aoi21_1's B1. The layout source draws 3 or 4, the same count for A and B, because the two devices form one series stack. Each n device is one finger of 0.42 um, and the p fingers of A and of B each take one of 0.75, 0.80, 0.85, 0.90, 0.95 and 1.00 um, which gives 72 candidates. The layout source draws all of them. Each runs at the bench's point and at the 12 points of the range with one device per finger.

| # | A p | B p | sites | A skew (%) | B skew (%) | worst over the range (%) | at |
|---|---|---|---|---|---|---|---|
| 5 (pick) | 3 x 0.75 | 3 x 1.00 | 7 | 3.30 | 4.51 | 13.05 | 3 fF, 20 ps (A) |
| 4 | 3 x 0.75 | 3 x 0.95 | 7 | 1.45 | 6.20 | 13.38 | 3 fF, 150 ps (B) |
| 9 | 3 x 0.80 | 3 x 0.90 | 7 | 2.45 | 5.70 | 13.67 | 3 fF, 150 ps (B) |
| 10 | 3 x 0.80 | 3 x 0.95 | 7 | 4.47 | 3.83 | 14.21 | 3 fF, 20 ps (A) |
| 36 | 4 x 0.75 | 4 x 0.75 | 9 | 17.02 | 5.86 | 28.43 | 3 fF, 20 ps (A) |

Three fingers a device are enough. With four, even the narrowest fingers rise too fast: candidate 36 reads 17.02 % on A at the bench's point and 28.43 % over the range, and four fingers cost two sites more. The best candidates split the width unevenly, with B, next to Y, wider than A. On the A arc Y falls together with p1, which the B fingers keep joined to it, while on the B arc p1 is cut off and stays high. The A arc's fall is therefore the slower edge, and narrower A fingers both slow its rise and take capacitance off p1.

No candidate holds 10 % over the range, so the study checks one fallback: of the candidates within 5 % at the bench's point, the one of the lowest figure, candidate 5. The check runs it again over the range, plain and with extra capacitance to VGND on Y and p1.

| extra on Y (fF) | extra on p1 (fF) | bench's point (%) | worst over the range (%) | at | points over 10 % |
|---|---|---|---|---|---|
| 0 | 0 | 4.51 | 13.05 | 3 fF, 20 ps (A) | 2 of 12 |
| 1 | 0.5 | 4.26 | 10.99 | 3 fF, 20 ps (A) | 2 of 12 |
| 2 | 1 | 4.10 | 9.49 | 3 fF, 150 ps (B) | 0 of 12 |

The pick is in `cells/nor2_1.cdl` and `wamul/cells/sizes.py`: A and B at 1 x 0.42 um n-channel, A at 3 x 0.75 um and B at 3 x 1.00 um p-channel.

### The drawn pick over the range

`wamul size` then draws the pick, has `signoff extract` write its netlist and runs that netlist on the same bench. The kit cell runs on the same bench from the kit's own netlist.

| load, slew | worst arc | tplh (ps) | tphl (ps) | nor2_1 skew (%) | sky130_fd_sc_hd__nor2_1, its worst arc (%) |
|---|---|---|---|---|---|
| 3 fF, 20 ps | A | 62.2 | 70.0 | 11.84 | 106.53 |
| 6 fF, 20 ps | A | 80.4 | 86.6 | 7.35 | 114.61 |
| 10 fF, 20 ps | B | 90.0 | 86.7 | 3.70 | 119.64 |
| 15 fF, 20 ps | B | 120.2 | 113.0 | 6.21 | 122.63 |
| 3 fF, 50 ps | A | 75.5 | 80.3 | 6.13 | 89.45 |
| 6 fF, 50 ps | A | 93.8 | 97.0 | 3.33 | 100.60 |
| 10 fF, 50 ps | B | 101.4 | 96.8 | 4.69 | 108.74 |
| 15 fF, 50 ps | B | 131.8 | 123.4 | 6.56 | 114.49 |
| 3 fF, 150 ps | B | 95.7 | 87.6 | 8.86 | 85.93 |
| 6 fF, 150 ps | B | 117.6 | 108.9 | 7.64 | 84.00 |
| 10 fF, 150 ps | B | 141.9 | 131.9 | 7.31 | 88.29 |
| 15 fF, 150 ps | B | 172.2 | 158.7 | 8.18 | 94.80 |

In the study the drawn pick reads 3.33 % at the bench's point and 11.84 % at 3 fF and 20 ps on the A arc, the only point over 10 %. The kit cell rises two to four times as slowly as it falls and reads 84.00 % to 122.63 %. `signoff run signoff/wamul.toml` runs the same bench on the netlist that `signoff extract` writes, at the bench's point and at the points of the range. On the bench before commit a8a18a8, its run on commit b70191c read nor2_1 at 3.32 % at the bench's point and 11.84 % at 3 fF and 20 ps, as the table gives.

### The study's worst point

On the study's bench, at 3 fF and 20 ps A falls in 70.0 ps and rises in 62.2 ps. The fall runs through one n device of 0.42 um, the narrowest that has a model, so it can't be made faster, and a slower rise through narrower A fingers would move the 150 ps points of the B arc, where the rise is the slow edge, past 10 %. The drawn cell reads 1.21 points lower there than the plain schematic, because its wiring adds load on Y, which lowers that point as the check above shows. On the present bench A rises more slowly from the settled state, and the drawn cell holds 10 % at all 12 points (see Skew after extraction).

## Layout

The layout source is `wamul/cells/nor2_1.py`. The p row is one diffusion under six columns, A A A B B B, whose regions run VPWR, p1, VPWR, p1, Y, p1 and Y. The fingers of each input are joined by one poly bar with one contact and one pin. The p1 regions are strapped on met1 at y = 2.085 um, which the LEF gives as an obstruction, so the pull-up current of each finger pair passes through that strap. The gap between the A and the B fingers is 0.27 um where both inputs have the same n width and 0.33 um where they differ, because Magic's poly.7 flags the stepped n region in the narrower gap. The two n devices form one island under the last A and the first B column, with their VGND sources tied to the rail and their shared drain on Y. Y rises on li1 to a strap under the p row that joins the two p Y regions. The pins are on li1 at (1.15, 1.19) for A, (2.07, 1.19) for B and (1.61, 0.51) for Y.

## Skew after extraction

The skew bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge, and keeps the slower of the two. The figures below come from the nor2_1 section of `benches/skew.sp` on commit a8a18a8, run on the netlist that `signoff extract` writes from the drawn cell at the bench's point and at the study's 12 points by a one-off script, which is not committed. At the bench's point, 50 ps and 6 fF, both arcs are within 10 %. Each arc has one side state, the other input at 0.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to Y | 97.0 | 97.0 | 0.05 |
| B to Y | 76.9 | 74.9 | 2.61 |

Over the range the worst arc at each point reads as follows.

| load, slew | worst arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | A | 65.1 | 70.0 | 7.25 |
| 6 fF, 20 ps | A | 83.4 | 86.6 | 3.75 |
| 10 fF, 20 ps | B | 90.0 | 86.7 | 3.69 |
| 15 fF, 20 ps | B | 120.2 | 113.0 | 6.20 |
| 3 fF, 50 ps | A | 78.7 | 80.3 | 2.01 |
| 6 fF, 50 ps | B | 76.9 | 74.9 | 2.61 |
| 10 fF, 50 ps | B | 101.4 | 96.8 | 4.69 |
| 15 fF, 50 ps | B | 131.8 | 123.4 | 6.56 |
| 3 fF, 150 ps | B | 95.7 | 87.6 | 8.86 |
| 6 fF, 150 ps | B | 117.6 | 108.9 | 7.64 |
| 10 fF, 150 ps | B | 141.9 | 131.9 | 7.31 |
| 15 fF, 150 ps | B | 172.2 | 158.7 | 8.18 |

The drawn cell reads 2.61 % at the bench's point and 8.86 % at its worst point, 3 fF and 150 ps on the B arc, so it holds 10 % at all 12 points. The rise of the A arc is 2.9 to 4.5 ps slower from the settled state than after the short hold, and the two histories of every other edge agree. While A is high, p1 follows the low Y through the B fingers and drifts on leakage, so the falling A must charge it from a lower level. This takes 3 fF at 20 ps, where the A arc falls slower than it rises, from the 11.84 % of the study's drawn pick down to 7.25 %.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run given in their first paragraph, from the Liberty that `make char` (`wamul char` on every built cell with `--corners tt,ss --out build`) had written into `build/liberty/`.

At tt the Liberty gives nor2_1 2.12 % of skew on A and 2.60 % on B, where the kit cell rises three times as slowly as it falls and reads 103.44 % and 102.42 %. nor2_1's rise is 0.51 to 0.58 times the kit cell's, and its fall 1.5 to 1.9 times. It pays with 1.5 to 1.8 times the input capacitance, 1.5 to 2.0 times the energy per edge and 2.8 times the leakage at tt (4.19 pW against 1.49 pW). At ss the fall is the slower edge, with 15.36 % on A and 9.46 % on B.

### nor2_1 and sky130_fd_sc_hd__nor2_1

Generated by wamul datasheet (`python -m wamul.char.datasheet nor2_1 --build build --extract --workers 4`) from build/liberty/tt/nor2_1.lib, build/liberty/ss/nor2_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__nor2_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| nor2_1 | 7 | 3.22 | 8.76 |
| sky130_fd_sc_hd__nor2_1 | 3 | 1.38 | 3.75 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to Y | tt | nor2_1 | 94.9 | 97.0 | 2.12 | 21.70 |
| A to Y | tt | sky130_fd_sc_hd__nor2_1 | 164.1 | 52.2 | 103.44 | 10.90 |
| A to Y | ss | nor2_1 | 131.7 | 153.6 | 15.36 | 17.78 |
| A to Y | ss | sky130_fd_sc_hd__nor2_1 | 234.2 | 72.4 | 105.60 | 9.06 |
| B to Y | tt | nor2_1 | 76.9 | 74.9 | 2.60 | 11.45 |
| B to Y | tt | sky130_fd_sc_hd__nor2_1 | 150.7 | 48.6 | 102.42 | 7.72 |
| B to Y | ss | nor2_1 | 106.3 | 116.8 | 9.46 | 9.73 |
| B to Y | ss | sky130_fd_sc_hd__nor2_1 | 215.3 | 66.8 | 105.30 | 6.53 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | nor2_1 (fF) | sky130_fd_sc_hd__nor2_1 (fF) |
|---|---|---|---|
| A | tt | 3.66 | 2.45 |
| A | ss | 3.59 | 2.40 |
| B | tt | 4.54 | 2.50 |
| B | ss | 4.46 | 2.45 |

Leakage is the mean over every input state.

| corner | nor2_1 (pW) | sky130_fd_sc_hd__nor2_1 (pW) |
|---|---|---|
| tt | 4.19 | 1.49 |
| ss | 5.94 | 5.44 |
