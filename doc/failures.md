# Design failures

Each failure met while building the monitor: what was seen, why, and what mended it. Runs are
named by the command that showed them.

## Rings

**N stage low level over budget at the slow, hot, low-supply crossing.** Seen: a ratioed_n stage
of one 0.5/0.3 um NMOS against 20.8 kohm held a static V_OL of 0.24 V at ss, 1.08 V, 125 C with
rppd at bcs (block run of a stage with its input high), over the 0.2 V level budget (DR4).
Cause: at L = 0.3 um the NMOS is too weak for that ratio, and a longer rppd slows the ring
below 0.7 GHz. Fix: two repeated minimum-length instances (0.3/0.13 um each) against 19.8 kohm:
V_OL 0.145 V there, 0.087 V at tt, and the ring's NMOS sensitivity rose from 6.5 % to 7.6 % a
corner.

**P stage high level collapsed.** Seen: one 1/0.3 um PMOS against 14.6 kohm gave a static V_OH of
0.85 V at tt and 0.58 V at ss, 1.08 V, 125 C, rppd bcs. Cause: the PMOS gives about 3.6 times
less current than an NMOS of the same size, so at L = 0.3 um the ratio R/Ron was near 2.4.
Fix: two repeated 1/0.13 um instances against 20.8 kohm: V_OH 1.13 V at tt and 0.98 V (vdd less
0.10 V) at that crossing, the ring at 0.71 GHz.

**Other-device delay swamped the N ring's selectivity.** Seen: in the first N ring (reshaper
inverter PMOS 3 um, NAND PMOS 3 um, 1.8 GHz) selectivity_n was 1.5 and the PMOS moved the
frequency by about 4 % a half-skewed corner (scratch corner sweep at 27 C, 1.2 V). Cause: the
reshaper's two PMOS edges and its threshold were a large share of a short period. Fix: ring
slowed to 0.7 to 0.8 GHz, reshaper inverter PMOS 12 um against 2 um, loop NAND PMOS 4 um, tap
moved from the reshaper to the inside of the ratioed chain; the PMOS then moves the N ring by
-1.9 % to +1.3 % from ff to ss (scripts/ring_analysis.py).

## Counter

**First flip-flop missed toggles at ss, -40 C, 2.6 GHz** (16 of 32 at 35 % duty, none at 65 %;
benches/blocks/cnt12.sp). Cause: a transmission-gate master-slave with a 5-stage loop and two
clock inverters; the slave closed before qb settled. Fix: clocked-inverter master-slave with a
3-stage loop and one local inverted clock.

**Second flip-flop still short at ss** (22 and 28 toggles of 32). Cause: a NAND in the loop, and
a master keeper fed through a slow NOR, so the keepers fought their own late inputs. Fix: loop
of two clocked inverters and one inverter; the preset moved into the keepers, so that no
preset device sits in the loop.

**Clock gate never opened at ss, 2.6 GHz, 65 % duty.** Cause: the latch's input stage (0.3/0.42
um) could not flip its node in a 110 ps low phase before the keeper engaged. Fix: latch input
stage 1.0/0.64 um, enable inverter 1.0/0.64 um.

