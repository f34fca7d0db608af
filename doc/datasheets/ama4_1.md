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

The sizes balance the rising and the falling delay of every arc. The study simulates at tt (1.80 V, 25 C) on the ama4_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist, with a 50 ps input ramp (20 % to 80 %), 6 fF on both outputs and delays taken at 50 % of VDD. Each of tplh and tphl is taken at the arc's slowest sensitising side state, and the skew of an arc is abs(tplh - tphl) as a percentage of their mean. The specification allows at most 10 % on every arc.

Every transistor has a width of its own. The stage devices are single fingers of 0.42 to 0.55 um (n) and 0.42 to 0.80 um (p), and the devices of one series stack share a width (XMN2 and XMN3, XMN4 to XMN6). The input inverter drives three gates and may be 0.65 um (n) and 1.00 um (p) wide in one finger. The output inverters could take more fingers, but no candidate needed them. You can repeat the study from the project's root:

```
wamul size ama4_1
```

This command made every figure of this section. It runs the same search as for mfa_1, first on the plain schematic and then on the parasitics of the drawn pick.

### Pass 1, the plain schematic

The search ran 48 candidates in 17 ngspice runs. Its pick reads 4.52 % on the plain schematic (A to SUM) and 7.20 % with 2 fF on each output and 1 fF on each internal node.

### Pass 2, the parasitics of the drawn layout

The pick was drawn with `wamul/cells/ama4_1.py`, extracted by `signoff extract`, and the search ran again from it on a schematic that carries the drawn junctions and wiring. It ran 69 candidates in 14 runs. The pass's pick was drawn, extracted and run on the bench, and agreed with its annotated figures within 0.49 points on every arc, which ends the study.

| arc | annotated tplh / tphl (ps) | annotated skew (%) | drawn tplh / tphl (ps) | drawn skew (%) |
|---|---|---|---|---|
| A to COUT | 136.7 / 136.5 | 0.14 | 137.0 / 137.0 | 0.03 |
| A to SUM | 297.3 / 286.1 | 3.85 | 299.7 / 289.8 | 3.36 |
| B to SUM | 244.6 / 232.7 | 4.97 | 246.6 / 235.0 | 4.79 |
| CIN to SUM | 244.2 / 241.9 | 0.94 | 246.5 / 244.9 | 0.66 |

### Chosen size

| device | stage | gate | width (um) | device | width (um) |
|---|---|---|---|---|---|
| XMN1 | input inverter | A | 0.52 | XMP1 | 0.76 |
| XMN2, XMN3 | sum, CIN in series with ab | CIN, ab | 0.42 | XMP4, XMP3 | 0.52, 0.65 |
| XMN4 to XMN6 | sum, A, B and CIN in series | A, B, CIN | 0.42 | XMP5, XMP2 | 0.77 (B), 0.51 (CIN) |
| XMN7 | SUM inverter | sumb | 0.61 | XMP6 | 0.59 |
| XMN8 | COUT inverter | ab | 0.63 | XMP7 | 0.79 |

The p-channel network of the sum stage has four devices against five n-channel devices, so the p column of this table pairs the devices by gate (XMP2 and XMP4 are the two CIN devices). The total gate width is 8.45 um. The widths that the layout source reads are in `wamul/cells/sizes.py`.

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

