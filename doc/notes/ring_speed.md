# Ring stage too slow for a 62.5 ps LSB

## What failed

The stage-delay table must show an unstarved stage of 47 ps or less at ss_cold (ss, 1.08 V, -20 C) with real loads, so that the starving has authority over a 62.5 ps LSB. No sizing of the per-output starved stage reaches it. `design/stage_ss_cold.csv` (design/sweep.py, schematic) gives 127 ps at a 1 um main NMOS, 98 ps at 2 um and 89 ps at 3 um, and `design/stage_tt.csv` gives about 80 ps at 1 um at tt. The kit inverter sg13g2_inv_1 at fanout two is itself 49 ps at ss_cold (`design/inv_fo2.csv`), so the limit cannot be met by any stage that adds a series device and a keeper to an inverter.

With the committed sizes `benches/lsb_trim.py` reaches 72.8 ps at tt at twice the typical ITRIM (run `signoff sim signoff/homingtimer.toml lsb_trim --corner tt` on that version of the ring, schematic), so the row fails at tt as well as at ss_cold.

## Cause

Every output has a starve device, an enable device and the main inverter in series on each side, and the output carries the next stage's inputs, its own keeper, the hold devices, the phase buffer and 3 fF of wire. The enable devices are needed because the poised stage must draw no current while en is low. We tried two cheaper stacks first.

- Starve gates switched to the rail by en (two devices in series). It was 77 ps unstarved at ss_cold and 55 ps at tt with a 3 um main NMOS, but the starve gate lines take their charge from the vbn and vbp hold capacitors at each start. The dip recovers with the bias diode's time constant of several ns, which breaks the third-cycle period row.
- A shared head device or a shared rail per stage. The poised stage then connects a node held high to a node held low through the common rail while en is low, so it draws current.

## Fix

Not fixed in this cut. The per-output stack is kept because it starts cleanly and holds its rest state with no current. Options still open are a lower LSB target per stage (interpolated phases), a faster stage without the cross-coupled keeper, or switched starve gates with a charge-neutral start. Each needs its own pass through the design review.

# Second attempt: shared starve and enable devices, keepers on the rails

## What changed

Each stage now has one starve device and one enable device on each side, shared by its two outputs and twice as wide as a single output would need (XPS 24u, XPE 16u, XNE 16u, XNS 16u). Only one output of a stage pulls up or down at a time, so the shared device serves both. The cross-coupled keepers moved out of the stack onto VDDA and VSS at minimum width (0.15u), because inside a shared stack the poised stage 0 would join its held-high and held-low outputs through the common node while en is low. The holds are minimum width, the ring wire load is 2 fF for the compact stage, and the main PMOS dropped from 4u to 3u. The bias diodes are copies of the starve devices at 3/16 of their width, and the typical ITRIM is now 16 uA.

The unstarved stage (design/stage_*.csv, design/sweep.py, schematic) went from 63 ps to about 40 ps at tt at a 2u main NMOS, and from 98 ps to about 64 ps at ss_cold.

## Results

Schematic, comparator and prescaler loads, `signoff sim signoff/homingtimer.toml BENCH --corner CORNER` on that version of the ring.

| Corner | lsb_ps | itrim_ua | ITRIM ratio | first_edge_ps | period_error_pct | swing_v |
|---|---|---|---|---|---|---|
| tt | 62.56 | 28.6 | 1.79 | 348.8 | 0.98 | 1.21 |
| ff_hot | 62.49 | 9.44 | 0.59 | 406.3 | 3.81 | 1.14 |
| ss_cold | 99.75 | 32 (end of range) | 2.0 | 479.8 | 0.24 | 1.15 |

The LSB row is met at tt and ff_hot. The ITRIM needed at ff_hot is a third of that at tt, so the typical value sits between them and tt needs 1.79 times typical.

## What failed

