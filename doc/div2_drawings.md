# undel__div2_1 drawings

## 1 Design

undel__div2_1 is a static master-slave toggle flip-flop with local clock
inverters (ckb, ck), a transmission gate into each latch and a clocked
inverter feedback in each latch. The master's gate is a NAND with RESET_B
(node m2) and the slave's gate a NOR with the inverted reset rst (node s2).
The slave node s1 feeds the master and Q = !s1.

The second drawing adds a direct clear of the slave. A pfet from VPWR to s1
(MPs) and an nfet in series with the slave feedback's pull-down (MNg3) are
both gated by RESET_B, so the clear no longer waits for the reset inverter,
the NOR and the feedback's two series pfets. The NAND and the NOR stay, so
RESET_B acts in both latches, and no node is dynamic with CLK stopped at
either level.

The cell is 24 sites wide (11.52 um). Its column plan, from left to right,
is the reset inverter, the NOR and the output inverter, the slave feedback
closed by the clear devices, and one diffusion run that holds the master's
NAND, the slave transmission gate, the master transmission gate, the master
feedback and both clock inverters. The NAND shares its m2 column with the
slave transmission gate, and both transmission gates share one s1 column.
Each clock inverter has two fingers. RESET_B reaches its gates through
three poly contacts (reset inverter, clear devices, NAND), joined by one
met1 trunk.

The sizes are given in the table below, in um, from `spec/sizing.toml`.

| Devices                                   | nfet W      | pfet W        |
|-------------------------------------------|-------------|---------------|
| CLK and ck inverters, each of two fingers | wn_ck 0.84  | wp_ck 1.20    |
| master transmission gate                  | wn_tm 0.42  | wp_tm 0.42    |
| slave transmission gate                   | wn_tg 0.57  | wp_tg 0.96    |
| master NAND                               | wn_nand 0.84 | wp_nand 1.20 |
| clear devices                             | wn_clr 0.42 | wp_clr 0.64   |
| feedback, NOR, reset inverter             | wn 0.42     | wp 0.42       |
| output inverter                           | wn_q 0.64   | wp_q 1.20     |

The slave transmission gate is a split gate, whose pad rows limit it to
0.575 um of nfet and 0.99 um of pfet. A single clock inverter finger is
limited by the rows to 0.84 / 1.20 um, so the clock inverters grow by
fingers.

## 2 Results

The figures below are from characterisation of the extracted layout in the
run of `make update-views` for the settled divider stimulus (README,
section 4), at 0.1 ns input transition and 5 fF on Q. The edge band (README,
section 3.5) keeps li1 0.17 um from the sides, so the CLK pad moved from the
outer rail column to the rail column that the two clock inverters share. As
first landed, with the pad outside, the drawing gave 239 / 241 ps at tt and
122.0 fJ a cycle. Those figures and the first drawing's column were taken
when an edge that left Q still was given only its ramp and 0.5 ns, which
cut off part of the energy of a falling CLK. The targets are
250 ps on the slower edge of CLK to Q and 300 ps
for RESET_B to Q at the slower CLK level, at tt, and 2.5 times each at ss.

| Figure                                | tt           | ss           | First drawing, tt |
|---------------------------------------|--------------|--------------|-------------------|
| CLK to Q, rise / fall                 | 247 / 237 ps | 350 / 339 ps | 283 / 267 ps      |
| RESET_B to Q, CLK low (Liberty arc)   | 263 ps       | 358 ps       | 728 ps            |
| Internal energy per input clock cycle | 128.2 fJ     | 102.7 fJ     | 104.3 fJ          |
| CLK capacitance                       | 6.06 fF      | 5.93 fF      | 3.07 fF           |
| RESET_B capacitance                   | 7.11 fF      | 6.99 fF      | 4.17 fF           |
| Area                                  | 38.36 um2    |              | 36.76 um2         |

The energy per input clock cycle is the mean of the Liberty's CLK rise
energies for a rising and a falling Q plus the CLK fall energy, at 0.1 ns
and 5 fF, with the load's own C V^2 left out. The faster CLK to Q is paid
for in clock inverter fingers, which double the CLK capacitance.

