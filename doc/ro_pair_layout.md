# Ring pair layout (ro_pair)

The ring pair is the monitor's matched core. layout/ro_pair.py places the kit's PCells
(sg13_lv_nmos, sg13_lv_pmos, rppd, ptap1, ntap1) and draws every wire between them by
coordinates. `make layout` runs it and writes build/layout/ro_pair.gds and the picture below.
The cell is 50.0 um wide and 51.6 um high; signoff's area figure (2627 um2) includes the wells'
overhang.

![ro_pair layout](ro_pair.png)

## Floorplan

Twelve rppd strips, 0.5 um wide and straight, stand in the middle at a 2.2 um pitch: a dummy,
then N1 P1 N2 P2 ... N5 P5, then a dummy. All twelve strips are 38 um long and centred on one
line, so that both rings see the same sheet-resistance gradient and every working strip has the
same neighbours. (The P strips and dummies were 40 um until the P ring was found under its
0.7 GHz budget on the drawn pair; doc/ring_budgets.md.) The dummies are tied to vss at both
ends.

The N ring's row lies along the bottom edge (the vss rail) and the P ring's along the top edge
(the vdd rail), in one NWell that spans the top of the cell. Each stage's two repeated
instances sit at the foot of its own strip, side by side with one gate line along the row, so
the drain rises straight into the strip's head. Along each row the stages are placed in the
order 1 5 2 4 3 from the left, so every stage-to-stage wire spans one or two slots (8.8 um at
most) on one of four Metal2 tracks. A shorted copy of a stage's pair sits one slot beyond each
end of each row. Each strip's far end is taken straight to the other row's rail on Metal1
(the N strips to vdd, the P strips to vss).

The left end of each row holds the enable devices (the N ring's footer; the P ring's enable
inverter and header), the enable NAND and the reshaper inverter, beside stages 1 and 5 whose
wires close the loop. The tap buffer sits at the right end, beside stage 3, because the folded
order puts the tapped node a3 at the end opposite the reshaper; a3 then carries a 4 um spur
instead of a wire back along the row. out_n and out_p leave at the right edge, where ro_sel
sits.

Supplies run on Metal1 rails along both edges, with Metal2 and Metal3 stacked on them (a Via1
and Via2 every 0.8 um). Metal3 straps at the left and right edges bring vdd down to the wells
of the N row's end blocks and vss up to the P row's end blocks, and two Metal3 straps tie the
dummy strips' top heads to vss. The rings' source rails (vgn, vgp) run on Metal2 from the footer
and header to the last stage.

Substrate ties (ptap1) sit every 4.4 um in the vss rail, from the left edge to the right edge,
and in the vss rails of the P row's end blocks; well ties (ntap1) sit every 4.4 um in the vdd
rail and as one long tie in each N end block's well. The kit's deck checks LU.b, and so does scripts/layout_rules.py
(make check): on the drawn cell every part of an N+ area outside a well lies within 3.71 um of
a substrate tie (limit 20 um), and no line wider than the wide-metal limits (71 on Metal1, 10
on Metal2, 2 on Metal3) is closer to another shape than its rule allows.

## Ports

| port | layer | place |
|---|---|---|
| vss | Metal1 (Metal2, Metal3 stacked) | bottom rail, full width |
| vdd | Metal1 (Metal2, Metal3 stacked) | top rail, full width |
| en_n | Metal1 | left edge, 4.3 um above the bottom |
| en_p | Metal1 | left edge, 4.3 um below the top |
| out_n | Metal1 | right edge, 4.55 um above the bottom |
| out_p | Metal1 | right edge, 4.55 um below the top |

## Schematic against layout

The schematic keeps every device size. Its estimated wire capacitors (cparasitic in
ratioed_n, ratioed_p, ro_n and ro_p) are gone, because the extracted netlist carries the wires.
The dummies are in the schematic as well: two rppd strips with both ends and the body on vss
(ro_pair: XRD1, XRD2) and the shorted pairs at the row ends (ro_n: XMD1A to XMD2B on vss;
ro_p: the same on vdd). LVS drops the shorted devices, and the simulations carry them.

