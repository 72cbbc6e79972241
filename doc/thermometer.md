# Thermometer mode

The thermometer mode reads die temperature from the P ring. The ring pair's supply pin vdd_ring,
tied to vdd in normal operation, is driven to 0.85 V, the P ring runs alone (en_p high,
sel = 1) and its falling edges are counted in a window of 64 clk_ref cycles (1280 ns), so that

    code = f_p x 1280 ns - 1

At 0.85 V the P ring's pull-ups run with little overdrive. As the die warms, the fall of the
PMOS threshold then outweighs the fall of PMOS mobility and the 170 ppm/K rise of rppd, and
the code rises by 0.72 to 0.88 code per C, depending on the corner. The code bows above its
straight line at both ends of the range by up to 3.8 C, and every millivolt of vdd_ring moves
the reading by 1.5 to 1.8 C, so the mode's accuracy is set by the supply.

## Operation

1. Place the die at 1.2 V in the normal mode (doc/datasheet.md, Die placement). Keep the
   triangle that brackets it (tt and the outer corners a and b) and the weights x and y of a
   and b. The weight of tt is 1 - x - y.
2. Drive vdd_ring to 0.85 V within the accuracy below, run the P ring alone and count for 64
   cycles.
3. Store the die's code_27 once, with the die at 27 C.
4. Read the temperature as

       T = 27 C + (code - code_27 + r_27) / s

   where s and r_27 are the slope and the residual at 27 C of the table below, blended with the
   placement's weights: s = (1 - x - y) s_tt + x s_a + y s_b, and r_27 the same way. At a corner
   die the weights are one-hot and the corner's own line is used.

| quantity | value |
|---|---|
| vdd_ring in the mode | 0.85 V |
| window | 64 clk_ref cycles, 1280 ns |
| codes over every corner, -40 to 125 C | 393 to 775 |
| lowest P ring frequency (ss, -40 C) | 307.5 MHz |
| vdd_ring accuracy for 5 C with the straight line | 0.34 mV |
| vdd_ring accuracy for 5 C with each corner's quadratic | 2.27 mV |

The controller's watchdog and valid range must be shown down to 307.5 MHz (code 393) for the
mode. The 12-bit counter holds the highest code (775) with room to spare.

| corner | s (code/C) | r_27 (code) |
|---|---|---|
| tt | 0.7633 | -2.01 |
| ss | 0.8797 | -1.30 |
| ff | 0.7203 | -0.65 |
| sf | 0.7814 | -2.25 |
| fs | 0.7523 | -1.81 |

The term r_27 takes the trim back to the corner's best line. The codes bow, so the code at
27 C lies below the line (by 2.0 codes at tt), and a line drawn through code_27 with the
corner's slope errs by nearly twice the line's own deviation (6.2 C against 3.6 C at tt).

## Figures at every corner

All figures on this page come from the sweep of 2026-12-25. Its 20 tables were run three signoff
runs at a time, exactly as `make thermometer-sweep JOBS=3` runs them, and read by `python3
scripts/thermometer_sweep.py --reuse` (tables in build/thermometer/). The sweep runs the
thermometer bench through `signoff sim` on signoff's extracted ring pair with the schematic
selector, clock gate and first flip-flop, 80 ns at a 10 ps step. Each ring is run at tt, ss, ff,
sf and fs, at 0.75 to 1.00 V in 50 mV steps and at -40, -20, 0, 27, 50, 75, 100 and 125 C, and
at 27 C with the supply 10 mV either side of each point for the supply sensitivity. The code is
the ring's settled frequency times the window, less one. A point counts when the tap switches
and the clock gate and first flip-flop keep every edge (within 0.5 %).

At 0.85 V, 64-cycle window:

| corner | s (code/C) | code at 27 C | code range, -40 to 125 C | deviation from own line (C) | own quadratic (C) | half count (C) | code/mV at 27 C | C/mV | lowest f (MHz) | codes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7633 | 583.2 | 125.4 | 3.55 | 0.46 | 0.66 | 1.195 | 1.57 | 420.1 | 537 to 662 |
| ss | 0.8797 | 448.4 | 144.7 | 2.17 | 0.34 | 0.57 | 1.585 | 1.80 | 307.5 | 393 to 537 |
| ff | 0.7203 | 704.0 | 118.0 | 1.33 | 0.60 | 0.69 | 1.064 | 1.48 | 514.4 | 657 to 775 |
| sf | 0.7814 | 625.2 | 128.5 | 3.84 | 0.40 | 0.64 | 1.195 | 1.53 | 452.4 | 578 to 707 |
| fs | 0.7523 | 539.5 | 123.5 | 3.31 | 0.52 | 0.66 | 1.220 | 1.62 | 386.3 | 493 to 617 |

