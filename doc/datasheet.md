# Codmon process monitor

Codmon is a process monitor macro for IHP SG13G2 (sg13_lv devices, 1.2 V). It reads the speed
of the die's NMOS and PMOS devices as two independent 12-bit codes. Each code counts the
falling edges of a ring oscillator whose delay cells have a single active device polarity (an
NMOS pull-down, or a PMOS pull-up, against an rppd resistor) during 32 cycles of a 50 MHz
reference. Power-management firmware places the die on the corner map below from the code
pair and sets the supply under dynamic voltage scaling. A tester reads the selected ring
divided by 64 on a test pin.

The monitor is the drawn analog macro codmon_ana (the ring pair ro_pair and the counter core
tdc: level shifters, a transmission-gate selector, a clock gate, a 12-bit ripple counter and the
test-pin driver) and the controller (rtl/codmon_ctrl.sv, on sg13g2_stdcell). Only one ring runs
at a time.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V): the counter core, the selector and the controller |
| vdd_ring | supply | the ring pair's own supply: tied to vdd in normal operation, driven to the thermometer mode's supply by the SoC or the tester in that mode; level shifters from vdd_ring to vdd sit at the counter core's input |
| clk_ref | in | 50 MHz reference, the time base of every code |
| rst_n | in | asynchronous assert, synchronous release: rings off, counter preset, done = valid = 0 |
| start | in | asynchronous; a rising edge starts one measurement, ignored while one runs or in test mode |
| sel | in | 0 selects the N ring, 1 the P ring |
| test_mode | in | asynchronous tester pin: aborts a measurement, the selected ring runs, test_out = f_osc/64 |
| therm | in | asynchronous, read at start with sel: 1 starts a thermometer measurement, the P ring whatever sel says, over 64 cycles |
| code[11:0] | out | the last code, held in a capture register |
| code_sel | out | the ring that made the code (0 = N, 1 = P) |
| valid | out | 1 when the code had its first edge, did not wrap and clk_ref did not stop for 64 ring periods or more (a shorter gap, under 65 to 87 ns at tt, is not seen and reads up to 13 % high with valid = 1) |
| done | out | 1 while the capture register holds a finished measurement |
| test_out | out | f_osc/64 in test mode, 0 otherwise; drives 0.5 pF |

## Timing

All times are in clk_ref cycles (20 ns).

| parameter | value |
|---|---|
| window (t_enable) | 32 cycles, 640 ns |
| window in a thermometer measurement | 64 cycles, 1280 ns, so f_code = (code + 1) / 1280 ns |
| start to done falling | 2 to 3 cycles |
| start to done rising | about 42 cycles (0.84 us): 2 to 3 for the synchroniser, 6 SETUP, 32 COUNT, 1 STOP, 1 capture |
| start to done rising, thermometer measurement | about 74 cycles (1.48 us) |
| start high, start low before each rise | at least 2 cycles each |
| sel and therm stable | from 1 cycle before start rises to 3 cycles after |
| test_mode or sel change to the new ring at test_out | the 9th clk_ref edge after the change at the pin |
| rst_n | asserted before clk_ref stops, held until clk_ref runs again |

code, code_sel and valid change only while done = 0. A start held high while rst_n is released
starts a measurement. Firmware uses a code only when valid = 1 and it lies between 200 and 3500.

## Operating range

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| process corners judged | tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf and fs (1.2 V, 27 C) |
| rppd | typical model in every corner; its own spread is reported below |

## Transfer function

The code is the number of falling edges of the selected ring in the window, minus one, because
the counter is preset to 4095:

    f_code = (code + 1) / 640 ns

The codes are raw, with no trim.

## Source of the figures

