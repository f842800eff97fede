# Accumulated jitter set by the bias lines' noise

The stretch row asks for at most 0.15 LSB of accumulated jitter at full range. The model's
estimate misses it at tt (0.25 LSB) and ff_hot (0.34 LSB) and meets it at ss_cold (0.09 LSB)
(`signoff sim signoff/homingtimer.toml model --corner X --samples 0`, extracted ring, noise of
the schematic stage and bias).

We estimate the jitter from two `.noise` runs of ring stage 1 in mid-transition (one input low,
the other high, both outputs held at half supply), once with vbn and vbp from the bias block and
once from noiseless sources at the same levels. The second gives the stage's own noise current;
the difference is what the bias lines add. A node charged by a current I with a noise current
acting over a window w has a timing error whose variance is the current PSD weighted by
|sin(pi f w)/(pi f)|^2, divided by I^2. Each stage switches in 64 windows of one bin over a
conversion, and the bias noise moves all stages at once over the whole 16 ns, so it counts as one
16 ns window. The PSD is taken from 10 kHz, the rate of a 100 us histogram frame.

The stage's own noise is small: 105 fs per switching at tt, 0.02 to 0.03 LSB over 256 bins. The
bias lines' noise below about 60 MHz is common to every stage and adds up over the conversion.
At tt its current PSD falls as 1/f from 10 kHz to 1 MHz and is flat from 10 to 100 MHz, and the
two parts contribute about equally: 15.6 ps at tt, 21.0 ps at ff_hot and 5.5 ps at ss_cold. It acts
as a slow wander of the LSB from one conversion to the next, so it widens a histogram peak in
proportion to its distance.

The fix is in tdc_bias: larger mirror and diode devices for the flicker part (it falls with gate
area), and larger hold capacitors on vbn and vbp, which lower the corner of the white part. Neither was tried, since the
row is a stretch row. The figure is an estimate from `.noise`, not a transient noise run, and it
treats the rising and falling sides of a stage alike (their mean).
