# Controller benches

The controller (rtl/codmon_ctrl.sv) is checked in Icarus by two benches under benches/logic/.
The self-checking bench (ctrl_tb.sv) runs the controller around the real-number model of both
rings and the counter (model/codmon_model.sv) with a 50 MHz clk_ref, and prints `failures = N`
with one line for each failed check, naming its case. The reset test (reset_tb.sv) runs the
controller alone and prints `reset_unknowns = N`. benches/logic/run_logic.py compiles and runs
both and prints the two figures. signoff runs it as the command bench `logic` for the rows
logic_bench and logic_reset (each at most 0), and you run it with `make logic`. The benches
live under benches/ because signoff runs them as a bench beside the decks, while tests/ holds
the pytest tests of the scripts.

run_logic.py prints no figure and exits with 1 when a bench does not compile, stops with an
error (the benches stop themselves after a fixed number of clk_ref cycles) or does not print
its figure line exactly once. The simulations' own output goes to stderr and to ctrl_tb.log
and reset_tb.log in the run's folder (build/logic/ under `make logic`).

## How a measurement is checked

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

From the launch on, the other ring's enable and tm stay 0 and sel_o names the measured ring.
The loaded code_sel must name the measured ring. Where the ring counts, the code must lie within
1 of f x 640 ns - 1, where f is worked out from the model's own parameters at the bench's
1.2 V and 27 C (735.62 MHz for the N ring, so 469.80, and 675.51 MHz for the P ring, so 431.33).

## Checks at every edge

| check | what must hold |
|---|---|
| no_unknown | no output bit is X or Z after the first reset |
| dr9_one_ring | en_n and en_p are never both 1, and sel_o is 0 with en_n and 1 with en_p |
| dr6_register_hold | code, code_sel and valid do not change while done is 1, unless rst_n fell |
| dr7_flop_outputs | every output changes only at a rising clk_ref edge or at the fall of rst_n, and at most once in a time step |
| test_out_idle | from the 3rd edge after test_mode falls, tm and test_out are 0 and test_out does not rise |
| test_mode_pin | from the 3rd edge after test_mode rises, tm is 1 |

## Cases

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
| reset_stopped_clock, reset_then_measure | rst_n pin rule | rst_n falls with clk_ref stopped in a P window | 1 ns later the rings are off, cnt_rst = 1, the gate closed and the register cleared; a measurement after the release is valid |

In test mode the first two or three test_out periods from the first rise after the gate opens
must each be 64 periods of the selected ring, within half a ring period, so that one lost or
extra ring edge shows.

The R5 case r5_start_straddles_edge is the only one that takes the controller's path for a start
synchronised a cycle before test_mode's fall. A start that rises with or after that fall at the
pin reaches the sequencer no earlier than the fall, so those cases pass without that path.

## Reset test

reset_tb.sv drives rst_n low in four states and counts the output bits (en_n, en_p, sel_o,
cnt_gate, cnt_rst, tm, code, code_sel, valid, done: 21 in all) that are X or Z. It counts them
1 ns after rst_n falls, after 3 clk_ref edges in reset, and 4 and 20 edges after rst_n rises
again with defined inputs.

| scenario | before reset | clk_ref when rst_n falls | inputs at release (start, sel, test_mode) |
|---|---|---|---|
| power_up | every pin X, rst_n too | X, not running | 0, 0, 0, with q still X |
| window_inputs_unknown | in a P window, then start, sel, test_mode and q X | stopped high | 1, 1, 0 |
| test_mode_unknown | in test mode, then sel and test_mode X | stopped low | 0, 1, 1 |
| done_rst_n_unknown | done = 1 after a measurement, inputs X, rst_n passes through X | running | 0, 0, 0 |

## Figures

`signoff sim signoff/codmon.toml logic`, run on a copy of commit 01a7969 with nothing beside
it, gave `failures = 0` and `reset_unknowns = 0` (rows logic_bench and logic_reset met). The
self-checking bench made 25022 checks over 1977 rising clk_ref edges (56.8 us of simulated
time), and both benches took 1.4 s of CPU time together (`make logic`).

The planted fault tests/faults/ctrl_valid_wrong_count.patch loads valid as "q11 did not fall
twice" instead of "q11 fell exactly once". Applied to that copy, the same command gave
`failures = 1` from the line `FAIL dr8_dead_ring: valid 1, expected 0`, and the row
logic_bench missed.

## Limits of the benches

The simulation has no delays inside the controller and no metastable flops. The pin rules'
windows are exercised by placing pin edges on either side of a clock edge, not by a flop that
resolves late.

dr7_flop_outputs sees an output that moves off a rising clk_ref edge or twice in one time step.
An output decoded from flops alone moves in the same step as they do, so it is not seen here.

At 50 MHz every wrap of the counter also trips the clock watchdog. A wrap inside the 32-cycle
window takes more than 4097 ring edges, 128 a cycle, while the watchdog trips after 64 ring
periods without a heartbeat change, which comes once a cycle. At the pins, valid therefore
cannot tell the "no second fall of q11" half of its rule from the watchdog, and the planted
fault is placed on the "first fall" half instead.
