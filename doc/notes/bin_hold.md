# Bin hold over a conversion

We want every ring period's mean bin within 0.2 % of the trimmed bin from the first cycle to 16 ns
after the first edge, and the bin edges within 0.1 LSB of first edge + n trimmed bins at 2 ns and
16 ns (lag, positive when late). The trimmed bin is the mean from bin edge 4 to 250 over the
range, as lsb_trim now sets it. ring_start prints these as bin_hold_pct, lag_2ns_lsb and
lag_16ns_lsb. None of the attempts below meets the budgets, and the design is left as it was.

## Where the design stands

`signoff sim signoff/homingtimer.toml ring_start --corner X` (extracted ring, schematic bias,
comparators, prescaler and edge gate, 4 fF phase routes, trimmed to 0.1 % on the range's mean bin):

| Corner | ITRIM | bin_hold_pct | Worst after the first period | lag_2ns_lsb | lag_16ns_lsb | first_edge_ps |
|---|---|---|---|---|---|---|
| tt | 14.0 uA | 1.71 (period 0) | 0.51 (period 1) | +0.163 | +0.157 | 150.3 |
| ss_cold | 54.68 uA | 0.27 (period 0, short) | 0.17 | +0.002 | +0.052 | 171.4 |
| ff_hot | 4.451 uA | 3.61 (period 0) | 0.43 (period 1) | +0.336 | +0.342 | 146.2 |

From the third period on, every period is within 0.2 % at all three corners (0.19 % at tt), so what
is left of the slow bias recovery after the ring's start is small once the ring sees its real
enable driver and the trim looks at the whole range. The misses are the first two periods, which
run long, and the lags are almost all theirs (at ff_hot the first eight bins alone make 0.29 LSB).

## Most of the first period is not the bias

With vbn and vbp held by 1 uF (an ideal bias), the same deck still gives a first period +2.22 %
long at ff_hot and +0.80 % at tt, and a lag at 2 ns of +0.20 LSB at ff_hot. The first two bins are
the slow ones (70.9 and 65.2 ps at ff_hot against 63.3 and 61.2 ps for the same bins later), the
first transitions of stages 1 and 2 after stage 0's gated edge. That part of the error comes from
the ring's own start and no change to the bias can remove it. The rest is the kick compensation:
en_b reaches XKN 40 to 70 ps before en, and both compensation kicks land at once, while the ring's
own kick builds up over its first period as each stage's shared nodes leave the rails. At ff_hot
vbn sits 16 mV low at en and 6 mV low 50 ps later, and vbp 6 mV high, so the first period runs
slow.

These figures come from 5.5 ns runs of the ring_start deck (`ring.simulate`, 2 ps maximum step)
at 4.45 uA (ff_hot) and 14.0 uA (tt), on the extracted netlist that
`signoff sim signoff/homingtimer.toml ring_start` writes, with tdc_bias edited.

## Attempts

All three are runs of the same deck to 16.4 ns or more after en, at the baseline's ITRIM (14.0,
54.6 and 4.45 uA), with only tdc_bias edited, each measured against its own mean bin from edge 4
to 250. The bias current at tt is 13 times ITRIM, 182 uA (0.22 mW) now.

1. Hold capacitors twice the area (XCN, XCP 31u x 31u, about 1.5 pF each). No current, about
   950 um2 more capacitor.
2. Diodes with twice the transconductance: XNM 48u (12 times ITRIM into the vbp diode), XPD and
   XPM 18u, XNB 12u, the same finger widths, so ITRIM stays where it was. 168 uA more at tt,
   0.20 mW.
3. An ideal bias (1 uF on each line), as the bound of what a bias can do.

| Attempt | Corner | Period 0 | Worst after period 0 | lag at 2 ns | lag at 16 ns |
|---|---|---|---|---|---|
| 1, capacitors x2 | tt | +1.44 % | 0.46 % | +0.145 | +0.142 |
| 1, capacitors x2 | ss_cold | -0.34 % | 0.17 % | +0.000 | +0.048 |
| 1, capacitors x2 | ff_hot | +3.18 % | 0.47 % | +0.328 | +0.309 |
| 2, diodes x2 | tt | +1.35 % | 0.27 % | +0.098 | +0.144 |
| 2, diodes x2 | ss_cold | -0.39 % | 0.11 % | -0.019 | +0.048 |
| 2, diodes x2 | ff_hot | +3.01 % | 0.14 % | +0.223 | +0.316 |
| 3, ideal bias | tt | +0.76 % | 0.25 % | +0.035 | +0.112 |
| 3, ideal bias | ff_hot | +2.17 % | 0.09 % | +0.187 | +0.248 |

Larger capacitors scale both kicks down together and gain little, as expected from a charge
that recovers through the same diodes. Even the ideal bias misses the first period at tt and
ff_hot and the 16 ns lag at both, and at tt periods 2 to 4 still run 0.16 to 0.25 % short, so
those errors are the ring's own too. Doubling the diodes' transconductance brings every period
after the first within 0.2 % at ss_cold and ff_hot (tt 0.27 %) and the 2 ns lag at tt to 0.1 LSB,
but the first period and the ff_hot lags stay where the ring's start puts them, for 0.20 mW at a
time when the analog power (2.32 mW at tt) is already over its 2.2 mW budget. We kept the bias as
it was.

## Kick compensation

The ring's XKN and XKP were tried in the same deck at ff_hot (5.5 ns runs, extracted fingers
removed or added). With XKN at 3.75u the first period fell to +2.27 % but the bin then crept
0.3 % longer over 5 ns as vbn recovered from 1 mV high, the old slow drift. With XKN 3.75u and
XKP 7.5u the 2 ns lag was -0.02 LSB, but periods 1 and 2 ran 0.8 and 0.5 % short and the creep
reached 0.8 %. A longer channel (1.2u and 2.4u at the same gate area), meant to spread the
compensation over the ring's first period, gave +3.28 and +3.01 %. The compensation can trade the
first period against the creep but cannot beat the ring's own +2.2 %. Its widths are also in the
planted compensation fault's context lines, so a change there has to come with that patch. The
ring was not changed.

## What would meet the budget

The first-period error has to be removed in the ring: stage 1 and 2's first transitions after the
gated stage 0 edge are 7.6 and 4 ps slow at ff_hot with an ideal bias. After that, a bias with
twice the diode current holds the bin within 0.2 % at ff_hot and ss_cold.

## After the smaller phase buffers

With the phase buffers' second inverter at 1.25u/2.5u (commit c305cb5, doc/notes/power.md), the
first period runs 2.06 % long at tt, 0.60 % at ss_cold and 4.09 % at ff_hot, and the lag at 16 ns
is 0.19, 0.10 and 0.38 LSB (ring_start in the CI run of c305cb5, extracted ring), against 1.68,
0.27 and 3.60 % and 0.15, 0.05 and 0.34 LSB before.
