# Undel

Undel generates and characterises clock-path standard cells for SKY130: delay
cells, dividers, a glitch-free clock switch, buffers, taps and fill. Every cell
is drawn on the 3.33 um row of sky130_fd_sc_hs (0.48 um site), so it abuts the
kit's hs cells and routes in an OpenROAD block on the sky130hs platform of
OpenROAD-flow-scripts.

Each cell is described once in Python as a transistor topology with named
sizes (`undel/cells/`). The CDL schematic and the layout are both generated
from that description and never from each other. LEF is written from the
layout by Magic, and the remaining views come from the layout or from
simulation of its extracted netlist. Magic extracts each logic cell with
wire resistance and capacitance through `signoff extract`, and ngspice
characterises that netlist at the tt and ss corners into Liberty.

## 1 Set-up and use

A fresh machine needs two commands in the repository's root.

| Command     | Does                                                                 |
|-------------|----------------------------------------------------------------------|
| `make`      | sets up `.venv` if missing, builds every cell's views in `build/` and routes the block |
| `make test` | builds, runs the pytest suite, then `signoff run signoff/undel.toml` |

`make test` is the project's test command, and `.ci/run` calls it with `-j`
set to the machine's cores after installing what the flow uses and setting
HOME to an empty folder. Each cell at each corner is characterised by its
own make target in its own folder (`build/char/CORNER/CELL/`), and the
divider's constraint searches by one more for each corner
(`build/constraints/CORNER/undel__div2_1/`), so they run in parallel. `make update-views` copies freshly built views over the
committed ones in `cells/`, `lib/`, `benches/`, `signoff/targets.toml`,
`signoff/abuts.toml` and `block/README.md` after a deliberate change.

The pytest suite runs on one pytest-xdist worker for each core, and each test
module runs whole on one worker, so that a simulation shared by its tests
runs once. The modules with the longest simulations are handed out first
(`tests/conftest.py`). `-n 0` runs the suite in one process.

## 2 Tools

The flow uses the tools below, as installed on the `chip` machine.

| Tool             | Use                                                                  |
|------------------|----------------------------------------------------------------------|
| Python 3.11      | generator, with gdstk, klayout (for `undel.neighbours`), numpy, liberty-parser, pytest and pytest-xdist pinned in `pyproject.toml` |
| Magic            | LEF abstracts (`scripts/lef.tcl`), with the kit's `sky130A.magicrc`  |
| ngspice          | characterisation, one session and one thread for each cell and corner, and one more for the divider's constraint searches, driven through a pipe with coreutils' `stdbuf` |
| Icarus Verilog   | tests of the Verilog models (`iverilog`, `vvp`)                      |
| OpenROAD-flow-scripts | `$FLOW_HOME`, the routed block on the sky130hs platform, with OpenROAD, Yosys and KLayout |
| `signoff`        | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, specification rows, rebuilt views, the routed block and planted faults |
| sky130A          | `$PDK_ROOT`, device models and rule decks                            |
| sky130hs         | `$FLOW_HOME/platforms/sky130hs`, row, tracks, rails and well edges   |

`signoff` is a tool the project needs and does not contain. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list, `signoff/pending`, which CI prints on
every run and which also lists every cell, row, view and fault of the
specification that is not built yet.

The specification names PDKMaster, c4m-pdk-sky130 and c4m-flexcell for the
layout. They are served by PyPI (c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7) and
come in with the flexcell back end. Until then every cell is drawn by the gdstk
back end, which stays behind the same `draw(cell, tech)` interface.

## 3 Cells

The library holds the cells below at this stage.

