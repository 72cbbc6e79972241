# Controller

The controller (rtl/codmon_ctrl.sv, module codmon_ctrl) is synthesisable SystemVerilog. It
synchronises the pins, runs the measurement sequence on the 50 MHz reference clk_ref, drives the
transistor top (doc/cells.md) and holds the last code in its capture register. A measurement
counts the selected ring for 32 cycles, or the P ring for 64 cycles in thermometer mode. Every
time on this page is in clk_ref cycles of 20 ns unless it says otherwise.

## Pins

| pin | dir | function |
|---|---|---|
| clk_ref | in | 50 MHz reference |
| rst_n | in | asynchronous assert, synchronous release through a 2-flop reset synchroniser: rings off, counter preset (cnt_rst = 1), done = valid = 0, code = 0 |
| start | in | asynchronous, 2-flop synchroniser; a rising edge in IDLE or HOLD starts one measurement, a rising edge during a measurement or in test mode is ignored |
| sel | in | 0 = N ring, 1 = P ring; 2-flop synchroniser, the same stage count as start |
| test_mode | in | asynchronous tester pin, 2-flop synchroniser; aborts any measurement and runs the selected ring with test_out = q5 |
| therm | in | asynchronous, 2-flop synchroniser, sampled with sel at start; 1 starts a thermometer measurement of the P ring, whatever sel says |
| q[11:0] | in | the counter's bits; q[3] and q[11] also clock the ring side |
| en_n, en_p | out | ring enables, en_n = ring_on & ~sel_o and en_p = ring_on & sel_o |
| sel_o | out | the selected ring, to the selector |
| cnt_gate | out | the counter's clock gate |
| cnt_rst | out | the counter's preset |
| tm | out | test mode, gates q5 onto test_out |
| code[11:0], code_sel, valid | out | capture register, loaded only while done = 0 |
| done | out | 1 from one cycle after HOLD entry until the next start |

Every output comes straight from a flop. One flop (sel_o) holds the selected ring, and en_n and
en_p are flops loaded on the same edge from the same next values.

| parameter | default | function |
|---|---|---|
| COUNT_CYCLES | 32 | COUNT of a normal measurement, in clk_ref cycles |
| THERM_CYCLES | 64 | COUNT of a thermometer measurement |

The cycle counter is as wide as the longer window needs, 6 bits for 64 cycles.

## States

| state | cycles | ring | cnt_rst | cnt_gate | what happens |
|---|---|---|---|---|---|
| IDLE | | off | 0 | 0 | the counter is not preset and holds its code |
| SETUP | 6 | selected ring on | 1 in cycles 1 to 5, 0 in cycle 6 | 0 | the preset is released a whole cycle before the gate opens |
| COUNT | 32 | on | 0 | 1 | t_enable = 32 x 20 ns = 640 ns |
| STOP | 1 | on | 0 | 0 | the last pulse is not cut |
| HOLD | | off | 0 | 0 | on entry code <= q, code_sel <= the selected ring and valid is loaded; done rises one cycle later and stays 1 until the next start |
| TSETUP | 6 | selected ring on | 1 in cycles 1 to 5, 0 in cycle 6 | 0 | test-mode entry, as SETUP; tm = 1 |
| TRUN | | on | 0 | 1 | test mode with the gate open; tm = 1, test_out = f_osc/64 |

In test mode the selected-ring flop follows the synchronised sel, so a change of sel runs the
entry sequence again for the new ring. Leaving test mode returns to IDLE with done = 0, the
rings off and the gate closed, and the capture register keeps its contents.

valid is 1 when q11 fell exactly once (the first counted edge, 4095 to 0) and the clock watchdog
did not trip. A dead ring (no fall), a wrap (a second fall) or a stopped clk_ref gives 0.

## Timing rules

