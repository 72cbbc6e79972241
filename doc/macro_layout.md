# Counter core and analog macro layout

The analog macro codmon_ana is the drawn ring pair (doc/ro_pair_layout.md) and the drawn counter
core tdc, side by side, with the wires between them. `make layout` runs layout/ro_pair.py,
layout/tdc.py and layout/codmon_ana.py, and writes build/layout/ro_pair.gds, tdc.gds,
codmon_ana.gds and the macro's LEF abstract, build/layout/codmon_ana.lef. Each script places the
kit's PCells and draws its wires by coordinates.

![codmon_ana layout](codmon_ana.png)

## Counter core (tdc)

![tdc layout](tdc.png)

The counter core is one row 12.0 um high: the vss rail along the bottom, the vdd rail along the
top, N devices above the vss rail and P devices below the vdd rail in one NWell. From left to
right it holds the front (31.46 um: both level shifters, the selector and the clock gate) and
twelve copies of one toggle flip-flop cell (26.2 um each). The test-pin driver (9.2 um by 6.4 um)
sits in a short row under tff5, sharing the vss rail. The block is 345.86 um by 18.4 um.

| part | contents | how it is drawn |
|---|---|---|
| front | shifters' input inverters on vdd_ring, their vdd halves, ro_sel, icg | in signal order; the input inverters' PMOS in an NWell of their own on vdd_ring, 1.89 um from the vdd well |
| tff | 32 devices in 16 columns at a 1.6 um pitch | one N and one P device a column, one poly through where both share a gate; series nodes as Metal1 jumpers in the rows; longer nets on Metal3 rows in the channel, reached by stacked vias |
| chain | tff0 to tff11 | stepped at 26.2 um; q of each copy leaves on the Metal3 track at y = 5.0 and is the next copy's clk entry, so every q to clk wire is the same |
| tm_drv | NAND and the 1, 2 and 4-finger taper | below tff5; q5 passes straight down through it on Metal2 and is tapped there; its vdd comes down on a Metal4 strap from the main vdd rail |

Both rails are Metal1 with Metal2 and Metal3 stacked on them, with Via1 and Via2 every 0.8 um.
The vss rail's Metal2 has a gap wherever a q drop or a control input crosses it. The preset
line rst runs on a Metal3 track across every copy, so abutment joins it. Substrate ties sit in
the vss rail of every cell and one long well tie in each cell's vdd rail; the own rule script
finds every N+ area within 2.59 um of a substrate tie (limit 20 um).

