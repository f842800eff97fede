# Logic power test inputs

`smoke.vcd` was written by ngspice 45 with `eprvcd` after `tran`, from `benches/logic_smoke.sp`
with its bridges and its d_cosim instance moved into a subcircuit instance `xdut` and the
logic's input nodes named as in `analog/homingtimer.spice` (`l_por` to `l_f7`). The conversion
reads code 48 with valid and chop set. Its bridges switch at 30 and 70 % of the supply, so every
edge passes through x for about 25 ps.