## 3 Method of the drawings tried

Each drawing below was one cell variant with its own name, drawn by the
gdstk back end, extracted with every other variant of its batch by one
`signoff extract` call, and simulated in one ngspice session at tt (tt
models, 1.80 V, 25 C) with the stimulus of the delay bench: 0.1 ns ramps
(20 to 80 %), 5 fF on Q, RESET_B released at 1 ns and CLK rising at 3, 7
and 11 ns. The first rise times Q rising and the second Q falling. The
clear with CLK low was timed from a RESET_B fall at 15 ns, after CLK fell
at 13 ns with Q high, and the clear with CLK high from a RESET_B fall at
12 ns in a second instance. The energy is the VPWR charge from 2.9 to
10.9 ns (two input cycles) times VDD, halved, less the 8.1 fJ that 5 fF on
Q takes each cycle. The wiring capacitance of a net is the sum of every
capacitor of the extracted netlist with a terminal on a piece of that net,
so that a coupling capacitor counts in full for each of its two nets. The
batch scripts and decks were scratch files under build/ and are not in the
repository. The same probe gave 283.1 / 267.2 ps for the committed first
drawing, against 282.8 / 267.2 ps from the sign-off delay bench.

A drawing is named by its parts from left to right, each separated from
the next by a diffusion break unless their facing contact columns are the
same, in which case they share the column. A tilde mirrors a part. The
parts are given in the table below.

| Part    | Columns                                                                 |
|---------|-------------------------------------------------------------------------|
| rst     | reset inverter                                                          |
| outnor  | output inverter and NOR sharing a rail (outnor2: two output fingers)    |
| onor, qinv | the NOR alone, the output inverter alone                             |
| sfb     | slave feedback, then the clear devices as one gate, s1 at both ends     |
| sfbn    | slave feedback ending at ng2, without the clear devices                 |
| sfb3, sfb1r | slave feedback with its series reset nfet under the reset inverter's pfet, or alone in its row |
| gsr     | clear devices sharing a rail with the reset inverter                    |
| rs, rsn | the reset inverter's nfet and the clear pfet as one gate, beside the series reset nfet (rs) or the NAND (rsn) |
| tg      | master and slave transmission gates sharing one s1 column               |
| tg1, tg2 | master or slave transmission gate alone                                |
| tga, tgb, tgx, tg1s | transmission gates with their n and p halves from different latches, or with the clear pfet |
| nand1   | NAND with m2 in separate n and p contacts                               |
| nand2   | NAND with a joined m2 column at one end                                 |
| mfb     | master feedback                                                         |
| clk     | ck inverter beside the CLK inverter on a shared rail                    |
| c0, c1  | CLK inverter or ck inverter alone (c02, c12, c12b: two fingers)         |
| clkx, clky | ck inverter beside a two-finger CLK inverter, or both of two fingers |
| sfbo    | slave feedback of the first drawing, without the clear devices          |

Rows P3 to P6 are the first drawing's circuit, without the clear devices,
and serve to weigh a change of placement or fingers by itself. Straps are
counted on the rail columns of the first drawing from the left, from 0. The sizes
column gives the CLK inverter and the ck inverter (fingers x nfet / pfet),
the NAND's pfets, the slave transmission gate (nfet / pfet), the output
inverter (fingers x nfet / pfet) and the clear pfet, in um. Every other
size is the one in section 1.

## 4 Drawings tried

The table below gives every drawing of the batches P1 to P15, run on
2026-12-21. A drawing that the back end refused could not be routed or
drawn (the router found no track assignment within its search count, or a
pad row was too narrow for the device). Times are in ps, energies in fJ,
capacitances in fF.