The level shifter's pull-up is two stacks of two 2.0 um PMOS on one strip, sharing the output.
The first flip-flop's clock inverter, master and slave stacks and loop inverter are 1.0 um (N)
and 1.6 um (P). Both sizes come from the drawn wiring (doc/failures.md, "Counter core too slow
once drawn").

## Macro (codmon_ana)

The ring pair stands at the origin and the counter core 3.2 um to its right, at the height where
the two tap wires are the same length: out_n climbs 21.6 um and out_p falls 21.6 um on Metal2,
each 24.8 um from block edge to block edge. vdd_ring reaches the shifters' input inverters from
the ring pair's right-edge strap on Metal3, and never touches vdd. A Metal3 strap joins the
counter core's vss rail to the ring pair's. Every pin is on the macro's edge: the controller's
inputs, q0 to q11 and test_out leave the bottom edge on Metal2, the enables the left edge.

The LEF abstract is written by layout/codmon_ana.py from the same shapes: CLASS BLOCK, the size,
each pin's rectangle on its layer, and obstructions over all drawn metal, with every routing
layer from Metal1 to TopMetal2 obstructed over the ring pair, so that nothing is routed over the
matched array.

## Extracted wiring against the schematic's estimates

Before the counter core was drawn, its schematic carried estimated wire loads; they are gone, and
the whole-circuit benches run the macro's flat extraction. The table sums every capacitor on
each net (to ground and coupling) of `signoff extract signoff/codmon_ana.toml codmon_ana`
(2026-12-25, the committed layout). The tap wires are the macro's ring_n and ring_p less the
ring pair's own out_n and out_p (1.31 and 0.97 fF). The code bench carries the tap, shifter,
selector and clock-gate values as its estimates.

| net | extracted (fF) | schematic estimate before (fF) |
|---|---|---|
| tap wire, N | 5.4 | none |
| tap wire, P | 6.2 | none |
| tap_n, tap_p (shifter outputs) | 5.72, 5.88 | none |
| selector's pass-gate node x, buffer node y | 5.92, 2.39 | none |
| rclk (selector to clock gate) | 7.66 | 3 |
| gclk (clock gate to tff0) | 9.10 | 1 |
| clkn of tff0 | 8.60 | none |
| q0 to q10 (next clk, drop and pin) | 11.42 | 3 |
| q5 (with tm_drv) | 12.93 | 4 |
| q11 (drop and pin) | 3.71 | 3 |

Each q carries most of its load in the next copy's clk track, which runs across the cell to the
clocked devices of columns 1, 5, 6, 10 and 14.

## Sign-off

| configuration | checks | result |
|---|---|---|
| signoff/tdc.toml | DRC, LVS, extraction, the count row at tt, ss and ff, the planted slip | SIGNOFF PASS |
| signoff/codmon_ana.toml | DRC, LVS (502 devices, 22 ports), extraction (739.2 fF of wiring), LEF, start-up at tt, ss and ff | SIGNOFF PASS |

The figures are from `signoff run -j 3 signoff/tdc.toml` and `signoff run -j 3
signoff/codmon_ana.toml` on the committed layout (2026-12-25); the clean-clone CI run repeats
them (README.md).

The count row drives the counter core alone with 40 pulses at 1.92 GHz from a kit inverter
(benches/tdc_count.sp). The deck first finds the phase of rclk, the clock gate's input, then
opens the gate a tenth of a period into rclk's high phase, so that only the clock gate's latch
keeps the cut pulse out of the count. The post script fails the run if the gate opens with rclk
low. count_err is |code + 1 - rclk rises inside the gate|; it is 0 at tt, ss and ff.

| start-up in the macro, enable to the third rise at rclk (ns) | tt | ss | ff |
|---|---|---|---|
| N ring | 3.76 | 5.12 | 3.22 |
| P ring | 3.29 | 4.46 | 2.73 |

## Checks beside the rows

The clock gate's latch was bypassed once on a copy of cells/icg.sp (XP3 and XN3 held on, the
keeper's XP6 and XN6 held off, so en follows gate at once) and the count bench run on the
schematics (`signoff sim signoff/tdc.toml tdc --schematic`, 2026-12-25): count_err reads 1 at tt
and ff, where the cut pulse at the gate's opening reaches tff0. At ss the operating point of
that copy did not converge. The same bench on the unpatched schematics at ss shows the same
non-convergence (the drawn core converges with 1 nA/V on every node), so the bypass is shown at
two of the three corners.

The planted layout slip (tests/faults/tdc_long_gclk.patch) runs gclk on a 1 um Metal3 spur
along the whole row under the counter, 26 fF more on the first stage's clock (9.1 to 34.7 fF).
LVS still matches; the count row reads count_err 4056 at ss (the counter never leaves its
preset) and 0 at tt and ff. signoff's fault check runs it with every signoff run of tdc.toml.

At ss the count holds with about 200 ps of rclk high in each 520 ps period. Trials on the
extracted netlist showed two limits near the row: a simulation started from zero initial
conditions instead of the operating point loses the first pulse after the gate opens
(count_err 1; 0 with the flip-flop's four resized groups 1.3 times wider), and a selector buffer
skewed to widen rclk's high phase to 258 ps loses half the pulses, because the flip-flop then
gets too short a low phase. Both need a faster first flip-flop, which the column pitch does not
allow without redrawing the cell.
