# homingtimer datasheet

homingtimer is one channel of an 8-bit time-to-digital converter for the SPAD readout of a direct
time-of-flight ranging chip, on IHP SG13G2 at 1.2 V. It measures the time from a START edge (the
laser shot) to the first STOP edge after it (a SPAD event) in steps of 62.5 ps over 16 ns, about
2.4 m of range. The fine code comes from the state of a four-stage current-starved
pseudo-differential ring, latched by eight chopped StrongARM comparators; the coarse count is a
TSPC prescaler bit and a 4-bit half-gray counter, sampled twice. The LSB is set by a static trim
current.

## Block diagram

```
 ITRIM -->[ tdc_bias ]--vbn,vbp-->[ tdc_ring: 4 stages, 8 phase buffers ]--ph[7:0]-->[ 8 x tdc_comparator ]--q[7:0]--+
                   |                ^ en, en_b        | ph0                          ^ strobe     ^ chop              |
 START -->[ tdc_edge_gate ]---------+                 v                              |            |                   v
 STOP  -->[  (vbn, vbp)   ]--strobe-------------------------------------------------+    +--------+--[ homingtimer_logic ]
          [               ]--sample[2:0]------------------------------------------------------------>[ counter, capture,  ]--> CODE[7:0], VALID, OVER
          [               ]<--range_end, done--------------------------------------------------------[ correction         ]<-- RCLK, RST_N, POR_N
                                    [ tdc_prescaler ]--p (1 GHz)------------------------------------>[                    ]
```

## Pins

| Pin | Direction | Supply | Description |
|---|---|---|---|
| VDDA | supply | 1.2 V | bias, ring, phase buffers, comparators, edge gate, prescaler |
| VDDD | supply | 1.2 V | logic and the standard cells between logic and analog nets |
| VSS | ground | | common ground |
| ITRIM | input | VDDA | trim current sunk into the bias diode; sets the LSB at the supply and temperature of the trim |
| START | input | VDDA | rising edge starts a conversion once RST_N has risen |
| STOP | input | VDDA | the first rising edge after START is converted; an edge 20 ps or more before START (10 ps at ff_hot), a level held across START and later edges are ignored, and for 0.40 to 0.73 ns after any STOP edge the next one is too |
| POR_N | input | VDDD | power-on reset, low once after power-up; clears the logic and the chop state |
| RST_N | input | VDDD | low between conversions; each rising edge arms a conversion and toggles the chop state |
| RCLK | input | VDDD | readout clock |
| CODE[7:0] | output | VDDD | binary timestamp |
| VALID | output | VDDD | CODE holds a conversion |
| OVER | output | VDDD | no STOP came before the end of the range (CODE reads 255) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| ITRIM (setting range, source with 1 Mohm to VDDA) | 3.2 | 16 | 80 | uA |
| RCLK | | 250 | | MHz |
| START and STOP edges, 10 to 90 % | | 50 | | ps |

RST_N must stay high from START until CODE has loaded, 16 ns plus the readout (four RCLK
periods and about 2 ns) at most.

The corners of the sign-off are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives wcs) and
ff_hot (ff, 1.32 V, 85 C, passives bcs), with VDDD equal to VDDA. The crossing corners (ss and ff
at the other supply and temperature ends, sf, fs, and VDDA and VDDD at opposite extremes) were run
once outside CI (doc/crossings.md). The ITRIM pin sits at 0.594 V at 80 uA at ss, 1.08 V, -20 C,
which leaves a trim DAC on VDDA 0.49 V.

The ITRIM setting range, the ITRIM for 62.5 ps under Electrical characteristics and the
LSB-against-ITRIM plot give the setting of a trim source with 1 Mohm output resistance from VDDA
to the pin, as the trim benches model it (lsb_trim, ring_start, tdc, the model's ring runs and
`make lsb-sweep`). The pin also takes (VDDA - V(ITRIM))/1 Mohm: with the pin at 0.23 to 0.59 V
over the range and the corners (`make bias-op`, schematic, doc/bias_operating_points.md as
committed with 6d1b935), that is 0.5 to 1.1 uA, a fifth to a quarter of the setting at ff_hot.
A trim DAC without that resistor supplies the sum.

ITRIM is a static trim. It sets the LSB at the supply and temperature at which it was trimmed
and tracks neither; the LSB-against-ITRIM plot below shows how far the corners lie apart. The
benches trim at their own operating point, so the trim is repeated, or ITRIM made to follow,
when VDDA or the temperature moves.

## Electrical characteristics

