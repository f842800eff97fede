# tdc bench at ss_cold: operating point and readout time

## What failed

The first whole signoff run with the boosted ring stopped the tdc bench at ss_cold before any
conversion: ngspice reported "Transient op failed, timestep too small" on the first transient. After
that was mended, the next run stopped on interval_2 at ss_cold, where CODE2 and VALID read 0.62 V at
the end of the transient.

## Cause

The operating point has to settle nodes that only a clock defines, such as the TSPC prescaler's
output while clk is low and the shared nodes of the disabled ring stages, and at ss_cold the solver
did not find it. The second failure was the bench's own read time: the readout loads CODE on the
third RCLK edge after done has passed its two-register synchroniser, so with a 4 ns RCLK it can come
up to 16 ns after done, and at ss_cold done itself comes about 2 ns after the stop. The transient
ended 18.5 ns after the stop, inside that edge.

## Fix

The conversion decks set `rshunt=1e11`, 100 Gohm from every node to ground (12 pA at 1.2 V), and the
operating point now converges at every corner. The transient now runs 21 ns past the stop, a full
RCLK period of margin.
