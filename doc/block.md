# The array block

The block is the 8x8 ripple-carry array multiplier of the Comparative Study of Approximate Multipliers (Section 4.1), built only from wamul cells. Row 0 holds the partial products of b[0], and each of the seven rows after it is an 8-bit ripple-carry adder. The adder in row i and column k has the weight i + k and takes the partial product a[k]&b[i] on A, the sum from the row above on B and the carry of its own row on CIN. The adders of column 0 and the adder of row 1, column 7 have only two inputs and are half adders. EE is exact throughout, and EM1 and EM4 put ama1_1 or ama4_1 in each of the 21 full adders whose weight is 7 or less (Table 3 of the study).

`wamul block VARIANT` writes the structural Verilog of a variant (ee, em1, em4) or of the library block (lib) under `build/block/VARIANT/`. The generator walks the adders in the order of the Python model, so the netlist and `wamul metrics` describe the same array.

## Mapping onto the library

Every signal between cells is in true polarity. The approximate adders must see their inputs in true polarity, because AMA1 and AMA4 are not self-dual (DR14). The exact adders could run in inverted rows, but each such row takes its carry from an approximate adder and ends on a product bit, so it would need an inverter at both ends and would save nothing, because the partial products are already true.

| function | cells | connection |
|---|---|---|
| operand inverter of a[k] | nand2_2 | both inputs on the operand bit, Y = !a[k] |
| operand inverter of b[i] | nand2_1 | both inputs on the operand bit, Y = !b[i] |
| partial product a[k]&b[i] | nor2_1 | A on !a[k], B on !b[i], so Y = !(!a[k] \| !b[i]) |
| half adder, rows 2 to 7 of column 0 | nor2_1, aoi21_1, nor2_1 | t = !(x\|y), SUM = !(xy\|t) = x^y, COUT = !(SUM\|t) = xy |
| half adder, row 1, column 0 | 2 nand2_1, aoi22_1, nor2_1 | !x = !(a[0]&b[1]) and !y = !(a[1]&b[0]) from the ports, SUM = !(xy \| !x!y), COUT = !(!x\|!y) |
| half adder, row 1, column 7 | 4 nand2_1, oai21_1 | !x = !(a[7]&b[1]) from the ports, m = !(!x&y), SUM = !((!x\|y)&m) = x^y, COUT = !(!(xy)) |
| exact full adder | mfa_1 | A, B, CIN as above |
| approximate full adder | ama1_1 (EM1) or ama4_1 (EM4) | A, B, CIN as above |

In a half adder x is the partial product of its own row and column, and y is the sum from the row above or the carry beside it.

Each a bit has one inverter for all eight rows. It drives the A input of eight nor2_1 (about 45 fF of pins) on a net that runs across every row of the array, so it takes the double-drive nand2_2, whose tables reach 0.2 pF. Each b bit drives the B input of the eight nor2_1 of one row and has a nand2_1. The router's repair step can't buffer an operand net, because every library instance is dont_touch.

The two half adders of row 1 take x in both polarities. Their partial product comes straight from the operand ports, so its inverse costs one nand2_1 and no stage on the way from the ports. The half adder of row 1, column 0 adds two partial products, both at hand in both polarities, and forms the XOR from both polarities in one aoi22_1, so p[1] is one stage past the partial products and the carry into row 1 is two stages from the ports. The half adder of row 1, column 7 adds the carry of row 1, which exists only in true polarity, and forms the XNOR of !x and y with oai21_1 and a nand2_1 instead. Its COUT inverts !(xy) with a nand2_1 whose inputs are tied, so that the true partial product of that position drives a used net. The other six half adders keep three gates in series.

The product bits leave the array from the half adders of column 0 (bits 1 to 7), the partial product a[0]&b[0] (bit 0) and row 7 (bits 8 to 15).

### The kit-only array

The study sets each library array beside the same array built only from sky130_fd_sc_hd cells. `wamul.block.netlist.write_netlist(VARIANT, FOLDER, "kit")` writes it as module kit_array_VARIANT with the ports a[7:0], b[7:0] and p[15:0]. The generator walks the same adders in the same order as for the library array and gives each adder its library name, so fa3_2 is the same adder in both netlists.

| function | kit cells | connection |
|---|---|---|
| partial product a[k]&b[i] | and2_1 | A on a[k], B on b[i], straight from the ports |
| half adder | ha_1 | A on the partial product, B on the other input |
| exact full adder | fa_1 | A, B, CIN as in the library array |
| approximate full adder | the Yosys mapping below | gates named after the adder (fa3_2_g0, fa3_2_g1 and so on) |

Yosys maps each approximate adder from its truth table, which is Table 1 in Section 3 of the Comparative Study of Approximate Multipliers as transcribed for `wamul metrics`. The table is written as a case statement and synthesised with `synth -flatten` and `abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT`, and each gate type lands on one cell of a fixed set. Any other gate type stops the mapping, and every mapping is evaluated over the 8 rows of the table with the kit functions before it is used.

