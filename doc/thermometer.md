# Thermometer mode

At a lowered supply the P ring's code follows die temperature closely enough for a coarse
thermometer. The P ring's rise is set by its PMOS pull-ups and its fall by rppd against the node
capacitance. As the die warms, the PMOS threshold falls, which speeds the ring, while the
PMOS mobility falls and rppd rises by 170 ppm/K, which slow it. At 1.2 V these nearly cancel
and the code moves by only 0.1 code per C. At 0.75 V the pull-ups run with little overdrive, so
the threshold's share dominates and the code rises by 0.535 code per C.

## Operation

The mode runs the P ring alone (en_p high, sel = 1) from 0.75 V and counts its falling edges in
the usual 640 ns window. The code is f_p x 640 ns - 1. You trim each die once at 27 C by
storing its code there (code_27), and then read

    T = 27 C + (code - code_27) / 0.535

The figures below come from the extracted ring pair at tt, in the run of `make
thermometer-sweep` at commit acbbab3 (10 ps step, 80 ns runs).

| figure | value |
|---|---|
| supply | 0.75 V |
| f_p at 27 C | 340.4 MHz |
| code at 27 C | 216.8 |
| slope of the best line, -40 to 125 C | 0.5350 code/C |
| worst deviation from that line | 1.22 C (at -40 C) |
| one count | 1.87 C |
| supply sensitivity at 27 C | 0.7 to 1.0 code/mV, so 1.3 to 1.8 C/mV |

The residuals from the best line at tt, and the error after the one-point trim with the design
slope, are:

| T (C) | -40 | -20 | 0 | 27 | 50 | 75 | 100 | 125 |
|---|---|---|---|---|---|---|---|---|
| code | 179.93 | 191.30 | 202.31 | 216.83 | 229.03 | 242.22 | 255.37 | 268.46 |
| less best line (C) | -1.22 | 0.03 | 0.61 | 0.75 | 0.56 | 0.22 | -0.20 | -0.74 |
| error after trim (C) | -1.97 | -0.72 | -0.14 | 0.00 | -0.19 | -0.54 | -0.96 | -1.50 |

Note that the supply must be held to about 1 mV, since every millivolt moves the reading by
more than 1 C. The one count of the counter adds up to 1.87 C to these errors.

## Choice of the supply

`make thermometer-sweep` runs the P ring on signoff's extracted netlist at tt at 16 supplies
from 0.60 to 1.32 V and 8 temperatures from -40 to 125 C. Each supply gets its best line
over temperature, and the worst deviation from it is divided by the line's slope to give
degrees. The slope must be at least 0.5 code/C, so that one count is 2 C, under half of the
5 C error that the mode is held to. Among the supplies that meet that bar, the one with the
least worst deviation is chosen. Only 0.75 V meets it.

| vdd (V) | f at 27 C (MHz) | code at 27 C | code range | slope (code/C) | worst deviation (C) | counter stage |
|---|---|---|---|---|---|---|
| 0.60 | ring silent at -40, -20, 0, 27, 50, 75, 100, 125 C | | | | | |
| 0.65 | ring silent at -40, -20, 0, 27, 50 C | | | | | |
| 0.70 | ring silent at -40, -20, 0 C | | | | | |
| 0.75 (chosen) | 340.4 | 216.8 | 88.5 | 0.5350 | 1.22 | counts |
| 0.80 | 395.5 | 252.1 | 70.1 | 0.4258 | 2.57 | counts |
| 0.85 | 442.5 | 282.2 | 60.2 | 0.3661 | 3.63 | counts |
| 0.90 | 484.6 | 309.2 | 52.7 | 0.3214 | 3.81 | counts |
| 0.95 | 523.4 | 334.0 | 46.1 | 0.2817 | 3.51 | counts |
| 1.00 | 559.2 | 356.9 | 39.8 | 0.2431 | 2.90 | counts |
| 1.05 | 592.3 | 378.1 | 33.5 | 0.2043 | 2.26 | counts |
| 1.10 | 622.7 | 397.5 | 27.3 | 0.1663 | 2.03 | counts |
| 1.15 | 650.5 | 415.3 | 21.5 | 0.1307 | 2.66 | counts |
| 1.20 | 675.9 | 431.6 | 16.2 | 0.0987 | 4.19 | counts |
| 1.25 | 699.2 | 446.5 | 11.6 | 0.0708 | 6.79 | counts |
| 1.30 | 720.7 | 460.2 | 7.6 | 0.0461 | 11.61 | counts |
| 1.32 | 728.8 | 465.4 | 6.1 | 0.0370 | 15.05 | counts |

From 0.80 V up the code bows upward, and the bow is largest near 0.9 V. At 0.75 V the cold end
bends the other way, because the ring's tap approaches the level at which it stops (see
doc/failures.md), and the two nearly cancel. Below 0.75 V the tap stays silent at the cold end.
At 0.65 V and 75 C the ring runs but the first flip-flop stops toggling.

![Slope and worst deviation against supply; residuals at 0.75, 0.80 and 1.20 V](thermometer.png)

The figure was made by the same run of `make thermometer-sweep` (commit acbbab3).

## Supply domain

