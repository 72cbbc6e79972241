# Benches

The rows of the specification are measured by plain ngspice decks under benches/, run by signoff
at each corner (`signoff sim signoff/codmon.toml BENCH --corner C`). A deck's figures are read
from its waveforms by the post-scripts benches/*_post.py, which use benches/measure.py. The
decks write their waveforms with wrdata, wr_singlescale and wr_vecnames. Each function of
measure.py reads like its equation and raises MeasureError when its input cannot carry the
figure, and a post-script then exits non-zero and prints no figure. Every bench input comes from
an ideal source through 100 ohm with 200 ps edges, as the controller's output buffers would
drive it. clk_ref is 50 MHz with rising edges at 10 ns + k x 20 ns. The controller's own benches
in Icarus are described in doc/logic.md.

## How codes are counted

The counter is preset to 4095, so the first falling edge at the clock gate's output (gclk) gives
0, and code = falling edges at gclk in the window minus one. The gate is open for 32 cycles of
clk_ref (640 ns), so a code stands for the frequency f_code = (code + 1)/640 ns. The measured
ring frequency f_osc is taken over whole periods inside the gate.

| figure | definition | bench |
|---|---|---|
| code_n, code_p | falling edges at gclk from the gate's rise on, minus one | code |
| f_n, f_p | ring frequency over whole periods inside the gate | code |
| code, code_sel, valid | the capture register's pins, read 5 ns after done rises | conversion |
| err_pct | \|f_osc - f_code\|/f_osc | conversion |
| count_err | \|code + 1 - falling edges at gclk\| (DR5) | conversion |
| sel_err | \|code_sel - the ring whose enable is high in the gate\| | conversion |
| p_active_uw | the macro's own supply power over the gate | conversion |
| err_pct (test mode) | \|64 f_pin - f_osc\|/f_osc over four test_out periods | testmode |
| edges_per_period, ring_edges_per_period | falling edges at gclk and at the selector's output in each test_out period, 64 when no edge is lost | testmode |
| t_start_ns | en (50 %) to the ring's third full-swing rise at its tap (0.9 vdd) | startup |
| vol_n, voh_p | lowest level of an inner N stage, highest of an inner P stage, while the ring runs | startup |
| vol_a5_n, voh_a5_p | the same at each reshaper's input | startup |
| i_off_ua | the macro's own supply current, averaged over 250 to 300 ns | powerdown |

## code

The code bench (benches/code.sp, benches/code_post.py) gives the corner map's codes of both
rings at once, with the controller's timing made by bench sources. Each ring drives its own copy
of the selector and clock gate. The copy's other input is held where the idle ring's tap rests
(N high, P low), so each ring sees the load that it has in a measurement. The code is counted at
the clock gate's output, so the counter's first stage stands there as its clock input, 8.2 fF
(6.9 to 9.5 fF of charge over an edge at tt). The selector and clock gate run from their
schematics, so the wires between them carry the macro's extracted values (doc/macro_layout.md):
the tap wire beyond the ring pair (5.4 fF N, 6.2 fF P), the shifter's output (5.7, 5.9 fF),
rclk (7.7 fF) and gclk (9.1 fF). The real counter is judged by count_err in the
conversion bench, and the model bench's ring runs keep the first flip-flop, whose toggle rate
the model bench compares with the model's. The supply is ideal, so the rings do not interact.

The window follows the controller's SETUP and COUNT, with the rings' idle time cut short.
The rings are on for about one reference cycle before the gate opens, because start-up is
under 5 ns at every corner, and the run ends once the last pulse through the clock gate has
fallen.

| time | event |
|---|---|
| 1 ns | both rings on |
| 20 ns | gate opens |
| 660 ns | gate closes (640 ns, 32 cycles) |
| 666 ns | end of the run |

The N path's gclk falls once as the ring starts, before the gate opens. Its idle tap rests high,
so the clock gate's latch closes with whatever state the operating point gave it. The bench
therefore counts falling edges only from the gate's rise on.

The deck runs trapezoidal integration on KLU with a 20 ps maximum step. The step, not the
truncation error, sets the ring's frequency error: 0.08 to 0.21 % slow against a 5 ps gear run
at tt, ss, ff, sf and fs on the extracted pair, with every code within one count of it. The
looser Newton tolerances (reltol 5e-3, vntol 1e-4, abstol 1e-10) cut the iterations by a tenth
and move no frequency by more than 1e-5. doc/ci.md has the runs behind these settings.

## conversion

The conversion bench (benches/conversion.sp, benches/conversion_post.py) runs the whole circuit
on transistors for one N measurement and then one P measurement. The controller's RTL
(rtl/codmon_ctrl.sv, built to build/rtl/codmon_ctrl.vvp) runs in Icarus through d_cosim. Each of
its outputs into the macro passes a kit sg13g2_buf_2 at transistor level, so no bridge drives an
analog block. code, code_sel, valid and done go to the SoC, not to the macro, so their bridges
drive them unloaded, since a load on an ideal bridge moves no figure. Each q pin is loaded by
one kit cell input, the controller's input cell. test_out drives the pad's 0.5 pF. test_mode and
therm are held low, so both measurements are normal ones.

| time | event |
|---|---|
| 0 to 45 ns | rst_n low |
| 75 to 125 ns | start (sel = 0), from the first clk_ref edge that the reset synchroniser lets through |
| 915 ns | sel rises |
| 930 ns | done rises after the N measurement |
| 940 to 990 ns | start (sel = 1), in HOLD |
| 1790 ns | done rises after the P measurement |
| 1800 ns | end of the run |

Measurement k is the k-th high pulse of the gate. The inputs are bridged at one threshold,
vdd/2, with 10 ps delay, because an unknown band would turn one clock edge into two posedges in
Verilog. d_cosim maps the module's ports in declaration order, inputs to the first vector and
outputs to the second, each bus MSB first. The 200 ps output delay stands for a flop and its
output cell; a shorter one makes ngspice cut its step at every output change.

The deck runs with reltol = 3e-3. Every figure compares the run's waveforms with each other (the
code with the ring that it counted), and a looser tolerance moves them together; it cuts the run
by a third. ngspice sets trtol to 1 whenever XSPICE devices are present, which held the step
near 30 ps through every ring period, so the deck sets xtrtol = 7 and the step rests at its 50
ps maximum. A larger maximum step does not pay, because each step then takes more Newton
iterations.

## testmode

The test-mode bench (benches/testmode.sp, benches/testmode_post.py) runs the whole circuit in
test mode, the N ring and then the P ring, with test_mode held high. The controller, bridges,
kit output buffers and loads are those of the conversion bench.

| time | event |
|---|---|
| 0 to 45 ns | rst_n low |
| 60 ns | test_mode rises (sel = 0, N ring) and stays high |
| 800 ns | sel rises; the entry sequence (ring switch, preset, release, gate) runs again for the P ring |
| 1580 ns | end of the run |

test_out is counter bit 5, so it runs at the ring frequency over 64. The first phase starts when
test_mode rises and the second when sel moves. The post-script skips the first 150 ns of each
phase: the controller presets the counter (which raises q5 without a counted edge) within 5
clk_ref cycles of test_mode or sel moving at the pin, and opens the gate on the 9th edge (at
least 160 ns), so every test_out rise after 150 ns comes from counting. After the fifth test_out
rise of its ring at ss (1.08 V, -40 C), the slowest corner, each phase keeps about 13 % of its
counting time in hand for the drawn core's wire load.

The pin follows the counted edges after a fixed delay. Where that delay is close to a whole
number of edge periods, every period bound sits on an edge, and the step's jitter moves single
edges across it (63 and 65). The post-script therefore moves the bounds of a phase by one common
shift to lie half-way between the counted edges. A lost edge still shows, since it moves the
bounds after it by a whole period.

## startup

The start-up bench (benches/startup.sp) runs the ring pair with its loads (the selector, then
the counter's clock gate and first flip-flop). en_n rises at 5 ns and falls at 35 ns; en_p rises
at 40 ns and falls at 70 ns; sel moves at 37 ns. The level budget (DR4) allows a low level of at
most 0.2 V for an inner N stage and a high level of at least vdd - 0.2 V for an inner P stage.
The reshaper inputs are measured too, because their margin to the reshaper's threshold is where
a lock-up would start.

## startup in the macro (codmon_ana.toml)

benches/ana_startup.sp runs the extracted macro alone with vdd_ring and vdd both on the corner's
supply: the N ring from 2 to 17 ns with sel_o low, then the P ring from 20 to 35 ns with sel_o
high, the counter preset and the gate closed. t_start_ns is the larger of the two times from the
enable's 50 % crossing to the third rise at rclk, the counter's clock input, so the drawn tap
wires, shifters and selector are in the path.

## count (tdc.toml)

benches/tdc_count.sp drives the extracted counter core alone. A kit inv_2 (the size of a ring's
tap buffer) drives ring_n with a 520 ps square wave (1.92 GHz, twice the fastest ring of any
corner); ring_p rests low and sel low. The preset is released at 1.1 ns. A first run of 6 ns
finds rclk's third rise, and the deck sets the gate's opening a tenth of a period into one of
its later high phases (alterparam), then runs 29 ns with the gate open for 40 periods. The post
script (benches/tdc_count_post.py) counts rclk's rises between the gate's 50 % crossings and
reads the code 2 ns after the gate closes.

| figure | definition |
|---|---|
| count_err | \|code + 1 - rclk rises inside the gate\| |
| pulses | rclk rises inside the gate (40) |
| gate_phase | the gate's opening after rclk's last rise, in periods |

A run whose gate opens with rclk low, or that holds other than one gate pulse, fails. Every node
has 1 nA/V to ground (rshunt), because the operating point's floating stack nodes otherwise
stop it at ss.

## powerdown

The power-down bench (benches/powerdown.sp) runs the whole transistor top (codmon_ana) through
one short N measurement, so that the counter holds a non-zero code, and then holds every control
input low (rings off, gate closed, preset off, test mode off).

| time | event |
|---|---|
| 10 ns | N ring on |
| 30 ns | preset released |
| 50 to 150 ns | gate open |
| 170 ns | ring off |
| 250 to 300 ns | supply current averaged, after the nodes have settled |

Each code bit drives one kit cell input on its own supply (the controller's capture flop stands
behind it), and the test pin drives the pad's 0.5 pF. The maximum step is 50 ps, because no
figure rests on the ring's frequency.

## Block benches

The decks under benches/blocks/ run outside signoff with `scripts/run_block.sh DECK PROCESS VDD
TEMP [RES]`, or all at tt with `make blocks` (doc/tools.md).

### cnt12

benches/blocks/cnt12.sp runs a ring-tap stand-in, ro_sel and the clock gate with the twelve
flip-flops (a local subcircuit cnt12 of the bench, on its own supply), with tm_drv on q5, in two
copies side by side, each on its own supplies (all at vdd). It runs the schematics.

| copy | ring | periods in the gate | expected code |
|---|---|---|---|
| s | 0.736 GHz, the N ring at tt on the extracted pair (code 470) | Ns = 100 | 99 |
| f | 2.6 GHz, twice the fastest ring, the first flip-flop's limit | Nf = 400 | 399 |

The stand-in is a square wave (20 ps edges) through 100 ohm into a kit nand2_1 (the ring enable)
and a kit inv_2 (the ring's buffered tap). The gate (a kit buf_2) switches at 3/4 of a source
period, half a low phase away from every latch closing of the clock gate, so exactly N whole
pulses pass. edges = N only if gclk's N-th fall is also its last, so the bench checks a count
and not a time. The preset is released 20 ns before the gates open. After the window the
stand-in stops (ring off), the held codes are read, and the supply current is averaged with the
counters holding their codes (p_active over the window less 5 ns at each end; i_hold with the
0.736 GHz copy holding code 99).

### ro_sel

benches/blocks/ro_sel.sp measures the selector's 10 to 90 % output edge for each sel and checks
that the unselected input is blocked. A 1.3 GHz square wave (the fastest ring) through 100 ohm
into a kit inv_2 stands in for a ring tap; a resting tap is a kit inv_2 with its input high.
Each output drives a clock gate's clk input (gate open, gclk into 4 fF) and 5 fF of wire.

| copy | sel | toggling input | out |
|---|---|---|---|
| x0 | 0 | in_n | toggles (edge for sel = 0) |
| x1 | 1 | in_p | toggles (edge for sel = 1) |
| x2 | 0 | in_p, in_n resting | must stay put |
| x3 | 1 | in_n, in_p resting | must stay put |

### lvl_shift

benches/blocks/lvl_shift.sp runs the level shifter in several copies side by side. Each input is
a square wave from 0 to the copy's vdd_ring through 100 ohm with 50 ps edges, and each output
drives 2 fF of wire and the selected input of a ro_sel (sel = 0, in_p held low where the idle P
ring's tap rests), whose output drives a clock gate and 5 fF as in the ro_sel bench. The mode's
two supplies are .param vdd_ring_lo (0.75 V) and vdd_ring_hi (1.0 V) in the deck, so every run
covers both at the run's vdd.

| copy | vdd_ring | input | figures |
|---|---|---|---|
| f | vdd | 20 periods at 1.9 GHz | edges at the input, the output and the selector's output, delays, duty |
| d | vdd | 10 periods at 0.9 GHz | duty at the output and at the selector's output |
| ml, mh | 0.75 V, 1.0 V | 10 periods at 0.7 GHz | edges, delays, duty, settled output swing |
| rl, rh | 0.75 V, 1.0 V, on supplies of their own | low until 8 ns, then high | rest current from both supplies |
| th | 0.75 V | ramp 0 to 0.75 V and back, 15 ns each way | input level at each output crossing |
| cs, cr | vdd | one rise | input charge over vdd, for the shifter and for a bare ro_sel input |

Edges are counted as rising crossings of the half supply over the whole run, and each train has
a fixed number of periods, so a lost edge shows as a smaller count.

benches/blocks/lvl_shift_ring.sp runs two ring pairs, each tap loaded as in benches/model_ring.sp,
one pair with a shifter on each tap, and prints both rings' frequencies over 15 periods and the
shift in percent. The 5 ps step is common to both pairs, so the shift is not the step's error.

### tm_drv

benches/blocks/tm_drv.sp drives the test-pin driver into the pad's 0.5 pF with tm = 1 and q5 at
13 MHz. q5 comes from a flip-flop output stand-in (a kit inv_1) with 4 fF of wire. tm falls at
170 ns, and the last window reads the driver's resting current.

### ring_noise

benches/blocks/ring_noise.sp (`make noise`) estimates the code's noise from .noise of one
ratioed stage of each ring, biased at its switching point and loaded by the next stage and 2.5
fF of wire, and the steepest slope of an inner stage in a running ring. White jitter at 12
crossings a period is accumulated over the 640 ns window.

### ctrl_cosim

benches/blocks/ctrl_cosim.sp runs the controller's RTL in Icarus through d_cosim, with bench
sources in place of the macro. Every output leaves through a bridge into a kit sg13g2_buf_2 at
transistor level, and each q pin is loaded by a kit sg13g2_buf_1 input before its bridge. therm
is held low.

| time | event |
|---|---|
| 0 to 45 ns | rst_n low |
| 100 ns | start (sel = 0, N ring); the q sources imitate the counter: preset (4095) until 272 ns, then 200 falling ring edges 3.1 ns apart, held at code 199 |
| 1060 ns | sel = 1 |
| 1100 ns | start (P ring); q is preset to 4095 again and no edge follows (a dead ring) |
| 2000 ns | test_mode rises (sel = 1) |
| 2400 ns | sel falls in test mode |
| 2800 ns | test_mode falls |

Each q bit is a PWL source (preset before the first edge, the last rise of the bits set in 199,
preset again at 1150 ns) in series with a pulse train of the whole toggles of an up-count (bit k
toggles every 2^k edges). The first edge takes the count from 4095 to 0, so q11 falls once,
early in COUNT. The expected results are a 640 ns gate, 20 ns from the fall of cnt_rst to the
rise of cnt_gate, done falling 2 to 3 cycles after start, code 199 with valid 1 and code_sel 0,
then code 4095 with valid 0 and code_sel 1, and the gate opening 8 to 9 cycles after a test_mode
rise or a sel change.

ngspice 45 folds the d_cosim model line to lower case, the sim_args path included. The project
root must therefore have no capital letters, otherwise Icarus reports "Unable to open input
file" and the outputs stay 0 (the measures then fail) or the run stalls.

### ctrl_stall

benches/blocks/ctrl_stall.sp runs the controller in Icarus through d_cosim together with a
behavioural ring pair, clock gate and ripple counter (benches/blocks/ctrl_ring.sv, built with
the controller into build/rtl/ctrl_ring.vvp). The ring keeps counting while en and the gate stay
high, whatever clk_ref does. The N ring runs at 787 MHz (code 503) and the P ring at 703 MHz.
clk_ref is a running clock multiplied by a run signal that is switched only while the clock is
low.

| measurement | time | stimulus | expected |
|---|---|---|---|
| m1 | 100 ns | start, N ring, clk_ref running | code 503, valid 1 |
| m2 | 1100 ns | start; clk_ref stopped 1485 to 3485 ns (2 us, 215 ns into the window) | code 2078, valid 0 |
| m3 | 4100 ns | start; clk_ref stopped 4485 to 10485 ns (6 us) | code 1132, valid 0 |
| m4 | 11100 ns | start; clk_ref stopped 11485 to 20485 ns (9 us) | code 3494, valid 0 |
| m5 | 21100 ns | test_mode rises; at 21600 ns test_mode falls and start rises together | a measurement: done 1, code 503, valid 1 |
| m6 | 22600 ns | test_mode rises; start rises at 23080 ns; test_mode falls at 23100 ns | a measurement: done 1, code 503, valid 1 |
| m7 | 24100 ns | test_mode rises; start rises at 24400 ns, in test mode; test_mode falls at 24500 ns | no measurement, done 0 |
| m8 | 25500 ns | start; clk_ref stopped at 25885 ns; rst_n low 26100 to 26400 ns; clk_ref runs again at 26485 ns | en_n falls within a few ns of rst_n with clk_ref stopped; the controller is reset (done 0, valid 0, gate closed) |

In m2 to m4 the ring keeps counting through the stop.

### conversion_stall

benches/blocks/conversion_stall.sp (`make stall`, about an hour) runs the whole circuit on
transistors as the conversion bench does, with clk_ref stopped 2 us inside the N window. Its
code pins each drive an estimated 20 fF route and a SoC input (a kit cell).

| time | event |
|---|---|
| 0 to 45 ns | rst_n low |
| 100 to 160 ns | start (sel = 0) |
| 270 ns | gate opens |
| 485 to 2485 ns | clk_ref stopped low (2 us, 215 ns into the window) |
| near 2.95 us | the gate closes and done rises |
| 3100 ns | second start (gate from 3270 ns) |
| from 3485 ns | clk_ref stopped |
| from 3600 ns | rst_n low: the ring must stop without a clock |

The counter keeps counting through the stop, so the expected code is near 2078 with valid 0 and
done 1. The capture register is read about 50 ns after done rises. The ring must stop within a
few ns of rst_n falling.

## Command benches

The rppd, thermometer and model benches are Python commands that build their own decks from
signoff's corner files (benches/command.py). The model bench (benches/model.py) runs
benches/model_ring.sp, 30 ns of both rings with their loads, on a 3 x 3 grid of supply and
temperature and at two check points off the grid, and, with MODEL_MISMATCH = 1 (set by `make
model-table`), for the mismatch samples (30 at tt, eight elsewhere), which feed only the
table's SIGMA; no row reads them, so CI runs none. It fits each ring and writes the fit to
fit.txt in its folder before it compares anything, so that `make model-table` can read it. It then runs the controller around the
committed table's model in Icarus (benches/model_tb.sv) at the corner's own supply and
temperature and at the check points, and compares the codes with the code deck on transistors
and the frequencies with the check points' ring runs. Its use is in doc/datasheet.md. The
placement check (benches/place.py, benches/place_tb.sv) is an Icarus run of the controller
around the model for 17 dies and 3240 conditions each; it prints the count of placements whose
slow end is faster than the die and the worst speed and skew errors. The rppd bench (benches/rppd.py) runs the
model's ring deck at rppd typ, bcs and wcs and gives each ring's code from its frequency, f x
640 ns - 1. The shift of a code is the shift of its ring's frequency, so the window is not
simulated. The thermometer bench (benches/thermometer.py) runs the P ring on vdd_ring at 0.85 V,
through its level shifter, selector and first counter stage on the corner's vdd, at five
temperatures, and reads each code in the mode's 64-cycle window from the ring's frequency. One
more run of benches/model_ring.sp at the corner's own supply and temperature gives the die's
codes in the normal window, which benches/therm_tb.sv places in Icarus to give the die's line.
Two more runs at 27 C, 10 mV either side of 0.85 V, give the code per mV. benches/therm_tb.sv
then runs the controller in thermometer mode around the committed table's model at the corner,
and the bench compares the model's codes with the transistors' at the five temperatures
(thermometer_model_agreement). With THERMOMETER_TABLE set it sweeps the supplies and
temperatures that it is given, and THERMOMETER_RING = n runs the N ring through the selector
in place of the P ring (doc/thermometer.md).

## therm_count

The mode's window counted by the whole macro (benches/therm_count.sp,
benches/therm_count_post.py): codmon_ana with vdd_ring at 0.85 V and vdd at the corner's
supply, the P ring alone (en_p high, sel_o high), the counter preset until 5 ns and the gate
open for 1280 ns from 20 ns, as the controller drives these pins in the mode. Each q pin carries
a kit cell's input, 2.3 fF. The post script reads the counter 8 ns after the gate closes and
prints count_err, |code + 1 - falling edges at gclk| (DR5), and count_tie, the distance of the
code from f x 1280 ns - 1 with f the ring's frequency over the gate in the same run, which is
how the thermometer bench reads its codes. The run takes a 50 ps maximum step, as the
conversion bench does, so its ring runs about 0.2 % slower than in the thermometer bench's
20 ps runs (code 583 against 584.7 at tt); count_tie compares the code with this run's own
ring. It runs at tt only, where 27 C is the trim temperature: the run costs about 5 CPU
minutes, and every other corner and temperature is read from frequency, with the level
shifter, selector, clock gate and first stage checked edge by edge (chain_err_pct).
