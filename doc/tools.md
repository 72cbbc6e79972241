# Make targets and scripts

Every command is run from the project's root. `make setup` installs the Python packages that the
project imports (pytest, numpy, klayout), and `make demo` and `make check` run it and the build
(`make all`) themselves. The plot scripts (scripts/datasheet_plots.py and `make
thermometer-sweep`) also need matplotlib (`python3 -m pip install matplotlib`).

## Make targets

| target | what it does |
|---|---|
| setup | installs pytest, numpy and klayout with pip |
| all (default) | builds the controller for co-simulation (build/rtl/) and ro_pair's GDS |
| layout | the GDS of ro_pair, tdc and codmon_ana under build/layout/, the macro's LEF abstract (codmon_ana.lef) and their pictures (doc/ro_pair.png, doc/tdc.png, doc/codmon_ana.png) |
| demo | the main job: the whole circuit on transistors at tt, both codes, both frequencies and f_code |
| test | the pytest tests of the measurement code and scripts |
| logic | the controller's self-checking bench and reset test in Icarus (failures, reset_unknowns) |
| check | CI's test command: the tests, the layout rule script on every GDS, then signoff run on ro_pair.toml, tdc.toml, codmon_ana.toml and codmon.toml |
| watchdog-sweep | the clock watchdog against ring frequency and the clk_ref gap in each window cycle, in normal and thermometer mode, in Icarus (results in build/watchdog_sweep.txt, recorded in doc/logic.md); WATCHDOG_RTL names another controller source |
| blocks | each block bench at tt |
| stall | the whole circuit on transistors with clk_ref stopped inside the N window, at tt (about an hour) |
| crossings | the shortest benches at the specification's crossings (results in build/crossings.txt, recorded in doc/crossings.md) |
| analysis | the rings' S/F, rppd share and other-device share at 27 C, 1.2 V |
| flow | the controller through the stock OpenROAD flow: violations, slacks, power (build/flow.txt) and the routed picture (doc/codmon_ctrl_flow.png) |
| dvs-example | the controller around the real-number model in a short DVS loop that places the die (Icarus) |
| model-table | model/codmon_table.sv from one model bench run at each corner and the rppd bench at tt (about 4 minutes on 6 cores) |
| noise | the code's noise, estimated from .noise of one ratioed stage of each ring (tt) |
| thermometer-sweep | both rings' codes against temperature at 0.75 to 1.00 V at every corner, extracted pair, JOBS signoff runs at a time (500 runs of 15 to 25 s; results in build/thermometer/, recorded in doc/thermometer.md, figure doc/thermometer.png) |
| clean | removes build/ |

The targets watchdog-sweep, blocks, stall, crossings, analysis, model-table and
thermometer-sweep run outside CI.

## Scripts

| script | use | what it does |
|---|---|---|
| scripts/run_block.sh | `scripts/run_block.sh DECK PROCESS VDD TEMP [RES]` | runs one block bench outside signoff in build/blocks/, and prints its figures |
| scripts/crossings.sh | `scripts/crossings.sh [JOBS [PATTERN]]` | the shortest benches at the crossings (`make crossings`) |
| scripts/ring_analysis.py | `scripts/ring_analysis.py [--jobs N]` | the design analysis of both rings (`make analysis`), written to build/analysis/ |
| scripts/node_caps.py | `scripts/node_caps.py NETLIST` | each ring node's extracted capacitance against the schematic's estimate |
| scripts/layout_rules.py | `scripts/layout_rules.py GDS [--cell CELL]` | LU.b and the wide-metal spacing rules measured on a drawn cell (run by `make check` on every GDS) |
| scripts/weak_stage.sh | `scripts/weak_stage.sh [PROCESS VDD TEMP RES]` | one ratioed stage 3 sigma weak at the slow, hot, low-supply crossing (default ss 1.08 125 bcs) |
| scripts/corner_map.py | `scripts/corner_map.py VALUES_CSV` | the corner map table from a run's spec/values.csv |
| scripts/thermometer_sweep.py | `make thermometer-sweep` | the thermometer sweep |
| scripts/datasheet_plots.py | `scripts/datasheet_plots.py RUN_FOLDER OUT_FOLDER` | the datasheet's plots from a run's folder |
| scripts/ring_budgets.py | `scripts/ring_budgets.py [--jobs N] [--samples K] VARIANT ...` | the ring budget attempts on copies of the cells (doc/ring_budgets.md) |

### run_block.sh

PROCESS is tt, ss, ff, sf or fs, or one of them with _mismatch. RES is the rppd sheet corner
(typ, bcs or wcs, default typ). A block deck has a title line, no models of its own, {vdd} for
every supply (lvl_shift.sp adds the mode's vdd_ring values as .param), and includes the
project's cells as $ROOT/cells/NAME.sp. The run goes to
build/blocks/DECK_PROCESS_VDDV_TEMPC_RES/.

### crossings.sh

The script runs the shortest benches at the crossings that the specification's ranges allow:
slow and hot at low supply with rppd at bcs (levels, DR4), fast and hot at low supply, fast and
cold at high supply with rppd at bcs (the fastest ring and counter), rppd at bcs and wcs against
ss and ff, and the skewed corners at low supply, cold and hot. Each line gives the deck, the
crossing, then its figures or FAILED. By default 4 runs go at once, each on one ngspice thread.
PATTERN, a grep pattern, picks crossings (for example '^sf ').

### ring_analysis.py

For each ring (ro_n, ro_p) at 27 C and 1.2 V the script runs the ring alone, its tap loaded by a
kit inverter, at the kit's five corners and at split corners built from the kit's own corner
library (cornerMOSlv.lib), with the NMOS parameters from one corner and the PMOS parameters from
another. It writes build/analysis/ and prints a table of these figures:

| figure | meaning |
|---|---|
| f_CORNER | ring frequency over 10 whole periods, Hz |
| s_over_f | (f_tt - f_own_ss)/(f_own_ff - f_tt), the own device moved alone |
| other_ps | period change in ps when the other device moves from its ss to its ff corner with the own device at tt (the other-device delay that varies) |
| edge_ps | the reshaper's two other-polarity edges, 50 % to 50 % delays summed, ps |
| r_share | rppd share of the period at each corner, -d ln f / d ln R from a run with every ratioed stage's rppd 5 % longer (it also counts R's part in the fall) |
| sel, sep_pct | selectivity and the smallest skewed-corner separation from these frequencies |