| Cell            | Function        | Pins                          | Sites | Nearest hs cell | hs sites |
|-----------------|-----------------|-------------------------------|-------|-----------------|----------|
| undel__inv_2    | Y = !A          | A, Y, VGND, VNB, VPB, VPWR    | 4     | inv_2           | 3        |
| undel__clkbuf_4 | X = A           | A, X, VGND, VNB, VPB, VPWR    | 7     | clkbuf_4        | 6        |
| undel__dly2_1   | X = A, delayed  | A, X, VGND, VNB, VPB, VPWR    | 11    | dlygate4sd2_1   | 8        |
| undel__dly4_1   | X = A, delayed  | A, X, VGND, VNB, VPB, VPWR    | 13    | dlygate4sd3_1   | 8        |
| undel__div2_1   | Q toggles on rising CLK, cleared while RESET_B is low | CLK, RESET_B, Q, VGND, VNB, VPB, VPWR | 24 | dfrtp_1 | 23 |
| undel__tap_1    | well tap        | VGND, VPWR                    | 1     | tapvpwrvgnd_1   | 1        |

Device sizes are in `spec/sizing.toml`. They are starting values until the
sizing loop has run. The nfets are the regular-threshold nfet_01v8, whereas
the hs cells use the low-threshold nfet, so delay and leakage comparisons with
hs carry that difference.

### 3.1 Drivers

Each driver takes the fingers and sites it needs to meet its target, and no
more. The figures below are from the delay bench of `signoff run
signoff/undel.toml` on the committed views, at 0.1 ns input transition.

| Cell            | Stages and fingers | Load  | Target at tt | Rise, fall at tt   | Slower edge at ss |
|-----------------|--------------------|-------|--------------|--------------------|-------------------|
| undel__inv_2    | 1 stage, 3 fingers | 10 fF | 70 ps        | 66.2 ps, 60.1 ps   | 81.0 ps           |
| undel__clkbuf_4 | 2 and 4 fingers    | 40 fF | 170 ps       | 156.7 ps, 156.4 ps | 205.7 ps          |

Two fingers of undel__inv_2 missed 70 ps even with strapped sources (74.5 ps),
so the cell takes a third finger and 4 sites, one more than hs inv_2. In
undel__clkbuf_4 the two stages share a rail column, where the diffusion
steps from the input fingers' width to the output fingers', and net_a_b
reaches the output gates on a met1 trunk. With one input finger the cell
fits the 6 sites of hs clkbuf_4 but took 186.3 ps, and more output fingers
behind that one input finger only made it slower. A second input finger
meets the target in 7 sites. The rail columns of both drivers carry met1
straps, which took 0.5 ps off inv_2 and 1.1 to 1.2 ps off clkbuf_4 in
characterisation of the extracted drawings.

### 3.2 Delay cells

A delay cell is an input inverter, two delay stages and an output inverter
of drive 1, each stage in its own diffusion run. A delay stage is an inverter
whose nfet and pfet are each two devices in series with long channels, and
whose pull-up is pfet_01v8_hvt under hvtp, because the stage idles between
clock edges and leaks less that way. Both cells use the same structure and
differ in channel length, which is kept inside one model bin of the kit.
The figures below come from the same run at 0.1 ns input transition and 5 fF.

| Cell          | Stack depth | Channel length | Window at tt (faster, slower edge) | Measured at tt (fast, slow) | Slower edge at ss |
|---------------|-------------|----------------|------------------------------------|-----------------------------|-------------------|
| undel__dly2_1 | 2           | 0.27 um        | at least 500 ps, at most 650 ps    | 593.6 ps, 623.9 ps          | 953.3 ps          |
| undel__dly4_1 | 2           | 0.49 um        | at least 1000 ps, at most 1300 ps  | 1175.3 ps, 1218.7 ps        | 1955.8 ps         |

The input and output inverters of both cells put their output column
outermost, because the edge band leaves no pin on a cell's outer li1 track
(section 3.5). That lengthened the wires of a_b and X and added 12 to 27 ps
to each figure at tt against the drawing with the rail columns outermost.

The step from DLY2 to DLY4 was 581.7 ps on the nearer edge at tt and
899.5 ps at ss, against a limit of 1 ps, the resolution of the bench's time
step. A planted fault, `tests/faults/dly4_inner_node_cut.patch`, drops the
li1 trunk that joins the two delay stages of undel__dly4_1, and the sign-off
run must catch it in lvs.

