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
     - [[rebuilt]] for LEF, Liberty (merged and per cell, tt and ss) and Verilog. The fault entry rebuilt_width narrows both p-channel devices of nand2_1 from 0.96 to 0.90 um in the layout source and the CDL, rebuilds that cell's views with ``make char lib``, and is caught by rebuilt on the committed Liberty.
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
     - ``wamul block em4`` and ``wamul block em1`` characterise the baseline's kit cells with ``wamul char`` on their ``signoff extract`` netlists into ``build/study/liberty/`` and time both blocks from that Liberty. The kit block's figures from the kit's own Liberty appear only in a section of the report headed as context. CI runs ``make study-em4``. ``tests/test_block_timing.py`` shows that OpenSTA links a cell that two Liberty files define to the first file but takes its tables from the last, so a study run reads the kit's own Liberty only through a copy that holds its buffers, decaps and diodes, and stops if a cell is defined twice or a logic cell comes from the kit's own Liberty.
   * - DR9
     - Several single-bit flips of a transcribed truth table leave the count of wrong rows unchanged, and the model and the logic simulation read the same file.
     - serious
     - Two fault entries, one through ``make lib`` failing logic and one through the table test, which counts SUM and COUT errors apart.
     - ``tests/test_tables.py`` pins every row of the exact, AMA1 and AMA4 tables, counts the wrong rows and the SUM and COUT errors apart, and holds AMA4's COUT equal to A. It enumerates the row flips that keep the count of wrong rows (8 of one bit and 2 of both bits) and runs each of the 10 as a case that the SUM and COUT counts catch. ``tests/test_adder_views.py`` evaluates the catalog's Liberty functions against the tables and simulates the Verilog models in Icarus over every row. signoff's faults check runs both fault entries in CI. ``truth_table_row_flip_logic`` flips COUT of AMA4 row 010, rebuilds with ``make lib views`` and is caught by logic on ama4_1, and ``truth_table_row_flip_count`` applies the same flip and is caught by the COUT count of the table test.
   * - DR10
     - ``make corners-all`` writes ff Liberty that no signoff run reads.
     - serious
     - The configuration includes ``signoff/corners_$corners.toml``, "base" in CI and "all" for the ff corner.
     - The include is in place with "base". The ff corner is not built yet (pending).
   * - DR11
     - MRED divided by all 65536 pairs reads 8.71e-2 and 3.34e-2 instead of 8.77e-2 and 3.37e-2 over the 65025 pairs with a non-zero product.
     - minor
     - The figures divide by the non-zero products.
     - ``tests/test_model.py`` has a hand-computed case with a zero operand, where MRED is 0.015 over the non-zero products and would be 0.01 over all pairs. Its exhaustive EM1 and EM4 runs give MRED 8.77e-2 and 3.37e-2, and 8.71e-2 and 3.34e-2 when divided by all pairs.
   * - DR12
     - One [[fault]] with a list in ``fails`` is refused by ``signoff validate``.
     - minor
     - One entry per check.
     - ``signoff run`` in CI reads the configuration.

Review of the approximate adders and the block
----------------------------------------------