Every figure on this page comes from one run of `bash .ci/run` on a clean clone of commit
3a9802c (2026-12-25, 8 cores, 30.4 minutes), unless a row names another run. In that run
signoff/ro_pair.toml, signoff/tdc.toml, signoff/codmon_ana.toml and signoff/codmon.toml all
ended SIGNOFF PASS: every row of the specification and every project row was met. The plots of
the corner map are from the same run. The whole-circuit benches (conversion, test mode,
power-down, therm_count) run the macro's flat extraction, ring pair, counter core and the wires
between them; the code, start-up, model, rppd and thermometer benches run the extracted ring pair
with the selector, clock gate and first flip-flop from their schematics (the code bench with the
macro's extracted wires as estimates), with the controller's RTL co-simulated in Icarus. signoff
labels the codmon.toml figures "on the schematic" because the kit's cells in the benches are
schematics.

## Corner map

N and P codes at 1.2 V (code bench: the extracted pair, each ring through its own level
shifter, selector and clock gate, with the first counter stage as its clock input):

| corner | N, -40 C | N, 27 C | N, 125 C | P, -40 C | P, 27 C | P, 125 C |
|---|---|---|---|---|---|---|
| tt | 454 | 464 | 469 | 442 | 447 | 458 |
| ss | 416 | 427 | 435 | 397 | 404 | 416 |
| ff | 490 | 498 | 498 | 483 | 488 | 498 |
| sf | 435 | 444 | 448 | 463 | 471 | 482 |
| fs | 475 | 487 | 492 | 420 | 425 | 435 |

![Corner map at -40 C](datasheet_map_m40.png) ![Corner map at 27 C](datasheet_map_27.png)
![Corner map at 125 C](datasheet_map_125.png)

The grey cloud at 27 C is the 30 fixed-seed mismatch samples at tt: the N code is 464.0 with a
sigma of 2.74 (0.59 %), and the P code 447.4 with a sigma of 1.96 (0.44 %). The plots are made
by `python3 scripts/datasheet_plots.py RUN doc` from the run's build/signoff/codmon folder.

| goal | limit | figure |
|---|---|---|
| selectivity_n, selectivity_p (from codes) | at least 3 | 4.91, 3.71 |
| selectivity from ring frequencies, N and P | at least 3 | 4.51, 3.53 |
| resolution_n, resolution_p | at least 4 sigma | 7.32, 11.43 |
| separation N at -40, 27, 125 C | at least 3 % | 4.19, 4.31, 4.48 % |
| separation P at -40, 27, 125 C | at least 3 % | 4.75, 4.92, 5.02 % |

The codes move by one count with the window's phase against the ring (the code bench's window
opens 19 ns after the rings start), so the figures from codes move with them: selectivity_p
read 3.50 and the smallest N separation 3.96 % in the run of ddb1bf0, on the same ring
frequencies.

rppd at its best and worst sheet resistance moves the codes by 6.6 to 8.0 % at tt (rppd bench,
from ring frequencies; reported, not gated). That is more than the smallest separation, so a
die's rppd corner can move its codes as far as a process corner does.

## Specification rows

Margin is the distance from the worst figure to the limit. "Extracted, whole circuit" means the
macro's flat extraction; "extracted" alone means the extracted ring pair with the selector,
clock gate and first flip-flop from their schematics.

