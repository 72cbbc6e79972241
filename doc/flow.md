# Controller flow

The controller (rtl/codmon_ctrl.sv) is taken through the kit's stock OpenROAD flow (ORFS, at
$FLOW_HOME, platform ihp-sg13g2) on sg13g2_stdcell, from synthesis to a routed and filled
design. Yosys reads the SystemVerilog with read_slang. `flow/run.sh` runs the flow on one
thread in build/flow, then opens the routed design once more at the typical corner for power,
and `flow/flow_report.py` reads the reports and prints the six figures. It exits non-zero,
with no figure printed, when a step fails or a report can't be read. The bench `flow` in
signoff/codmon.toml runs the same script once, with no corners, because the flow times its
own slow and fast corners in one session. `make flow` runs it outside signoff and also draws
doc/codmon_ctrl_flow.png.

![Routed controller](codmon_ctrl_flow.png)

## Files

| file | contents |
|---|---|
| flow/config.mk | ORFS design configuration |
| flow/codmon_ctrl.sdc | clocks, derates, port delays and loads, exceptions |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid, layer adjustment |
| flow/pre_cts.tcl | buffers that give the counter clocks' nets plain names, at most 8 loads each |
| flow/final_report.tcl | worst slack of each path group by corner and check (6_corner_slack.rpt) |
| flow/power.tcl | power at typical: OpenSTA's default activity, counting and idle (power_typ.rpt, power_counting.rpt, power_idle.rpt) |
| flow/run.sh, flow/flow_report.py | the flow script and the report reader (tests/test_flow_report.py) |
| flow/picture.py | doc/codmon_ctrl_flow.png from the routed GDS |

## Settings

| setting | value |
|---|---|
| timing corners | slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C), repaired and reported together |
| derate | 0.95 early, 1.05 late, on cells and nets |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| repair margins | 0.05 ns setup and hold |
| clock tree | CTS on clk_ref, seq_clk and capture_clk only, from sg13g2_buf_1, clusters of 8 (the Liberty fanout limit), no latency balancing, no dummy loads; the timer's clock gate drives its six flops directly |
| clock gates | sg13g2_lgcp_1, instantiated in the RTL under SYNTHESIS; the platform lists it as don't-use, which keeps only synthesis and the resizer from choosing it themselves |
| port buffers | output ports only, because an input buffer on a counter bit would toggle at the ring's rate |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| global routing | layer adjustment 0.3 on Metal2 to Metal5 |
| floorplan | core utilisation 35 %, placement density 0.60 |
| fill cells | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |

## Clocks

The three clocks are asynchronous to each other.

| clock | source | period | edge used | registers |
|---|---|---|---|---|
| clk_ref | clk_ref | 20 ns | rising | 44: 10 input synchroniser flops directly, 34 behind clock gates |
| q3_rise | q[3] | 12.0 ns (16 periods of the fastest ring, 1.33 GHz) | rising | 11 (heartbeat synchroniser and previous value, quiet count), behind two buffers |
| q11_fall | q[11] | 3072 ns (256 q3 periods) | falling | 2 (q11 fall count) |

Four sg13g2_lgcp_1 cells (latch and AND, Liberty type latch_posedge) gate clk_ref:

| gate | flops | open on an edge when |
|---|---|---|
| reset_gate | reset synchroniser (2) | its release has not yet passed (rst_sync[1] = 0) |
| seq_gate | state, sel_o, therm_on, en_n, en_p, cnt_rst, cnt_gate, tm, ring_arm, done (12) | one of them changes |
| timer_gate | cycle counter (6) | it changes: every edge of SETUP, COUNT and the test-mode entry |
| capture_gate | code, code_sel, valid (14) | HOLD entry |

OpenSTA carries clk_ref through each gate and times its enable against the gate's clock with
the cell's setup and hold (a clock gating check), so the gated branches need no clock of their
own and their paths from and to the ungated flops are timed as clk_ref paths.

## Ports

Every input is driven by an sg13g2_buf_4, and every output carries 20 fF. Outputs are timed
against clk_ref with an output delay of 2.0 ns (max) and 0 ns (min), counted from the ideal
clk_ref edge at the pin. The asynchronous inputs carry a zero input delay on clk_ref only so
that each input has a clock; the exceptions below decide how their paths are timed.

