# nand2_1

nand2_1 is a two-input NAND gate, Y = !(A&B), with 4 transistors. Two n-channel devices in series pull Y low, with A next to Y and B next to VGND. Two p-channel devices (pfet_01v8_hvt) in parallel pull Y high. You can find the schematic in `cells/nand2_1.cdl`. Its port order is A B VGND VNB VPB VPWR Y.

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

nand2_1 takes the same row space as sky130_fd_sc_hd__nand2_1, because both cells are 3 sites wide. The widths and areas below are those of the generated tables in Characterised figures, and the kit cell's transistor count is that of its extracted netlist.

| cell | transistors | width (sites) | width (um) | area (um²) |
|---|---|---|---|---|
| nand2_1 | 4 | 3 | 1.38 | 3.75 |
| sky130_fd_sc_hd__nand2_1 | 4 | 3 | 1.38 | 3.75 |

## Sizing study

The sizes balance the rising and the falling delay of each arc. The study simulates the schematic at tt (1.80 V, 25 C) with the models of `libs.tech/combined/sky130.lib.spice`. The switching input is a straight ramp of 50 ps from 20 % to 80 %, Y carries 6 fF, and delays are taken at 50 % of VDD. The skew of an arc is abs(tplh - tphl) as a percentage of the mean of the two. Each of tplh and tphl is taken at the arc's slowest side state, which for nand2_1 is the only sensitising one (the other input at 1). The specification allows at most 10 % on every arc. The schematic is held to 5 % or less, because the extracted layout adds capacitance that moves the figure.

You can repeat the study from the project's root, in the project's Python environment:

```
wamul size nand2_1
```

This command made every figure in this section. It writes each ngspice run to its own folder under `build/sizing/nand2_1/` and prints the table of candidates. The decks are built from `benches/skew.sp`, the testbench that signoff runs on the extracted netlist, so the study and the bench take the same measurement. On the schematic, `signoff sim signoff/wamul.toml skew --corner tt --schematic` prints 4.70301 % for `nand2_1_worst_pct`, as the study does.

### Candidates

An input can have a different finger count on its n-channel side (fn) and its p-channel side (fp), and it takes max(fn, fp) poly columns. The two n-channel devices form a series stack, so they share fn. For nand2_1 every candidate keeps fn = fp = 1 on both inputs (2 columns), because one finger a side already meets the aim, and the n-channel fingers of the stack share one width. Sizes are given as fingers x finger width in um, and delays in ps. The width column is the sum of all gate widths, and the sites column is the estimated cell width (columns plus one).