| Run | Parts | Sizes | Sites | CLK to Q rise | CLK to Q fall | Clear, CLK low | Clear, CLK high | Energy per cycle | s1 | ck | ckb | m2 |
|-----|-------|-------|-------|---------------|---------------|----------------|-----------------|------------------|----|----|-----|----|
| P1-h01 | rst outnor ~sfb tg nand2 mfb ~clk | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 291.5 | 274.2 | 266.9 | 194.7 | 117.5 | 2.98 | 3.97 | 4.65 | 2.32 |
| P1-h02 | rst outnor ~sfb tg nand2 mfb c1 ~c0 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 298.8 | 274.2 | 267.0 | 194.2 | 117.7 | 2.98 | 4.00 | 4.62 | 2.24 |
| P2-s00 | outnor sfb3 rsn ~tg2 ~tg1 mfb clk | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 296.7 | 304.2 | 263.8 | 198.2 | 116.3 | 3.56 | 4.62 | 4.04 | 2.49 |
| P2-s01 | outnor sfb3 rsn ~tg2 ~tg1 mfb clk | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 296.8 | 281.3 | 266.3 | 187.0 | 117.6 | 3.56 | 4.63 | 4.04 | 2.50 |
| P2-s02 | outnor sfb3 rsn ~tg2 ~tg1 mfb clk | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.84/1.20, 1x0.64/1.20, 0.64 | refused | | | | | | | | | |
| P2-s03 | outnor sfb3 rsn ~tg2 ~tg1 mfb clk | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, 0.42 | 24 | 295.7 | 302.4 | 328.8 | 234.4 | 116.1 | 3.55 | 4.62 | 4.04 | 2.49 |
| P2-s04 | outnor sfb3 rsn ~tg2 ~tg1 mfb clk | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.84/1.20, 1x0.64/1.20, 0.64 | refused | | | | | | | | | |
| P2-s05 | outnor sfb3 rsn ~tg2 ~tg1 mfb clk | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.42/0.84, 0.64 | 24 | 304.7 | 314.7 | 274.3 | 209.6 | 114.3 | 3.59 | 4.62 | 4.04 | 2.49 |
| P2-s06 | outnor sfb3 rsn ~tg2 ~tg1 mfb clk | 1x0.84/1.20, 1x0.42/0.64, 0.84, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 334.8 | 302.6 | 263.5 | 197.5 | 112.7 | 3.56 | 4.62 | 4.15 | 2.49 |
| P2-s07 | outnor sfb3 rsn ~tg2 ~tg1 mfb clk | 1x0.84/1.20, 1x0.64/0.96, 0.84, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 308.0 | 302.9 | 263.7 | 197.9 | 114.4 | 3.56 | 4.62 | 4.09 | 2.49 |
| P3-o00 | first drawing | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | 23 | 283.1 | 267.2 | 729.1 | 331.7 | 107.2 | 3.01 | 3.44 | 3.58 | 3.03 |
| P3-o01 | first drawing, straps on rail columns  | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | refused | | | | | | | | | |
| P4-o10 | first drawing, straps on rail columns 0 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | 23 | 282.5 | 266.7 | 729.5 | 331.8 | 107.3 | 3.02 | 3.44 | 3.60 | 3.03 |
| P4-o11 | first drawing, straps on rail columns 1 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | 23 | 280.4 | 269.0 | 726.3 | 335.9 | 106.5 | 3.00 | 3.58 | 3.61 | 3.28 |
| P4-o12 | first drawing, straps on rail columns 2 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | 23 | 280.7 | 269.6 | 726.2 | 336.3 | 106.5 | 3.00 | 3.58 | 3.61 | 3.28 |
| P4-o13 | first drawing, straps on rail columns 3 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | refused | | | | | | | | | |
| P4-o14 | first drawing, straps on rail columns 4 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | 23 | 281.3 | 271.8 | 734.9 | 331.9 | 106.7 | 3.02 | 3.65 | 3.61 | 2.93 |
| P4-o15 | first drawing, straps on rail columns 5 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | 23 | 279.9 | 273.2 | 732.9 | 335.3 | 106.3 | 2.99 | 3.56 | 3.61 | 2.94 |
| P4-o20 | first drawing, straps on rail columns 0,3 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | refused | | | | | | | | | |
| P4-o21 | first drawing, straps on rail columns 0,1,3 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | refused | | | | | | | | | |
| P4-o22 | first drawing, straps on rail columns 0,1,3,5 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | refused | | | | | | | | | |
| P5-p00 | ~c0 outnor sfbo tg2 ~c1 ~tg1 mfb rst nand1 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | 23 | 283.1 | 267.2 | 729.1 | 331.7 | 107.2 | 3.01 | 3.44 | 3.58 | 3.03 |
| P5-p01 | outnor sfbo tg2 ~clk ~tg1 mfb rst nand1 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | refused | | | | | | | | | |
| P5-p02 | outnor sfbo tg2 clk ~tg1 mfb rst nand1 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | refused | | | | | | | | | |
| P5-p03 | clk outnor sfbo tg2 ~tg1 mfb rst nand1 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, none | 24 | 308.7 | 290.1 | 726.4 | 330.4 | 119.8 | 2.97 | 5.07 | 4.63 | 2.46 |
| P6-q01 | ~c0 outnor2 sfbo tg2 ~c1 ~tg1 mfb rst nand1 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 2x0.42/0.60, none | 24 | 285.0 | 263.8 | 729.8 | 325.6 | 108.0 | 3.45 | 3.44 | 3.60 | 3.03 |
| P6-q02 | ~c0 outnor2 sfbo tg2 ~c1 ~tg1 mfb rst nand1 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 2x0.42/0.84, none | 24 | 272.6 | 275.9 | 754.4 | 335.9 | 109.4 | 3.42 | 3.44 | 3.61 | 3.03 |
| P6-q03 | c02 outnor2 sfbo tg2 ~c1 ~tg1 mfb rst nand1 | 2x0.42/0.60, 1x0.84/1.20, 0.84, 0.54/0.96, 2x0.42/0.60, none | 24 | 287.9 | 267.0 | 731.0 | 325.7 | 107.2 | 3.47 | 3.44 | 3.62 | 3.03 |
| P6-q04 | c02 outnor2 sfbo tg2 ~c1 ~tg1 mfb rst nand1 | 2x0.60/0.84, 1x0.84/1.20, 0.84, 0.54/0.96, 2x0.42/0.60, none | 24 | 276.0 | 254.7 | 730.6 | 325.7 | 109.1 | 3.47 | 3.44 | 3.63 | 3.03 |
| P6-q05 | ~c0 outnor2 sfbo tg2 c12b ~tg1 mfb rst nand1 | 1x0.84/1.20, 2x0.42/0.60, 0.84, 0.54/0.96, 2x0.42/0.60, none | 25 | 305.5 | 261.4 | 738.1 | 328.4 | 114.5 | 3.60 | 4.06 | 4.07 | 3.17 |
| P6-q06 | c02 outnor2 sfbo tg2 c12b ~tg1 mfb rst nand1 | 2x0.42/0.60, 2x0.42/0.60, 0.84, 0.54/0.96, 2x0.42/0.60, none | 25 | 308.8 | 265.5 | 739.7 | 328.9 | 113.7 | 3.62 | 4.06 | 4.09 | 3.17 |
| P7-g00 | ~c0 outnor ~gsr ~sfbn tg2 ~c1 ~tg1 mfb nand1 | 1x0.84/1.20, 1x0.84/1.20, 0.84, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 290.8 | 291.2 | 269.6 | 203.4 | 108.4 | 3.57 | 3.57 | 4.14 | 2.88 |
| P7-g01 | ~c0 outnor ~gsr ~sfbn tg2 ~c1 ~tg1 mfb nand1 | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 290.7 | 271.9 | 271.8 | 191.7 | 109.7 | 3.57 | 3.57 | 4.14 | 2.89 |
| P7-g02 | c02 outnor2 ~gsr ~sfbn tg2 ~c1 ~tg1 mfb nand1 | 2x0.60/0.84, 1x0.84/1.20, 0.84, 0.54/0.96, 2x0.42/0.60, 0.64 | 26 | 284.6 | 277.5 | 262.9 | 195.6 | 110.6 | 4.02 | 3.57 | 4.22 | 2.88 |
| P7-g03 | c02 outnor2 ~gsr ~sfbn tg2 ~c1 ~tg1 mfb nand1 | 2x0.60/0.84, 1x0.84/1.20, 1.20, 0.54/0.96, 2x0.42/0.60, 0.64 | 26 | 284.5 | 258.1 | 265.2 | 184.1 | 111.9 | 4.02 | 3.57 | 4.22 | 2.89 |
| P7-g04 | c02 outnor2 ~gsr ~sfbn tg2 ~c1 ~tg1 mfb nand1 | 2x0.60/0.84, 1x0.84/1.20, 1.20, 0.54/0.96, 2x0.42/0.84, 0.64 | 26 | 271.3 | 268.0 | 272.5 | 190.0 | 113.3 | 3.99 | 3.57 | 4.23 | 2.89 |
| P7-g05 | c02 outnor2 ~gsr ~sfbn tg2 ~c1 ~tg1 mfb nand1 | 2x0.60/0.84, 1x0.84/1.20, 1.20, 0.54/0.96, 2x0.42/0.84, 0.42 | 26 | 270.5 | 266.8 | 331.4 | 212.5 | 113.1 | 3.99 | 3.57 | 4.23 | 2.89 |
| P8-k01 | ~gsr ~outnor ~sfbn ~tg1 ~clk tg2 mfb nand1 | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 283.6 | 270.5 | 291.6 | 196.0 | 109.6 | 3.75 | 3.12 | 3.28 | 2.33 |
| P8-k02 | ~gsr outnor ~sfbn tg ~c1 ~c0 mfb nand1 | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 26 | 284.5 | 264.5 | 277.1 | 189.1 | 110.2 | 2.89 | 2.77 | 3.91 | 2.51 |
| P8-k03 | rst outnor ~sfb tg ~clk mfb ~nand2 | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 26 | 281.5 | 265.2 | 273.5 | 184.9 | 112.6 | 3.07 | 3.17 | 3.69 | 2.60 |
| P8-k04 | outnor ~gsr ~sfbn c1 ~tg mfb nand1 c0 | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 289.1 | 268.4 | 269.5 | 192.6 | 111.0 | 3.40 | 3.25 | 4.00 | 2.80 |
| P9-m01 | rst outnor2 ~sfb tg clkx mfb ~nand2 | 2x0.60/0.84, 1x0.84/1.20, 1.20, 0.54/0.96, 2x0.42/0.84, 0.64 | 27 | 263.1 | 258.7 | 274.6 | 184.2 | 116.5 | 3.34 | 3.30 | 3.82 | 2.71 |
| P9-m02 | rst outnor2 ~sfb tg ~clkx mfb ~nand2 | 2x0.60/0.84, 1x0.84/1.20, 1.20, 0.54/0.96, 2x0.42/0.84, 0.64 | refused | | | | | | | | | |
| P9-m03 | rst outnor ~sfb tg ~clkx mfb ~nand2 | 2x0.60/0.84, 1x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | refused | | | | | | | | | |
| P9-m04 | rst outnor2 ~sfb tg ~clk mfb ~nand2 | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.54/0.96, 2x0.42/0.84, 0.64 | 26 | 272.1 | 268.4 | 274.2 | 183.8 | 114.6 | 3.34 | 3.17 | 3.69 | 2.60 |
| P9-m05 | ~gsr outnor2 ~sfbn tg ~c1 c02 mfb nand1 | 2x0.60/0.84, 1x0.84/1.20, 1.20, 0.54/0.96, 2x0.42/0.84, 0.64 | 28 | 264.1 | 256.1 | 276.1 | 185.9 | 113.5 | 3.23 | 2.87 | 3.97 | 2.64 |
| P9-m06 | rst outnor2 ~sfb tg clky mfb ~nand2 | 2x0.60/0.84, 2x0.60/0.84, 1.20, 0.54/0.96, 2x0.42/0.84, 0.64 | 27 | 255.2 | 260.9 | 274.8 | 184.7 | 122.1 | 3.34 | 3.43 | 4.30 | 2.72 |
| P10-n01 | rst outnor ~sfb tg clky mfb ~nand2 | 2x0.60/0.84, 2x0.60/0.84, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 27 | 264.4 | 259.6 | 274.0 | 185.7 | 120.1 | 3.07 | 3.43 | 4.30 | 2.72 |
| P10-n02 | rst outnor ~sfb tg clky mfb ~nand2 | 2x0.60/0.84, 2x0.60/0.84, 1.20, 0.54/0.96, 1x0.74/1.20, 0.64 | 27 | 266.6 | 253.4 | 268.8 | 180.7 | 120.4 | 3.06 | 3.43 | 4.30 | 2.72 |
| P10-n03 | rst outnor ~sfb tg clky mfb ~nand2 | 2x0.60/0.84, 2x0.50/0.70, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 28 | 269.6 | 255.9 | 271.3 | 184.6 | 119.2 | 2.93 | 3.45 | 4.42 | 2.83 |
| P10-n04 | rst outnor ~sfb tg clky mfb ~nand2 | 2x0.70/1.00, 2x0.60/0.84, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 28 | 258.3 | 248.1 | 271.1 | 184.7 | 122.7 | 2.93 | 3.45 | 4.39 | 2.84 |
| P10-n05 | rst outnor2 ~sfb tg clky mfb ~nand2 | 2x0.60/0.84, 2x0.60/0.84, 1.20, 0.54/0.96, 2x0.42/0.74, 0.64 | 27 | 258.5 | 257.0 | 271.8 | 182.4 | 121.6 | 3.36 | 3.43 | 4.30 | 2.72 |
| P10-n06 | rst outnor2 ~sfb tg clky mfb ~nand2 | 2x0.60/0.84, 2x0.60/0.84, 1.20, 0.54/0.96, 2x0.42/0.84, 0.54 | 27 | 254.8 | 260.3 | 300.8 | 194.5 | 122.1 | 3.34 | 3.43 | 4.30 | 2.72 |
| P10-n07 | rst outnor2 ~sfb tg clky mfb ~nand2 | 2x0.60/0.84, 2x0.60/0.84, 1.20, 0.54/0.84, 2x0.42/0.84, 0.64 | 27 | 255.9 | 266.8 | 274.4 | 184.5 | 121.7 | 3.34 | 3.43 | 4.31 | 2.72 |
| P10-n08 | rst outnor2 ~sfb tg clky mfb ~nand2 | 2x0.60/0.84, 2x0.60/0.84, 1.20, 0.54/0.96, 2x0.42/0.84, 0.64; NAND n 0.74 | 27 | 260.9 | 260.9 | 274.5 | 183.8 | 121.6 | 3.34 | 3.43 | 4.30 | 2.72 |
| P11-p01 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.70/1.00, 2x0.60/0.84, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 258.5 | 249.6 | 267.3 | 181.9 | 118.6 | 3.33 | 4.05 | 4.22 | 2.30 |
| P11-p02 | rst outnor2 sfb ~nand2 ~tg mfb clky | 2x0.70/1.00, 2x0.60/0.84, 1.20, 0.54/0.96, 2x0.42/0.84, 0.64 | 25 | 258.4 | 244.9 | 272.5 | 181.1 | 123.6 | 3.64 | 4.03 | 4.36 | 2.28 |
| P11-p03 | rst ~outnor sfb ~nand2 ~tg mfb clky | 2x0.70/1.00, 2x0.60/0.84, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 266.6 | 238.6 | 269.4 | 181.6 | 121.5 | 3.17 | 4.04 | 4.37 | 2.28 |
| P11-p04 | rst outnor sfb ~nand2 ~tg mfb clk | 1x0.84/1.20, 1x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 288.6 | 264.8 | 267.4 | 181.8 | 114.6 | 3.33 | 4.41 | 3.92 | 2.28 |
| P11-p05 | ~outnor rst sfb ~nand2 ~tg mfb clky | 2x0.70/1.00, 2x0.60/0.84, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 257.0 | 246.5 | 267.6 | 178.7 | 117.5 | 3.13 | 3.12 | 4.96 | 2.21 |
| P11-p06 | clky ~mfb tg nand2 ~sfb ~outnor ~rst | 2x0.70/1.00, 2x0.60/0.84, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 259.9 | 241.5 | 263.1 | 175.0 | 120.4 | 3.27 | 4.29 | 3.89 | 2.27 |
| P12-r01 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.70/1.00, 2x0.74/1.04, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 254.1 | 249.6 | 267.4 | 182.1 | 122.0 | 3.33 | 4.07 | 4.17 | 2.30 |
| P12-r02 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 246.2 | 243.0 | 267.4 | 182.1 | 126.1 | 3.33 | 4.07 | 4.12 | 2.30 |
| P12-r03 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.74/1.04, 1.20, 0.54/0.96, 1x0.74/1.20, 0.64 | 24 | 250.1 | 237.2 | 262.1 | 177.1 | 123.7 | 3.33 | 4.07 | 4.17 | 2.30 |
| P12-r04 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.54/0.96, 1x0.54/1.20, 0.64 | 24 | 244.2 | 252.0 | 275.1 | 189.3 | 125.7 | 3.34 | 4.07 | 4.12 | 2.30 |
| P12-r05 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/0.96, 1x0.64/1.20, 0.64 | 24 | 244.6 | 242.8 | 267.6 | 182.2 | 126.2 | 3.33 | 4.06 | 4.12 | 2.30 |
| P12-r06 | ~outnor rst sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 25 | 245.8 | 240.6 | 267.7 | 179.0 | 125.2 | 3.13 | 3.14 | 4.86 | 2.21 |
| P12-r07 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.54/0.84, 1x0.64/1.20, 0.64; master TG 0.42/0.42 | 24 | 246.7 | 249.2 | 266.9 | 182.0 | 125.6 | 3.33 | 4.07 | 4.14 | 2.30 |
| P13-t01 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/0.96, 1x0.64/1.20, 0.64 | 24 | 244.6 | 242.8 | 267.6 | 182.2 | 126.2 | 3.33 | 4.06 | 4.12 | 2.30 |
| P13-t02 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/1.02, 1x0.64/1.20, 0.64 | 24 | 244.3 | 240.0 | 267.9 | 182.2 | 126.4 | 3.33 | 4.06 | 4.11 | 2.31 |
| P13-t03 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.54/0.96, 1x0.74/1.20, 0.64 | 24 | 248.3 | 236.9 | 262.2 | 177.2 | 126.4 | 3.33 | 4.07 | 4.12 | 2.30 |
| P13-t04 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/0.96, 1x0.54/1.20, 0.64 | 24 | 242.5 | 251.8 | 275.3 | 189.4 | 125.8 | 3.34 | 4.06 | 4.12 | 2.30 |
| P13-t05 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.54 | 24 | 245.7 | 242.3 | 291.2 | 190.7 | 126.0 | 3.33 | 4.07 | 4.12 | 2.30 |
| P13-t06 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/0.96, 1x0.64/1.20, 0.54 | 24 | 244.1 | 242.1 | 291.4 | 190.8 | 126.1 | 3.33 | 4.06 | 4.12 | 2.30 |
| P13-t07 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64; NAND n 0.74 | 24 | 252.6 | 243.1 | 267.1 | 181.1 | 125.6 | 3.33 | 4.07 | 4.12 | 2.30 |
| P13-t08 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.74/1.04, 2x0.74/1.04, 1.20, 0.54/0.96, 1x0.64/1.20, 0.64 | 24 | 252.2 | 247.5 | 267.4 | 182.0 | 122.4 | 3.33 | 4.07 | 4.18 | 2.30 |
| P14-u01 | ~rst ~outnor ~sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/1.02, 1x0.64/1.20, 0.64 | 24 | 239.1 | 238.6 | 262.2 | 176.4 | 124.6 | 3.10 | 2.97 | 4.45 | 2.20 |
| P14-u02 | rst ~outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/1.02, 1x0.64/1.20, 0.64 | 25 | 251.8 | 230.6 | 270.0 | 182.0 | 129.2 | 3.17 | 4.05 | 4.26 | 2.29 |
| P14-u03 | ~outnor rst sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/1.02, 1x0.64/1.20, 0.64 | 25 | 243.9 | 237.9 | 268.2 | 179.1 | 125.6 | 3.13 | 3.13 | 4.86 | 2.22 |
| P14-u04 | rst outnor sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/1.02, 1x0.70/1.20, 0.64 | 24 | 245.5 | 236.1 | 264.4 | 179.1 | 126.7 | 3.33 | 4.06 | 4.11 | 2.31 |
| P15-w01 | ~rst ~outnor ~sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/0.96, 1x0.64/1.20, 0.64 | 24 | 239.4 | 241.0 | 261.9 | 176.3 | 124.4 | 3.10 | 2.97 | 4.46 | 2.20 |
| P15-w02 | ~rst ~outnor ~sfb ~nand2 ~tg mfb clky | 2x0.84/1.20, 2x0.84/1.20, 1.20, 0.57/0.99, 1x0.64/1.20, 0.64 | 24 | 239.3 | 239.8 | 262.0 | 176.3 | 124.5 | 3.10 | 2.97 | 4.45 | 2.20 |