## Sign-off

From `signoff run -j 2 signoff/ro_pair.toml` on the pair with 38 um strips and 0.4 um N
pull-downs (2026-12-25): SIGNOFF PASS. DRC has zero errors in the kit's deck, LVS matches,
extraction (capacitance only) gives 141.2 fF of wiring (142.3 fF on the earlier pair of commit
9826b2c), and the planted fault (tests/faults/ro_pair_missing_via.patch, a missing Via1 on a5)
is caught by LVS. The start-up figures below are from the clean-clone CI run of 6fb3a23
(codmon.toml's startup bench, whose extremes, 2.58 and 4.75 ns, ro_pair.toml's row repeats);
on commit 9826b2c's pair they were 3.53, 4.78 and 3.06 ns (N) and 3.16, 4.21 and 2.67 ns (P).

| start-up, extracted pair (ns) | tt | ss | ff |
|---|---|---|---|
| N ring | 3.55 | 4.75 | 3.08 |
| P ring | 3.05 | 4.07 | 2.58 |

## Extracted node capacitance

Each ring node's wiring capacitance, summed over every capacitor on the net (to ground and
coupling), from the present pair's extraction as the code bench carries it
(build/signoff/codmon.sim.code/netlists/ro_pair.spice after `signoff sim signoff/codmon.toml code
--corner tt`), tabled by `python3 scripts/node_caps.py` on that file. Magic
gives each rppd body a floating net of its own, so the body's capacitance stays in the rppd
model and the table counts wires only.

| net | extracted (fF) | schematic estimate (fF) |
|---|---|---|
| xn_a1 | 1.95 | 1 |
| xn_a2 | 3.01 | 1 |
| xn_a3 | 3.39 | 1 |
| xn_a4 | 2.98 | 1 |
| xn_a5 | 3.50 | 1 |
| xn_b | 3.58 | 2 |
| xn_a0 | 3.01 | 2 |
| xn_t1 | 1.20 | 1 |
| xn_vgn | 10.08 | 3 |
| xp_a1 | 2.31 | 1 |
| xp_a2 | 3.44 | 1 |
| xp_a3 | 3.73 | 1 |
| xp_a4 | 3.66 | 1 |
| xp_a5 | 3.40 | 1 |
| xp_b | 2.78 | 2 |
| xp_a0 | 3.43 | 2 |
| xp_t1 | 1.10 | 1 |
| xp_vgp | 11.78 | 3 |

## Effect on the codes

The code bench at tt, 27 C, 1.2 V (`signoff sim -j 2 signoff/codmon.toml code --corner tt
--samples 0 --at temp=27 --at vdd=1.2`, with `--schematic` for the second column) reads as
below. It ran at commit baf4f6b, before the last ties were added; the extraction of both
versions gives the same wiring (142.3 fF, and the table above to the last digit).

| figure | extracted pair | schematic, no wire estimates | schematic with estimates (before) |
|---|---|---|---|
| code_n | 470 | 569 | 503 |
| code_p | 431 | 494 | 449 |
| f_n (GHz) | 0.735 | 0.888 | |
| f_p (GHz) | 0.675 | 0.773 | |

The drawn stage outputs carry two to three times the estimated wire, so both rings run slower
than the schematic did, and the P ring read 0.675 GHz, under its 0.7 GHz budget. Its strips
were then shortened from 40 to 38 um and the N pull-downs widened from 0.3 to 0.4 um (for the
weak-stage level; doc/ring_budgets.md). On the new extraction the same bench at tt
(`signoff sim signoff/codmon.toml code --corner tt --samples 0`, 2026-12-25) reads code_n 465
and code_p 448 at 27 C, f_n 0.728 GHz and f_p 0.701 GHz; rows f_n_tt_27 and f_p_tt_27 hold
the 0.7 to 0.9 GHz budget.