| # | A, B n | A p | B p | columns | sites | width | A tplh | A tphl | A skew % | B tplh | B tphl | B skew % | worst % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 x 0.42 | 1 x 0.80 | 1 x 0.90 | 2 | 3 | 2.54 | 90.4 | 82.4 | 9.17 | 88.8 | 84.6 | 4.78 | 9.17 |
| 1 | 1 x 0.42 | 1 x 0.80 | 1 x 1.00 | 2 | 3 | 2.64 | 90.6 | 82.7 | 9.11 | 82.9 | 85.3 | 2.80 | 9.11 |
| 2 | 1 x 0.42 | 1 x 0.90 | 1 x 0.90 | 2 | 3 | 2.64 | 83.6 | 83.1 | 0.63 | 89.0 | 84.9 | 4.70 | 4.70 |
| 3 | 1 x 0.42 | 1 x 0.90 | 1 x 1.00 | 2 | 3 | 2.74 | 83.8 | 83.3 | 0.56 | 83.1 | 85.6 | 2.89 | 2.89 |
| 4 | 1 x 0.42 | 1 x 1.00 | 1 x 0.90 | 2 | 3 | 2.74 | 78.3 | 83.7 | 6.71 | 89.2 | 85.1 | 4.63 | 6.71 |
| 5 | 1 x 0.42 | 1 x 1.00 | 1 x 1.00 | 2 | 3 | 2.84 | 78.5 | 84.0 | 6.79 | 83.3 | 85.8 | 2.97 | 6.79 |
| 6 | 1 x 0.45 | 1 x 0.80 | 1 x 0.90 | 2 | 3 | 2.60 | 90.6 | 78.2 | 14.73 | 89.5 | 80.4 | 10.64 | 14.73 |
| 7 | 1 x 0.45 | 1 x 0.80 | 1 x 1.00 | 2 | 3 | 2.70 | 90.9 | 78.4 | 14.67 | 83.6 | 81.1 | 3.05 | 14.67 |
| 8 | 1 x 0.45 | 1 x 0.90 | 1 x 0.90 | 2 | 3 | 2.70 | 83.9 | 78.8 | 6.20 | 89.7 | 80.7 | 10.57 | 10.57 |
| 9 | 1 x 0.45 | 1 x 0.90 | 1 x 1.00 | 2 | 3 | 2.80 | 84.1 | 79.0 | 6.14 | 83.7 | 81.3 | 2.97 | 6.14 |
| 10 | 1 x 0.45 | 1 x 1.00 | 1 x 0.90 | 2 | 3 | 2.80 | 78.5 | 79.4 | 1.13 | 89.9 | 80.9 | 10.50 | 10.50 |
| 11 | 1 x 0.45 | 1 x 1.00 | 1 x 1.00 | 2 | 3 | 2.90 | 78.7 | 79.6 | 1.20 | 83.9 | 81.5 | 2.89 | 2.89 |
| 12 | 1 x 0.50 | 1 x 0.80 | 1 x 0.90 | 2 | 3 | 2.70 | 91.1 | 72.7 | 22.44 | 90.6 | 75.0 | 18.84 | 22.44 |
| 13 | 1 x 0.50 | 1 x 0.80 | 1 x 1.00 | 2 | 3 | 2.80 | 91.3 | 72.9 | 22.39 | 84.6 | 75.6 | 11.26 | 22.39 |
| 14 | 1 x 0.50 | 1 x 0.90 | 1 x 0.90 | 2 | 3 | 2.80 | 84.3 | 73.3 | 13.97 | 90.8 | 75.2 | 18.77 | 18.77 |
| 15 | 1 x 0.50 | 1 x 0.90 | 1 x 1.00 | 2 | 3 | 2.90 | 84.5 | 73.5 | 13.91 | 84.8 | 75.8 | 11.19 | 13.91 |
| 16 | 1 x 0.50 | 1 x 1.00 | 1 x 0.90 | 2 | 3 | 2.90 | 78.9 | 73.8 | 6.65 | 91.0 | 75.4 | 18.71 | 18.71 |
| 17 | 1 x 0.50 | 1 x 1.00 | 1 x 1.00 | 2 | 3 | 3.00 | 79.1 | 74.0 | 6.59 | 84.9 | 76.0 | 11.12 | 11.12 |
| 18 | 1 x 0.65 | 1 x 0.80 | 1 x 0.90 | 2 | 3 | 3.00 | 92.3 | 59.1 | 43.82 | 94.0 | 61.3 | 42.08 | 43.82 |
| 19 | 1 x 0.65 | 1 x 0.80 | 1 x 1.00 | 2 | 3 | 3.10 | 92.5 | 59.3 | 43.80 | 87.6 | 61.7 | 34.68 | 43.80 |
| 20 | 1 x 0.65 | 1 x 0.90 | 1 x 0.90 | 2 | 3 | 3.10 | 85.4 | 59.5 | 35.63 | 94.2 | 61.5 | 42.04 | 42.04 |
| 21 | 1 x 0.65 | 1 x 0.90 | 1 x 1.00 | 2 | 3 | 3.20 | 85.5 | 59.7 | 35.60 | 87.8 | 61.9 | 34.63 | 35.60 |
| 22 | 1 x 0.65 | 1 x 1.00 | 1 x 0.90 | 2 | 3 | 3.20 | 79.9 | 59.9 | 28.51 | 94.4 | 61.6 | 41.99 | 41.99 |
| 23 | 1 x 0.65 | 1 x 1.00 | 1 x 1.00 | 2 | 3 | 3.30 | 80.0 | 60.1 | 28.47 | 88.0 | 62.0 | 34.58 | 34.58 |

The hvt p-channel device is the weak one, so the stack must stay near the narrowest n-channel finger. At 0.65 um, the kit's width, every arc shows 28 % to 44 % skew, with the fall as the faster edge. The B arc rises slower than the A arc at equal p widths, because its rise also charges the stack node through A.

The study ranks the candidates at 5 % or less by estimated sites and then by total gate width, and takes the first one that stays within 10 % in the margin runs below. That is candidate 2.

### Chosen size

| input | fn | wn (um) | fp | wp (um) | n total (um) | p total (um) |
|---|---|---|---|---|---|---|
| A | 1 | 0.42 | 1 | 0.90 | 0.42 | 0.90 |
| B | 1 | 0.42 | 1 | 0.90 | 0.42 | 0.90 |

| arc | side state | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| A to Y | B = 1 | 83.6 | 83.1 | 0.63 |
| B to Y | A = 1 | 89.0 | 84.9 | 4.70 |

The worst skew on the schematic is 4.70 %. The cell takes 2 poly columns and needs no diffusion break, which is an estimated 3 sites (1.38 um) wide, the same as sky130_fd_sc_hd__nand2_1. The skew target therefore costs no area on this cell. The finger counts and widths that the layout source reads are in `wamul/cells/sizes.py`.

### Margin

The schematic figure leaves 5.3 points to the 10 % limit. The schematic carries no diffusion or wiring capacitance, so the study also runs the chosen size with extra capacitance on Y and on the stack node n1. Every device has one finger, so the netlist with one device per finger is the same as the schematic and gives the same figures.

