# Comparator latch ratio

The phase comparator (tdc_comparator) is a chopped StrongARM. Its latch-to-input width ratio is the width of the cross-coupled latch NMOS pair (XM3, XM4) over that of the input pair (XM1, XM2, 1 µm). The latch PMOS pair (XM5, XM6) is kept at the width of the latch NMOS. Xu, TDC for low-power dToF, section 4.3.2, Fig. 4.18, puts the best chopping balance at a ratio of 0.5 on its own process, so we swept the ratio on SG13G2 before settling it.

## How the sweep is run

`make residue-sweep` runs design/residue_sweep.py and then doc/plot_residue.py. For every ratio the script writes a copy of the comparator with the scaled latch pairs and a signoff configuration next to it (build/residue_sweep/ratio_*/), and runs the comp_residue bench on the schematic at tt, ss_cold and ff_hot. Each point has 10 mismatch samples with seeds 1 to 10, the same seeds at every ratio, so the ratios are compared on the same draws. The comp_residue row itself asks for 30 samples. A sigma of 10 samples carries about 24% of standard error, so the absolute figures below rank the ratios but do not replace the 30-sample row.

The script reads residue_ps and offset_ps from every run's log and writes design/residue_sweep.csv. A run that printed no value, or one that cannot be read, leaves its point empty with the failed seeds listed, and the script exits with an error after writing the table. In the run below all 180 runs gave values, so no point is empty. The run took 5860 s of CPU and 34.5 min elapsed on 3 cores.

## Results

Residue is the mean of the two chop states' time offsets (what the comp_residue row judges), and offset is the unchopped time offset of chop state 0. Both are strobe-to-crossing skews at the decision point. Figures are from `make residue-sweep`, schematic, 10 seeds a point, run when the bench's transients had a 1 ps maximum step; it now has 2 ps, which moved the 30-sample sigma at ss_cold from 2.1267 to 2.1263 ps (`signoff sim signoff/homingtimer.toml comp_residue --corner ss_cold`), and the sweep was not run again.

| Ratio | Corner | Residue sigma (ps) | Residue mean (ps) | Offset sigma (ps) | Offset mean (ps) |
|---|---|---|---|---|---|
| 0.25 | tt | 1.20 | -35.5 | 1.33 | -34.2 |
| 0.25 | ss_cold | 2.29 | -61.2 | 2.23 | -59.8 |
| 0.25 | ff_hot | 1.16 | -24.4 | 0.94 | -22.3 |
| 0.5 | tt | 1.24 | -37.8 | 1.28 | -36.6 |
| 0.5 | ss_cold | 2.33 | -64.3 | 2.16 | -63.0 |
| 0.5 | ff_hot | 0.84 | -25.4 | 0.92 | -24.1 |
| 0.75 | tt | 1.27 | -39.8 | 1.28 | -38.7 |
| 0.75 | ss_cold | 2.36 | -66.8 | 2.14 | -65.6 |
| 0.75 | ff_hot | 0.86 | -27.0 | 0.93 | -25.8 |
| 1 | tt | 1.29 | -41.6 | 1.30 | -40.6 |
| 1 | ss_cold | 2.38 | -69.0 | 2.13 | -67.9 |
| 1 | ff_hot | 0.89 | -28.6 | 0.95 | -27.4 |
| 1.25 | tt | 1.32 | -43.3 | 1.31 | -42.3 |
| 1.25 | ss_cold | 2.41 | -71.0 | 2.14 | -70.0 |
| 1.25 | ff_hot | 0.90 | -30.1 | 0.95 | -29.0 |
| 1.5 | tt | 1.33 | -44.9 | 1.32 | -44.0 |
| 1.5 | ss_cold | 2.43 | -73.0 | 2.15 | -72.0 |
| 1.5 | ff_hot | 0.92 | -31.5 | 0.98 | -30.5 |

![Residue and offset sigma against the latch ratio](residue_sweep.png)

The figure shows the sigma of the chopped residue (solid) and of the unchopped offset (dashed) against the ratio, one colour a corner, from `make residue-sweep` on the schematic with 10 seeds a point.

ss_cold is the worst corner at every ratio, and there the residue sigma rises slowly from 2.29 ps at 0.25 to 2.43 ps at 1.5. ff_hot has its lowest residue sigma at 0.5. At 0.25 its swapped offset spreads wider, and its residue sigma is 0.32 ps above that at 0.5.

Chopping removes little of the spread on this process. The residue sigma stays between 10% below and 25% above the unchopped offset sigma at every point, so most of the mismatch moves the decision time in both chop states alike rather than favouring one input. The ratio can change that only a little.

The mean offset is the skew at which the comparator balances, and it tracks the StrongARM's decision lag (see the note Comparator decision point). It grows by about 2 ps at tt and 2.4 ps at ss_cold for every 0.25 step of the ratio, because wider latch pairs load p, r, outp and outn. The 0.3 µm precharge devices must also reset that capacitance within the 250 ps low half of strobe. The load on the phases is set by the input pair and the chopper, and the ratio barely changes it.

## Choice

We keep the ratio at 0.5 (latch pairs at 0.5 µm). The lowest worst-corner residue sigma is at 0.25 (2.29 ps), but 0.5 is only 0.03 ps above it, which 10 seeds cannot resolve, while 0.25 loses 0.32 ps at ff_hot and brings the latch NMOS close to the kit's 0.15 µm minimum width. Above 0.5 the residue sigma grows at every corner and the decision gets slower, so nothing is gained there. At 0.5 the worst residue sigma is 2.33 ps at ss_cold, inside both the 5 ps limit of comp_residue and the 3 ps design target.