Every corner's range is above the 82.5 of thermometer_code_range. The codes at tt are 536.8,
549.8, 563.5, 583.2, 600.9, 621.0, 641.5 and 662.2 from -40 to 125 C, which lie 3.55, 0.53,
-1.47, -2.63, -2.41, -1.17, 0.74 and 2.86 C from the best line.

![P code at every corner at 0.85 V, and its distance from each corner's own line](thermometer.png)

The figure was made by the same `python3 scripts/thermometer_sweep.py --reuse` (2026-12-25).

## Error budget and supply accuracy

At a corner die the error after the trim is the deviation from the corner's own line plus
half a count. At 0.85 V that is 4.48 C at sf (3.84 C and 0.64 C), so 0.52 C of the 5 C bar is
left for the supply, and at 1.53 C/mV the supply must be held to 0.34 mV. A quadratic per
corner in place of the line (its three coefficients blended with the placement's weights, as
s is) leaves 0.34 to 0.60 C from the curve, and the supply then needs 2.27 mV (set by ss,
0.90 C of error at 1.80 C/mV).

The budget takes half a count for the counter, which holds for a code averaged over a few
windows. A single window's code can be off by a whole count, 1.1 to 1.4 C at 0.85 V, which
leaves no room for the supply at sf with the line and needs 1.94 mV (fs) with the quadratic.

| reading | window | worst error before the supply (C) | supply accuracy for 5 C (mV) | set by |
|---|---|---|---|---|
| straight line | 64 cycles | 4.48 | 0.34 | sf |
| straight line | 128 cycles | 4.16 | 0.55 | sf |
| quadratic | 64 cycles | 0.90 | 2.27 | ss |
| quadratic | 128 cycles | 0.62 | 2.43 | ss |

A window of 128 cycles halves the count's share only, so it does not change the choice.

## Choice of the supply

The supply must let every corner count at every temperature, give every corner a code range
of at least 82.5 and leave room in the 5 C bar for supply error. Of those supplies, the one
whose worst corner allows the loosest supply accuracy is chosen.

| vdd_ring (V) | supply accuracy, line (mV) | set by | supply accuracy, quadratic (mV) | set by | least range | set by | lowest f (MHz) | codes |
|---|---|---|---|---|---|---|---|---|
| 0.75 | ss silent from -40 to 75 C, fs loses edges at -40 C | | | | | | | |
| 0.80 | ss silent at -40 and -20 C, loses edges at 0 C | | | | | | | |
| 0.85 (chosen) | 0.34 | sf | 2.27 | ss | 118.0 | ff | 307.5 | 393 to 775 |
| 0.90 | none (ss 5.53 C from its line) | ss | 2.02 | ss | 102.1 | ff | 375.1 | 479 to 816 |
| 0.95 | none (ss 6.80 C) | ss | 1.82 | fs | 86.9 | ff | 427.3 | 546 to 853 |
| 1.00 | none (ss 7.43 C) | ss | 1.55 | fs | 72.6 | ff | 472.6 | 604 to 887 |

Below 0.85 V the P ring's tap is silent at ss at the cold end (the stages swing too little for
the tap's first inverter, doc/failures.md), and at fs, 0.75 V, -40 C the clock gate passes no
edge. From 0.90 V the code bows further from the line at ss (5.5 C at 0.90 V), and at 1.00 V
the range at ff falls to 72.6. At 0.75 and 0.80 V the corners that count would allow 0.9 to
2.6 mV with the line, but ss does not count. With a quadratic per corner 0.85 V is also the best
supply, because the supply sensitivity grows with the supply (1.5 to 1.8 C/mV at 0.85 V, 1.7 to
2.0 C/mV at 1.00 V).

## Supply-compensated reading

The N ring was run through the selector at the same supplies and temperatures, to see whether
its code could cancel the supply error of the P code. It counts at every corner from 0.90 V.
At 0.85 V its tap is silent at ss at -40 and -20 C. In this range the N ring's active devices
also run near threshold, so its code rises with temperature as steeply as the P code does
(0.94 code per C at tt, 0.85 V), and a millivolt moves it by nearly as many degrees of its own
slope (1.53 C/mV against the P ring's 1.57 C/mV). Supply and temperature therefore move the two
codes in nearly the same proportion, and any reading that cancels the supply also cancels most
of the temperature.

Two readings were tried. In code_p - k code_n, k is the ratio of the two codes' supply slopes
at 27 C (from the runs 10 mV either side), so the reading's supply sensitivity at 27 C is zero.
The other reading is code_p / code_n. At 0.90 V, 64-cycle window:

| corner | k | code_p - k code_n: slope (code/C) | half count (C) | deviation from own line (C) | code_p / code_n: deviation from own line (C) | code_p / code_n: C/mV | code_p / code_n: error with 10 mV off (C) |
|---|---|---|---|---|---|---|---|
| tt | 0.875 | -0.0067 | 139 | 957 | 83.5 | 1.34 | 108 |
| ss | 0.780 | -0.0286 | 31.2 | 254 | 46.2 | 1.47 | 65.4 |
| ff | 0.946 | 0.0706 | 13.8 | 94.2 | 160 | -0.80 | 191 |
| sf | 0.893 | 0.0226 | 41.9 | 298 | 62.4 | 1.78 | 87.8 |
| fs | 0.871 | -0.0240 | 39.0 | 247 | 270 | -0.62 | 316 |

The difference keeps 1 to 11 % of the P code's slope, so half a count alone is 14 to 139 C,
and the ratio hardly moves with temperature at all. Read with tt's k at every corner, the
difference is no better. Before any supply error the best of the three readings lies 45 C
from its own line and count (code_p / code_n, 128 cycles). None closes the 5 C budget at any
supply from 0.85 to 1.00 V, with 10 mV of supply error or with none, in either window
(build/thermometer/sweep_64.md and sweep_128.md). The compensated reading is therefore not the
design. The P code is read alone, and vdd_ring is held to the accuracy given above.

## Counted window and the model

The thermometer code is read from the ring's frequency, f x 1280 ns - 1. The whole macro
(codmon_ana: ring pair, level shifters, selector, clock gate, twelve-bit counter and test-pin
driver) counts the mode's 1280 ns window once, at tt and 27 C, the trim point
(benches/therm_count.sp). In the clean-clone run of e0191b1 (2026-12-25) it counted code 583,
with every falling edge at gclk in the code (thermometer_count_err 0) and 0.35 of a count from
f x 1280 ns - 1 of the same run's ring (thermometer_count_tie, at most 1). The run takes a 50 ps
step and costs about 5 CPU minutes, so it is not repeated at the other corners; there the
thermometer bench checks that the level shifter, selector, clock gate and first counter stage
keep every edge of the ring (chain_err_pct at most 0.009 % in that run).

The model (model/codmon_model.sv) has an input vdd_ring. Within 10 mV of 0.85 V its P ring
follows each corner's best line from the thermometer bench, with the code per mV of vdd_ring
at 27 C, blended with the die's weights (doc/datasheet.md, Model). The thermometer bench runs
the controller in thermometer mode around the committed table's model at its corner, at the
bench's five temperatures, and compares the codes with the transistors': 0.13 % (ff) to 0.63 %
(tt) in the run of e0191b1, against the 2 % of thermometer_model_agreement. What is left is the
bow of the code about its line, up to 3.8 C, which the model leaves out.

## What was not run

The sweep ran the whole chain at the ring's supply. The thermometer bench (signoff/codmon.toml)
runs the P ring on vdd_ring at 0.85 V with its level shifter, selector and first counter stage
on the corner's vdd, places each corner's die from its own codes in the normal window and reads
it with the blended line: the error after the trim is 3.52 C (tt), 2.07 C (ss), 1.24 C (ff),
3.76 C (sf) and 3.24 C (fs) at an ideal supply (clean-clone run of e0191b1, 2026-12-25). Dies
between corners (the blend of s and r_27 is taken from the placement, not simulated), mismatch,
rppd at bcs and wcs, steps of vdd_ring, and a counted window at any corner but tt were not
run. The watchdog is shown in the mode down to 0.11 GHz in
Icarus (doc/logic.md).