| extra on Y (fF) | extra on n1 (fF) | A skew (%) | B skew (%) | worst (%) |
|---|---|---|---|---|
| 0 | 0 | 0.63 | 4.70 | 4.70 |
| 1 | 0.5 | 0.52 | 2.92 | 2.92 |
| 2 | 1 | 0.44 | 1.67 | 1.67 |

Added load lengthens the fall more than the rise, because the series stack is the weaker drive. The B arc falls faster than it rises on the schematic, so extraction should bring its skew down rather than up. Note that the figure that signoff judges is the one on the extracted netlist.

## Layout

The layout source is `wamul/cells/nand2_1.py`. The cell is 3 sites (1.38 um by 2.72 um, 3.75 um²) wide, the same as sky130_fd_sc_hd__nand2_1. A sits in the left column and B in the right one, each landed on li1 in the middle band with its pin on the track at y = 1.19 um. The Y pin is on the n-side drain at y = 0.51 um, and the drains join through the li1 neck between the two input landings.

## Skew after extraction

signoff runs `benches/skew.sp` on the netlist that `signoff extract` writes (Magic, wiring capacitance only) at tt. The figures below come from `signoff run signoff/wamul.toml`, read from `build/signoff/wamul/spec/skew/tt/run.log`.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to Y | 90.8 | 90.8 | 0.01 |
| B to Y | 96.9 | 93.5 | 3.58 |

The worst arc is B at 3.58 %, within the specification's 10 %.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet nand2_1 --build build --extract
```

from the Liberty that `wamul char nand2_1 aoi21_1 mfa_1 --corners tt,ss --out build` (`make char`) had written into `build/liberty/`. The `--extract` option had signoff write the kit cell's netlist first (`signoff extract signoff/wamul.toml sky130_fd_sc_hd__nand2_1`). The kit cell runs on the same testbench as nand2_1, so you can compare the two cells row by row. To refresh the tables, run both commands again and replace the generated part, from its heading to the end of the page, with the new output.

At tt the Liberty gives the delays of signoff's skew bench after extraction at 50 ps and 6 fF within 0.1 ps (90.8 ps both ways on A, 96.8 ps and 93.5 ps on B, where the bench gives 96.9 ps and 93.5 ps). At ss (1.60 V, 100 C) every arc falls slower than it rises, and the skew grows to 23 % to 25 %. The specification sets the skew target at tt only, so you should expect this spread in a slow-corner timing run. The kit cell falls faster than it rises on both arcs and shows 29 % to 34 % skew at tt. Its devices are wider (0.65 um n-channel and 1.00 um p-channel, against 0.42 um and 0.90 um in nand2_1), so each of its inputs presents about 0.44 fF more, and it takes about 1.2 to 1.3 times the switching energy. nand2_1 leaks about as much as the kit cell at tt (1.37 pW against 1.45 pW) and about half as much at ss.

### nand2_1 and sky130_fd_sc_hd__nand2_1

Generated by wamul datasheet (`python -m wamul.char.datasheet nand2_1 --build build --extract`) from build/liberty/tt/nand2_1.lib, build/liberty/ss/nand2_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__nand2_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| nand2_1 | 3 | 1.38 | 3.75 |
| sky130_fd_sc_hd__nand2_1 | 3 | 1.38 | 3.75 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the internal energy of the rising and the falling output edge together.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to Y | tt | nand2_1 | 90.8 | 90.8 | 0.02 | 6.35 |
| A to Y | tt | sky130_fd_sc_hd__nand2_1 | 88.2 | 65.9 | 28.83 | 7.72 |
| A to Y | ss | nand2_1 | 120.2 | 153.8 | 24.57 | 5.36 |
| A to Y | ss | sky130_fd_sc_hd__nand2_1 | 116.8 | 100.5 | 15.08 | 6.57 |
| B to Y | tt | nand2_1 | 96.8 | 93.5 | 3.51 | 8.01 |
| B to Y | tt | sky130_fd_sc_hd__nand2_1 | 97.0 | 68.7 | 34.19 | 10.39 |
| B to Y | ss | nand2_1 | 128.1 | 162.0 | 23.38 | 6.61 |
| B to Y | ss | sky130_fd_sc_hd__nand2_1 | 128.6 | 106.9 | 18.42 | 8.64 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | nand2_1 (fF) | sky130_fd_sc_hd__nand2_1 (fF) |
|---|---|---|---|
| A | tt | 2.04 | 2.48 |
| A | ss | 1.98 | 2.43 |
| B | tt | 1.98 | 2.43 |
| B | ss | 1.92 | 2.38 |

Leakage is the mean over every input state.

| corner | nand2_1 (pW) | sky130_fd_sc_hd__nand2_1 (pW) |
|---|---|---|
| tt | 1.37 | 1.45 |
| ss | 2.33 | 4.99 |