| rule | value |
|---|---|
| start high | at least 2 cycles |
| start low before each rising edge | at least 2 cycles |
| sel stable | from 1 cycle before the rising edge of start to 3 cycles after it |
| done falls | on the 3rd rising edge after start rises at the pin (2 to 3 cycles) |
| gate opens in test mode | on the 9th rising edge after a test_mode rise or a sel change at the pin (8 to 9 cycles; one more if the first synchroniser flop goes metastable) |
| rst_n and a stopped clk_ref | rst_n must be asserted before clk_ref is stopped and held until clk_ref runs again |
| start at the fall of test_mode | a start that rises at the pin with or after the fall of test_mode starts a measurement |

The assert of rst_n needs no clock, so it turns the rings off at once. If clk_ref is stopped
without it, the selected ring keeps running (about 370 uW) for as long as clk_ref is stopped.

A start at the fall of test_mode is caught because the cycle in which the synchronised test_mode
falls takes a synchronised start rise of that cycle or of the cycle before, since one
synchroniser may resolve a cycle before the other.

## Thermometer mode

The thermometer mode runs the P ring from a lowered supply of its own, the ring pair's vdd_ring,
which the SoC drives, while the controller stays on vdd. A start with therm = 1 launches a
thermometer measurement. It selects the P ring whatever sel says, counts it for THERM_CYCLES
and then behaves as a normal measurement in HOLD. The code is f_p x 1280 ns - 1, so the counter
wraps only above 3.2 GHz, well clear of the mode's 0.2 to 0.8 GHz. therm is read only at the
launch, so the next start with therm = 0 gives a normal measurement again.

| state | cycles | ring | cnt_rst | cnt_gate | what happens |
|---|---|---|---|---|---|
| SETUP | 6 | P ring on | 1 in cycles 1 to 5, 0 in cycle 6 | 0 | as in a normal measurement |
| COUNT | 64 | on | 0 | 1 | t_enable = 64 x 20 ns = 1280 ns |
| STOP | 1 | on | 0 | 0 | the last pulse is not cut |
| HOLD | | off | 0 | 0 | on entry code <= q, code_sel <= 1 and valid is loaded; done rises one cycle later |

| rule | value |
|---|---|
| therm stable | from 1 cycle before the rising edge of start to 3 cycles after it, as sel |
| done falls | on the 3rd rising edge after start rises at the pin, as in a normal measurement |
| done rises | 74 to 75 cycles after start rises at the pin |
| clock watchdog | every clk_ref gap of 64 ring periods or more clears valid (320 ns at 0.2 GHz, 80 ns at 0.8 GHz); no false clear from 0.114 to 2.4 GHz |

vdd_ring must have settled at the mode's supply before start rises, and at vdd before the next
normal start, because the controller does not see it. Test mode keeps its priority. It aborts a
thermometer measurement like any other, and in test mode the ring follows sel, whatever therm
says.

## Ring side

Two small parts are clocked by the counter's own bits, so that they hold whatever clk_ref does.
Both are cleared (ring_arm = 0) while the preset is applied and for the whole of test mode.

The wrap count counts q11's falls on q11's own falling edge and saturates at 2, so that no fall
is lost to sampling, not even at the end of the window.

The watchdog's heartbeat is the cycle counter's three low bits, a Gray count of 8 values that
steps on every rising clk_ref edge of SETUP and COUNT and is 000 on the edge that opens the
gate. On every q3 rise (every 16 ring periods) the heartbeat passes a 2-flop synchroniser,
cleared to 100, and is compared with the value read on the rise before. quiet counts the
compares in a row that find it unchanged and stops at 3. stall is 3 in a row, the last two
compares included, which are still in the synchroniser when the counter stops. A stop of
clk_ref that holds the heartbeat for 64 ring periods or more anywhere in the window spans 4 q3
rises, so it is flagged however long it lasts. 64 ring periods are 49 ns at 1.3 GHz, 204 ns at
code 200 and 320 ns at 0.2 GHz, the slowest ring of thermometer mode. The first read comes 9
ring edges after the gate opens, before the heartbeat first reaches 100 (140 ns) for every ring
above 64 MHz. The watchdog's limits are given under Clock watchdog below.

Both parts are static a few ring periods after the gate closes, so HOLD entry, a whole cycle
later, reads them without synchronisers.