## Exceptions

No clock groups are set. Each crossing is named, so that a crossing added to the RTL later is
timed and shows in the report.

| paths | constraint | reason |
|---|---|---|
| start, sel, test_mode, therm to the first synchroniser stage | max delay 2.0 ns, no hold check | asynchronous inputs, 2-flop synchronisers |
| rst_n to the reset synchroniser | max delay 2.0 ns, no hold check | asserts asynchronously, and the synchroniser takes the release |
| the heartbeat (cyc[2:0]) to beat_m | max delay 3.0 ns (a quarter of a q3 period), no hold check | clk_ref into the q3 domain through a 2-flop synchroniser; the three Gray bits must arrive well within one q3 period of each other |
| ring_arm to the q3 and q11 registers' resets | false path | released a whole clk_ref cycle before the gate opens, while the counter holds its preset. At the end of test mode the release may meet a last count, but every SETUP clears the ring side again before it is read |
| the watchdog (beat stages, quiet count) and the q11 fall count to valid | false path | static a few ring periods after the gate closes, and valid loads them at HOLD entry, a whole cycle later |
| q[11:0] to the code register | false path | the counter holds its code from the close of the gate, a whole cycle before the capture |

`check_setup -verbose` on the routed design with this SDC and the extracted wires, run once
with the slow and once with the fast Liberty, reports nothing: no unconstrained endpoint and
no input without a delay. The four clock gating checks hold with at least 0.31 ns of hold
slack and 16.4 ns of setup slack at either corner.

## Results

From `make flow` (2026-12-25, on the sources of this page's commit), which runs the same
script as the bench flow:

| figure | limit | value |
|---|---|---|
| violations | at most 0 | 0 |
| setup_slack_ns | at least 0 | 1.781 |
| hold_slack_ns | at least 0 | 0.041 |
| power_uw (OpenSTA's default activity) | none | 157.4 |
| power_counting_uw (activity of the window) | none | 104.7 |
| power_idle_uw (activity of IDLE and HOLD) | none | 37.6 |

violations counts the detailed router's DRC errors, the nets that break the antenna rule, and
the pins over their slew, capacitance or fanout limit in the final report. The slacks are the
worst over every path group, including recovery and removal, the clock gating checks and the
max-delay crossings, at both corners with the derate applied. Setup is tightest on the input
synchronisers' 2.0 ns bound (path delay) at the slow corner; hold is tightest in clk_ref at the
fast corner, into the done flop, a little under the 0.05 ns margin of the flow's hold repair
once the routed wires are read.

| corner | worst setup (group) | worst hold (group) |
|---|---|---|
| slow | 1.781 ns (path delay) | 0.160 ns (clk_ref) |
| fast | 1.914 ns (path delay) | 0.041 ns (clk_ref) |

The routed block has 312 cells besides fill and tap cells (57 flops, 4 clock gates, 62 buffers
and delay cells) on a die of 153.7 x 153.7 um, with the cells covering 38 % of the core.

### Power

Power is read at typical (sg13g2_stdcell_typ_1p20V_25C) with the extracted wires, clk_ref at
50 MHz, and the counter clocks at the N ring's typical rate (code 471 at tt, 27 C: q3 rises
every 21.68 ns, q11 falls every 5554 ns) rather than at the fastest ring that the SDC times.
flow/power.tcl writes three reports.

| figure | activity |
|---|---|
| power_uw | OpenSTA's default: every other input 0.1 transitions a 20 ns period, duty 0.5, propagated through the logic, the clock gates' enables included |
| power_counting_uw | the window: rst_n high, start, sel, test_mode and therm still; q0 to q10 (q3 aside) at their own rates, one transition a ring period for q0, half that for q1, and so on; the timer's clock gate open on every edge and the other three closed; the cycle counter's bits and the watchdog's beat stages at the rates that the window gives them (cyc[0] every 2nd edge, cyc[1] and cyc[2] every 4th, cyc[3] to cyc[5] every 8th, 16th and 32nd, each beat stage as the bit that it samples), the quiet count still |
| power_idle_uw | IDLE or HOLD: clk_ref only, the rings off and every counter bit still, every clock gate closed |

power_counting_uw and power_idle_uw are the controller's power in a measurement and between
measurements. OpenSTA's propagation alone finds no activity for the cycle counter, which feeds
only itself, so the script sets it. power_uw is OpenSTA's default-activity figure and is kept
for comparison with earlier runs. While counting, the 104.7 uW split as follows
(report_power -instances with the counting activity, grouped by instance name, so the
unnamed gates are other logic):

| part | uW |
|---|---|
| watchdog (11 flops on q3) and the q3 and q11 clock buffers | 40.3 |
| input synchronisers (10 flops) | 26.2 |
| cycle counter (6 flops) and its clock gate | 21.0 |
| clk_ref tree (3 buffers) | 8.2 |
| other logic | 6.7 |
| the closed gates and their 26 flops | 1.6 |
| reset synchroniser and its gate | 0.9 |

Thermometer mode costs 10.5 uW while counting and 5.5 uW idle over attempt 7. The therm
synchroniser's two flops run on every clk_ref edge, and the 3-bit heartbeat adds three watchdog
flops on q3 and one cycle-counter flop.

Added to the 486.5 uW of the drawn macro's transistors at tt (active power row, clean-clone
run of 3a9802c), the monitor draws about 591 uW while counting, 9 uW under the 600 uW of the
specification's active power row, which is judged on the transistors alone. The architecture
set aside a few microwatts for the controller, which the figures above do not meet; the budget
stays listed in signoff/pending (controller_power).

