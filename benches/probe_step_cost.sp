Time-step cost probe, 106-transistor stand-in for undel__ckmux2_1
* ==============================================================================
* probe_step_cost.sp
* Transient cost per simulated ns at a fixed step cap
* ==============================================================================

* ngspice 45 expands $PDK_ROOT in the path and stops if it is unset
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt probe_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends probe_inv

.subckt probe_tg a b en enb vdd vss
xmn a en  b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends probe_tg

.subckt probe_nand2 a b y vdd vss
xmna y  a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
xmpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends probe_nand2

.subckt probe_nor2 a b y vdd vss
xmna y   a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmnb y   b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends probe_nor2

* ------------------------------------------------------------------------------
* Static master-slave flip-flop, rising edge, 20 transistors
* ------------------------------------------------------------------------------

.subckt probe_dff d ck q vdd vss
xckb ck  ckb  vdd vss probe_inv
xckd ckb ckd  vdd vss probe_inv

* master
xtgm d   m    ckb ckd vdd vss probe_tg
xim  m   mb   vdd vss probe_inv
xifm mb  mf   vdd vss probe_inv
xtfm mf  m    ckd ckb vdd vss probe_tg

* slave
xtgs mb  s    ckd ckb vdd vss probe_tg
xis  s   q    vdd vss probe_inv
xifs q   sf   vdd vss probe_inv
xtfs sf  s    ckb ckd vdd vss probe_tg
.ends probe_dff

* ------------------------------------------------------------------------------
* Two-clock switch stand-in
* ------------------------------------------------------------------------------

* Each side passes its request through two flops and is held off by the
* other side's enable. There is no grant latch, because only the size and
* activity of the clock switch matter here.
xsel  sel    selb        vdd 0 probe_inv
xreq0 sel    en1   req0  vdd 0 probe_nor2
xreq1 selb   en0   req1  vdd 0 probe_nor2
xff0a req0   clk0  sync0 vdd 0 probe_dff
xff0b sync0  clk0  en0   vdd 0 probe_dff
xff1a req1   clk1  sync1 vdd 0 probe_dff
xff1b sync1  clk1  en1   vdd 0 probe_dff

* output gating
xg0   clk0   en0   g0b   vdd 0 probe_nand2
xg1   clk1   en1   g1b   vdd 0 probe_nand2
xgx   g0b    g1b   xi    vdd 0 probe_nand2
xbx0  xi     xb          vdd 0 probe_inv
xbx1  xb     x           vdd 0 probe_inv

* loads
cx    x      0     5f
cen0  en0    0     2f
cen1  en1    0     2f
csy0  sync0  0     2f
csy1  sync1  0     2f

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vdd   vdd    0     1.8
vclk0 clk0   0     pulse(0 1.8 0.5n 50p 50p 4.95n   10n)
vclk1 clk1   0     pulse(0 1.8 1.3n 50p 50p 13.464n 27.027n)
vsel  sel    0     pwl(0 0 5n 0 5.05n 1.8)

.control
set num_threads=1

* step cap, 1 ps unless set with -D tmax (100n for none)
if $?tmax = 0
  set tmax = 1p
end
* simulated time in ns, 100 unless set with -D tstop_ns
if $?tstop_ns = 0
  set tstop_ns = 100
end
echo "probe: tran 1p {$tstop_ns}n 0 $tmax"

save clk0 clk1 sel en0 en1 x
tran 1p {$tstop_ns}n 0 $tmax

* cost
rusage trantime tranpoints traniter accept rejected
let points_per_ns = length(time) / $tstop_ns
print points_per_ns

* hand-over from clk0 to clk1
meas tran en0_fall when v(en0)=0.9 fall=1
meas tran en1_rise when v(en1)=0.9 rise=1
quit
.endc

.end
