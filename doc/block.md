# The array block

The block is the 8x8 ripple-carry array multiplier of the Comparative Study of Approximate Multipliers (Section 4.1), built only from wamul cells. Row 0 holds the partial products of b[0], and each of the seven rows after it is an 8-bit ripple-carry adder. The adder in row i and column k has the weight i + k and takes the partial product a[k]&b[i] on A, the sum from the row above on B and the carry of its own row on CIN. The adders of column 0 and the adder of row 1, column 7 have only two inputs and are half adders. EE is exact throughout, and EM1 and EM4 put ama1_1 or ama4_1 in each of the 21 full adders whose weight is 7 or less (Table 3 of the study).

`wamul block VARIANT` writes the structural Verilog of a variant (ee, em1, em4) or of the library block (lib) under `build/block/VARIANT/`. The generator walks the adders in the order of the Python model, so the netlist and `wamul metrics` describe the same array.

## Mapping onto the library

Every signal between cells is in true polarity. The approximate adders must see their inputs in true polarity, because AMA1 and AMA4 are not self-dual (DR14). The exact adders could run in inverted rows, but each such row takes its carry from an approximate adder and ends on a product bit, so it would need an inverter at both ends and would save nothing, because the partial products are already true.

| function | cells | connection |
|---|---|---|
| operand inverter | nand2_1 | both inputs on the operand bit, Y = !a[k] or !b[i] |
| partial product a[k]&b[i] | aoi21_1 | A1 and A2 on !a[k], B1 on !b[i], so Y = !(!a[k] \| !b[i]) |
| half adder | three aoi21_1 | t = !(x\|y) with A1 and A2 on x, SUM = !(xy\|t), COUT = !(SUM\|t) = xy |
| exact full adder | mfa_1 | A, B, CIN as above |
| approximate full adder | ama1_1 (EM1) or ama4_1 (EM4) | A, B, CIN as above |

Each a bit has two inverters, one for the partial products of rows 0 to 3 and one for rows 4 to 7. A single inverter would drive both gate inputs of eight aoi21_1 (about 80 fF with the wire), which is past the 0.1 pF of the library's tables, and the router's repair step can't buffer it because every library instance is dont_touch. Each b bit drives the B1 input of eight aoi21_1 (about 44 fF) and has one inverter. The product bits leave the array from the half adders of column 0 (bits 1 to 7), the partial product a[0]&b[0] (bit 0) and row 7 (bits 8 to 15).

## Cell counts

`wamul block ee`, `wamul block em1`, `wamul block em4` and `wamul block lib` print these counts, and a test holds this table to the generator.

| variant | nand2_1 | aoi21_1 | mfa_1 | ama1_1 | ama4_1 | total |
|---|---|---|---|---|---|---|
| EE | 24 | 88 | 48 | 0 | 0 | 160 |
| EM1 | 24 | 88 | 27 | 21 | 0 | 160 |
| EM4 | 24 | 88 | 27 | 0 | 21 | 160 |
| library block | 48 | 176 | 54 | 21 | 21 | 320 |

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

`make prove` printed these figures in the CI run of commit 3b2deae on 8 cores. The proof simulated all 65536 operand pairs of each array, and every product equalled the Python model's, so the metrics are those of `wamul metrics VARIANT --exhaustive`.

| figure | EM1 | EM4 |
|---|---|---|
| ER, MED, NMED, MRED | 0.961, 247.4, 3.80e-3, 8.77e-2 | 0.961, 101.4, 1.56e-3, 3.37e-2 |
| worst path at tt | 8.604 ns, b[1] to p_em1[14], 34 stages | 8.110 ns, b[1] to p_em4[14], 36 stages |
| worst path at ss | 14.285 ns, b[1] to p_em1[14], 26 stages | 13.275 ns, b[1] to p_em4[14], 35 stages |

Every cell of these paths is timed from the library's own Liberty of the corner. The ss run reads the same SPEF as the tt run, which was extracted at typical RC.

| figure | library block |
|---|---|
| die | 140 by 140 um (19600 um²) |
| core | 13988.4 um² |
| library cells | 320, 4569.4 um², 32.7 % of the core |
| kit cells | 180 taps and 1382 fills |
