# homingtimer

homingtimer is an 8-bit time-to-digital converter for the SPAD readout of a direct time-of-flight
ranging chip, on IHP SG13G2 at 1.2 V. A rising edge on START enables a four-stage current-starved
pseudo-differential ring that gives eight phases 62.5 ps apart (a 500 ps period). The first rising
STOP edge after START fires eight chopped StrongARM phase comparators, which latch the ring state
as the 3-bit fine code, and samples a 5-bit coarse count (a TSPC prescaler bit and a 4-bit
half-gray counter) twice. The logic, in SystemVerilog, picks the clean samples, undoes the chop and
puts out a binary code on the readout clock. The range is 256 codes, 16 ns or about 2.4 m.

```
 ITRIM -->[ tdc_bias ]--vbn,vbp-->[ tdc_ring: 4 stages, 8 phase buffers ]--ph[7:0]-->[ 8 x tdc_comparator ]--q[7:0]--+
                   |                ^ en, en_b        | ph0                          ^ strobe     ^ chop              |
 START -->[ tdc_edge_gate ]---------+                 v                              |            |                   v
 STOP  -->[  (vbn, vbp)   ]--strobe-------------------------------------------------+    +--------+--[ homingtimer_logic (d_cosim) ]
          [               ]--sample[2:0]------------------------------------------------------------>[ counter, capture, correction  ]--> CODE[7:0], VALID, OVER
          [               ]<--range_end, done--------------------------------------------------------[                                ]<-- RCLK, RST_N, POR_N
                                    [ tdc_prescaler ]--p (1 GHz)------------------------------------>[                                ]
```

Stages 1 to 3 of the ring are two-device stacks, a starve device shared by the stage's two outputs
and the main inverter. Only stage 0 is gated: with en low it holds its outputs at the rest state
against its inputs, so the ring draws no current and the first edge comes one stage delay after
en. The edge gate takes its second-sample delays partly from the ring's bias, so they follow the
trimmed bin. A mutex of two kit gates on the START and STOP pins decides which came first, so a
STOP shortly before START is refused however long the strobe's own delay path is.

## Results

The figures below come from the CI run of commit e7813b7 (`.ci/run` on a fresh clone, which runs `signoff run` on both configurations). The ring is
simulated from its extracted layout (C only) and the other blocks from their schematics, with the
logic in d_cosim; the model takes its parameters from those same netlists. Every gating row is
met, and the verdict of both configurations is SIGNOFF PASS. The two stretch rows miss and gate
nothing; they and the budgets that the design still misses stand in `signoff/pending`.

| Row | Limit | Value | Worst corner | View | Status |
|---|---|---|---|---|---|
| tdc_codes_typ | at most 1 LSB | 0.80 LSB | tt | extracted ring | met |
| tdc_codes | at most 1 LSB | 0.80 LSB | tt (ss_cold 0.40, ff_hot 0.80) | extracted ring | met |
| tdc_monotonic | 0 | 0 | every corner | extracted ring | met |
| power | at most 3 mW | 2.822 mW: 2.225 mW analog, 0.597 mW logic from the conversion's own switching | tt | extracted ring, synthesised logic | met |
| lsb_trim | 61.25 to 63.75 ps | 62.50 to 62.55 ps, mean code width over codes 4 to 250 | ff_hot 62.55 | extracted ring | met |
| ring_first_edge | at most 200 ps | 170.1 ps | ss_cold (tt 144.3, ff_hot 135.8) | extracted ring | met |
| ring_settling | at most 2 % | 0.55 % | tt (ss_cold 0.14, ff_hot 0.24) | extracted ring | met |
| comp_residue | sigma at most 5 ps | 2.14 ps | ss_cold (tt 1.11, ff_hot 0.75), 30 seeds | schematic | met |
| dnl | at most 0.4 LSB | 0.32 LSB | ff_hot (tt 0.22, ss_cold 0.24), worst of 10 seeds | model | met |
| inl | at most 1 LSB | 0.55 LSB | ff_hot (tt 0.49, ss_cold 0.36), worst of 10 seeds | model | met |
| model_lsb | at most 3 % | 0.08 % | tt (ss_cold 0.01, ff_hot 0.06) | model against extracted ring | met |
| dnl_nominal | at most 0.4 LSB | 0.10 LSB | ss_cold, no mismatch | model | met |
| jitter (stretch) | at most 0.15 LSB | 0.34 LSB | ff_hot (tt 0.25, ss_cold 0.09) | model, estimate from .noise | missed, gates nothing |
| dnl_stretch (stretch) | at most 0.25 LSB | 0.32 LSB, 5 of 30 seeds outside | ff_hot | model | missed, gates nothing |
| logic_bench | 0 failures | 0 | | RTL | met |
| logic_reset | 0 unknowns | 0 | | RTL | met |
| flow_route | 0 | 0 | | routed logic | met |
| flow_setup | at least 0 ns | +0.0103 ns | slow, 5 % derate | routed logic | met |
| flow_hold | at least 0 ns | +0.1198 ns | slow and fast, 5 % derate | routed logic | met |
| tdc_ring drc, lvs, ring_lsb | zero errors, match, 61.25 to 63.75 ps | clean, match; signoff/tdc_ring.toml ended SIGNOFF PASS | | drawn layout | met |