| row | limit | worst figure | margin | where | from |
|---|---|---|---|---|---|
| function_tt, \|f_osc - f_code\|/f_osc | at most 1 % | 0.088 % | 0.912 % | tt | extracted, whole circuit |
| conv_code | 200 to 3500 | 341 to 518 | 141 | ss, ff | extracted, whole circuit |
| conv_error | at most 1 % | 0.196 % | 0.804 % | ss | extracted, whole circuit |
| active_power | at most 600 uW | 486.5 uW | 113.5 uW | tt | extracted, whole circuit (controller not included) |
| powerdown_current | at most 5 uA | 1.75 uA | 3.25 uA | ff | extracted, whole circuit |
| test_mode | at most 0.5 % | 0.013 % | 0.487 % | fs | extracted, whole circuit |
| startup | at most 100 ns | 4.76 ns | 95.2 ns | ss | extracted pair with its loads |
| model_agreement | at most 2 % | 0.280 % | 1.72 % | ss | model table against the extracted pair: codes at the corner's own supply and temperature, frequencies at 1.14 V, 85 C and 1.26 V, -7 C |
| model_agreement_sf, model_agreement_fs | at most 2 % | 0.045 %, 0.235 % | 1.96 %, 1.77 % | sf, fs | the same |
| place_fast | 0 placements | 0 | | | placement check in Icarus, 55080 placements |
| place_speed_err | at most 14.5 % | 13.803 % | 0.70 % | ff die, 1.32 V, 125 C, rppd bcs | the same |
| place_skew_err | at most 3.8 % | 3.423 % | 0.38 % | | the same |
| logic_bench | 0 failures | 0 | | | RTL in Icarus |
| logic_reset | 0 unknown bits | 0 | | | RTL in Icarus |
| flow_violations | 0 | 0 | | | routed netlist (ORFS) |
| flow_setup_slack | at least 0 ns | 1.781 ns | 1.781 ns | slow corner | routed netlist, 5 % derate |
| flow_hold_slack | at least 0 ns | 0.041 ns | 0.041 ns | fast corner | routed netlist, 5 % derate |
| code_n_cv (stretch) | at most 1.5 % | 0.59 % | 0.91 % | tt | extracted |
| count_err, conv_valid, conv_sel | 0, 1, 0 | 0, 1, 0 | | every corner | extracted, whole circuit |
| test_edges, test_ring_edges | 64 | 64 | | every corner | extracted, whole circuit |
| tdc: count (signoff/tdc.toml) | 0 | 0 | | tt, ss, ff | extracted counter core alone, 1.92 GHz |
| codmon_ana: startup (signoff/codmon_ana.toml) | at most 100 ns | 5.12 ns | 94.9 ns | ss | extracted macro, seen at rclk |
| level_vol_n, level_voh_p | at most 0.2 V | 0.093 V, 0.104 V | 0.107 V, 0.096 V | ss | extracted pair |
| f_n_tt_27, f_p_tt_27 (ring frequency budget) | 0.7 to 0.9 GHz | 0.728, 0.701 GHz | 0.028, 0.001 GHz | tt, 27 C, 1.2 V | extracted pair |
| thermometer_lin_err | at most 5 C | 3.76 C | 1.24 C | sf | extracted pair on vdd_ring at 0.85 V, ideal supply |
| thermometer_code_range | at least 82.5 | 118.1 | 35.6 | ff | the same, 64-cycle window |
| thermometer_model_agreement | at most 2 % | 0.626 % | 1.37 % | tt | model table's mode lines through the controller in Icarus against the same runs |
| thermometer_count_err | 0 | 0 | | tt, 27 C | whole macro on vdd_ring at 0.85 V, counted in the 1280 ns window |
| thermometer_count_tie | at most 1 count | 0.351 | 0.649 | tt, 27 C | the same: code 583 against f x 1280 ns - 1 = 583.35 |

The drawn pair alone (signoff/ro_pair.toml): zero DRC errors, LVS match, 141.2 fF of wiring,
start-up 2.58 to 4.75 ns over tt, ss and ff.

## Code against supply

![Code against supply](datasheet_supply.png)

The model table's codes against supply at 27 C at every corner, and the ring runs of the
extracted pair on the fit's grid (crosses), from the runs of `make model-table` (2026-12-25).
Over the whole range each code moves by 0.34 % (ff at 1.32 V and 125 C) to 1.50 % (ss at
1.08 V and -40 C) per 10 mV of supply, 0.57 to 0.92 % at 1.2 V and 27 C.

## Power and start-up

