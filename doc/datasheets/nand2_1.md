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

The sizes are chosen to keep the rising and the falling delay of both arcs close together over the loads and input slews that the cell meets in the array. The study simulates at tt (1.80 V, 25 C) on the nand2_1 section of `benches/skew.sp`, the testbench that signoff runs on the extracted netlist. Delays are taken at 50 % of VDD. Each arc has one sensitising side state, with the other input at 1, and its skew is abs(tplh - tphl) as a percentage of the mean of the two. The specification holds the worse of the two arcs to 10 % in two rows.

| row | load (fF) | input slew, 20 % to 80 % (ps) | ramp, 0 to 100 % (ps) | limit |
|---|---|---|---|---|
| skew_nand2_1 | 6 | 50 | 83.33 | 10 % |
| skew_range_nand2_1 | 3, 6, 10 and 15 | 20, 50 and 150 | 33.33, 83.33 and 250 | 10 % at each of the 12 points |

The study judges every candidate by its worst skew over the range. You can repeat it from the project's root:

```
wamul size nand2_1
```

This command, run on commit 31cf7a4, made every figure of this section. It writes each ngspice run under `build/sizing/nand2_1/` and its table to `build/sizing/nand2_1/table.md`. Slews below are from 20 % to 80 %.

### Candidates

The layout source draws every device of nand2_1 as one finger, so the study searches a fixed grid of widths only. The two n-channel devices form the series stack and share one width of 0.42, 0.45 or 0.50 um. The p-channel device of each input takes one of 0.70, 0.75, 0.80, 0.85, 0.90 and 0.96 um, which gives 108 candidates.

The study asks the layout source to draw each candidate and sets aside the 93 that it refuses, among them every candidate whose two p devices differ in width. The shared p drain between A and B is a contacted region 0.27 um long. A step between two widths needs 0.325 um there, 0.075 um from the narrower gate (poly.4) and 0.25 um past the wider one (poly.7), and the 3 sites leave no room for it. The study gives poly.7 as the reason for 66 of the refused candidates. For 24 it gives licon.5a, because they leave less than 0.04 um of diffusion around a contact of the shared p drain. That happens with a 0.70 um device beside one of 0.85 um or wider, and with a 0.75 um device beside one of 0.96 um. The other 3 have both p devices at 0.70 um, which brings li1 within 0.165 um of the VPWR rail, under the 0.17 um of li.3.

The remaining 15 candidates, all with equal p widths, run at the bench's point and at the 12 points of the range, one device per finger. For this cell that netlist is the schematic itself. A candidate's figure is its worst skew over those 13 points. Every candidate reads its worst at 3 fF and 150 ps on the B arc. The table gives every candidate with the 0.42 um stack, among them the previous sizes (candidate 3), and the best one at each wider n width. Widths are in um, and the A and B columns give each arc's skew at the bench's point.

| # | n, both inputs | p, both inputs | gate width | A skew (%) | B skew (%) | worst over the range (%) |
|---|---|---|---|---|---|---|
| 4 | 0.42 | 0.96 | 2.76 | 3.94 | 0.03 | 24.68 |
| 3 (previous) | 0.42 | 0.90 | 2.64 | 0.63 | 4.70 | 27.53 |
| 2 | 0.42 | 0.85 | 2.54 | 4.76 | 8.97 | 30.08 |
| 1 | 0.42 | 0.80 | 2.44 | 9.24 | 13.58 | 32.80 |
| 0 | 0.42 | 0.75 | 2.34 | 14.11 | 18.59 | 35.73 |
| 9 | 0.45 | 0.96 | 2.82 | 1.64 | 5.84 | 28.90 |
| 14 | 0.50 | 0.96 | 2.92 | 9.42 | 14.06 | 34.59 |

The figure over the range falls as the p devices widen, and at every n width the widest, 0.96 um, reads lowest. At the bench's point A is balanced best at 0.90 um (0.63 %) and B at 0.96 um (0.03 %), and with equal widths only one of the two can be. A wider stack speeds the fall, and at the same p widths it reads worse over the range.

### Pick

The study ranks the candidates whose figure is within its aim of 5 %, then those within 10 %, and checks up to three of them. No candidate of the grid holds 10 % over the range, so none is ranked, and the study checks one fallback instead. From the candidates within 5 % at the bench's point, here candidates 3 and 4, it takes those within 0.5 points of the lowest figure. Candidate 3 reads 27.53 %, so only candidate 4 (24.68 %) remains, and it is the fallback. It is the only checked candidate, so it is the pick as the checked candidate of the lowest figure, and the study reports the range as not met.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to Y | 80.4 | 83.6 | 3.94 |
| B to Y | 85.4 | 85.4 | 0.03 |