The inner node of an off series stack drifts for hundreds of nanoseconds
after each edge, so a delay cell is faster when its input toggles quickly.
Liberty and the delay bench time every edge from the DC state. With the
input held for only 3 ns the delays were up to 4 % shorter in one-off
ngspice runs (design review, case D-4), and both cells stayed in their
windows.

### 3.3 Divider

undel__div2_1 is a static master-slave toggle flip-flop with local clock
inverters (ckb, ck). Each latch is a transmission gate followed by a gate
that takes the reset, with a clocked-inverter feedback. The master's gate is
a NAND with RESET_B and the slave's a NOR with the inverted reset (rst), so
Q clears at either clock level and stays cleared when RESET_B rises while CLK
is high. The master's input is the slave's node s1 and Q is an inverter of
s1. A pfet from VPWR to s1 and an nfet in series with the slave feedback's
pull-down, both gated by RESET_B, clear the slave directly, so the clear does
not wait for the reset inverter and the NOR. No node is dynamic, so the state
holds with CLK stopped at either level (`tests/test_div2_static.py`). The
transmission-gate latches were chosen over clocked-inverter latches from a
study on the schematic netlists at tt (`doc/div2_latch_study.md`).

The cell has 30 devices in 24 sites, one more than hs dfrtp_1. From left to
right it holds the reset inverter, the NOR and the output inverter, the slave
feedback closed by the clear devices, and one diffusion run with the master's
NAND, the slave transmission gate, the master transmission gate, the master
feedback and both clock inverters. The NAND shares its m2 column with the
slave transmission gate, both transmission gates share one s1 column, and
each clock inverter has two fingers. `doc/div2_drawings.md` gives every
drawing tried and why this one was kept. RESET_B reaches its gates through
three poly contacts, on the reset inverter, the clear devices and the NAND,
joined by a met1 trunk. A planted fault,
`tests/faults/div2_reset_contact_removed.patch`, leaves out the contact on
the reset inverter, where the RESET_B pin is labelled, and the sign-off run
must catch it in lvs.

The table below gives the named sizes, in um, from `spec/sizing.toml`.

| Devices                                   | nfet W       | pfet W       |
|-------------------------------------------|--------------|--------------|
| clock inverters, two fingers each         | wn_ck 0.84   | wp_ck 1.20   |
| master transmission gate                  | wn_tm 0.42   | wp_tm 0.42   |
| slave transmission gate                   | wn_tg 0.57   | wp_tg 0.96   |
| master NAND                               | wn_nand 0.84 | wp_nand 1.20 |
| clear devices                             | wn_clr 0.42  | wp_clr 0.64  |
| feedback, slave NOR, reset inverter       | wn 0.42      | wp 0.42      |
| output inverter                           | wn_q 0.64    | wp_q 1.20    |

The figures below are from characterisation of the extracted layout in the
run of `make update-views` for the settled divider stimulus of section 4, at
0.1 ns input transition and 5 fF. The target at tt is 250 ps on the slower edge of CLK to
Q, and at ss 2.5 times that. RESET_B to Q has a target of its own, 300 ps at
tt and 2.5 times that at ss, taken at the slower CLK level.

| Corner | CLK to Q rise | CLK to Q fall | RESET_B to Q | CLK capacitance | RESET_B capacitance |
|--------|---------------|---------------|--------------|-----------------|---------------------|
| tt     | 247 ps        | 237 ps        | 263 ps       | 6.06 fF         | 7.11 fF             |
| ss     | 350 ps        | 339 ps        | 358 ps       | 5.93 fF         | 6.99 fF             |

RESET_B to Q is given with CLK low, the slower clock level. With CLK high the
NAND also pulls s1 up through the open slave gate, so the clear is faster.

Internal energy at tt, from the same tables, is 60.6 fJ for a rising CLK
that raises Q, 52.8 fJ for one that lowers Q and 71.5 fJ for a falling CLK
(the mean of a fall with Q high and one with Q low), so one input clock
cycle takes 128.2 fJ on average, and 8.1 fJ more for a 5 fF load on Q. The
CLK pad sits on the rail column that the two clock inverters share, because
the edge band keeps li1 0.17 um from the sides. With the pad on the outer
column the cell needed 25 sites.