Min and max are over the corners tt, ss_cold and ff_hot, and typ is tt. Each figure comes from the
CI run of commit e7813b7 unless the row names another run; the view column says whether it is the
whole TDC on transistors with the ring extracted from its layout (extracted), a block on its
schematic (schematic), the model on those netlists (model) or the routed logic (flow).

| Parameter | Min | Typ | Max | Unit | Bench, view |
|---|---|---|---|---|---|
| Resolution | | 8 | | bits | |
| Mean code width over codes 4 to 250 after trim | 62.50 (ss_cold) | 62.51 | 62.55 (ff_hot) | ps | lsb_trim, extracted |
| ITRIM setting for a 62.5 ps mean code width, 1 Mohm to VDDA beside it | 4.54 (ff_hot) | 14.2 | 55.9 (ss_cold) | uA | lsb_trim, extracted |
| Range from START before OVER | 15.77 (ss_cold) | 15.82 | 15.87 (ff_hot) | ns | tdc, extracted |
| Start offset (STOP path less START path), bisected to 1/16 LSB | -232.4 (ss_cold) | -181.6 | -130.9 (ff_hot) | ps | tdc, extracted |
| Code of a STOP 31 ps after START | 2 (ff_hot) | 3 | 4 (ss_cold) | LSB | tdc, extracted |
| STOP refused before START, at least | 10 (ff_hot) | 20 | 20 (ss_cold) | ps | edge_gate deck, schematic (doc/notes/stop_before_start.md) |
| STOP ignored after a STOP edge | 0.40 (ff_hot) | 0.48 | 0.73 (ss_cold) | ns | edge gate alone in ngspice, schematic (same note) |
| Code error of nine intervals, start offset subtracted | 0.40 (ss_cold) | 0.80 | 0.80 (ff_hot) | LSB | tdc, extracted |
| Lag against the trimmed bin at 16 ns | 0.10 (ss_cold) | 0.19 | 0.38 (ff_hot) | LSB | ring_start, extracted |
| DNL, worst of 10 mismatch seeds | 0.22 (tt) | 0.22 | 0.32 (ff_hot) | LSB | model |
| INL, worst of 10 mismatch seeds | 0.36 (ss_cold) | 0.49 | 0.55 (ff_hot) | LSB | model |
| DNL without mismatch | 0.10 (ss_cold) | 0.16 | 0.24 (ff_hot) | LSB | model |
| Comparator residue sigma, chopped, 30 seeds | 0.75 (ff_hot) | 1.11 | 2.14 (ss_cold) | ps | comp_residue, schematic |
| Accumulated jitter at full range, estimate | 0.09 (ss_cold) | 0.25 | 0.34 (ff_hot) | LSB rms | model, from .noise |
| First ring edge after en | 135.8 (ff_hot) | 144.3 | 170.1 (ss_cold) | ps | ring_start, extracted |
| Third-cycle period error | 0.14 (ss_cold) | 0.55 | 0.24 (ff_hot) | % | ring_start, extracted |
| Analog power, full-range conversion | 2.13 (ss_cold) | 2.22 | 2.57 (ff_hot) | mW | tdc, extracted |
| Logic power, full-range conversion | | 0.60 | | mW | tdc, own switching on a synthesised netlist, typical Liberty |
| Rest current of ring and buffers, en low | 0.0004 (ss_cold) | 0.007 | 0.43 (ff_hot) | uA | ring_start, extracted |
| Conversion latency, STOP to CODE | | | 4 RCLK periods + 2 ns | | tdc, extracted |
| Ring and buffers area | | 1512.1 | | um2 | drawn layout |

Every row of the specification is met. The power at tt is 2.822 mW against 3 mW: 2.225 mW
analog and 0.597 mW logic (doc/notes/power.md).

| Block at tt | mW | Logic at tt | mW |
|---|---|---|---|
| Ring with phase buffers | 1.803 | Counter (pclk, 1 GHz) | 0.478 |
| Bias with ITRIM | 0.279 | Capture (sample0 to sample2) | 0.075 |
| Prescaler | 0.059 | Readout (RCLK, gated) | 0.043 |
| Interface cells (VDDD) | 0.067 | Chop and shared | 0.000 |
| Edge gate | 0.017 | | |
| Comparators | 0.000 | | |

