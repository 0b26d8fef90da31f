.. =============================================================================
.. design_review.rst
.. Design review findings, fixes and their tests
.. =============================================================================

===================
Undel design review
===================

1 Design
========

Undel generates, sizes and characterises clock-path standard cells for
SKY130, drawn on the 3.33 um row of sky130_fd_sc_hs. The design follows
Undel architecture, revision 5. Before design work started, that plan and
the customer's requirements were put through a design review (Design review
of the architecture), which worked concrete failing cases through the plan
and recomputed its budgets. Revision 2 took the fixes of DR-01 to DR-11,
a review of revision 3 added DR-12 to DR-16, a review of revision 4 added
DR-17 to DR-21, and a review of revision 5 added DR-22 to DR-25. No
requirement was eased.

The findings were found by reading. The design review records that the
figures of DR-05, DR-07, DR-08, DR-10 and DR-12 were also checked on this
machine before the plan was fixed, that DR-13 and DR-16 were shown by the
reader's own runs, and that DR-17, DR-20 and, in part, DR-21 were confirmed
by runs on hs layouts extracted by Magic. The figures of the other findings
come from reading and calculation.

2 Parts of the work
===================

A finding is closed by the test or run that covers it, and that test lands
with one part of the order of work (Undel architecture, section 17). The
parts are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Part
     - Content
   * - 1
     - Template, technology table, gdstk back end, undel__inv_2,
       undel__clkbuf_4, undel__tap_1
   * - 2
     - Characteriser, Liberty at tt and ss, Verilog specify from Liberty
   * - 3
     - Routed block, abutment with hs cells
   * - 4
     - undel__dly2_1, undel__dly4_1
   * - 5
     - undel__div2_1 and its sequential arcs
   * - 6
     - flexcell back end
   * - 7
     - Datasheets, hs comparison, independent testbench
   * - 8
     - Sizing loop and grid test
   * - 9
     - Hold-fix calculator
   * - 10
     - undel__dly1_1, undel__buf_8, undel__conb_1, undel__fill_*
   * - 11
     - undel__ckmux2_1 and its glitch bench
   * - 12
     - Next release: undel__cknov2_1, undel__div3_1, undel__div4_1, ff and
       sf corners

3 Findings of the design review
===============================

