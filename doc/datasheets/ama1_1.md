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

The specification holds the skew of each ama1_1 arc to at most 10 % in two rows, both at tt (1.80 V, 25 C) on the ama1_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist. The row skew_ama1_1 takes the bench's own point, a 50 ps input slew and 6 fF on both outputs. The row skew_range_ama1_1 takes loads of 3, 6, 10 and 15 fF with input slews of 20, 50 and 150 ps, which the bench applies as ramps of 33.33, 83.33 and 250 ps from 0 to 100 %. Slews in this datasheet are given from 20 % to 80 %, and a point is named by its load and slew (15 fF, 20 ps). The bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge. Delays are taken at 50 % of VDD, each of tplh and tphl at the slower of these two histories and at the arc's slowest sensitising side state, and the skew of an arc is abs(tplh - tphl) as a percentage of their mean.

Each transistor has a width of its own, and the devices of one series stack share a width (XMN2 and XMN3, XMN4 to XMN6, XMN7 and XMN8). The stage devices are single fingers of 0.42 to 0.65 um (n) and 0.42 to 1.00 um (p), the widths of the models' bins that the layout source draws in one finger. This range is wider than mfa_1's, because with mfa_1's limits an earlier study at the bench's point alone could not bring the cell within 10 %. The search keeps the committed finger counts, so only the widths move and the cell keeps its width in sites.

You can repeat the study from the project's root:

```
wamul size ama1_1
```

It writes its tables to `build/sizing/ama1_1/table.md`. Every figure of this section, including the subsections Chosen size and Stages, comes from one run of `wamul size ama1_1 --workers 6` on the present bench, started from the sizes of commit 6607e5e. The run took 14 min 39 s.

The search starts from the committed sizes. Each round simulates the current sizes and one probe for each of the 16 free widths, fits a linear model of the side states' delays to the widths, and simulates the model's best sizes within a few trust regions. Each candidate runs at the bench's point and at the four corners of the range (3 and 15 fF at 20 and 150 ps), with one device per finger as in the extracted netlist. Search decks use the KLU solver and cap the time step at 5 ps. A candidate is judged by its worst skew over those five points, plus 4 points for each point of skew past 5 % at the bench's point, because that point has a row of its own which the drawn cell must keep meeting. A pass stops when a round improves this figure by less than 0.1 points, after at most six rounds.

Up to three candidates whose worst skew stays within 10 % are then checked on the bench as written at all 12 points of the range, and the first that holds 10 % there is the pick. Where none of them holds 10 %, the study also checks a fallback. It is the candidate with the lowest worst skew over the five points, taken from those within 5 % at the bench's point (else within 10 % there), or one of less gate width within 0.5 points of it. Of all the checked candidates, the pick is the one whose check reads lowest, taken from those that keep the bench's point within 10 % where there are any. In both passes below no candidate stayed within 10 % over the five points, so the fallback was the only candidate checked.

The second pass draws the first pass's pick with `wamul/cells/ama1_1.py`, extracts it with `signoff extract`, and repeats the search from that pick with the drawn junction areas and wiring capacitance annotated onto each candidate. Its pick is drawn, extracted and run on the bench at all 12 points. The study ends once the drawn pick agrees with its annotated figures within 0.5 points on every arc at every point, after at most four passes.

| pass | netlist | rounds | candidates | ngspice runs | pick | worst over the range | points over 10 % |
|---|---|---|---|---|---|---|---|
| 1 | plain schematic | 2 | 40 | 40, and 5 to check the pick | candidate 36 | 30.72 % at 3 fF, 150 ps (CIN to COUT) | 10 of 12 |
| 2 | annotated with the layout of pass 1's pick | 5 | 92 | 95 | candidate 75 | 28.39 % at 15 fF, 20 ps (A to COUT) | 10 of 12 |
| 2, drawn | extracted layout of pass 2's pick | | | | | 28.40 % at 15 fF, 20 ps (A to COUT) | 11 of 12 |

No candidate held 10 % over the range in either pass. Annotated, the pass 2 pick reads 9.97 % at the bench's point (B to COUT). Drawn and extracted, it reads 10.01 % there (A to SUM in positive sense), which is past the specification's 10 %. The row skew_ama1_1 is therefore not met, and it stands in the project's pending list as unmet. The study ended after pass 2, because the largest gap between the drawn and the annotated figures is 0.12 points. The drawn figures at each point are those of the section Skew after extraction.