**Counter read 351 for 400 edges at ss, 2.6 GHz.** Cause: gclk left the clock gate only 38 %
high (the NAND's stacked pull-down was slower than its other edge), starving the first
flip-flop's master. Fix: NAND pull-down 1.4 + 1.4 um and output PMOS 1.4 um; gclk near 50 %,
count error 0 at tt, ss and ff.

**Selector edge near its limit.** Seen: ro_sel's output rise 82 ps at tt, heading past 100 ps at
ss (benches/blocks/ro_sel.sp). Cause: an output buffer too small for the clock gate's input and
5 fF of wire. Fix: buffer 0.72/0.42 um then 1.68/0.84 um: 98.4 ps at ss, -40 C, 1.08 V.

## Level shifter

The runs named here are copies of benches/blocks/lvl_shift.sp on earlier versions of the cell.

**Cross-coupled shifter never flipped in the mode.** Seen: a plain cross-coupled shifter (1 um
NMOS pull-downs against 0.3 um cross-coupled PMOS) kept its output low at 0.7 GHz with vdd_ring
= 0.75 V and vdd = 1.32 V at ss and sf, -40 C. Cause: an NMOS with 0.75 V on its gate gives
34 uA/um at ss, -40 C, and a PMOS with 1.32 V gives 206 uA/um. Fix: a PMOS in series with each
cross-coupled PMOS, gated by the same input as that side's pull-down. At vdd_ring = 0.75 V it is
near threshold (2 uA/um there), and at vdd_ring = vdd it is off.

**Duty cycle lost in normal operation.** Seen: with the output taken through an inverter from
the side that in pulls down, the plain pair gave 88 % duty at 1.9 GHz at ss, 1.08 V, -40 C and
ro_sel passed 1 edge of 12, and the stacked pair still gave a 226 ps fall against a 50 ps rise
at tt. Cause: that side's rise waits for the input inverter, the far side's pull-down and the
PMOS pull-up, while its fall is one NMOS. Fix: out is the far side itself (pulled down by inb),
so each edge passes either the input inverter and one NMOS or one NMOS and the stack.

**Output short of vss in the mode.** Seen: with XN3 at 1.0 um and XP1 at 1.2 um the output sat
at 0.32 V at the end of its low half at 0.7 GHz, vdd_ring = 0.75 V, vdd = 1.32 V, ss, -40 C.
Cause: XN3 with 0.75 V on its gate pulled ro_sel's input (about 7 fF) and the wire down at
about 3 V/ns, after a slow rise of inb. Fix: XN3 1.6 um and XP1 1.8 um, 30 mV there.

**Wider pull-down lost every edge at 1.9 GHz.** Seen: with XN3 at 1.6 to 2.0 um and the stack at
1.5 um, ro_sel passed no edge of the 1.9 GHz train at ss, 1.08 V, -40 C (rise 164 to 174 ps,
fall 67 ps). Cause: the larger XN3 loads inb and out, so the rise slowed while the fall sped
up, and the high phase became shorter than ro_sel passes. Fix: stack 2.0 um, XN1 0.8 um and XN2
1.0 um: rise 130 ps, fall 76 ps and every edge there.

## Controller

**A stopped clk_ref left a wrong code valid.** Seen: at tt with the N ring, clk_ref stopped
215 ns into the window for 2, 6 and 9 us gave codes 2078, 1132 and 3494 with valid = 1, all
inside 200 to 3500 (benches/blocks/ctrl_stall.sp with the controller of commit 922f11c). The
ring also kept running, and drawing its 370 uW, for as long as clk_ref stood still. Cause: the
gate and en stayed high while the controller was frozen, so the counter ran on, and q11 was
sampled only on clk_ref, so no second fall was seen. The 2 us case does not wrap at all, so
wrap detection alone cannot catch it. Fix: two small parts of the controller run on the
counter's own bits. A 2-bit count of q11 falls is clocked by q11 itself, and a watchdog
clocked by q1 falls synchronises a heartbeat that toggles on every rising clk_ref edge and sets
a sticky stall after 16 q1 falls (64 ring periods) without a change. Both are cleared during
the preset and in test mode and are read at HOLD entry, when they are static; valid = one q11
fall and no stall.
The ring's on-time is bounded by a pin rule, because a stop before or after the window leaves
the counter static and nothing for the watchdog to see: rst_n is asserted before clk_ref is
stopped, and its assert turns the rings off without a clock. The same deck now gives valid = 0
in all three cases.

On transistors, the whole circuit with clk_ref stopped 215 ns into the N window for 2 us
(benches/blocks/conversion_stall.sp, `make stall`, that is `scripts/run_block.sh
benches/blocks/conversion_stall.sp tt 1.2 27`, run on 2026-12-24, 45 minutes on one core) gave:

| figure | value |
|---|---|
| code after the stop (the counter ran on) | 2059 |
| valid | 0 |
| done | 1 |
| en_n while clk_ref was stopped | 1 (the ring ran) |
| rst_n fall to en_n fall, clk_ref stopped | 0.32 ns |
| rst_n fall to the ring's last edge, clk_ref stopped | 0.37 ns |

With this controller the conversion and testmode benches run unchanged at tt (`signoff sim
signoff/codmon.toml conversion --corner tt`, and likewise testmode, 2026-12-24, on the
schematic): codes 498 (N) and 445 (P), err_pct 0.0588 to 0.1144 %, count_err 0, and valid 1
with code_sel 0 and 1 (read from a copy of that run's deck with measures of the register pins
added); test mode 0.0023 to
0.0026 % with 64 edges a test-pin period. Other corners were not run.

**A start on leaving test mode was dropped.** Seen: with start rising at the pin as test_mode
falls, no measurement ran and done stayed 0 (benches/blocks/ctrl_stall.sp, cases m5 and m6,
with the controller of commit 922f11c). Cause: the synchronised start rose in the cycle that
returned from test mode to IDLE; that cycle did not look at start, and the next one no longer
saw an edge. Fix: the cycle in which the synchronised test_mode falls goes straight to SETUP
when the synchronised start rose in that cycle or in the one before, which also covers the two
synchronisers resolving a cycle apart. A start that rises earlier in test mode is still
ignored (case m7).

**The clock watchdog let a gap of 74 ring periods pass in the window's last cycle.** Seen: on
the controller of commit 24dabbf, `make watchdog-sweep` found that the shortest clk_ref gap
that cleared valid was at most 65.5 to 68.1 ring periods in window cycles 1 to 31, but 71.8
to 74.4 in cycle 32, against the 64 ring periods of its own header, and the logic bench's case
watchdog_gap_100ns (74 N ring periods in the last cycle) read valid = 1 there. Cause: the last
two compares were still in the watchdog's synchroniser when the gate closed, and the counter,
which clocks the watchdog, stopped before they reached the quiet count. Fix: HOLD entry counts
the compares still in the synchroniser as well. The watchdog on q3 clears valid at 48.2 to
64.2 ring periods in every window cycle (doc/logic.md).

## Benches and tools

**Co-simulated controller stalled the whole-circuit run.** Seen: "XSPICE time is behind vtime"
and "Error: time reversal in Icarus Shim VPI" in the conversion bench at tt, and ngspice then
ran on without output. Cause: with a 10 ps output delay on d_cosim, every controller output
lands in the past of the accepted analog step, so ngspice cuts steps at each output change; the
fast ring makes rejected steps frequent, and Icarus cannot step back. Fix: d_cosim output delay
200 ps (a flop and its output cell), which leaves the outputs within the step.

**The controller never loaded from a path with capitals.** Seen: the co-simulated outputs stayed
at 0 and the measures failed. Cause: ngspice lowers the case of the whole .model line, the
sim_args path included. Fix: benches name the compiled controller under $ROOT, which signoff
links into each run's folder by a lower-case name; scripts/run_block.sh users run from a
lower-case path.

**Equal times in the waveform file.** Seen: the waveform reader refused files whose time column
did not increase. Cause: wrdata prints 8 significant digits by default, so above 1 us two points
closer than 10 fs print alike. Fix: every bench sets numdgt = 12 before wrdata.

**The code bench counted a clock-gate pulse from before its window.** Seen: the model bench's
transistor reference, read at the first counter stage, gave code_n 470 where the code bench
gave 471 on the same run. Cause: the N ring's idle tap rests high, so at the operating point the
clock gate's latch is closed and may hold an open state; gclk_n then falls once as the ring
starts, 40 ns before the gate opens, while the counter is still preset, and the code bench
counted every fall of the run. Every N code of the corner map read one count high. Fix: the
code bench counts the falls from the gate's rise on, as the counter does after its preset; a
test puts such a fall before the gate.

**The code bench's frequency depended on the step limit.** Seen: one tt code run gave code_n 504,
500, 499 for a maximum step of 10, 25 and 50 ps (5 ps: 503), and took 287, 139 and 100 s. Cause:
the ring's edges are under-sampled at 25 ps and more. Fix: 15 ps (code_n 502, f_n 0.18 % from the
5 ps run, 206 s).

