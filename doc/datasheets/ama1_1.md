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

The sizes balance the rising and the falling delay of every arc. The study simulates at tt (1.80 V, 25 C) on the ama1_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist, with a 50 ps input ramp (20 % to 80 %), 6 fF on both outputs and delays taken at 50 % of VDD. Each of tplh and tphl is taken at the arc's slowest sensitising side state, and the skew of an arc is abs(tplh - tphl) as a percentage of their mean. The specification allows at most 10 % on every arc.

Every transistor has a width of its own, and the devices of one series stack share a width (XMN2 and XMN3, XMN4 to XMN6, XMN7 and XMN8). The stage devices are single fingers of 0.42 to 0.65 um (n) and 0.42 to 1.00 um (p), the widths of the models' bins that the layout source draws in one finger. An earlier run of the study with mfa_1's narrower stage range (0.55 um n, 0.80 um p) stopped at 11.62 % on the plain schematic and 12.83 % drawn, with A and B to COUT and the positive SUM arcs all near 12 %. B to COUT falls through XMP1 in series with XMP2 or XMP3, and that stack was at 0.80 um. The output inverters could take more fingers, but no candidate needed them. You can repeat the study from the project's root:

```
wamul size ama1_1
```

This command made every figure of this section except the earlier run's. It runs the same search as for mfa_1, first on the plain schematic and then on the parasitics of the drawn pick.

### Pass 1, the plain schematic

The search ran 131 candidates in 50 ngspice runs. Its pick reads 6.37 % on the plain schematic (B to SUM in negative sense) and 6.40 % at most with 2 fF on each output and 1 fF on each internal node.

### Pass 2, the parasitics of the drawn layout

The pick was drawn with `wamul/cells/ama1_1.py`, extracted by `signoff extract`, and the search ran again from it on a schematic that carries the drawn junctions and wiring. It ran 85 candidates in 17 runs. The pass's pick was drawn, extracted and run on the bench, and agreed with its annotated figures within 0.13 points on every arc, which ends the study.

| arc | annotated tplh / tphl (ps) | annotated skew (%) | drawn tplh / tphl (ps) | drawn skew (%) |
|---|---|---|---|---|
| A to COUT | 212.8 / 200.6 | 5.90 | 212.9 / 200.8 | 5.85 |
| A to SUM positive sense | 249.3 / 263.6 | 5.59 | 250.2 / 264.7 | 5.63 |
| A to SUM negative sense | 289.8 / 296.5 | 2.30 | 290.2 / 297.3 | 2.39 |
| B to COUT | 230.9 / 244.8 | 5.85 | 230.9 / 244.9 | 5.87 |
| B to SUM positive sense | 261.3 / 273.4 | 4.53 | 262.2 / 274.4 | 4.54 |
| B to SUM negative sense | 314.6 / 297.0 | 5.76 | 314.9 / 297.7 | 5.63 |
| CIN to COUT | 217.6 / 222.9 | 2.42 | 217.7 / 223.1 | 2.48 |
| CIN to SUM | 264.6 / 265.1 | 0.21 | 265.6 / 266.3 | 0.24 |

### Chosen size

| device | stage | gate | width (um) | device | width (um) |
|---|---|---|---|---|---|
| XMN1 | carry, B | B | 0.42 | XMP1 | 1.00 |
| XMN2, XMN3 | carry, A and CIN in series | A, CIN | 0.65 | XMP2, XMP3 | 0.94, 1.00 |
| XMN4 to XMN6 | sum, A, B and CIN in series | A, B, CIN | 0.42 | XMP4 to XMP6 | 0.78, 0.91, 0.69 |
| XMN7, XMN8 | sum, CIN and coutb in series | CIN, coutb | 0.65 | XMP7, XMP8 | 0.42, 0.58 |
| XMN9 | COUT inverter | coutb | 0.52 | XMP9 | 0.44 |
| XMN10 | SUM inverter | sumb | 0.59 | XMP10 | 0.72 |

The p column pairs the devices by gate. The total gate width is 12.87 um. The widths that the layout source reads are in `wamul/cells/sizes.py`.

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

