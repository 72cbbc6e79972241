# Cells

The transistor part of Codmon is hand-written SPICE under cells/, one block a file. Each device
carries the reason for its size in a short comment; this page gives how each block works, its
ports and the longer reasons. The sizing history is in doc/ring_budgets.md and doc/failures.md.
Every device is an sg13_lv device at the minimum length of 0.13 um.

| cell | contains | ports |
|---|---|---|
| ratioed_n | N-sensitive ratioed inverter | in out vdd vgn vss |
| ratioed_p | P-sensitive ratioed inverter | in out vdd vgp vss |
| ro_n | N-sensitive ring oscillator | en out vdd vss |
| ro_p | P-sensitive ring oscillator | en out vdd vss |
| ro_pair | both rings side by side, the block that has a layout | en_n en_p out_n out_p vdd_ring vss |
| lvl_shift | level shifter from vdd_ring to vdd, one on each ring tap | in out vdd_ring vdd vss |
| ro_sel | ring selector and restoring buffer | in_n in_p sel out vdd vss |
| icg | clock gate | clk gate gclk vdd vss |
| tff | toggle flip-flop with asynchronous preset | clk rst q qb vdd vss |
| tm_drv | test-pin gate and pad driver | tm q5 tout vdd vss |
| tdc | counter core: level shifters, selector, clock gate, 12-bit ripple counter, test-pin driver | ring_n ring_p sel gate rst tm q0 .. q11 test_out vdd_ring vdd vss |
| codmon_ana | analog macro: ring pair and counter core | en_n en_p sel_o cnt_gate cnt_rst tm q0 .. q11 test_out vdd_ring vdd vss |

## Ratioed inverters

The delay cells follow Lidholm, "Fully Digital Process Variation Sensor for High Performance
System-on-a-Chip" (Linkoping University), section 3.1.2, Figure 3.1.2 (a) and (b). A ratioed
inverter has one active device polarity only.

In ratioed_n an NMOS pull-down works against an rppd resistor to vdd. The fall is set by the
NMOS (the own device), the rise by rppd times the node load (a fixed share), and the next
stage's NMOS threshold sets where the rise is seen (the own device again). vgn is the ring's
footer rail, the NMOS source. ratioed_p is the twin: a PMOS pull-up from the header rail vgp
against rppd to vss, with vdd as the PMOS body.

The pull-down of ratioed_n is two repeated instances of 0.4 by 0.13 um in parallel. At the
minimum length the ring's NMOS sensitivity is near 7.5 % a corner. Each instance has its own
mismatch draw, so the 2 nm of L per instance (1.5 % of current) averages over 10 devices a ring.
sigma(Vth) is 3.9 mV um / sqrt(0.052 um2) = 17 mV per instance (Pelgrom). With the drawn wiring,
one stage 3 sigma weak at ss, 1.08 V, 125 C and rppd bcs reads 0.174 V low, within the 0.2 V
level budget.

The pull-up of ratioed_p is two repeated instances of 1 by 0.13 um. The PMOS gives about 3.6
times less current than an NMOS of the same size, so at L = 0.3 um a stage strong enough for the
level budget would run near 0.25 GHz. At the minimum length the ring runs near 0.77 GHz and its
PMOS sensitivity is near 8.5 % a corner. The minimum length breaks the L >= 0.3 um rule, which
is why the device is two instances with their own mismatch draws. sigma(Vth) is 2.2 mV um /
sqrt(0.13 um2) = 6 mV per instance.

Both loads are rppd strips 0.5 um wide (the minimum width, least body capacitance) by 38 um: 76
squares, 19.8 kohm at 260 ohm/sq, body to vss. They set the N ring near 0.75 GHz and draw about
55 uA per low stage. The strips are drawn straight (b = 0), so the layout's strips are the
schematic's.

## Rings

ro_n is five ratioed_n stages, a reshaper that restores rail-to-rail swing and closes the loop,
an NMOS footer for power-down and a buffered tap. The loop is a0, five stages, a5, the reshaper
inverter, b, the enable NAND2 of b and en, and back to a0: seven inversions. The other device
(PMOS) makes two edges a period, b rising and a0 rising. The reshaper's PMOS are several times
wider than its NMOS, so those edges are short and the inverter's threshold sits high, far above
the stages' V_OL (level budget, DR4).

