# Capture registers behind the routed clock trees

The whole-TDC bench runs the logic in d_cosim with no delay inside it: p, the counter's clock and
each sample reach the logic through kit buffers and 10 ps bridges. The first cut of the flow built
clock trees on the three sample strobes with about 200 ps of insertion at slow, while p reached its
capture registers in 15 ps and the counter's data took up to 266 ps behind repair buffers. Each
capture register then clocked its data up to 250 ps late or 44 ps early. Applied in the RTL sweep
(each sample edge shifted by the ends of its range), these skews gave 2,404 failures in 18,796
conversions, most of them codes read as unknown because a sample fell on a change of p.

Making the skews equal was not enough, since one late strobe against an early p moves every
zone. What the zone equations need is the difference, at each register, between its clock's
insertion and its data's arrival, near zero at both corners. The flow now does four things:
- p reaches its capture registers through one sg13g2_buf_2 beside its port with dummy loads, so
  it is delayed like the strobes;
- the counter's clock passes one sg13g2_buf_4 beside the pclk port and one inverter, the same
  depth as each strobe's buffer;
- the strobes carry dummy loads so that each buffer drives eight clock pins, and the counts are
  set from the routed wire of each strobe's input net;
- the capture nets are dont_touch, so repair puts no buffer on them.

With these the skews lie within -21.9 to +34.6 ps at slow and -11.0 to +14.7 ps at fast (`make
flow` on commit 5545daf), and the RTL sweep passes with no failure. The setup slack on the counter's
own 1 ns path came out at -0.6 ps with a placement density of 0.60 and +18.5 ps with 0.55, which the
flow now uses.