**Whole-circuit run exceeded signoff's 30-minute limit.** Seen: the conversion bench at tt had not
finished after 30 minutes. Cause: about 700 transistors at every one of about 65,000 time points
(20 ms a point: 400 ns of that run took 332 s). Fix: the code pins' bridges drive the pins'
routes and SoC inputs directly (the pins feed the SoC, not the macro), the relative tolerance is
3e-3 in the whole-circuit benches (their figures compare a run's waveforms with each other),
and the bench's time limit is 60 minutes.

**Selector edge over budget at the slow, hot, low-supply crossing.** Seen: ro_sel's output rise
110.6 ps at ss, 1.08 V, 125 C (make crossings; 98.4 ps at ss, -40 C). Cause: the output buffer
was sized at the cold slow corner, and hot slow devices are weaker. Fix: buffer 0.94/0.55 um then
2.2/1.1 um: 90.3 ps there, 62 ps at tt.

**Whole-circuit operating point failed without the q pins' load cells.** Seen: with the twelve
sg13g2_buf_1 loads on q0 to q11 replaced by their input capacitance (2.3 fF cparasitic each),
the conversion bench stopped at tt with "Transient op failed, timestep too small" after gmin and
source stepping had failed; with the cells back, and the code pins' SoC-input cells still
removed, the operating point converged (5 ns runs of the conversion deck). Cause: not isolated.
Fix: the q pins keep their kit cell loads; only the code pins' cells, which load nothing but a
bridge, were removed.

**ngspice tightened the step of every whole-circuit run.** Seen: the conversion log says
"Reducing trtol to 1 for xspice 'A' devices", and the step stayed at 28 to 36 ps through each
ring period under the 50 ps maximum. Cause: ngspice sets trtol to its xtrtol option (default 1)
whenever XSPICE devices are in the netlist. Fix: xtrtol = 7 (ngspice's trtol default) in the
conversion and testmode decks, with KLU; doc/ci.md has the figures before
and after.

**Test-mode edge count read 65 and 63 at ff with no edge lost.** Seen: the clean-clone CI run of
7bc9be6 failed row test_edges at ff: the P phase counted 64, 64, 65 and 63 falling edges at gclk
in its four test_out periods, while the selector's output gave 64 in each. Cause: at ff the
delay from a counted gclk fall to the test_out rise came within 5 ps of a whole gclk period, so
every period bound sat on a gclk edge, and the 50 ps step's interpolation jitter (about 20 ps)
moved single edges across it. Fix: testmode_post.py moves every bound of a phase by one common
shift to half-way between the counted edges; a lost edge still moves the bounds after it by a
whole period. The failed run's own waveforms then read 64 in every period at every corner, as
did the clean-clone run of 7d80875, and a
test puts the pin's rises on gclk edges with jitter, with and without a slip.

**The clock watchdog cleared valid at 0.2 GHz without a stop.** Seen: thermometer mode needs
the P ring down to 0.2 GHz, and `make watchdog-sweep` at 0.2 GHz on the controller of commit
e6f5f03 read valid = 1 in 0 of 30 runs without a stop. Cause: q3 rises every 80 ns there,
exactly the 4 steps after which the 2-bit Gray heartbeat comes back to a value, so every compare
found it unchanged. Fix: a 3-bit Gray heartbeat of 8 values, still read on q3 rises. Every rise
reads a new value down to 0.114 GHz, and the sweep in thermometer mode reads valid in 30 of 30
runs from 0.11 to 2.3 GHz (doc/logic.md).

## Controller flow

**The counter clocks' tree wires went unannotated.** Seen: the flow's final report read its
SPEF with 85 warnings STA-1648 and STA-1650 (instance or net not found), every one on a buffer
or net of the q[1] and q[11] clock trees (clkbuf_1_0__f_q\[1\] and the like), so those
domains were timed without their wires (first run of flow/run.sh). Cause: CTS names a tree
after its clock net, so the names carry the port's brackets, which the SPEF writes escaped and
OpenSTA does not match when it reads them back. Fix: a PRE_CTS hook (flow/pre_cts.tcl) moves
each counter clock's inverter behind a buffer onto a net with a plain name (q1_clock,
q11_clock); the SPEF is then read without a warning, and flow_report.py refuses a run whose
logs carry either warning.

**The q1 clock buffer drove nine loads.** Seen: the final report listed the new buffer's
output over the fanout limit of 8 (9 loads; finish__timing__drv__max_fanout 1), while the
flow's figures still passed. Cause: the buffer took every load of q[1], and the clock tree's
inverter repair then cloned the falling-edge inverter at each of the 8 flops, beside the
capture mux's data input. Fix: only the inverter moves behind the buffer, and the mux stays
on the port. The violations figure now counts slew, capacitance and fanout violators as well.

**The q3 clock buffer drove nine flops.** Seen: with the watchdog on q3, the flow's violations
figure read 1 (finish__timing__drv__max_fanout). Cause: the quiet count had three bits, so q3
clocked 9 flops. Fix: quiet has two bits (0 to 3), and q3 clocks 8.

**The sequencer's and the capture register's clocks went over the fanout limit.** Seen: with
CTS limited to clk_ref, so that the timer's clock gate drives its five flops itself, the
violations figure read 2: seq_clk drove 11 flops and capture_clk 14. Cause: no clock tree was
built behind those two gates, and the resizer does not buffer clock nets. Fix: CTS builds the
trees of clk_ref, seq_clk and capture_clk, and leaves timer_clk alone. The two trees behind
closed gates draw nothing while counting or idle.

## Controller benches

**The logic bench's test-mode check let a lost ring edge pass.** Seen: with the expectation of
each test_out period changed to 65 ring periods for one trial run, the N ring's periods still
passed. Cause: the bound was 64 periods within one ring period, inclusive, so a period of
exactly 63 or 65 ring periods lay on the bound. Fix: the period must lie strictly within half a
ring period of 64, and 63 and 65 now fail for both rings.

**The logic bench's R5 cases missed half of the R5 fix.** Seen: on a trial copy of the
controller whose exit from test mode took only a start rise of its own cycle (start_rise in
place of start_late), the cases with start rising together with test_mode's fall and one cycle
after it still passed. Cause: a start that rises with or after test_mode's fall at the pin
reaches the sequencer no earlier than that fall, so only a start synchronised a cycle before it
takes the other path. Fix: the case r5_start_straddles_edge puts start 0.1 ns before a rising
clk_ref edge and test_mode's fall 0.1 ns after it. It fails on that copy and passes on the
committed controller.

**A watchdog gap case never stopped clk_ref in the window.** Seen: the first watchdog_gap_40ns
and watchdog_gap_100ns read the plain code (468) with valid = 1. Cause: wait_edges can return
one edge late, because its wait and the sampler's edge count wake on the same edge in either
order, so the stop fell in STOP, after the gate had closed. Fix: the case times the stop from
the recorded time of the gate's opening edge, as the R1 cases do; the codes are now 482 and
526.

## Ring pair layout

**nBuLay errors at the well ties.** Seen: the kit's DRC deck (run_drc.py on
build/layout/ro_pair.gds) reported NBL.b between neighbouring ntap1 ties 2.2 um apart and NBL.a
where a tie stuck out past the side of a row-end block's well. Cause: ntap1 draws nBuLay 0.24 um
around its tie, and the deck adds nBuLay of its own inside every NWell wider than about 3 um, so
short ties side by side left 0.72 um gaps (rule 1.5 um) and narrow pieces at the well's side.
Fix: one long tie in each row-end well (4 um and 2 um, inside the derived nBuLay), and ties in
the vdd rail at least 1.5 um apart.

