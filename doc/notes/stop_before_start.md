# STOP before START fired the strobe

The edge gate decides which STOP edge is converted. A mutex of two nand2 cells compares START and
STOP as they come from the pins and holds the strobe flop in reset while STOP is ahead. The strobe
flop itself still takes D from START (gated by the armed state) and its clock from STOP through a
copy of the D gate, a delay cell and two starved delays, so the strobe keeps its timing against
the ring. After each STOP edge the STOP side of the mutex stays busy for two starved delays, the
part of the clock path that follows the trimmed bin. A short STOP pulse before START therefore
stays ahead until its delayed edge has reached the flop.

## What failed

Before the mutex, the strobe flop alone decided. Its clock comes several hundred ps after STOP,
so a STOP shortly before START still found D high when the delayed clock arrived. Such a STOP
codes near 0 with VALID high, and a background photon just before the laser shot becomes a return
at zero range while the real return is lost. The edge_gate deck, run on the gate without the
mutex at the trimmed ITRIM of each corner (schematic, same command as under Results), gave:

| Corner | STOP before START 300 ps | 150 ps | 100 ps | 30 ps | 20 ps | 10 ps | STOP after START 10 ps | 30 ps |
|---|---|---|---|---|---|---|---|---|
| tt | no strobe | strobe | strobe | strobe | strobe | strobe | strobe | strobe |
| ss_cold | no strobe | strobe | strobe | strobe | strobe | strobe | strobe | strobe |
| ff_hot | no strobe | strobe | strobe | strobe | strobe | strobe | strobe | strobe |

## The fix

We first tried the obvious fix, a kit flop clocked by the buffered STOP with D taken from START,
feeding D of the strobe flop. It cannot work with the clock path kept as it is. To put the boundary
at START, the new flop's clock must wait for its own setup after the START edge, and its output
must then meet the strobe flop's setup as well. The kit's typical Liberty library gives
sg13g2_dfrbp_1 a clock-to-output of 0.19 ns at its smallest load and a setup of up to 0.11 ns,
and at ss_cold these grow until the two setups and the clock-to-output fill the whole clock path.
With the new flop clocked through a copy of the D gate, a STOP 30, 60 and 100 ps after START gave
no strobe at tt, in a transient of the gate alone run directly in ngspice with the edge_gate
deck's stimulus (schematic, outside the sign-off configurations).

The mutex needs no setup against the delayed clock. For a STOP after START it never touches the
strobe flop, so the strobe comes exactly as before. The new nets are:

| Net | Meaning |
|---|---|
| start_in | START, or START already first, or en_q or strobe_q (held) |
| stop_in | STOP, or busy_n low |
| busy_n | low from a STOP edge until busy_end_n, two starved delays later, falls |
| start_first_n, stop_first_n | the mutex outputs; low on the side that came first |
| strobe_rst_n | reset of the strobe flop: low while STOP is first or RST_N is low |

Inverters of size 2 on both pins put the boundary a few ps before START, so that a STOP at START
is still converted.

## Results

The edge_gate deck (`signoff sim benches/blocks.toml edge_gate --corner CORNER`, schematic,
ITRIM 14.0 uA at tt, 54.6 uA at ss_cold and 4.42 uA at ff_hot) now reads:

| Corner | STOP before START 300 ps | 150 ps | 100 ps | 30 ps | 20 ps | 10 ps | STOP after START 10 ps | 30 ps |
|---|---|---|---|---|---|---|---|---|
| tt | no strobe | no strobe | no strobe | no strobe | no strobe | strobe | strobe | strobe |
| ss_cold | no strobe | no strobe | no strobe | no strobe | no strobe | strobe | strobe | strobe |
| ff_hot | no strobe | no strobe | no strobe | no strobe | no strobe | no strobe | strobe | strobe |

The boundary therefore lies between 20 and 10 ps before START at tt and ss_cold, and between
10 ps before START and START at ff_hot. A STOP at START is converted at every corner. Its strobe
comes at the same time as before, within 0.3 ps, with full swing (strobe_delay_ps below).

The deck's other figures, from the same runs and from the same deck on the gate without the mutex:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| en_delay_ps | 473.24 | 473.40 | 756.99 | 757.29 | 333.75 | 333.83 |
| strobe_delay_ps | 763.25 | 763.24 | 1122.5 | 1122.8 | 595.26 | 595.21 |
| t1_ps | 203.90 | 203.83 | 286.36 | 286.33 | 168.61 | 168.76 |
| t2_ps | 373.68 | 373.68 | 608.83 | 608.84 | 258.06 | 258.06 |
| replica_dp_ps | 112.07 | 112.07 | 177.41 | 177.41 | 79.48 | 79.47 |
| x1_ps | 91.83 | 91.76 | 108.95 | 108.92 | 89.13 | 89.29 |
| strobe_held | 1 | 1 | 1 | 1 | 1 | 1 |

The ring_start bench (`signoff sim signoff/homingtimer.toml ring_start --corner tt,ss_cold,ff_hot`,
extracted ring, schematic gate) gave the same first edge as in the ring deck note, 150.34, 171.44
and 146.16 ps.

## Limits

The deck now starts START at 1.5 ns, because of the first limit below. Its earlier STOP pulse at
0.3 ns is then clear of START at every corner.

- After a STOP edge the gate ignores STOP for a while, because the edge must reach the strobe flop
  before the mutex may reopen. With a 200 ps STOP pulse before START, a STOP 30 ps after START was
  lost unless the pulse came at least 0.48 ns (tt), 0.73 ns (ss_cold) or 0.40 ns (ff_hot) before
  START. These come from transients of the gate alone at the trimmed ITRIM, outside the sign-off
  configurations (schematic). In the tdc bench every STOP before START comes 1.5 ns ahead or is
  held high across START, so its conversions are clear of this.
- A STOP very close to the boundary can leave the mutex undecided until after the strobe flop's
  clock. At tt and ff_hot no strobe rose in the scans that came to within 0.03 ps of the boundary
  (10.5 ps before START at tt, 7.0 ps at ff_hot), although at tt the reset came up to 66 ps after
  the clock. At ss_cold, where the nand2 pair regenerates slowly at 1.08 V and -20 C, a STOP
  from 17.6 to 16.8 ps before START gave a strobe that rose and was cleared 0.1 to 0.7 ns later,
  and one at 16.6 ps was converted cleanly. These come from the same kind of transients as
  above.
- START must still stay high until the enable flop has taken it, as before.
