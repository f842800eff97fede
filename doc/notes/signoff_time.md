# Sign-off time

The whole `signoff run` of both configurations is meant to take 30 minutes on 8 cores. The CI run
of 149e891 took 50.8 minutes (spec 2,308 s, faults 739 s), with `make zones` beside it for its first
19 CPU-minutes.

## Where the time goes

Every figure in this note is from the extracted ring with the other blocks schematic.

Every transient here is held to its largest step. The lsb_trim deck at tt (extracted ring with
every load, 17.8 ns, run alone, ngspice 45):

| Largest step | Method | Time points | Settled period | Run time |
|---|---|---|---|---|
| 1 ps | gear | 17,800 | 499.95 ps | 359 s (4 runs side by side) |
| 2 ps | gear | 8,921 | 500.07 ps | 174 s |
| 5 ps | gear | 3,586 | 500.81 ps | 91 s |
| 10 ps | gear | 1,938 (385 rejected) | 502.78 ps | 67 s |
| 5 ps | trap | 3,581 | 500.17 ps | 75 s |
| 20 ps, trtol 1 | gear | 3,969 (1,915 rejected) | 500.65 ps | about 2 times the 5 ps run |

- Gear's error lengthens every period by the same fraction: the first three periods at 5 ps are
  off from the 1 ps run by 0.80, 0.88 and 0.88 ps, the settled ones by 0.86 ps. A trim at the same
  step takes it up.
- The load of the PSP devices is 190 s of the 211 s 2 ps run (`rusage`); KLU against Sparse 1.3,
  reltol 1e-3 and bypass change nothing. The deck has 318 devices in the extracted ring (each
  finger its own device), 284 in the edge gate's kit cells, 216 in the comparators.
- trap at 5 ps is as accurate as gear at 2.5 ps, but the kit's runs stop with "timestep too small"
  under trap (tool notes), so the project stays on gear.
- A whole-TDC conversion is held to about 4 ps by its own error control while the ring runs, so a
  10 ps largest step halves only the idle time points and adds as many rejected ones: interval 8
  at tt gave 29,671 iterations at 5 ps and 29,614 at 10 ps, and its ring moved 1.7 ps in 12.5 ns.
- In a conversion, the reset before START and the RCLK periods of the readout are idle at
  about 3.4 s a nanosecond; an offset conversion of 23 ns was 28 s up to START, 23 s of conversion
  and 54 s of readout.

## Attempt 1: steps, the conversion's timeline, the trim's first guess

- model and ring_start ring runs at 5 ps instead of 2 ps, each with its first ITRIM guess at that
  step. lsb_trim stays at 2 ps: its figure is the LSB itself. ring_start at tt, 5 ps against 2 ps:
  first edge 150.11 against 150.34 ps, period error 0.546 against 0.538 %, lag at 16 ns 0.155
  against 0.157 LSB, CPU 118 s against 255 s. model at tt, nominal and seeds 1 and 2, 5 ps against
  2 ps: DNL 0.155, 0.197, 0.215 against 0.163, 0.198, 0.214 LSB; INL 0.263, 0.318, 0.317 against
  0.265, 0.315, 0.319 LSB; jitter 0.252 against 0.253 LSB; a seed's CPU 65 to 72 s against 99 to
  172 s in CI.
- tdc: START 3 ns after the transient's start instead of 4, RCLK phased so that its first rise comes
  3 ns after each STOP instead of on a fixed 250 MHz grid, and the read 0.5 ns after the load edge
  instead of 1 ns. Each conversion measures STOP to done and fails if done comes within 0.1 ns of
  that first rise. The trim starts from the bench's own earlier result at 5 ps, so it takes one
  transient at each corner.
- tdc: the start offset's bisection runs in two rounds of quarters (eight conversions) instead of
  six halvings one after another. In CI the six halvings were the longest chain of the run, 25.5
  minutes of the tdc bench's 32 at each corner, because each waited for a core among about 20
  processes.

At tt alone (`signoff sim ... tdc --corner tt`, beside ring_start and two model seeds), before the
two rounds: offset −154.30 ps, code_error_lsb 0.400, power 4.9492 mW, all as in CI; STOP to done
at most 1.306 ns; CPU 2,649 s against 2,941 s in CI.

Result, CI run of 34bf722 (`.ci/run` on a fresh clone): both configurations in 2,617 s, 43.6
minutes (homingtimer spec 2,207 s, faults 408 s; tdc_ring spec 573 s beside it). Every figure as
before: offsets −154.30, −220.70 and −123.05 ps, code_error_lsb 0.400 to 0.401, one trim
transient a corner, STOP to done at most 1.968 ns (ss_cold). The tdc bench still took 28.5 to 31.5
minutes a corner and 163 CPU-minutes in all (2,873 to 3,567 s a corner, against 2,645 to 2,649 s
for the same bench run with fewer processes beside it: with about 20 ngspice processes on 8 cores
each runs about a quarter slower). CPU by bench: tdc 163, model 48, comp_residue about 28,
lsb_trim 13, ring_start 7, flow 4, and ring_lsb 13 in the other configuration, about 276
CPU-minutes, so 34.5 minutes at best on 8 cores before the faults. Not met.

## Where the tdc bench's time goes