The breakdown is the tdc bench's after-range conversion at tt in the CI run of e7813b7, averaged
from START to 16 ns after it. The logic's figure comes from that conversion's own switching on a
synthesised netlist at zero delay, so glitches and the routed wire and clock tree are not in it.
The jitter estimate
misses its 0.15 LSB stretch goal at tt and ff_hot; it is set by the bias lines' noise, which all
stages share (doc/notes/jitter_bias_noise.md). The first two ring periods after the start run
long (up to 4.1 % at ff_hot), which the start offset takes up only in part; from the third period
on the bin holds within 0.2 % of its trimmed value to 16 ns (doc/notes/bin_hold.md). At tt and
ff_hot the code transitions therefore come up to about 0.3 LSB later than the start offset
predicts, and the code error of the nine test intervals is 0.80 LSB there.

A STOP edge that comes less than the dead time after an earlier STOP edge is lost, and this holds
for an earlier edge before START too. A background photon up to 0.73 ns before the laser shot can
therefore hide a return in the first 0.73 ns of the range.

### Ranging peak error

The ranging peak error is the error of the centroid of a histogram of 20,000 returns with a
150 ps rms spread over 20,000 ambient counts, with the model's DNL, INL and jitter and chop
alternating. It has no row. A target counts as inside the range when the centroid's 17-code
window lies within codes 1 to 255 (about 0.08 to 2.31 m). The error below is the peak's time
less the target's, in ps, from the model bench of the same CI run; the 2.35 m target is shown
apart, because its window is cut by the range end.

| Target | tt, no mismatch | ss_cold, no mismatch | ff_hot, no mismatch |
|---|---|---|---|
| 0.3 m | -14.9 | -5.1 | -25.4 |
| 0.6 m | -14.0 | -5.8 | -22.6 |
| 0.9 m | -9.4 | -2.3 | -16.1 |
| 1.2 m | -8.8 | -3.2 | -13.8 |
| 1.5 m | -6.9 | -2.5 | -10.0 |
| 1.8 m | -2.4 | -0.9 | -4.2 |
| 2.1 m | -0.4 | -0.3 | -0.8 |
| worst inside the range, worst of 10 seeds | 25.5 | 11.5 | 27.1 |
| 2.35 m (range end), worst of 10 seeds | 106.6 | 119.6 | 119.1 |

## Conversion timing

A conversion runs as follows.

1. POR_N is low once after power-up, which clears the logic and sets the chop state to 0.
2. RST_N rises and arms the edge gate. Each rise toggles the chop state, so successive
   conversions alternate their comparators' input polarity, and a ranging histogram built over
   many conversions averages each comparator's offset over both states.
3. START rises. The ring starts from its rest state, and its first edge follows en by less than
   200 ps; the first few periods settle within 2 % of the trimmed period.
4. The first STOP edge after START fires the comparators and the three samples of the coarse
   count. The ring stops when the last sample is taken, or at the end of the range (OVER).
5. done, raised by the last sample, passes a two-register synchroniser and one more register on
   RCLK, and the fourth RCLK rising edge after it loads CODE, VALID and OVER, at most four RCLK
   periods and about 2 ns after the STOP. They hold until RST_N falls.

The code counts LSBs from START, less a fixed alignment that puts a STOP just after START
between codes 0 and 4. The start offset at each corner is in the table above; ranging software subtracts it, as
the tdc bench does.

## Layout

The ring and its phase buffers are the drawn core: 46.2 by 32.7 um, 1512.1 um2, drawn by
`layout/ring.py` (`make layout`), clean in the kit's KLayout DRC deck and matched by netgen
through signoff (112 devices, 14 ports). The other blocks are schematic.

![tdc_ring layout](ring_layout.png)

## Curves

Code against interval at the three corners, with the offset conversions of the bisection near
zero (tdc bench, extracted ring, CI run of commit e7813b7; `doc/plot_transfer.py`):

![code against interval](tdc_transfer.png)

DNL and INL of the worst seed, and the histogram of a target at 1.5 m for that seed (model bench,
CI run of commit e7813b7, ff_hot seed 2; `doc/plot_dnl.py --worst`). The first bin is the
widest, and the INL falls by about 0.6 LSB over the range, most of it in the first codes, where
the ring's first periods run long:

![DNL and INL of the worst seed](dnl_inl.png)

LSB against ITRIM at the three corners (`make lsb-sweep` on the extracted ring, run outside CI on
the design of commit 5545daf; `doc/plot_lsb_itrim.py`). ITRIM is the setting of a source with
1 Mohm to VDDA beside it, so the pin takes (VDDA - V(ITRIM))/1 Mohm more. Each curve holds only
at its corner's process, supply and temperature:

![LSB against ITRIM](lsb_itrim.png)

Chopped residue and unchopped offset against the comparator's latch-to-input width ratio
(`make residue-sweep`, schematic; doc/residue_sweep.md):

![residue sweep](residue_sweep.png)