## Clock gates

Only the input synchronisers run on every clk_ref edge. The reset synchroniser, the sequencer's
flops, the cycle counter and the capture register each take clk_ref through a latch-and-AND
clock gate (sg13g2_lgcp_1 in synthesis), opened for an edge only when that edge changes them.

| flops | gate open when |
|---|---|
| sequencer | its next value differs from the present one |
| cycle counter | its next value differs from the present one |
| capture register | HOLD entry |
| reset synchroniser | until its release has passed, and again from the assert of rst_n |

A flop that is not clocked keeps its value, which is what it would load, so the outputs are
those of the same flops clocked on every edge.

The flow (doc/flow.md) times three clocks, asynchronous to each other: clk_ref (20 ns) with its
gated branches, q[3] rising (12.0 ns at the fastest ring) and q[11] falling. The HOLD-entry
reads of the watchdog and of the q11 fall count are static by construction and are false paths.
The heartbeat enters the q3 domain through its synchroniser.

## Benches

The controller (rtl/codmon_ctrl.sv) is checked in Icarus by two benches under benches/logic/.
The self-checking bench (ctrl_tb.sv) runs the controller around the real-number model of both
rings and the counter (model/codmon_model.sv) with a 50 MHz clk_ref, and prints `failures = N`
with one line for each failed check, naming its case. The reset test (reset_tb.sv) runs the
controller alone and prints `reset_unknowns = N`. benches/logic/run_logic.py compiles and runs
both and prints the two figures. signoff runs it as the command bench `logic` for the rows
logic_bench and logic_reset (each at most 0), and you run it with `make logic`. The benches live
under benches/ because signoff runs them as a bench beside the decks, while tests/ holds the
pytest tests of the scripts.

run_logic.py prints no figure and exits with 1 when a bench does not compile, stops with an
error (the benches stop themselves after a fixed number of clk_ref cycles) or does not print its
figure line exactly once. The simulations' own output goes to stderr and to ctrl_tb.log and
reset_tb.log in the run's folder (build/logic/ under `make logic`).

### How a measurement is checked

The bench samples every output 1 ns after each rising clk_ref edge. A measurement is launched on
the 3rd rising edge after start rises at the pin, and every sample from two edges before the
launch to a few edges after done rises is compared with the sequence below.

| cycle after launch | cnt_rst | cnt_gate | en of the measured ring | done | code, code_sel, valid |
|---|---|---|---|---|---|
| -2, -1 | 0 | | | as before start | as before start |
| 0 to 4 | 1 | 0 | 1 | 0 | as before start |
| 5 | 0 | 0 | 1 | 0 | as before start |
| 6 to 37 | 0 | 1 | 1 | 0 | as before start |
| 38 | 0 | 0 | 1 | 0 | as before start |
| 39 | 0 | 0 | 0 | 0 | loaded |
| 40 on | 0 | 0 | 0 | 1 | loaded |

From the launch on, the other ring's enable and tm stay 0 and sel_o names the measured ring. The
loaded code_sel must name the measured ring. Where the ring counts, the code must lie within 1
of f x 640 ns - 1, where f is worked out from the model's own parameters at the bench's 1.2 V
and 27 C (727.51 MHz for the N ring, so 464.60, and 700.59 MHz for the P ring, so 447.38).

A thermometer measurement is checked against the same table with a COUNT of 64 cycles, so the
gate is open in cycles 6 to 69, the ring is on up to cycle 70, the register is loaded in cycle
71 and done is 1 from cycle 72. The measured ring is the P ring, and the code must lie within 1
of f x 1280 ns - 1.

### Checks at every edge

| check | what must hold |
|---|---|
| no_unknown | no output bit is X or Z after the first reset |
| dr9_one_ring | en_n and en_p are never both 1, and sel_o is 0 with en_n and 1 with en_p |
| dr6_register_hold | code, code_sel and valid do not change while done is 1, unless rst_n fell |
| dr7_flop_outputs | every output changes only at a rising clk_ref edge or at the fall of rst_n, and at most once in a time step |
| test_out_idle | from the 3rd edge after test_mode falls, tm and test_out are 0 and test_out does not rise |
| test_mode_pin | from the 3rd edge after test_mode rises, tm is 1 |

