# Controller flow

The controller (rtl/codmon_ctrl.sv) is taken through the kit's stock OpenROAD flow (ORFS, at
$FLOW_HOME, platform ihp-sg13g2) on sg13g2_stdcell, from synthesis to a routed and filled
design. Yosys reads the SystemVerilog with read_slang. `flow/run.sh` runs the flow on one
thread in build/flow, then opens the routed design once more at the typical corner for power,
and `flow/flow_report.py` reads the reports and prints the four figures. It exits non-zero,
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
| flow/pre_cts.tcl | buffers that give the counter clocks' trees plain names |
| flow/final_report.tcl | worst slack of each path group by corner and check (6_corner_slack.rpt) |
| flow/power.tcl | power at typical (power_typ.rpt) |
| flow/run.sh, flow/flow_report.py | the flow script and the report reader (tests/test_flow_report.py) |
| flow/picture.py | doc/codmon_ctrl_flow.png from the routed GDS |

## Settings

| setting | value |
|---|---|
| timing corners | slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C), repaired and reported together |
| derate | 0.95 early, 1.05 late, on cells and nets |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| repair margins | 0.05 ns setup and hold |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um (the Liberty fanout limit of 8 binds the tree too) |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| global routing | layer adjustment 0.3 on Metal2 to Metal5 |
| floorplan | core utilisation 35 %, placement density 0.60 |
| fill cells | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |

## Clocks

The three clocks are asynchronous to each other.

| clock | source | period | edge used | registers |
|---|---|---|---|---|
| clk_ref | clk_ref | 20 ns | rising | 45 (synchronisers, sequencer, capture register) |
| q1_fall | q[1] | 3.0 ns (q1 at the fastest ring, 1.3 GHz) | falling | 8 (heartbeat synchroniser, quiet count, stall) |
| q11_fall | q[11] | 3072 ns (1024 q1 periods) | falling | 2 (q11 fall count) |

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
| start, sel, test_mode to the first synchroniser stage | max delay 2.0 ns, no hold check | asynchronous inputs, 2-flop synchronisers |
| rst_n to the reset synchroniser | max delay 2.0 ns, no hold check | asserts asynchronously, and the synchroniser takes the release |
| heartbeat to beat[0] | max delay 3.0 ns (one q1 period), no hold check | clk_ref into the q1 domain through a 2-flop synchroniser |
| ring_arm to the q1 and q11 registers' resets | false path | released a whole clk_ref cycle before the gate opens, while the counter holds its preset. At the end of test mode the release may meet a last count, but every SETUP clears the ring side again before it is read |
| stall and the q11 fall count to valid | false path | static a few ring periods after the gate closes, and valid loads them at HOLD entry, a whole cycle later |
| q[11:0] to the code register | false path | the counter holds its code from the close of the gate, a whole cycle before the capture |

`check_setup -verbose` on the routed design with this SDC, both corners and the extracted
wires reports nothing: no unconstrained endpoint and no input without a delay.

## Results

From `signoff sim signoff/codmon.toml flow --corner tt` (2026-12-24, on the sources of this
page's commit):

| figure | limit | value |
|---|---|---|
| violations | at most 0 | 0 |
| setup_slack_ns | at least 0 | 1.508 |
| hold_slack_ns | at least 0 | 0.068 |
| power_uw (reported) | none | 331.2 |

violations counts the detailed router's DRC errors, the nets that break the antenna rule, and
the pins over their slew, capacitance or fanout limit in the final report. The slacks are the
worst over every path group, including recovery and removal and the max-delay crossings, at
both corners with the derate applied. Setup is tightest in the q1 domain (quiet count) at the
slow corner; hold is tightest in the q1 and clk_ref shift registers at the fast corner, where
the flow's hold repair stopped at its 0.05 ns margin plus a little.

| corner | worst setup (group) | worst hold (group) |
|---|---|---|
| slow | 1.508 ns (q1_fall) | 0.230 ns (q1_fall) |
| fast | 1.857 ns (path delay) | 0.068 ns (q1_fall) |

The routed block has 246 cells (55 flops, 11 clock buffers, 45 hold buffers) on a die of
142.2 x 142.2 um, with the cells covering 41.5 % of the core.

### Power

Power is read at typical (sg13g2_stdcell_typ_1p20V_25C) with the extracted wires, clk_ref at
50 MHz, and the counter clocks at the N ring's typical rate (code 471 at tt, 27 C, so q1 falls
every 5.42 ns) rather than at the fastest ring that the SDC times. The other inputs take
OpenSTA's default activity. It is the controller's power while counting: 230.6 uW in the flops,
60.8 uW in the clock trees and 39.8 uW in the other cells. The flops' clock pins dominate. The
45 clk_ref flops draw whenever clk_ref runs, and the 8 q1 flops only while a ring runs.

This is far above the few microwatts that the power budget set aside for the controller.
Added to the 353.7 uW of the transistor-level circuit at tt (active power row, clean-clone run
of 7d80875), the macro draws about 685 uW while counting, over the 600 uW of the
specification's active power row, which is judged on the transistors alone. The budget is
listed in signoff/pending (controller_power).

## Run time

One `make flow` (the flow script, then the picture) took 104 s of wall time and 89 s user plus
21 s system CPU (`/usr/bin/time make flow`, 2026-12-24, on this 8-core machine with other
simulations running), within the 6 minutes of one core budgeted for the flow. Of the flow's
58 s of stage time in build/flow/flow.log, detailed routing took 29 s and global routing 12 s.
Two runs gave the same routed database (equal checksums of 5_2_route in flow.log) and the same
figures.