The cell is 12 sites (5.52 um by 2.72 um, 15.01 um²) wide (`wamul cell ama4_1 --out build`, and signoff's figure ama4_1.area_um2), against 16 sites for sky130_fd_sc_hd__fa_1 and 19 for mfa_1.

## Skew after extraction

signoff runs `benches/skew.sp` on the netlist that `signoff extract` writes at tt. The figures below come from `signoff run signoff/wamul.toml`, read from `build/signoff/wamul/spec/skew/tt/run.log`. They equal the drawn column of the study's pass 2 table.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to COUT | 137.0 | 137.0 | 0.03 |
| A to SUM | 299.7 | 289.8 | 3.36 |
| B to SUM | 246.6 | 235.0 | 4.79 |
| CIN to SUM | 246.5 | 244.9 | 0.66 |

The worst arc is B to SUM at 4.79 %, within the specification's 10 %.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet ama4_1 --build build --extract --beside mfa_1 --workers 2
```

from the Liberty that `wamul char ama4_1 --corners tt,ss --out build` had written into `build/liberty/` and the mfa_1 Liberty of the same folder. The kit cell runs on the same testbench as ama4_1. Its figures cover every arc of the kit cell, and the table lists the arcs that ama4_1 has.

At tt the Liberty's A to SUM arc reads 302.8 ps rising against the skew bench's 299.7 ps, so the Liberty's worst arc is A to SUM at 5.38 % against the bench's 3.36 %. As for mfa_1, the rise depends on how long the inputs held their levels before the edge (1.38 ns on the bench and 8 ns in wamul char). The figure held to the specification's 10 % is the bench's. At ss (1.60 V, 100 C) the rises slow more than the falls, and B to SUM reaches 16.15 %. The specification sets the skew target at tt only.

COUT is two inverters from A, so it switches in 137 ps at tt, half of mfa_1's COUT delay and under the kit cell's rise (202.7 ps). The slowest edge of ama4_1 at tt is 302.8 ps (SUM rising from A), against 500.0 ps for mfa_1 and 625.2 ps for the kit cell. Its energy per arc is 25 to 52 fJ at tt, 0.33 to 0.74 times mfa_1's, and its inputs load a driver with 2.0 to 3.7 fF, about half of mfa_1's. It leaks 6.29 pW at tt against 9.17 pW for mfa_1. For a two-output cell each arc's energy is the whole supply energy of the input edge.

Table 1 of the study gives AMA4 in 65 nm CMOS 15 transistors, 587.1 nW, 196 ps and a power-delay product of 115.07 fJ, against 28 transistors, 763.3 nW, 244 ps and 186.25 fJ for the exact mirror adder. These figures come from another process and another testbench, so they are context only. In the study AMA4 takes 0.80 of the exact adder's delay. Here ama4_1's slowest edge at tt takes 0.61 of mfa_1's.

### ama4_1, mfa_1 and sky130_fd_sc_hd__fa_1

Generated by wamul datasheet (`python -m wamul.char.datasheet ama4_1 --build build --extract --beside mfa_1 --workers 2`) from build/liberty/tt/ama4_1.lib, build/liberty/ss/ama4_1.lib, build/liberty/tt/mfa_1.lib, build/liberty/ss/mfa_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__fa_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| ama4_1 | 12 | 5.52 | 15.01 |
| mfa_1 | 19 | 8.74 | 23.77 |
| sky130_fd_sc_hd__fa_1 | 16 | 7.36 | 20.02 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the internal energy of the rising and the falling output edge together.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to COUT | tt | ama4_1 | 137.0 | 137.0 | 0.00 | 37.32 |
| A to COUT | tt | mfa_1 | 275.7 | 275.1 | 0.23 | 71.37 |
| A to COUT | tt | sky130_fd_sc_hd__fa_1 | 202.7 | 474.9 | 80.33 | 56.16 |
| A to COUT | ss | ama4_1 | 198.7 | 196.8 | 0.97 | 30.60 |
| A to COUT | ss | mfa_1 | 468.7 | 433.0 | 7.93 | 57.50 |
| A to COUT | ss | sky130_fd_sc_hd__fa_1 | 335.3 | 812.7 | 83.18 | 44.82 |
| A to SUM (negative) | tt | ama4_1 | 302.8 | 286.9 | 5.38 | 52.48 |
| A to SUM (negative) | tt | mfa_1 | 497.1 | 474.0 | 4.75 | 71.23 |
| A to SUM (negative) | tt | sky130_fd_sc_hd__fa_1 | 625.2 | 426.9 | 37.70 | 63.28 |
| A to SUM (negative) | ss | ama4_1 | 479.9 | 445.9 | 7.34 | 42.45 |
| A to SUM (negative) | ss | mfa_1 | 806.2 | 772.7 | 4.25 | 57.43 |
| A to SUM (negative) | ss | sky130_fd_sc_hd__fa_1 | 1077.9 | 744.0 | 36.66 | 49.87 |
| B to SUM (positive) | tt | ama4_1 | 246.6 | 234.1 | 5.21 | 25.15 |
| B to SUM (positive) | tt | mfa_1 | 354.7 | 354.4 | 0.10 | 76.83 |
| B to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 199.0 | 499.4 | 86.02 | 60.81 |
| B to SUM (positive) | ss | ama4_1 | 419.4 | 356.7 | 16.15 | 20.55 |
| B to SUM (positive) | ss | mfa_1 | 643.2 | 574.6 | 11.27 | 59.70 |
| B to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 335.6 | 864.9 | 88.19 | 47.85 |
| CIN to SUM (positive) | tt | ama4_1 | 246.8 | 244.4 | 0.99 | 25.94 |
| CIN to SUM (positive) | tt | mfa_1 | 362.3 | 369.3 | 1.92 | 67.37 |
| CIN to SUM (positive) | tt | sky130_fd_sc_hd__fa_1 | 197.8 | 494.8 | 85.74 | 56.29 |
| CIN to SUM (positive) | ss | ama4_1 | 419.4 | 386.6 | 8.12 | 17.66 |
| CIN to SUM (positive) | ss | mfa_1 | 658.4 | 595.6 | 10.02 | 54.07 |
| CIN to SUM (positive) | ss | sky130_fd_sc_hd__fa_1 | 330.4 | 863.4 | 89.30 | 44.55 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | ama4_1 (fF) | mfa_1 (fF) | sky130_fd_sc_hd__fa_1 (fF) |
|---|---|---|---|---|
| A | tt | 3.30 | 7.69 | 7.59 |
| A | ss | 3.24 | 7.50 | 7.42 |
| B | tt | 1.99 | 8.43 | 6.45 |
| B | ss | 1.93 | 8.20 | 6.30 |
| CIN | tt | 3.69 | 6.31 | 5.08 |
| CIN | ss | 3.57 | 6.19 | 4.97 |

Leakage is the mean over every input state.

| corner | ama4_1 (pW) | mfa_1 (pW) | sky130_fd_sc_hd__fa_1 (pW) |
|---|---|---|---|
| tt | 6.29 | 9.17 | 8.73 |
| ss | 19.88 | 23.69 | 16.74 |