- ss_cold. The unstarved stage is still 64 ps, above the 47 ps budget and above the LSB itself, so no ITRIM reaches 62.5 ps. The kit inverter at fanout two is 49 ps there, so a stage with two series devices a side cannot meet the budget.
- First edge. At rest the shared node between the enable and main PMOS of stage 0 is pulled to the held-low output a0, and the NMOS node to the held-high output b0. At each start this charge must be moved by the starve current, which puts the first edge at 349 ps at tt against the 200 ps row. At ff_hot, where the starve current is lowest, the third-cycle period is still 3.8% off.
- Starving the pull-down only (PMOS starve device removed) gave 37.8 ps unstarved at tt and 59.5 ps at ss_cold, but the delay barely followed the current. The PMOS edge and the rail keepers carry each transition once the fast complement has switched, so the ring ran at 48 ps at ff_hot with half the typical ITRIM. It also started out of phase order, because b0 fell only halfway in the first cycle.
- Enable devices next to each output, starve devices shared. The rest charge then sits on the right side, but every transition passes a threshold-degraded level through the enable device, and the stage slowed to about 250 ps at tt.
- A minimum first buffer inverter (0.15u/0.3u) filtered the first half swing of b0 and added about 90 ps to the first edge, so it is back at 0.3u/0.45u.

## Rest state

With en held low for 5 ns the ring and buffer supply draws 0.003 uA at tt and 0.16 uA at ff_hot (ITRIM 16 uA, transient from 2 to 5 ns, schematic), so the shared devices keep the rest state free of current.

## Fix

Not fixed in this cut. The first edge needs the shared nodes of stage 0 at the rail they will switch to when en rises, with no rest current. This was not tried here.

# Third attempt: removing the stored charge of stage 0

## What was tried

The ring of the second attempt was kept as the reference and each change below was simulated at a fixed ITRIM, with `ring.ring_deck` (5 ns transient, bias, eight comparators and the prescaler as loads, schematic). The figures are from these fixed-current runs, not from a trim, so the LSB column shows which way a change moves the trim.

| Ring | Corner | ITRIM (uA) | LSB (ps) | First edge (ps) | Third-cycle error (%) |
|---|---|---|---|---|---|
| second attempt, unchanged | tt | 28.6 | 62.58 | 348.9 | 0.98 |
| enable next to each output, shared starve devices | tt | 28.6 | about 190 | 240 | no settled period in 5 ns |
| the same, enable gates tied on and starve gates at the rails | tt | 28.6 | 81.5 | 509 (phase order wrong) | |
| per-output enable between starve and main devices | tt | 28.6 | 75.56 | 303.9 | 0.86 |
| per-output enable between starve and main, unstarved | tt | 28.6 | 45.76 | 177.3 | 0.02 |
| phase buffers doubled (0.6u/0.9u, 2u/3u) | tt | 28.6 | 68.53 | 339.8 | 1.03 |
| 4u x 4u MIM capacitor on every shared starve node | tt | 28.6 | 62.03 | 315.6 | 1.14 |
| the same | ff_hot | 9.44 | 64.33 | 344.3 | 4.19 |
| 6u x 6u MIM capacitor on every shared starve node | tt | 26 | 60.76 | 287.2 | 1.75 |
| 8u x 8u MIM capacitor on every shared starve node | tt | 28.6 | 57.32 | 238.3 | 1.72 |
| the same | ff_hot | 8 | 63.97 | 188.8 | 5.58 |

## What failed