### Chosen size

| device | stage | gate | width at the start (um) | chosen width (um) |
|---|---|---|---|---|
| XMN1 | carry | B | 0.42 | 0.42 |
| XMN2, XMN3 | carry | A, CIN | 0.65 | 0.65 |
| XMN4 to XMN6 | sum | A, B, CIN | 0.42 | 0.42 |
| XMN7, XMN8 | sum | CIN, coutb | 0.63 | 0.65 |
| XMN9 | COUT inverter | coutb | 0.47 | 0.51 |
| XMN10 | SUM inverter | sumb | 0.61 | 0.62 |
| XMP1 | carry | B | 1.00 | 1.00 |
| XMP2 | carry | A | 0.74 | 0.75 |
| XMP3 | carry | CIN | 1.00 | 1.00 |
| XMP4 | sum | A | 0.85 | 0.86 |
| XMP5 | sum | B | 0.98 | 0.97 |
| XMP6 | sum | CIN | 0.74 | 0.58 |
| XMP7 | sum | CIN | 0.52 | 0.45 |
| XMP8 | sum | coutb | 0.51 | 0.43 |
| XMP9 | COUT inverter | coutb | 0.45 | 0.46 |
| XMP10 | SUM inverter | sumb | 0.74 | 0.60 |

The widths at the start are those of commit 6607e5e. Each device is one finger at both sizes, and the total gate width is 12.51 um against 12.85 um at the start. The cell is 14 sites wide at both sizes, so the new widths cost no area. The layout source reads the widths from `wamul/cells/sizes.py`, and `cells/ama1_1.cdl` carries the same widths.

### Stages

The study drew and extracted the pass 2 pick (extracted netlist sha256 efb95f369d25ba1d, the same netlist that `signoff extract` writes) and ran it on the bench with the input of each output inverter (coutb or sumb) measured as well. A stage's skew is that of the delays from the switching input to the inverter's input, and the inverter's skew is that of the rest of each edge. Each edge is split at the side state and input history that set its delay. The table gives at each point the worst arc, the largest stage skew over the arcs and the largest inverter skew over the arcs, with the arc that gives each. The bench's point is 6 fF, 50 ps.

| load, slew | worst arc | arc skew (%) | worst stage skew (%) | worst inverter skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | B to COUT | 26.47 | 95.85 (B to COUT) | 75.56 (CIN to SUM) |
| 6 fF, 20 ps | B to SUM negative sense | 9.82 | 95.79 (B to COUT) | 74.63 (CIN to SUM) |
| 10 fF, 20 ps | B to SUM negative sense | 16.82 | 95.77 (B to COUT) | 76.48 (CIN to SUM) |
| 15 fF, 20 ps | A to COUT | 28.40 | 95.75 (B to COUT) | 79.66 (CIN to SUM) |
| 3 fF, 50 ps | B to COUT | 25.72 | 87.37 (B to COUT) | 75.47 (CIN to SUM) |
| 6 fF, 50 ps | A to SUM positive sense | 10.01 | 87.31 (B to COUT) | 74.57 (CIN to SUM) |
| 10 fF, 50 ps | B to SUM negative sense | 16.62 | 87.29 (B to COUT) | 76.44 (CIN to SUM) |
| 15 fF, 50 ps | A to COUT | 27.70 | 87.28 (B to COUT) | 79.64 (CIN to SUM) |
| 3 fF, 150 ps | CIN to COUT | 24.19 | 72.86 (CIN to COUT) | 74.54 (B to SUM positive sense) |
| 6 fF, 150 ps | CIN to SUM | 14.20 | 72.80 (CIN to COUT) | 73.74 (CIN to SUM) |
| 10 fF, 150 ps | B to SUM negative sense | 16.39 | 72.77 (CIN to COUT) | 75.78 (CIN to SUM) |
| 15 fF, 150 ps | B to SUM negative sense | 23.51 | 72.76 (CIN to COUT) | 79.12 (B to SUM positive sense) |

Eleven points are past 10 %, every point but 6 fF, 20 ps, and the study names the stage and edge that hold each of them back.

