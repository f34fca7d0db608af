Design review
=============

Before any design work, the plan of the library was held against its requirements with concrete cases. Each finding below gives the case that failed, its severity, what the plan now does about it, and the test or run of this repository that covers it. Where the part that a finding concerns is not built yet, the entry names that part, and the pending list (``signoff/pending``) holds a row for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A .mag written with the plain nfet and pfethvt types loses areaid.standardc when Magic writes GDS from it, so licon.11 flags the 0.05 um contact spacing of standard cells, and Magic's regrown implants differ from the drawn ones.
     - serious
     - The .mag writer emits scnfet and scpfethvt and sets FIXED_BBOX. signoff judges the core's own GDS.
     - ``tests/test_magic.py`` has Magic write GDS from every cell's .mag and compares it with the core's GDS: equal on the layers Magic keeps, inside the core's shapes on the layers it regrows, and areaid.standardc present.
   * - DR2
     - Implants drawn as islands around each device break hvtp.2, nsdm.1 and psdm.1 beside the kit's tap cell and npc.2 beside the kit's nand2_1 and dfxtp_1.
     - serious
     - nsdm, psdm, hvtp and npc are full-width bands of the row template.
     - signoff drc and abutment on nand2_1 and aoi21_1.
   * - DR3
     - Without a pwell label the extracted cell has no VNB port, so LVS against a CDL with VNB fails. Without npc neither DRC deck notices a poly contact outside a nitride cut.
     - serious
     - The template labels VNB on pwell (64/59 with a 122/16 pin) and VPB on nwell, and draws npc around every poly contact.
     - signoff lvs; ``tests/test_npc.py`` holds every poly contact of every cell inside npc.
   * - DR4
     - A width change committed without re-characterising passes a rebuilt check that compares a view regenerated in place with itself.
     - serious
     - Every generator writes under ``build/``. ``make views`` copies into ``lef/``, ``liberty/`` and ``verilog/``, and [[rebuilt]] pairs each committed file with its build copy. CI never writes the committed views.
     - [[rebuilt]] for LEF, Liberty (merged and per cell, tt and ss) and Verilog. The fault entry rebuilt_width narrows the A p-channel device of nand2_1 from 0.90 to 0.80 um in the layout source and the CDL, rebuilds that cell's views with ``make char lib``, and is caught by rebuilt on the committed Liberty.
   * - DR5
     - An nfet of 0.36 um at L 0.15 um stops ngspice with "could not find a valid modelname", and Magic names a narrower device special_nfet_01v8, which has no model.
     - serious
     - Fingers are 0.42 um or more. The device generator and the CDL reader refuse a narrower one and name the rule model.w.
     - ``tests/test_rules.py`` asks for a 0.41 um finger and expects the rule's name.
   * - DR6
     - Single fingers do not reach a 10 % rise and fall match, and folded stacks without straps leave separate internal nodes that LVS does not merge.
     - serious
     - A sizing study on the schematic fixes widths and fingers per cell before layout, with independent finger counts on the n and p side. Folded stacks strap their internal nodes on met1 rather than li1, because an li1 strap would cross the ties of the regions in between to a rail (aoi21_1's n1 and p1).
     - ``wamul size`` and ``tests/test_sizing.py``; ``tests/test_devices.py`` extracts a folded stack with Magic and finds its internal nodes merged; the skew bench on the extracted netlists through the locked spec rows (nand2_1 3.58 %, aoi21_1 7.65 %).
   * - DR7
     - A plain loop over all batches characterises the library in 15 to 22 minutes on 2 cores, past its 20 minute budget.
     - serious
     - Side states are probed at the table corners and the skew point, and only the slowest states run over the whole grid. Each grid point runs in a transient of its own, with time points forced around the output edges that the probes predict, and a point whose crossings leave that window runs again in a shared transient. Decks load the corner's section of the model library as its include lines, because ngspice takes about 8 s to read the file through a .lib card and 0.3 s this way.
     - ``benches/char_benchmark.py``, which CI runs as its characterisation step, times nand2_1 and aoi21_1 at tt and ss and projects the release from its batch counts. ``tests/test_characterise.py`` holds the choice of the slowest states, the placement of the windows and the rerun of a point that leaves its window.
   * - DR8
     - The kit's own Liberty differs from a re-simulation of its extracted layout, so a comparison on it misjudges the library by 6 % to 10 %.
     - serious
     - The study characterises the kit cells of the baseline with the project's characteriser.
     - Not built yet: the block comparison (pending).
   * - DR9
     - Several single-bit flips of a transcribed truth table leave the count of wrong rows unchanged, and the model and the logic simulation read the same file.
     - serious
     - Two fault entries, one through ``make lib`` failing logic and one through the table test, which counts SUM and COUT errors apart.
     - Not built yet: the truth tables and both faults (pending).
   * - DR10
     - ``make corners-all`` writes ff Liberty that no signoff run reads.
     - serious
     - The configuration includes ``signoff/corners_$corners.toml``, "base" in CI and "all" for the ff corner.
     - The include is in place with "base". The ff corner is not built yet (pending).
   * - DR11
     - MRED divided by all 65536 pairs reads 8.71e-2 and 3.34e-2 instead of 8.77e-2 and 3.37e-2 over the 65025 pairs with a non-zero product.
     - minor
     - The figures divide by the non-zero products.
     - Not built yet: the metrics and their hand-computed case with a zero operand (pending).
   * - DR12
     - One [[fault]] with a list in ``fails`` is refused by ``signoff validate``.
     - minor
     - One entry per check.
     - ``signoff run`` in CI reads the configuration.

Review of the approximate adders and the block
----------------------------------------------

Of this review, the findings on the characteriser and the views are covered here. The others stand with the parts they concern.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR15
     - ``wamul char ama1_1 --corners tt,ss``, as the specification writes it, left ``liberty/`` unchanged, because the plan sent its output to ``build/`` only.
     - serious
     - Without ``--out`` the characteriser writes ``liberty/`` and extracts first. CI and the Makefile pass ``--out build``.
     - ``tests/test_char_cli.py`` runs the command without and with ``--out`` and lists the files written.
   * - DR19
     - Two commands wrote ``build/verilog/CELL.v``, one without and one with a specify block, so rebuilt depended on which ran last.
     - minor
     - ``make lib`` alone writes the Verilog models. ``wamul cell`` writes the layout and LEF only.
     - ``tests/test_cli.py`` finds no Verilog among the files that ``wamul cell`` writes, and [[rebuilt]] pairs ``verilog/*.v`` with ``build/verilog/*.v``.

Second review
-------------

These cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SR1
     - After ``make corners-all`` the ff library is committed. A later change to a cell is rebuilt and committed at tt and ss only. CI runs the base corners, whose rebuilt pairs leave ff out, so it passes while ``liberty/wamul_ff.lib`` still describes the old layout.
     - serious
     - Each cell group of every committed Liberty file will carry the hash of the extracted netlist it was characterised from, and a project test in CI will compare the hashes of every committed library, ff included, with the netlists just extracted.
     - Not built yet: no Liberty exists. The case stands in the pending list until the characteriser writes the hash and its test runs in CI.