- Enable next to each output (NMOS in the pull-down, PMOS in the pull-up, as in a NAND gate). The stage becomes a cascode. While an output is high, its NMOS enable charges the node below it to about 0.8 V, a threshold under the output, and while it is low the PMOS enable lets the node above it fall only to about 0.45 V. At every edge the enable device therefore starts with no overdrive, and the main device must first move that node. Unstarved, the stage is 81.5 ps against 45.8 ps for the same devices with the enable on the rail side, and starved at 28.6 uA the ring slows to about 190 ps a stage. This is the degraded level that the second attempt met as well. It is a property of the device order, not of the device type.
- Per-output enable between the starve and main devices. Same start problem as the shared enable, because the node between the enable and the poised main PMOS is still pulled to the held-low output while en is low.
- A MIM capacitor on each shared starve node (between the starve and enable devices, held at the rail while en is low) shares its charge with the stage 0 node as soon as en rises. The first edge falls to 238 ps at tt and 189 ps at ff_hot with the 8u x 8u capacitor. The capacitor starts at the rail, though, while the settled node sits 0.1 to 0.3 V inside it, and the starve current takes several periods to pull it down. The first cycles run fast, so the third-cycle error rises to 4.2 % (4u x 4u) and 5.6 % (8u x 8u) at ff_hot, where the starve current is lowest.
- Larger phase buffers load the ring and gain only 9 ps. In steady state at tt the buffer needs 110 to 140 ps from the ring output to ph4, because the starved ring edges take about 100 ps from 10 % to 90 %. The first edge is this buffer delay plus the start of stage 0, so a 200 ps first edge needs stage 0 to cross half supply within about 70 ps of en.

## Fix

Not fixed. `analog/tdc_ring.spice` stays at the second attempt, which is still the best balance of LSB, first edge and settling. The capacitor result shows that the first edge can be met once the stage 0 node is charged at the start, so what is left is to charge it without leaving extra charge on the shared nodes, for example a capacitor only as large as the stage 0 node, or a faster first buffer stage driven by a sharper ring edge.

# Fourth attempt: start boost in stage 0

## What changed

Every stage now has a series NMOS pair from its shared pull-down node n to VSS (8u each) and a series PMOS pair from its shared pull-up node p to VDDA (16u each). In stage 0 one device of each pair is gated by en or en_b and the other by a delayed copy of en from four small inverters (e3, e4), so after en rises n0 is pulled to VSS for about 160 ps and p0 to VDDA for about 240 ps (tt). Both end at least 80 ps before stage 0 switches back at every corner. The stored charge of the held outputs is gone at once and stage 0 switches at its unstarved speed. Stages 1 to 3 carry the same pairs with their gates at the rails, so every shared node sees the same load. At rest one device of each pair is off, so the boost draws no current.

The phase buffers doubled to 0.6u/0.9u and 2u/3u. With stage 0 fast, the buffer was most of the first edge, and the larger pair took the first edge from 215 ps to 202 ps at tt. The ring runs slower at a given current, so the trim moved up at tt and ff_hot.

A pair of gate capacitors (3u/0.3u) couples en_b onto vbn and en onto vbp, against the kick that the enable devices give the bias lines.

## What failed

With the boost alone the first edge was 137 ps at ff_hot, but the third-cycle error rose from 1.92 % to 2.32 % (trimmed ITRIM 10.1 uA, `signoff sim signoff/homingtimer.toml ring_start --corner ff_hot` on that version of the ring, schematic). The enable edges pull vbn up by about 12 mV and vbp down by about 14 mV, and the lines recover within a few ns. Before, stage 0 waited about 200 ps for its stored charge, and the lines recovered partly during that wait. With the boost the ring starts while the kick is at its peak, so the first cycles run fast for longer. Probing vbn at ff_hot (a scratch deck, not kept) showed it still 10 mV above its settled value 0.5 ns after en.

The compensation capacitors give the lines an opposite charge on the same edges. At ff_hot and 10.1 uA (fixed-current runs, schematic, scratch decks not kept), 2u/0.3u left a 1.17 % third-cycle error and 4u/0.3u overshot, with the first cycle 5.7 % slow. We kept 3u/0.3u.

## Results

Schematic, comparator and prescaler loads, `signoff sim signoff/homingtimer.toml BENCH --corner CORNER` on that version of the ring.

| Corner | lsb_ps | itrim_ua | ITRIM ratio | first_edge_ps | period_error_pct | swing_v |
|---|---|---|---|---|---|---|
| tt | 62.60 | 25.3 | 1.69 | 184.9 | 0.058 | 1.20 |
| ff_hot | 62.42 | 10.1 | 0.68 | 137.9 | 0.59 | 1.13 |
| ss_cold | 95.69 | 30 (end of range) | 2.0 | 277.4 | 0.012 | 1.15 |

