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

The sizes balance the rising and the falling delay of every arc. The study simulates at tt (1.80 V, 25 C) with the models of `libs.tech/combined/sky130.lib.spice`, on the mfa_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist. The switching input is a straight ramp of 50 ps from 20 % to 80 %, both outputs carry 6 fF, and delays are taken at 50 % of VDD. Each of tplh and tphl is taken at the arc's slowest sensitising side state, and the skew of an arc is abs(tplh - tphl) as a percentage of their mean. The specification allows at most 10 % on every arc.

Every transistor has a width of its own. The stage devices are single fingers of 0.42 to 0.55 um (n) and 0.42 to 0.80 um (p), and the devices of one series stack share a width (XMN1 and XMN2, XMN6 to XMN8, and their p mirrors). The output inverters could take a second or third finger, but none of the candidates needed one. You can repeat the study from the project's root, in the project's Python environment:

```
wamul size mfa_1
```

This command made every figure of this section and writes its tables to `build/sizing/mfa_1/table.md`. It searches the 22 free widths with a linear model of every side state's delay, fitted from one probe of each width per round, for at most six rounds.

### Pass 1, the plain schematic

The first pass simulates the schematic as written, and every candidate also with 2 fF on each output and 1 fF on each internal node. It ran 173 candidates in 63 ngspice runs. Its pick reads 4.74 % on the plain schematic and 5.48 % with the extra capacitance. Drawn and extracted, the same sizes read 11.84 % (A to COUT) in a run of `tests/test_parasitics.py` on that layout, because the schematic carries no junction areas and no wiring, and these load the stages unevenly.

### Pass 2, the parasitics of the drawn layout

The study therefore draws the pick with `wamul/cells/mfa_1.py`, has `signoff extract` extract it in a project folder under `build/sizing/mfa_1/`, and searches again from the pick. Every candidate of this pass carries the junction areas and perimeters of the drawn devices, scaled with its widths, and the wiring capacitors of the extracted netlist. At the drawn widths such an annotated schematic gives the extracted netlist's figures exactly. The pass ran 88 candidates in 17 runs. Its pick was then drawn, extracted and run on the bench, and agreed with its annotated figures within 0.21 points on every arc, which ends the study (it repeats a pass while any arc differs by more than 0.5 points).

| arc | annotated tplh / tphl (ps) | annotated skew (%) | drawn tplh / tphl (ps) | drawn skew (%) |
|---|---|---|---|---|
| A to COUT | 275.8 / 275.2 | 0.22 | 275.8 / 274.8 | 0.36 |
| A to SUM positive sense | 351.6 / 354.6 | 0.86 | 350.8 / 353.1 | 0.66 |
| A to SUM negative sense | 488.7 / 474.1 | 3.03 | 488.4 / 473.3 | 3.13 |
| B to COUT | 276.4 / 281.2 | 1.73 | 276.3 / 280.5 | 1.52 |
| B to SUM positive sense | 355.7 / 353.2 | 0.71 | 354.9 / 352.6 | 0.62 |
| B to SUM negative sense | 495.0 / 485.1 | 2.03 | 494.0 / 483.7 | 2.09 |
| CIN to COUT | 265.6 / 262.4 | 1.20 | 265.2 / 261.7 | 1.34 |
| CIN to SUM positive sense | 362.9 / 365.9 | 0.83 | 362.2 / 365.0 | 0.78 |
| CIN to SUM negative sense | 484.1 / 476.0 | 1.69 | 482.9 / 474.6 | 1.74 |

The worst arc is A to SUM in negative sense at 3.13 % on the drawn layout. COUT and the positive SUM arcs are within 1.6 %.

### Chosen size

| device | stage | gate | width (um) | device | width (um) |
|---|---|---|---|---|---|
| XMN1, XMN2 | carry, A and B in series | A, B | 0.42 | XMP1, XMP2 | 0.80 |
| XMN3 | carry, CIN branch | CIN | 0.43 | XMP3 | 0.80 |
| XMN4 | carry, A of the CIN branch | A | 0.42 | XMP4 | 0.60 |
| XMN5 | carry, B of the CIN branch | B | 0.42 | XMP5 | 0.80 |
| XMN6 to XMN8 | sum, A, B and CIN in series | A, B, CIN | 0.42 | XMP6 to XMP8 | 0.74 |
| XMN9 | sum, coutb device | coutb | 0.54 | XMP9 | 0.63 |
| XMN10 | sum, A of the bank | A | 0.45 | XMP10 | 0.51 |
| XMN11 | sum, B of the bank | B | 0.45 | XMP11 | 0.75 |
| XMN12 | sum, CIN of the bank | CIN | 0.53 | XMP12 | 0.77 |
| XMN13 | COUT inverter | coutb | 0.49 | XMP13 | 0.43 |
| XMN14 | SUM inverter | sumb | 0.61 | XMP14 | 0.42 |

