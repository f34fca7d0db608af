# mfa_1

mfa_1 is the exact full adder of the array, a 28-transistor mirror adder. It places the exact adders of the upper half of the product, where the array takes the partial product on A, the sum from the row above on B and its own row's carry on CIN. You can find the schematic in `cells/mfa_1.cdl`. Its port order is A B CIN VGND VNB VPB VPWR COUT SUM, the same as that of sky130_fd_sc_hd__fa_1.

| A | B | CIN | SUM | COUT |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

The Liberty functions and the Verilog model take these rows from `wamul/model/truth_tables.toml`, the transcription of Table 1 of the Comparative Study of Approximate Multipliers (Section 3).

The cell has three stages. Each network of the two inverting stages is the mirror of the other, with the same series and parallel structure from the rail to the output.

| stage | output | n-channel network | p-channel network | transistors |
|---|---|---|---|---|
| carry | coutb = !(A&B \| CIN&(A\|B)) | A and B in series, in parallel with CIN in series with A \| B | the same from VPWR | 10 |
| sum | sumb = !(A&B&CIN \| coutb&(A\|B\|CIN)) | A, B and CIN in series, in parallel with A \| B \| CIN in series with coutb | the same from VPWR | 14 |
| output | COUT = !coutb, SUM = !sumb | one device each | one device each | 4 |

SUM is not unate. Each input reaches SUM in positive sense where the other two inputs are equal, through the sum stage alone, and in negative sense where they differ, through the carry stage, the coutb devices of the sum stage and the inverter. The cell therefore has nine timing arcs: A, B and CIN to COUT, and to SUM in either sense.

## Sizing study

The sizes keep the rising and the falling delay of every arc close together over the loads and input slews that the cell meets in the array. The study simulates at tt (1.80 V, 25 C) with the models of `libs.tech/combined/sky130.lib.spice`, on the mfa_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist. The switching input is a straight ramp, and delays are taken at 50 % of VDD. Each of tplh and tphl is taken at the arc's slowest side state, and the skew of an arc is abs(tplh - tphl) as a percentage of their mean. The specification holds the worst arc to 10 % in two rows.

| row | load (fF) | input slew, 20 % to 80 % (ps) | ramp, 0 to 100 % (ps) | limit |
|---|---|---|---|---|
| skew_mfa_1 | 6 | 50 | 83.33 | 10 % |
| skew_range_mfa_1 | 3, 6, 10 and 15 | 20, 50 and 150 | 33.33, 83.33 and 250 | 10 % at each of the 12 points |

Every transistor has a width of its own. The stage devices are single fingers of 0.42 to 0.55 um (n) and 0.42 to 0.80 um (p), and the devices of one series stack share a width (XMN1 and XMN2, XMN6 to XMN8, and their p mirrors). This leaves 22 free widths. The output inverters may take 0.42 to 0.65 um (n) and 0.42 to 1.00 um (p). The study keeps the finger counts of the committed sizes, so every device stays a single finger and the cell keeps its width in sites. You can repeat the study from the project's root:

```
wamul size mfa_1
```

This command made every figure of this section. It writes each ngspice run under `build/sizing/mfa_1/` and its tables to `build/sizing/mfa_1/table.md`. The run given here took 49 minutes.

The study ran on the skew bench as it was before commit a8a18a8. That bench took every falling-input edge 1.3 ns after the rising one and none from the settled state, so `wamul size mfa_1` on this checkout gives other figures. The figures of the drawn cell on the present bench are given under Skew after extraction.

### Search

The study judges a candidate by its worst skew over the range rather than at the bench's point alone. It searches the free widths in rounds, starting from the committed sizes. Each round simulates the current point and one probe of each free width, fits a linear model of every side state's delay to the widths, and simulates the best points of the model within four trust regions. A pass runs at most six rounds and stops early when a round gains less than 0.1 points. To keep the search fast, every candidate runs only at the bench's point and at the four corners of the range (3 fF and 15 fF at 20 ps and 150 ps), with the time step capped at 5 ps and up to six candidates in one ngspice run. Its score is the worst skew over those five points, plus 4 points for each point of skew past 5 % at the bench's point, because skew_mfa_1 must stay met.

