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
                                    ^ en, en_b        | ph0                          ^ strobe     ^ chop              |
 START -->[ tdc_edge_gate ]---------+                 v                              |            |                   v
 STOP  -->[               ]--strobe-------------------------------------------------+    +--------+--[ homingtimer_logic (d_cosim) ]
          [               ]--sample[2:0]------------------------------------------------------------>[ counter, capture, correction  ]--> CODE[7:0], VALID, OVER
          [               ]<--range_end, done--------------------------------------------------------[                                ]<-- RCLK, RST_N, POR_N
                                    [ tdc_prescaler ]--p (1 GHz)------------------------------------>[                                ]
```

## Results

The figures below come from the CI run (`.ci/run` on a fresh clone of commit 278ac6e, which ends
in `signoff run signoff/homingtimer.toml`), with every block simulated from its schematic (no
layout is drawn yet) and the logic in d_cosim. Its verdict was SIGNOFF OPEN: every failing item
stands in `signoff/pending`.

| Row | Limit | Value | Worst corner | View | Status |
|---|---|---|---|---|---|
| tdc_codes_typ | at most 1 LSB | 0 LSB | tt | schematic | met |
| tdc_codes | at most 1 LSB | 256 LSB (a stop after the range codes instead of OVER) | ss_cold (tt 0, ff_hot 1) | schematic | open at ss_cold |
| tdc_monotonic | 0 | 0 | every corner | schematic | met |
| power | at most 3 mW | 2.20 mW (0.47 mW of it a logic estimate) | tt | schematic and Liberty estimate | met |
| lsb_trim | 61.25 to 63.75 ps | 95.67 ps | ss_cold (tt 62.60, ff_hot 62.43) | schematic, extracted ring required | open at ss_cold |
| ring_first_edge | at most 200 ps | 277.4 ps | ss_cold (tt 185.0, ff_hot 138.0) | schematic, extracted ring required | open at ss_cold |
| ring_settling | at most 2 % | 0.59 % | ff_hot | schematic, extracted ring required | met |
| comp_residue | sigma at most 5 ps | 2.13 ps | ss_cold (tt 1.11, ff_hot 0.75), 30 seeds | schematic | met |
| dnl, inl, model_lsb | 0.4 LSB, 1 LSB, 3 % | not built | | model | open |
| jitter, dnl_stretch (stretch) | 0.15 LSB, 0.25 LSB | not built | | model | printed only |
| logic_bench | 0 failures | 0 of 10,380 conversions | | RTL | met |
| logic_reset | 0 unknowns | 0 | | RTL | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built | | flow | open |

![CODE against interval at the three corners](doc/tdc_transfer.png)

The plot is drawn by `make plots` (doc/plot_transfer.py) from the tdc bench's logs of that run.
The ring reaches a 62.5 ps LSB with ITRIM at 25.6 uA at tt (1.7 times the 15 uA typical) and
10.1 uA at ff_hot (0.68 times). At ss_cold (ss, 1.08 V, -20 C) even the unstarved stage is 64 ps,
so the LSB cannot be trimmed there and every ss_cold conversion codes too low. The start offset is
-797 ps at tt and -703 ps at ff_hot, so a STOP at START codes 12 and 11, and intervals above about
15.2 ns read OVER (doc/design_review.rst, B6).

## Key parameters

Schematic, from the same CI run except the prescaler's d_p, which comes from `make blocks`; min
and max are over tt, ss_cold and ff_hot.

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| LSB after trim | 62.43 (ff_hot) | 62.60 | 95.67 (ss_cold, trim out of range) | ps |
| ITRIM for a 62.5 ps LSB | 10.1 (ff_hot) | 25.6 | above 30 (ss_cold) | uA |
| ITRIM range (0.5 to 2 times typical) | 7.5 | 15 | 30 | uA |
| Start offset (interval at the lower edge of code 0) | -828 (ss_cold) | -797 | -703 (ff_hot) | ps |
| First ring edge after en | 138 (ff_hot) | 185 | 277 (ss_cold) | ps |
| Power, full-range conversion, logic estimate included | 1.50 (ss_cold) | 2.20 | 2.43 (ff_hot) | mW |
| Comparator residue sigma, 30 seeds | 0.75 (ff_hot) | 1.11 | 2.13 (ss_cold) | ps |
| Prescaler d_p (`make blocks`) | 82 (ff_hot) | 118 | 208 (ss_cold) | ps |

CODE, VALID and OVER are loaded on the third RCLK rising edge after the last sample has passed a
two-register synchroniser, so at most four RCLK periods after the stop plus about 2 ns.

## Signal interface

| Port | Direction | Supply | Description |
|---|---|---|---|
| VDDA | supply | 1.2 V (1.08 to 1.32) | bias, ring, phase buffers, comparators, edge gate, prescaler |
| VDDD | supply | 1.2 V (1.08 to 1.32) | logic, the standard cells between logic and analog nets, the T2 replica in the edge gate |
| VSS | ground | | common ground |
| ITRIM | input | VDDA | control current sunk into the bias diode, 0.5 to 2 times its typical value (typical in `homingtimer/ring.py`) |
| START | input | VDDA | rising edge enables the ring once RST_N has risen |
| STOP | input | VDDA | the first rising edge after START is converted; edges before START, a level held across START and later edges are ignored |
| POR_N | input | VDDD | power-on reset, low once after power-up; clears the logic and the chop state |
| RST_N | input | VDDD | low between conversions; each rising edge arms a conversion and toggles the chop state |
| RCLK | input | VDDD | 250 MHz readout clock |
| CODE[7:0] | output | VDDD | binary timestamp, 62.5 ps LSB, valid four RCLK cycles after the stop at most |
| VALID | output | VDDD | CODE holds a conversion |
| OVER | output | VDDD | the stop came after the range, or never (CODE reads 255) |

The top netlist `analog/homingtimer.spice` expects the deck to define `.param dclk` (the counter
flop's clock-to-output delay at the corner) and the model `homingtimer_cosim_model`, a d_cosim of
`build/logic/homingtimer_cosim.so` with `delay=10p`; `benches/tdc.py` shows both.

## Getting started

On a fresh machine of this project's kind (ngspice, Verilator, Icarus, Yosys, `signoff` and the
IHP SG13G2 kit under `PDK_ROOT`), the main job, eight intervals converted on transistors at
typical and printed as a table of interval against code:

    make setup typical

It takes about five minutes on 8 cores. On commit f4e7dbd it printed (schematic, tt):

| transient | interval (ns) | code | VALID | OVER |
|---|---|---|---|---|
| offset_a | 0.0000 | 12 | 1 | 0 |
| offset_b | 0.0312 | 13 | 1 | 0 |
| interval_0 | 0.2344 | 16 | 1 | 0 |
| interval_1 | 2.0469 | 45 | 1 | 0 |
| interval_2 | 3.8594 | 74 | 1 | 0 |
| interval_3 | 5.6719 | 103 | 1 | 0 |
| interval_4 | 7.4844 | 132 | 1 | 0 |
| interval_5 | 9.2969 | 161 | 1 | 0 |
| interval_6 | 11.1094 | 190 | 1 | 0 |
| interval_7 | 12.9219 | 219 | 1 | 0 |
| after_range | 16.5000 | 255 | 0 | 1 |

The two offset transients fix the start offset, and the intervals are then placed at the centres
of codes 16 + 29 k. The tests:

    make setup test

`make test` is the project's test command; `.ci/run` calls it and then runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. `signoff run
signoff/homingtimer.toml` runs every bench at the corners tt, ss_cold and ff_hot (with mismatch
where a row asks for it) and holds each figure to the specification. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in `signoff/pending`,
which CI prints and which lists each unmet row with its figure, and every part not built yet.

| Block | Schematic | Layout | Extraction | DRC | LVS |
|---|---|---|---|---|---|
| tdc_bias | analog/tdc_bias.spice | not drawn | none | none | none |
| tdc_ring | analog/tdc_ring.spice | not drawn (planned) | none | none | none |
| tdc_comparator | analog/tdc_comparator.spice | not drawn | none | none | none |
| tdc_edge_gate | analog/tdc_edge_gate.spice | not drawn | none | none | none |
| tdc_prescaler | analog/tdc_prescaler.spice | not drawn | none | none | none |
| homingtimer_logic | logic/homingtimer_logic.sv | flow not run | none | none | none |

## Benches

Each bench prints `name = number` lines. The tdc, lsb_trim, ring_start and logic benches are
Python commands that simulate through the netlists signoff hands them; comp_residue is a plain
deck. `make blocks` runs two more decks outside CI: `benches/edge_gate.sp` (enable and strobe
delays, T1 and T2) and `benches/prescaler.sp` (d_p and division).

| Bench | What it does | Rows |
|---|---|---|
| tdc | trims ITRIM to 0.1 % on the ring alone, measures the counter flop's clock-to-output delay, measures the start offset from two conversions (STOP at START and 31 ps later), then converts codes 16 + 29 k (k = 0 to 7) in alternating chop states and one stop at 16.5 ns, each its own transient with a STOP before START and a second STOP after the first, on four workers | tdc_codes_typ, tdc_codes, tdc_monotonic, power |
| lsb_trim | searches ITRIM within 0.5 to 2 times typical for a 62.5 ps LSB on the ring loaded by its comparators and prescaler | lsb_trim |
| ring_start | enables the ring at its trimmed current and measures the first edge, the third-cycle period error and the stage swing | ring_first_edge, ring_settling |
| comp_residue | one comparator behind two phase buffers; a bracketed secant on the StrongARM's differential output finds the decision skew in both chop states | comp_residue |
| logic | the self-checking RTL sweep and the reset test in Icarus | logic_bench, logic_reset |

Time of each bench in the same CI run (`make plots` prints it). The command benches report their
CPU time, simulator runs included. For the comp_residue deck the figure is the summed elapsed time
of its single-threaded ngspice runs, which sharing eight cores with the other benches inflates.

| Bench | Runs | Time (min) |
|---|---|---|
| tdc | 3 corners | 94.4 CPU |
| comp_residue | 90 (30 seeds a corner) | 91.9 elapsed |
| lsb_trim | 3 corners | 5.4 CPU |
| ring_start | 3 corners | 5.2 CPU |
| logic | 1 | 0.2 CPU |

The whole `signoff run` took 22 minutes on 8 cores (spec 1,222 s, faults 97 s), and `.ci/run`
as a whole 23.5 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the top netlist |
| logic/ | the SystemVerilog logic, its d_cosim wrapper and RTL testbenches |
| design/ | the gm/ID and delay sweeps and the sizing script that the block comments cite |
| benches/ | ngspice decks and command benches |
| homingtimer/ | Python measurement code shared by the benches |
| tests/ | pytest tests of that code, with their inputs in tests/cases/ |
| doc/ | the design review and short notes on design failures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