An offset conversion is about 110 s at 18.5 ns; an interval at 0.9 of code 252 about 220 s at
30 ns. Of the 18 conversions a corner, about 60 % of the CPU is the reset before START and the
readout after done, both idle: each conversion is its own transient (one STOP a shot, as the
specification's bench asks), and the readout needs its RCLK rises at 250 MHz. 30 minutes needs
about 80 CPU-minutes less in all, most of it from the tdc bench.

## Attempt 2: a shorter reset, four workers, and a readout register tried

- START 2 ns into the transient instead of 3: POR_N at 0.2 ns, RST_N's last rise at 0.7 ns, the
  early STOP 1.0 ns before START, the held STOP from 0.4 ns before START.
- Four workers a corner instead of five, so that fewer processes share the cores.
- Tried and taken back: the logic loading CODE on the third RCLK rise after done instead of the
  fourth (the two-register synchroniser, then the load), one RCLK period less in each of the 54
  conversions. The RTL sweep passed (18,796 conversions, no failure), but the stock flow on the
  changed logic gave a setup slack of −9.7 ps at the slow corner (`signoff sim
  signoff/homingtimer.toml flow`), against +18.5 ps on the logic as it is, so the logic stays.
- Result: the CI run of 2c291d7 took 3,063 s, 51.1 minutes (homingtimer spec 2,543 s, faults
  519 s), but it is no clean measure: the experiment below ran two and then one ngspice process
  beside it for about 20 minutes. Its tdc bench used 174 CPU-minutes against 163. The clean CI
  run of b4d174f (the same circuits and benches, doc changes only) took 2,578 s, 43.0 minutes
  (homingtimer spec 2,160 s, faults 417 s; tdc_ring spec 513 s). Not met.
- comp_residue's secant stopping at a 0.2 ps bracket instead of 0.05 ps saved one transient of 18
  at tt seed 1 and moved the residue 0.02 ps; not taken.

## Attempt 3: reltol in the whole-TDC conversions

A conversion is held to about 4 ps by the error control while the ring runs, where the trim's
ring deck runs at its 5 ps largest step throughout. With reltol 1e-3 instead of 1e-4 in the
conversion deck alone, every step sits at 5 ps. At tt (extracted ring, ITRIM 14.05 uA, one
conversion each, run alone):

| Interval | reltol | Time points (rejected) | Iterations | Analysis time |
|---|---|---|---|---|
| code 101 at 0.55 | 1e-4 | 6,062 (705) | 17,325 | 86.9 s |
| code 101 at 0.55 | 1e-3 | 4,890 (4) | 12,843 | 66.9 s |
| code 174 at 0.3 | 1e-4 | 7,369 (958) | 22,061 | 101.8 s |
| code 174 at 0.3 | 1e-3 | 5,784 (2) | 15,751 | 75.4 s |

Both gave the same codes, and ph0's period over its 6th to 18th rise moved from 499.98 to
500.13 ps. The whole tdc bench at ss_cold with reltol 1e-3 (`signoff sim ... tdc --corner
ss_cold`) then stopped on "timestep too small" in two of its 18 conversions, the after-range one
at 23.5 ns and interval 8 at 32.6 ns, both on the VDDD source's branch during the readout.
With reltol 5e-4 the same two conversions stopped again, at 33.5 and 32.6 ns, and the after-range
conversion at tt stopped at 33.5 ns with 1e-3 in two more runs. At 1e-4 both ss_cold conversions
ran through (115 and 113 s). The tool notes give reltol 1e-4 as the cure for these stops, so the
decks stay at 1e-4. Not taken, and with it three attempts are recorded: the sign-off stays at
the 43.0 minutes of the CI run of b4d174f, short of 30.

## On the current CI machine

The CI run of 11c4a5b took 1,357 s, 22.6 minutes, for both configurations (homingtimer spec
1,137 s and faults 220 s, tdc_ring 248 s beside it). Its benches did the same work as in the run of
b4d174f, with the power measurement added to the tdc bench (about 2 s), and each took about half
the CPU time: tdc 80.7 against 162.6 CPU-minutes, model 24.9 against 48.3, lsb_trim 6.2 against
13.0, ring_start 3.3 against 7.1 (`python3 benches/cpu_times.py` on each run's spec folder). The
tdc bench alone at tt took 1,550 CPU-seconds against 2,649 on the earlier machine. So the 30
minutes are met on this machine because it is about twice as fast per core, not because of the
three attempts above.

The CI run of c305cb5 took 1,616 s (spec 1,336 s, faults 280 s). Its smaller phase buffers moved
every trim away from the first guesses of START_ITRIM_UA, so lsb_trim, ring_start and ring_lsb
took two or three transients a corner instead of one (lsb_trim 14.4 CPU-minutes against 6.2,
tdc_ring's spec 775 s against 248 s). The first guesses now hold that run's trims, and the CI run of e7813b7 took 1,295 s, 21.6
minutes (spec 1,085 s, faults 210 s, tdc_ring 243 s beside it), with one trim transient a corner.

The CI run of 4faa6fb, whose circuits, benches and first guesses are those of e7813b7 (it changed
documents only), took 1,889 s, 31.5 minutes (spec 1,588 s, faults 300 s, tdc_ring 340 s beside
it). Every bench took more CPU time for the same runs: tdc 112.1 against 75.2 CPU-minutes, model
35.6 against 24.6, comp_residue 41.3 against 33.2, lsb_trim 9.1 against 5.9, ring_start 5.1
against 3.2, flow 3.7 against 2.7. The machine ran about 1.5 times slower per core in that run, and
the same work then misses 30 minutes, so the row stays in signoff/pending. The CI run of 557b818,
also documents only, took 1,800 s, 30.0 minutes (spec 1,546 s, faults 254 s, tdc_ring 393 s).

## Measured and not taken

- A ring netlist with each device's fingers merged into one device of m fingers (318 devices into
  120, diffusion areas summed by net): the lsb_trim deck at tt ran in 459 s against 697 s for the
  extracted netlist under the same load (during a CI run), but its settled period came out 1.0 %
  longer (505.25 against 500.07 ps), so the merge as made is not exact. The sign-off simulates its
  own extraction in any case.
- The operating point of a whole-TDC conversion (gmin stepping) takes about 9 s of each.