### Cases

Each case is a task of ctrl_tb.sv. Start edges lie at 0.5 to 17 ns after a rising clk_ref edge,
as listed, so that the synchronisers see them at known edges.

| case | covers | stimulus | checked beyond the sequence |
|---|---|---|---|
| normal_n, normal_p | main function | one measurement of each ring | code, valid = 1 |
| dr6_restart | DR6 | N measurement started while done = 1 with the P code | the P code stays until the N code is loaded one cycle before done rises |
| dr7_ordering | DR7 | P measurement | preset released 20 ns before the gate opens, gate open 640 ns, ring off 20 ns after the gate closes |
| dr8_dead_ring | DR8 | a model die with F_N = 0 | valid = 0, code 4095 |
| dr8_wrap | DR8 | the same die's P ring at 7 GHz | valid = 0, code within 1 of 4480 - 1 - 4096 |
| dr9_sel_moves_1/2/3_cycles | DR9 | sel moves 1, 2 or 3 cycles after start rises | the ring selected at start is measured |
| dr9_sel_before | DR9 | sel moves exactly 1 cycle before start | the new ring is measured |
| dr9_start_in_count | DR9 | a second start, with sel moved, 17 cycles after launch | one measurement of the first ring, then 20 idle cycles |
| start_high_2_cycles_* | start pin rule | start high for exactly 40 ns at 0.5, 3, 9.9 and 17 ns | one measurement each |
| start_held_*, start_low_2_cycles_* | start pin rule | start held high through a measurement, low for exactly 40 ns, then high for 40 ns | one measurement for each rise |
| test_mode_abort, test_mode_p, test_mode_exit | test mode | test_mode rises 17 cycles into a P measurement, then falls | the measurement is dropped, the gate opens on the 9th edge, test_out periods, IDLE with done = 0 and the register kept |
| test_mode_n, test_mode_sel_to_p, test_mode_sel_to_n, test_mode_sel_exit | sel in test mode | sel moves from N to P and back in test mode | gate reopens on the 9th edge after sel moves, test_out periods of the new ring |
| test_mode_start_ignored | test mode | start rises 21 cycles after test_mode | no measurement, IDLE with done = 0 after test mode |
| r5_start_0/1/2_cycles_after_test_mode | R5 | start rises with test_mode's fall, 1 or 2 cycles later | a measurement with valid = 1 |
| r5_start_straddles_edge | R5 | start rises 0.1 ns before an edge and test_mode falls 0.1 ns after it | a measurement with valid = 1 |
| r1_stop_2us, r1_stop_6us, r1_stop_9us | R1 | clk_ref stops after the edge 200 ns into the N window, and its next edge comes 2, 6 or 9 us later | valid = 0 |
| r1_next_measurement | R1 | a plain N measurement after the stops | valid = 1 again |
| watchdog_fast_ring, watchdog_slow_ring | clock watchdog | a model die with the N ring at 2.3 GHz and the P ring at 0.28 GHz | valid = 1, code within 1 of f x 640 ns - 1 (1471, 178.2) |
| watchdog_gap_40ns, watchdog_gap_100ns | clock watchdog | the rising clk_ref edge that ends the window's last cycle comes 40 ns or 100 ns (29 or 74 N ring periods) after the one before | valid = 1 with the code of a 660 ns window, and valid = 0 |
| reset_stopped_clock, reset_then_measure | rst_n pin rule | rst_n falls with clk_ref stopped in a P window | 1 ns later the rings are off, cnt_rst = 1, the gate closed and the register cleared; a measurement after the release is valid |
| therm_enter | thermometer mode | therm rises after a normal measurement, then a start with sel = 1 | the 64-cycle sequence, preset released 20 ns before the gate opens, gate open 1280 ns, ring off 20 ns after it closes, code within 1 of 895.76, valid = 1, code_sel = 1 |
| therm_sel_ignored | thermometer mode | the same with sel = 0 | the P ring is measured, as in therm_enter |
| therm_200mhz, therm_700mhz | thermometer mode | model dies with the P ring at 0.2 and 0.7 GHz | code within 1 of 255 and 895, valid = 1 |
| therm_stop_2us_200mhz, therm_stop_2us_700mhz | R1 in the mode | clk_ref stops after the edge 600 ns into the window of those dies, and its next edge comes 2 us later | valid = 0 |
| therm_gap_200ns, therm_gap_340ns | clock watchdog in the mode | at 0.2 GHz the rising clk_ref edge that ends the window's last cycle comes 200 ns or 340 ns (40 or 68 ring periods) after the one before | valid = 1 with the code of a 1460 ns window (291), and valid = 0 |
| therm_test_mode, therm_test_mode_exit | test mode over the mode | test_mode rises with therm = 1 and sel = 0, then falls | the N ring runs as sel says, test_out periods, IDLE with done = 0 and the register kept |
| therm_exit_n, therm_exit_p | leaving the mode | therm falls, then one measurement of each ring | the 32-cycle sequence, gate open 640 ns, each ring's code |