### 3.4 Layout back end

The gdstk back end draws what the cell's columns place, in three steps
behind `draw(cell, tech)`. `undel/layout/plan.py` turns the columns into
diffusion, gate lines, contact strips and gate pads, places them from left
to right at the least spacing that the kit's rules in `tech/sky130hs.toml`
allow, and lists each net's terminals with the met1 tracks they reach.
`undel/layout/route.py` joins the terminals of each net and knows nothing of
devices. `undel/layout/gdstk_backend.py` paints the result.

The cell has three li1 pad rows in the band between the diffusions. Whole
gates, gates with a device in one row and pads placed over a rail column use
the main row, whose li1 reaches the two met1 tracks over the band. A split
gate, whose two rows take different gate nets, is cut between the rows and
puts its nfet half's pad in the lower row and its pfet half's pad in the
upper row, each reaching one track. A pad's poly contact keeps 0.19 um
from the n diffusion below it and 0.235 um from the p diffusion above it,
which Magic asks for under licon.9 with psdm.5a, so a split gate's nfet is
at most 0.575 um wide and its pfet 0.99 um. A contact column whose rows hold
different nets keeps both strips 0.17 um clear of the band, so a pad may
sit beside it.

The router takes the nets in order of their left ends. A net takes an li1
trunk in the band when no other net's li1 lies within its span, and
otherwise the lowest free met1 track that all its terminals reach, or two
tracks joined at a terminal that reaches both. A search with backtracking,
limited to 20,000 choices, finds an assignment. When a net fits only
through a terminal that reaches too few tracks, the router asks the planner
to open a branch channel over that pad's gate or to take a split column's
strip into the band, and the planner widens the gap and plans again, at most
8 times. Every signal pin keeps a met1 track crossing that no internal met1
covers, and a pin whose li1 covers no crossing is joined in the band to its
nearest li1 track. A rail column may carry a met1 strap over its li1, with
mcon at the kit's pitch.

A series stack is laid as gates 0.21 um apart (poly spacing) with no contact
between them. hvtp encloses each hvt diffusion run by 0.18 um and stops
0.19 um inside the top edge, so that a flipped row keeps the 0.38 um hvtp
spacing. The hvt diffusion therefore ends at 2.96 um instead of 3.055 um,
and the widest hvt pfet is 1.12 um. Where a shared contact column joins
devices of different widths, the wider diffusion stops 0.25 um past its own
gate and 0.075 um from the other, which puts the two gates 0.475 um apart.
A column plan that can't be drawn, a net that can't be routed, a pin left
without a free crossing and a size that a corner's models reject are
refused with one line naming the cell and the column, device or net, before
any view of that cell is written. The size tables are written by `python -m
undel.sizes --report-only` into `build/sizes/` at the start of every build.

### 3.5 Edge band and hs neighbours

Every logic cell draws the same shapes near its side edges, so that it can
be placed beside any hs cell, in either flip, without a width or spacing
error across the junction. Within each layer's largest width or spacing rule
of a side edge, the band holds the shapes below and nothing else. The band
is symmetric, so a flipped cell shows the same band.

| Layer | Reach from the side | Shapes in the band                                   |
|-------|---------------------|------------------------------------------------------|
| nwell | 1.27 um (nwell.2a)  | y = 1.66 to 3.52 um, 0.19 um past the side           |
| nsdm  | 0.38 um (nsdm.1)    | y = -0.19 to 1.66 um                                 |
| psdm  | 0.38 um (psdm.1)    | y = 1.66 to 3.52 um                                  |
| npc   | 0.27 um (npc.2)     | y = 0.94 to 1.93 um                                  |
| hvtp  | 0.38 um (hvtp.2)    | none                                                 |
| li1   | 0.17 um (li.3)      | the rails only, 0.17 um wide on y = 0 and 3.33 um    |