The p devices of both inverting stages are 0.51 to 0.80 um wide, while the inverters' p devices are narrower than their n devices (0.43 and 0.42 um against 0.49 and 0.61 um). The total gate width is 15.97 um. The widths that the layout source reads are in `wamul/cells/sizes.py`.

### The kit cell on the same bench

The study also runs sky130_fd_sc_hd__fa_1 on the same bench, from the kit's own netlist in `libs.ref/sky130_fd_sc_hd/spice` (a schematic without parasitics). Its worst arc is A to SUM in positive sense at 80.65 % (tplh 152.7 ps, tphl 359.1 ps), and every COUT arc falls about twice as slowly as it rises. The kit cell is built from 0.42 um stage devices, so it has no such balance.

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

The cell is 19 sites (8.74 um by 2.72 um, 23.77 um²) wide. sky130_fd_sc_hd__fa_1 is 16 sites (7.36 um, 20.02 um²), so mfa_1 takes 3 sites more, 1.19 times the kit cell's area. The skew target itself costs no columns, because every device of the chosen size is a single finger. The extra width comes from the wiring: the 0.48 um column pitch (0.42 um would do for the devices alone), the three 0.53 um regions of coutb and sumb, the wider end regions under the output pins, and the diffusion break.

## Skew after extraction

signoff runs `benches/skew.sp` on the netlist that `signoff extract` writes at tt. The figures below come from `signoff run signoff/wamul.toml`, read from `build/signoff/wamul/spec/skew/tt/run.log`. They agree with the drawn column of the study's pass 2 table within 0.01 points. The bench also holds the ama1_1 and ama4_1 instances, which share its transient, so its time steps and the last digit of some figures moved when they were added.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to COUT | 275.8 | 274.8 | 0.36 |
| A to SUM positive sense | 350.8 | 353.1 | 0.66 |
| A to SUM negative sense | 488.4 | 473.3 | 3.14 |
| B to COUT | 276.3 | 280.5 | 1.52 |
| B to SUM positive sense | 354.9 | 352.7 | 0.62 |
| B to SUM negative sense | 494.0 | 483.7 | 2.10 |
| CIN to COUT | 265.2 | 261.7 | 1.33 |
| CIN to SUM positive sense | 362.2 | 365.0 | 0.78 |
| CIN to SUM negative sense | 482.9 | 474.6 | 1.74 |