**Metal2 under the minimum area at the strap vias.** Seen: M2.d at the six Via1/Via2 stacks that
join the row-end rails and the dummy strips' heads to the Metal3 straps. Cause: the 0.31 um
Metal2 landing pad carries nothing else, so its area is under the rule. Fix: 0.45 um Metal2
pads at those stacks.

## Front and test-pin driver layout

**NMOS gates too close to the substrate ties.** Seen: pSD.j (0.30 um) at every NMOS gate above
a ptap1 in the vss rail (kit deck on a scratch top holding the front cell). Cause: with N
active from 1.10 um the gate lay 0.28 um from the tie's pSD, which ends 0.03 um past its active.
Fix: N active from 1.15 um (N_Y).

**The driver's substrate ties met the flip-flops' across the shared rail.** Seen: pSD.b
(0.31 um) at y = 0 under tff5 once the driver was placed against the main row (scratch merge of
the front, tm_drv and the tff branch's cells). Cause: both rows put their ptap1 against y = 0,
0.2 um apart, so their pSD regions were 0.17 um apart. Fix: the driver's ties span -1.16 to
-0.38 um, 0.33 um of pSD clear of the main row's, and its N row starts 1.52 um below y = 0 to
keep pSD.j.

**Notches between Via1 pads on one Metal2 track.** Seen: M2.b where two Via1 pads of selb stood
0.49 um apart on a 0.2 um track, and between the Via1 and Via2 pads of a short inb riser.
Cause: a 0.2 um wire between two 0.31 um pads leaves a 0.18 um notch. Fix: Metal2 tracks and
short risers as wide as the pads (0.31 um).

## Thermometer mode

**P ring's tap silent at low supply on slow dies.** Seen: at 0.75 V the thermometer bench finds
no edge at the P ring's tap at ss from -40 to 27 C (`signoff sim signoff/codmon.toml
thermometer --corner ss`), and at tt the same happens at 0.70 V below 27 C (make
thermometer-sweep). Cause: the ring itself still runs, because its skewed reshaper reads the
stages, but the ratioed stages swing only from 0 to about 0.5 V (ss, 0.75 V, 27 C, the bench's
deck with the ring's inner nodes saved). The tap's first inverter (NMOS 1 um, PMOS 0.5 um)
then holds its output between 0.41 and 0.79 V, so the second inverter never switches. Fix:
none in the thermometer change, which leaves the cells as they are. Taking the tap from the
reshaper's output, which swings from rail to rail, or skewing the first tap inverter further
would let the tap follow the ring down to the reshaper's own limit. The mode's rows at ss are
pending.

**P ring under its frequency budget once drawn.** Seen: on the extracted pair the P ring read
code 432 (0.675 GHz) at tt, 27 C, 1.2 V, under the 0.7 GHz budget (DR1), and one N stage
3 sigma weak read 0.241 V low with the drawn wiring, over the 0.2 V level budget (DR4). Cause:
the drawn stage outputs carry 1.9 to 3.7 fF of wire against the 1 fF estimated, and the P
strips were 40 um against the N strips' 38 um. Fix: all twelve strips 38 um and both N
pull-down instances 0.4 um wide (doc/ring_budgets.md): f_p 0.701 GHz and f_n 0.728 GHz at tt
on the new extraction, weak N stage 0.190 V (scripts/weak_stage.sh); rows f_n_tt_27 and
f_p_tt_27 now hold the budget.

**The narrow-footer fault stopped failing its row.** Seen: after the N pull-downs went from
0.3 to 0.4 um, tests/faults/ro_n_narrow_footer.patch (the footer as two fingers of 0.5 um)
left level_vol_n at 0.197 V at ss, under its 0.2 V limit, and the clean-clone CI run of
ef6198a failed on faults. Cause: the wider pull-downs lower every stage's low level, so the
same footer drop no longer lifts it over the limit. Fix: the planted footer is one finger of
0.65 um (level_vol_n 0.271 V at ss on a patched copy); one finger of 0.5 um stops the N ring
from starting at ss, which leaves the row without a figure rather than missing it.

**Thermometer mode counts nothing at fs, -40 C.** Seen: with 38 um P strips the thermometer
bench at fs stops at -40 C (9 of the 10 tap rises it needs in 50 ns); a copy run for 80 ns finds
16 tap rises at about 220 MHz and no edge at gclk. Cause: at 0.75 V and -40 C the fs P ring's
tap output swings from 0 to 0.53 V only, too little for the selector and clock gate to pass, as at ss
(the earlier entry). Fix: none in the mode, which stays pending; the same remedy (a tap from the
reshaper's full-swing output, or a more skewed first tap inverter) would serve both corners.

**A trim through code_27 doubles the line's error.** Seen: at 0.85 V the P code at tt lies
3.55 C at most from its own line, but a line through code_27 with the same slope errs by 6.18 C
(make thermometer-sweep, 2026-12-25). Cause: the code bows, so at 27 C it lies 2.0 codes below
the best line, and the trim carries that offset to every other temperature. Fix: the reading
adds the corner's residual at 27 C (r_27), blended with the placement's weights like the
slope, which takes a corner die back to its own line.

**The N ring cannot cancel the supply in the mode.** Seen: at 0.85 to 1.00 V the N ring's code
rises with temperature as steeply as the P ring's (0.94 against 0.76 code per C at tt, 0.85 V),
and it is silent at ss below 0 C at 0.85 V (make thermometer-sweep, 2026-12-25). Cause: at these
supplies both rings' active devices run near threshold, so temperature and supply move both
codes in nearly the same proportion (1.53 and 1.57 C/mV of their own slopes at tt). The
difference that nulls the supply keeps 1 to 11 % of the P slope. Fix: none; the P ring alone is read and the supply is held instead
(doc/thermometer.md).

## Model read high away from 1.2 V and 27 C

Symptom: against the code bench on transistors the N model read 1.69 % high at the ss corner
and 2.07 % high at tt, 1.08 V, 125 C, always high, while the bench reported 0.43 % at 1.2 V and
27 C. Cause: the bilinear fit through four points of an inner box missed the supply's curvature,
and the bench compared only at the box's centre, where the slopes multiply zero. Fix: each ring
is fitted by least squares on a 3 x 3 grid over the whole range with quadratic terms, and the
bench compares the table at the corner's own supply and temperature and at two points off the
grid; the worst error is now 0.292 % (ss).

## Placement band too narrow where the corners draw closest

Symptom: the first placement check put the worst speed error at 13.8 %, over the 12.1 % that a
band summed from rppd's shift, mismatch and the supply's slope allowed, for the ff die at
1.32 V and 125 C with rppd at bcs. Cause: at high supply and temperature the corners' curves
draw together (ff is 5.1 % over tt there, 7.2 % at 1.2 V and 27 C), so a 1 % change of both
frequencies moves the placed speed by up to 1.41 %. Fix: the band is found by placing the die
again with the frequencies and the supply moved to the edges of their errors, so it carries the
local sensitivity (7.9 to 19.0 % over the check), and the row's bar is that analysis, 14.3 %.

## Icarus: string parameters and a reserved task name

Symptom: the model bench's testbench failed to elaborate ("Unable to bind variable CORNER"),
and later the placement package gave a syntax error at a task's header. Cause: Icarus Verilog
13 cannot pass a `parameter string` to an instance, and `solve` is a SystemVerilog keyword.
Fix: the corner parameters are untyped (`parameter CORNER = "tt"`), and the task is speeds().

## Placement check too slow in Icarus

Symptom: the first placement check ran 0.33 s of CPU a condition, about 75 minutes for the
13770 conditions. Cause: each ring's half period called the table's functions for five
corners' coefficients on every edge. Fix: the model works its half periods out only when the
supply, the temperature or the die moves; the whole check takes 3.4 minutes.

## Operating point of the whole circuit at tt with the level shifters

Symptom: with the level shifters in codmon_ana, the conversion and test-mode benches failed at
tt only ("Transient op failed, timestep too small") after gmin and source stepping, while ss,
ff, sf and fs ran. Cause: in each shifter the node between the two stacked PMOS floats while
both are off, and with the whole circuit's other devices the operating point did not converge.
The same deck with the shifters replaced by wires converged, and nodesets on the shifters'
nodes did not help. Fix: `.option rshunt=1e12` in the whole-circuit decks, 1 Tohm from every
node to ground, which converges at once (checked on the conversion deck at tt, 2026-12-25).

## Counter core too slow once drawn

Symptom: on the first extraction of the counter core (tdc), the count row at ss, 1.08 V, -40 C
read no code at all: the selector's output rclk stayed low at 1.92 GHz, while tt and ff counted
every pulse and the same deck on the schematics counted every pulse at all three corners.
Cause: the drawn wires and the devices' junctions (the schematic gives no source and drain
areas) about double each node's load. The level shifter's output rises through two stacked
PMOS and falls through one NMOS, so its high pulses came out narrower than the input's and the
selector's buffer never switched (tap_n 1.02 V, the pass gate's output 0.86 V at most). With the
shifter mended, the first flip-flop toggled on 9 of 40 pulses, because its clock inverter
drives 8.6 fF of clkn wire and its loop inverter 6.0 fF on qi. Trials on the extracted netlist
with widths scaled: the shifter's PMOS stack 1.5 times (rclk 0.63 V at most), twice (full swing);
the flip-flop's clock inverter alone 1.6 times (20 errors), with the master and slave stacks 1.5
times (13 errors), with the loop inverter too (none), all four groups 1.3 times (14 errors).
Fix: the shifter's pull-up is two stacks of 2.0 um on one strip sharing out, and the flip-flop's
clock inverter, master and slave stacks and loop inverter are 1.0 um (N) and 1.6 um (P); the
count row is met at tt, ss and ff on the redrawn core. The count bench's operating point also
needs 1 nA/V on every node (rshunt 1e9) at ss once gclk carries the planted slip's spur.