At 3 fF the carry stage holds the arc back at all three slews. coutb rises through the carry stage's p network 97.9 ps (20 ps), 99.4 ps (50 ps) and 94.2 ps (150 ps) slower than it falls, so COUT falls late on B to COUT at 20 and 50 ps and on CIN to COUT at 150 ps.

At 15 fF the output inverters hold the arc back at all three slews. The COUT inverter's rising edge takes 158.6 ps longer than its falling edge on A to COUT at 20 ps and 158.4 ps longer at 50 ps. At 150 ps the SUM inverter's rising edge takes 112.7 ps longer on B to SUM in negative sense.

At 10 fF the SUM inverter holds B to SUM in negative sense back at all three slews, with its rising edge 74.0 to 74.1 ps longer than its falling edge.

At 6 fF the sum stage holds SUM back at 50 and 150 ps. sumb rises through the sum stage's p network 121.4 ps slower than it falls on A to SUM in positive sense at 50 ps, the point of the row skew_ama1_1, and 136.2 ps slower on CIN to SUM at 150 ps.

Neither stage is balanced on its own. Their p networks are series paths of single fingers of at most 1.00 um, which rise far slower than the n networks of 0.42 to 0.65 um fall. The worst stage skew at a point is 72.76 % to 95.85 %. The arcs come near 10 % only because each output inverter is skewed the other way, by 73.74 % to 79.66 % at its worst. The stage's imbalance hardly moves with the output load (95.85 % at 3 fF to 95.75 % at 15 fF, 20 ps), while the inverter's grows with it, so the two cancel near 6 fF only. At 3 fF the inverter's part is too small and the stage's own imbalance shows. At 15 fF the inverter's load-dependent part overshoots it. Balancing each stage on its own would need stage p devices of about twice the width of a single finger.

The study also ran one reference on the plain schematic, with each stage p device folded into two fingers of 0.84 um, each stage n device at 0.42 um and the output inverters at n 1 x 0.42 um and p 2 x 0.84 um. It reads 34.10 % at the bench's point and 47.06 % at 3 fF, 20 ps (CIN to SUM), with all four corners of the range over 10 %. This reference was not searched, and it is not a size that the layout draws, because the layout source draws each stage device as a single finger. It does not show what a searched cell with two-finger stages would reach.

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

The cell is 14 sites wide (6.44 um by 2.72 um, 17.52 um²), against 16 sites for sky130_fd_sc_hd__fa_1 and 19 for mfa_1, and the LEF view (`lef/ama1_1.lef`) gives the same outline. Each column holds one n and one p finger, so the device widths set the height of the diffusions but not the width of the cell. In the LEF they set only the pins' antenna gate areas, 0.402 um² on A, 0.4215 um² on B and 0.5625 um² on CIN.

## Skew after extraction

signoff runs `benches/skew.sp` at tt on the netlist that `signoff extract` writes from the drawn cell. As in the study, the bench takes each input edge from the settled state and after the short hold and keeps the slower of the two. The figures below come from `signoff sim signoff/wamul.toml skew --corner tt` on commit d491cf4, read from the bench's log of each point, which it writes under `build/signoff/wamul.sim.skew/spec/skew/` (`tt` for the bench's point and `tt_cload_LOAD_ramp_RAMP` for the range). They equal the drawn figures of the study's pass 2.

At the bench's point (6 fF, 50 ps):

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to COUT | 205.2 | 213.0 | 3.70 |
| A to SUM positive sense | 262.1 | 289.7 | 10.01 |
| A to SUM negative sense | 317.1 | 319.7 | 0.83 |
| B to COUT | 223.6 | 246.9 | 9.94 |
| B to SUM positive sense | 273.9 | 302.6 | 9.97 |
| B to SUM negative sense | 345.5 | 313.1 | 9.85 |
| CIN to COUT | 210.6 | 221.1 | 4.87 |
| CIN to SUM | 277.4 | 304.8 | 9.41 |

The worst arc is A to SUM in positive sense at 10.01 %, past the specification's 10 %, so the row skew_ama1_1 is not met. B to COUT and both senses of B to SUM read just under the limit. The row stands in the project's pending list as unmet after three attempts to size the cell, because every size that was tried and brought this point under 10 % made COUT fall faster and raised the worst skew over the range by more than a tenth.