No candidate of either pass holds 10 % over the range. The study then takes the candidates within 5 % at the bench's point, keeps those within 0.5 points of the lowest figure, and picks the one with the least gate width. The pick is run again at all 12 points on the bench as written.

The first pass simulates the plain schematic, which has no junction areas and no wiring and therefore reads far from the drawn cell. There the committed sizes read 11.65 % at the bench's point and 44.82 % over the corners of the range (candidate 0), against 3.14 % at the bench's point on their drawn layout. The second pass draws the first pass's pick with `wamul/cells/mfa_1.py`, has `signoff extract` extract it in a project folder under `build/sizing/mfa_1/`, and searches again from that pick. Every candidate of the second pass carries the junction areas and perimeters of the drawn devices, scaled with its widths, and the wiring capacitors of the extracted netlist. Its pick is then drawn, extracted and run on the bench over the range. The study ends once the drawn pick agrees with its annotated figures within 0.5 points on every arc at every point, and otherwise runs another pass, up to four.

| pass | candidates carry | candidates | ngspice runs | pick | gate width (um) | pick over the 12 points (%) | worst point | points over 10 % |
|---|---|---|---|---|---|---|---|---|
| 1 | no parasitics | 144 | 140, and 10 for the check | 115 | 16.24 | 25.24 | 15 fF, 20 ps (B to COUT) | 10 of 12 |
| 2 | the parasitics of the pass 1 pick | 140 | 140 | 139 | 15.88 | 21.39 | 15 fF, 150 ps (A to SUM negative sense) | 9 of 12 |

Drawn and extracted, the pick of pass 2 reads 21.38 % at 15 fF, 20 ps (B to COUT) with 9 of 12 points over 10 %, and 5.05 % at the bench's point. It differs from its annotated figures by at most 0.13 points on any arc at any point, so the study ended after the second pass, and this pick is the chosen size.

### Chosen size

The chosen size is in `cells/mfa_1.cdl` and in `wamul/cells/sizes.py`, which the layout source reads. The previous sizes are those of commit 50c0b79. Every device is a single finger, before and after.

| stage | gate | n device | previous (um) | chosen (um) | p device | previous (um) | chosen (um) |
|---|---|---|---|---|---|---|---|
| carry, A and B in series | A, B | XMN1, XMN2 | 0.42 | 0.42 | XMP1, XMP2 | 0.80 | 0.80 |
| carry, CIN branch | CIN | XMN3 | 0.43 | 0.42 | XMP3 | 0.80 | 0.75 |
| carry, A of the CIN branch | A | XMN4 | 0.42 | 0.43 | XMP4 | 0.60 | 0.60 |
| carry, B of the CIN branch | B | XMN5 | 0.42 | 0.42 | XMP5 | 0.80 | 0.78 |
| sum, A, B and CIN in series | A, B, CIN | XMN6 to XMN8 | 0.42 | 0.43 | XMP6 to XMP8 | 0.74 | 0.75 |
| sum, coutb device | coutb | XMN9 | 0.54 | 0.52 | XMP9 | 0.63 | 0.74 |
| sum, A of the bank | A | XMN10 | 0.45 | 0.48 | XMP10 | 0.51 | 0.45 |
| sum, B of the bank | B | XMN11 | 0.45 | 0.48 | XMP11 | 0.75 | 0.62 |
| sum, CIN of the bank | CIN | XMN12 | 0.53 | 0.43 | XMP12 | 0.77 | 0.64 |
| COUT inverter | coutb | XMN13 | 0.49 | 0.59 | XMP13 | 0.43 | 0.50 |
| SUM inverter | sumb | XMN14 | 0.61 | 0.60 | XMP14 | 0.42 | 0.45 |

The total gate width drops from 15.97 um to 15.88 um (n devices from 6.44 um to 6.50 um, p devices from 9.53 um to 9.38 um). The finger counts are unchanged, so the cell stays 19 sites wide and the range cost no area. The largest moves are in the bank of the sum stage, where XMP11 and XMP12 lose 0.13 um each and XMN12 loses 0.10 um, and in the COUT inverter, whose n device gains 0.10 um. Both inverters keep a p device narrower than their n device (0.50 and 0.45 um against 0.59 and 0.60 um).