The tdc bench finds the start offset by bisecting the code transition just after START to 1/16
LSB, then converts nine intervals at fixed times, 0.1 to 0.9 of their bins. At ss_cold each of
the nine came out as the ideal code for the measured offset, so the worst error is the 0.4 LSB by
which the intervals at 0.1 and 0.9 of their bins sit from the bin centre. At tt four intervals
(at 0.1, 0.25, 0.25 and 0.3 of their bins) and at ff_hot two (0.25 and 0.3) read one code low,
so the worst error there is 0.80 LSB: the code transitions come later than the offset measured
near START predicts, because the first ring periods run long. Before the phase buffers were made
smaller every interval read its ideal code at every corner (CI run of 11c4a5b). Both half-LSB pairs
fell either side of their zone edges (p's, and N's just after the half-gray junction) at every
corner. The placement offsets are the offsets that this bench measured on the same design, so the
positions came out at their nominal fractions.

A STOP 100 ps before START no longer converts: before the edge gate's mutex, that interval coded
0, 2 and 0 at tt, ss_cold and ff_hot with VALID high (tdc bench on commit df9cc9c). The edge-gate
deck puts the boundary 10 to 20 ps before START at tt and ss_cold and 0 to 10 ps before it at
ff_hot (doc/notes/stop_before_start.md).

The trim now sets the mean code width over codes 4 to 250. From the third ring period on every
period is within 0.2 % of it, but the first two run long (2.06 % at tt, 0.60 % at ss_cold,
4.09 % at ff_hot in ring_start), so the lag against the trimmed bin is 0.20, 0.07 and 0.39 LSB at
2 ns and 0.19, 0.10 and 0.38 LSB at 16 ns, against a 0.1 LSB budget. Most of that is the ring's
own start rather than the bias, and the start offset takes it up (doc/notes/bin_hold.md). The
power row is met at 2.822 mW. The logic's share comes from the conversion's own switching, the
readout registers are clocked only after done, and the phase buffers' second inverter is half
its former width, which cost the accuracy margin above (doc/notes/power.md).
The jitter estimate is set by the bias lines' noise, which every stage shares
(doc/notes/jitter_bias_noise.md).

The tdc bench at the four split supplies was rerun outside CI on commit b60d3db and met every
row, 0.86 LSB at worst (doc/crossings.md). The block benches at the other crossing corners were
last run on commit 7b12cfa and were not rerun on this design, nor was either on the smaller phase
buffers; they stand in `signoff/pending`. The design review (doc/design_review.rst) lists the
budgets that the design misses: the bin's hold over a conversion (R23), the unstarved stage at
54.0 ps at ss 1.08 V against 52 ps, stage 0's bins up to 4.8 ps off the others on the drawn ring
against 1.25 ps, the starve devices out of saturation at the top of the ITRIM range, two
double-sampling margins that fall 8.0 and 11.7 ps short of the full 65 ps aperture at ff_hot, and
the power budget of 2.2 mW analog and 0.5 mW logic (2.225 and 0.597 mW).

## Key parameters

