# Codmon: a process monitor macro for IHP SG13G2

Codmon reads the speed of a die's NMOS and PMOS devices as two independent 12-bit codes. Each
code comes from a ring oscillator whose delay cells have one active device polarity only (a
ratioed inverter: an NMOS pull-down, or a PMOS pull-up, against an rppd resistor), counted by a
12-bit ripple counter during 32 cycles (640 ns) of a 50 MHz reference. Power-management firmware
places the die on the corner map from the code pair and sets the supply under dynamic voltage
scaling, and a tester reads the selected ring divided by 64 on a test pin. The design is on IHP
SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). The technique follows Lidholm,
"Fully Digital Process Variation Sensor for High Performance System-on-a-Chip" (Linkoping
University), sections 3.1.2 and 3.1.3.

```
                      codmon_ana (transistors, drawn)
  en_n ─────────►┌ ro_pair ──────────────┐    ┌ tdc ─────────────────────────────────────┐
  en_p ─────────►│ ro_n: 5 x ratioed_n   ├───►│ lvl_shift ─►┌ ro_sel ┐   icg ──► 12 x tff ├─► q0..q11
                 │ ro_p: 5 x ratioed_p   ├───►│ lvl_shift ─►│ TG mux ├─►  (preset to 4095)  │
  vdd_ring ─────►└───────────────────────┘    │             └────────┘                     │
  sel_o, cnt_gate, cnt_rst ──────────────────►│                         q5 ─► tm_drv ──────├─► test_out
  tm ────────────────────────────────────────►└────────────────────────────────────────────┘
  ▲                                                                     │ q0..q11
  └─ codmon_ctrl (rtl/codmon_ctrl.sv): synchronisers, sequencer, capture register ◄┘
     pins: clk_ref rst_n start sel test_mode therm ─► code[11:0] code_sel valid done
```

## Pins

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V): the counter core, the selector and the controller |
| vdd_ring | supply | the ring pair's own supply: tied to vdd in normal operation, driven to the thermometer mode's supply by the SoC or the tester in that mode; level shifters from vdd_ring to vdd sit at the counter core's input |
| clk_ref | in | 50 MHz reference, the time base of every code |
| rst_n | in | asynchronous assert, synchronous release: rings off, counter preset, done = valid = 0. The assert needs no clock and turns the rings off at once, so rst_n must be asserted before clk_ref is stopped and held until clk_ref runs again, otherwise the selected ring keeps running while clk_ref is stopped. A start held high while rst_n is released starts a measurement |
| start | in | asynchronous; a rising edge starts one measurement, ignored while one runs or in test mode. It must stay high for at least two clk_ref cycles, and low for at least two before each rising edge. A start that rises with or after the fall of test_mode starts a measurement |
| sel | in | 0 = N ring, 1 = P ring, stable from 1 cycle before start to 3 cycles after. In test mode the selected ring follows sel, and test_out is the new ring's from the 9th clk_ref edge after sel moves |
| test_mode | in | asynchronous tester pin: aborts any measurement, the selected ring free-runs, test_out = q5 |
| therm | in | asynchronous, read at start with sel and under the same rule: 1 starts a thermometer measurement of the P ring, whatever sel says, over 64 clk_ref cycles (1280 ns). Test mode takes priority over it |
| code[11:0], code_sel, valid | out | capture register, loaded once per measurement, never changed while done = 1 |
| done | out | falls within 3 reference cycles of start, rises one cycle after capture |
| test_out | out | f_osc/64 in test mode, 0 otherwise; drives the pad's core-side input (0.5 pF) |

code is the number of falling ring edges in the window minus one, so f_code = (code + 1)/640 ns,
or (code + 1)/1280 ns after a thermometer measurement.
valid = 1 when the first edge arrived, the counter did not wrap and clk_ref did not stop inside
the window. Firmware uses a code only when valid = 1 and it lies in 200 to 3500. The timing
and every figure are in the datasheet (doc/datasheet.md), and the controller's states and
watchdog in doc/logic.md.

## Running

You need the machine's EDA tools (ngspice 45 with OSDI, Icarus Verilog 13, the IHP SG13G2 kit
under $PDK_ROOT) and **signoff**, the sign-off command, which judges every row of the
specification. The last line of `signoff run` is the verdict, and only a last line of **SIGNOFF
PASS** is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

    make demo      # main job: the whole circuit on transistors at tt, both codes and frequencies
    make check     # CI's test command: the tests, the layout rule script, then signoff run