Every edge at this point is at least as slow from the settled state as after the short hold, so the settled state sets each figure in the table. The edges that follow a falling input are slower from the settled state by 0.6 ps (COUT falling from CIN) to 13.5 ps (SUM falling from CIN). On the worst arc SUM falls from A in 289.7 ps from the settled state B = CIN = 1 and in 278.2 ps after the short hold. While A, B and CIN are high, p2 follows the low sumb through XMP8 and sinks further on leakage, so the falling A must charge it from a lower level. After the short hold alone, as the bench before commit a8a18a8 took these edges, the worst arc would read 7.94 % (B to SUM in negative sense). On the sizes of commit 6607e5e, from which the study started, the same bench read 12.08 % at this point (A to SUM in positive sense), in `signoff sim signoff/wamul.toml skew --corner tt` on commit a8a18a8.

Over the range, the worst arc at each point:

| load, slew | worst arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | B to COUT | 163.0 | 212.8 | 26.47 |
| 6 fF, 20 ps | B to SUM negative sense | 333.6 | 302.3 | 9.82 |
| 10 fF, 20 ps | B to SUM negative sense | 383.1 | 323.7 | 16.82 |
| 15 fF, 20 ps | A to COUT | 341.5 | 256.6 | 28.40 |
| 3 fF, 50 ps | B to COUT | 173.8 | 225.1 | 25.72 |
| 6 fF, 50 ps | A to SUM positive sense | 262.1 | 289.7 | 10.01 |
| 10 fF, 50 ps | B to SUM negative sense | 395.1 | 334.4 | 16.62 |
| 15 fF, 50 ps | A to COUT | 351.7 | 266.1 | 27.70 |
| 3 fF, 150 ps | CIN to COUT | 187.8 | 239.4 | 24.19 |
| 6 fF, 150 ps | CIN to SUM | 297.8 | 343.4 | 14.20 |
| 10 fF, 150 ps | B to SUM negative sense | 435.5 | 369.5 | 16.39 |
| 15 fF, 150 ps | B to SUM negative sense | 497.3 | 392.7 | 23.51 |

The worst is 28.40 % at 15 fF, 20 ps (A to COUT), and 11 of the 12 points are over the specification's 10 %. Only 6 fF, 20 ps stays within it. At 3 fF COUT falls late, and at 15 fF, 20 ps and 50 ps it rises late. At 6 fF, 50 ps and 150 ps SUM falls late, and at 10 fF and at 15 fF, 150 ps it rises late from B in negative sense. On the sizes of commit 6607e5e, signoff's run on commit a8a18a8 read 27.32 % at 3 fF, 20 ps (B to COUT), with all 12 points over 10 %.

The row skew_range_ama1_1 is therefore not met, and it stands in the project's pending list. Each stage is still balanced only through its output inverter, and balancing the stages on their own needs stage p devices wider than the single fingers that the layout draws (see Stages).

## Characterised figures

The tables below are generated. wamul datasheet printed them on commit d491cf4 in the run

```
.venv/bin/python -m wamul.char.datasheet ama1_1 --build build --extract --beside mfa_1 --previous build/previous --workers 3
```

from the Liberty that `make char` (`wamul char` with `--corners tt,ss --out build`) wrote into `build/liberty/` on the same commit. Beside it are the Liberty of the sizes of commit 50c0b79 in `build/previous/liberty/` (labelled ama1_1 previous), mfa_1's Liberty from `build/liberty/`, and the kit cell sky130_fd_sc_hd__fa_1. The sizes that the study started from (commit 6607e5e) are not in these tables. The kit cell runs on the same testbench as ama1_1. Its figures cover every arc of the kit cell, and the table lists the arcs that ama1_1 has.

The sizes of commit 50c0b79 are characterised by the same wamul char as the present sizes, so both sets of rows book energy by the same rule. To rebuild their Liberty, make a git worktree of commit 50c0b79 and copy this checkout's `wamul/char/*.py` and `wamul/cells/kit.py` into it. From the worktree, run this checkout's `.venv/bin/python -m wamul.cli cell nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --out build`, which draws the cells with the worktree's own layout sources, and then `.venv/bin/python -m wamul.cli char nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --corners tt,ss --out FOLDER --workers 4`, which characterises the netlists that `signoff extract` writes from those layouts. Copy `FOLDER/liberty/tt/` and `FOLDER/liberty/ss/` into `build/previous/liberty/`.