In test mode the first two or three test_out periods from the first rise after the gate opens
must each be 64 periods of the selected ring, within half a ring period, so that one lost or
extra ring edge shows.

The R5 case r5_start_straddles_edge is the only one that takes the controller's path for a start
synchronised a cycle before test_mode's fall. A start that rises with or after that fall at the
pin reaches the sequencer no earlier than the fall, so those cases pass without that path.

### Clock watchdog

The watchdog (rtl/codmon_ctrl.sv, ring side) samples the heartbeat, the cycle counter's three
Gray-coded low bits, on every rise of q3, once every 16 ring periods, and clears valid once
three compares in a row find the heartbeat unchanged. Its figure of merit is the longest clk_ref
gap inside the window that it lets pass, in ring periods, because each ring period of a gap is
one count too many in the code. Four q3 rises fall inside any gap of 64 ring periods, so every
gap of 64 ring periods or more in any window cycle clears valid, in either window. The last two
compares are still in the synchroniser when the counter stops, and valid counts them too, so a
gap in the window's last cycle is caught like any other.

Each heartbeat value lasts 20 ns while clk_ref runs, and the count comes back to a value after
8 steps (160 ns). At the fastest ring of the design (1.33 GHz) q3 rises 12.0 ns apart, so no
more than two rises read one value. At 0.2 GHz, the slowest ring of thermometer mode, they come
80 ns apart, and down to 0.114 GHz (q3 rises 140 ns apart) the Gray count moves one to seven
steps between rises and every rise reads a new value. A ring above 2.4 GHz (code 1535 in the
normal window, 3071 in the thermometer one) puts four rises in one 20 ns value, and valid then
reads 0 without a stop.

The heartbeat of commit e6f5f03 had two bits, so it came back to a value after 4 steps (80
ns). At 0.2 GHz every q3 rise read the value of the rise before, and `make watchdog-sweep` on
that controller read valid = 1 in 0 of 30 runs without a stop. Two fixes were weighed. Sampling
the 2-bit heartbeat on q2 rises in thermometer mode would keep the bound at 64 ring periods, but
from 1.2 GHz four q2 rises would fall in one heartbeat value and read a stall, and it needs a
clock multiplexer before the watchdog and a fourth clock in the flow. The 8-value heartbeat
keeps q3 as the watchdog's only clock and the rule of 3 compares, so the bound in ring periods
and the upper limit stay as they were in both modes. It costs one more cycle-counter flop and
three more watchdog flops. Wherever the 2-bit heartbeat read a new value on every rise (down to
code 171 in the normal window), both find the same unchanged runs, so the normal mode's figures
below are those of commit e6f5f03.