| device | size | reason |
|---|---|---|
| footer XMF | 4 um, 4 fingers | carries the 2 to 3 low stages (about 160 uA) with about 10 mV on vgn; off, the stages float high through rppd with no static current |
| reshaper inverter | PMOS 12 um, NMOS 2 um | threshold near 0.7 V, 0.4 V above the stages' V_OL; b rises in a few ps |
| NAND2 | b on the NMOS nearest the output and on a 4 um PMOS; en on the bottom NMOS and a 0.5 um PMOS | fast a0 rise; the small PMOS holds a0 high while the ring is off |
| tap | from a3, first inverter PMOS 1 um against NMOS 0.3 um | no load on the reshaper's PMOS edges; the skewed inverter reads V_OL as low, the second drives the selector and its wire |
| row-end dummies | a shorted copy of a stage's pair beyond each end | the end stages see the same neighbours as the inner ones |

ro_p is the twin: five ratioed_p stages, a reshaper (inverter, then enable NAND2), a PMOS header
driven from en through an inverter inside the cell, and a buffered tap. The other device (NMOS)
makes b falling and a0 falling. The reshaper's NMOS are several times wider than its PMOS, which
also puts the inverter's threshold low, far below the stages' V_OH.

| device | size | reason |
|---|---|---|
| header XMH | 8 um, 4 fingers | carries the 2 to 3 high stages (about 150 uA) with about 20 mV on vgp; off, the stages rest low through rppd |
| reshaper inverter | NMOS 6 um, PMOS 2 um | threshold near 0.45 V, well below V_OH; b falls in a few ps |
| NAND2 | b on a 4 um NMOS nearest the output and a 2 um PMOS; en on a 4 um NMOS and a 0.5 um PMOS | fast a0 fall; the stack is not the slow side |
| tap | from a3, first inverter skewed low | reads V_OH as high |
| row-end dummies | as in ro_n, on vdd | |

In ro_pair each ring has its own enable and only the selected one runs. Dummy load strips at
both ends of the array give every strip the same neighbours. The pair runs from its own supply
pin, vdd_ring. The enables come from the controller on vdd and cross down to vdd_ring without a
shifter, because a gate driven above its own supply only turns harder on or off.

## Level shifter

lvl_shift brings a ring tap from the ring pair's supply, vdd_ring, up to vdd. One instance sits
on each tap at the counter core's input, before ro_sel, so that ro_pair keeps one supply. In
normal operation vdd_ring is tied to vdd and the cell is a non-inverting buffer. In the
thermometer mode vdd_ring is between 0.75 and 1.0 V while vdd stays between 1.08 and 1.32 V.

The cell is a cross-coupled level shifter of eight transistors with a stacked pull-up on each
side. An inverter on vdd_ring gives inb. Node a is pulled down by in, and out by inb. Each pulls
against two PMOS in series, the cross-coupled device (gate on the other side) and a device whose
gate is the same input as the pull-down NMOS. The stacked device is what lets a 0.75 V input win
against a 1.32 V pull-up. With its gate at vdd_ring and its source near vdd it sits close to
threshold in the mode (about 2 uA/um at ss, -40 C, against 34 uA/um for an NMOS with 0.75 V on
its gate), and at vdd_ring = vdd it is off, so in normal operation the pull-downs never fight.
out is taken straight from the side pulled down by inb, without an output inverter. A rise then
passes XN2 and the stack XP3, XP3s, and a fall passes the input inverter and XN3, so the two
delays stay close in normal operation and the ring's duty cycle reaches the selector almost
unchanged.

| device | size | reason |
|---|---|---|
| XN1 | 0.8 um | inb falls early, so XN3 is off before the stack pulls out up |
| XP1 | 1.8 um | the rise of inb on vdd_ring sets the fall delay in the mode |
| XN2 | 1.0 um | opens XP3 early, so at vdd the rise stays near the fall |
| XP2, XP2s | 0.3 um | a drives only the gate of XP3 |
| XN3 | 1.6 um | pulls ro_sel's input and wire to vss within half a 0.7 GHz period at 0.75 V, ss, -40 C |
| XP3, XP3s and XP3b, XP3sb | 2.0 um, two stacks sharing out | the drawn tap node's rise keeps its high pulses whole at 1.92 GHz, ss, -40 C (one stack of 2.0 um narrowed them until the selector missed them) |

While the input is steady one device of each stack is off, so only leakage flows. The rest
current from both supplies together is at most 55 nA (ff, 125 C) and under 3 nA at -40 C.

