# Bin creep at ff_hot after the bias resize

## What failed

In the CI run of commit 3fd14f1 the tdc bench missed tdc_codes at ff_hot: 2.35 LSB, with the
longest intervals coding up to two low, on the extracted ring. tt and ss_cold gave 0.35 LSB.

## Runs

A 22 ns ring transient (`ring.simulate`, 5 ps maximum step as in the tdc bench) on the extracted
ring of `signoff sim signoff/homingtimer.toml lsb_trim --corner ff_hot`, at its trimmed ITRIM of
4.27 uA. The mean bin of each 8-bin ph0 period:

| time after en | 0.7 ns | 2.6 ns | 4.6 ns | 6.7 ns | 8.7 ns | 12 ns and on |
|---|---|---|---|---|---|---|
| bin, ps | 61.06 | 62.24 | 62.98 | 63.25 | 63.33 | 63.35 |

The trim measures between 2 and 5 ns (62.52 ps there), so the ring ran 1.9 LSB behind its trimmed
rate 15 ns after en. The same deck with vbn, vbp and itrim saved showed vbp 3.6 mV below its rest
level 1 ns after en, recovering over about 8 ns, and vbn following it through the mirror.
At tt (14.0 uA) and ss_cold (54.6 uA) the same deck gave 0.23 and 0.02 LSB over 15 ns.

## Cause

When the ring starts, the drains of the PMOS starve devices fall from VDDA to their running level
and pull vbp down through 180 um of gate-drain overlap. The kick capacitors (3.75u and 5u) put
back only part of that charge. vbp then recovers through its diode, whose transconductance is
lowest at ff_hot, where ITRIM is smallest. The error in the code is the kicked charge over that
transconductance, so it does not shrink with a larger hold capacitor.

## Fix

Wider kick capacitors, XKN 6.25u and XKP 10u (five and eight fingers of 1.25u in the layout, the
cell 2.7 um wider). Widths were chosen from the same deck with the extracted netlist's kick widths
edited, at ff_hot:

| XKN, XKP | first bin, ps | bin at 2.7 ns | settled | lag 15 ns after en against the 2 to 5 ns rate |
|---|---|---|---|---|
| 3.75u, 5u (before) | 61.1 | 62.2 | 63.35 | 1.93 LSB |
| 6.25u, 7.5u | 62.9 | 63.0 | 63.35 | 1.10 LSB |
| 6.25u, 10u (chosen) | 64.0 | 63.26 | 63.35 | 0.33 LSB |
| 6.25u, 12.5u | 65.1 | 63.7 | 63.36 | -0.41 LSB |
| 7.5u, 10u | 64.4 | 63.3 | 63.36 | 0.32 LSB |

The lag counts from the first ph0 edge, so it holds the slow first cycles too. With 6.25u and 10u
the same deck gave 0.0 LSB at tt and ss_cold, and first bins within 0.8% of settled.
The redrawn ring's ring_start (`signoff sim signoff/homingtimer.toml ring_start`, extracted):
third-cycle error 0.20, 0.05 and 0.33% at tt, ss_cold and ff_hot (1.66% before), first edge
181.4, 190.7 and 177.5 ps.

The tdc bench on the redrawn ring (`signoff sim signoff/homingtimer.toml tdc --corner ff_hot`,
extracted ring, ITRIM 4.44 uA, LSB 62.44 ps) met tdc_codes with no margin: code_error_lsb 1.000,
intervals 2 to 6 (4.6 to 13.4 ns) one code low and the others right. The intervals sit at bin
centres, so a code one off reads exactly 1 LSB. What is left is about 0.5 to 0.85 LSB, within the
0.25 LSB that the start offset's two conversions leave open plus the 0.33 LSB lag above.