The npc band runs from the lower pad row's npc to the upper one's. Every hs
npc that meets a side edge of the platform's GDS lies inside it or at least
0.27 um below it. Measured the same way, the earlier full-width band at
y = 1.22 to 1.59 um left npc necks down to 0.18 um beside 59 sides of 51 hs
cells. A diffusion
contact of an outer column keeps 0.09 um from the band's npc (licon.4). li1
keeps its whole spacing from the sides, so no pin can use the outermost li1
track of a cell. A pin's pad is therefore placed on a contact column between
its gates where one is free, and a cell whose pins or hvtp still reach into
the band takes an empty site at a side. The delay cells put the output column
of their input and output inverters outermost for the same reason. No cell
of the library needed the extra site. The back end refuses a drawing whose
band differs from the template's (`undel/layout/band.py`).

The tap cell is the exception. A tap of one site has its tap implants and
the li1 of its taps inside the band's reach, as the kit's taps do, and a tap
that held the band would need three sites. `tests/test_edge_band.py` keeps
the tap's case as a listed miss.

`python -m undel.neighbours` reads the platform's hs LEF for every core cell
and the hs GDS for its shapes, and measures each cell side against every
distinct Undel edge (the band and the tap's edge). For each rule of the table
it finds the hs side that leaves the least width or the least space across
the junction, reading each layer as far as its rule reaches, and it stops
with one line when any hs side breaks a rule. The cells it finds are the
abutment neighbours that `signoff/undel.toml` includes from the generated
`signoff/abuts.toml`. The script also counts the side-by-side junctions of a
sign-off run, 2n² + n(4k + 1) for n row cells and k neighbours, and stops
when the list would take a run past 500.

## 4 Characterisation

Every logic cell is characterised at the two corners below, on the netlist
that `signoff extract` writes with wire resistance and capacitance. The tap
cell is written into Liberty with its area and power pins only.

| Corner | Models (kit section) | VDD    | Temperature | Liberty                        |
|--------|----------------------|--------|-------------|--------------------------------|
| tt     | tt                   | 1.80 V | 25 C        | lib/undel__tt_025C_1v80.lib    |
| ss     | ss                   | 1.60 V | 100 C       | lib/undel__ss_100C_1v60.lib    |

The tables are 7 input transitions by 7 loads. Transitions run from 0.01 to
1.5 ns. Loads run from 0.5 to 120 fF for a drive of 1 and scale with the
drive, so undel__inv_2 takes 1 to 240 fF and undel__clkbuf_4 2 to 480 fF.
The delay cells are characterised with a longer wait after each edge (2 ns
for DLY2 and 4 ns for DLY4), so that their output settles within each
simulated window at ss.
The input is a straight ramp whose 20 to 80 % time is the index value. Delays
are taken at 50 % of VDD, transitions between 20 and 80 %. Internal energy is
the charge drawn from VPWR times VDD over the event, less leakage over the
same window and less C·V² of the load on a rising output. Input capacitance
is the input charge over the swing at 0.1 ns and the fourth load of the
table. Leakage is given for every input state.

The divider's state lives only in a transient, so each table point of
undel__div2_1 is one transient from the DC state with RESET_B low and CLK
low. RESET_B is released, three rising and two falling CLK edges follow, and
RESET_B falls at the end, each edge a ramp of the point's transition. The
first two rising edges give CLK to Q rising and falling, and the last edge
gives the clear arc, indexed by the RESET_B transition. The energy of a
rising CLK goes in Q's tables for CLK, that of a falling CLK in pin CLK and
that of the release in pin RESET_B, so each event is counted once. Every
edge is given the ramp and 2.5 ns before the next one, so that each edge
starts from a settled cell. After a CLK fall the master's transmission gate
shares m1 with s1, and the slave's feedback pulls s1 back through three
series nfets, which takes about 2 ns at ss. The release is given 2.5 ns more
because the cell draws current for nanoseconds after it, an edge that moves
Q 0.05 ns a fF more and the clear 1.5 ns more. The reader checks that Q is
within 1 % of its rail at the end of every window. The transient's step is
bounded at 10 ps, because the corners of the stimulus are breakpoints at
which ngspice steps finely through each ramp.
Leakage is taken in each of the six states of CLK, RESET_B and Q, held for
20 us in one more transient. The characteriser stops with one line, and
writes nothing for that corner, when reset never clears Q, Q does not
toggle on a rising CLK or any event ends with Q away from a rail. Sign-off re-simulates the divider's delays but not its
pin energies, so `tests/test_div2_energy.py` compares them at 0.1 ns and
5 fF with a second simulation of its own stimulus, within 3 %.
`tests/test_div2_settled_ss.py` holds the ss clear at 0.01 ns and 0.5 fF and
at 0.1 ns and 5 fF, and CLK to Q fall at 0.01 ns and 0.5 fF, to a second
simulation in which every edge comes 4 ns after the one before, within 5 %
or 2 ps. The same test checks that s1 is within 1 mV of ground at the
moment the characteriser's next edge would start after a CLK fall.

### 4.1 Divider constraints

The constraints of undel__div2_1 are found by searches in a make target of
their own for each corner (`build/constraints/CORNER/undel__div2_1/`), which
drive one interactive ngspice session through a pipe (`undel.char
constraints`). Each search runs one transient for each value it tries, from
the DC state with RESET_B low and CLK low, on the same extracted netlist with
10 fF on Q and every edge a straight ramp. The transient's step is bounded at
20 ps, against 10 ps for the delay tables: that took a third off the
searches' time at ss and moved their boundaries by at most 1.2 ps, but for
the RESET_B pulse with CLK high (8.7 ps), whose push-out grows slowly. A value is measured between the 50 %
points of the two edges. Every constraint here is safer at a larger value.

A search starts from its neighbour's boundary with a bracket of 25 ps, doubles
the bracket (one new point at a time, at most 6 times) only while both ends
agree, and bisects to 0.1 ps. It may run 22 transients. The cell fails at a
value where it does not do what the case asks, or where a delay of Q that the
case measures leaves its settled value by more than 5 % or 2 ps, whichever is
less. The settled value is taken from the same case with the constraint
relaxed to 2 ns. Q away from both levels at the end of a window is a late
edge, which fails, and the case is run once more with a window 4 times as long
before the cell is said never to settle. The boundary is the least working
value, and Liberty gets it moved to its safe side by min(2 ps, 0.15 |b|).

The cases are given in the table below.

| Constraint | Case | Works when |
|---|---|---|
| recovery_rising | RESET_B rises the value before CLK | Q rises on that CLK edge, in time |
| removal_rising | RESET_B rises the value after CLK | Q stays under 10 % of VDD |
| CLK high pulse | a CLK high pulse from Q at 0 and from Q at 1 | Q toggles on its rise, in time |
| CLK low pulse | a CLK low pulse from Q at 0 and from Q at 1 | Q toggles on the rise that ends it, in time |
| RESET_B low pulse | a RESET_B low pulse from Q at 1, with CLK low and with CLK high | Q clears in time, and the next CLK rise sets Q in time |
| min_period | 2 cycles with the least CLK high, 2 with the least CLK low, and one rise more | Q toggles on every rise, each in time against the same rise at a 2 ns period |

Recovery and removal are 3 by 3 tables of RESET_B transition by CLK
transition at 0.01, 0.1 and 1.5 ns. The pulse widths and min_period are taken
at 0.1 ns. A CLK pulse width is the wider of its two Q states. The RESET_B
pulse differs between the CLK levels by more than the 30 % that sign-off
allows, so Liberty gives it for each level with a `when`. The least period is
searched from the sum of the written CLK widths.

The table below gives the boundaries and the written values at the 0.1 ns
point, from the constraint searches of the run of `make update-views` for the
settled divider stimulus of section 4, which wrote the Liberty files in
`lib/`. The full tables are in those files.

| Constraint | tt boundary | tt written | ss boundary | ss written |
|---|---|---|---|---|
| recovery_rising | 28.9 ps | 30.9 ps | 108.2 ps | 110.2 ps |
| removal_rising | 53.0 ps | 55.0 ps | 67.8 ps | 69.8 ps |
| CLK high pulse | 211.5 ps | 213.5 ps | 319.2 ps | 321.2 ps |
| CLK low pulse | 322.1 ps | 324.1 ps | 522.0 ps | 524.0 ps |
| RESET_B low pulse, CLK low | 298.5 ps | 300.5 ps | 371.6 ps | 373.6 ps |
| RESET_B low pulse, CLK high | 206.2 ps | 208.2 ps | 244.4 ps | 246.4 ps |
| min_period | 809.9 ps | 811.9 ps | 1185.5 ps | 1187.5 ps |

min_period is set by toggling, not by the pulse widths, whose written sum is
537.6 ps at tt: below 809.9 ps at least one rise of the case toggles Q more
than 2 ps later than the same rise at a 2 ns period. The bench
`undel.periodbench` (rows in `signoff/period.toml`) runs the divider at the
committed min_period for 16 cycles at each duty extreme at tt and ss and
counts the toggles. `tests/test_div2_constraint_sim.py` checks the recovery at
0.1 ns and min_period against second simulations with their own stimulus.

With a slow clock the recovery is large: boundaries of 536.4 and 562.7 ps at
tt in the same run, for RESET_B transitions of 0.01 and 0.1 ns with 1.5 ns on
CLK, where the first drawing had -154 and -131 ps. In a probe of the extracted
cell at tt with 10 fF on Q, CLK to Q grew by 1.1 ps with RESET_B released 600
ps before the clock's 50 % point and by 4.6 ps at 400 ps, and a copy of the
netlist without the clear pfet gave the same growth, so the 2 ps push-out rule
sets these points. The growth was not traced further.

The CLK pulse widths are a `min_pulse_width` timing group from CLK to itself,
which sign-off simulates. OpenSTA of the flow's OpenROAD does not return from
its generated-clock search when a generated clock's `-source` is the
divider's own CLK pin, because it goes round that arc, and pin attributes
`min_pulse_width_high` and `min_pulse_width_low` do the same. A design that
derives a clock from Q must name the master clock's source point instead, as
`block/constraint.sdc` does (the clk port, or the Q of the stage before).

### 4.2 Verilog and benches

Verilog path delays are read from the tt Liberty at each cell's target
condition in `spec/targets.toml`. The same file feeds the delay bench
`benches/delay.sp` and its rows in `signoff/targets.toml`, both generated by
`undel.delaybench`. A flop with a clear target is placed twice more in the
bench, once cleared with its clock low and once with it high, each after a
rising clock edge has set Q, and the clear figure is the slower of the two.

## 5 Block

`block/` holds a clock-distribution block built from every row cell: a tree of
undel__clkbuf_4, inverted outputs, a strobe path through undel__inv_2,
undel__dly2_1 and undel__dly4_1, a ripple chain of three undel__div2_1 clocked
from one leaf of the tree (each Q clocking the next, RESET_B from the port
reset_b, outputs clk_div[2:0]), and undel__tap_1 in every row. `make block` runs it through OpenROAD-flow-scripts
on the sky130hs platform in `build/block/` (`python -m undel.block run`), with
one core and OR_SEED 1, and `signoff run` judges the routed block's DRC, LVS
and use of every row cell. The run checks that every instance of `block/block.v`
is in the final DEF and that no hs cell other than fill was added. Its timing,
area and cell counts are written to `block/README.md`.

The stock flow needs the settings below, each with its reason in
`block/config.mk`.

| Setting                       | Reason                                                       |
|-------------------------------|--------------------------------------------------------------|
| TAPCELL_TCL                   | the platform names the hs tap after the design's file is read |
| GPL_TIMING_DRIVEN = 0         | timing-driven placement removes buffers                      |
| set_dont_touch on undel__*    | the floorplan's unbuffer and later resizing                  |
| PRE_PDN_TCL, POST_PDN_TCL     | global_connect skips an instance marked do not touch         |
| DONT_BUFFER_PORTS = 1         | port buffers would be hs cells                               |
| DONT_USE_CELLS                | every hs cell but fill_1, _2, _4 and _8, which have no devices |
| PRE_RESIZE_TCL                | a slew and capacitance check stands in for repair_design     |
| PRE_CTS_TCL                   | clock-tree synthesis is left out until the library has a data buffer |
| POST_FINAL_REPORT_TCL         | the divider and reset paths for `block/README.md` (`block/paths.tcl`) |
| KLAYOUT_TECH_FILE             | the platform's file loses every routed wire in KLayout 0.30  |

The resizer takes no cell whose name holds clkbuf as a data buffer, and the
library has no other buffer until undel__buf_8, so repair_design and
clock_tree_synthesis would stop with RSZ-0022. Both stand on
`signoff/pending` until then. The sky130hs technology file of the flow names
its LEF/DEF layers with the keys of an older KLayout, so `undel.block` writes
a copy in `build/block/` with the reader options of the flow's sky130hd file,
which has the same layer map.

## 6 Use in an OpenROAD-flow-scripts design

The cells are placed in a design on the sky130hs platform by adding their LEF
(`cells/*/*.lef`) to ADDITIONAL_LEFS and the tt Liberty
(`lib/undel__tt_025C_1v80.lib`) to ADDITIONAL_LIBS in the design's
`config.mk`. The delay cells undel__dly2_1 and undel__dly4_1 carry the
Liberty `cell_footprint` DLY. OpenROAD's hold repair takes only buffers whose
footprint contains DEL, DLY or dlygate, so it can take the delay cells.

OpenROAD's resizer drops buffers from its list by footprint only when one
footprint holds more than half of the usable buffers. That is the case for
the hs tt Liberty alone (7 of 13 are buf), but not with the Undel file read
as well (7 of 15). The port buffer must therefore be named in `config.mk`,
because buffer_ports otherwise takes undel__dly2_1, as it did for every port
of the flow's gcd design with the library added (Undel architecture, section
12.1):