From the same CI run (extracted ring, other blocks schematic, model on those netlists) except
where a row names another run; min and max are over tt, ss_cold and ff_hot. doc/datasheet.md
has the full table and the curves.

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| Mean code width over codes 4 to 250 after trim (lsb_trim) | 62.50 (ss_cold) | 62.51 | 62.55 (ff_hot) | ps |
| ITRIM setting for a 62.5 ps mean code width, 1 Mohm to VDDA beside it (lsb_trim) | 4.54 (ff_hot) | 14.2 | 55.9 (ss_cold) | uA |
| ITRIM setting range (0.2 to 5 times typical) | 3.2 | 16 | 80 | uA |
| Start offset, by bisection to 1/16 LSB (tdc) | -232.4 (ss_cold) | -181.6 | -130.9 (ff_hot) | ps |
| Code of a STOP 31 ps after START (tdc) | 2 (ff_hot) | 3 | 4 (ss_cold) | LSB |
| Range from START before OVER (tdc) | 15.77 (ss_cold) | 15.82 | 15.87 (ff_hot) | ns |
| STOP refused before START, at least (edge_gate deck, schematic) | 10 (ff_hot) | 20 | 20 (ss_cold) | ps |
| DNL, worst of 10 seeds (model) | 0.22 (tt) | 0.22 | 0.32 (ff_hot) | LSB |
| INL, worst of 10 seeds (model) | 0.36 (ss_cold) | 0.49 | 0.55 (ff_hot) | LSB |
| Ranging peak error inside the range, worst of 10 seeds (model) | 11.5 (ss_cold) | 25.5 | 27.1 (ff_hot) | ps |
| Accumulated jitter at full range, estimate (model) | 0.09 (ss_cold) | 0.25 | 0.34 (ff_hot) | LSB rms |
| First ring edge after en (ring_start) | 135.8 (ff_hot) | 144.3 | 170.1 (ss_cold) | ps |
| Ring and buffer rest current, en low (ring_start) | 0.0004 (ss_cold) | 0.007 | 0.43 (ff_hot) | uA |
| Analog power, full-range conversion (tdc) | 2.13 (ss_cold) | 2.22 | 2.57 (ff_hot) | mW |
| Logic power, full-range conversion (tdc, own switching, typical Liberty) | | 0.60 | | mW |
| Comparator residue sigma, 30 seeds (comp_residue) | 0.75 (ff_hot) | 1.11 | 2.14 (ss_cold) | ps |
| Ring and buffers area (drawn layout) | | 1512.1 | | um2 |

ITRIM figures are settings of a trim source with 1 Mohm to VDDA beside it; the ITRIM pin row
below gives what the resistor adds.

CODE, VALID and OVER are loaded on the fourth RCLK rising edge after done, so at most four RCLK
periods after the stop plus about 2 ns.

### Power at tt

The tdc bench's after-range conversion at tt in the CI run of e7813b7, averaged from START to
16 ns after it: the analog blocks on transistors (ring extracted), the logic from its own
switching in that conversion on a synthesised netlist (zero delay, no wire or clock-tree
capacitance; doc/notes/power.md).

| Block | mW | Logic by clock | mW |
|---|---|---|---|
| Ring with phase buffers | 1.803 | Counter (pclk, 1 GHz) | 0.478 |
| Bias with ITRIM | 0.279 | Capture (sample0 to sample2) | 0.075 |
| Prescaler | 0.059 | Readout (RCLK, gated) | 0.043 |
| Interface cells (VDDD) | 0.067 | Chop and shared | 0.000 |
| Edge gate | 0.017 | | |
| Comparators | 0.000 | | |
| Analog | 2.225 | Logic | 0.597 |

The total is 2.822 mW against 3 mW. OpenSTA adds 0.240 mW of the logic figure from the flops'
unconditional internal_power groups on top of their conditional ones. The flow bench prints its
vectorless estimate beside it (2.58 mW), which spreads set toggle counts through the logic as if
each cell toggled on its own.

## Signal interface

| Port | Direction | Supply | Description |
|---|---|---|---|
| VDDA | supply | 1.2 V (1.08 to 1.32) | bias, ring, phase buffers, comparators, edge gate, prescaler |
| VDDD | supply | 1.2 V (1.08 to 1.32) | logic, the standard cells between logic and analog nets, the counter-clock replica in the edge gate |
| VSS | ground | | common ground |
| ITRIM | input | VDDA | control current sunk into the bias diode, set 3.2 to 80 uA (0.2 to 5 times the 16 uA typical) on a source with 1 Mohm to VDDA, as the trim benches model it; the pin also takes (VDDA - V(ITRIM))/1 Mohm, 0.5 to 1.1 uA with the pin at 0.23 to 0.59 V over the range and corners (`make bias-op`, schematic, doc/bias_operating_points.md as committed with 6d1b935), a fifth to a quarter of the ff_hot setting. The pin sits at 0.594 V at 80 uA at ss, 1.08 V, -20 C. ITRIM sets the LSB at the supply and temperature at which it was trimmed and tracks neither (doc/lsb_itrim.png shows how far the corners lie apart), so the trim is repeated, or ITRIM made to follow, when VDDA or the temperature moves |
| START | input | VDDA | rising edge enables the ring once RST_N has risen |
| STOP | input | VDDA | the first rising edge after START is converted; an edge 20 ps or more before START (10 ps at ff_hot), a level held across START and later edges are ignored, and for 0.40 to 0.73 ns after any STOP edge the next one is too |
| POR_N | input | VDDD | power-on reset, low once after power-up; clears the logic and the chop state |
| RST_N | input | VDDD | low between conversions; each rising edge arms a conversion and toggles the chop state |
| RCLK | input | VDDD | 250 MHz readout clock |
| CODE[7:0] | output | VDDD | binary timestamp, 62.5 ps LSB, valid four RCLK cycles after the stop at most |
| VALID | output | VDDD | CODE holds a conversion |
| OVER | output | VDDD | the stop came after the range, or never (CODE reads 255) |