The watchdog of commit 24dabbf sampled a heartbeat that toggled on every clk_ref edge on each q1
fall (every 4 ring periods) and cleared valid after 16 unchanged compares in a row, with 8 flops
clocked four times as often. `make watchdog-sweep` compares the two. It runs
benches/logic/watchdog_sweep.sv, the controller around a behavioural ring and ripple counter,
once for each ring frequency: 30 measurements without a stop at ring phases across one ring
period, and, at some frequencies, the shortest gap to the next rising clk_ref edge (in 0.25 ns
steps) that clears valid in each window cycle. It ran on this page's commit and, with
WATCHDOG_RTL set to the rtl/codmon_ctrl.sv of commit 24dabbf and the thermometer lists
(WATCHDOG_THERM_PHASES, WATCHDOG_THERM_GAPS) empty, on the earlier watchdog. In normal mode:

| ring | code | runs with valid = 1 without a stop | the same, 24dabbf | shortest flagged gap (ring periods) | the same, 24dabbf |
|---|---|---|---|---|---|
| 0.15 GHz | 95 | 30 of 30 | 30 of 30 | | |
| 0.18 GHz | 114 | 30 of 30 | 30 of 30 | | |
| 0.27 GHz | 172 | 30 of 30 | 30 of 30 | | |
| 0.32 GHz | 204 | 30 of 30 | 30 of 30 | 50.6 to 63.4 | 64.2 to 74.0 |
| 0.7326 GHz | 468 | 30 of 30 | 30 of 30 | 48.2 to 63.9 | 64.1 to 74.4 |
| 1.33 GHz | 851 | 30 of 30 | 30 of 30 | 48.2 to 64.2 | 64.2 to 71.8 |
| 2.0 GHz | 1279 | 30 of 30 | 30 of 30 | 49.5 to 57.5 | 65.5 to 72.5 |
| 2.3 GHz | 1471 | 30 of 30 | 30 of 30 | | |
| 2.42 GHz | 1548 | 0 of 30 | 30 of 30 | | |
| 2.7 GHz | 1727 | 0 of 30 | 30 of 30 | | |
| 3.0 GHz | 1919 | 0 of 30 | 30 of 30 | | |

On the controller of commit e6f5f03 the sweep found the same shortest flagged gap in all 128
window cycles searched and the same runs from 0.18 to 2.3 GHz, but valid = 1 in only 14 of 30
runs at 0.15 GHz. At every frequency and in every window cycle the present watchdog clears
valid at a gap at least 3.6 ring periods shorter than that of 24dabbf (1.33 GHz, window cycle
11), so it flags every stop that the earlier one flagged. The earlier one let gaps of up to 74
ring periods pass in the window's last cycle, where its last compares were still in its
synchroniser when the counter stopped. The present one gives up rings above 2.4 GHz, 1.8 times
the fastest ring of the design.

In thermometer mode (THERM = 1, the P ring over 64 cycles):

| ring | code | runs with valid = 1 without a stop | shortest flagged gap (ring periods) | the same (ns) |
|---|---|---|---|---|
| 0.10 GHz | 127 | 0 of 30 |  |  |
| 0.11 GHz | 140 | 30 of 30 |  |  |
| 0.12 GHz | 153 | 30 of 30 |  |  |
| 0.135 GHz | 171 | 30 of 30 |  |  |
| 0.20 GHz | 255 | 30 of 30 | 48.9 to 60.9 | 244.25 to 304.25 |
| 0.25 GHz | 319 | 30 of 30 |  |  |
| 0.30 GHz | 383 | 30 of 30 |  |  |
| 0.35 GHz | 447 | 30 of 30 | 48.5 to 63.5 | 138.50 to 181.50 |
| 0.50 GHz | 639 | 30 of 30 |  |  |
| 0.70 GHz | 895 | 30 of 30 |  |  |
| 0.80 GHz | 1023 | 30 of 30 | 57.4 to 57.4 | 71.75 to 71.75 |
| 1.0 GHz | 1279 | 30 of 30 |  |  |
| 1.33 GHz | 1702 | 30 of 30 |  |  |
| 2.3 GHz | 2943 | 30 of 30 |  |  |
| 2.42 GHz | 3096 | 0 of 30 |  |  |