```make
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hs__buf_1
```

sky130_fd_sc_hs__buf_1 is the smallest hs buffer.
`tests/test_openroad_cells.py` runs the installed OpenROAD on three hs flops
with a hold race, both tt Liberty files and both LEF sets, and gives the
choices below.

| Step                                      | With the footprint                 | Without it                       |
|-------------------------------------------|------------------------------------|----------------------------------|
| buffer_ports with BUFFER_PORTS_ARGS above | 2 sky130_fd_sc_hs__buf_1           | 2 sky130_fd_sc_hs__buf_1         |
| repair_timing -hold                       | 1 undel__dly4_1                    | 4 sky130_fd_sc_hs__dlygate4sd3_1 |
| buffer list of repair_design              | 10 cells, undel__dly2_1 among them | the same 10 cells                |

The buffer list of repair_design holds sky130_fd_sc_hs__buf_4, buf_16,
bufbuf_8 and bufbuf_16, the hs delay cells dlygate4sd1_1, dlygate4sd2_1,
dlygate4sd3_1, dlymetal6s4s_1 and dlymetal6s6s_1, and undel__dly2_1, so
repair_design may insert delay cells as data buffers in a design that reads
both libraries. No attribute of the Undel Liberty keeps a delay cell off this
list and leaves it to hold repair, because `dont_use` removes a cell from
both. The case stands as a listed miss
(`test_buffer_list_holds_no_undel_delay_cell`).

## 7 Files

The repository is laid out as follows.

| Path                 | Holds                                                    |
|----------------------|----------------------------------------------------------|
| `undel/`             | cell description, back ends, schematic and view writers |
| `tech/sky130hs.toml` | row template and rules, checked against the platform     |
| `spec/`              | device sizes and delay targets                           |
| `cells/CELL/`        | committed CDL, LEF and Verilog, each naming its generator |
| `lib/`               | committed Liberty at tt and ss, written by `undel.char`  |
| `benches/`           | delay bench (generated) and the step-cost probe          |
| `block/`             | routed block: netlist, constraints, flow settings and its report |
| `signoff/`           | sign-off configuration, generated target rows and pending list |
| `doc/`               | design review table, the divider's latch study and its drawings |
| `tests/`             | pytest suite; own inputs in `tests/cases/`, taken files in `tests/fixtures/`, planted faults in `tests/faults/` |

GDS, extraction output, waveforms, SPEF, DEF and logs are never committed.
