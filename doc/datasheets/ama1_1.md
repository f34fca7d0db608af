# ama1_1

ama1_1 is the approximate full adder AMA1 of the Comparative Study of Approximate Multipliers (Section 3, Table 1), a 20-transistor cell. It places the approximate adders of EM1, the 21 full adders of weight 7 or less in the lower half of the product, with the same pin roles as mfa_1 (A the partial product, B the sum from the row above, CIN the row's carry). You can find the schematic in `cells/ama1_1.cdl`. Its port order is A B CIN VGND VNB VPB VPWR COUT SUM, the same as that of sky130_fd_sc_hd__fa_1 and mfa_1.

COUT = B|(A&CIN) and SUM = CIN&!(A^B). The rows marked wrong differ from the exact adder.

| A | B | CIN | SUM | COUT | exact SUM, COUT | wrong |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0, 0 | |
| 0 | 0 | 1 | 1 | 0 | 1, 0 | |
| 0 | 1 | 0 | 0 | 1 | 1, 0 | SUM and COUT |
| 0 | 1 | 1 | 0 | 1 | 0, 1 | |
| 1 | 0 | 0 | 0 | 0 | 1, 0 | SUM |
| 1 | 0 | 1 | 0 | 1 | 0, 1 | |
| 1 | 1 | 0 | 0 | 1 | 0, 1 | |
| 1 | 1 | 1 | 1 | 1 | 1, 1 | |

Two of the eight rows are wrong, with two SUM errors and one COUT error. The Liberty functions and the Verilog model take these rows from `wamul/model/truth_tables.toml`, the transcription of Table 1.

AMA1 is not self-dual. At A, B, CIN = 0, 1, 0 it gives SUM, COUT = 0, 1, and at the complement 1, 0, 1 it gives 0, 1 again, where a self-dual function would give 1, 0. A mirror carry stage, whose pull-up repeats the pull-down's structure, drives coutb both ways in exactly these two rows, as `tests/test_adder_schematics.py` shows at switch level, so every stage is fully complementary, with the pull-up the series-parallel dual of the pull-down.

| stage | output | n-channel network | p-channel network | transistors |
|---|---|---|---|---|
| carry | coutb = !(B \| A&CIN) | B in parallel with A and CIN in series | B in series with A \| CIN | 6 |
| sum | sumb = !(A&B&CIN \| CIN&coutb) | A, B and CIN in series, in parallel with CIN and coutb in series | A \| B \| CIN in series with CIN \| coutb | 10 |
| COUT inverter | COUT = !coutb | one device | one device | 2 |
| SUM inverter | SUM = !sumb | one device | one device | 2 |

The cell has 20 transistors, the count of Table 1. COUT rises with every input. SUM rises with CIN, and follows A and B in positive sense where the other of the two is 1 and in negative sense where it is 0 (CIN being 1). The negative arcs pass through the carry stage and the coutb devices of the sum stage. The cell therefore has eight timing arcs: A, B and CIN to COUT, A and B to SUM in either sense, and CIN to SUM.

## Sizing study

The specification holds the skew of each ama1_1 arc to at most 10 % in two rows, both at tt (1.80 V, 25 C) on the ama1_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist. The row skew_ama1_1 takes the bench's own point, a 50 ps input slew and 6 fF on both outputs. The row skew_range_ama1_1 takes loads of 3, 6, 10 and 15 fF with input slews of 20, 50 and 150 ps, which the bench applies as ramps of 33.33, 83.33 and 250 ps from 0 to 100 %. Slews in this datasheet are given from 20 % to 80 %, and a point is named by its load and slew (15 fF, 20 ps). Delays are taken at 50 % of VDD, each of tplh and tphl at the arc's slowest sensitising side state, and the skew of an arc is abs(tplh - tphl) as a percentage of their mean.

Each transistor has a width of its own, and the devices of one series stack share a width (XMN2 and XMN3, XMN4 to XMN6, XMN7 and XMN8). The stage devices are single fingers of 0.42 to 0.65 um (n) and 0.42 to 1.00 um (p), the widths of the models' bins that the layout source draws in one finger. This range is wider than mfa_1's, because with mfa_1's limits an earlier study at the bench's point alone could not bring the cell within 10 %. The search keeps the committed finger counts, so only the widths move and the cell keeps its width in sites.

You can repeat the study from the project's root:

```
wamul size ama1_1
```

It writes its tables to `build/sizing/ama1_1/table.md`. This run made every figure of this section, including the subsections Chosen size and Stages.

The search starts from the committed sizes. Each round simulates the current sizes and one probe for each of the 16 free widths, fits a linear model of the side states' delays to the widths, and simulates the model's best sizes within a few trust regions. Each candidate runs at the bench's point and at the four corners of the range (3 and 15 fF at 20 and 150 ps), with one device per finger as in the extracted netlist. Search decks use the KLU solver and cap the time step at 5 ps. A candidate is judged by its worst skew over those five points, plus 4 points for each point of skew past 5 % at the bench's point, because that point has a row of its own which the drawn cell must keep meeting. A pass stops when a round improves this figure by less than 0.1 points, after at most six rounds.

Up to three candidates whose worst skew stays within 10 % are then checked on the bench as written at all 12 points of the range, and the first that holds 10 % there is the pick. Where no candidate holds 10 %, as in both passes below, the study also checks a fallback. It is the candidate of the lowest figure among those within 5 % at the bench's point (else within 10 % there), or one of less gate width within 0.5 points of it. Of all the checked candidates, the pick is the one whose check reads lowest, taken from those that keep the bench's point within 10 % where there are any. Note that the table of this run words the fallback in an older form ("has the lowest figure, or fewer fingers within 0.5 points of it"). The rule that ran is the one given here.

The second pass draws the first pass's pick with `wamul/cells/ama1_1.py`, extracts it with `signoff extract`, and repeats the search from that pick with the drawn junction areas and wiring capacitance annotated onto each candidate. Its pick is drawn, extracted and run on the bench at all 12 points. The study ends once the drawn pick agrees with its annotated figures within 0.5 points on every arc at every point, after at most four passes.

| pass | netlist | rounds | candidates | ngspice runs | pick | worst over the range | points over 10 % |
|---|---|---|---|---|---|---|---|
| 1 | plain schematic | 4 | 84 | 80, and 10 to check the pick | candidate 60 | 30.77 % at 15 fF, 20 ps (A to COUT) | 10 of 12 |
| 2 | annotated with the layout of pass 1's pick | 3 | 63 | 65 | candidate 41 | 27.68 % at 15 fF, 20 ps (CIN to COUT) | 10 of 12 |
| 2, drawn | extracted layout of pass 2's pick | | | | | 27.61 % at 15 fF, 20 ps (CIN to COUT) | 10 of 12 |

No candidate held 10 % over the range in either pass. Drawn and extracted, the pass 2 pick reads 8.60 % at the bench's point (B to COUT). The study ended after pass 2, because the largest gap between the drawn and the annotated figures is 0.20 points. The drawn figures at each point are those of the section Skew after extraction.

### Chosen size

| device | stage | gate | previous width (um) | chosen width (um) |
|---|---|---|---|---|
| XMN1 | carry | B | 0.42 | 0.42 |
| XMN2, XMN3 | carry | A, CIN | 0.65 | 0.65 |
| XMN4 to XMN6 | sum | A, B, CIN | 0.42 | 0.42 |
| XMN7, XMN8 | sum | CIN, coutb | 0.65 | 0.63 |
| XMN9 | COUT inverter | coutb | 0.52 | 0.47 |
| XMN10 | SUM inverter | sumb | 0.59 | 0.61 |
| XMP1 | carry | B | 1.00 | 1.00 |
| XMP2 | carry | A | 0.94 | 0.74 |
| XMP3 | carry | CIN | 1.00 | 1.00 |
| XMP4 | sum | A | 0.78 | 0.85 |
| XMP5 | sum | B | 0.91 | 0.98 |
| XMP6 | sum | CIN | 0.69 | 0.74 |
| XMP7 | sum | CIN | 0.42 | 0.52 |
| XMP8 | sum | coutb | 0.58 | 0.51 |
| XMP9 | COUT inverter | coutb | 0.44 | 0.45 |
| XMP10 | SUM inverter | sumb | 0.72 | 0.74 |

The previous widths are those of commit 50c0b79. Each device is still one finger, and the total gate width went from 12.87 um to 12.85 um. The cell keeps its 14 sites, so the range cost no area. The layout source reads the widths from `wamul/cells/sizes.py`, and `cells/ama1_1.cdl` carries the same widths.

### Stages

The study drew and extracted the pass 2 pick (extracted netlist sha256 4652de63b3ecd545) and ran it on the bench with the input of each output inverter (coutb or sumb) measured as well. A stage's skew is that of the delays from the switching input to the inverter's input, and the inverter's skew is that of the rest of each edge. The table gives at each point the worst arc, the largest stage skew over the arcs and the largest inverter skew over the arcs, with the arc that gives each. The bench's point is 6 fF, 50 ps.

| load, slew | worst arc | arc skew (%) | worst stage skew (%) | worst inverter skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | B to COUT | 24.99 | 94.26 (A to COUT) | 70.25 (CIN to SUM) |
| 6 fF, 20 ps | B to SUM negative sense | 8.39 | 94.20 (A to COUT) | 68.60 (CIN to SUM) |
| 10 fF, 20 ps | B to SUM negative sense | 13.28 | 94.17 (A to COUT) | 69.24 (CIN to SUM) |
| 15 fF, 20 ps | CIN to COUT | 27.61 | 94.14 (A to COUT) | 76.14 (B to COUT) |
| 3 fF, 50 ps | B to COUT | 24.27 | 85.45 (B to COUT) | 70.16 (CIN to SUM) |
| 6 fF, 50 ps | B to COUT | 8.60 | 85.41 (B to COUT) | 68.53 (CIN to SUM) |
| 10 fF, 50 ps | B to SUM negative sense | 13.13 | 85.39 (B to COUT) | 69.20 (CIN to SUM) |
| 15 fF, 50 ps | A to COUT | 26.47 | 85.37 (B to COUT) | 76.07 (B to COUT) |
| 3 fF, 150 ps | CIN to COUT | 24.77 | 73.30 (CIN to COUT) | 69.21 (CIN to SUM) |
| 6 fF, 150 ps | B to SUM positive sense | 10.33 | 73.25 (CIN to COUT) | 67.81 (CIN to SUM) |
| 10 fF, 150 ps | B to SUM negative sense | 12.77 | 73.23 (CIN to COUT) | 69.00 (B to COUT) |
| 15 fF, 150 ps | A to COUT | 21.24 | 73.21 (CIN to COUT) | 76.35 (B to COUT) |

Ten points are past 10 %, and the study names the stage and edge that hold each of them back.

At 3 fF the carry stage holds the arc back at all three slews. coutb rises through the carry stage's p network 93.9 ps (20 ps), 95.3 ps (50 ps) and 94.7 ps (150 ps) slower than it falls, so COUT falls late on B to COUT at 20 and 50 ps and on CIN to COUT at 150 ps.

At 15 fF the COUT inverter holds the arc back at all three slews. Its rising edge takes 162.8 ps longer than its falling edge on CIN to COUT at 20 ps, 157.3 ps longer on A to COUT at 50 ps and 161.5 ps longer on A to COUT at 150 ps.

At 10 fF the SUM inverter holds B to SUM in negative sense back at all three slews, with its rising edge 48.1 ps longer than its falling edge.

At 6 fF, 150 ps, the sum stage holds B to SUM in positive sense back at 10.33 %. sumb rises through the sum stage's p network 106.4 ps slower than it falls.

Neither stage is balanced on its own. Their p networks are series paths of single fingers of at most 1.00 um, which rise far slower than the n networks of 0.42 to 0.65 um fall. The worst stage skew at a point is 73.21 % to 94.26 %. The arcs come near 10 % only because each output inverter is skewed the other way, by 67.81 % to 76.35 % at its worst. The stage's imbalance hardly moves with the output load (94.26 % at 3 fF to 94.14 % at 15 fF, 20 ps), while the inverter's grows with it, so the two cancel near 6 fF only. At 3 fF the inverter's part is too small and the stage's own imbalance shows. At 15 fF the inverter's load-dependent part overshoots it. Balancing each stage on its own would need stage p devices of about twice the width of a single finger.

The study also ran one reference on the plain schematic, with each stage p device folded into two fingers of 0.84 um, each stage n device at 0.42 um and the output inverters at n 1 x 0.42 um and p 2 x 0.84 um. It reads 36.48 % at the bench's point and 50.02 % at 3 fF, 20 ps (CIN to SUM), with all four corners of the range over 10 %. This reference was not searched, and it is not a size that the layout draws, because the layout source draws each stage device as a single finger. It does not show what a searched cell with two-finger stages would reach.

## Layout

The layout source is `wamul/cells/ama1_1.py`. Every device is one finger on one poly column, and the n and p devices of a column share its gate. Each stage follows one Euler path of its n and of its p network in the same gate order.

| column | gate | n-channel device | p-channel device |
|---|---|---|---|
| 1 | coutb | XMN9 (COUT inverter) | XMP9 |
| 2 | B | XMN1 | XMP1 |
| 3 | A | XMN2 | XMP2 |
| 4 | CIN | XMN3 | XMP3 |
| 5 | coutb | XMN8 | XMP8 |
| 6 | CIN | XMN7 | XMP7 |
| 7 | A | XMN4 | XMP4 |
| 8 | B | XMN5 | XMP5 |
| 9 | CIN | XMN6 | XMP6 |
| 10 | sumb | XMN10 (SUM inverter) | XMP10 |

Columns 1 to 4 hold the COUT inverter and the carry stage on one diffusion per row, and columns 5 to 10 the sum stage and the SUM inverter on another. The carry stage's p path ends on p1 and the sum stage's on p2, so the two diffusions are broken between columns 4 and 5. COUT and SUM are the outer regions at the two ends of the cell.

coutb leaves the carry stage from an n contact between columns 2 and 3 and a p contact between columns 3 and 4. sumb leaves the sum stage from a p contact between columns 5 and 6 and an n contact between columns 6 and 7. Each contact rises on li1 to a run just under the p contacts (y = 1.87 um), where coutb reaches columns 1 and 5 and sumb reaches column 10. The gate contact of column 5 is moved 0.10 um left, over the break, so that the end of coutb's run keeps 0.17 um of li1 spacing from sumb's contact beside it. p1 and p2 each appear in more than one region and are joined on met1 over their contacts. The inputs run on met1 lines across the cell as in mfa_1 (CIN at y = 0.865 um, A at 1.195 um and B at 1.53 um). The pins lie on li1 at the kit's track points.

The cell is 14 sites wide (6.44 um by 2.72 um, 17.52 um²), against 16 sites for sky130_fd_sc_hd__fa_1 and 19 for mfa_1. The new sizes left the width unchanged because the finger counts did not change, and the LEF view written from the new layout (`lef/ama1_1.lef`) gives the same 6.44 um by 2.72 um. Only the pins' antenna gate areas in that view changed with the widths.

## Skew after extraction

signoff runs `benches/skew.sp` at tt on the netlist that `signoff extract` writes. The figures below come from the run

```
signoff run signoff/wamul.toml --only spec -v
```

on the new sizes, read from `build/signoff/wamul/spec/skew/tt/run.log` for the bench's point and from `build/signoff/wamul/spec/skew/tt_cload_LOAD_ramp_RAMP/run.log` for each point of the range. They equal the drawn figures of the study's pass 2.

At the bench's point (6 fF, 50 ps):

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to COUT | 206.7 | 217.1 | 4.95 |
| A to SUM positive sense | 247.1 | 267.2 | 7.81 |
| A to SUM negative sense | 301.8 | 301.7 | 0.04 |
| B to COUT | 225.2 | 245.4 | 8.60 |
| B to SUM positive sense | 259.1 | 280.0 | 7.77 |
| B to SUM negative sense | 325.5 | 299.2 | 8.40 |
| CIN to COUT | 212.1 | 224.0 | 5.44 |
| CIN to SUM | 264.4 | 254.4 | 3.87 |

The worst arc is B to COUT at 8.60 %, and the row skew_ama1_1 is met against the specification's 10 %. On the previous sizes signoff read 5.87 % here.

Over the range, the worst arc at each point:

| load, slew | worst arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | B to COUT | 163.6 | 210.4 | 24.99 |
| 6 fF, 20 ps | B to SUM negative sense | 313.8 | 288.5 | 8.39 |
| 10 fF, 20 ps | B to SUM negative sense | 353.6 | 309.6 | 13.28 |
| 15 fF, 20 ps | CIN to COUT | 352.5 | 267.0 | 27.61 |
| 3 fF, 50 ps | B to COUT | 174.4 | 222.6 | 24.27 |
| 6 fF, 50 ps | B to COUT | 225.2 | 245.4 | 8.60 |
| 10 fF, 50 ps | B to SUM negative sense | 365.4 | 320.4 | 13.13 |
| 15 fF, 50 ps | A to COUT | 356.3 | 273.0 | 26.47 |
| 3 fF, 150 ps | CIN to COUT | 188.2 | 241.4 | 24.77 |
| 6 fF, 150 ps | B to SUM positive sense | 287.0 | 318.2 | 10.33 |
| 10 fF, 150 ps | B to SUM negative sense | 404.0 | 355.5 | 12.77 |
| 15 fF, 150 ps | A to COUT | 388.2 | 313.7 | 21.24 |

The worst is 27.61 % at 15 fF, 20 ps (CIN to COUT), and 10 of the 12 points are over the specification's 10 %. Only 6 fF at 20 and 50 ps stay within it. On the previous sizes signoff read 38.10 % at 15 fF, 20 ps, with 9 of 12 points over 10 %. The new sizes lower the worst point but leave one more point over the limit.

The row skew_range_ama1_1 is therefore not met, and it stands in the project's pending list. Each stage is still balanced only through its output inverter, and balancing the stages on their own needs stage p devices wider than the single fingers that the layout draws (see Stages).

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet ama1_1 --build build --extract --beside mfa_1 --previous build/previous --workers 3
```

from the Liberty that `wamul char ama1_1 --corners tt,ss --out build` wrote into `build/liberty/` for the new sizes. Beside it are the Liberty of the previous sizes (commit 50c0b79) in `build/previous/liberty/` (labelled ama1_1 previous), mfa_1's Liberty for its own new sizes from `build/liberty/`, and the kit cell sky130_fd_sc_hd__fa_1. The kit cell runs on the same testbench as ama1_1. Its figures cover every arc of the kit cell, and the table lists the arcs that ama1_1 has.

The previous sizes are characterised by the same wamul char as the new sizes, so both sets of rows book energy by the same rule. To rebuild their Liberty, make a git worktree of commit 50c0b79 and copy this checkout's `wamul/char/*.py` and `wamul/cells/kit.py` into it. From the worktree, run this checkout's `.venv/bin/python -m wamul.cli cell nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --out build`, which draws the cells with the worktree's own layout sources, and then `.venv/bin/python -m wamul.cli char nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --corners tt,ss --out FOLDER --workers 4`, which characterises the netlists that `signoff extract` writes from those layouts. Copy `FOLDER/liberty/tt/` and `FOLDER/liberty/ss/` into `build/previous/liberty/`.

At tt the Liberty's delays at 50 ps and 6 fF agree with those of signoff's skew bench after extraction (section Skew after extraction) within 2.8 ps, except for the rises of the negative SUM arcs. B to SUM in negative sense rises in 332.5 ps against the bench's 325.5 ps, and A to SUM in negative sense in 307.4 ps against 301.8 ps. The Liberty's worst arc is therefore B to SUM in negative sense at 10.20 %, where the bench reads 8.40 % on the same arc. As on mfa_1, these rises depend on how long the input was held high before it falls. The bench lowers the input 1.38 ns after raising it, and wamul char 8 ns after. No wamul char run with the bench's spacing was made for ama1_1. The figure held to the specification's 10 % is the bench's, so the row skew_ama1_1 is met, but a timing run on this Liberty will show the 10.20 %.

At ss (1.60 V, 100 C) CIN to SUM rises in 457.3 ps and falls in 390.6 ps, a skew of 15.72 %, and the other arcs stay within 4.55 %. With the previous sizes A to COUT and CIN to SUM reached 10.7 % and 10.1 % there. The specification sets the skew target at tt only, so you should expect this spread in a slow-corner timing run.

The new sizes keep the cell at 14 sites and cost some speed. The slowest edge at tt grows from 321.6 ps to 332.5 ps, and at ss from 485.1 ps to 504.2 ps, SUM rising from B in negative sense in every case. The negative SUM rises are 12.1 ps (A) and 10.9 ps (B) slower at tt, and A to COUT falls 16.4 ps later. The COUT rises gain 5.6 to 6.2 ps, and the fall of CIN to SUM gains 12.1 ps. At tt the energy drops by 0.23 fJ (A to SUM) to 1.67 fJ (CIN to COUT, 40.80 fJ against 42.47 fJ) on every arc except CIN to SUM, which rises by 0.35 fJ. A presents 4.22 fF and CIN 6.14 fF at tt, against 4.34 fF and 6.41 fF before, while B rises slightly from 4.86 fF to 4.92 fF. Leakage falls from 7.19 pW to 6.87 pW at tt and from 22.01 pW to 21.56 pW at ss.

Against mfa_1 the slowest edge at tt is 332.5 ps against 506.0 ps, both SUM rising from B in negative sense. ama1_1's energy per arc is 25.14 to 40.80 fJ at tt, 0.69 to 1.21 times mfa_1's on the same arcs. Only CIN to COUT takes more than mfa_1 (40.80 fJ against 33.68 fJ), because a CIN edge of ama1_1 switches COUT alone and books its whole energy there, while every COUT edge of mfa_1 also switches SUM and books half. A and B load a driver with 4.22 fF and 4.92 fF, 0.54 and 0.59 times mfa_1's, while CIN, which drives more gates than A or B, takes 6.14 fF against mfa_1's 6.05 fF. ama1_1 leaks 6.87 pW at tt against 8.76 pW for mfa_1, and it takes 17.52 um² against 23.77 um². An input edge that switches both outputs books half its supply energy under each, so the COUT and SUM rows of a pin count the edge once. A pin that reaches SUM in both senses has one energy group, which holds the mean of the two senses weighted by their numbers of side states.

The kit cell's slowest edge at tt is 625.2 ps (SUM rising from A in negative sense). Its COUT and positive SUM arcs rise in 188.5 to 204.0 ps, faster than ama1_1's, but fall in 413.5 to 520.6 ps, which gives them 74.73 % to 87.41 % skew. ama1_1 takes 0.90 to 1.46 times the kit cell's energy per arc at tt and loads a driver less on A and B (7.59 fF and 6.45 fF for the kit cell), but more on CIN (5.08 fF). It leaks less than the kit cell at tt (8.73 pW) and more at ss (21.56 pW against 16.74 pW), and it is 2 sites narrower.

Table 1 of the study gives AMA1 in 65 nm CMOS 20 transistors, 612 nW, 195 ps and a power-delay product of 119.34 fJ, against 28 transistors, 763.3 nW, 244 ps and 186.25 fJ for the exact mirror adder. These figures come from another process and another testbench, so they are context only. In the study AMA1 takes 0.80 of the exact adder's delay. Here ama1_1's slowest edge at tt takes 0.66 of mfa_1's.

### ama1_1, ama1_1 previous, mfa_1 and sky130_fd_sc_hd__fa_1

Generated by wamul datasheet (`python -m wamul.char.datasheet ama1_1 --build build --extract --beside mfa_1 --previous build/previous --workers 3`) from build/liberty/tt/ama1_1.lib, build/liberty/ss/ama1_1.lib, build/previous/liberty/tt/ama1_1.lib, build/previous/liberty/ss/ama1_1.lib, build/liberty/tt/mfa_1.lib, build/liberty/ss/mfa_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__fa_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| ama1_1 | 14 | 6.44 | 17.52 |
| ama1_1 previous | 14 | 6.44 | 17.52 |
| mfa_1 | 19 | 8.74 | 23.77 |
| sky130_fd_sc_hd__fa_1 | 16 | 7.36 | 20.02 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to COUT | tt | ama1_1 | 206.6 | 217.3 | 5.04 | 25.14 |
| A to COUT | tt | ama1_1 previous | 212.8 | 200.9 | 5.75 | 25.66 |
| A to COUT | tt | mfa_1 | 262.7 | 275.7 | 4.82 | 36.23 |
| A to COUT | tt | sky130_fd_sc_hd__fa_1 | 202.7 | 474.9 | 80.33 | 28.08 |
| A to COUT | ss | ama1_1 | 327.6 | 337.1 | 2.86 | 20.40 |
| A to COUT | ss | ama1_1 previous | 340.2 | 305.5 | 10.72 | 20.83 |
| A to COUT | ss | mfa_1 | 435.9 | 427.8 | 1.89 | 29.20 |
| A to COUT | ss | sky130_fd_sc_hd__fa_1 | 335.3 | 812.7 | 83.18 | 22.41 |
| B to COUT | tt | ama1_1 | 225.1 | 246.9 | 9.24 | 33.98 |
| B to COUT | tt | ama1_1 previous | 230.8 | 246.4 | 6.55 | 34.80 |
| B to COUT | tt | mfa_1 | 264.3 | 279.5 | 5.57 | 34.83 |
| B to COUT | tt | sky130_fd_sc_hd__fa_1 | 193.7 | 444.6 | 78.62 | 27.95 |
| B to COUT | ss | ama1_1 | 362.5 | 375.5 | 3.54 | 27.57 |
| B to COUT | ss | ama1_1 previous | 374.1 | 371.1 | 0.80 | 28.22 |
| B to COUT | ss | mfa_1 | 441.0 | 422.0 | 4.41 | 29.26 |
| B to COUT | ss | sky130_fd_sc_hd__fa_1 | 316.0 | 756.3 | 82.13 | 22.19 |
| CIN to COUT | tt | ama1_1 | 212.0 | 224.1 | 5.54 | 40.80 |
| CIN to COUT | tt | ama1_1 previous | 217.6 | 223.2 | 2.56 | 42.47 |
| CIN to COUT | tt | mfa_1 | 254.2 | 264.2 | 3.85 | 33.68 |
| CIN to COUT | tt | sky130_fd_sc_hd__fa_1 | 188.5 | 413.5 | 74.73 | 27.88 |
| CIN to COUT | ss | ama1_1 | 338.9 | 343.1 | 1.22 | 33.01 |
| CIN to COUT | ss | ama1_1 previous | 350.2 | 338.1 | 3.50 | 34.31 |
| CIN to COUT | ss | mfa_1 | 420.5 | 414.0 | 1.55 | 27.26 |
| CIN to COUT | ss | sky130_fd_sc_hd__fa_1 | 307.9 | 704.6 | 78.34 | 22.13 |
| A to SUM (negative) | tt | ama1_1 | 307.4 | 302.9 | 1.47 | 27.01 |
| A to SUM (negative) | tt | ama1_1 previous | 295.3 | 298.5 | 1.07 | 27.24 |
| A to SUM (negative) | tt | mfa_1 | 499.6 | 467.9 | 6.55 | 34.27 |
| A to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 625.2 | 426.9 | 37.70 | 28.33 |
| A to SUM (negative) | ss | ama1_1 | 467.8 | 480.3 | 2.64 | 21.91 |
| A to SUM (negative) | ss | ama1_1 previous | 447.4 | 469.9 | 4.90 | 22.14 |
| A to SUM (negative) | ss | mfa_1 | 800.8 | 760.4 | 5.17 | 27.77 |
| A to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1077.9 | 744.0 | 36.66 | 22.65 |
| A to SUM (positive) | tt | ama1_1 | 247.0 | 269.9 | 8.83 | 27.01 |
| A to SUM (positive) | tt | ama1_1 previous | 250.1 | 267.5 | 6.72 | 27.24 |
| A to SUM (positive) | tt | mfa_1 | 332.2 | 349.9 | 5.20 | 34.27 |
| A to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 204.0 | 520.6 | 87.41 | 28.33 |
| A to SUM (positive) | ss | ama1_1 | 423.6 | 415.3 | 1.99 | 21.91 |
| A to SUM (positive) | ss | ama1_1 previous | 429.7 | 409.0 | 4.94 | 22.14 |
| A to SUM (positive) | ss | mfa_1 | 585.5 | 570.7 | 2.57 | 27.77 |
| A to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 346.7 | 902.3 | 88.97 | 22.65 |
| B to SUM (negative) | tt | ama1_1 | 332.5 | 300.3 | 10.20 | 28.95 |
| B to SUM (negative) | tt | ama1_1 previous | 321.6 | 298.7 | 7.37 | 29.25 |
| B to SUM (negative) | tt | mfa_1 | 506.0 | 476.7 | 5.98 | 33.23 |
| B to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 593.8 | 447.2 | 28.17 | 27.47 |
| B to SUM (negative) | ss | ama1_1 | 504.2 | 481.8 | 4.55 | 23.49 |
| B to SUM (negative) | ss | ama1_1 previous | 485.1 | 476.1 | 1.86 | 23.78 |
| B to SUM (negative) | ss | mfa_1 | 803.7 | 809.6 | 0.73 | 26.86 |
| B to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1019.4 | 774.0 | 27.37 | 21.83 |
| B to SUM (positive) | tt | ama1_1 | 259.0 | 282.2 | 8.58 | 28.95 |
| B to SUM (positive) | tt | ama1_1 previous | 262.1 | 276.7 | 5.40 | 29.25 |
| B to SUM (positive) | tt | mfa_1 | 335.6 | 348.5 | 3.77 | 33.23 |
| B to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 199.0 | 499.4 | 86.02 | 27.47 |
| B to SUM (positive) | ss | ama1_1 | 448.9 | 431.0 | 4.07 | 23.49 |
| B to SUM (positive) | ss | ama1_1 previous | 455.0 | 419.3 | 8.18 | 23.78 |
| B to SUM (positive) | ss | mfa_1 | 594.8 | 561.2 | 5.81 | 26.86 |
| B to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 335.6 | 864.9 | 88.19 | 21.83 |
| CIN to SUM (positive) | tt | ama1_1 | 264.4 | 257.2 | 2.76 | 32.57 |
| CIN to SUM (positive) | tt | ama1_1 previous | 265.7 | 269.3 | 1.35 | 32.22 |
| CIN to SUM (positive) | tt | mfa_1 | 341.8 | 359.7 | 5.09 | 33.10 |
| CIN to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 197.8 | 494.8 | 85.74 | 27.90 |
| CIN to SUM (positive) | ss | ama1_1 | 457.3 | 390.6 | 15.72 | 26.37 |
| CIN to SUM (positive) | ss | ama1_1 previous | 459.5 | 415.3 | 10.12 | 26.12 |
| CIN to SUM (positive) | ss | mfa_1 | 608.3 | 576.7 | 5.34 | 26.80 |
| CIN to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 330.4 | 863.4 | 89.30 | 22.25 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | ama1_1 (fF) | ama1_1 previous (fF) | mfa_1 (fF) | sky130_fd_sc_hd__fa_1 (fF) |
|---|---|---|---|---|---|
| A | tt | 4.22 | 4.34 | 7.79 | 7.59 |
| A | ss | 4.16 | 4.28 | 7.64 | 7.42 |
| B | tt | 4.92 | 4.86 | 8.38 | 6.45 |
| B | ss | 4.84 | 4.78 | 8.19 | 6.30 |
| CIN | tt | 6.14 | 6.41 | 6.05 | 5.08 |
| CIN | ss | 5.99 | 6.27 | 5.94 | 4.97 |

Leakage is the mean over every input state.

| corner | ama1_1 (pW) | ama1_1 previous (pW) | mfa_1 (pW) | sky130_fd_sc_hd__fa_1 (pW) |
|---|---|---|---|---|
| tt | 6.87 | 7.19 | 8.76 | 8.73 |
| ss | 21.56 | 22.01 | 25.58 | 16.74 |
