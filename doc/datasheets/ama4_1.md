# ama4_1

ama4_1 is the approximate full adder AMA4 of the Comparative Study of Approximate Multipliers (Section 3, Table 1), a 15-transistor cell. It places the approximate adders of EM4, the 21 full adders of weight 7 or less in the lower half of the product, with the same pin roles as mfa_1 (A the partial product, B the sum from the row above, CIN the row's carry). You can find the schematic in `cells/ama4_1.cdl`. Its port order is A B CIN VGND VNB VPB VPWR COUT SUM, the same as that of sky130_fd_sc_hd__fa_1 and mfa_1.

COUT is a driven copy of A, and SUM = CIN&(!A|B). The rows marked wrong differ from the exact adder.

| A | B | CIN | SUM | COUT | exact SUM, COUT | wrong |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0, 0 | |
| 0 | 0 | 1 | 1 | 0 | 1, 0 | |
| 0 | 1 | 0 | 0 | 0 | 1, 0 | SUM |
| 0 | 1 | 1 | 1 | 0 | 0, 1 | SUM and COUT |
| 1 | 0 | 0 | 0 | 1 | 1, 0 | SUM and COUT |
| 1 | 0 | 1 | 0 | 1 | 0, 1 | |
| 1 | 1 | 0 | 0 | 1 | 0, 1 | |
| 1 | 1 | 1 | 1 | 1 | 1, 1 | |

Three of the eight rows are wrong, with three SUM errors and two COUT errors. The Liberty functions and the Verilog model take these rows from `wamul/model/truth_tables.toml`, the transcription of Table 1.

AMA4 is not self-dual. SUM is 0 at A, B, CIN = 0, 1, 0 and again 0 at the complement 1, 0, 1, where a self-dual function would give 1. A mirror pull-up that repeats the pull-down's structure leaves sumb floating in exactly these two rows, as `tests/test_adder_schematics.py` shows at switch level, so every stage is fully complementary, with the pull-up the series-parallel dual of the pull-down.

| stage | output | n-channel network | p-channel network | transistors |
|---|---|---|---|---|
| input inverter | ab = !A | one device | one device | 2 |
| sum | sumb = !(CIN&ab \| A&B&CIN) | CIN in series with ab, in parallel with A, B and CIN in series | CIN \| ab in series with CIN \| B | 9 |
| SUM inverter | SUM = !sumb | one device | one device | 2 |
| COUT inverter | COUT = !ab | one device | one device | 2 |

The cell has 15 transistors, the count of Table 1. COUT is driven from ab, so it follows A through two inverters and has no arc from B or CIN. SUM falls with A (negative unate) and rises with B and with CIN (positive unate). The cell therefore has four timing arcs: A to COUT, and A, B and CIN to SUM.

## Sizing study

The sizes are chosen to bring the rising and the falling delay of every arc close together over the loads and input slews that the cell meets in the array. The study simulates at tt (1.80 V, 25 C) on the ama4_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist, with the load on both outputs. Delays are taken at 50 % of VDD, each of tplh and tphl at the arc's slowest sensitising side state, and the skew of an arc is abs(tplh - tphl) as a percentage of their mean. The specification holds the worst arc to 10 % in two rows:

| row | load (fF) | input slew, 20 % to 80 % (ps) | ramp, 0 to 100 % (ps) | limit |
|---|---|---|---|---|
| skew_ama4_1 | 6 | 50 | 83.33 | 10 % |
| skew_range_ama4_1 | 3, 6, 10 and 15 | 20, 50 and 150 | 33.33, 83.33 and 250 | 10 % at each of the 12 points |

The study judges every candidate by its worst skew over the range. You can repeat it from the project's root:

```
wamul size ama4_1
```

This command made every figure of this section. The study ran on the skew bench as it was before commit a8a18a8. That bench took every falling-input edge 1.3 ns after the rising one and none from the settled state, so `wamul size ama4_1` on this checkout gives other figures. The figures of the drawn cell on the present bench are given under Skew after extraction.

The search starts from the committed sizes and keeps their finger counts, so each device stays one finger and the cell keeps its width in sites. It moves each width in whole hundredths of a micrometre within the limits below, and the devices of one series stack share a width (XMN2 and XMN3, XMN4 to XMN6).

| devices | n width (um) | p width (um) |
|---|---|---|
| sum stage (XMN2 to XMN6, XMP2 to XMP5) | 0.42 to 0.55 | 0.42 to 0.80 |
| input inverter (XMN1, XMP1), which drives three gates | 0.42 to 0.65 | 0.42 to 1.00 |
| output inverters (XMN7, XMN8, XMP6, XMP7), per finger | 0.42 to 0.65 | 0.42 to 1.00 |

Each round simulates the current sizes and one probe per free width, fits a linear model of the side states' delays to the widths, and simulates the model's best points. A pass ends after the first round that gains less than 0.1 points, or after 6 rounds. To keep the runs short, a candidate runs only at the bench's point and at the four corners of the range (3 and 15 fF at 20 and 150 ps), with the time step capped at 5 ps. Its figure is the worst skew over those five points, plus 4 points for each point of skew past 5 % at the bench's point, because skew_ama4_1 must stay met.

At the end of a pass the study checks candidates on the bench as written at all 12 points. It first tries up to three candidates whose figure is within 10 % and takes the first that holds 10 % at all 12 points. Where none does, it also checks a fallback. Among the candidates within 5 % at the bench's point, the fallback is the cheapest (fewest extra fingers, then least gate width) of those within 0.5 points of the lowest figure. Of the checked candidates the study then keeps the one whose check reads lowest, preferring those whose check keeps the bench's point within 10 %, and reports the limit as not met when that check is over 10 %.

Pass 1 runs on the plain schematic. Each later pass draws the previous pick with `wamul/cells/ama4_1.py`, extracts it with `signoff extract` and searches again from it on a schematic that carries the drawn junction areas and wiring capacitance. Its pick is then drawn, extracted and run on the bench at all 12 points. The study ends when that drawn pick agrees with its annotated figures within 0.5 points on each arc at each point, or after four passes.

### Passes

The committed sizes, candidate 0 of pass 1, read 11.20 % at the bench's point and 38.73 % over the corners of the range on the plain schematic. In both passes no candidate held 10 % over the range, so each pass checked one fallback and kept it.

| pass | schematic | rounds | candidates | ngspice runs | pick | gate width (um) | worst over the range | points over 10 % |
|---|---|---|---|---|---|---|---|---|
| 1 | plain | 5 | 83 | 85, and 10 for the check | 71 | 9.47 | 22.47 % at 3 fF, 150 ps (A to COUT) | 9 of 12 |
| 2 | parasitics of the drawn pass 1 pick | 3 | 41 | 45 | 28 | 9.32 | 16.73 % at 3 fF, 150 ps (A to COUT) | 6 of 12 |

Pass 2 ran on the extracted netlist of pass 1's pick (sha256 98c1dbcf2316eb3a). Its pick was drawn and extracted (sha256 c9f6135aac2b18b1) and run on the bench. Drawn, it reads 16.73 % over the range, the same as annotated, and 4.86 % at the bench's point. The largest gap between the annotated and the drawn skew of an arc at any point is 0.04 points, so the study ended after pass 2. At the bench's point the two read as follows.

| arc | annotated tplh / tphl (ps) | annotated skew (%) | drawn tplh / tphl (ps) | drawn skew (%) |
|---|---|---|---|---|
| A to COUT | 133.4 / 139.3 | 4.31 | 133.5 / 139.4 | 4.34 |
| A to SUM | 275.9 / 289.6 | 4.85 | 276.1 / 289.9 | 4.86 |
| B to SUM | 221.0 / 224.3 | 1.48 | 221.0 / 224.3 | 1.48 |
| CIN to SUM | 221.1 / 223.3 | 1.00 | 221.1 / 223.4 | 1.00 |

### Chosen size

The pick of pass 2 is in `cells/ama4_1.cdl` and in `wamul/cells/sizes.py`, which the layout source reads. The previous sizes are those of commit 50c0b79.

| device | stage | gate | previous width (um) | chosen width (um) |
|---|---|---|---|---|
| XMN1 | input inverter | A | 0.52 | 0.42 |
| XMP1 | input inverter | A | 0.76 | 0.78 |
| XMN2 | sum, n stack of CIN and ab | CIN | 0.42 | 0.44 |
| XMN3 | sum, n stack of CIN and ab | ab | 0.42 | 0.44 |
| XMN4 | sum, n stack of A, B and CIN | A | 0.42 | 0.43 |
| XMN5 | sum, n stack of A, B and CIN | B | 0.42 | 0.43 |
| XMN6 | sum, n stack of A, B and CIN | CIN | 0.42 | 0.43 |
| XMP2 | sum, VPWR to p1 | CIN | 0.51 | 0.66 |
| XMP3 | sum, VPWR to p1 | ab | 0.65 | 0.79 |
| XMP4 | sum, p1 to sumb | CIN | 0.52 | 0.61 |
| XMP5 | sum, p1 to sumb | B | 0.77 | 0.80 |
| XMN7 | SUM inverter | sumb | 0.61 | 0.63 |
| XMP6 | SUM inverter | sumb | 0.59 | 0.82 |
| XMN8 | COUT inverter | ab | 0.63 | 0.64 |
| XMP7 | COUT inverter | ab | 0.79 | 1.00 |
| total | | | 8.45 | 9.32 |

Every device is still a single finger, so the columns and the cell's 12 sites are those of the previous sizes and the range cost no area. The total gate width rises from 8.45 um to 9.32 um. The n devices keep their total of 3.86 um, and the p devices grow from 4.59 um to 5.46 um. XMP5 and XMP7 are at the widest single finger that their limits allow (0.80 um and 1.00 um), and XMN1 is at the narrowest (0.42 um).

### Stages

The study ran the drawn pick (sha256 c9f6135aac2b18b1) on the bench with the input of each output inverter measured too (ab for COUT, sumb for SUM). A stage's skew compares the two delays from the switching input to that node, and the inverter's skew compares the rest of each edge. The bench's point is the row at 6 fF and 50 ps.

| load, slew | worst arc | arc skew (%) | worst stage skew (%) | worst inverter skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | A to COUT | 12.42 | 57.12 (B to SUM) | 58.37 (CIN to SUM) |
| 6 fF, 20 ps | A to SUM | 5.86 | 56.97 (B to SUM) | 58.36 (CIN to SUM) |
| 10 fF, 20 ps | CIN to SUM | 8.40 | 56.90 (B to SUM) | 60.33 (CIN to SUM) |
| 15 fF, 20 ps | A to COUT | 16.62 | 56.87 (B to SUM) | 63.26 (CIN to SUM) |
| 3 fF, 50 ps | A to COUT | 12.84 | 54.13 (B to SUM) | 58.25 (CIN to SUM) |
| 6 fF, 50 ps | A to SUM | 4.86 | 54.00 (B to SUM) | 58.26 (CIN to SUM) |
| 10 fF, 50 ps | CIN to SUM | 6.88 | 53.94 (B to SUM) | 60.25 (CIN to SUM) |
| 15 fF, 50 ps | CIN to SUM | 14.70 | 53.90 (B to SUM) | 60.47 (B to SUM) |
| 3 fF, 150 ps | A to COUT | 16.73 | 52.97 (CIN to SUM) | 58.13 (B to SUM) |
| 6 fF, 150 ps | CIN to SUM | 9.98 | 52.87 (CIN to SUM) | 57.00 (B to SUM) |
| 10 fF, 150 ps | A to SUM | 4.52 | 52.84 (CIN to SUM) | 58.22 (B to SUM) |
| 15 fF, 150 ps | A to SUM | 10.17 | 52.83 (CIN to SUM) | 60.73 (B to SUM) |

No stage is balanced by itself. The worst stage at each point is the sum stage, at 52.83 % to 57.12 % between its edges, because sumb rises through two single p fingers in series far slower than it falls through its n network. The SUM inverter reads 57.00 % to 63.26 %, skewed the other way so that the two cancel. The COUT path has the same pattern, with ab rising slower than it falls and the COUT inverter rising slower than it falls. Within single stage fingers of at most 0.80 um a p network cannot match its n network, so each output inverter is left skewed against the stage before it. That cancels at the middle loads only. The inverter's share of each edge grows with its load, so its slow rise shows at 15 fF, while at 3 fF its share is small and the imbalance of the stage before it shows.

Six points are past 10 %, and the split names the stage and edge that hold each one back. At 3 fF, A to COUT reads 12.42 %, 12.84 % and 16.73 % at 20, 50 and 150 ps. The input inverter holds these back, because ab rises through XMP1 29.0, 30.9 and 48.9 ps slower than it falls. At 15 fF and 20 ps, A to COUT reads 16.62 % and is held back by the COUT inverter, whose rise is 58.5 ps slower than its fall. At 15 fF, CIN to SUM reads 14.70 % at 50 ps and A to SUM 10.17 % at 150 ps. The SUM inverter holds both back, rising 94.0 ps and 76.9 ps slower than it falls. XMP7 is already 1.00 um wide, the widest single finger, and the search keeps the finger counts, so a second p finger on the COUT inverter was not tried.

The study also ran one reference without a search. Every p device outside the output inverters (XMP1 to XMP5) was folded into two fingers of 0.84 um, the other n devices were set to 0.42 um, and the output inverters to n 1 x 0.42 um and p 2 x 0.84 um. On the plain schematic this reads 13.56 % at the bench's point and 25.61 % at 3 fF, 20 ps (CIN to SUM), with all four corners of the range over 10 %. The layout source draws the stage devices as single fingers, so this is not a size that the layout draws. It was not searched, and it shows only that folding alone, at these widths, does not meet the limit.

## Layout

The layout source is `wamul/cells/ama4_1.py`. Every device is one finger on one poly column, and the n and p devices of a column share its gate.

| column | gate | n-channel device | p-channel device |
|---|---|---|---|
| 1 | ab | XMN8 (COUT inverter) | XMP7 |
| 2 | A | XMN1 (input inverter) | XMP1 |
| 3 | ab | XMN3 | XMP3 |
| 4 | CIN | XMN2 | XMP4 |
| 5 | A | XMN4 | none |
| 6 | B | XMN5 | XMP5 |
| 7 | CIN | XMN6 | XMP2 |
| 8 | sumb | XMN7 (SUM inverter) | XMP6 |

Columns 1 and 2 hold the two inverters around ab on one diffusion per row, and columns 3 to 8 the sum stage and the SUM inverter on another, with a diffusion break between columns 2 and 3. Column 5 gates only the n row. The p diffusion of sumb runs on under it, so sumb has one n and one p contact, both in the region between columns 4 and 5. COUT and SUM are the outer regions at the two ends of the cell.

The inputs run on met1 lines across the cell as in mfa_1 (CIN at y = 0.865 um, A at 1.195 um and B at 1.53 um). ab and sumb run on li1 just under the p contacts, ab from its region over the break to column 3 and to column 1, and sumb from the sum stage to column 8. p1 appears in two regions and is joined on met1 over its contacts. B has a single column, so its met1 landing is lengthened along its line to meet the met1 minimum area. The pins lie on li1 at the kit's track points.

The new widths keep every column and region. The cell stays 12 sites wide (5.52 um by 2.72 um, 15.01 um², the size in the LEF view of the new sizes), against 16 sites for sky130_fd_sc_hd__fa_1 and 19 for mfa_1.

## Skew after extraction

signoff runs `benches/skew.sp` at tt on the netlist that `signoff extract` writes from the drawn cell. The bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge, and keeps the slower of the two. The figures below come from `signoff sim signoff/wamul.toml skew --corner tt` on commit a8a18a8, read from the bench's log of each point, which it writes under `build/signoff/wamul.sim.skew/spec/skew/` (`tt` for the bench's point and `tt_cload_LOAD_ramp_RAMP` for the range). At the bench's point, 50 ps and 6 fF, all four arcs are within the specification's 10 %.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to COUT | 133.5 | 139.6 | 4.50 |
| A to SUM | 277.3 | 289.9 | 4.44 |
| B to SUM | 221.0 | 224.3 | 1.47 |
| CIN to SUM | 221.1 | 226.3 | 2.32 |