### Stages of the drawn pick

The study ran the drawn pick once more with the input of each output inverter (coutb for COUT, sumb for SUM) measured as well. This splits each edge of an arc into the delay to that node, which belongs to the carry or sum stage, and the rest, which belongs to the inverter. The table gives the worst arc at each point of the range, and the worst stage skew and inverter skew over all arcs there. The bench's point reads as 6 fF, 50 ps.

| load, slew | worst arc | arc skew (%) | worst stage skew (%) | worst inverter skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | CIN to SUM positive sense | 16.43 | 89.18 (A to SUM positive sense) | 92.97 (CIN to SUM positive sense) |
| 6 fF, 20 ps | A to SUM positive sense | 5.00 | 88.97 (A to SUM positive sense) | 89.81 (CIN to SUM positive sense) |
| 10 fF, 20 ps | A to SUM negative sense | 11.97 | 88.85 (A to SUM positive sense) | 80.72 (A to SUM positive sense) |
| 15 fF, 20 ps | B to COUT | 21.38 | 88.74 (A to SUM positive sense) | 83.25 (A to SUM positive sense) |
| 3 fF, 50 ps | B to COUT | 16.40 | 85.30 (CIN to SUM positive sense) | 92.97 (CIN to SUM positive sense) |
| 6 fF, 50 ps | CIN to SUM positive sense | 5.05 | 85.14 (CIN to SUM positive sense) | 89.81 (CIN to SUM positive sense) |
| 10 fF, 50 ps | A to SUM negative sense | 12.19 | 84.05 (A to SUM positive sense) | 80.70 (A to SUM positive sense) |
| 15 fF, 50 ps | A to SUM negative sense | 20.65 | 83.96 (A to SUM positive sense) | 83.19 (A to SUM positive sense) |
| 3 fF, 150 ps | CIN to SUM positive sense | 19.09 | 80.41 (CIN to SUM positive sense) | 92.94 (CIN to SUM positive sense) |
| 6 fF, 150 ps | CIN to SUM positive sense | 8.35 | 80.26 (CIN to SUM positive sense) | 89.76 (CIN to SUM positive sense) |
| 10 fF, 150 ps | A to SUM negative sense | 13.51 | 72.87 (A to SUM positive sense) | 80.65 (A to SUM positive sense) |
| 15 fF, 150 ps | A to SUM negative sense | 21.35 | 72.80 (A to SUM positive sense) | 83.07 (A to SUM positive sense) |

Neither the stages nor the inverters are balanced on their own. The stage devices are single fingers of at most 0.80 um, with two or three p devices in series on a rising path, and their n networks of 0.42 to 0.52 um pull coutb and sumb down far faster than the p networks pull them up. The slow rise of coutb or sumb delays the fall of the output. The output inverters are skewed the other way, with narrow p devices that slow the rise of the output by about as much at 6 fF. The two cancel at one load only. The stage's part of an edge ends at the inverter's gate and does not change with the output load, while the inverter's part grows with it. The three 6 fF points read 5.00 % to 8.35 %, but at 3 fF the stage's slow rise is left over, and at 10 fF and 15 fF the inverter's slow rise outweighs it.

Nine points are past 10 %, and the study names the stage and edge that hold each one back.

- At 3 fF and 20 ps or 150 ps, the worst arc is CIN to SUM in positive sense. The sum stage holds it back, because sumb takes 161.1 ps (20 ps) and 176.2 ps (150 ps) longer to rise through its p network than to fall.
- At 3 fF and 50 ps, the worst arc is B to COUT. The carry stage holds it back, because coutb takes 95.4 ps longer to rise through its p network than to fall.
- At 10 fF, the worst arc is A to SUM in negative sense at every slew. The SUM inverter holds it back, because it takes 129.4 ps to 129.5 ps longer to rise than to fall.
- At 15 fF and 20 ps, the worst arc is B to COUT. The COUT inverter holds it back, because it takes 169.6 ps longer to rise than to fall.
- At 15 fF and 50 ps or 150 ps, the worst arc is A to SUM in negative sense. The SUM inverter holds it back, because it takes 185.4 ps (50 ps) and 185.3 ps (150 ps) longer to rise than to fall.