The top netlist `analog/homingtimer.spice` expects the deck to define `.param dclk` (the counter
flop's clock-to-output delay at the corner) and the model `homingtimer_cosim_model`, a d_cosim of
`build/logic/homingtimer_cosim.so` with `delay=10p`; `benches/tdc.py` shows both.

## Views

| Block | Schematic | Layout | Extraction | DRC | LVS |
|---|---|---|---|---|---|
| tdc_ring | analog/tdc_ring.spice | layout/ring.py (`make layout`), 46.2 x 32.7 um, 1512.1 um2 | C only, 207 fF of wiring, simulated in both configurations | clean (kit KLayout deck) | match, 112 devices |
| tdc_bias | analog/tdc_bias.spice | not drawn | none | none | none |
| tdc_comparator | analog/tdc_comparator.spice | not drawn | none | none | none |
| tdc_edge_gate | analog/tdc_edge_gate.spice | not drawn | none | none | none |
| tdc_prescaler | analog/tdc_prescaler.spice | not drawn | none | none | none |
| homingtimer_logic | logic/homingtimer_logic.sv, logic/homingtimer_clock_gate.sv | stock OpenROAD flow (`make flow`, the `flow` bench), routed with 0 violations | the flow's own parasitics, read by OpenSTA | the flow's detailed-route check | not run (the flow's `make lvs` fails as installed) |

![tdc_ring layout](doc/ring_layout.png)

The layout figures come from `python3 layout/ring.py` and the extraction of `signoff run
signoff/tdc_ring.toml` (doc/notes/ring_layout.md).

## Getting started

On a fresh machine of this project's kind (ngspice, Verilator, Icarus, Yosys, KLayout, Magic,
netgen, `signoff` and the IHP SG13G2 kit under `PDK_ROOT`), the main job converts the test
intervals on transistors at typical, with the ring extracted from its layout, and prints them as a
table of interval against code:

    make setup typical

The tests:

    make setup test

`make test` is the project's test command; `.ci/run` calls it and then runs the whole sign-off of
both configurations.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Its last line decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in
`signoff/pending`, which CI prints and which lists each unmet row with its figure, and every part
not built yet. There are two configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/homingtimer.toml | models | the whole TDC on transistors, the ring extracted from its layout and the other blocks from their schematics, the logic in d_cosim; the model; the RTL benches and the logic's flow |
| signoff/tdc_ring.toml | analog | the drawn ring: DRC, LVS, extraction and ring_lsb on the extracted ring with the schematic bias, comparators and prescaler as loads |

The planted faults are patches in tests/faults/ that signoff applies to a copy, each caught in the
CI run of commit e7813b7: the N zone ending two positions early in the logic (logic_bench, 60
failures), the ring's kick compensation gates swapped (ring_settling, 11.4 % at ff_hot and 3.7 %
at tt), stage 0's gating NMOS at 2u for 20u (dnl_nominal, 0.68 LSB at ss_cold) and, in
signoff/tdc_ring.toml, two phase wires swapped in the layout (LVS).

## Benches

Each bench prints `name = number` lines. The tdc, lsb_trim, ring_start, model, logic and flow benches are
Python commands that simulate through the netlists signoff hands them; comp_residue is a plain
deck. Outside CI, `make blocks` runs the edge gate and prescaler decks, `make zones` the
double-sampling margins in one whole-TDC conversion a corner, `make bias-op` the bias operating
points, `make crossings` the crossing corners (doc/crossings.md), `make residue-sweep` the
residue against the comparator's latch ratio (doc/residue_sweep.md), `make lsb-sweep` the LSB
against ITRIM (design/lsb_itrim.csv, doc/lsb_itrim.png) and `make flow` the logic's flow, which
writes the capture skews that the RTL and tdc benches read (logic/README.md).