The input presents 7.5 to 8.3 fF (the input charge of one rise over vdd), against 7.2 to 7.6 fF
for a bare ro_sel input at the same corner. The ring does not see either load, because its tap
is the second of two inverters after a3. At tt, 27 C and 1.2 V the shifter moves the N ring by
-0.0006 % (856.93 MHz) and the P ring by -0.0003 % (811.19 MHz), and 20 fF more on the N tap
moves it by 0.001 % (`scripts/run_block.sh benches/blocks/lvl_shift_ring.sp tt 1.2 27`,
2026-12-25).

The input must swing nearly from vss to vdd_ring, because the cross-coupled pair gives the
input hysteresis. At vdd_ring = 0.75 V out rises once in passes 0.44 to 0.62 V and falls once in
drops below 0.36 to 0.13 V (the thresholds column below, measured on a 15 ns ramp). A tap that stops
short of vdd_ring, like the P ring's tap at fs, -40 C and 0.75 V (doc/thermometer.md), loses its
edges here.

The figures below are from `scripts/run_block.sh benches/blocks/lvl_shift.sp PROCESS VDD TEMP`
on 2026-12-25, one row for each run (doc/benches.md describes the copies). In normal operation
(vdd_ring = vdd) the 1.9 GHz train passes with every edge at the shifter's output and at the
selector's output. rise and fall are the delays from the input's midpoint to the output's.

| run | edges in/out/sel | rise (ps) | fall (ps) | duty 1.9 GHz (%) | duty 0.9 GHz, out/sel (%) |
|---|---|---|---|---|---|
| tt 1.2 27 | 20/20/20 | 88 | 54 | 43.6 | 47.0/45.5 |
| tt 1.08 -40 | 20/20/20 | 106 | 65 | 42.2 | 46.4/44.1 |
| tt 1.08 125 | 20/20/20 | 106 | 63 | 41.8 | 46.2/44.4 |
| tt 1.32 -40 | 20/20/20 | 73 | 46 | 44.9 | 47.6/46.4 |
| tt 1.32 125 | 20/20/20 | 79 | 48 | 44.1 | 47.2/46.2 |
| ss 1.08 -40 | 20/20/20 | 130 | 76 | 39.8 | 45.4/42.0 |
| ss 1.08 125 | 20/20/20 | 131 | 75 | 39.3 | 45.2/42.5 |
| ss 1.32 -40 | 20/20/20 | 85 | 53 | 43.9 | 47.1/45.5 |
| ss 1.32 125 | 20/20/20 | 94 | 57 | 42.9 | 46.7/45.2 |
| ff 1.08 -40 | 20/20/20 | 86 | 54 | 43.9 | 47.1/45.7 |
| ff 1.08 125 | 20/20/20 | 86 | 52 | 43.5 | 46.9/45.8 |
| ff 1.32 -40 | 20/20/20 | 62 | 39 | 45.8 | 48.0/47.2 |
| ff 1.32 125 | 20/20/20 | 66 | 41 | 45.1 | 47.7/47.1 |
| sf 1.08 -40 | 20/20/20 | 102 | 63 | 42.7 | 46.6/44.5 |
| sf 1.08 125 | 20/20/20 | 102 | 62 | 42.3 | 46.4/44.8 |
| sf 1.32 -40 | 20/20/20 | 71 | 45 | 45.2 | 47.7/46.6 |
| sf 1.32 125 | 20/20/20 | 77 | 47 | 44.4 | 47.4/46.4 |
| fs 1.08 -40 | 20/20/20 | 110 | 66 | 41.6 | 46.1/43.6 |
| fs 1.08 125 | 20/20/20 | 111 | 64 | 41.1 | 45.9/44.0 |
| fs 1.32 -40 | 20/20/20 | 75 | 47 | 44.7 | 47.5/46.3 |
| fs 1.32 125 | 20/20/20 | 82 | 49 | 43.8 | 47.1/46.1 |

In the mode each run also drives 0.7 GHz at vdd_ring = 0.75 V and 1.0 V with vdd at the run's
value. swing is the output's settled high less its settled low, sampled as the input starts to
move, over vdd. thresholds are the input levels at which out rises and falls. rest is the largest rest current of the four steady states (input low and high
at both mode supplies).