This review worked cases through the approximate adders with their faults and through the routed block. Each row gives the test or run of this repository that covers the finding, or the part not built yet that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR13
     - The fault that flips an AMA4 row is built with ``make lib``, which writes only ``build/``. The logic check reads the committed ``verilog/ama4_1.v`` and ``liberty/``, which still hold the old row, so the flip is not caught.
     - serious
     - The fault's build is ``make lib views``, and ``make views`` copies ``liberty/`` as well as ``lef/`` and ``verilog/``. ``make lib`` writes the merged Liberty with each output's function taken from the table, so the flip reaches the Liberty without ngspice.
     - signoff's faults check runs ``truth_table_row_flip_logic`` in CI and reports it caught. ``tests/test_merge_functions.py`` holds the merged function to the table.
   * - DR14
     - AMA1 and AMA4 are not self-dual. With a mirror pull-up, AMA1's carry stage fights at 010 and 101 and AMA4's sum stage floats there.
     - serious
     - Every AMA stage is fully complementary, with the pull-up the series-parallel dual of the pull-down. Inverted-polarity rows are allowed for exact adders only.
     - ``tests/test_adder_schematics.py`` settles every CDL adder at switch level over all eight rows, finds no node driven both ways or floating, and matches the table. In ``tests/cases/``, ama1_1 with a mirror carry stage fights at exactly 010 and 101, and ama4_1 with a mirror sum stage leaves sumb floating at exactly 010 and 101. signoff's logic check passes ama1_1 and ama4_1 at tt and ss in CI. ``make prove`` in CI simulates the routed library block in Icarus Verilog over all 65536 operand pairs and compares every EM1 and EM4 product with the Python model, and ``tests/test_block_netlist.py`` evaluates the generated gates of EE, EM1 and EM4 over all pairs against the model.
   * - DR15
     - ``wamul char ama1_1 --corners tt,ss``, as the specification writes it, left ``liberty/`` unchanged, because the plan sent its output to ``build/`` only.
     - serious
     - Without ``--out`` the characteriser writes ``liberty/`` and extracts first. CI and the Makefile pass ``--out build``.
     - ``tests/test_char_cli.py`` runs the command without and with ``--out`` and lists the files written.
   * - DR16
     - The flow's repair steps resize and swap cells, and dead-logic removal deletes a cell whose output reaches no port, so the routed block can lose or change library cells while routed DRC and LVS still pass.
     - minor
     - dont_touch on every library instance, every cell drives a used net, and a test compares the routed netlist's instance-to-cell map with the generated one.
     - ``flow/keep_cells.tcl`` marks every library instance dont_touch before floorplan, after it has connected their supplies. ``tests/test_block_netlist.py`` compares the instance-to-cell map of the routed netlist with the generated one, and signoff's routed check finds every row cell used as now drawn.
   * - DR17
     - The plan counted about 90 characterisation batches for two corners, where it is 90 per corner.
     - minor
     - The text is corrected, and the benchmark prints the batches that it ran per cell.
     - ``benches/char_benchmark.py`` in CI prints each cell's batches and projects the release from them. ``tests/test_char_benchmark.py`` holds its arithmetic.
   * - DR18
     - Kit buffers placed at the block's ports are timed from the kit's own Liberty at ss, which DR8 found 10 % to 20 % slow.
     - minor
     - The block report names the Liberty behind each cell of a path.
     - ``wamul block em1`` and ``wamul block em4`` with ``--routed`` print the worst path of each array at tt and ss with the Liberty file that OpenSTA read for each of its cells. The routed library block holds no kit buffer at its ports, because the resizer can't buffer a port whose driver or load is dont_touch, so every cell of those paths is timed from the library's own Liberty. The study reports (``doc/study_em4.md``, ``doc/study_em1.md``) name the Liberty file of every cell of each worst path. Neither study block holds a port buffer, so no path through the kit's buffer Liberty has been run on a real block.
   * - DR19
     - Two commands wrote ``build/verilog/CELL.v``, one without and one with a specify block, so rebuilt depended on which ran last.
     - minor
     - ``make lib`` alone writes the Verilog models. ``wamul cell`` writes the layout and LEF only.
     - ``tests/test_cli.py`` finds no Verilog among the files that ``wamul cell`` writes, and [[rebuilt]] pairs ``verilog/*.v`` with ``build/verilog/*.v``.
   * - DR20
     - A two-output adder's Liberty carried the whole supply energy of an input edge under COUT and again under SUM, and OpenSTA adds internal power per output pin, so an edge that switches both outputs counted twice (mfa_1 tt, 50 ps, 6 fF: COUT from A rise 0.0326 pJ and SUM from A fall 0.0324 pJ for one edge of 0.033 pJ). The energy tables also jumped by up to 2.9 times where the slowest side state changed between neighbouring points.
     - serious
     - Each arc edge's energy table comes from the one side state that is slowest at 50 ps and 6 fF, divided among the outputs that the input edge switches in that state. OpenSTA averages the groups of one related pin and ignores their when conditions, so the two senses of a pin into SUM share one group weighted by their counts of side states. Energy spans now reach at least six output slews past the crossing, because the tail of a slow edge had been read as leakage (ama1_1 at ss read a negative energy). An input edge that switches no output was booked nowhere. Its energy is now booked as input-pin internal power, with a when condition naming the side states where it is silent.
     - ``tests/test_energy_booking.py`` drives mfa_1, ama4_1 and the kit's fa_1 (characterised by ``wamul char`` in the test) with a known VCD through OpenSTA ``report_power`` and holds the internal energy to ngspice's supply energy of the same edges within 10 % (mfa_1 -3.3 %, ama4_1 -3.7 %, fa_1 +2.1 %; the old booking read +107 %, +40 % and +119 %), and ``tests/test_silent_edges.py`` does the same for ama1_1 with six silent edges and two that switch COUT (+4.5 %, and -7.9 % without the input-pin groups). It also holds the split with unequal energies in both orders and a table without a jump where the state changes. ``tests/test_row_energy.py`` holds a routed adder row to ngspice within 15 %.
   * - DR21
     - The energy per operation of the exhaustive run depends on the order of the pairs (zero-delay toggles on the 176 inner nets per pair of 34.5 for EE and 18.9 for EM4 in counting order, 66.0 and 60.6 in a seeded shuffle), and the kit's functional models carry no delays while the library's do, so only the library block would glitch.
     - serious
     - Power runs over ``random.Random(21).shuffle`` of the 65536 pairs. Both blocks are simulated in Icarus Verilog with SDF that OpenSTA writes from the same characterised Liberty, both with Verilog models that wamul writes from that Liberty, and OpenSTA reads the VCD of every port and cell output pin. The report names the order, the seed and the delay model.
     - The study reports print them. ``tests/test_power.py`` holds the toggle counts of a worked sequence of four input changes through one mfa_1, refuses a missing or truncated VCD, SDF or power report, and fails an SDF path that finds no specify path. Settled toggles on the 176 model nets of EM4 read 60.6 per operation, as DR21 has it.
   * - DR22
     - With a clock tighter than the baseline's path, the flow's repair steps size fa_1 up to fa_2 or fa_4, which lie outside the characterised set, so the two blocks are no longer the same array.
     - serious
     - Both blocks of a study go through ``flow/study.mk`` and ``flow/constraint.sdc``, and ``flow/keep_cells.tcl`` marks every array instance dont_touch and stops on a cell that the caller did not list. The study stops if a routed block holds a cell whose Liberty wamul did not write, kit taps, fills, decaps and port buffers aside.
     - ``wamul block em4`` (CI) and ``wamul block em1`` compare the instance-to-cell map of both routed blocks with the generated netlists, and ``tests/test_study_flow.py`` does the same on both routed EM4 blocks. The same file holds made-up netlists with an extra, a missing, a resized and a swapped instance, and a routed block that holds a cell outside the characterised set, each of which must stop.
   * - DR24
     - Every rising edge of nor2_1 goes through a two-high p stack. aoi21_1's B1 needed four 0.9 um fingers, so nor2_1 needs about four fingers a device and 8 or 9 sites, where the plan allowed two or three.
     - minor
     - Each device takes as many fingers as the cell's sizing study needs, and the layout sources of nand2_2, nor2_1, oai21_1 and aoi22_1 draw the finger counts that their studies search.
     - The sizing studies of nand2_2, nor2_1, oai21_1 and aoi22_1 (``wamul size CELL``, given in each datasheet). nor2_1's study ran three and four p fingers a device. Three fingers of 0.75 um (A) and 1.00 um (B) read 13.05 % over the range on the schematic and 11.84 % drawn and extracted, in 7 sites. Four fingers rise too fast and read 28.43 % at best, in 9 sites.

Second review
-------------

SR1 was found by reading the plan and the specification, SR2 by re-simulating table entries with a 1 ps step, SR3 by holding the inputs before each edge.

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
   * - SR2
     - Grid runs stepped 200 ps through slow input ramps, ahead of the forced points, so adder tables read up to 7.1 % fast at 250 ps.
     - serious
     - Points forced from each input edge onward.
     - ``tests/test_slow_slew_tables.py``, ``tests/test_grid_step.py``
   * - SR3
     - The skew bench took every falling-input edge 1.3 ns after the rise. From the settled state, ama1_1 read 12.08 %.
     - serious
     - Each edge from both histories. Resized ama1_1 to 10.01 %, unmet.
     - ``tests/test_skew_bench.py``, ``signoff/pending``

Review of the two-pass sizing study
-----------------------------------

A sizing study of mfa_1 on the plain schematic picked sizes that read 4.7 % on the schematic and 11.8 % on the extracted layout, because the schematic carries neither junction areas nor wiring. The study was therefore changed to run in passes: the first on the plain schematic, each later one on the schematic annotated with the junction areas and wiring capacitors of the previous pick's drawn and extracted layout. One reviewer, who had no part in the change, worked cases through it on drawn and extracted variants of mfa_1. Its findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SZ1
     - The annotation copied ad and pd onto the schematic's drain without looking at which way round the layout wrote the device. Magic writes 14 of the 28 devices the other way round, so SUM carried 0.222 um² of junction instead of 0.476 um², and the annotated copy read up to 1.36 points off the extracted one at the same widths.
     - serious
     - Each drawn finger is turned round to the schematic's drain and source before its areas and perimeters are added.
     - ``tests/test_parasitics.py``: a device written source first with unequal ad and as, and the committed mfa_1 drawn and annotated side by side on the skew bench, equal within 0.05 points on every arc.
   * - SZ2
     - The annotation scaled from whatever netlist it was given, so a layout of another plan (a width or a finger count apart) was accepted.
     - serious
     - A later pass draws and extracts the previous pick itself, and the annotation refuses a layout whose fingers of any transistor differ from the plan it was drawn from by more than 0.005 um or in count.
     - ``tests/test_parasitics.py`` refuses a netlist one width and one finger count away from its plan.
   * - SZ3
     - With the pick written to the CDL between passes, a later run from a clean clone would annotate from the wrong layout and could not reproduce the committed tables.
     - serious
     - ``wamul size mfa_1`` runs every pass, and draws and extracts between them in its own project folder under ``build/sizing``. The tables give each netlist's sha256.
     - ``tests/test_sizing.py`` runs a pass with the search and the simulator stubbed and finds that it draws the previous pick, annotates from that drawing and reports the gap on either arc. A failing extraction stops the study.
   * - SZ4
     - The allowances of 2 fF and 1 fF sat on top of the real parasitics, and the pick check built plain netlists.
     - minor
     - Later passes drop the allowances and annotate both the search and the check decks.
     - ``tests/test_sizing.py`` (the stubbed pass) sees the check run on the annotated netlist.
   * - SZ5
     - A change of finger count moves columns and wiring that the annotation of the old layout cannot know.
     - minor
     - The search keeps finger counts, and the annotation refuses a plan of other finger counts (SZ2).
     - As SZ2.
   * - SZ6
     - Large width moves between passes scale the annotation far from the drawn widths, and the change had no rule for a bench figure that disagrees with the pass's prediction.
     - minor
     - A later pass starts from the previous pick. Its pick is drawn, extracted and run on the bench, and the study repeats from that drawing until every arc agrees within 0.5 points, at most four passes in all.
     - The pass tables of the study, and the stubbed pass in ``tests/test_sizing.py``.
   * - SZ7
     - The study wrote the committed CDL and the size table, so those files had two writers.
     - minor
     - The study writes under ``build/sizing`` only and prints the schematic and the size entry, which you copy into the committed files.
     - The committed CDL and size table are held to each other by ``wamul cell`` (``check_sizes``).
   * - SZ8
     - After a routing-only edit to the layout source, CI re-runs the bench, but the study's figures in the datasheet describe the old wiring.
     - minor
     - ``tests/test_parasitics.py`` holds the drawn layout's worst skew on the bench to the figure of the datasheet within 0.01 points, so a layout edit that moves it fails until the study is run again.
     - That test. The hash of the netlist is given in the study's tables but not compared in CI.

Review of the sizing over the range
-----------------------------------

The adders had been balanced at the bench's point (50 ps, 6 fF) by skewing each output inverter against the stage before it, which cancels at that load only. The plan now asks for every stage to be balanced on its own, and the specification's skew rows gained a range form. The study was changed to judge every candidate over that range. One reviewer, who had no part in the change, was given the requirements and the change and worked cases through it on the committed mfa_1, its extracted netlist and made-up logs and results. Its findings (RS1 to RS7) and what was done about them follow DR25, which came from the plan's own review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR25
     - Over slews of 20 to 150 ps and loads of 2 to 30 fF at tt, mfa_1 read 3.2 % to 52 %, ama1_1 5.9 % to 64 % and ama4_1 4.8 % to 50 %. At 10 fF, about the load of a neighbour's input and its wire in the array, they read 13.2 %, 22.1 % and 15.3 %.
     - serious
     - ``wamul size`` judges every candidate by its worst skew over the range of the cell's skew_range row, and reports each stage's own skew on the drawn pick. The specification's skew rows gained a range form over loads of 3, 6, 10 and 15 fF and slews of 20, 50 and 150 ps at tt, on the same bench. Within the single stage fingers that the layout sources draw no adder stage balances on its own (RS4), so the range rows are not met yet and stand in the pending list. Resized over the range, the cells read 21.38 % (mfa_1, before 26.95 %), 27.61 % (ama1_1, 38.10 %), 16.73 % (ama4_1, 27.87 %), 21.12 % (nand2_1, 23.87 %) and 13.56 % (aoi21_1, 16.17 %) at their worst points, with no cell wider than before.
     - The locked skew_range rows in signoff's spec check, on the extracted netlist (``signoff run signoff/wamul.toml``). ``tests/test_sizing_range.py`` covers the study's reading of the range and its pick of a worst point.
   * - RS1
     - ngspice's ``nan`` or ``inf`` in a delay or in a worst figure was read as a number and compared as false, so a nand2_1 log with B's tplh at nan gave a worst of 6.06 % and passed.
     - serious
     - Every delay, deck figure and node measure that is not a finite positive number stops the study.
     - ``tests/test_sizing_range.py`` feeds ``nan``, ``inf`` and ``-nan`` as a delay and as the worst figure.
   * - RS2
     - With no candidate within 5 % at the bench's point, the fallback took a cheaper candidate at 12.0 % there over one at 6.0 %, which fails the locked skew row at 50 ps and 6 fF.
     - serious
     - The fallback keeps to candidates within 5 % at the bench's point, else within 10 % there, and of the checked candidates the study returns one whose check keeps that point within 10 % where there is one.
     - ``tests/test_sizing_range.py``, both orders.
   * - RS3
     - The fallback ignored the checks: a fallback whose own check held 8.0 % was reported as not met, and one reading 14.0 % was picked over a checked candidate at 10.2 %.
     - serious
     - The fallback is checked like the ranked candidates, and the study returns the checked candidate of the lowest figure, met when it holds the limit.
     - ``tests/test_sizing_range.py``, both cases and both orders.
   * - RS4
     - No stage was balanced on its own. With the output inverter balanced (n 1 x 0.42 um, p 2 x 0.84 um) and the stages at the widths of the committed mfa_1, the carry and sum stages read up to 98 % on their own and the arcs 56 % to 60 %, because a stage's p network of single fingers of at most 0.80 um rises far slower than its n network of 0.42 um fingers falls. The committed cell balanced them only through the inverter.
     - serious
     - The bare-inverter step was dropped. The search sizes every width of the cell together over the range, within the widths that the layout draws, and the study splits every arc of the drawn pick at the output inverter's input, so the datasheet gives each stage's own skew and the stage and edge that hold each failing point back. Balancing each stage on its own needs stage p devices wider than one finger, which the layout sources do not draw. The study's unsearched reference with every stage p device folded into two 0.84 um fingers reads 15.11 % (mfa_1), 50.02 % (ama1_1) and 25.61 % (ama4_1) at the worst corner of the range, so folding alone is no answer without a search and a layout of its own. The range rows stand in the pending list with the stage and edge that hold each cell back.
     - The stage tables of each adder's study, and ``tests/test_sizing_range.py``, which holds the split of mfa_1's B to COUT to a plain deck of two instances within 0.1 ps.
   * - RS5
     - The bare inverter was driven by the external 20 to 150 ps ramp, while inside the cell its input (coutb or sumb) falls in 57 to 110 ps and rises in 133 to 280 ps, so a plan balanced bare read down to -49.9 % inside the cell.
     - serious
     - As RS4: the inverter is no longer sized bare, and its skew is measured inside the cell.
     - As RS4.
   * - RS6
     - The datasheet could not say which stage and edge hold a point back, because nothing called the split.
     - serious
     - The study splits every arc of the drawn pick at every point and names, for each point past 10 %, the stage (or inverter) and edge whose rise and fall differ most.
     - ``tests/test_sizing_range.py`` names the stage or inverter in both senses.
   * - RS7
     - The bare-inverter pick took a second p finger on each output inverter, about two sites, for balance at points that the inverter never sees in the cell.
     - minor
     - As RS4: the search keeps the committed finger counts, so no site is spent on the inverters.
     - The pick tables in each adder's study.

Front-end rules of the kit's deck
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FE1
     - A contacted p region 0.27 um long between fingers of 0.85 and 0.96 um stepped 0.075 um from the narrower gate, 0.195 um past the wider: poly.7 in nand2_1, nand2_2, oai21_1 and aoi22_1, which signoff's drc passed.
     - serious
     - ``Cell.check`` holds 0.25 um of diffusion beside every gate. Stepped regions are 0.325 um long, and nand2_1's p devices are both 0.96 um.
     - ``tests/test_rules.py`` (0.245 and 0.25 um, plain and stepped, both sides) and ``tests/test_feol.py`` (the kit's deck with FEOL on, on every cell, two abutted rows and the routed block).