Each attempt below is the flow script (flow/run.sh) on the sources with that change and those
before it: attempt 1, attempt 7 and the last as `make flow` on the sources of their commits,
attempts 2 to 6 on copies with the change. The counting column of the attempts before the last comes from the power
script of that time, which set the inputs, the clocks and the clock gates but not the counter's
register rates, so it compares with the 72.4 uW of attempt 7 on the same terms. The
first row is the controller of commit 24dabbf with that script.

| attempt | change | violations, setup, hold (ns) | power_uw | counting (uW) | idle (uW) |
|---|---|---|---|---|---|
| 24dabbf | no clock gates; watchdog on q1 falls | 0, 1.508, 0.068 | 331.2 | 286.1 | 165.0 |
| 1 | clock gates on the sequencer, the cycle counter with a 2-bit heartbeat, and the capture register; watchdog on q3 rises | 0, 1.634, 0.066 | 177.3 | 130.2 | 57.3 |
| 2 | CTS from sg13g2_buf_2 without delay buffers; no input port buffers | 0, 1.782, 0.074 | 164.3 | 108.7 | 50.1 |
| 3 | heartbeat taken from the cycle counter's Gray low bits; CTS from sg13g2_buf_1 and _2 without latency balancing | 1 (q3 buffer fanout 9), 1.790, 0.049 | 153.4 | 98.8 | 41.9 |
| 4 | quiet count of 2 bits; counter bits ANDed with capture before the capture register; CTS on clk_ref only | 2 (seq_clk and capture_clk fanout), 1.791, 0.078 | 130.2 | 81.4 | 41.1 |
| 5 | CTS on clk_ref, seq_clk and capture_clk | 0, 1.796, 0.064 | 134.9 | 81.9 | 41.7 |
| 6 | sg13g2_buf_1 only in the clock tree | 0, 1.827, 0.054 | 132.2 | 80.5 | 40.3 |
| 7 | reset synchroniser behind its own clock gate; the counter's register rates in the power script | 0, 1.781, 0.072 | 130.5 | 94.2 (72.4 without the register rates) | 32.1 |
| 8 | thermometer mode: therm synchroniser and mode flop, a 6-bit cycle counter with a 3-bit Gray heartbeat, the q3 loads split over two buffers | 0, 1.781, 0.041 | 157.4 | 104.7 | 37.6 |

## Run time

One `make flow` (the flow script, then the picture) took 336 s of wall time and 292 s user plus
15 s system CPU (`/usr/bin/time -v make flow`, 2026-12-25, on this 8-core machine with a
whole-circuit ngspice run sharing it), just within the 6 minutes of one core budgeted for the
flow. The detailed router took 232 s of it, 20 iterations to clear one Metal3 spacing
violation between the VDD rail and the clk_ref pin's wire at the die's edge; attempt 7 took
111 s user in all. Two runs of attempt 7's sources gave the same figures.
