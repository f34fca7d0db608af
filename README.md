# wamul

wamul draws, checks and characterises the transistor-level cells of one block on SKY130A: the 8x8 ripple-carry array multiplier of the Comparative Study of Approximate Multipliers (Section 4.1), with exact mirror adders in the upper half of the product and approximate mirror adders (AMA1, AMA4) in the lower half. The cells sit on the unithd template of sky130_fd_sc_hd, so you can place them in rows beside the kit's own taps, fills and gates.

## Getting started

You need a machine with sky130A under `$PDK_ROOT`, Magic, Netgen, ngspice, KLayout and the sign-off tool `signoff` on the path. Two commands do all the set-up on a fresh machine.

```
make signoff    # installs the Python environment, draws every built cell, runs signoff
make test       # installs the Python environment, draws every built cell, runs the tests
```

`signoff` is the project's sign-off tool and is not part of this repository. It judges the layouts, the schematics, the views and the benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, so the library is not signed off yet.

## Commands

| command | what it does |
|---|---|
| `wamul cell CELL --out build` | draws CELL from `wamul/cells/CELL.py` and `cells/CELL.cdl`, writes `build/CELL.gds`, `build/CELL.mag`, `build/lef/CELL.lef` and `build/verilog/CELL.v` |
| `wamul check` | runs signoff's drawn checks (drc, abutment, lvs, pex, lef, original) and passes its verdict on unchanged |
| `wamul size CELL` | runs the schematic sizing study of CELL at tt |
| `make views` | copies the LEF and Verilog views from `build/` into `lef/` and `verilog/` for commit |

Every generator writes under `build/`. Run `make views` before you commit a change that moves a view, because signoff's rebuilt check compares each committed view with its fresh copy.

## Corners

CI builds the tt and ss corners (`signoff/corners_base.toml`) and compares their committed views with fresh ones. A library of a corner that CI does not build, such as ff, cannot be compared that way, so each cell group of every committed Liberty file must carry the hash of the extracted netlist it was characterised from, and a test in CI must compare those hashes with the netlists it has just extracted. Neither the Liberty files nor that test exist yet, and the pending list says so.

## Layout

| path | contents |
|---|---|
| `wamul/geometry/` | layer and rule tables, shapes, GDS and .mag writers |
| `wamul/cells/` | device generators and one layout source per cell |
| `wamul/views/` | LEF and Verilog writers |
| `wamul/char/` | sizing study |
| `cells/` | hand-written CDL, one file per cell |
| `lef/`, `verilog/` | committed views |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `benches/` | SPICE testbenches |
| `doc/` | datasheets and the design review |
| `tests/` | tests, with their own inputs in `tests/cases/` |