| figure | value | from |
|---|---|---|
| active power of the macro's transistors, tt, while counting | 486.5 uW (N), 466.6 uW (P) | conversion bench, the macro's extraction |
| selector, clock gate and counter, tt, counting 0.736 GHz (the N ring's rate) | 97.0 uW | benches/blocks/cnt12.sp at tt (`scripts/run_block.sh benches/blocks/cnt12.sp tt 1.2 27`, 2026-12-25), schematic |
| controller power, typical, while counting | 104.7 uW | the flow's report (flow bench), activity of the window (doc/flow.md) |
| controller power, typical, idle | 37.6 uW | the same, clk_ref running, rings off |
| controller power, typical, OpenSTA default activity | 157.4 uW | the same |
| macro while counting, both together | about 591 uW | 486.5 + 104.7 uW |
| power-down current, ff, 125 C | 1.75 uA | powerdown bench, the macro's extraction |
| start-up, enable to oscillation | 2.58 to 4.76 ns | startup bench, extracted |

The macro's transistors drew 386.4 uW (N) in the run of e0191b1, with the counter core from its
schematics; the drawn counter core's wiring and the wider level shifters and flip-flops, which
switch at the ring's rate, bring that to 486.5 uW.

The controller's power is dominated by its flops' clock pins. Only the 10 input synchroniser
flops and the clk_ref clock tree run on every clk_ref edge; the sequencer, the cycle counter,
the capture register and the reset synchroniser sit behind clock gates that open only on the
edges that change them. While counting, the 11 watchdog flops on q3 and the 6 cycle counter
flops run as well. Together with the transistor-level circuit the macro draws about 591 uW
while counting, just under the 600 uW of the active power row, which is judged on the transistors
alone, as the specification asks. The few microwatts that the architecture set aside for the
controller are not met, and that budget stays on signoff/pending.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the code's
noise is an estimate from .noise, not a simulation of it (`make noise`,
benches/blocks/ring_noise.sp, tt, schematic stages, run 2026-12-25 on the present cells). One
ratioed stage of each ring, biased at its own switching point and loaded by the next stage and
2.5 fF of wire, has 1.54 mV (N) and 1.77 mV (P) of output noise integrated from 1 kHz to 1 THz.
The steepest slope of an inner stage in the running ring is 12.6 V/ns (N) and 8.9 V/ns (P), so
each threshold crossing jitters by about 0.12 ps and 0.20 ps. Twelve crossings a period, added
as independent white jitter over the 640 ns window, give a code sigma of 0.009 (N) and 0.013
(P) counts. The code's spread from
noise is therefore far below its quantisation of one count.

## Real-number model

model/codmon_model.sv models both rings, the selector, the clock gate, the ripple counter and
the test pin. It has the analog macro's pins toward the controller and two real inputs, vdd (V)
and temp (C), so a supply ramp moves the code as it happens. Each ring's frequency is

    f = F (1 + K_V dV + K_T dT + K_VV dV^2 + K_TT dT^2 + K_VT dV dT) (1 + s_rppd) (1 + sigma z)

with dV = vdd - 1.2 V and dT = temp - 27 C. F and the K terms are the corner's set, s_rppd is
the rppd bench's shift at the sheet corner, and z is a standard normal draw made once an
instance from its SEED (SEED = 0 gives the nominal die). You choose the set with the parameters
CORNER (tt, ss, ff, sf or fs) and RPPD (typ, bcs or wcs). The sets are the package
codmon_table in model/codmon_table.sv, which `make model-table` writes from one model bench run
at each corner and the rppd bench at tt. The model runs in Icarus Verilog 13 (`iverilog -g2012
model/codmon_table.sv model/codmon_model.sv ...`).

The model bench fits each ring at its corner by least squares to 30 ns runs of the extracted
ring pair with its loads, on a grid of 1.08, 1.2 and 1.32 V by -40, 27 and 125 C. It then
compares the table's model with the transistors: the codes that the controller reads from the
model in Icarus against the code bench's, at the corner's own supply and temperature, and the
model's frequencies against ring runs at two points off the grid, 1.14 V, 85 C (in the DVS
range) and 1.26 V, -7 C. At those two points it also compares the model's first counter stage,
which toggles at half the ring's frequency, with the ring runs' first flip-flop. model.err_pct is
the worst of the ten comparisons. The fit's columns are from the runs that wrote the table
(`make model-table`, 2026-12-25); the codes and the worst error are from the clean-clone run of
e0191b1, whose code bench opens its window 19 ns after the rings start, so that a code may
differ by one count from the runs that wrote the table:

| corner | F_N (MHz) | K_V_N (1/V) | K_VV_N (1/V2) | sigma_N | F_P (MHz) | K_V_P (1/V) | K_VV_P (1/V2) | sigma_P | fit residual N, P | codes, model | codes, transistors | worst error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 727.51 | 0.717 | -0.658 | 0.61 % | 700.59 | 0.736 | -0.599 | 0.47 % | 0.21, 0.13 % | 465, 448 | 464, 447 | 0.224 % |
| ss (1.08 V, -40 C) | 668.75 | 0.922 | -0.853 | 0.66 % | 631.45 | 0.935 | -0.689 | 0.41 % | 0.17, 0.15 % | 356, 343 | 357, 343 | 0.280 % |
| ff (1.32 V, 125 C) | 779.91 | 0.573 | -0.475 | 0.62 % | 764.51 | 0.589 | -0.459 | 0.53 % | 0.09, 0.10 % | 524, 523 | 524, 524 | 0.191 % |
| sf (1.2 V, 27 C) | 695.58 | 0.732 | -0.669 | 0.61 % | 736.58 | 0.713 | -0.575 | 0.48 % | 0.19, 0.12 % | 444, 471 | 444, 471 | 0.045 % |
| fs (1.2 V, 27 C) | 761.83 | 0.705 | -0.655 | 0.62 % | 666.14 | 0.769 | -0.634 | 0.44 % | 0.23, 0.14 % | 487, 426 | 487, 425 | 0.235 % |