P15-w01 ships. P14-u01, the same drawing with a 1.02 um pfet in the slave
gate, was a little faster, but the sign-off run found its p diffusion
0.205 um from the upper pad row's poly contact, where Magic's licon.9 with
psdm.5a asks for 0.235 um. The planner now keeps that spacing and refuses
such a pfet, as it would P13-t02 and the rows of P14. P15-w01 is the
narrowest drawing that meets both targets. No drawing of the second circuit was routed in 23
sites. Among 2,400 random orders of the parts of P1 and P2, 59 routed, in
25 to 29 sites. Hill climbs over the order and mirroring of the parts,
scored by the routed length of s1, ck, ckb and m2 with a cost for every site
over 23, started from P1, P2, P7, P9 and P11 and ended at 24 to 26 sites.
They were stopped before their step limits, so they do not show that no
23-site drawing exists.

## 5 Findings on the extracted netlists

The effects below were measured by editing copies of extracted netlists,
so they are bounds and not layouts. Each was one ngspice session with the
probe of section 3.

| Edit                                                | Drawing | CLK to Q rise / fall | Change         |
|-----------------------------------------------------|---------|----------------------|----------------|
| none                                                | P7-g04  | 271.3 / 268.0 ps     |                |
| s1 wiring capacitance removed                       | P7-g04  | 221.4 / 200.3 ps     | -50 / -68 ps   |
| ck wiring capacitance removed                       | P7-g04  | 225.3 / 256.2 ps     | -46 / -12 ps   |
| ckb wiring capacitance removed                      | P7-g04  | 242.3 / 213.5 ps     | -29 / -55 ps   |
| m2 wiring capacitance removed                       | P7-g04  | 264.7 / 271.1 ps     | -7 / +3 ps     |
| s1, ck, ckb and m2 wiring capacitance at 60 %       | P7-g04  | 237.1 / 237.2 ps     | -34 / -31 ps   |
| none                                                | first   | 283.1 / 267.2 ps     |                |
| every resistor of VGND and VPWR at 0.01 ohm         | first   | 261.3 / 252.6 ps     | -22 / -15 ps   |
| rail resistors at the clock inverters only          | first   | 275.2 / 263.2 ps     | -8 / -4 ps     |
| rail resistors at the output inverter only          | first   | 272.5 / 260.1 ps     | -11 / -7 ps    |
| every resistor of ck, ckb and CLK at 0.01 ohm       | first   | 279.1 / 264.6 ps     | -4 / -3 ps     |
| every resistor of s1 and m2 at 0.01 ohm             | first   | 271.7 / 255.1 ps     | -11 / -12 ps   |
| slave feedback pull-up and master feedback nfet gated by CLK, not ck | P9-m06 | 247.6 / 258.9 ps | -8 / -2 ps |

The wiring of s1 and of the clock nets, much of it coupling between them,
sets most of the gap between the schematic and the extracted cell, so the
drawings were ranked by those four nets. The rail resistance at the clock
and output inverters is cut by splitting them into fingers, each with its
own rail contacts, which met1 straps over the rail columns did not do (P4).
Gating feedback devices by CLK would change the circuit of the plan, and
the gain did not justify it.