The worst arc is A to SUM in negative sense at 3.14 %, within the specification's 10 %. `tests/test_parasitics.py` holds this figure to the drawn layout, so a change to the layout source that moves it fails until the study is run again.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet mfa_1 --build build --extract
```

from the Liberty that `wamul char nand2_1 aoi21_1 mfa_1 --corners tt,ss --out build` (`make char`) had written into `build/liberty/`. The `--extract` option had signoff write the kit cell's netlist first (`signoff extract signoff/wamul.toml sky130_fd_sc_hd__fa_1`). The kit cell runs on the same testbench as mfa_1. To refresh the tables, run both commands again and replace the generated part, from its heading to the end of the page, with the new output.

At tt the Liberty's negative SUM arcs read a slower rise than the skew bench (497.1 ps against 488.4 ps on A), so the Liberty's worst arc is A to SUM in negative sense at 4.75 % against the bench's 3.14 %. As on aoi21_1, the rise depends on how long the inputs held their levels before the edge. The bench lowers the input 1.38 ns after raising it, and wamul char 8 ns after. The figure held to the specification's 10 % is the bench's. At ss (1.60 V, 100 C) the rises slow more than the falls, and B to COUT and the positive SUM arcs reach 10 % to 11.5 %. The specification sets the skew target at tt only.

The kit cell's COUT rises 2.2 to 2.3 times as fast as it falls at tt, with 75 % to 80 % skew, and its positive SUM arcs have 86 % to 87 %. On COUT and on the positive SUM arcs mfa_1 rises more slowly than the kit cell and falls faster. On the negative SUM arcs it rises faster and falls more slowly. Its slowest edge at tt (500.0 ps, SUM rising from B in negative sense) is 20 % faster than the kit cell's (625.2 ps, SUM rising from A in negative sense). Its energy per arc is 1.1 to 1.35 times the kit cell's, its input capacitance up to 1.3 times (B), and it leaks about as much at tt and 1.4 times as much at ss. For a two-output cell each arc's energy is the whole supply energy of the input edge, because the other output may switch too, and a pin that reaches SUM in both senses has one energy group.

### mfa_1 and sky130_fd_sc_hd__fa_1

Generated by wamul datasheet (`python -m wamul.char.datasheet mfa_1 --build build --extract`) from build/liberty/tt/mfa_1.lib, build/liberty/ss/mfa_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__fa_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| mfa_1 | 19 | 8.74 | 23.77 |
| sky130_fd_sc_hd__fa_1 | 16 | 7.36 | 20.02 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the internal energy of the rising and the falling output edge together.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to COUT | tt | mfa_1 | 275.7 | 275.1 | 0.23 | 71.37 |
| A to COUT | tt | sky130_fd_sc_hd__fa_1 | 202.7 | 474.9 | 80.33 | 56.16 |
| A to COUT | ss | mfa_1 | 468.7 | 433.0 | 7.93 | 57.50 |
| A to COUT | ss | sky130_fd_sc_hd__fa_1 | 335.3 | 812.7 | 83.18 | 44.82 |
| B to COUT | tt | mfa_1 | 276.2 | 280.5 | 1.55 | 73.75 |
| B to COUT | tt | sky130_fd_sc_hd__fa_1 | 193.7 | 444.6 | 78.62 | 55.90 |
| B to COUT | ss | mfa_1 | 473.4 | 426.3 | 10.48 | 59.51 |
| B to COUT | ss | sky130_fd_sc_hd__fa_1 | 316.0 | 756.3 | 82.13 | 44.38 |
| CIN to COUT | tt | mfa_1 | 265.2 | 262.7 | 0.97 | 66.84 |
| CIN to COUT | tt | sky130_fd_sc_hd__fa_1 | 188.5 | 413.5 | 74.73 | 55.75 |
| CIN to COUT | ss | mfa_1 | 448.5 | 418.4 | 6.93 | 54.06 |
| CIN to COUT | ss | sky130_fd_sc_hd__fa_1 | 307.9 | 704.6 | 78.34 | 44.26 |
| A to SUM (negative) | tt | mfa_1 | 497.1 | 474.0 | 4.75 | 71.23 |
| A to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 625.2 | 426.9 | 37.70 | 63.28 |
| A to SUM (negative) | ss | mfa_1 | 806.2 | 772.7 | 4.25 | 57.43 |
| A to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1077.9 | 744.0 | 36.66 | 49.87 |
| A to SUM (positive) | tt | mfa_1 | 350.8 | 352.8 | 0.58 | 71.23 |
| A to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 204.0 | 520.6 | 87.41 | 63.28 |
| A to SUM (positive) | ss | mfa_1 | 632.5 | 563.9 | 11.47 | 57.43 |
| A to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 346.7 | 902.3 | 88.97 | 49.87 |
| B to SUM (negative) | tt | mfa_1 | 500.0 | 483.8 | 3.29 | 76.83 |
| B to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 593.8 | 447.2 | 28.17 | 60.81 |
| B to SUM (negative) | ss | mfa_1 | 795.1 | 808.5 | 1.67 | 59.70 |
| B to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1019.4 | 774.0 | 27.37 | 47.85 |
| B to SUM (positive) | tt | mfa_1 | 354.7 | 354.4 | 0.10 | 76.83 |
| B to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 199.0 | 499.4 | 86.02 | 60.81 |
| B to SUM (positive) | ss | mfa_1 | 643.2 | 574.6 | 11.27 | 59.70 |
| B to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 335.6 | 864.9 | 88.19 | 47.85 |
| CIN to SUM (negative) | tt | mfa_1 | 489.4 | 475.0 | 2.99 | 67.37 |
| CIN to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 562.7 | 442.6 | 23.90 | 56.29 |
| CIN to SUM (negative) | ss | mfa_1 | 799.3 | 796.3 | 0.37 | 54.07 |
| CIN to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 967.9 | 764.7 | 23.45 | 44.55 |
| CIN to SUM (positive) | tt | mfa_1 | 362.3 | 369.3 | 1.92 | 67.37 |
| CIN to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 197.8 | 494.8 | 85.74 | 56.29 |
| CIN to SUM (positive) | ss | mfa_1 | 658.4 | 595.6 | 10.02 | 54.07 |
| CIN to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 330.4 | 863.4 | 89.30 | 44.55 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | mfa_1 (fF) | sky130_fd_sc_hd__fa_1 (fF) |
|---|---|---|---|
| A | tt | 7.69 | 7.59 |
| A | ss | 7.50 | 7.42 |
| B | tt | 8.43 | 6.45 |
| B | ss | 8.20 | 6.30 |
| CIN | tt | 6.31 | 5.08 |
| CIN | ss | 6.19 | 4.97 |

Leakage is the mean over every input state.

| corner | mfa_1 (pW) | sky130_fd_sc_hd__fa_1 (pW) |
|---|---|---|
| tt | 9.17 | 8.73 |
| ss | 23.69 | 16.74 |