Both commands do their own set-up (`make setup`, the pip install of pytest, numpy and klayout)
and build (`make all`, the controller for co-simulation and the three GDS files with the macro's LEF). `bash .ci/run` is
the CI job (doc/ci.md). The other make targets and the scripts are listed in doc/tools.md.

## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit 3a9802c
(2026-12-25, 8 cores, 30.4 minutes, 183.2 CPU-minutes): `make check` ran the 276 tests, the
layout rule script on the three GDS files, and `signoff run` on signoff/ro_pair.toml,
signoff/tdc.toml, signoff/codmon_ana.toml and signoff/codmon.toml, each ending **SIGNOFF PASS**.
Every row of the specification and every project row was met, and the six planted faults (one
for ro_pair, one for tdc, four for codmon) were caught. signoff/pending lists the
architecture's budgets not yet met.

The whole-circuit benches (conversion, testmode, powerdown, therm_count) run the macro's flat
extraction: both drawn blocks and the tap wires, rail joins and q routes between them. The code,
startup, model, rppd and thermometer benches measure one ring at a time with its own selector,
clock gate and first flip-flop, pieces the drawn macro holds only once, so they run the extracted
ring pair with those pieces from their schematics (cells lvl_shift, ro_sel, icg, tff in
codmon.toml); the code bench carries the macro's extracted wires on them (doc/macro_layout.md).
signoff's status column says "on the schematic" for the codmon.toml rows because the kit's cells
in the benches are schematics.

| figure | limit | result |
|---|---|---|
| selectivity_n, selectivity_p (from codes) | at least 3 | 4.91, 3.71 |
| resolution_n, resolution_p | at least 4 sigma | 7.32, 11.43 |
| smallest separation, N and P | at least 3 % | 4.19 %, 4.75 % |
| N code sigma/mean under mismatch (stretch) | at most 1.5 % | 0.59 % |
| conversion error, code range | at most 1 %; 200 to 3500 | 0.196 %; 341 to 518 |
| active power (transistors), power-down current | 600 uW, 5 uA | 486.5 uW, 1.75 uA |
| test mode, start-up | 0.5 %, 100 ns | 0.013 %, 4.76 ns |
| counter core alone, extracted: count_err at 1.92 GHz (tdc.toml, tt, ss, ff) | 0 | 0 |
| macro, extracted: start-up seen at the counter's clock input (codmon_ana.toml, tt, ss, ff); DRC, LVS, LEF | 100 ns | 5.12 ns (ss); pass |
| model against transistors (tt, ss, ff; sf and fs in project rows) | at most 2 % | 0.280 % (ss); 0.045 %, 0.235 % |
| placement: slow end faster than the die; worst speed and skew error (project rows) | 0; 14.5 %; 3.8 % | 0 of 55080; 13.80 %; 3.42 % |
| thermometer on vdd_ring at 0.85 V: error after the trim; code range (project rows) | 5 C; at least 82.5 | 3.76 C (sf); 118.1 (ff) |
| thermometer: model against transistors; counted window at tt, 27 C: count_err, code against f x 1280 ns - 1 (project rows) | 2 %; 0; 1 count | 0.63 % (tt); 0; 0.35 |
| logic bench failures, unknown bits after reset | 0, 0 | 0, 0 |
| flow: violations, setup slack, hold slack | 0, at least 0, at least 0 | 0, 1.781 ns, 0.041 ns |
| ring frequency at tt, N and P (project rows) | 0.7 to 0.9 GHz | 0.728, 0.701 GHz |
| selectivity from ring frequencies, N and P (project goals) | at least 3 | 4.52, 3.53 |
| rppd at bcs and wcs, code shift at tt (rppd_spread) | | 6.6 to 8.0 % |

doc/datasheet.md has every row with its figure, margin and source, the corner maps, the model's
fits and the thermometer curve. The run's times and the simulation settings behind them are in
doc/ci.md.

## Documents

| page | contents |
|---|---|
| doc/datasheet.md | the datasheet: pins, timing, corner map, every row with its figure |
| doc/cells.md | the transistor cells and the reasons for their sizes |
| doc/benches.md | the benches, their window sequences and how codes are counted |
| doc/logic.md | the controller's pins, states and timing rules, and its benches in Icarus |
| doc/ro_pair_layout.md | the drawn ring pair: floorplan, sign-off, extracted figures |
| doc/macro_layout.md | the drawn counter core and the macro: floorplan, LEF, sign-off, extracted wiring |
| doc/flow.md | the controller through the OpenROAD flow: clocks, exceptions, figures, run time |
| doc/thermometer.md | the thermometer mode |
| doc/crossings.md | the benches at the specification's crossings |
| doc/ring_budgets.md | the ring budgets' attempts and the change taken |
| doc/failures.md | each design failure: symptom, cause, fix |
| doc/design_review.rst | the design review's findings and what covers each |
| doc/ci.md | the CI job, its time budget, and the simulation levers kept and tried |
| doc/tools.md | make targets and scripts |

## Files

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: ratioed_n, ro_n, ratioed_p, ro_p, ro_pair, lvl_shift, ro_sel, icg, tff, tm_drv, tdc, codmon_ana |
| layout/ | KLayout scripts placing the kit's PCells (`make layout`): ro_pair.py (the ring pair), tdc.py (the counter core), codmon_ana.py (the macro and its LEF abstract) |
| rtl/ | codmon_ctrl.sv, the controller |
| model/ | codmon_model.sv, the real-number model for the SoC's DVS simulations; codmon_table.sv, its five corners' sets (generated by scripts/model_table.py); codmon_place.sv, the reference die placement for firmware; dvs_example.sv |
| flow/ | the controller through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) to a routed design, the bench `flow` (doc/flow.md) |
| benches/ | ngspice decks, command benches, the measurement code, block benches and the controller's benches |
| signoff/ | codmon.limits.toml (the locked specification, a copy) and codmon.toml (benches, cells and the project's own rows); ro_pair.limits.toml and ro_pair.toml (the drawn pair's DRC, LVS, extraction and start-up row); tdc.limits.toml and tdc.toml (the counter core's, with the count row); codmon_ana.limits.toml and codmon_ana.toml (the macro's, with the LEF check and the start-up row); pending (every item not met yet, with its reason) |
| scripts/ | analysis and run scripts (doc/tools.md) |
| tests/ | pytest tests with their inputs (tests/cases/), and the planted faults (tests/faults/), patches that signoff applies to a copy |