The first-edge and settling rows are met at tt and ff_hot, and the LSB row is met at tt and ff_hot. At ss_cold the first edge is still 277 ps, because the boost, stage 0 and the buffers all run at their unstarved speed and the unstarved stage is 64 ps there. The phases still rise in the order ph4, ph5, ph6, ph7, ph0, ph1, ph2, ph3 at all three corners.

With en held low for 5 ns the ring supply draws 0.005 uA at tt (ITRIM 25.3 uA) and 0.32 uA at ff_hot (ITRIM 10.1 uA), transient from 2 to 5 ns, schematic (a scratch deck, not kept).

## Still open

The first edge at ss_cold, and the 120 ps target at tt. The delay chain and the boost run at the unstarved speed, so they do not track the trim.

# Fifth design: two-device stacks with a gated stage 0

## What changed

After four attempts on the three-device stack we changed the stage itself. Stages 1 to 3 are now two-device stacks: one starve device a side, shared by the stage's two outputs, and the main inverter, with no enable device in series. Only stage 0 is gated. It is a NOR and a NAND (a0 = NOR(b3, en_b), b0 = NAND(a3, en)), so with en low it holds a0 low and b0 high against its inputs and nothing conducts. Both of its shared nodes then rest at their rails, and the start boost of the fourth attempt is gone. The stage table is `design/stage.csv` (`python3 design/sweep.py stage`, schematic, with the real comparators, prescaler, buffers, keepers, holds and wire loads).

| Corner | Unstarved stage, 5u/7.5u main devices |
|---|---|
| ss 1.08 V -20 C | 54.0 ps |
| ss 1.08 V 85 C | 54.4 ps |
| tt | 35.0 ps |
| ff_hot | 25.4 ps |

The first sizing of this ring (keepers on the rails, 0.6u/0.9u and 2u/3u buffers) gave 51.5 and 52.0 ps at ss. The changes listed below added load, so the 52 ps budget is missed by 2.4 ps. The trim still reaches 62.5 ps at ss_cold, with ITRIM at about 52 uA (extracted ring) against the 80 uA top of its range.

## What failed on the way

- Keepers at 0.15u, on the rails. With 5u main devices the two edges that run round the eight-inverter loop drifted together, and the bins paired up at 10 and 80 ps at ss_cold. Keepers at a fifth of the main devices hold them apart.
- Keepers on the rails at that size. At ff_hot and low ITRIM a full-on keeper out-pulled the starved main device, and the ring ran irregularly. The keepers now take their sources from the shared starved nodes, which is safe for the gated stage 0 because its gating sits in the output branches, not on the shared nodes.
- Stage 0's gating. Its series device slows the gated edge most where the stage is nearly unstarved (ss_cold), while the charge stored on its internal node speeds it where the stage is starved (ff_hot). Gating devices of 2 to 4 times the main width left the gated bin 24 ps long at ss_cold and 11 ps short at ff_hot. Gating on the output side of the main device was worse (up to 57 ps). Diffusion dummies on the shared nodes of stages 1 to 3, equal to the gating devices, removed most of the corner dependence but made the shared nodes so large that the delay no longer followed the current at ff_hot (53.6 ps at the bottom of the range). Half-size dummies, gating devices four times the main width and the gated main device 30% wider leave every bin within about 6 ps of the mean at the trimmed current at all three corners.
- The bias lines' recovery. With the diodes at a tenth of the starve devices the lines recovered from the start with a 2 ns time constant at ff_hot, and the third cycle ran 4.9% fast. The diodes are now a fifth of the starve devices, the hold capacitors 0.75 pF, and small gate capacitors on the enable edges oppose the kick.
- The phase buffers. With 0.6u/0.9u and 2u/3u the buffer was 157 ps of a 242 ps first edge at ss_cold, because the starved ring edge is slow. The buffers are now 1.5u/1.5u and 3u/6u, skewed for a rising phase.