The findings DR-01 to DR-19 and DR-21 are given in the table below with the failing
case, the fix, the test or run that covers it and the part that carries
that test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 5 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Part
     - Status
   * - DR-01
     - Each of the 49 grid points took a layout, an extraction and two
       9 s model loads (about 18 CPU-minutes), and the grid ran up to four
       times a run, 36 to 45 min on 2 cores. Variants with equal names
       overwrote each other's netlist.
     - high
     - Distinct variant names, one ``signoff extract`` call and one ngspice
       session per corner for a batch. The loop, grid test, grid_gap bench
       and objective fault share one evaluations table.
     - Grid test in CI, and the measured step times of each landing against
       the budget table
     - 8
     - open
   * - DR-02
     - With 1 ps bisection and no margin, DIV2 recovery and removal sit one
       step apart on one boundary, so a re-simulation a few picoseconds off
       fails one of them. Within 3.3 ps of zero, 30 % short is less than a
       step.
     - high
     - Bisect to 0.1 ps and write each constraint with a margin of
       min(2 ps, 0.15 \|b\|) on its safe side. A boundary within 1 ps of
       zero is a listed miss. Case R2-4 extends the boundary.
     - signoff arcs on undel__div2_1, and a unit test of the margin rule on
       both sides of zero
     - 5
     - closed in part 5c: ``undel/char/search.py`` bisects to 0.1 ps and
       writes b + min(2 ps, 0.15 \|b\|); tests/test_constraints.py holds
       the rule at 40, 5, -5 and -40 ps (works at the value, fails 30 %
       short) and the 1 ps limit at 0.99 and 1.01 ps. No boundary of
       either corner lies within 1 ps of zero (the nearest is -6.8 ps).
       signoff arcs simulated one recovery, removal and pulse-width point
       at tt and ss in the sign-off run of make test for part 5c and
       passed each but the ss RESET_B low pulse with CLK low, which R2-4's
       rule lists as a miss
   * - DR-03
     - DLY4 with 9 variables needs 135 points for the first population of
       differential_evolution, so a cap of 80 returns a random sample and
       no optimisation step runs.
     - medium
     - differential_evolution with integrality, a fixed seed, population 10
       per variable and 8 generations. Delay cells have 3 variables and
       drivers 2, capped at 240 and 160 points, one batch a generation.
     - Run record in spec/sizing.toml, and the grid test
     - 8
     - open
   * - DR-04
     - The 14 row cells in both flips give 784 junctions plus 112 for each
       hs neighbour. An ordinary run lays at most 500, so with three hs
       neighbours it judges 45 % of 1,120.
     - medium
     - CI also runs ``--release --only abutment`` with its time measured if
       the command accepts it. Otherwise a pending row gives the junctions
       left out.
     - signoff abutment items and the CI notes
     - 4
     - open: signoff refuses ``--release`` with ``--only``, so the
       pending row requirements:review:dr04_abutment_release gives the
       count (150 junctions laid for six row cells in part 5b, none left
       out)
   * - DR-05
     - At 0.1 ns and 5 fF, hs dfrtp_1 CLK to Q is 211 / 213 ps, and the
       plan took the 258 ps clear arc instead, so its 300 ps DIV2 target
       was 41 % over hs, not 16 %. A reader that matched pin and edge
       only would also overstate the falling t_ccq by 45 ps.
     - medium
     - DIV2 target set to 250 ps. Every Liberty reader selects an arc by
       related pin and timing type.
     - A test on an hs dfrtp_1 excerpt in tests/fixtures that must return
       211 / 213 ps
     - 2
     - closed by tests/test_liberty.py, which reads 211 / 213 ps and never
       the clear arc's 258 ps; for undel__div2_1 the Liberty writer's read
       back and the Verilog writer select its CLK to Q (rising_edge) and
       RESET_B to Q (clear) arcs by related pin and timing type
       (tests/test_flop_char.py::test_read_back_selects_arcs_by_type_not_order,
       tests/test_verilog.py::test_divider_arcs_by_type_not_order), and the
       delay bench of the sign-off run of part 5b took CLK to Q at 282.8 ps,
       not the clear arc
   * - DR-06
     - With A0 at 100 MHz and A1 at 37 MHz, S rising at 0 ns and falling
       at 20 ns lets A0 request again while A1's enable is still in its
       synchroniser. Both enables are high from 44.7 to 55 ns, and X has a
       3.2 ns low pulse against a 5 ns half-period.
     - high
     - Exclusive hand-over through a grant latch with a metastability
       filter. A side raises its enable only while granted and gives up the
       grant once it sees its own enable low.
     - Double-toggle cases of the glitch bench (ckmux2_runt)
     - 11
     - open
   * - DR-07
     - The platform sets TAP_CELL_NAME after the design's config.mk, and
       timing-driven placement and floorplan repair call remove_buffers,
       which deletes clkbuf_4, buf_8 and the delay cells. With port buffers
       and ties from hs, signoff routed fails.
     - high
     - TAPCELL_TCL, GPL_TIMING_DRIVEN = 0, set_dont_touch on ``undel__``
       instances, DONT_BUFFER_PORTS = 1, ties from undel__conb_1, hs cells
       but fill on DONT_USE_CELLS, CTS_BUF_LIST = undel__clkbuf_4.
     - signoff routed
     - 3
     - closed by signoff routed on the block of part 3, with the three
       cases of section 5
   * - DR-08
     - The tap layout joins VPWR to the n-well and VGND to the substrate
       and extracts to two nets. A schematic written apart with VGND, VNB,
       VPB and VPWR has four, so netgen fails undel__tap_1.
     - high
     - undel__tap_1 has VGND and VPWR only (LEF CLASS CORE WELLTAP), as the
       kit's tapvpwrvgnd_1 has. The four-pin rule applies to tapless cells.
     - signoff lvs on undel__tap_1 (part 1); signoff routed for the ties
       to the wells (part 3)
     - 1, 3
     - closed by signoff routed, whose lvs matches every body terminal
   * - DR-09
     - A correct cell passes only unmodified clock pulses, so the runt
       figure is zero by construction and interpolation noise makes it
       slightly negative (about -0.1 ps). RESET_B clears X asynchronously,
       and the planned Liberty had no arc for it.
     - high
     - The runt figure is judged against the bench's stated resolution.
       A RESET_B to X clear arc is characterised at the slower clock-high
       side state. Case R2-3 changes the fixed 1 ps step.
     - Glitch bench (ckmux2_runt, ckmux2_dcd), and signoff liberty
     - 11
     - open
   * - DR-10
     - At W 0.42 um, L 0.15 um and 1.8 V, nfet_01v8 gives 185, 214 and
       157 uA in tt, sf and fs, and pfet_01v8 76, 57 and 95 uA. The section
       named sf is fast n and slow p, so an sf Liberty would carry the
       opposite skew.
     - medium
     - A test per model section checks both currents against tt. Skewed
       corners are named by measured behaviour with the kit's section name
       beside it, and the README states the swap.
     - The model section test in CI
     - 2, 12
     - test in CI (tests/test_model_sections.py measures sf as fast n and
       slow p); the skewed corners are named with part 12
   * - DR-11
     - c4m-flexcell 0.4.7 draws every transistor at its canvas minimum or
       maximum with one length and one pfet type. A loop-sized 0.60 /
       1.20 um inverter then fails the 1 % LVS size match, or all 49 grid
       points give one layout and the objective fault escapes.
     - medium
     - The flexcell back end refuses a cell with another width, length or a
       second pfet type, and says why. Flexcell loop variables are finger
       counts, and the grid test uses gdstk.
     - A refusal test for a width between minimum and maximum, and the
       grid test on gdstk
     - 6, 8
     - open
   * - DR-12
     - pfet_01v8_hvt at W = 0.42 um and L = 0.5 um stops ngspice at ss
       ("Dsub = -0.14 is negative") while tt runs it, and nfet_01v8 has no
       model at W = 0.36 um. One such device in a shared ss session voids
       every measurement of its batch.
     - high
     - A size table, one ngspice session per corner instantiating every
       size in use or on the loop's grid, records which sizes run. The
       grid leaves out the rest. The failing size lies on the edge of two
       hvt bins at L = 0.5 um, where ngspice's pick depends on its
       compatibility mode, so the table also rejects any size on a bin
       edge, found from the model cards. W = 0.42 um at L = 0.55 um, inside
       one bin, still stops ngspice at ss.
     - tests/test_sizes.py, which fails naming any size in
       spec/sizing.toml that tt or ss rejects
     - 2
     - closed for the committed sizes, the delay cells' hvt pull-ups at
       1.08 and 0.90 um included, and the build refuses a cell whose size
       a corner rejects; the grid's candidates come with part 8
   * - DR-13
     - undel__clkbuf_4 in the 6 sites of hs clkbuf_4 needs a diffusion
       width step at the shared rail column and a route for net_a_b that
       crosses gate A, which the back end of part 1 can't draw.
     - high
     - The 6-site clkbuf_4 moves to part 5 with met1 trunks.
     - lef and drc of undel__clkbuf_4 at 2.88 um
     - 5
     - closed by part 5a: the back end draws the shared rail column, the
       width step and net_a_b on met1, and the 6-site drawing passed drc,
       lvs and lef in its sign-off run. It missed the 170 ps target
       (186.3 ps), so the 7-site drawing of DR-21 ships; the grid's 49
       points come with part 8
   * - DR-14
     - Across a shared contact column an hvt pfet gate lies 0.28 um from a
       standard one, against 0.36 um that hvtp enclosure and spacing need.
     - medium
     - Delay-cell stages are separated by diffusion breaks.
     - drc and abutment of undel__dly2_1 and undel__dly4_1
     - 4
     - closed: the back end refuses a diffusion run with both pfet types,
       and both delay cells pass drc and abutment
   * - DR-15
     - With li1 trunks and li1 branches, two nets whose terminals
       interleave need each other's lane above their own, so a left-edge
       channel router has cyclic constraints.
     - high
     - Trunks that span another net's terminal go on met1, branches on
       li1, assigned by the left-edge algorithm per layer. A net that can't
       be placed refuses the cell by name.
     - Router unit tests with the interleaved pair, drc and lvs of
       undel__div2_1
     - 5
     - router part in CI (tests/test_route.py, the interleaved pair with
       and without its band items); drc and lvs of undel__div2_1 passed in
       the sign-off run of part 5b
   * - DR-16
     - liberty-parser reads the platform's 72 MB hs Liberty in about 55 s,
       against 1 minute for the whole Liberty, Verilog, datasheet and
       comparison step.
     - medium
     - The hs cells in use are cut from the file by matching the braces of
       their cell groups, and only that slice is parsed. Tests use an
       excerpt in tests/fixtures.
     - Measured step time of the comparison and hold-fix landings
     - 7, 9
     - open; the dfrtp_1 excerpt of part 2 is cut this way
   * - DR-17
     - A 4.5 ns transient of hs dfrtp_1 extracted with resistance takes
       about 1 s, and a bisection from a 1 ns bracket about 14 of them, so
       7 by 7 recovery and removal tables with the delay tables take about
       24 minutes a corner against 8 for all characterisation.
     - high
     - Recovery and removal 3 by 3, pulse widths and min_period at
       0.1 ns, each search started from its neighbour with a 25 ps bracket
       and limited by count, the searches as make targets of their own
       per corner, and a budget of 4 minutes on 2 cores.
     - The measured constraint time in the closing note of part 5c
     - 5
     - closed in part 5c: one ngspice session a corner, 385 transients
       at tt and 439 at ss, took 145 s and 187 s with the two corners side
       by side on 2 cores of a machine running other work, against 240 s;
       the step time of the fresh clone is in the closing note
   * - DR-18
     - At the least contacted pitch two contact columns' li1 strips leave
       0.26 um against the 0.51 um an li1 branch needs, so a gate pad
       reaches only the tracks over the band. A flop's clock phases and
       reset have pads in both latches.
     - high
     - The router asks the planner to open a branch channel beside a pad
       (or to take a split column's strip into the band), the planner
       widens the gap and plans again, limited by count. The router's
       tests include the divider's own terminal list.
     - tests/test_route.py (a pad that needs a branch channel, and the
       divider's terminal list); tests/test_plan.py (both neighbours of an
       opened pad 0.34 um away); drc and lvs of undel__div2_1 in part 5b
     - 5
     - closed for undel__div2_1: its column order routes in 23 sites with
       eight branch channels, and drc, lvs and abutment passed in the
       sign-off run of part 5b. The router now tries first the choices
       that open fewer branch channels, which took the best order of a
       first scratch search from 24 to 23 sites. The draft terminal list
       in tests/cases still does not
       route (listed misses test_divider_terminal_list_routes and
       test_divider_draft_is_drawn), because split gates put each clock
       net's pads in a lower and an upper pad row
   * - DR-19
     - The DLY4 fault patch is a hunk at the code that joins net mid, and
       part 5a moves that code, so the patch stops applying and faults
       fails.
     - medium
     - A change that moves the code a patch applies to rewrites the patch
       in the same commit. A fault that lvs catches rebuilds only the
       cell's GDS.
     - faults 1 of 1 in the sign-off run of part 5a, 2 of 2 in part 5b's
     - 5
     - closed for the DLY4 fault: the patch now removes the band-row trunk
       of net mid in the painter, and signoff faults caught it in lvs in
       the run of make test of part 5a; the DIV2 fault rebuilds only the
       divider's GDS, and faults passed 2 of 2 in the sign-off run of
       part 5b
   * - DR-21
     - Zero source resistance leaves undel__inv_2 at 73.6 ps against
       70 ps, and the hs layouts take 73.4 to 79.3 ps (inv_2) and 175.7 to
       189.3 ps (clkbuf_4) in the same deck, so the 6-site clkbuf_4 and the
       3-site inv_2 were likely to miss their targets.
     - medium
     - The targets stay. A driver takes another finger, and the sites it
       needs, only to meet its target, with its area against hs stated.
     - The delay bench rows target_undel__inv_2 and
       target_undel__clkbuf_4 in every run, and the table of drawings in
       part 5a's closing note
     - 5
     - closed for both drivers in the sign-off run of part 5a:
       undel__inv_2 takes a third finger in 4 sites (hs inv_2 has 3) and
       undel__clkbuf_4 a second input finger in 7 sites (hs clkbuf_4 has
       6). More output fingers behind one input finger made clkbuf_4
       slower, not faster. The two-stage grid of part 8 is still open

The sign-off run of part 1 passes lvs on undel__tap_1 with two ports and no
device. That check does not judge a tap's ties to the wells in its own cell,
so DR-08 closed only when the routed block of part 3 compared each
transistor's body. Every other finding stays open until its part lands with
the test that covers it.

4 Cases of the second reading
=============================

A second reading of the plan and the specification found four more cases.
They were found by reading. R2-3 was then measured on a stand-in deck,
R2-1 and R2-4 were simulated when part 5c landed, and R2-2 has no
simulation yet, because the loop it concerns is not built. Each is taken on as a rule of its part and kept on
the pending list until the part lands. The cases are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 36 5 12

   * - ID
     - Case
     - Severity
     - Rule
     - Part
     - Status
   * - R2-1
     - The toggle feedback of undel__div2_1 has no setup arc, and each
       minimum CLK width is measured with the other phase long. With both
       minima at once (90 ps high, 90 ps low) the feedback reaches the
       master too late and Q misses a toggle, while both width checks pass
       in OpenSTA.
     - high
     - The shortest CLK period that toggles correctly over the allowed duty
       cycles is measured at each corner and written as min_period on CLK.
       A bench runs the divider at that period.
     - 5
     - closed in part 5c: min_period is searched over the least CLK
       high and the least CLK low phase, and is set by
       toggling, not by the widths (927.3 ps written at tt against
       583.0 ps for the two widths, 1348.7 ps at ss). The bench rows
       div2_period_* count 16 toggles in 16 cycles at both duty extremes
       at tt and ss in the sign-off run of make test for part 5c, and
       tests/test_div2_constraint_sim.py finds toggles missed at half the
       period
   * - R2-2
     - grid_gap compares the grid with a fresh optimiser rerun, but
       clkbuf_4 ships the sizes in spec/sizing.toml, which ``make loop``
       writes outside CI. If a template change moves the least-energy
       point, the rerun finds it and grid_gap stays 0 while the library
       ships the old, costlier sizing.
     - medium
     - grid_gap is computed from the clkbuf_4 sizes in spec/sizing.toml and
       fails if they are not on the grid. The optimiser rerun stays as a
       separate test that catches the objective fault.
     - 8
     - not built yet
   * - R2-3
     - The 512 single and at least 128 double toggles need about 41 us of
       simulated time per corner, 82 us for tt and ss. The stand-in deck
       benches/probe_step_cost.sp has 106 transistors in four flip-flops
       and gating, because the switch is not built yet. At a 1 ps cap it
       took 1,002 points and 0.77 s per simulated ns in tt on one thread,
       so the bench needs about 63,000 CPU-seconds against 2,640 for the
       whole sign-off run, and the case holds. A 10 ps cap took 0.09 s per
       ns (about 7,400 CPU-seconds) and no cap 0.01 s per ns (under 900
       CPU-seconds).
     - high
     - The glitch bench runs every toggle case of a corner in one ngspice
       session, lets the time step adapt and interpolates crossings. Its
       error is measured against one 1 ps run and must stay within the
       1 ps the ckmux2_runt limit assumes, which neither a 10 ps cap (too
       slow) nor no cap (2.6 ps off on one stand-in edge) meets as it
       stands, so the step control is chosen on the switch itself. Its
       budget comes from measured time per simulated nanosecond.
     - 11
     - not built yet
   * - R2-4
     - A DIV2 recovery boundary found by function alone (80 ps) is written
       as 82 ps, where the master regenerates slowly and Q toggles tens of
       picoseconds late. Liberty still gives the settled CLK to Q (about
       210 ps), so STA is optimistic downstream. Minimum CLK high width has
       the same fault.
     - high
     - A constraint boundary is where the cell fails or where CLK to Q
       leaves its settled value by 5 % or 2 ps, whichever comes first as
       the constraint is tightened. The margin of DR-02 is added to it,
       and a point that then misses the 30 % rule is a listed miss.
     - 5
     - closed in part 5c with one listed miss: every case of
       ``undel/char/constraints.py`` fails at a push-out of min(5 %, 2 ps)
       on each delay of Q it measures (tests/test_constraints.py shows a
       boundary set by failure and one set by push-out on a stand-in).
       At tt the recovery at 0.1 ns is 19.0 ps by push-out, while a
       scratch sweep of the same case at 5 fF found Q still toggling, late,
       with RESET_B rising 60 ps after CLK. At ss with CLK low the clear's
       push-out stays between 8 and 10 ps from 700 to 900 ps, so the RESET_B
       low pulse is written at 1029.6 ps and sign-off, whose own limit is
       1 %, finds the cell undisturbed 30 % short (pending row)

The stand-in deck is run as ``ngspice -b benches/probe_step_cost.sp``, with
``-D tmax=10p`` or ``-D tmax=100n`` for the other two step caps. Its
figures are from runs on this machine's 8 cores, one thread each, and they
move with the machine's load by up to a fifth.

5 Cases of the block run
========================

The first run of the block through the stock flow met three cases that the
fix of DR-07 did not name. Each was seen in the flow's logs or in signoff
routed and is handled in ``block/`` or ``undel/block.py``, as the table
below gives.

.. list-table::
   :header-rows: 1
   :widths: 6 44 38 12

   * - ID
     - Case
     - Handling
     - Status
   * - B-1
     - global_connect skips every instance marked do not touch
       (ODB-0383), so the Undel cells had no supply connection and
       signoff routed found their VGND, VNB, VPB and VPWR pins open.
     - PRE_PDN_TCL lifts do not touch on the Undel instances and
       POST_PDN_TCL sets it again.
     - closed
   * - B-2
     - The resizer takes no cell whose name holds clkbuf as a data
       buffer, so with every hs cell on DONT_USE_CELLS repair_design and
       clock_tree_synthesis stop with RSZ-0022.
     - A check of the worst slew and capacitance slacks, with the clocks
       propagated, stands in for repair_design, and clock-tree synthesis
       is left out. The three dividers of part 5b are the block's clock
       sinks and hang off the netlist's own undel__clkbuf_4 tree.
     - open until the library has a data buffer (pending rows
       block:repair_design and block:clock_tree_synthesis)
   * - B-3
     - The flow's sky130hs KLayout technology file names its LEF/DEF
       reader keys as an older KLayout did, so KLayout 0.30 wrote every
       routed wire and via to layers 1 to 12 and the block's LVS found
       every port open.
     - ``undel.block`` writes a copy in build/block with the reader
       options of the flow's sky130hd file and passes it as
       KLAYOUT_TECH_FILE.
     - closed

6 Cases of the delay cells
==========================

Drawing undel__dly2_1 and undel__dly4_1 met the four cases below. The
first was seen in signoff abutment, the second in the size table's bin
check, the third in the command's reply and the fourth in the project's
test that holds the delay bench to the Liberty tables within 2 ps.

.. list-table::
   :header-rows: 1
   :widths: 6 44 38 12

   * - ID
     - Case
     - Handling
     - Status
   * - D-1
     - hvtp drawn 0.18 um past the hvt diffusion reached 3.235 um, and a
       delay cell in the flipped row above brought its own hvtp to
       3.425 um, 0.19 um away, so abutment failed hvtp.2 (0.38 um).
     - hvtp stops 0.19 um inside the cell's top edge. The hvt diffusion
       ends at 2.96 um to keep the 0.18 um enclosure, so the widest hvt
       pfet is 1.12 um.
     - closed
   * - D-2
     - The sizing loop's channel lengths 0.25, 0.5 and 1.0 um (Undel
       architecture, section 9) lie on edges of the kit's model bins,
       which the size table rejects.
     - The delay cells use 0.27 and 0.49 um, inside one bin each.
     - open for part 8 (pending row
       requirements:review:loop_lengths_on_bin_edges)
   * - D-3
     - ``signoff run --release --only abutment`` stops with "a release
       runs every check: drop --only".
     - The pending row of DR-04 gives the count of junctions laid.
     - open
   * - D-4
     - The inner node of an off series stack floats and drifts for
       hundreds of nanoseconds, so a delay cell's delay depends on how long
       its input held its level. In one-off ngspice runs on the extracted
       undel__dly4_1 at tt, 0.1 ns and 5 fF (decks not committed), the
       falling delay was 1159 ps after the input had been high for 3 ns,
       1176 ps after 200 ns and 1198 ps from the DC state, and the rising
       delay 1121 ps after 3 ns against 1166 ps from the DC state. For
       undel__dly2_1 the same runs gave 592 and 567 ps after 3 ns against
       609 and 585 ps. The characteriser had measured the second edge of
       each point 5 ns after the first and the delay bench 8 ns after, so
       the two differed by 2.4 ps.
     - The characteriser and the delay bench time every edge from the DC
       state, the steady state that Liberty describes. An input that
       toggles faster gives a shorter delay than the tables, by up to 4 %
       at a 3 ns half period, which a hold check with these cells must
       allow for. Both cells stay inside their windows in every run above.
     - open for the hold-fix calculator (part 9)