| Bench | What it does | Rows |
|---|---|---|
| tdc | trims ITRIM to 0.1 % on the mean code width over the range (bin edges 4 to 250) with the ring among every load of the TDC, measures the counter flop's clock-to-output delay, finds the start offset from the code transition just after START by bisection to 1/16 LSB (two rounds of quarters, eight short conversions, one chop state), and converts nine intervals at fixed times, at 0.1 to 0.9 of their bins: every fine code, the last in the top eight codes, and two pairs half an LSB apart across p's zone edge and across N's zone edge just after the half-gray junction. Each is its own transient in alternating chop states, with a STOP before START and a second STOP; one holds STOP across START, one has its early STOP 100 ps before START, and one stop comes after the range. RCLK's first rise comes 3 ns after each STOP, and a conversion whose done comes later fails. The after-range conversion gives the power: each analog block's supply current through its own 0 V source, and the logic's inputs recorded by ngspice and played on a Yosys netlist in Icarus, read by OpenSTA with the typical Liberty (homingtimer/logic_power.py). Four workers | tdc_codes_typ, tdc_codes, tdc_monotonic, power |
| lsb_trim | searches ITRIM within its range for a 62.5 ps mean code width over the range (bin edges 4 to 250, to 0.1 %) on the ring with its comparators, prescaler, edge gate and phase routes, at 2 ps steps | lsb_trim, ring_lsb |
| ring_start | trims as lsb_trim does but at 5 ps steps, starts the ring through the edge gate at its trimmed current and measures the first edge by parts, the third-cycle period error, the stage swing, the lag at 2 and 16 ns against the trimmed bin, the worst period's bin against it and, with en held low, the rest current | ring_first_edge, ring_settling |
| comp_residue | one comparator behind two phase buffers; a bracketed secant on the StrongARM's differential output finds the decision skew in both chop states | comp_residue |
| model | trims the extracted ring to within 2 % at 5 ps steps and takes its eight bins from 2 to 4.2 ns, finds the eight comparators' time offsets in both chop states by the comp_residue method, estimates the stage and bias noise from `.noise` of stage 1 in mid-transition, then builds the code density of 1 million hits with alternating chop; the nominal run carries the ring on over 16.8 ns for the transistor LSB | dnl, inl, model_lsb, dnl_nominal, jitter and dnl_stretch (stretch) |
| logic | the self-checking RTL sweep, with the routed capture skews of the flow, and the reset test in Icarus | logic_bench, logic_reset |
| flow | the stock OpenROAD flow on homingtimer_logic at the slow and fast Liberty corners with a 5 % derate; routing violations, slack, capture skews, d_c and a vectorless logic power at typical for comparison; fails when the routed capture skews differ from logic/flow/capture_tree.csv by more than 1 ps | flow_route, flow_setup, flow_hold |

The whole sign-off is meant to take 30 minutes on 8 cores. The CI run of e7813b7 took 1,295 s
for both configurations, 21.6 minutes: the spec group of signoff/homingtimer.toml 1,085 s and its
faults 210 s, with signoff/tdc_ring.toml beside it on the same cores (243 s). Much the same work took
43.0 minutes in the CI run of b4d174f on an earlier machine, whose cores were about half as fast,
and 31.5 minutes (1,889 s) in the CI run of 4faa6fb, the same benches on designs unchanged since
e7813b7, with every bench taking about 1.5 times its CPU time (30.0 minutes in that of 557b818); so the 30 minutes are met or
missed with the machine's speed, and the row stays in signoff/pending. The three attempts to
shorten it are in doc/notes/signoff_time.md. Every ring run of ring_start and the model is at 5 ps steps,
lsb_trim's at 2 ps. The tdc bench is still most of the time, and about 60 % of it is the reset
before START and the readout at 250 MHz, both idle. CPU time by bench in the run of e7813b7
(`python3 benches/cpu_times.py build/signoff/homingtimer/spec`; deck times are taken from their
files, so they count waiting for a core):

| Bench | Runs | CPU time (min) |
|---|---|---|
| tdc | 3 | 75.2 |
| comp_residue | 90 | 33.2 |
| model | 33 | 24.6 |
| lsb_trim | 3 | 5.9 |
| ring_start | 3 | 3.2 |
| flow | 1 | 2.7 |
| logic | 1 | 0.3 |

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the top netlist |
| layout/ | the gdstk script that draws tdc_ring |
| logic/ | the SystemVerilog logic, its d_cosim wrapper and RTL testbenches |
| design/ | the sweeps, sizing, zone, bias and crossing scripts and their tables |
| benches/ | ngspice decks, command benches and the outside-CI configurations |
| homingtimer/ | Python measurement code shared by the benches |
| tests/ | pytest tests of that code, with their inputs in tests/cases/ and the planted faults |
| doc/ | the design review, notes on design failures, the layout and crossing notes and the plots |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