To meet the range, every stage must be balanced on its own, with inverters balanced to match. An output inverter skewed against the stage before it cancels at one load only. Within single stage fingers of at most 0.80 um that balance is not reached, so skew_range_mfa_1 is not met.

The study also ran one reference to show what wider stage p devices would give. In it every stage p device is folded into two fingers of 0.84 um, every stage n device is at 0.42 um, and the output inverters are at n 1 x 0.42 um and p 2 x 0.84 um. On the plain schematic it reads 5.51 % at the bench's point and 15.11 % at 15 fF, 150 ps (A to SUM positive sense), with 3 of the 4 corners of the range over 10 %. This reference was not searched, and it is not a size that the layout draws, because the layout source draws every stage device as a single finger. It covers only the corners of the range, on the plain schematic, where the pass 1 pick read 25.24 %.

### The kit cell on the same bench

The study also runs sky130_fd_sc_hd__fa_1 on the same bench over the range, from the kit's own netlist in `libs.ref/sky130_fd_sc_hd/spice` (a schematic without parasitics). Its worst arc at every point is a positive SUM arc (CIN at 20 ps, A at 50 ps and 150 ps), which falls far slower than it rises. All 12 points are over 10 %, from 58.16 % at 15 fF, 150 ps to 93.87 % at 3 fF, 20 ps. At the bench's point it reads 80.65 % on A to SUM in positive sense (tplh 152.7 ps, tphl 359.1 ps).

| load | 20 ps (%) | 50 ps (%) | 150 ps (%) |
|---|---|---|---|
| 3 fF | 93.87 | 89.62 | 84.25 |
| 6 fF | 84.00 | 80.65 | 76.61 |
| 10 fF | 73.12 | 70.59 | 67.81 |
| 15 fF | 61.64 | 59.83 | 58.16 |

## Layout

The layout source is `wamul/cells/mfa_1.py`. It draws every device as one finger, or as as many fingers as the size table gives an output inverter, on one poly column each. The n and p devices of a column share its gate, so both rows follow the same column order, which is one Euler path through each inverting stage.

| column | gate | n-channel device | p-channel device |
|---|---|---|---|
| 1 | sumb | XMN14 (SUM inverter) | XMP14 |
| 2 | CIN | XMN8 | XMP8 |
| 3 | B | XMN7 | XMP7 |
| 4 | A | XMN6 | XMP6 |
| 5 | B | XMN11 | XMP11 |
| 6 | A | XMN10 | XMP10 |
| 7 | CIN | XMN12 | XMP12 |
| 8 | coutb | XMN9 | XMP9 |
| 9 | CIN | XMN3 | XMP3 |
| 10 | A | XMN1 | XMP1 |
| 11 | B | XMN2 | XMP2 |
| 12 | A | XMN4 | XMP4 |
| 13 | B | XMN5 | XMP5 |
| 14 | coutb | XMN13 (COUT inverter) | XMP13 |

Columns 1 to 8 hold the SUM inverter and the sum stage on one diffusion per row, and columns 9 to 14 the carry stage and the COUT inverter on another. The carry stage's path starts on nc2, which cannot share a region with the sum stage, so the two diffusions are broken between columns 8 and 9. SUM and COUT are the outer regions at the two ends of the cell, and their li1 straps are the pins.

Every column has its poly contact at y = 1.16 um, in the band between the n and p rows. Neighbouring columns sit 0.48 um apart, so their contact pads keep the 0.21 um poly spacing side by side. Each input runs on a met1 line of its own across the cell (CIN at y = 0.865 um, A at 1.195 um and B at 1.53 um), and each of its columns drops an mcon onto it. The inverted carry and sum (coutb and sumb) run on li1 just under the p contacts at y = 1.87 um, from the regions that drive them to the columns that they gate, and their regions are strapped on li1 from the n contact to the p contact. Those regions are 0.53 um wide, so that the strap keeps 0.17 um of li1 spacing from the contacts of both neighbouring columns. The internal nodes ns3 and nc2 (and ps3 and pc2) each appear in two regions, and are joined on met1 over their contacts. The met1 lines and straps appear as obstructions in the LEF.