At 0.75 V the selector, the clock gate and the first flip-flop pass every ring edge at every
temperature at tt in the sweep, and at tt, ff, sf and fs in the thermometer bench (their
frequencies agree with the ring's within 0.01 %). The rest of the counter and the test-pin
driver were not run at 0.75 V. The controller's kit cells have Liberty only from 1.08 to
1.32 V, and the macro has one supply. The mode therefore needs the ring pair, with the
selector and counter or with a level shifter at the tap, on a supply of its own that is
switched between 1.2 V for the process codes and 0.75 V for temperature, and held to about
1 mV there. The controller's outputs would reach that domain directly, and its q inputs would
need level shifters. This change of architecture has not been made.

## Corners

The thermometer bench (benches/thermometer.py) runs at every corner of signoff/codmon.toml on
the corner's process only. It runs the P ring at 0.75 V and -40, 0, 27, 85 and 125 C (50 ns
runs, 20 ps step), and prints code_27, code_range (code at 125 C less code at -40 C),
lin_err_c and dev_line_c. lin_err_c is the worst error of the reading above over the five
temperatures, with the design slope 0.5350 code/C taken from the tt sweep. dev_line_c is the
worst deviation from the corner's own best line. At a 20 ps step every figure lies within
0.05 C and 0.1 code of a 5 ps run at tt.

| row | limit | reason |
|---|---|---|
| thermometer_lin_err | at most 5 C | a coarse thermometer for throttling |
| thermometer_code_range | at least 82.5 | the slope bar, 0.5 code/C, over 165 C |

Both limits were set before the skewed corners were run. Each corner's figures from
`signoff sim signoff/codmon.toml thermometer --corner C` at commit acbbab3 are listed below,
with the CPU time of the whole command on this 8-core machine:

| corner | code_27 | code_range | slope (code/C) | lin_err_c (C) | dev_line_c (C) | time (s) |
|---|---|---|---|---|---|---|
| tt | 216.79 | 88.44 | 0.5345 | 1.93 | 1.12 | 37 |
| ss | ring silent at -40 C, where the bench stops | | | | | 7 |
| ff | 284.00 | 74.05 | 0.4508 | 13.54 | 1.58 | 43 |
| sf | 238.31 | 83.72 | 0.5078 | 5.30 | 1.02 | 34 |
| fs | 191.92 | 101.57 | 0.6079 | 21.10 | 5.79 | 36 |

Only tt meets both rows. At ss the tap is silent from -40 to 27 C. Elsewhere the slope moves
with the PMOS corner, from 0.45 code/C at ff to 0.61 code/C at fs. A one-point trim with the tt
slope then errs by 13.5 C at ff and 21.1 C at fs, although each corner is within 1.6 C of its
own line, except fs, which runs near its start-up limit at -40 C. Both rows stand on
signoff/pending at the skewed corners.

The same sweep also ran the bench's five temperatures at 0.75 to 0.90 V at each skewed corner,
each read with the tt slope of its supply (build/thermometer/corners.md):

| corner | vdd (V) | code at 27 C | code range | slope (code/C) | error after trim (C) | worst deviation (C) |
|---|---|---|---|---|---|---|
| ss | 0.75 | ring silent at -40, 0, 27 C | | | | |
| ss | 0.80 | ring silent at -40 C | | | | |
| ss | 0.85 | 218.8 | 67.2 | 0.4090 | 16.20 | 2.67 |
| ss | 0.90 | 251.5 | 53.6 | 0.3273 | 10.71 | 5.34 |
| ff | 0.75 | 284.1 | 74.2 | 0.4519 | 13.32 | 1.59 |
| ff | 0.80 | 313.3 | 65.0 | 0.3959 | 7.48 | 1.60 |
| ff | 0.85 | 339.8 | 56.9 | 0.3465 | 5.48 | 1.11 |
| ff | 0.90 | 364.0 | 49.2 | 0.2995 | 6.59 | 0.60 |
| sf | 0.75 | 238.4 | 83.8 | 0.5085 | 5.24 | 1.04 |
| sf | 0.80 | 272.5 | 70.3 | 0.4281 | 5.64 | 3.05 |
| sf | 0.85 | 302.4 | 61.9 | 0.3774 | 9.22 | 3.66 |
| sf | 0.90 | 329.6 | 55.2 | 0.3368 | 10.84 | 3.69 |
| fs | 0.75 | 191.9 | 101.6 | 0.6083 | 21.13 | 5.78 |
| fs | 0.80 | 230.2 | 71.5 | 0.4347 | 4.22 | 1.40 |
| fs | 0.85 | 261.1 | 58.9 | 0.3594 | 7.16 | 3.20 |
| fs | 0.90 | 288.4 | 50.5 | 0.3083 | 9.32 | 3.65 |

No supply from 0.75 to 0.90 V meets 5 C at every corner with a one-point trim and one design
slope. The P ring's tap runs at every corner and temperature only from about 0.85 V. A second
trim point, or a slope chosen from the die's position on the corner map, would remove most of
the slope error. Neither is part of this mode.

## What was not run

Mismatch, rppd at bcs and wcs, supply steps within the 0.75 V domain, the whole counter at
0.75 V and the controller's outputs through level shifters were not run.