At tt the Liberty gives every edge that follows a rising input within 1.1 ps of signoff's skew bench at 50 ps and 6 fF (section Skew after extraction). The edges that follow a falling input depend on how long the inputs held their levels before the edge. wamul char lowers each input 8 ns after raising it, while the bench takes each edge from the settled state and after its 1.3 ns hold and keeps the slower. Six of the Liberty's falling-input edges lie between the bench's two histories. SUM falls from A in positive sense in 280.7 ps, for example, where the bench reads 278.2 ps after the short hold and 289.7 ps from the settled state. The other two, the SUM rises of the negative arcs, lie past the slower history, by 3.7 ps (A) and 0.6 ps (B). The bench keeps the slower history, so the Liberty's SUM falls on the positive arcs are 4.6 ps (B) to 9.9 ps (CIN) faster than the bench's. The Liberty's worst arc at tt is therefore B to SUM in negative sense at 9.70 %, where the bench reads 9.85 %, and it gives A to SUM in positive sense 6.91 % against the bench's 10.01 %. No wamul char run with the bench's histories was made for ama1_1. The figure held to the specification's 10 % is the bench's, so the row skew_ama1_1 is not met even though a timing run on this Liberty shows every arc within 10 %.

At ss (1.60 V, 100 C) the worst arc is A to SUM in negative sense at 7.21 %, rising in 490.6 ps and falling in 527.3 ps, and the other arcs stay within 2.46 %. The sizes of commit 50c0b79 read 10.72 % on A to COUT and 10.12 % on CIN to SUM there. The specification sets the skew target at tt only.

Against the sizes of commit 50c0b79 the cell keeps its 14 sites and is slower on SUM. Every SUM edge at tt takes 11.7 to 25.6 ps longer, and the slowest edge, SUM rising from B in negative sense, goes from 321.6 ps to 346.1 ps. At ss the slowest edge goes from 485.1 ps (the same edge) to 527.3 ps (SUM falling from A in negative sense). The COUT rises are 7.1 to 7.6 ps faster at tt, COUT falls from B and CIN 3.2 ps and 2.6 ps faster, and from A 11.5 ps later. The worst skew in the Liberty at tt goes from 7.37 % to 9.70 %, on the same arc (B to SUM in negative sense). At tt the energy drops on every arc, by 0.62 fJ (B to COUT) to 1.13 fJ (CIN to SUM, 31.09 fJ against 32.22 fJ). A presents 4.23 fF and CIN 5.96 fF at tt, against 4.34 fF and 6.41 fF, while B rises slightly from 4.86 fF to 4.91 fF. Leakage is 7.13 pW at tt and 21.97 pW at ss, against 7.19 pW and 22.01 pW.

Against mfa_1 the slowest edge at tt is 346.1 ps against 506.0 ps, both SUM rising from B in negative sense. ama1_1's energy per arc is 24.90 to 41.77 fJ at tt, 0.69 to 1.24 times mfa_1's on the same arcs. Only CIN to COUT takes more than mfa_1 (41.77 fJ against 33.68 fJ), because a CIN edge of ama1_1 switches COUT alone and books its whole energy there, while every COUT edge of mfa_1 also switches SUM and books half. A and B load a driver with 4.23 fF and 4.91 fF, 0.54 and 0.59 times mfa_1's, and CIN, which drives more gates than A or B, takes 5.96 fF against mfa_1's 6.05 fF. ama1_1 leaks 7.13 pW at tt against 8.76 pW for mfa_1, and it takes 17.52 um² against 23.77 um². An input edge that switches both outputs books half its supply energy under each, so the COUT and SUM rows of a pin count the edge once. A pin that reaches SUM in both senses has one energy group, which holds the mean of the two senses weighted by their numbers of side states.

The kit cell's slowest edge at tt is 625.2 ps (SUM rising from A in negative sense). Its COUT and positive SUM arcs rise in 188.5 to 204.0 ps, faster than ama1_1's, but fall in 413.5 to 520.6 ps, which gives them 74.73 % to 87.41 % skew. ama1_1 takes 0.89 to 1.50 times the kit cell's energy per arc at tt and loads a driver less on A and B (7.59 fF and 6.45 fF for the kit cell), but more on CIN (5.08 fF). It leaks less than the kit cell at tt (8.73 pW) and more at ss (21.97 pW against 16.74 pW), and it is 2 sites narrower.