The row skew_ama4_1 is met at 4.50 % (A to COUT). Over the range the worst arc at each point reads as follows.

| load, slew | worst arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | A to COUT | 99.5 | 112.9 | 12.58 |
| 6 fF, 20 ps | A to SUM | 264.3 | 279.0 | 5.42 |
| 10 fF, 20 ps | B to SUM | 250.9 | 233.5 | 7.21 |
| 15 fF, 20 ps | A to COUT | 190.2 | 161.3 | 16.46 |
| 3 fF, 50 ps | A to COUT | 110.3 | 125.6 | 12.98 |
| 6 fF, 50 ps | A to COUT | 133.5 | 139.6 | 4.50 |
| 10 fF, 50 ps | B to SUM | 259.7 | 244.5 | 6.05 |
| 15 fF, 50 ps | A to COUT | 201.0 | 174.1 | 14.34 |
| 3 fF, 150 ps | CIN to SUM | 210.9 | 252.5 | 17.94 |
| 6 fF, 150 ps | CIN to SUM | 242.4 | 271.6 | 11.36 |
| 10 fF, 150 ps | A to SUM | 359.5 | 342.6 | 4.83 |
| 15 fF, 150 ps | A to SUM | 404.6 | 364.5 | 10.45 |

The worst is 17.94 % at 3 fF and 150 ps (CIN to SUM), and 7 of the 12 points are over the specification's 10 %, every point at 3 fF and at 15 fF, and 6 fF at 150 ps. The table gives only the worst arc. At 3 fF and 20 ps, A to SUM (10.03 %) is over as well. At 3 fF and 150 ps, A to COUT (16.81 %) and B to SUM (12.51 %) are over too, and at 15 fF with 20 ps or 50 ps all arcs but A to SUM are over.