| Yosys gate | kit cell | pins | function |
|---|---|---|---|
| $_NOT_ | inv_1 | A | Y = !A |
| $_AND_ | and2_1 | A, B | X = A&B |
| $_NAND_ | nand2_1 | A, B | Y = !(A&B) |
| $_OR_ | or2_1 | A, B | X = A\|B |
| $_NOR_ | nor2_1 | A, B | Y = !(A\|B) |
| $_XOR_ | xor2_1 | A, B | X = A^B |
| $_XNOR_ | xnor2_1 | A, B | Y = !(A^B) |
| $_ANDNOT_ (A&!B) | and2b_1 | A_N on the gate's B, B on its A | X = !A_N&B |
| $_ORNOT_ (A\|!B) | or2b_1 | A on A, B_N on B | X = A\|!B_N |

The set also holds ha_1, fa_1 and a21oi_1, which the array places itself. The mappings come out as follows.

| adder | COUT | SUM | kit cells per adder |
|---|---|---|---|
| AMA1 | B \| (A & CIN), or2_1 and and2_1 | CIN & !(A ^ B), xnor2_1 and and2_1 | 2 and2_1, 1 or2_1, 1 xnor2_1 |
| AMA4 | A, a plain connection | CIN & (B \| !A), or2b_1 and and2_1 | 1 and2_1, 1 or2b_1 |

Because AMA4's COUT is its A input, the next adder of the row takes the partial product on CIN directly, with no cell and no assign between them.

### Study blocks

Both arrays of a variant go through one set of flow settings, `flow/study.mk`, with the library block's SDC (`flow/constraint.sdc`, which names no port). The die is 100 by 100 um with the core 10 um inside it, and the placement density is 0.55. One die is used for both arrays rather than a CORE_UTILIZATION, so that both blocks have their ports in the same places and their port wires alike. A utilisation target would shrink the kit block, which holds about 1300 to 1600 um² of cells against the library array's 2300 um², and shorten its port wires. The core is 80 um wide, well past the 30 um that the power grid needs.

Before floorplan, `flow/keep_cells.tcl` marks every instance of a study block dont_touch and stops if any instance is of a cell that the caller did not list. The repair steps therefore can't size fa_1 up to fa_2 or fa_4 (DR22), and both blocks keep the generated array. You can write, route and check one block with this command.

```
.venv/bin/python -m wamul.block.flow em4 kit --out build/study --cores 2
```

It leaves `6_final.v`, `.spef`, `.sdc`, `.def`, `.odb` and `.gds` in `build/study/em4/kit/` and then compares the instance-to-cell map of `6_final.v` with the generated netlist. Every generated instance must be there as its own cell, and the flow may add only kit taps, fills, decaps and port buffers (the first three are left out of `6_final.v`). `check_characterised` in `wamul/block/flow.py` stops the study when a routed block holds a cell whose Liberty wamul did not write, with kit taps, fills, decaps and port buffers excepted.

## Cell counts

`wamul block VARIANT --netlist` (ee, em1, em4) and `wamul block lib` print these counts, and a test holds this table to the generator.

| variant | nand2_1 | nand2_2 | nor2_1 | aoi21_1 | oai21_1 | aoi22_1 | mfa_1 | ama1_1 | ama4_1 | total |
|---|---|---|---|---|---|---|---|---|---|---|
| EE | 14 | 8 | 77 | 6 | 1 | 1 | 48 | 0 | 0 | 155 |
| EM1 | 14 | 8 | 77 | 6 | 1 | 1 | 27 | 21 | 0 | 155 |
| EM4 | 14 | 8 | 77 | 6 | 1 | 1 | 27 | 0 | 21 | 155 |
| library block | 28 | 16 | 154 | 12 | 2 | 2 | 54 | 21 | 21 | 310 |

The kit arrays hold these cells (all sky130_fd_sc_hd), and a test holds this table to the generator as well.

| kit array | and2_1 | ha_1 | fa_1 | or2_1 | xnor2_1 | or2b_1 | total |
|---|---|---|---|---|---|---|---|
| kit EE | 64 | 8 | 48 | 0 | 0 | 0 | 120 |
| kit EM1 | 106 | 8 | 27 | 21 | 21 | 0 | 183 |
| kit EM4 | 85 | 8 | 27 | 0 | 0 | 21 | 141 |

## The library block

The library block, `wamul_lib_block`, holds the EM1 and EM4 arrays side by side. Both arrays read the operand ports a[7:0] and b[7:0] and drive their own product ports.

| port | direction | width | function |
|---|---|---|---|
| a | input | 8 | first operand |
| b | input | 8 | second operand |
| p_em1 | output | 16 | product of the EM1 array |
| p_em4 | output | 16 | product of the EM4 array |