The temperature terms (K_T, K_TT, K_VT) are in the table file. The frequency comparisons off
the grid were 0.001 to 0.10 % at 1.14 V, 85 C. The fit's worst residual on its own grid is
0.23 %.

The mismatch sigma comes from 30 fixed-seed samples at tt and eight at each other corner, run
by `make model-table` (CI's model bench runs none, because no row reads them). Each
other corner's eight-sample sigma is scaled by the ratio of tt's 30-sample sigma to the sigma of
tt's first eight samples (0.88 for N, 2.10 for P), so every corner carries the 30-sample spread.
rppd at bcs and wcs shifts the rings by +8.03 % and -6.81 % (N) and +7.70 % and -6.60 % (P) at
tt (rppd bench).

The model's rings run on its input vdd_ring, tied to vdd in normal operation. With vdd_ring
within 10 mV of the thermometer mode's supply (THERM_VDD, 0.85 V) the P ring follows each
corner's line from the thermometer bench, blended with the die's weights:

    code = L_27 + s (T - 27 C) + k_mV (vdd_ring - 0.85 V) / 1 mV,   f = (code + 1) / 1280 ns

L_27 is the code of the corner's best line at 27 C, s its slope and k_mV its code per mV at
27 C; rppd and mismatch move the ring by their share at 1.2 V. The line leaves out the bow of
the code about it (up to 3.8 C, doc/thermometer.md). At any other vdd_ring below 1.0 V or
above 1.4 V a ring has no curve in the model: it stops, and the model says so once.

## Die placement

Firmware places a die with the task place() of package codmon_place (model/codmon_place.sv),
written in plain arithmetic so that you can port it. Its inputs are both codes, the supply at
which they were read and the die temperature. It returns each ring's speed in percent against
tt at 1.2 V and 27 C, the band that holds that speed, the skew (N speed less P speed) and a
corner label.

The procedure is as follows.

1. Read both codes with valid = 1 at a supply that you know to within 10 mV and a die
   temperature known to within 2 C. The codes must be read at the same supply.
2. Turn each code into a frequency, (code + 1) / 640 ns.
3. Evaluate the five corners' curves at the supply and temperature. A die between corners is
   a blend of tt and two neighbouring outer corners (ss-sf, sf-ff, ff-fs, fs-ss), and its
   frequencies are linear in the blend's weights. Each triangle gives the weights from a 2 x 2
   solve; the triangle whose two weights are both positive brackets the die. Outside the map
   the triangle with the least negative weight is extended.
4. The speeds are the weights applied to the corners' speeds at 1.2 V and 27 C. The solve is
   exact, so no iteration on the normalisation is needed.
5. The band is found by placing the die again with both frequencies moved as far as rppd,
   3 sigma of mismatch, the model's 2 % bar and one count can move them, with the supply 10 mV
   off in the direction that moves the speed the same way and the temperature 2 C off either
   way. The larger difference to the speed, over both rings and both directions, is the band.
6. Set the supply for the slow end, speed less band. If you want a corner label, it is the
   slower of the two corners that weigh most in the triangle, so a wrong label errs toward more
   supply.

The placement holds only for a supply known to 10 mV. Each further millivolt of supply error
moves the frequency by 0.034 to 0.150 % (ff at 1.32 V and 125 C to ss at 1.08 V and -40 C), so widen the band by that.

The band is dominated by rppd. rppd moves both rings by about the same factor, so it moves the
die along the ss-tt-ff line and leaves the skew nearly unchanged. The common speed therefore
carries the rppd band, while the skew is known to about 3.8 %. Where the corners draw closest
(ff at 1.32 V and 125 C), a 1 % change of both frequencies moves the placed speed by 1.41 %.
The band over the placement check runs from 7.9 to 19.0 %. At 0.72 % of frequency per
10 mV (tt, 1.2 V), a band of 11 % costs about 150 mV of supply margin, which is more than half
of the DVS range. The rppd spread is recorded on signoff/pending (rppd_share).

The placement check (bench place, benches/place_tb.sv) runs the controller around the model in
Icarus for 17 dies: the five corners and dies at 25, 50 and 75 % along each edge of the map.
Each die is read at 1.08, 1.2 and 1.32 V, at -40, 27 and 125 C, with rppd at typ, bcs and wcs
and 30 fixed mismatch draws, and placed with the supply reported 10 mV low and high and the
temperature 2 C low and high. That gives 55080 placements. In `signoff sim signoff/codmon.toml place --corner tt`
(2026-12-25, 3.4 minutes) no placement's slow end was faster than its die (place_fast 0). The
worst speed error was 13.80 %, for the ff die read at 1.32 V and 125 C with rppd at bcs, and the
worst skew error 3.42 %. The bars of both come from the analysis in signoff/codmon.toml: 14.3 %
for the speed (rppd, 3 sigma and a count, 10.4 % of frequency, times 1.41, and 10 mV of supply)
and 3.8 % for the skew.

## Thermometer mode

In the thermometer mode vdd_ring is driven to 0.85 V and the P ring is counted alone for 64
clk_ref cycles (1280 ns). Its code then rises by 0.72 to 0.88 code per C, depending on the
corner. After a trim at 27 C the die reads

    T = 27 C + (code - code_27 + r_27) / s

with the slope s and the residual r_27 of its corner blended with the placement's weights
(doc/thermometer.md, `make thermometer-sweep JOBS=3`, 2026-12-25).

![Thermometer: P code at every corner at 0.85 V, and its distance from each corner's line](thermometer.png)

| corner | s (code/C) | code at 27 C | code range, -40 to 125 C | deviation from own line (C) | C/mV |
|---|---|---|---|---|---|
| tt | 0.7633 | 583.2 | 125.4 | 3.55 | 1.57 |
| ss | 0.8797 | 448.4 | 144.7 | 2.17 | 1.80 |
| ff | 0.7203 | 704.0 | 118.0 | 1.33 | 1.48 |
| sf | 0.7814 | 625.2 | 128.5 | 3.84 | 1.53 |
| fs | 0.7523 | 539.5 | 123.5 | 3.31 | 1.62 |

The package codmon_place gives the die's line with the task therm_line() (its codes in the
normal window, the supply and the temperature in) and the reading with therm_temp(). The
corners' lines are in the model table (`make model-table`). The thermometer bench places each
corner's die from its own codes in the normal window and reads it with that line, on the
extracted pair with vdd_ring at 0.85 V and the level shifter, selector and first counter stage
on the corner's vdd. It also runs 27 C at 0.84 and 0.86 V for the code per mV, and compares the
model's codes in the mode, through the controller in Icarus, with the transistors'
(thermometer_model_agreement). From the clean-clone run of e0191b1:

| corner | error after the trim (C) | deviation from own line (C) | code range | the die's s (code/C) | r_27 (code) | code/mV at 27 C | C/mV | model against transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 3.52 | 3.38 | 125.4 | 0.7663 | -2.31 | 1.189 | 1.55 | 0.63 % |
| ss | 2.07 | 2.02 | 144.9 | 0.8822 | -1.51 | 1.582 | 1.79 | 0.44 % |
| ff | 1.24 | 1.23 | 118.1 | 0.7199 | -0.75 | 1.058 | 1.47 | 0.13 % |
| sf | 3.76 | 3.69 | 128.4 | 0.7836 | -2.60 | 1.184 | 1.51 | 0.46 % |
| fs | 3.24 | 3.12 | 123.6 | 0.7551 | -2.07 | 1.216 | 1.61 | 0.52 % |

These runs have an ideal vdd_ring. Every millivolt on vdd_ring moves the reading by 1.47 to
1.79 C, so the mode needs vdd_ring held to about 0.8 mV at sf to stay within 5 C with the
bench's figures, and to 0.34 mV once half a count of rounding is added. With a quadratic per
corner the sweep allows 2.27 mV. The codes run from 393 to 775 and the P ring from 307.5 MHz,
inside the range over which the watchdog is shown in the mode (0.11 to 2.3 GHz, doc/logic.md).
A supply-compensated reading (the P code against the N code at the same supply) was tried and
does not work, because the N ring follows temperature nearly as steeply at these supplies
(doc/thermometer.md).

The thermometer code is read from the ring's frequency at every corner and temperature. The
whole macro counts the mode's 1280 ns window once, at tt and 27 C, the trim point
(therm_count): code 583, every falling edge at gclk in it (thermometer_count_err 0), and 0.35
of a count from f x 1280 ns - 1 of the same run's ring (thermometer_count_tie). That run takes
a 50 ps step, so its ring runs 0.23 % slower than in the thermometer bench's 20 ps runs (584.7).

## Layout

![codmon_ana layout](codmon_ana.png)

The analog macro codmon_ana is 399.06 um by 51.6 um (20 600 um2): the ring pair (50.0 um by
51.6 um, left) and the counter core (345.86 um by 18.4 um, right, at mid height), joined by two
tap wires of 24.8 um each (doc/macro_layout.md, doc/ro_pair_layout.md). `make layout` writes
build/layout/codmon_ana.gds and its LEF abstract build/layout/codmon_ana.lef (MACRO codmon_ana,
CLASS BLOCK). The LEF obstructs all drawn metal, and every routing layer from Metal1 to TopMetal2
over the ring pair. The routed controller is in doc/flow.md.

| pin | layer | position (um, from the macro's lower left) | width (um) |
|---|---|---|---|
| en_n, en_p | Metal2 | left edge, y 4.30 and 47.30 | 0.31 |
| sel_o, cnt_gate, cnt_rst | Metal2 | bottom edge, x 67.00, 75.36, 83.86 | 0.2 |
| q0 to q11 | Metal2 | bottom edge, x 110.07 + 26.2 k (k = 0 to 11) | 0.3 |
| tm | Metal2 | bottom edge, x 239.47 | 0.2 |
| test_out | Metal2 | bottom edge, x 244.62 to 246.07 | 1.45 |
| vdd_ring | Metal3 | top edge, x 0 to 50.0 (the ring pair's top rail) | 0.8 high |
| vss | Metal3 | bottom edge, x 0 to 52.7; right edge, y 23.965 to 24.765 | 0.8 high |
| vdd | Metal3 | right edge, y 35.165 to 35.965 | 0.8 high |

The bottom pins are Metal2 stubs 17.565 um long. Join vss at both of its pins, and keep
vdd_ring on its own net to the thermometer mode's supply switch.

![tdc layout](tdc.png)

![ro_pair layout](ro_pair.png)

## Using the model in a DVS simulation

model/dvs_example.sv (`make dvs-example`) connects the model to the controller, reads both
codes, places the die and steps the supply in 20 mV steps toward the lowest at which the slow
end of the die's band is as fast as the ss corner at 1.08 V, the point where the SoC's logic
closes timing. The supply never leaves 1.08 to 1.32 V:

```systemverilog
place(n_code, p_code, soc_vdd, die_temp, speed_n, speed_p, band, skew, label);
need_n = 100.0 * (corner_hz(SS, N, V_MIN, die_temp) / corner_hz(TT, N, soc_vdd, die_temp) - 1.0);
need_p = 100.0 * (corner_hz(SS, P, V_MIN, die_temp) / corner_hz(TT, P, soc_vdd, die_temp) - 1.0);
if (speed_n - band > need_n + 2.0 && speed_p - band > need_p + 2.0) soc_vdd -= V_STEP;
else if (speed_n - band < need_n || speed_p - band < need_p) soc_vdd += V_STEP;
if (soc_vdd < V_MIN) soc_vdd = V_MIN;
if (soc_vdd > V_MAX) soc_vdd = V_MAX;
```

With an sf die, SEED = 7 and 85 C, it starts at 1.32 V (N 481, P 509, speed N -3.9 %, P +5.0 %,
band 15.3 %, label tt) and settles at 1.24 V (N 462, P 488, band 13.9 %), `make dvs-example`
(2026-12-25).

## Integration notes

- Place the macro away from large switching blocks and keep vdd quiet during the 640 ns
  window: each code follows the supply at about 0.7 % per 10 mV (K_V near 0.7 per V at tt).
- Route clk_ref as a clock. A code is only as accurate as the reference period.
- Keep rst_n asserted while clk_ref is gated, so that no ring runs unclocked.
- Read code, code_sel and valid after done rises; they do not change while done = 1.
- Corner placement uses the code pair together with the die temperature, since both codes move
  with temperature (the corner maps above are at -40, 27 and 125 C).