Table 1 of the study gives AMA1 in 65 nm CMOS 20 transistors, 612 nW, 195 ps and a power-delay product of 119.34 fJ, against 28 transistors, 763.3 nW, 244 ps and 186.25 fJ for the exact mirror adder. These figures come from another process and another testbench, so they are context only. In the study AMA1 takes 0.80 of the exact adder's delay. Here ama1_1's slowest edge at tt takes 0.68 of mfa_1's.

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
| A to COUT | tt | ama1_1 | 205.2 | 212.4 | 3.48 | 24.90 |
| A to COUT | tt | ama1_1 previous | 212.8 | 200.9 | 5.75 | 25.66 |
| A to COUT | tt | mfa_1 | 262.7 | 275.7 | 4.82 | 36.23 |
| A to COUT | tt | sky130_fd_sc_hd__fa_1 | 202.7 | 474.9 | 80.33 | 28.08 |
| A to COUT | ss | ama1_1 | 323.4 | 326.1 | 0.86 | 20.19 |
| A to COUT | ss | ama1_1 previous | 340.2 | 305.5 | 10.72 | 20.83 |
| A to COUT | ss | mfa_1 | 435.9 | 427.8 | 1.89 | 29.20 |
| A to COUT | ss | sky130_fd_sc_hd__fa_1 | 335.3 | 812.7 | 83.18 | 22.41 |
| B to COUT | tt | ama1_1 | 223.4 | 243.2 | 8.47 | 34.18 |
| B to COUT | tt | ama1_1 previous | 230.8 | 246.4 | 6.55 | 34.80 |
| B to COUT | tt | mfa_1 | 264.3 | 279.5 | 5.57 | 34.83 |
| B to COUT | tt | sky130_fd_sc_hd__fa_1 | 193.7 | 444.6 | 78.62 | 27.95 |
| B to COUT | ss | ama1_1 | 357.9 | 366.8 | 2.46 | 27.73 |
| B to COUT | ss | ama1_1 previous | 374.1 | 371.1 | 0.80 | 28.22 |
| B to COUT | ss | mfa_1 | 441.0 | 422.0 | 4.41 | 29.26 |
| B to COUT | ss | sky130_fd_sc_hd__fa_1 | 316.0 | 756.3 | 82.13 | 22.19 |
| CIN to COUT | tt | ama1_1 | 210.5 | 220.6 | 4.71 | 41.77 |
| CIN to COUT | tt | ama1_1 previous | 217.6 | 223.2 | 2.56 | 42.47 |
| CIN to COUT | tt | mfa_1 | 254.2 | 264.2 | 3.85 | 33.68 |
| CIN to COUT | tt | sky130_fd_sc_hd__fa_1 | 188.5 | 413.5 | 74.73 | 27.88 |
| CIN to COUT | ss | ama1_1 | 334.6 | 334.7 | 0.01 | 33.82 |
| CIN to COUT | ss | ama1_1 previous | 350.2 | 338.1 | 3.50 | 34.31 |
| CIN to COUT | ss | mfa_1 | 420.5 | 414.0 | 1.55 | 27.26 |
| CIN to COUT | ss | sky130_fd_sc_hd__fa_1 | 307.9 | 704.6 | 78.34 | 22.13 |
| A to SUM (negative) | tt | ama1_1 | 320.8 | 320.8 | 0.01 | 26.30 |
| A to SUM (negative) | tt | ama1_1 previous | 295.3 | 298.5 | 1.07 | 27.24 |
| A to SUM (negative) | tt | mfa_1 | 499.6 | 467.9 | 6.55 | 34.27 |
| A to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 625.2 | 426.9 | 37.70 | 28.33 |
| A to SUM (negative) | ss | ama1_1 | 490.6 | 527.3 | 7.21 | 21.28 |
| A to SUM (negative) | ss | ama1_1 previous | 447.4 | 469.9 | 4.90 | 22.14 |
| A to SUM (negative) | ss | mfa_1 | 800.8 | 760.4 | 5.17 | 27.77 |
| A to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1077.9 | 744.0 | 36.66 | 22.65 |
| A to SUM (positive) | tt | ama1_1 | 262.0 | 280.7 | 6.91 | 26.30 |
| A to SUM (positive) | tt | ama1_1 previous | 250.1 | 267.5 | 6.72 | 27.24 |
| A to SUM (positive) | tt | mfa_1 | 332.2 | 349.9 | 5.20 | 34.27 |
| A to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 204.0 | 520.6 | 87.41 | 28.33 |
| A to SUM (positive) | ss | ama1_1 | 446.5 | 448.3 | 0.41 | 21.28 |
| A to SUM (positive) | ss | ama1_1 previous | 429.7 | 409.0 | 4.94 | 22.14 |
| A to SUM (positive) | ss | mfa_1 | 585.5 | 570.7 | 2.57 | 27.77 |
| A to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 346.7 | 902.3 | 88.97 | 22.65 |
| B to SUM (negative) | tt | ama1_1 | 346.1 | 314.1 | 9.70 | 28.24 |
| B to SUM (negative) | tt | ama1_1 previous | 321.6 | 298.7 | 7.37 | 29.25 |
| B to SUM (negative) | tt | mfa_1 | 506.0 | 476.7 | 5.98 | 33.23 |
| B to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 593.8 | 447.2 | 28.17 | 27.47 |
| B to SUM (negative) | ss | ama1_1 | 527.1 | 520.7 | 1.21 | 22.85 |
| B to SUM (negative) | ss | ama1_1 previous | 485.1 | 476.1 | 1.86 | 23.78 |
| B to SUM (negative) | ss | mfa_1 | 803.7 | 809.6 | 0.73 | 26.86 |
| B to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1019.4 | 774.0 | 27.37 | 21.83 |
| B to SUM (positive) | tt | ama1_1 | 273.9 | 298.0 | 8.44 | 28.24 |
| B to SUM (positive) | tt | ama1_1 previous | 262.1 | 276.7 | 5.40 | 29.25 |
| B to SUM (positive) | tt | mfa_1 | 335.6 | 348.5 | 3.77 | 33.23 |
| B to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 199.0 | 499.4 | 86.02 | 27.47 |
| B to SUM (positive) | ss | ama1_1 | 471.2 | 473.5 | 0.48 | 22.85 |
| B to SUM (positive) | ss | ama1_1 previous | 455.0 | 419.3 | 8.18 | 23.78 |
| B to SUM (positive) | ss | mfa_1 | 594.8 | 561.2 | 5.81 | 26.86 |
| B to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 335.6 | 864.9 | 88.19 | 21.83 |
| CIN to SUM (positive) | tt | ama1_1 | 277.4 | 294.9 | 6.11 | 31.09 |
| CIN to SUM (positive) | tt | ama1_1 previous | 265.7 | 269.3 | 1.35 | 32.22 |
| CIN to SUM (positive) | tt | mfa_1 | 341.8 | 359.7 | 5.09 | 33.10 |
| CIN to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 197.8 | 494.8 | 85.74 | 27.90 |
| CIN to SUM (positive) | ss | ama1_1 | 475.8 | 467.5 | 1.76 | 25.04 |
| CIN to SUM (positive) | ss | ama1_1 previous | 459.5 | 415.3 | 10.12 | 26.12 |
| CIN to SUM (positive) | ss | mfa_1 | 608.3 | 576.7 | 5.34 | 26.80 |
| CIN to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 330.4 | 863.4 | 89.30 | 22.25 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | ama1_1 (fF) | ama1_1 previous (fF) | mfa_1 (fF) | sky130_fd_sc_hd__fa_1 (fF) |
|---|---|---|---|---|---|
| A | tt | 4.23 | 4.34 | 7.79 | 7.59 |
| A | ss | 4.17 | 4.28 | 7.64 | 7.42 |
| B | tt | 4.91 | 4.86 | 8.38 | 6.45 |
| B | ss | 4.83 | 4.78 | 8.19 | 6.30 |
| CIN | tt | 5.96 | 6.41 | 6.05 | 5.08 |
| CIN | ss | 5.82 | 6.27 | 5.94 | 4.97 |

Leakage is the mean over every input state.

| corner | ama1_1 (pW) | ama1_1 previous (pW) | mfa_1 (pW) | sky130_fd_sc_hd__fa_1 (pW) |
|---|---|---|---|---|
| tt | 7.13 | 7.19 | 8.76 | 8.73 |
| ss | 21.97 | 22.01 | 25.58 | 16.74 |
