# Continuous integration

`bash .ci/run` is the CI job. It installs the Debian packages (make, rsync) and the Python
packages (pytest, numpy, klayout) that the machine may lack, fails at once if a tool or the
kit is missing (signoff, ngspice, iverilog, python3, openroad, yosys, the IHP SG13G2 kit under
$PDK_ROOT, the ORFS ihp-sg13g2 platform under $FLOW_HOME, KLayout's Python module), prints
signoff/pending, and runs `make all` and `make check` with the log in build/check.log. `make
check` runs the tests, the layout rule script, then `signoff run` on signoff/ro_pair.toml and
signoff/codmon.toml. The job fails on a failed test, SIGNOFF FAIL or SIGNOFF ERROR. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
signoff/pending, and the job passes with it.

## Jobs and budget

`make check` runs signoff with the machine's cores and half as many again as jobs
(`nproc * 3 / 2`); set `JOBS` to override it. CI must stay within 150 core-minutes with the
drawn core, the model, the logic and the flow added. The levers below were each kept only after
a reference run showed that it moved no figure: the code within one count of a 5 ps-step run of
the same bench and corner, and every other figure within a tenth of its margin to its limit.

Times are CPU (user) seconds or minutes of one ngspice run, measured on this 8-core machine
while other simulations shared it (load 10 to 16), much as CI's twelve jobs share it. Figures are
from the schematic. The runs after are `signoff sim signoff/codmon.toml BENCH --corner C` on
the benches as committed (for one code point, with `--at temp=T --at vdd=1.2 --samples 0`); the
runs before are the same command on the decks of commit 922f11c. The code bench's variants and
its 5 ps reference are ngspice runs of the deck that signoff writes for the code bench, with
only the options and the step changed.

## Levers kept

| bench | lever | before | after |
|---|---|---|---|
| code | window sequence without idle ring time: ring on and preset for one cycle, the P window right after the N window (1420 ns instead of 1600 ns) | 208 s | 177 s, with the next two |
| code | trapezoidal integration at the same 15 ps maximum step | code 504/450, f -0.32 %/-0.25 % (gear, 15 ps) | code 505/450, f -0.09 %/-0.08 % |
| code | KLU instead of Sparse 1.3 | 238 s | 177 s, same figures |
| conversion | run ends after the second read (1800 ns instead of 2000 ns); start follows the reset synchroniser and the first done | 20.8 min (tt), 17.8 min (ss), 21.1 min (ff) | 10.5 min (tt), 9.1 min (ss), 10.6 min (ff), with the next two |
| conversion, testmode | no kit cell on the code pins, which load only a bridge | 27 sg13g2_buf_1 | 12 (the q pins' loads stay) |
| conversion, testmode | KLU, and xtrtol = 7 (ngspice lowers trtol to 1 for XSPICE devices) | step about 30 ps in each ring period | step at its 50 ps maximum |
| testmode | each phase ends after four pin periods of its ring at ss with 13 % in hand (sel at 800 ns, end 1580 ns instead of 900 ns and 1800 ns), with the two levers above | 21.5 min (tt) | 7.8 min (tt), 7.0 min (ss), 10.0 min (ff) |
| code | the counter's first stage as its 4.8 fF clock input instead of the flip-flop (the code is counted at gclk); the model bench compares its first stage with the ring runs' first flip-flop instead | 118 s at tt alone, codes 465/448, f 727.6061/700.7611 MHz | 83 s, codes 465/448, f 727.5989/700.7577 MHz (tt, ngspice alone, 2026-12-25); `signoff sim ... code` gave 465/448 at tt and 499/488 at ff, 27 C, 1.2 V, as in the clean-clone run of e6f5f03; the model bench at sf reads 0.213 %, and 50.0 % with the first stage's slow clock inverter planted |
| startup | 30 ns a ring, 10 ps step, only the measured nodes saved | 52 s (tt), 49 s (ss) | 17 s (tt), 16 s (ss) |
| powerdown | 100 ns count, current averaged over 250 to 300 ns, 50 ps maximum step | 320 s (ff) | 85 s (ff) |
| code | both windows at once, each ring through its own copy of the selector, clock gate and first flip-flop (720 ns instead of 1420 ns) | 246 s, codes 471/432, f 735.627/675.507 MHz | 185 s, the same codes and frequencies (tt, both decks side by side on the loaded machine, on the cells of 7d80875's run); alone the new deck took 186 s at tt, against 167 to 186 s for the old one, so it saves no time on a quiet machine |
| rppd | ring frequencies from 30 ns runs instead of three code runs | three code runs (about 9 core-minutes) | three 30 ns runs (under a minute) |
| code, model | 20 ps maximum step with looser Newton tolerances (reltol 5e-3, vntol 1e-4, abstol 1e-10), on the extracted pair; the model's ring runs take the same step | 184 s at tt (15 ps) | 135 s at tt; the tolerances alone (15 ps) gave 168 s with every frequency within 1e-5 of the 15 ps run |
| model | mismatch samples only with MODEL_MISMATCH = 1 (`make model-table`), since they feed only the table's SIGMA and no row reads them | 62 runs of 30 ns, about 9 CPU-minutes in a CI run, and 8 more in the first-stage fault | none; `signoff sim signoff/codmon.toml model --corner sf` took 151 s (2026-12-25), model_agreement 0.045 % |
| code, model | rings on at 1 ns, gate from 20 to 660 ns, end at 666 ns (instead of 10, 50 to 690 and 720 ns), so the run holds the window and little else | 95.4 s, codes 465/448, f 727.5995/700.7568 MHz | 86.2 s, codes 464/447, f 727.60/700.76 MHz (tt, 27 C, both decks side by side, 2026-12-25): the frequencies are the same and each code moves by at most one count with the window's phase; the 30 mismatch samples at tt span 459 to 470 for N in both decks |

The code bench's reference is the same bench at a 5 ps step with gear integration: code_n 505,
code_p 450, f_n 788.65 MHz, f_p 705.17 MHz at tt, 27 C, 1.2 V, and code_n 538, code_p 489,
f_n 840.96 MHz, f_p 765.02 MHz at ff, 27 C, 1.2 V. With the levers kept, the code bench gives
505 and 450 at tt (f 0.09 % and 0.08 % low), and 537 and 488 at ff (0.11 % and 0.09 % low).

The 20 ps step was checked the same way on the extracted pair, as ngspice runs of the decks that
signoff wrote for the clean-clone run of cebef80, with only the options and the step changed
(2026-12-25, alone or up to seven runs at once). Codes N/P at 27 C and 1.2 V, the 5 ps gear run
in brackets: tt 470/432 (471/432), ff 505/470 (505/471), sf 449/453 (449/454), fs 491/410
(492/410), and ss at -40 C 418/383 (419/383). Every code is within one count. The frequencies
are 0.08 % to 0.21 % low, against 0.07 % to 0.09 % at 15 ps. One count moves selectivity_p by
about 0.2, because its denominator (ff against sf) is 17 counts: it is 3.53 from the 20 ps
codes, 3.59 from the 5 ps codes and 3.75 from the 15 ps codes of that run, while the
frequencies give 3.65, 3.64 and 3.64.

Figures of the whole-circuit benches before and after (N measurement, then P):

| run | code | err_pct | p_active_uw | f_osc (MHz) | count_err, valid, sel_err |
|---|---|---|---|---|---|
| conversion tt, before | 498, 445 | 0.0588, 0.1144 | 369.44, 336.76 | 780.15, 696.08 | 0, 0; not read |
| conversion tt, after | 492, 443 | 0.1214, 0.1437 | 368.62, 339.81 | 769.38, 692.75 | 0, 0; 1, 1; 0, 0 |
| conversion ss, before | 381, 344 | 0.1332, 0.0026 | 232.13, 224.15 | 597.67, 539.05 | 0, 0; not read |
| conversion ss, after | 382, 344 | 0.2330, 0.0611 | 232.48, 224.45 | 597.05, 539.39 | 0, 0; 1, 1; 0, 0 |
| conversion ff, before | 554, 513 | 0.0770, 0.0228 | 638.48, 538.69 | 867.86, 802.94 | 0, 0; not read |
| conversion ff, after | 549, 511 | 0.0895, 0.0176 | 651.50, 553.81 | 858.61, 799.86 | 0, 0; 1, 1; 0, 0 |

A change of err_pct up to one count (0.2 % at tt, 0.26 % at ss) follows the ring's phase at the
gate's edges, so f_osc and the code are compared as well. At tt the N ring runs 1.4 % slower
with the 50 ps step than with the 30 ps one, which moves its code by 6 (a tenth of the code's
margin is 30); at ff it runs 1.1 % slower and its code moves by 5; at ss, where the rings are
slowest, the frequencies agree within 0.1 %. The active power moves by 3 uW at tt, where its
row applies (a tenth of its margin is 23 uW).

Test mode at tt gave err_pct 0.0023 and 0.0026 before and 0.0037 and 0.0010 after, at ss
0.0011 and 0.0003 after, and at ff 0.0024 and 0.0037 after (0.0043 at most over every corner in
the run of ab8bb7d), with 64 edges at gclk and at the selector's output in every pin period.
A first run at ss with sel at 760 ns and the end at 1500 ns put the fifth counted test_out rise
at 737 ns (N) and 1469 ns (P); the run kept moves sel at 800 ns and ends at 1580 ns, and its
fifth rises came at 737 ns and 1509 ns. Start-up kept t_start_ns within 0.01 ns and the level
figures within 0.4 mV of the 5 ps, 115 ns run at tt and ss. Power-down gave i_off_ua 1.408
against 1.429.

The code bench with the levers kept also ran at 1.2 V without a convergence failure: code_n
and code_p 450 and 401 at ss, -40 C; 535 and 496 at ff, 125 C; 537 and 488 at ff, 27 C; 480
and 472 at sf, 27 C; 529 and 429 at fs, 27 C. These give selectivity 7.1 (N) and 3.69 (P) from
codes, 6.28 and 3.69 from frequencies (6.33, 3.69, 6.31 and 3.69 in the run of ab8bb7d).
At tt and 1.2 V it gave 493 and 444 at -40 C and 507 and 459 at 125 C, and the first two
mismatch samples gave 502 and 450, 504 and 454; the other 28 samples were not run.
The whole-circuit benches were not run at sf and fs with the levers.

## Levers tried and not kept

| bench | lever | result |
|---|---|---|
| code | gear with trtol = 1 and a 50 ps maximum step | 394 s wall; code_p 446 against 450 |
| code | trapezoidal at 17.5 ps on KLU | codes equal to the 15 ps run at tt and ff; 198 s at tt and 172 s at ff against 177 s and 186 s, within the spread of the machine's load, so no clear saving |
| code | trapezoidal at 20 ps on KLU (schematic pair, before the core was drawn) | 156 s; 504/450 at tt, but code_n 536 against 538 at ff |
| code | trapezoidal at 25 ps on KLU | 128 s; code_n 503 against 505 at tt |
| code | reltol = 3e-3 (gear and trapezoidal at 15 ps) | same figures, no time saved (192 s and 200 s) |
| testmode | three pin periods a phase instead of four (sel at 700 ns, end 1360 ns) | err_pct 0.0020 at ss and 0.0007 at tt, 64 edges in every period, about 14 % shorter runs; not kept, because the specification defines the test-mode figure over four pin periods |
| conversion | the q pins' load cells replaced by their 2.3 fF input capacitance | operating point failed (doc/failures.md) |
| conversion | trapezoidal on KLU at 50 ps | 11.9 min against 10.5 min; err_pct of P 0.2239 against 0.1144 |
| conversion | maximum step 70 ps or 100 ps with xtrtol = 7 (300 ns runs) | half the time points, twice the iterations each: no time saved |
| conversion | abstol, vntol or reltol looser (300 ns runs) | no time saved |

## Times of the clean-clone run

The clean-clone run of 3a9802c (2026-12-25, the drawn counter core and the macro, whose flat
extraction the whole-circuit benches run) took 30.4 minutes on 8 cores and 183.2 CPU-minutes in
all (`/usr/bin/time -v bash .ci/run`: 182.2 user, 1.0 system), with nothing else on the
machine; all four configurations ended SIGNOFF PASS. signoff ran twelve simulations at once, so
each ran slower than alone. Wall seconds of each run, from the first to the last file that it
wrote (the controller's symbolic link not counted):

| configuration | bench | runs | least (s) | median (s) | most (s) | sum (min) |
|---|---|---|---|---|---|---|
| codmon | code | 45 | 93 | 112 | 135 | 85.2 |
| codmon | conversion | 5 | 662 | 764 | 826 | 63.0 |
| codmon | testmode | 5 | 634 | 691 | 743 | 57.5 |
| codmon | model | 5 | 198 | 233 | 254 | 18.8 |
| codmon | flow | 1 | 384 | 384 | 384 | 6.4 |
| codmon | thermometer | 5 | 57 | 67 | 78 | 5.5 |
| codmon | therm_count | 1 | 294 | 294 | 294 | 4.9 |
| codmon | place | 1 | 227 | 227 | 227 | 3.8 |
| codmon | powerdown | 1 | 143 | 143 | 143 | 2.4 |
| codmon | startup | 5 | 20 | 24 | 28 | 2.0 |
| codmon | rppd | 1 | 22 | 22 | 22 | 0.4 |
| codmon | logic | 1 | 6 | 6 | 6 | 0.1 |
| tdc | tdc (count) | 3 | 32 | 33 | 36 | 1.7 |
| codmon_ana | startup | 3 | 18 | 18 | 19 | 0.9 |
| ro_pair | startup | 3 | 15 | 17 | 23 | 0.9 |

The four faults of codmon.toml took 178 s, the planted layout slip of tdc.toml 34 s (extraction
and the count row at three corners) and ro_pair's 2 s. Alone, `signoff run -j 3` took 82 s wall
and 223 CPU-seconds on tdc.toml with its fault and 29 s wall and 77 CPU-seconds on
codmon_ana.toml (2026-12-25), about 5 CPU-minutes together, inside the 10 that the new
configurations and the slip were given. The run of 0612b42, on the same circuits before the
shared measurement and picture steps, took 30.5 minutes and 184.6 CPU-minutes with the same
figures. The run
of e0191b1 before them, with the counter core
from its schematics, took 31.8 minutes and 195.1 CPU-minutes; one conversion run at tt alone
took 510 CPU-seconds there and 527 on the macro's extraction, and one code run about 74 against
86 seconds. Alone on the machine a 30 ns ring run took 5.8 s and then 7.0 s, and eight copies at
once 9.0 s each, so CPU figures of whole runs differ by a few percent from run to run.

## Estimate

The 183.2 CPU-minutes of the run of 3a9802c are inside the 210 that CI is held to, and over the
150 core-minutes that the architecture budgets. By the wall sums, the code bench takes about
64 of them (45 runs, 30 of them mismatch samples), conversion and test mode about 86, the model
bench with its fault about 15, and the layout configurations about 5. On 2 cores, with the 12 %
less CPU that the earlier 2-core run showed (200.4 against 224.5 CPU-minutes), the run would take
about 183.2 x 0.89 / 2 = 82 minutes of simulation, and the build, the tests and the serial tail
of the last whole-circuit run add a few minutes, inside CI's 120. The budget of 150 stays on
signoff/pending (ci_budget).
