# Ring period drift after enable

## What failed

The first whole-TDC run at tt (`signoff sim signoff/homingtimer.toml tdc --corner tt`, schematic)
met tdc_codes_typ with no margin: code_error_lsb = 1.000, with the three longest intervals one
code low. A 16 ns ring transient at the trimmed ITRIM of 28.6 uA showed why. The ph0 period ran
489, 500 and 503 ps over the first cycles and settled at 504.6 ps only about 5 ns after enable, so
the ring ran 0.89 LSB ahead of its settled rate over the first 4 ns. The trim measures
the period between 2 and 5 ns, so the offset, measured near zero, and the late codes disagreed.

A second, smaller part came from the integration step. With the transient's maximum step at 10 ps
the ring's period read 505.6 ps against 503.5 ps at 2 ps and 503.4 ps at 0.5 ps (8 ns runs, tt), so
a trim at 2 ps and conversions at 10 ps differed by 0.4 %.

## Cause

The en and en_b edges couple through the wide shared enable and starve devices of every stage into
vbn and vbp, in the direction that speeds the ring. The bias diodes carried only 3/16 of the starve
current, so the lines recovered with a time constant of a few ns. The lag this leaves in the code
scales with the kicked charge over the diode transconductance, so larger hold capacitors alone
would not remove it.

## Fix

The bias diodes now carry four times ITRIM, 3/4 of the starve current (about 0.2 mW more at tt).
In the same 16 ns transient the deviation from the settled rate is a constant 0.15 LSB from the
second cycle on, which the start offset takes up. The tdc bench runs its trim and its conversions
at the same 5 ps maximum step (0.12 % slower than the converged period), so the trim also takes up
the integration error. The lsb_trim and ring_start benches keep the 2 ps step.