The pins lie on li1 at the kit's track points. Where no column of an input lies close enough to a track for its pin, the layout source widens the region to its left until the column sits on the track.

The cell is 19 sites (8.74 um by 2.72 um, 23.77 um²) wide. sky130_fd_sc_hd__fa_1 is 16 sites (7.36 um, 20.02 um²), so mfa_1 takes 3 sites more, 1.19 times the kit cell's area. The skew targets cost no columns, because every device of the chosen size is a single finger. The extra width comes from the wiring: the 0.48 um column pitch (0.42 um would do for the devices alone), the three 0.53 um regions of coutb and sumb, the wider end regions under the output pins, and the diffusion break.

The new widths keep the columns, the regions, the straps and the pin landings of the previous sizes. The outline, the pins and the obstructions in the LEF are therefore unchanged, and only the antenna gate areas of B and CIN are smaller.

## Skew after extraction

signoff runs `benches/skew.sp` at tt on the netlist that `signoff extract` writes from the drawn cell. The bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge, and keeps the slower of the two. The figures below come from `signoff sim signoff/wamul.toml skew --corner tt` on commit a8a18a8, read from the bench's log of each point, which it writes under `build/signoff/wamul.sim.skew/spec/skew/` (`tt` for the bench's point and `tt_cload_LOAD_ramp_RAMP` for the range).

At the bench's point, 50 ps and 6 fF, every arc is within the specification's 10 %.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to COUT | 262.8 | 288.5 | 9.31 |
| A to SUM positive sense | 332.3 | 359.1 | 7.73 |
| A to SUM negative sense | 513.7 | 466.8 | 9.55 |
| B to COUT | 264.3 | 283.4 | 6.97 |
| B to SUM positive sense | 335.8 | 355.5 | 5.70 |
| B to SUM negative sense | 509.1 | 475.7 | 6.77 |
| CIN to COUT | 254.3 | 265.6 | 4.35 |
| CIN to SUM positive sense | 341.9 | 366.9 | 7.05 |
| CIN to SUM negative sense | 493.0 | 467.0 | 5.41 |

The worst arc is A to SUM in negative sense at 9.55 %, so the row skew_mfa_1 is met, with 0.45 points to spare. Every edge that follows a falling input is slower from the settled state than after the short hold, here by 2.2 ps (COUT falling from CIN) to 23.4 ps (SUM rising from A in negative sense). With the inputs held, a node between series devices follows the output and drifts on leakage, and the edge that must pull it back takes longer. After the short hold alone, as the bench before commit a8a18a8 took these edges, the worst arc reads 5.04 % (CIN to SUM in positive sense). On that bench, signoff's run on commit 50c0b79 read the previous sizes at 3.14 %, on A to SUM in negative sense.

`tests/test_parasitics.py` runs the bench's mfa_1 cards on the drawn layout and holds its worst arc to 9.55 % within 0.01 points, so a change to the layout source that moves it fails until this section is brought up to date.

Over the range the worst arc at each point reads as follows.

| load, slew | worst arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | A to COUT | 205.4 | 251.7 | 20.26 |
| 6 fF, 20 ps | A to SUM negative sense | 502.5 | 456.3 | 9.63 |
| 10 fF, 20 ps | A to SUM negative sense | 567.7 | 481.2 | 16.51 |
| 15 fF, 20 ps | A to SUM negative sense | 649.6 | 507.6 | 24.55 |
| 3 fF, 50 ps | A to COUT | 215.9 | 262.7 | 19.58 |
| 6 fF, 50 ps | A to SUM negative sense | 513.7 | 466.8 | 9.55 |
| 10 fF, 50 ps | A to SUM negative sense | 578.9 | 491.7 | 16.30 |
| 15 fF, 50 ps | A to SUM negative sense | 660.8 | 518.1 | 24.21 |
| 3 fF, 150 ps | B to COUT | 246.7 | 302.3 | 20.26 |
| 6 fF, 150 ps | A to SUM negative sense | 553.9 | 497.2 | 10.80 |
| 10 fF, 150 ps | A to SUM negative sense | 619.2 | 522.0 | 17.03 |
| 15 fF, 150 ps | A to SUM negative sense | 701.1 | 548.4 | 24.44 |