7 Cases of the review of revision 5 on the divider
==================================================

The review of revision 5 found DR-22 to DR-25, which concern the library
beside hs cells and the flexcell back end and land with later parts. It
also traced two cases of the divider's second drawing and found them sound,
and R5-3 is a defect of the divider's ss tables found later. They are given
in the table below with the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 42 12

   * - ID
     - Case
     - Covered by
     - Status
   * - R5-1
     - The divider's Liberty takes its one clear arc with CLK low, as the
       sign-off arcs check does, so a clear target at the slower CLK level
       reads the arc the same way.
     - The delay bench times the clear at both CLK levels and its rows
       target_undel__div2_1_clear and target_undel__div2_1_clear_ss take
       the slower one. ``tests/test_div2_clear_sim.py`` holds one point of
       the tt clear table to a second simulation with CLK low and shows
       that the CLK-high figure lies outside its tolerance.
     - closed
   * - R5-2
     - The direct clear of the second drawing (a pfet from VPWR to s1 and
       an nfet in series with the slave feedback's pull-down, both gated by
       RESET_B) never fights the NAND or the slave gate, at either CLK
       level or when RESET_B rises while CLK is high, and no node becomes
       dynamic.
     - ``tests/test_div2_static.py`` disturbs m1, m2, s1 and s2 with CLK
       stopped at each level and Q at each state on the extracted netlist,
       and finds a copy without the slave feedback dynamic. Sign-off logic
       compares the extracted cell with its Verilog model at tt and ss.
     - closed
   * - R5-3
     - The ss tables took the clear and CLK rise 2 0.5 ns after a CLK fall,
       before s1 settled, up to 12 % fast.
     - Each edge waits 2 ns more. ``tests/test_div2_settled_ss.py``
       re-simulates three settled ss points.
     - closed