The check runs the pick over the range again, one device per finger, first plain and then with extra capacitance to VGND on Y and on the stack node n1. The extra capacitance stands in for the wiring and diffusion that the schematic lacks. The study does not extract the other candidates. It draws and extracts the pick and runs that netlist over the range, where it reads 4.72 % at the bench's point and 20.98 % at 3 fF and 150 ps (B), with 4 of 12 points over 10 %. signoff's figures on the drawn cell are given under Skew after extraction.

| extra on Y (fF) | extra on n1 (fF) | bench's point (%) | worst over the range (%) | at | points over 10 % |
|---|---|---|---|---|---|
| 0 | 0 | 3.94 | 24.68 | 3 fF, 150 ps (B) | 4 of 12 |
| 1 | 0.5 | 4.21 | 18.89 | 3 fF, 150 ps (B) | 4 of 12 |
| 2 | 1 | 4.42 | 14.12 | 3 fF, 150 ps (B) | 2 of 12 |

Extra load on Y lowers the worst point, because the late start of the rise (see below) is then a smaller share of a longer delay.

### Chosen size

The pick is in `cells/nand2_1.cdl` (XMP1 on A, XMP2 on B) and in `wamul/cells/sizes.py`, which the layout source reads. The previous sizes are those of commit 50c0b79. Sizes are given as fingers x finger width in um.

| input | n-channel, previous | n-channel, chosen | p-channel, previous | p-channel, chosen |
|---|---|---|---|---|
| A | 1 x 0.42 | 1 x 0.42 | 1 x 0.90 | 1 x 0.96 |
| B | 1 x 0.42 | 1 x 0.42 | 1 x 0.90 | 1 x 0.96 |

Every device is still one finger on the same two poly columns, so the cell stays 3 sites wide and the range cost no area. The total gate width moves from 2.64 um to 2.76 um. The wider p devices pay for the worst point of the range, 3 fF and 150 ps on the B arc, which drops from 27.53 % to 24.68 % on the schematic and from 23.87 % to 20.98 % after extraction. The price is A's balance at the bench's point, where its skew grows from 0.63 % to 3.94 % on the schematic and from 0.01 % to 4.72 % after extraction. A narrower A device would balance A better there, but it needs a step in the shared p drain, which does not fit in the 3 sites (see Candidates).

### Where the range is not met

nand2_1 is a single stage, so each edge of an arc is one network switching Y. Two of the four failing points are at the slowest input slew, 150 ps, and at the two smallest loads. At both of them the rise is the slow edge on both arcs. On the schematic B rises in 106.4 ps and falls in 83.0 ps at 3 fF (24.68 %), and rises in 131.9 ps and falls in 113.3 ps at 6 fF (15.16 %). After extraction it rises in 115.1 ps and falls in 93.3 ps at 3 fF.

A rising output starts with a falling input, and the hvt p device conducts only once that input has come down past its threshold. A slow ramp gets there late, and at a small load the output edge itself is short, so the late start is a large share of the delay. The n devices have the standard threshold and start the fall earlier in a rising ramp.

The other two failing points are at the fastest slew, where the skew has the other sign. With a 20 ps input both arcs rise faster than they fall at every load, and the gap grows with the load. A is the worse arc there and passes 10 % at 10 fF and 15 fF, with 10.38 % and 10.88 % on the schematic and 10.53 % and 10.96 % after extraction. At 15 fF on the schematic A rises in 136.4 ps and falls in 152.1 ps. A wider p device speeds the rise at every slew, so widening it for the 150 ps points also widens the gap at 20 ps. Within the grid no candidate reads below 24.68 % at 3 fF and 150 ps.

The row skew_range_nand2_1 is therefore not met, and it stands in signoff's pending list with this reason. The row skew_nand2_1 at 50 ps and 6 fF is met, at 4.72 % after extraction.

## Layout

The layout source is `wamul/cells/nand2_1.py`. The cell is 3 sites (1.38 um by 2.72 um, 3.75 um²) wide, the same as sky130_fd_sc_hd__nand2_1. A sits in the left column and B in the right one, each landed on li1 in the middle band with its pin on the track at y = 1.19 um. The Y pin is on the n-side drain at y = 0.51 um, and the drains join through the li1 neck between the two input landings.

Both p devices hang from the top edge of the p diffusion, 0.96 um deep under A and under B. The shared p drain between them is drawn at that same depth over its whole length and does not step. The chosen widths keep both columns and every region, so the outline and the pins of A and B are those of the previous sizes.

## Skew after extraction