`make block` places and routes it with OpenROAD-flow-scripts on the sky130hd platform (`flow/config.mk`). Synthesis only copies the generated netlist (SYNTH_NETLIST_FILES). The flow reads the committed `lef/wamul.lef` and `liberty/wamul_tt.lib`, which signoff's rebuilt check holds equal to fresh ones, and the GDS that `make cells` draws. The die is 140 by 140 um with the core 10 um inside it, because the power grid needs room and the aoi21_1 cell is 11 sites wide.

Before floorplan, `flow/keep_cells.tcl` connects the supply pins of every instance and then marks every library instance dont_touch, so that no repair step sizes, swaps or removes a library cell. The supplies must be connected first, because the flow's own global connection skips dont_touch instances and would leave every library cell unpowered. Because every library instance is dont_touch, the resizer can't place buffers at the ports either, so the only kit cells in the routed block are taps and fills. A test compares the instance-to-cell map of the routed netlist with the generated one.

The adders reach their inputs on met1 inside the cell, so the LEF pins of those inputs are that met1 and not the li1 under it. With the li1 as the pin, the router found no access point on any adder input, and where it dropped a contact on the li1 it merged with the cell's own mcon into a non-rectangular one (ct.1).

## Results

`make prove` printed these figures in a run on the sources of commit 31cf7a4 on 8 cores, after `make block` had routed the block on 4. The proof simulated all 65536 operand pairs of each array, and every product equalled the Python model's, so the metrics are those of `wamul metrics VARIANT --exhaustive`.

| figure | EM1 | EM4 |
|---|---|---|
| ER, MED, NMED, MRED | 0.961, 247.4, 3.80e-3, 8.77e-2 | 0.961, 101.4, 1.56e-3, 3.37e-2 |
| worst path at tt | 7.813 ns, b[0] to p_em1[14], 23 stages | 6.938 ns, b[0] to p_em4[14], 33 stages |
| worst path at ss | 13.021 ns, b[0] to p_em1[14], 23 stages | 11.492 ns, b[0] to p_em4[14], 33 stages |

Every cell of these paths is timed from the library's own Liberty of the corner. The ss run reads the same SPEF as the tt run, which was extracted at typical RC. With the earlier mapping (partial products of aoi21_1 with tied inputs, half adders of three aoi21_1), the CI run of commit 3b2deae read 8.604 ns (EM1) and 8.110 ns (EM4) at tt and 14.285 ns and 13.275 ns at ss.

| figure | library block |
|---|---|
| die | 140 by 140 um (19600 um²) |
| core | 13988.4 um² |
| library cells | 310, 3723.6 um², 26.6 % of the core |
| kit cells | 180 taps and 1441 fills |

## The study run

`wamul block em4` sets the library's EM4 array beside the kit-only EM4 array and writes `doc/study_em4.md` (`wamul block em1` does the same for EM1). The report is generated, and it names the command and the commit that made it. A run takes these steps.

1. It characterises the kit cells that the kit array holds with `wamul char` at tt and ss into `build/study/liberty/`, from their `signoff extract` netlists.
2. It routes both arrays with `flow/study.mk` into `build/study/VARIANT/wamul/` and `build/study/VARIANT/kit/`, and checks each routed netlist against the generated one and against the characterised set.
3. It simulates both routed netlists over all 65536 operand pairs with the kit's functional models and compares every product with the Python model.
4. It times both blocks at tt and ss with OpenSTA. Library cells are read from `liberty/wamul_CORNER.lib`, kit cells from `build/study/liberty/kit_CORNER.lib`, and the kit's own Liberty only through a copy that holds its buffers, decaps and diodes. The kit block is also timed from the kit's own Liberty alone, as context.
5. It writes SDF from OpenSTA at tt, simulates both blocks in Icarus Verilog over `random.Random(21).shuffle` of the 65536 pairs, one pair every 10 ns, and has OpenSTA read the VCD of every port and cell output pin and report power. The energy per operation is that power times 10 ns. The latest simulated rise and fall of p[0] must lie within 10 % early and 2 % late of OpenSTA's arrivals of the same edge, or the run stops.
6. It runs row 4 of the library's array over the first 12 operations of the same order in ngspice on the extracted cells, with each net's SPEF capacitance, and sets OpenSTA's energy of the same cells beside it. The report says whether the two agree within 15 %, and `tests/test_row_energy.py` holds the EM4 row of the library block to that limit in CI.

The chain skew heads the report. For each product bit it gives the latest rising and the latest falling arrival from any operand input and their difference as a share of their mean. Note that the share is largest on the short paths of the low product bits, where a few tens of picoseconds weigh most.

Icarus Verilog applies the SDF delays as inertial delays, so a glitch shorter than a cell's path delay is dropped and its energy is not counted. Where a cell has two IOPATH entries for one pin pair (the two senses of a SUM), Icarus keeps the last, and the run prints how often that is not the larger.