8 Cases of the review of revision 5 on use beside hs cells and CI
==================================================================

The review of revision 5 also found the cases below, which concern the
library in a user's design beside hs cells, OpenROAD's reading of the
Liberty, and the CI budget. Three defects of CI and the build were found at
the same review and are given with them as C5-1 to C5-3. The table gives
the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 42 12

   * - ID
     - Case
     - Covered by
     - Status
   * - DR-22
     - The hs core cells have hundreds of distinct edge profiles, far
       beyond the junctions that an ordinary sign-off run lays, and the
       full-width npc band of every logic cell left necks under npc.1
       beside some of them.
     - Every logic cell draws one edge band (``undel/layout/band.py``), and
       the back end refuses a drawing whose band differs.
       ``tests/test_edge_band.py`` compares the band of every logic cell in
       both flips, and ``tests/test_neighbours.py`` holds the neighbour
       search to stand-in hs edges just inside and just past each rule.
       ``undel.neighbours`` measures every side of every hs core cell of the
       platform against the band and the tap's edge in each build, and the
       abutment check of ``signoff run`` lays the cells it names.
     - closed for the logic cells; the tap is a listed miss
   * - DR-23
     - No Liberty attribute both keeps the delay cells off OpenROAD's port
       buffers and lets its hold repair take them.
     - The delay cells carry the Liberty footprint DLY.
       ``tests/test_openroad_cells.py`` runs the installed OpenROAD on three
       hs flops with a hold race, both tt Liberty files and both LEF sets.
       buffer_ports with ``-buffer_cell`` takes sky130_fd_sc_hs__buf_1, hold
       repair takes undel__dly4_1, and on a copy of the Undel Liberty
       without the footprint it takes sky130_fd_sc_hs__dlygate4sd3_1
       instead. repair_design's buffer list still holds undel__dly2_1, which
       the README's user section states.
     - closed for hold repair and port buffers; repair_design is a listed
       miss
   * - DR-24
     - The flexcell configuration has no routed block, and the budget rows
       of pytest and the flexcell step were short.
     - The budget table of Undel architecture, section 16, holds the new
       rows. The flexcell block lands with part 6.
     - open for part 6
   * - DR-25
     - A flexcell variant could pass its own sign-off and break the
       library's abutment, because flexcell's implants end elsewhere.
     - The edge band of DR-22 is what the flexcell template step must draw.
     - open for part 6
   * - C5-1
     - The ngspice session wrote its first line outside its error handling,
       so a stand-in ngspice that exits at once raced it and the test ended
       in BrokenPipeError.
     - The first command carries the marker under the same handling.
       ``tests/test_constraints.py`` drives ngspice gone before the first
       command and gone during its reply, each order made certain, and
       expects one CharError line.
     - closed
   * - C5-2
     - pytest took 385 s on 2 cores against a 6-minute budget before the
       grid of part 8.
     - The simulations of min_period's second simulation run in one ngspice
       session, two LEF script tests read one Magic run, and the suite runs
       on one pytest-xdist worker a core with each module whole on one
       worker. On 2 cores with every test of part 5e added, pytest took
       271 to 313 s in runs of ``.ci/run`` on fresh clones, against 270 s.
       With the divider's settled ss bench added it took 209.5 to 211.9 s
       in four such runs side by side, on a host where the constraint
       searches took 117 s against 172 s in the earlier runs.
     - closed
   * - C5-3
     - A layout that failed extraction showed only "Error 1", because the
       recipe cut the line naming the mismatch, and the old done marker and
       netlists stayed.
     - ``scripts/extract.sh`` removes the marker and every netlist before
       the run, prints each FAIL line of ``signoff extract`` and leaves no
       netlist after a failure. ``tests/test_make.py`` runs make on a
       stand-in with the real command's lines, and on a missing, empty or
       garbled log.
     - closed