signoff runs `benches/skew.sp` at tt on the netlist that `signoff extract` writes from the drawn cell. The bench takes each input edge twice, once from the settled state (the DC operating point) and once 1.3 ns after the opposite edge, and keeps the slower of the two. The figures below come from `signoff sim signoff/wamul.toml skew --corner tt` on commit 31cf7a4, read from the bench's log of each point, which it writes under `build/signoff/wamul.sim.skew/spec/skew/` (`tt` for the bench's point and `tt_cload_LOAD_ramp_RAMP` for the range). At the bench's point, 50 ps and 6 fF, both arcs are within the specification's 10 %.

| arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|
| A to Y | 87.2 | 91.4 | 4.72 |
| B to Y | 92.9 | 94.1 | 1.30 |

Over the range the worst arc at each point reads as follows.

| load, slew | worst arc | tplh (ps) | tphl (ps) | skew (%) |
|---|---|---|---|---|
| 3 fF, 20 ps | A to Y | 50.4 | 55.1 | 8.95 |
| 6 fF, 20 ps | A to Y | 73.9 | 81.6 | 9.88 |
| 10 fF, 20 ps | A to Y | 104.8 | 116.4 | 10.53 |
| 15 fF, 20 ps | A to Y | 143.2 | 159.8 | 10.96 |
| 3 fF, 50 ps | B to Y | 69.5 | 67.5 | 2.81 |
| 6 fF, 50 ps | A to Y | 87.2 | 91.4 | 4.72 |
| 10 fF, 50 ps | A to Y | 118.3 | 126.5 | 6.71 |
| 15 fF, 50 ps | A to Y | 156.8 | 170.0 | 8.06 |
| 3 fF, 150 ps | B to Y | 115.1 | 93.3 | 20.98 |
| 6 fF, 150 ps | B to Y | 139.2 | 122.4 | 12.88 |
| 10 fF, 150 ps | B to Y | 170.1 | 157.9 | 7.49 |
| 15 fF, 150 ps | B to Y | 208.7 | 201.7 | 3.41 |

The worst is 20.98 % at 3 fF and 150 ps (B to Y), and 4 of the 12 points are over the specification's 10 %. The table gives only the worst arc. At 3 fF and 150 ps A to Y is over as well, at 11.49 %. The other two failing points are 10 fF and 15 fF at 20 ps, where A to Y rises faster than it falls. Of the points that pass, 6 fF at 20 ps comes nearest to the limit. The extracted figure at the worst point lies between the study's plain check (24.68 %) and its check with 1 fF on Y (18.89 %).

On nand2_1 an edge that follows a falling input is as fast from the settled state as after the short hold, within 0.001 ps at every point, so the bench before commit a8a18a8 gives these same figures. On that bench, signoff's run on commit 50c0b79 read the previous sizes at 23.87 % at 3 fF and 150 ps, with 3 of 12 points over 10 %.

## Characterised figures

The tables below are generated. wamul datasheet printed them in the run

```
.venv/bin/python -m wamul.char.datasheet nand2_1 --build build --extract --previous build/previous --workers 2
```

from the Liberty that `make char WORKERS=7` (wamul char on every built cell, with `--corners tt,ss --out build --workers 7`) had written into `build/liberty/` on commit 31cf7a4, beside the Liberty of the previous sizes (commit 50c0b79) in `build/previous/liberty/`. The `--extract` option has signoff write the kit cell's netlist first (`signoff extract signoff/wamul.toml sky130_fd_sc_hd__nand2_1`). The kit cell runs on the same testbench as nand2_1, so you can compare the cells row by row. To refresh the tables, run both commands again and replace the generated part, from its heading to the end of the page, with the new output.

The previous sizes are characterised by the same wamul char as the new sizes, so both sets of rows book energy by the same rule. To rebuild their Liberty, make a git worktree of commit 50c0b79 and copy this checkout's `wamul/char/*.py` and `wamul/cells/kit.py` into it. From the worktree, run this checkout's `.venv/bin/python -m wamul.cli cell nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --out build`, which draws the cells with the worktree's own layout sources, and then `.venv/bin/python -m wamul.cli char nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 --corners tt,ss --out FOLDER --workers 4`, which characterises the netlists that `signoff extract` writes from those layouts. Copy `FOLDER/liberty/tt/` and `FOLDER/liberty/ss/` into `build/previous/liberty/`.

At tt the Liberty gives the delays of signoff's skew bench after extraction at 50 ps and 6 fF to 0.1 ps. A reads 87.2 ps rising and 91.4 ps falling, and B 92.9 ps rising and 94.1 ps falling, the same as the bench. Against the previous sizes, A's rise speeds up from 90.8 ps to 87.2 ps and B's from 96.9 ps to 92.9 ps with the wider p devices, while the falls slow by 0.6 ps. At ss (1.60 V, 100 C) every arc falls slower than it rises, and the skew is 29.95 % on A and 28.52 % on B, against 24.58 % and 22.98 % with the previous sizes. The specification sets the skew target at tt only, so you should expect this spread in a slow-corner timing run.