The worst is 24.55 % at 15 fF and 20 ps (A to SUM in negative sense). Ten of the 12 points are over the specification's 10 %, every point but 6 fF at 20 ps and 50 ps. At 3 fF COUT falls late, and at 10 fF and 15 fF SUM rises late from A in negative sense. On the bench before commit a8a18a8 the study's drawn pick read 21.38 % at 15 fF and 20 ps with 9 of 12 points over 10 %, and signoff's run on commit 50c0b79 read the previous sizes at 26.95 % at the same point, also with 9 of 12 points over. The row skew_range_mfa_1 is therefore not met, and it stands in signoff's pending list with the reason given under Stages of the drawn pick.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet mfa_1 --build build --extract --previous build/previous --workers 3
```

from the Liberty that `wamul char mfa_1 --corners tt,ss --out build` had written into `build/liberty/`, beside the Liberty of the previous sizes (commit 50c0b79) in `build/previous/liberty/` (the rows labelled mfa_1 previous). The `--extract` option has signoff write the kit cell's netlist first (`signoff extract signoff/wamul.toml sky130_fd_sc_hd__fa_1`). The kit cell runs on the same testbench as mfa_1, so you can compare the cells row by row. To refresh the tables, run both commands again and replace the generated part, from its heading to the end of the page, with the new output.

The previous sizes are characterised by the same wamul char as the new sizes, so both sets of rows book energy by the same rule. To rebuild their Liberty, make a git worktree of commit 50c0b79 and copy this checkout's `wamul/char/*.py` and `wamul/cells/kit.py` into it. From the worktree, run this checkout's `.venv/bin/python -m wamul.cli cell nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --out build`, which draws the cells with the worktree's own layout sources, and then `.venv/bin/python -m wamul.cli char nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --corners tt,ss --out FOLDER --workers 4`, which characterises the netlists that `signoff extract` writes from those layouts. Copy `FOLDER/liberty/tt/` and `FOLDER/liberty/ss/` into `build/previous/liberty/`.

At tt the Liberty gives every edge that follows a rising input within 1.1 ps of signoff's skew bench at 50 ps and 6 fF. The edges that follow a falling input depend on how long the inputs held their levels before the edge (see Skew after extraction). wamul char lowers the input 8 ns after raising it, and its edges lie between the bench's two histories, or in one case 0.4 ps past the slower one (SUM rising from CIN in negative sense). SUM rises from A in negative sense in 499.6 ps, for example, where the bench reads 490.3 ps after the short hold and 513.7 ps from the settled state. The bench keeps the slower history, so the Liberty's falling-input edges are up to 14.1 ps faster than the bench's. The Liberty's worst arc is A to SUM in negative sense at 6.55 %, against the bench's 9.55 % on the same arc. The figure held to the specification's 10 % is the bench's.

Against the previous sizes at tt, COUT rises 10.9 to 13.0 ps faster and falls within 2.1 ps of before. The positive SUM arcs rise 18.5 to 20.3 ps faster and fall 4.0 to 9.6 ps faster. The negative SUM arcs fall 6.4 to 7.9 ps faster and rise 2.3 to 5.7 ps slower, and the slowest edge, SUM rising from B in negative sense, goes from 500.3 ps to 506.0 ps. The worst skew in the Liberty at tt goes from 4.74 % to 6.55 %, on the same arc. At ss (1.60 V, 100 C) the previous sizes read 9.86 % to 11.18 % on B to COUT and on the three positive SUM arcs, and the new sizes read at most 5.81 % (B to SUM in positive sense). The specification sets the skew target at tt only. The energy per arc moves little. At tt B to COUT drops by 2.19 fJ (34.83 fJ against 37.02 fJ), and every other arc stays within 0.46 fJ of before. At ss every arc is within 0.62 fJ of before. The input capacitance follows the gate width on each input. It drops on CIN from 6.33 fF to 6.05 fF at tt and on B from 8.46 fF to 8.38 fF, and A, whose gate width is unchanged, stays within 0.02 fF (7.79 fF against 7.77 fF). Leakage drops from 9.17 pW to 8.76 pW at tt and rises from 23.69 pW to 25.58 pW at ss.

The kit cell's COUT rises 2.2 to 2.3 times as fast as it falls at tt, with 74.73 % to 80.33 % skew, and its positive SUM arcs read 85.74 % to 87.41 %. On COUT and on the positive SUM arcs mfa_1 rises more slowly than the kit cell and falls faster. On the negative SUM arcs it rises faster and falls more slowly. Its slowest edge at tt (506.0 ps, SUM rising from B in negative sense) is 19 % faster than the kit cell's (625.2 ps, SUM rising from A in negative sense), and at ss it is 809.6 ps (SUM falling from B in negative sense) against 1077.9 ps. Its energy per arc is 1.19 to 1.32 times the kit cell's, its input capacitance up to 1.30 times (B), and it leaks about as much at tt (8.76 pW against 8.73 pW) and 1.53 times as much at ss. An input edge that switches both outputs books half its supply energy under each, so the COUT and SUM rows of a pin count the edge once. A pin that reaches SUM in both senses has one energy group, which holds the mean of the two senses weighted by their numbers of side states.

### mfa_1, mfa_1 previous and sky130_fd_sc_hd__fa_1

Generated by wamul datasheet (`python -m wamul.char.datasheet mfa_1 --build build --extract --previous build/previous --workers 3`) from build/liberty/tt/mfa_1.lib, build/liberty/ss/mfa_1.lib, build/previous/liberty/tt/mfa_1.lib, build/previous/liberty/ss/mfa_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__fa_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| mfa_1 | 19 | 8.74 | 23.77 |
| mfa_1 previous | 19 | 8.74 | 23.77 |
| sky130_fd_sc_hd__fa_1 | 16 | 7.36 | 20.02 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to COUT | tt | mfa_1 | 262.7 | 275.7 | 4.82 | 36.23 |
| A to COUT | tt | mfa_1 previous | 275.7 | 275.2 | 0.18 | 35.77 |
| A to COUT | tt | sky130_fd_sc_hd__fa_1 | 202.7 | 474.9 | 80.33 | 28.08 |
| A to COUT | ss | mfa_1 | 435.9 | 427.8 | 1.89 | 29.20 |
| A to COUT | ss | mfa_1 previous | 468.9 | 433.4 | 7.87 | 28.81 |
| A to COUT | ss | sky130_fd_sc_hd__fa_1 | 335.3 | 812.7 | 83.18 | 22.41 |
| B to COUT | tt | mfa_1 | 264.3 | 279.5 | 5.57 | 34.83 |
| B to COUT | tt | mfa_1 previous | 276.2 | 281.6 | 1.91 | 37.02 |
| B to COUT | tt | sky130_fd_sc_hd__fa_1 | 193.7 | 444.6 | 78.62 | 27.95 |
| B to COUT | ss | mfa_1 | 441.0 | 422.0 | 4.41 | 29.26 |
| B to COUT | ss | mfa_1 previous | 473.5 | 428.9 | 9.89 | 29.88 |
| B to COUT | ss | sky130_fd_sc_hd__fa_1 | 316.0 | 756.3 | 82.13 | 22.19 |
| CIN to COUT | tt | mfa_1 | 254.2 | 264.2 | 3.85 | 33.68 |
| CIN to COUT | tt | mfa_1 previous | 265.1 | 262.6 | 0.95 | 33.41 |
| CIN to COUT | tt | sky130_fd_sc_hd__fa_1 | 188.5 | 413.5 | 74.73 | 27.88 |
| CIN to COUT | ss | mfa_1 | 420.5 | 414.0 | 1.55 | 27.26 |
| CIN to COUT | ss | mfa_1 previous | 448.6 | 418.4 | 6.97 | 27.06 |
| CIN to COUT | ss | sky130_fd_sc_hd__fa_1 | 307.9 | 704.6 | 78.34 | 22.13 |
| A to SUM (negative) | tt | mfa_1 | 499.6 | 467.9 | 6.55 | 34.27 |
| A to SUM (negative) | tt | mfa_1 previous | 497.3 | 474.3 | 4.74 | 34.27 |
| A to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 625.2 | 426.9 | 37.70 | 28.33 |
| A to SUM (negative) | ss | mfa_1 | 800.8 | 760.4 | 5.17 | 27.77 |
| A to SUM (negative) | ss | mfa_1 previous | 805.9 | 772.5 | 4.22 | 27.79 |
| A to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1077.9 | 744.0 | 36.66 | 22.65 |
| A to SUM (positive) | tt | mfa_1 | 332.2 | 349.9 | 5.20 | 34.27 |
| A to SUM (positive) | tt | mfa_1 previous | 350.7 | 353.9 | 0.89 | 34.27 |
| A to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 204.0 | 520.6 | 87.41 | 28.33 |
| A to SUM (positive) | ss | mfa_1 | 585.5 | 570.7 | 2.57 | 27.77 |
| A to SUM (positive) | ss | mfa_1 previous | 633.0 | 566.0 | 11.18 | 27.79 |
| A to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 346.7 | 902.3 | 88.97 | 22.65 |
| B to SUM (negative) | tt | mfa_1 | 506.0 | 476.7 | 5.98 | 33.23 |
| B to SUM (negative) | tt | mfa_1 previous | 500.3 | 484.6 | 3.18 | 33.41 |
| B to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 593.8 | 447.2 | 28.17 | 27.47 |
| B to SUM (negative) | ss | mfa_1 | 803.7 | 809.6 | 0.73 | 26.86 |
| B to SUM (negative) | ss | mfa_1 previous | 794.9 | 812.1 | 2.15 | 26.65 |
| B to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1019.4 | 774.0 | 27.37 | 21.83 |
| B to SUM (positive) | tt | mfa_1 | 335.6 | 348.5 | 3.77 | 33.23 |
| B to SUM (positive) | tt | mfa_1 previous | 354.7 | 355.4 | 0.18 | 33.41 |
| B to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 199.0 | 499.4 | 86.02 | 27.47 |
| B to SUM (positive) | ss | mfa_1 | 594.8 | 561.2 | 5.81 | 26.86 |
| B to SUM (positive) | ss | mfa_1 previous | 643.4 | 576.2 | 11.02 | 26.65 |
| B to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 335.6 | 864.9 | 88.19 | 21.83 |
| CIN to SUM (negative) | tt | mfa_1 | 493.4 | 468.0 | 5.29 | 33.10 |
| CIN to SUM (negative) | tt | mfa_1 previous | 489.5 | 475.5 | 2.90 | 33.43 |
| CIN to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 562.7 | 442.6 | 23.90 | 27.90 |
| CIN to SUM (negative) | ss | mfa_1 | 795.6 | 792.0 | 0.45 | 26.80 |
| CIN to SUM (negative) | ss | mfa_1 previous | 799.0 | 794.2 | 0.60 | 27.14 |
| CIN to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 967.9 | 764.7 | 23.45 | 22.25 |
| CIN to SUM (positive) | tt | mfa_1 | 341.8 | 359.7 | 5.09 | 33.10 |
| CIN to SUM (positive) | tt | mfa_1 previous | 362.1 | 369.3 | 1.95 | 33.43 |
| CIN to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 197.8 | 494.8 | 85.74 | 27.90 |
| CIN to SUM (positive) | ss | mfa_1 | 608.3 | 576.7 | 5.34 | 26.80 |
| CIN to SUM (positive) | ss | mfa_1 previous | 658.5 | 596.6 | 9.86 | 27.14 |
| CIN to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 330.4 | 863.4 | 89.30 | 22.25 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | mfa_1 (fF) | mfa_1 previous (fF) | sky130_fd_sc_hd__fa_1 (fF) |
|---|---|---|---|---|
| A | tt | 7.79 | 7.77 | 7.59 |
| A | ss | 7.64 | 7.62 | 7.42 |
| B | tt | 8.38 | 8.46 | 6.45 |
| B | ss | 8.19 | 8.23 | 6.30 |
| CIN | tt | 6.05 | 6.33 | 5.08 |
| CIN | ss | 5.94 | 6.24 | 4.97 |

Leakage is the mean over every input state.

| corner | mfa_1 (pW) | mfa_1 previous (pW) | sky130_fd_sc_hd__fa_1 (pW) |
|---|---|---|---|
| tt | 8.76 | 9.17 | 8.73 |
| ss | 25.58 | 23.69 | 16.74 |