Every gap of 64 ring periods or more clears valid in the mode, 320 ns at 0.2 GHz and 80 ns at
0.8 GHz. A shorter gap may pass, and one under 48.5 ring periods (242 ns at 0.2 GHz) passed in
every window cycle searched. A gap that passes adds one count for each of its ring periods, so
at 0.2 GHz (code 255) a code can read up to 25 % high with valid = 1, against 6 % at 0.8 GHz.
Rings from 0.11 to 2.3 GHz read valid in every run without a stop, and 0.1 GHz, where q3 rises
exactly 8 heartbeat steps apart, in none.

### Reset test

reset_tb.sv drives rst_n low in four states and counts the output bits (en_n, en_p, sel_o,
cnt_gate, cnt_rst, tm, code, code_sel, valid, done: 21 in all) that are X or Z. It counts them 1
ns after rst_n falls, after 3 clk_ref edges in reset, and 4 and 20 edges after rst_n rises again
with defined inputs.

| scenario | before reset | clk_ref when rst_n falls | inputs at release (start, sel, test_mode, therm) |
|---|---|---|---|
| power_up | every pin X, rst_n too | X, not running | 0, 0, 0, 0, with q still X |
| window_inputs_unknown | in a P window, then start, sel, test_mode, therm and q X | stopped high | 1, 1, 0, 1 |
| test_mode_unknown | in test mode, then sel, test_mode and therm X | stopped low | 0, 1, 1, 0 |
| done_rst_n_unknown | done = 1 after a measurement, inputs X, rst_n passes through X | running | 0, 0, 0, 0 |

### Figures

`signoff sim signoff/codmon.toml logic`, run on the sources of this page's commit (2026-12-25),
gave `failures = 0` and `reset_unknowns = 0` (rows logic_bench and logic_reset met). The
self-checking bench made 38922 checks over 3006 rising clk_ref edges (81.9 us of simulated
time), and both benches took 3.2 s of CPU time together (`make logic`).

The whole circuit on transistors with this controller co-simulated through d_cosim, `signoff sim
signoff/codmon.toml conversion --corner tt` (2026-12-25, therm held at 0 in the deck), gave
codes 458 (N) and 441 (P), count_err 0, valid 1, code_sel 0 and 1, sel_err 0, and 356.85 and
341.87 uW of active power, the figures of the clean-clone run of 6fb3a23 to the last digit. On
the ring pair before its P strips went to 38 um and its N pull-downs to 0.4 um, the same command
read 464 (N) and 426 (P), both on the controller of commit 24dabbf and on the one that followed
it.

The planted fault tests/faults/ctrl_valid_wrong_count.patch loads valid as "q11 did not fall
twice" instead of "q11 fell exactly once". Applied with `patch -p1` to a copy of the same
sources, benches/logic/run_logic.py gave `failures = 1` from the line `FAIL dr8_dead_ring: valid
1, expected 0`, so the row logic_bench misses.

### Limits of the benches

The simulation has no delays inside the controller and no metastable flops. The pin rules'
windows are exercised by placing pin edges on either side of a clock edge, not by a flop that
resolves late. The clock gates are the behavioural latch and AND of codmon_clock_gate; the kit's
sg13g2_lgcp_1 takes their place only in the flow.

dr7_flop_outputs sees an output that moves off a rising clk_ref edge or twice in one time step.
An output decoded from flops alone moves in the same step as they do, so it is not seen here.

At 50 MHz every wrap of the counter also trips the clock watchdog. A wrap inside the 32-cycle
window takes more than 4097 ring edges, 128 a cycle, so every heartbeat value spans 8 q3 rises,
while the watchdog trips on 4. Inside the 64-cycle window it takes 64 a cycle, and the value
spans 4 q3 rises. At the pins, valid therefore cannot tell the "no second fall of
q11" half of its rule from the watchdog, and the planted fault is placed on the "first fall"
half instead.