The cell is 14 sites (6.44 um by 2.72 um, 17.52 um²) wide (`wamul cell ama1_1 --out build`, and signoff's figure ama1_1.area_um2), against 16 sites for sky130_fd_sc_hd__fa_1 and 19 for mfa_1.

## Skew after extraction

signoff runs `benches/skew.sp` on the netlist that `signoff extract` writes at tt. The figures below come from `signoff run signoff/wamul.toml`, read from `build/signoff/wamul/spec/skew/tt/run.log`. They equal the drawn column of the study's pass 2 table.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to COUT | 212.9 | 200.8 | 5.85 |
| A to SUM positive sense | 250.2 | 264.7 | 5.63 |
| A to SUM negative sense | 290.2 | 297.3 | 2.39 |
| B to COUT | 230.9 | 244.9 | 5.87 |
| B to SUM positive sense | 262.2 | 274.4 | 4.54 |
| B to SUM negative sense | 314.9 | 297.7 | 5.63 |
| CIN to COUT | 217.7 | 223.1 | 2.48 |
| CIN to SUM | 265.6 | 266.3 | 0.24 |

The worst arc is B to COUT at 5.87 %, within the specification's 10 %.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet ama1_1 --build build --extract --beside mfa_1 --workers 2
```

from the Liberty that `wamul char ama1_1 --corners tt,ss --out build` had written into `build/liberty/` and the mfa_1 Liberty of the same folder. The kit cell runs on the same testbench as ama1_1. Its figures cover every arc of the kit cell, and the table lists the arcs that ama1_1 has.

At tt the Liberty's B to SUM arc in negative sense reads 321.4 ps rising against the skew bench's 314.9 ps, so the Liberty's worst arc is that arc at 8.13 % against the bench's 5.63 %. As for mfa_1, the rise depends on how long the inputs held their levels before the edge (1.38 ns on the bench and 8 ns in wamul char). The figure held to the specification's 10 % is the bench's. At ss (1.60 V, 100 C) A to COUT and CIN to SUM reach 10.7 %. The specification sets the skew target at tt only.

The slowest edge of ama1_1 at tt is 321.4 ps (SUM rising from B in negative sense), against 500.0 ps for mfa_1 and 625.2 ps for the kit cell. Its energy per arc is 32 to 59 fJ at tt, 0.47 to 0.77 times mfa_1's on the same arcs. A and B load a driver with 4.3 and 4.8 fF, about 0.57 times mfa_1's, while CIN, which gates four devices, takes 6.4 fF as in mfa_1. It leaks 7.19 pW at tt against 9.17 pW for mfa_1. For a two-output cell each arc's energy is the whole supply energy of the input edge, and a pin that reaches SUM in both senses has one energy group.

Table 1 of the study gives AMA1 in 65 nm CMOS 20 transistors, 612 nW, 195 ps and a power-delay product of 119.34 fJ, against 28 transistors, 763.3 nW, 244 ps and 186.25 fJ for the exact mirror adder. These figures come from another process and another testbench, so they are context only. In the study AMA1 takes 0.80 of the exact adder's delay. Here ama1_1's slowest edge at tt takes 0.64 of mfa_1's.

### ama1_1, mfa_1 and sky130_fd_sc_hd__fa_1

Generated by wamul datasheet (`python -m wamul.char.datasheet ama1_1 --build build --extract --beside mfa_1 --workers 2`) from build/liberty/tt/ama1_1.lib, build/liberty/ss/ama1_1.lib, build/liberty/tt/mfa_1.lib, build/liberty/ss/mfa_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__fa_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| ama1_1 | 14 | 6.44 | 17.52 |
| mfa_1 | 19 | 8.74 | 23.77 |
| sky130_fd_sc_hd__fa_1 | 16 | 7.36 | 20.02 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the internal energy of the rising and the falling output edge together.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to COUT | tt | ama1_1 | 212.9 | 200.9 | 5.77 | 51.28 |
| A to COUT | tt | mfa_1 | 275.7 | 275.1 | 0.23 | 71.37 |
| A to COUT | tt | sky130_fd_sc_hd__fa_1 | 202.7 | 474.9 | 80.33 | 56.16 |
| A to COUT | ss | ama1_1 | 340.0 | 305.6 | 10.68 | 41.64 |
| A to COUT | ss | mfa_1 | 468.7 | 433.0 | 7.93 | 57.50 |
| A to COUT | ss | sky130_fd_sc_hd__fa_1 | 335.3 | 812.7 | 83.18 | 44.82 |
| B to COUT | tt | ama1_1 | 230.9 | 245.7 | 6.20 | 34.69 |
| B to COUT | tt | mfa_1 | 276.2 | 280.5 | 1.55 | 73.75 |
| B to COUT | tt | sky130_fd_sc_hd__fa_1 | 193.7 | 444.6 | 78.62 | 55.90 |
| B to COUT | ss | ama1_1 | 374.1 | 369.4 | 1.26 | 28.13 |
| B to COUT | ss | mfa_1 | 473.4 | 426.3 | 10.48 | 59.51 |
| B to COUT | ss | sky130_fd_sc_hd__fa_1 | 316.0 | 756.3 | 82.13 | 44.38 |
| CIN to COUT | tt | ama1_1 | 217.6 | 223.2 | 2.53 | 42.40 |
| CIN to COUT | tt | mfa_1 | 265.2 | 262.7 | 0.97 | 66.84 |
| CIN to COUT | tt | sky130_fd_sc_hd__fa_1 | 188.5 | 413.5 | 74.73 | 55.75 |
| CIN to COUT | ss | ama1_1 | 350.4 | 337.8 | 3.66 | 34.28 |
| CIN to COUT | ss | mfa_1 | 448.5 | 418.4 | 6.93 | 54.06 |
| CIN to COUT | ss | sky130_fd_sc_hd__fa_1 | 307.9 | 704.6 | 78.34 | 44.26 |
| A to SUM (negative) | tt | ama1_1 | 295.2 | 295.8 | 0.20 | 51.40 |
| A to SUM (negative) | tt | mfa_1 | 497.1 | 474.0 | 4.75 | 71.23 |
| A to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 625.2 | 426.9 | 37.70 | 63.28 |
| A to SUM (negative) | ss | ama1_1 | 447.2 | 467.1 | 4.34 | 41.66 |
| A to SUM (negative) | ss | mfa_1 | 806.2 | 772.7 | 4.25 | 57.43 |
| A to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1077.9 | 744.0 | 36.66 | 49.87 |
| A to SUM (positive) | tt | ama1_1 | 250.1 | 265.7 | 6.07 | 51.40 |
| A to SUM (positive) | tt | mfa_1 | 350.8 | 352.8 | 0.58 | 71.23 |
| A to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 204.0 | 520.6 | 87.41 | 63.28 |
| A to SUM (positive) | ss | ama1_1 | 429.7 | 406.9 | 5.46 | 41.66 |
| A to SUM (positive) | ss | mfa_1 | 632.5 | 563.9 | 11.47 | 57.43 |
| A to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 346.7 | 902.3 | 88.97 | 49.87 |
| B to SUM (negative) | tt | ama1_1 | 321.4 | 296.3 | 8.13 | 58.85 |
| B to SUM (negative) | tt | mfa_1 | 500.0 | 483.8 | 3.29 | 76.83 |
| B to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 593.8 | 447.2 | 28.17 | 60.81 |
| B to SUM (negative) | ss | ama1_1 | 484.9 | 473.2 | 2.44 | 47.04 |
| B to SUM (negative) | ss | mfa_1 | 795.1 | 808.5 | 1.67 | 59.70 |
| B to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1019.4 | 774.0 | 27.37 | 47.85 |
| B to SUM (positive) | tt | ama1_1 | 262.0 | 274.6 | 4.66 | 58.85 |
| B to SUM (positive) | tt | mfa_1 | 354.7 | 354.4 | 0.10 | 76.83 |
| B to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 199.0 | 499.4 | 86.02 | 60.81 |
| B to SUM (positive) | ss | ama1_1 | 455.0 | 416.9 | 8.73 | 47.04 |
| B to SUM (positive) | ss | mfa_1 | 643.2 | 574.6 | 11.27 | 59.70 |
| B to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 335.6 | 864.9 | 88.19 | 47.85 |
| CIN to SUM (positive) | tt | ama1_1 | 265.6 | 268.1 | 0.95 | 32.12 |
| CIN to SUM (positive) | tt | mfa_1 | 362.3 | 369.3 | 1.92 | 67.37 |
| CIN to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 197.8 | 494.8 | 85.74 | 56.29 |
| CIN to SUM (positive) | ss | ama1_1 | 459.5 | 412.9 | 10.67 | 26.02 |
| CIN to SUM (positive) | ss | mfa_1 | 658.4 | 595.6 | 10.02 | 54.07 |
| CIN to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 330.4 | 863.4 | 89.30 | 44.55 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | ama1_1 (fF) | mfa_1 (fF) | sky130_fd_sc_hd__fa_1 (fF) |
|---|---|---|---|---|
| A | tt | 4.33 | 7.69 | 7.59 |
| A | ss | 4.27 | 7.50 | 7.42 |
| B | tt | 4.83 | 8.43 | 6.45 |
| B | ss | 4.73 | 8.20 | 6.30 |
| CIN | tt | 6.40 | 6.31 | 5.08 |
| CIN | ss | 6.23 | 6.19 | 4.97 |

Leakage is the mean over every input state.

| corner | ama1_1 (pW) | mfa_1 (pW) | sky130_fd_sc_hd__fa_1 (pW) |
|---|---|---|---|
| tt | 7.19 | 9.17 | 8.73 |
| ss | 22.01 | 23.69 | 16.74 |