The edges that follow a falling input are up to 8.1 ps slower from the settled state than after the short hold, and SUM falling from CIN with A, B = 0, 1 differs most. That edge sets the worst point, where it falls in 252.5 ps from the settled state and 248.8 ps after the short hold. On the bench before commit a8a18a8, which took those edges after the short hold only, the study's drawn pick read 16.73 % at 3 fF and 150 ps (A to COUT) with 6 of 12 points over 10 %, and signoff's run on commit 50c0b79 read the previous sizes at 27.87 % at 15 fF and 20 ps, with 9 of 12 points over 10 %.

The row skew_range_ama4_1 is therefore not met. It stands in signoff's pending list, with the reason given under Stages.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet ama4_1 --build build --extract --beside mfa_1 --previous build/previous --workers 3
```

from the Liberty that `wamul char ama4_1 --corners tt,ss --out build` had written into `build/liberty/` for the new sizes, the mfa_1 Liberty of the same folder and the Liberty of the previous sizes (commit 50c0b79) in `build/previous/liberty/`. The `--extract` option has signoff write the kit cell's netlist first (`signoff extract signoff/wamul.toml sky130_fd_sc_hd__fa_1`). The kit cell runs on the same testbench as ama4_1. Its figures cover every arc of the kit cell, and the table lists the arcs that ama4_1 has.

The previous sizes are characterised by the same wamul char as the new sizes, so both sets of rows book energy by the same rule. To rebuild their Liberty, make a git worktree of commit 50c0b79 and copy this checkout's `wamul/char/*.py` and `wamul/cells/kit.py` into it. From the worktree, run this checkout's `.venv/bin/python -m wamul.cli cell nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --out build`, which draws the cells with the worktree's own layout sources, and then `.venv/bin/python -m wamul.cli char nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --corners tt,ss --out FOLDER --workers 4`, which characterises the netlists that `signoff extract` writes from those layouts. Copy `FOLDER/liberty/tt/` and `FOLDER/liberty/ss/` into `build/previous/liberty/`.

At tt the Liberty agrees with the skew bench of section Skew after extraction within 0.2 ps on A to COUT, on both edges of B to SUM and on the rise of CIN to SUM. wamul char lowers the input 8 ns after raising it, while the bench takes each falling input both 1.3 ns after the rise and from the settled state and keeps the slower. The fall of CIN to SUM follows a falling input, and the Liberty reads it in 223.3 ps, where the bench reads 226.3 ps from the settled state (A, B = 0, 1). A to SUM differs most. The Liberty reads it 279.2 ps rising and 290.7 ps falling, where the bench gives 277.3 ps and 289.9 ps. Both Liberty edges are slower than either history of the bench, so the hold time does not account for them, and no run has isolated that cause. The Liberty puts A to SUM at 4.04 % against the bench's 4.44 % and CIN to SUM at 0.99 % against 2.32 %, and its worst arc is A to COUT at 4.38 % (4.50 % on the bench). The figure held to the specification's 10 % is the bench's.

At ss (1.60 V, 100 C) the rises slow more than the falls on A to COUT and on the positive SUM arcs. B to SUM reaches 10.28 % and CIN to SUM 9.45 %, against 15.64 % and 7.95 % with the previous sizes. A to SUM reads 3.79 % and A to COUT 0.39 %. The specification sets the skew target at tt only, so you should expect this spread in a slow-corner timing run.

Against the previous sizes, the new sizes make SUM faster. At tt every SUM rise is 23.6 ps to 25.6 ps faster, the falls of B and CIN to SUM are 10.7 ps and 21.6 ps faster, and the fall from A is 0.3 ps slower. COUT rises 3.6 ps faster and falls 2.4 ps slower, which takes its skew from 0.05 % to 4.38 %. The slowest edge drops from 302.8 ps (SUM rising from A) to 290.7 ps (SUM falling from A) at tt, and from 480.1 ps to 453.2 ps at ss, while A to COUT at ss is 1.9 ps and 3.1 ps slower. The wider p devices cost 1.89 fJ to 1.94 fJ more energy on every arc at tt, which is 7.4 % to 8.3 % (24.78 fJ against 22.89 fJ on A to COUT, and 28.11 fJ against 26.17 fJ on A to SUM). The input capacitance follows the gates that each pin drives. A presents 3.21 fF, 0.12 fF less than before, because XMN1 is narrower. CIN presents 3.94 fF, 0.25 fF more, because of the wider XMP2 and XMP4, and B gains 0.05 fF. Leakage falls slightly, to 6.24 pW from 6.29 pW at tt and to 19.61 pW from 19.88 pW at ss. The cell keeps its 12 sites.

COUT is two inverters from A and switches in 133.4 ps rising and 139.4 ps falling at tt, about half of mfa_1's COUT delay (262.7 ps and 275.7 ps) and under the kit cell's rise (202.7 ps). On the four arcs of the table the slowest edge of ama4_1 at tt is 290.7 ps, against 499.6 ps for mfa_1 and 625.2 ps for the kit cell, whose edges differ by 37.70 % to 86.02 %. The datasheet of mfa_1 gives the arcs that ama4_1 lacks. The energy of ama4_1 is 24.78 fJ to 28.11 fJ per arc at tt, 0.68 to 0.84 times mfa_1's and 0.88 to 1.00 times the kit cell's on the same arcs. Its inputs load a driver with 2.04 fF to 3.94 fF, 0.24 to 0.65 times mfa_1's and 0.32 to 0.78 times the kit cell's. It leaks 6.24 pW at tt against 8.76 pW for mfa_1 and 8.73 pW for the kit cell. At ss it leaks 19.61 pW, less than mfa_1 (25.58 pW) but more than the kit cell (16.74 pW). An input edge that switches both outputs books half its supply energy under each, so the COUT and SUM rows of a pin count the edge once.

Table 1 of the study gives AMA4 in 65 nm CMOS 15 transistors, 587.1 nW, 196 ps and a power-delay product of 115.07 fJ, against 28 transistors, 763.3 nW, 244 ps and 186.25 fJ for the exact mirror adder. These figures come from another process and another testbench, so they are context only. In the study AMA4 takes 0.80 of the exact adder's delay. Here ama4_1's slowest edge at tt takes 0.58 of mfa_1's on the arcs that both cells have.

### ama4_1, ama4_1 previous, mfa_1 and sky130_fd_sc_hd__fa_1

Generated by wamul datasheet (`python -m wamul.char.datasheet ama4_1 --build build --extract --beside mfa_1 --previous build/previous --workers 3`) from build/liberty/tt/ama4_1.lib, build/liberty/ss/ama4_1.lib, build/previous/liberty/tt/ama4_1.lib, build/previous/liberty/ss/ama4_1.lib, build/liberty/tt/mfa_1.lib, build/liberty/ss/mfa_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__fa_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| ama4_1 | 12 | 5.52 | 15.01 |
| ama4_1 previous | 12 | 5.52 | 15.01 |
| mfa_1 | 19 | 8.74 | 23.77 |
| sky130_fd_sc_hd__fa_1 | 16 | 7.36 | 20.02 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to COUT | tt | ama4_1 | 133.4 | 139.4 | 4.38 | 24.78 |
| A to COUT | tt | ama4_1 previous | 137.0 | 137.0 | 0.05 | 22.89 |
| A to COUT | tt | mfa_1 | 262.7 | 275.7 | 4.82 | 36.23 |
| A to COUT | tt | sky130_fd_sc_hd__fa_1 | 202.7 | 474.9 | 80.33 | 28.08 |
| A to COUT | ss | ama4_1 | 200.6 | 199.9 | 0.39 | 20.34 |
| A to COUT | ss | ama4_1 previous | 198.7 | 196.8 | 0.97 | 18.83 |
| A to COUT | ss | mfa_1 | 435.9 | 427.8 | 1.89 | 29.20 |
| A to COUT | ss | sky130_fd_sc_hd__fa_1 | 335.3 | 812.7 | 83.18 | 22.41 |
| A to SUM (negative) | tt | ama4_1 | 279.2 | 290.7 | 4.04 | 28.11 |
| A to SUM (negative) | tt | ama4_1 previous | 302.8 | 290.4 | 4.18 | 26.17 |
| A to SUM (negative) | tt | mfa_1 | 499.6 | 467.9 | 6.55 | 34.27 |
| A to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 625.2 | 426.9 | 37.70 | 28.33 |
| A to SUM (negative) | ss | ama4_1 | 436.3 | 453.2 | 3.79 | 22.84 |
| A to SUM (negative) | ss | ama4_1 previous | 480.1 | 449.1 | 6.67 | 21.24 |
| A to SUM (negative) | ss | mfa_1 | 800.8 | 760.4 | 5.17 | 27.77 |
| A to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1077.9 | 744.0 | 36.66 | 22.65 |
| B to SUM (positive) | tt | ama4_1 | 221.0 | 224.3 | 1.48 | 27.09 |
| B to SUM (positive) | tt | ama4_1 previous | 246.6 | 235.0 | 4.80 | 25.20 |
| B to SUM (positive) | tt | mfa_1 | 335.6 | 348.5 | 3.77 | 33.23 |
| B to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 199.0 | 499.4 | 86.02 | 27.47 |
| B to SUM (positive) | ss | ama4_1 | 375.4 | 338.7 | 10.28 | 22.16 |
| B to SUM (positive) | ss | ama4_1 previous | 419.4 | 358.5 | 15.64 | 20.58 |
| B to SUM (positive) | ss | mfa_1 | 594.8 | 561.2 | 5.81 | 26.86 |
| B to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 335.6 | 864.9 | 88.19 | 21.83 |
| CIN to SUM (positive) | tt | ama4_1 | 221.1 | 223.3 | 0.99 | 27.92 |
| CIN to SUM (positive) | tt | ama4_1 previous | 246.5 | 244.9 | 0.66 | 25.98 |
| CIN to SUM (positive) | tt | mfa_1 | 341.8 | 359.7 | 5.09 | 33.10 |
| CIN to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 197.8 | 494.8 | 85.74 | 27.90 |
| CIN to SUM (positive) | ss | ama4_1 | 375.6 | 341.7 | 9.45 | 19.19 |
| CIN to SUM (positive) | ss | ama4_1 previous | 419.4 | 387.3 | 7.95 | 17.71 |
| CIN to SUM (positive) | ss | mfa_1 | 608.3 | 576.7 | 5.34 | 26.80 |
| CIN to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 330.4 | 863.4 | 89.30 | 22.25 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | ama4_1 (fF) | ama4_1 previous (fF) | mfa_1 (fF) | sky130_fd_sc_hd__fa_1 (fF) |
|---|---|---|---|---|---|
| A | tt | 3.21 | 3.33 | 7.79 | 7.59 |
| A | ss | 3.15 | 3.26 | 7.64 | 7.42 |
| B | tt | 2.04 | 1.99 | 8.38 | 6.45 |
| B | ss | 1.99 | 1.95 | 8.19 | 6.30 |
| CIN | tt | 3.94 | 3.69 | 6.05 | 5.08 |
| CIN | ss | 3.84 | 3.59 | 5.94 | 4.97 |

Leakage is the mean over every input state.

| corner | ama4_1 (pW) | ama4_1 previous (pW) | mfa_1 (pW) | sky130_fd_sc_hd__fa_1 (pW) |
|---|---|---|---|---|
| tt | 6.24 | 6.29 | 8.76 | 8.73 |
| ss | 19.61 | 19.88 | 25.58 | 16.74 |