| run | 0.75 V edges | rise/fall (ps) | duty (%) | swing (%) | thresholds (V) | 1.0 V edges | rise/fall (ps) | swing (%) | rest (nA) | c_in (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.2 27 | 10/10/10 | 160/201 | 52.9 | 99.9 | 0.53/0.26 | 10/10/10 | 101/81 | 100.0 | 2.5 | 7.9 |
| tt 1.08 -40 | 10/10/10 | 195/215 | 51.4 | 99.9 | 0.55/0.21 | 10/10/10 | 114/80 | 100.0 | 1.9 | 7.8 |
| tt 1.08 125 | 10/10/10 | 154/158 | 50.2 | 99.9 | 0.47/0.32 | 10/10/10 | 112/75 | 100.0 | 12.1 | 7.8 |
| tt 1.32 -40 | 10/10/10 | 167/255 | 56.2 | 99.9 | 0.59/0.20 | 10/10/10 | 93/86 | 100.0 | 1.9 | 8.0 |
| tt 1.32 125 | 10/10/10 | 135/192 | 53.9 | 99.9 | 0.51/0.31 | 10/10/10 | 94/82 | 100.0 | 13.4 | 8.0 |
| ss 1.08 -40 | 10/10/10 | 280/331 | 53.5 | 99.7 | 0.61/0.14 | 10/10/10 | 141/100 | 100.0 | 1.8 | 7.5 |
| ss 1.08 125 | 10/10/10 | 206/222 | 51.1 | 99.7 | 0.51/0.27 | 10/10/10 | 139/94 | 100.0 | 4.1 | 7.5 |
| ss 1.32 -40 | 10/10/10 | 225/378 | 60.7 | 97.7 | 0.62/0.13 | 10/10/10 | 112/107 | 100.0 | 1.8 | 7.7 |
| ss 1.32 125 | 10/10/10 | 177/265 | 56.1 | 99.8 | 0.55/0.25 | 10/10/10 | 114/102 | 100.0 | 4.3 | 7.7 |
| ff 1.08 -40 | 10/10/10 | 140/149 | 50.6 | 100.0 | 0.51/0.28 | 10/10/10 | 91/64 | 100.0 | 2.0 | 8.2 |
| ff 1.08 125 | 10/10/10 | 119/117 | 49.9 | 99.9 | 0.45/0.35 | 10/10/10 | 91/61 | 100.0 | 49.6 | 8.2 |
| ff 1.32 -40 | 10/10/10 | 122/180 | 54.0 | 100.0 | 0.56/0.27 | 10/10/10 | 76/69 | 100.0 | 2.2 | 8.3 |
| ff 1.32 125 | 10/10/10 | 106/144 | 52.7 | 100.0 | 0.48/0.34 | 10/10/10 | 78/66 | 100.0 | 54.7 | 8.3 |
| sf 1.08 -40 | 10/10/10 | 213/213 | 50.0 | 99.9 | 0.57/0.24 | 10/10/10 | 111/78 | 100.0 | 1.9 | 7.8 |
| sf 1.08 125 | 10/10/10 | 161/157 | 49.7 | 99.9 | 0.50/0.36 | 10/10/10 | 109/74 | 100.0 | 17.9 | 7.8 |
| sf 1.32 -40 | 10/10/10 | 183/268 | 56.0 | 99.9 | 0.62/0.23 | 10/10/10 | 94/84 | 100.0 | 2.0 | 8.0 |
| sf 1.32 125 | 10/10/10 | 143/203 | 54.2 | 99.9 | 0.54/0.34 | 10/10/10 | 94/80 | 100.0 | 19.5 | 8.0 |
| fs 1.08 -40 | 10/10/10 | 180/228 | 53.4 | 99.9 | 0.52/0.18 | 10/10/10 | 117/82 | 100.0 | 1.8 | 7.8 |
| fs 1.08 125 | 10/10/10 | 150/164 | 51.0 | 99.9 | 0.44/0.29 | 10/10/10 | 116/77 | 100.0 | 12.1 | 7.8 |
| fs 1.32 -40 | 10/10/10 | 152/260 | 57.6 | 99.9 | 0.56/0.17 | 10/10/10 | 92/88 | 100.0 | 1.9 | 8.0 |
| fs 1.32 125 | 10/10/10 | 129/192 | 54.4 | 99.9 | 0.48/0.28 | 10/10/10 | 95/83 | 100.0 | 13.7 | 8.0 |

## Selector

ro_sel is a transmission-gate multiplexer of the two ring taps followed by a restoring buffer of
two inverters. sel = 0 passes in_n and sel = 1 passes in_p; sel is inverted inside. The inputs
are the rings' buffered taps (a driver like inv_2). out drives the clock gate's clk input and
about 5 fF of wire with a 10 to 90 % edge of at most 100 ps. The sizes give near-equal rise and
fall, so the ring's duty cycle reaches the counter almost unchanged. Each gate is about 2 kohm
with both devices on, so the RC on the shared node stays well under 10 ps. The output stage
gives 90 ps at ss, 1.08 V, 125 C, the slowest crossing.

## Clock gate

icg gives gclk = clk AND (gate latched while clk is low), so only whole pulses pass, and gate
may be asynchronous to clk. The latch is a clocked inverter (on at clk = 0) from gate to l1, an
inverter from l1 to en, and a clocked keeper (on at clk = 1) from en back to l1, so en is frozen
for the whole high phase of clk. The output is nand(clk, en) then an inverter, sized so that
gclk keeps the duty of clk, because a short high phase starves the first flip-flop's master. The
gate passes 1.3 GHz at 35 to 65 % duty and 2.6 GHz at 50 % duty at ss, 1.08 V, -40 C.

| device | reason |
|---|---|
| clock inverter (0.42/0.64 um) | drives two latch clock gates (about 1 um); the clk load is power |
| latch input stack (1.0 and 0.64 um) | must flip l1 and en within a 110 ps low phase, before the keeper engages at ss, -40 C |
| enable inverter (0.64/1.0 um) | fanout about 1.5, so en settles before the keeper engages |
| keeper (0.3 um) | weak, because the latch input is off whenever it is on |
| NAND pull-down stack (1.4 um) | gclk rises as fast as it falls, so the duty is kept; en settles half a period early |
| output inverter (0.64/1.4 um) | drives tff0's clock (about 4 fF) and the wire; a PMOS twice the NMOS keeps the high phase |

## Flip-flop and counter

tff is a static falling-edge toggle flip-flop, a clocked-inverter (C2MOS) master-slave with an
asynchronous preset. rst = 1 presets q = 1 and qb = 0. The toggle loop has three stages: CI1 (on
at clk = 1) from qi to mB, CI3 (on at clk = 0) from mB to sB, and an inverter from sB to qi, so
qi takes its old value inverted on each falling clk edge. Each latch node is held by a clocked
keeper whenever its input stage is off, so there is no dynamic node. CI2 (on at clk = 0) is a
clocked nand(mA, rstb) onto mB, and CI4 (on at clk = 1) a clocked nor(qi, rst) onto sB. With rst
= 1 they force mB = 1 (at clk = 0 the slave then takes sB = 0) and sB = 0 (at clk = 1), so qi =
q = 1 at either clock level and the preset never fights a driven node. One local clkn is used,
because clocked inverters are free of 0-0 and 1-1 clock overlap races. q and qb are buffered
outside the loop. In each clocked inverter the clock devices sit next to the output. On the
schematic alone the cell toggled at 2.6 GHz at 35 to 65 % duty at ss, 1.08 V, -40 C with 0.64 um
(N) and 1.0 um (P) in the loop. Drawn, its clkn and qi wires (8.6 and 6.0 fF) and the junctions
slowed it below the count row's 1.92 GHz at ss, so the clock inverter, both clocked input stacks
and the loop inverter are 1.0 um (N) and 1.6 um (P), the widest the cell's column pitch takes
(doc/failures.md). The preset inverter is
small, because the preset is released 20 ns before the first edge.

The counter counts falling edges. icg forms the window; tff0 is clocked by gclk and tff k+1 by
q k (a falling q k is the carry). rst presets every bit to 1 (4095), so the first falling edge of
gclk gives 0 and code = edges - 1. The counter has no estimated wire loads: it is drawn, and every
bench that holds it runs the extracted layout.

## Test-pin driver

tm_drv gives tout = tm AND q5 and drives the pad's core-side input (0.5 pF) with 10 to 90 %
edges of at most 1 ns at ss, 1.08 V, -40 C. q5 is also a counter bit, so it sees only one small
NAND input (about 1 fF). The NAND is followed by three inverters that taper by about 3 to 3.5 a
stage up to the pad load.

## Counter core and analog macro

tdc is the counter core: both level shifters, the selector, the clock gate, the twelve toggle
flip-flops and the test-pin driver, all on vdd except the shifters' input inverters, which are on
vdd_ring. codmon_ana is the analog macro, ro_pair and tdc joined by the two tap wires. The
controller (rtl/codmon_ctrl.sv, doc/logic.md) drives en_n, en_p, sel_o, cnt_gate, cnt_rst and tm,
and reads q0 to q11. Both blocks are drawn (doc/ro_pair_layout.md, doc/macro_layout.md), and the wiring between them comes from
the macro's extraction.
