Design review
=============

Each failing case found by reading the plan or the landed design, its severity, what was done
about it, and the row, test or run that shows it now. Rows named here are those of
signoff/codmon.limits.toml and signoff/codmon.toml. Severity: high breaks a row of the
specification or gives firmware a wrong valid code; medium costs margin on a row or the CI
budget; low is a hazard outside any row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 32 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The reshaper's two other-polarity edges (45 to 85 ps a period with kit-sized gates)
       sink selectivity under 3.
     - high
     - Rings at 0.7 to 0.9 GHz; reshapers skewed with wide other-polarity devices and the loop
       input nearest the output; taps from inside the ratioed chain. The edges still take
       79 and 77 ps a period, over the 25 ps budget, but the other device moves the period
       by only -41 ps (N) and -23 ps (P), so the budget that counts is measured selectivity.
       Once drawn, the P ring read 0.675 GHz; its strips went from 40 to 38 um and it reads
       0.701 GHz (doc/ring_budgets.md).
     - goals selectivity_n, selectivity_p (min 3) and project goals selectivity_n_freq,
       selectivity_p_freq; project rows f_n_tt_27, f_p_tt_27 (0.7 to 0.9 GHz); make
       analysis; signoff/pending other_device_delay
   * - DR2
     - Mismatch of minimum-size pull-downs gives an N code sigma/mean of 1.5 to 1.8 %.
     - high
     - Each active device is two repeated minimum-length instances, each with its own draw.
       On the extracted pair the codes spread by 0.64 % (N) and 0.42 % (P) sigma/mean, and
       resolution is 6.9 and 11.7 sigma (clean-clone run of 6fb3a23), inside the 0.75 % and
       5.2 sigma budgets.
     - rows code_n_mc_sigma, code_p_mc_sigma, code_n_cv; goals resolution_n, resolution_p
   * - DR3
     - The fixed rppd share scales every separation down and turns rppd spread into code error.
     - medium
     - Reported, not gated, as the specification asks. The rppd bench prints the code shift at
       rppd bcs and wcs; it is larger than the smallest separation, so a die's rppd corner
       must be known before its code is placed on the map.
     - row rppd_spread (rppd bench); goals separation_*; signoff/pending rppd_share
   * - DR4
     - At ss, 1.08 V, 125 C with rppd bcs the ratioed low level rises toward the reshaper
       threshold and the ring locks.
     - high
     - Pull-downs and pull-ups sized for V_OL, vdd - V_OH <= 0.2 V there; reshapers skewed
       toward the full-swing rail. One stage 3 sigma weak was run at that crossing: with
       0.4 um pull-down instances its low level is 0.190 V (N) and its high level 0.141 V
       under vdd (P), within 0.2 V (scripts/weak_stage.sh, 2026-12-25; 0.295 V at 0.3 um).
     - project rows level_vol_n, level_voh_p (startup, every corner); the startup bench prints
       the reshaper inputs' levels; doc/crossings.md; scripts/weak_stage.sh
   * - DR5
     - Edges counted inside the window miss the last pulse that the clock gate passes.
     - high
     - The real clock gate forms the window in every bench; code = falling edges at gclk - 1.
     - project row count_err (conversion, every corner)
   * - DR6
     - Raw counter outputs on the code pins give torn and stale reads.
     - high
     - Capture register loaded once a measurement; code, code_sel and valid never change
       while done = 1.
     - conversion reads the register's pins; row logic_bench (case dr6_restart, and the
       register held while done = 1 at every edge of the bench, doc/logic.md)
   * - DR7
     - Preset released on the edge that opens the gate loses the first count at ff.
     - high
     - Preset released a whole reference cycle before the gate opens; outputs from flops.
     - count_err at ff; benches/blocks/ctrl_cosim.sp (preset release to gate 20 ns); row
       logic_bench (case dr7_ordering, the cycle-by-cycle sequence of every measurement, and
       outputs moving only on rising clk_ref edges)
   * - DR8
     - A dead, stalled or wrapped ring reads as a fast die.
     - high
     - valid needs the first edge and no wrap; firmware uses only valid codes in 200 to 3500.
     - benches/blocks/ctrl_cosim.sp dead-ring case; row logic_bench (cases dr8_dead_ring and
       dr8_wrap); R1 below
   * - DR9
     - sel unsynchronised; the code does not name its ring.
     - high
     - sel synchronised with start; one flop drives en_n, en_p and sel_o; code_sel output.
     - project rows conv_valid and conv_sel (R3); row logic_bench (cases dr9_sel_moves,
       dr9_sel_before and dr9_start_in_count, and one ring enabled at every edge)
   * - DR10
     - The model bench and CI overrun their time budget.
     - medium
     - Model fitted from twelve 30 ns ring runs a corner (four fit points, eight mismatch
       samples) and one transistor reference on the code bench's netlist; CI levers in
       doc/ci.md. The fit is now a 3 x 3 grid with 30 samples at tt and eight elsewhere (R7,
       R15).
     - row model_agreement; per-bench times of the clean-clone CI run (doc/ci.md)
   * - Plan 1
     - A short start pulse is missed and the old code reads as new.
     - medium
     - Pin rule: start high for at least two clk_ref cycles and low for two before each rise.
     - README pin table; row logic_bench (cases start_high_2_cycles and start_low_2_cycles,
       each at four phases to clk_ref)
   * - Plan 2
     - Test mode does not say when sel chooses the ring.
     - medium
     - In test mode the ring follows synchronised sel; test_out is the new ring's from the
       9th clk_ref edge after sel moves.
     - testmode bench (rings switched with test_mode held high); row logic_bench (cases
       test_mode_sel_to_p and test_mode_sel_to_n)
   * - Plan 3
     - Whole-count rounding can pass a ring under selectivity 3.
     - medium
     - Selectivity also from ring frequencies over whole periods.
     - project goals selectivity_n_freq, selectivity_p_freq
   * - Plan 4
     - The model is checked only where it was fitted.
     - medium
     - First a bilinear fit at the corners of a box, compared at its centre (R7 showed that
       this missed by up to 2.07 %); now a quadratic least-squares fit over the whole range,
       compared at each corner's own supply and temperature and at two points off its grid
       (R7).
     - row model_agreement; fault tests/faults/tff_slow_clock_inverter.patch
   * - R1
     - clk_ref stops inside the window: the counter runs on and the code reads valid.
     - high
     - A ring-side part of the controller, clocked by the counter's own q11 falls and q3
       rises, counts q11's falls (wrap) and watches a clk_ref heartbeat (the cycle counter's
       Gray low bits); a gap of 64 ring periods or more without a heartbeat change, in any
       window cycle, clears valid. valid = one q11 fall and no stall. The ring's on-time is
       bounded by a pin rule: rst_n is asserted before clk_ref is stopped, and its assertion
       turns the rings off without a clock. A shorter gap may pass, lengthening the window.
     - benches/blocks/ctrl_stall.sp (stops of 2, 6 and 9 us give valid 0; rst_n with clk_ref
       stopped); benches/blocks/conversion_stall.sp on transistors once (make stall, code 2059,
       valid 0), recorded in doc/failures.md; row logic_bench (cases r1_stop_2us, r1_stop_6us,
       r1_stop_9us, reset_stopped_clock, watchdog_gap_40ns and watchdog_gap_100ns);
       make watchdog-sweep (doc/logic.md)
   * - R2
     - CI costs 320 to 380 core-minutes, past a 2-core machine's 120 minutes.
     - high
     - The levers in doc/ci.md, each kept only after a reference run showed
       that it moved no figure; make check runs signoff with the machine's cores and half
       again as jobs. The code bench then runs both windows at once, each ring through its own
       selector copy (codes and frequencies unchanged; 186 s alone, no faster than the two
       windows in turn), and the rppd bench reads ring frequencies from 30 ns runs. The code
       bench's 45 runs still cost about 140 core-minutes at the step that keeps each code
       within one count of a 5 ps run, so the whole is over the 150 core-minute budget.
     - per-bench times of the clean-clone CI run (doc/ci.md); signoff/pending ci_budget
   * - R3
     - No figure checks valid or code_sel in the whole circuit.
     - medium
     - The conversion bench reads valid and code_sel from the capture register's pins with
       the code, and compares code_sel with the ring whose enable was high in the gate.
     - project rows conv_valid and conv_sel (every corner); tests/test_measure.py
   * - R4
     - An edge lost between the selector and the clock gate is under the 0.5 % row.
     - medium
     - The testmode bench also counts the selector's output edges in each test_out period.
     - project row test_ring_edges (64 each, every corner); tests/test_measure.py
   * - R5
     - A start in the cycle in which test_mode falls is dropped and done stays 0.
     - medium
     - That cycle goes to SETUP on a synchronised start rise of the same or the previous cycle.
     - benches/blocks/ctrl_stall.sp (a start with and one cycle before test_mode's fall runs a
       measurement; an earlier start in test mode is ignored); row logic_bench (cases
       r5_start_0/1/2_cycles_after_test_mode, r5_start_straddles_edge and
       test_mode_start_ignored)
   * - L1
     - The code bench counted a clock-gate pulse from before its window: the N ring's idle
       tap rests high, so gclk_n falls once as the ring starts under the preset, and every
       N code of the corner map read one count high.
     - medium
     - The code bench counts gclk falls from the gate's rise on, as the counter does.
     - tests/test_measure.py (a fall before the gate); the model bench's reference, read at
       the first counter stage, agrees with it
   * - L2
     - The controller drew 331 uW at typical while counting (the flow's power report with
       OpenSTA's default input activity), against the few microwatts budgeted; with the
       transistor-level 354 uW the macro drew about 685 uW, over the 600 uW of the active
       power row, which is judged on the transistors alone.
     - medium
     - Clock gates on the reset synchroniser, the sequencer, the cycle counter and the capture
       register; the watchdog on q3 rises with the cycle counter's Gray low bits as its
       heartbeat; a lean clock tree. 104.7 uW while counting and 37.6 uW idle with the
       activity of a measurement (94.2 and 32.1 uW before thermometer mode), so the macro
       draws about 462 uW; the few microwatts budgeted are still not met. Shown in the
       datasheet beside the active power.
     - flow bench (power_uw); signoff/pending controller_power
   * - L3
     - The wrap check inside valid is never the one that clears it: at 50 MHz a wrap needs
       over 128 ring edges a reference cycle, and the watchdog trips first.
     - low
     - Kept; it costs two flops and holds if the watchdog bound changes. The planted logic
       fault breaks the first-edge check instead.
     - row logic_bench (dr8_wrap); tests/faults/ctrl_valid_wrong_count.patch
   * - L4
     - A start held high while rst_n is released starts a measurement two cycles later.
     - low
     - Stated in the pin table; firmware holds start low through reset.
     - README.md and doc/datasheet.md pin tables
   * - L5
     - The thermometer mode's supply (0.75 V, where the P code is straightest at tt) leaves the
       P ring's tap silent at ss up to 27 C, and after a one-point trim with the tt slope the
       skewed corners read 5.3 to 21.1 C off; the mode also needs a supply of its own for the
       ring pair, which the one-domain macro does not have.
     - medium
     - None yet: the rows stay on signoff/pending with their figures. A tap inverter skewed
       further, a slope chosen from the die's P code at 1.2 V, or a second trim point are the
       levers (doc/thermometer.md).
     - project rows thermometer_lin_err and thermometer_code_range; make thermometer-sweep
   * - L6
     - Thermometer mode runs the P ring as slow as 0.2 GHz, where q3 rises every 80 ns, the
       4 steps after which the 2-bit heartbeat comes back to a value, so every compare finds
       it unchanged and valid reads 0 without a stop.
     - medium
     - A 3-bit Gray heartbeat of 8 values, still read on q3 rises under the rule of 3
       compares. Every rise reads a new value down to 0.114 GHz, and every gap of 64 ring
       periods or more clears valid in both windows (320 ns at 0.2 GHz).
     - row logic_bench (cases therm_200mhz, therm_700mhz, therm_stop_2us_200mhz,
       therm_stop_2us_700mhz, therm_gap_200ns and therm_gap_340ns); make watchdog-sweep
       (doc/logic.md)
   * - R6
     - The model had only the tt, ss and ff sets, so an sf or fs die read 4 to 5 % off in
       both codes and a DVS simulation never ran the firmware's skewed branches.
     - high
     - model/codmon_model.sv carries all five corners: the parameter CORNER selects a set of
       the generated package model/codmon_table.sv (`make model-table`, one model bench run a
       corner), and RPPD selects the rppd bench's shift. At sf and fs the table reads
       (444, 471) and (487, 426) against the transistors' (444, 470) and (487, 425).
     - project rows model_agreement_sf and model_agreement_fs (model bench at sf and fs, 2 %);
       tests/test_model.py (test_model_codes_follow_frequency, test_model_rppd_shift)
   * - R7
     - The model was compared only at 1.2 V and 27 C, where its slopes multiply zero; it read
       up to 2.07 % high at 1.08 V and 125 C.
     - high
     - Each ring fitted by least squares over a 3 x 3 grid (1.08, 1.2, 1.32 V by -40, 27,
       125 C) with quadratic terms in supply and temperature and their product. The bench
       compares the table's codes with the code bench's at the corner's own supply and
       temperature, and its frequencies with ring runs at 1.14 V, 85 C and 1.26 V, -7 C, off
       the grid. The worst error is 0.292 % (ss), against 1.69 % before.
     - row model_agreement (tt, ss, ff) and the project rows above; tests/test_model.py
       (test_fit_recovers_quadratic_coefficients, test_fit_fails_on_missing_duplicated_or_stray_point,
       test_fit_fails_on_garbled_frequency, test_supply_sign_flip_fails_the_comparison); fault
       tests/faults/tff_slow_clock_inverter.patch on model_agreement_sf
   * - R8
     - A code pair read away from 1.2 V lands on the wrong corner.
     - high
     - The placement task place() (model/codmon_place.sv) takes both codes, the supply and
       the die temperature, and returns both rings' speeds against tt at 1.2 V and 27 C, a
       band, the skew and a label. The rule is a supply known to 10 mV and a temperature known
       to 2 C (doc/datasheet.md, Die placement).
     - project rows place_fast, place_speed_err and place_skew_err (place bench, 55080
       placements); tests/test_place.py; fault tests/faults/place_supply_sign.patch on
       place_fast
   * - R10
     - The datasheet said that a stopped clk_ref always clears valid, though gaps shorter
       than 64 ring periods pass.
     - low
     - The pin table's valid row states the bound: a gap under 64 ring periods (65 to 87 ns at
       tt) is not seen and reads up to 13 % high with valid = 1.
     - doc/datasheet.md (Pins); row logic_bench (watchdog_gap_40ns and watchdog_gap_100ns)
   * - R11
     - rppd at bcs or wcs moves both codes by 6.6 to 8.0 % along the ss-tt-ff line, as far as
       a corner step, and a check with rppd at typical could not see it.
     - high
     - The model's RPPD parameter applies the rppd bench's shift. The placement's band
       places the die again with rppd's shift, mismatch, the model's bar and one count, and
       firmware sets the supply for its slow end; the skew is reported apart. The band is 7.9
       to 19.0 %, which costs about 150 mV of supply margin at its typical 11 %; that cost is
       stated in the datasheet, and the rppd spread stays on signoff/pending.
     - row place_fast (rppd at typ, bcs and wcs in the check); signoff/pending rppd_share
   * - R12
     - A nearest-corner label is wrong between corners, and the normalisation depends on
       where the die is.
     - high
     - Continuous speeds: a die is the blend of tt and two neighbouring corners, its
       frequency is linear in the weights, so each triangle of the map gives the weights by an
       exact 2 x 2 solve at the reading's supply and temperature, and the triangle with both
       weights positive brackets the die. The label is the slower of the two corners that
       weigh most.
     - place bench (dies at 25, 50 and 75 % along each edge of the map, from blended
       corner curves); tests/test_place.py (test_corner_die_placed_at_its_speed,
       test_skewed_corners_keep_their_rings_apart, test_labels_err_slow)
   * - R9
     - The thermometer mode read at tt only and needed a 1 mV supply; its code came from a
       50 ns frequency.
     - high
     - vdd_ring at 0.85 V, where the P ring's tap switches at every corner, and the die's
       slope from its placement (R14). The supply the mode needs is stated (0.34 mV with a
       line). The whole macro counts the 1280 ns window at tt, 27 C, the trim point; every
       other corner and temperature is read from the ring's frequency, with each edge of the
       chain checked. The model carries each corner's line at 0.85 V and its code per mV on
       its own vdd_ring input.
     - project rows thermometer_lin_err, thermometer_code_range and
       thermometer_model_agreement (every corner), thermometer_count_err and
       thermometer_count_tie (bench therm_count, tt); tests/test_model.py
       (test_model_thermometer_lines)
   * - R13
     - Thermometer codes fell under the firmware's floor and the watchdog's range.
     - medium
     - The mode has its own 64-cycle window (pin therm) and its own code range, 393 to 775 at
       0.85 V; the watchdog's heartbeat is 3-bit Gray, so it reads valid down to 0.11 GHz,
       under the mode's slowest ring (307.5 MHz at ss, -40 C).
     - row logic_bench (cases therm_enter, therm_200mhz, therm_700mhz, therm_stop_2us_*,
       therm_gap_*, therm_exit_n, therm_exit_p); make watchdog-sweep (doc/logic.md)
   * - R14
     - The thermometer's budget does not close with a one-point trim and the tt slope, and
       the supply it needs was not stated.
     - high
     - The mode's supply is chosen over all five corners in a 64-cycle window: vdd_ring at
       0.85 V, the lowest supply at which the P ring counts at every corner. Each corner has
       its own slope and residual at 27 C, blended with the placement's weights. The error
       before the supply is 4.48 C (sf), and at 1.5 to 1.8 C/mV vdd_ring must be held to
       0.34 mV, or 2.27 mV with a quadratic per corner. The reading compensated with the N
       ring keeps 1 to 11 % of the slope and is not the design. The thermometer bench places
       each corner's die from its own codes and reads it with the blended line: 1.24 to 3.76 C
       at an ideal supply.
     - project rows thermometer_lin_err and thermometer_code_range (every corner); make
       thermometer-sweep (doc/thermometer.md); tests/test_thermometer_sweep.py,
       tests/test_thermometer.py (test_residual_at_27_corrects_a_bowed_line)
   * - R15
     - The planned model, placement and thermometer runs would take CI from 224.5 to about
       335 core-minutes.
     - high
     - 30 mismatch samples at tt only and eight elsewhere scaled to them, run only by `make
       model-table` because no row reads them; the first-stage fault aimed at
       model_agreement_sf, one corner; the placement check in one Icarus run with the model's
       half periods worked out only when the supply, temperature or die moves; the
       thermometer counted in its window at the trim point only; the code bench's run cut to
       its window. The clean-clone run of e0191b1 took 195 CPU-minutes.
     - per-bench times of the clean-clone CI run (doc/ci.md); signoff/pending ci_budget
   * - R16
     - The planned leaf listing stops three benches or keeps pieces schematic unseen.
     - high
     - codmon.toml lists codmon_ana and ro_pair with their layouts and keeps lvl_shift, ro_sel,
       icg, tff and tm_drv for the benches that run them alone (code, start-up, model, rppd,
       thermometer). The code bench carries the macro's extracted tap, shifter, selector and
       clock-gate wires and the resized first flip-flop's clock input (doc/macro_layout.md);
       the README names the benches on schematic pieces.
     - each bench's cells in signoff's report of the clean-clone CI run; the model row and
       its fault run with tff listed
   * - R17
     - The wiring between the two blocks would be simulated at tt only, by a row that adds
       nothing to LVS.
     - high
     - The whole-circuit benches (conversion, test mode, power-down, therm_count) run the
       macro's flat extraction with both blocks and the tap wires, rail joins and q routes;
       signoff/codmon_ana.toml's row is start-up at tt, ss and ff, seen at rclk through the
       drawn tap wires.
     - signoff/codmon_ana.toml (row startup, 5.12 ns worst, ss); conversion, testmode,
       powerdown on build/layout/codmon_ana.gds at every corner
   * - R18
     - The counter core's row could fail only on an open.
     - high
     - The count bench drives 1.92 GHz from a kit inverter, finds rclk's phase and opens the
       gate a tenth of a period into its high phase; the post script fails a run whose gate
       opens with rclk low. A copy with the clock gate's latch bypassed reads count_err 1 at
       tt and ff on the schematics. The drawn core first missed pulses at ss; the level
       shifter's pull-up and the first flip-flop were resized (doc/failures.md).
     - signoff/tdc.toml row count (0 at tt, ss, ff); doc/macro_layout.md (latch bypass);
       tests/test_tdc_count.py
   * - R19
     - The layout's runs had no budget.
     - medium
     - The count bench in a 40-pulse window (32 s a run), the macro's row start-up (about 25 s
       a run), the planted slip aimed at the count row, where only ss fails; tdc.toml with its
       fault and codmon_ana.toml take about 5 CPU-minutes together.
     - per-bench times of the clean-clone CI run (doc/ci.md); signoff/pending ci_budget
   * - R20
     - Joined rails would contradict the thermometer's own supply.
     - high
     - ro_pair has its own supply pin vdd_ring, tied to vdd in every bench but the
       thermometer's; a level shifter (cells/lvl_shift.sp) from vdd_ring to vdd sits on each
       tap before the selector; the enables cross down without one.
     - signoff/ro_pair.toml and signoff/codmon_ana.toml (LVS and LEF with the pins vdd_ring
       and vdd apart); every row of codmon.toml on the shifted taps; thermometer bench and
       therm_count (the macro's extraction) with vdd_ring at 0.85 V and vdd at the corner's
       supply; benches/blocks/lvl_shift.sp (doc/cells.md)