The input capacitance follows the p widths. A presents 2.09 fF at tt (2.04 fF before) and B 2.04 fF (1.98 fF before). Energy and leakage stay about as they were, with 6.51 fJ and 8.17 fJ per arc and 1.38 pW of leakage at tt. The kit cell falls faster than it rises on both arcs and shows 28.83 % and 34.19 % skew at tt. Its devices are wider (0.65 um n-channel and 1.00 um p-channel), so its inputs present 2.48 fF and 2.43 fF and it takes 7.72 fJ and 10.39 fJ per arc. It leaks 1.45 pW at tt, and 4.99 pW at ss against 2.32 pW for nand2_1.

### nand2_1, nand2_1 previous and sky130_fd_sc_hd__nand2_1

Generated by wamul datasheet (`python -m wamul.char.datasheet nand2_1 --build build --extract --previous build/previous --workers 2`) from build/liberty/tt/nand2_1.lib, build/liberty/ss/nand2_1.lib, build/previous/liberty/tt/nand2_1.lib, build/previous/liberty/ss/nand2_1.lib and the kit's extracted netlist build/extracted/sky130_fd_sc_hd__nand2_1.spice. Run the command again rather than edit these tables. The kit cell's figures come from the testbench of wamul char, one run per side state at 50 ps and 6 fF, and never from the kit's Liberty.

| cell | width (sites) | width (um) | area (um²) |
|---|---|---|---|
| nand2_1 | 3 | 1.38 | 3.75 |
| nand2_1 previous | 3 | 1.38 | 3.75 |
| sky130_fd_sc_hd__nand2_1 | 3 | 1.38 | 3.75 |

Delays are taken at 50 ps input slew (20 % to 80 %) and 6 fF load. Each edge is taken at its slowest side state. The energy is the share of the input edge's supply energy that the Liberty books to the output, for the rising and the falling output edge together. Each edge's energy comes from its slowest side state and is divided among the outputs that the input edge switches there, and where a pin reaches an output in both senses, both carry the mean of the two weighted by their numbers of side states.

| arc | corner | cell | rise (ps) | fall (ps) | skew (%) | energy (fJ) |
|---|---|---|---|---|---|---|
| A to Y | tt | nand2_1 | 87.2 | 91.4 | 4.71 | 6.51 |
| A to Y | tt | nand2_1 previous | 90.8 | 90.8 | 0.01 | 6.35 |
| A to Y | tt | sky130_fd_sc_hd__nand2_1 | 88.2 | 65.9 | 28.83 | 7.72 |
| A to Y | ss | nand2_1 | 114.7 | 155.1 | 29.95 | 5.49 |
| A to Y | ss | nand2_1 previous | 120.2 | 153.9 | 24.58 | 5.34 |
| A to Y | ss | sky130_fd_sc_hd__nand2_1 | 116.8 | 100.5 | 15.08 | 6.57 |
| B to Y | tt | nand2_1 | 92.9 | 94.1 | 1.34 | 8.17 |
| B to Y | tt | nand2_1 previous | 96.9 | 93.5 | 3.54 | 8.00 |
| B to Y | tt | sky130_fd_sc_hd__nand2_1 | 97.0 | 68.7 | 34.19 | 10.39 |
| B to Y | ss | nand2_1 | 122.1 | 162.7 | 28.52 | 6.74 |
| B to Y | ss | nand2_1 previous | 128.2 | 161.5 | 22.98 | 6.60 |
| B to Y | ss | sky130_fd_sc_hd__nand2_1 | 128.6 | 106.9 | 18.42 | 8.64 |

Input capacitance is the larger of the rising and the falling input's charge divided by VDD, taken over the simulated side states.

| pin | corner | nand2_1 (fF) | nand2_1 previous (fF) | sky130_fd_sc_hd__nand2_1 (fF) |
|---|---|---|---|---|
| A | tt | 2.09 | 2.04 | 2.48 |
| A | ss | 2.05 | 1.99 | 2.43 |
| B | tt | 2.04 | 1.98 | 2.43 |
| B | ss | 1.99 | 1.94 | 2.38 |

Leakage is the mean over every input state.

| corner | nand2_1 (pW) | nand2_1 previous (pW) | sky130_fd_sc_hd__nand2_1 (pW) |
|---|---|---|---|
| tt | 1.38 | 1.37 | 1.45 |
| ss | 2.32 | 2.33 | 4.99 |
