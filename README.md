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

RESULTS_TABLE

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

and the tests:

    make setup test

`make test` is the project's test command; `.ci/run` calls it and then runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. `signoff run
signoff/homingtimer.toml` runs every bench at the corners tt, ss_cold and ff_hot (with mismatch
where a row asks for it) and holds each figure to the specification. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in `signoff/pending`,
which CI prints and which lists each unmet row with its figure, and every part not built yet.

VIEWS_TABLE

## Benches

BENCH_TABLE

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
