Design review
=============

The findings below come from a review of the plan before any circuit was built, from a second
reading of the plan, from building the first cut, from a third reading of the plan after the first
cut (R12 to R18), from a fresh review of the changed ring (C1 to C9) and from building the second
cut. Each row gives the failing case, how serious it is, what was done about it and the test or
run that covers it. A covering run marked *pending* is not built yet and stands in
``signoff/pending``. Unless a row says otherwise, every figure comes from a schematic simulation
by the bench or deck named in its row. Rows B1, B2, B4 and B6 describe the first cut; the second
cut replaced the circuits they name, as R12 to R17 record.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With N counting on the rising edge of p, 2N + p read 3, 2, 5 after one, two and three
       ring periods, so codes went backwards in odd periods.
     - serious
     - N counts on the falling edge of p, so 2N + p is the number of ph0 rises.
     - ``logic`` sweep (every bin 0 to 262); ``tdc`` intervals in odd and even ring periods
       (codes 16 to 219 in steps of 29).
   * - R2
     - N changes D = d_p + d_c after its ph0 edge, about 560 ps at the slow corner, and the mixed
       run had d_c = 0, so a T2 that passed the bench failed in silicon.
     - serious
     - N takes its second sample for positions 0 to 11 of 16. sample2 comes from a replica of
       the counter clock path (kit clock buffer with its tree load, sg13g2_dfrbpq_1) plus one
       delay cell, on VDDD. The tdc bench measures the flop's clock-to-output delay on
       transistors at its corner and puts it on the counter clock's bridge.
     - ``tdc`` (``counter_flop_ps`` printed, intervals on both sides of position 12);
       ``logic`` sweep of d_c, T1 and T2; flow slack +0.0185 ns setup and +0.1278 ns hold (CI
       run of commit 5545daf).
   * - R3
     - A stop at 16.3 ns read the wrapped count and coded below 8 with VALID.
     - serious
     - A sticky overflow bit from the carry of the terminal count, sampled with N. OVER comes
       from it and range_end follows one count later.
     - ``logic`` stops at 15.9, 16.0 and 16.3 ns and with no stop; ``tdc`` transient
       ``after_range`` (stop at 16.5 ns must give OVER).
   * - R4
     - RST_N alone could not both reset and alternate the chop state.
     - serious
     - POR_N clears the logic and chop once. Each RST_N rise toggles chop.
     - ``logic_reset`` (Icarus, no unknown output); ``tdc`` alternates chop by the number of
       RST_N pulses.
   * - R5
     - The 62.5 ps LSB may be out of reach at ss_cold.
     - serious
     - The stage-delay table came first (``design/stage_ss_cold.csv``). The first stack was too
       slow even at tt, and the second attempt is recorded in ``doc/notes/ring_speed.md``.
     - ``design/`` stage table; ``lsb_trim`` at every corner.
   * - R6
     - The DNL budget did not add up (a 5 ps residue alone gives a 7.1 ps bin sigma).
     - serious
     - Bin sigma 6.5 ps: stages and buffers 4.5 ps, residue 3.3 ps (target 3 ps).
     - ``comp_residue``; ``dnl`` and ``inl`` in the model: 0.37 and 0.64 LSB at ff_hot, the worst
       of 10 seeds (CI run of commit 5545daf).
   * - R7
     - CI needed about 52 minutes of 8 cores.
     - serious
     - At most 11 whole-TDC transients a corner with four workers, the trim on the ring alone,
       the residue by a secant, the ring stopped once the last sample is taken.
     - CI log of ``signoff run``; times in the README.
   * - R8
     - d_cosim's default 1 ns output delay made range_end and chop late.
     - minor
     - The model's delay is 10 ps and every bridge is set (10 ps in, 20 ps edges out), except the
       counter clock bridge, which carries the measured flop delay on purpose.
     - ``tdc``.
   * - R9
     - The power row could not see the logic, which draws no current in d_cosim.
     - minor
     - The tdc bench adds an estimate from the typical Liberty and the clock and toggle counts
       of a full-range conversion, printed on its own line. Since R24 it simulates the logic's
       own switching in that conversion instead.
     - ``power`` (``power_logic_mw``).
   * - R10
     - A STOP held high across START fired the stop latch at once.
     - minor
     - The strobe flop is clocked by the STOP edge with D = en, and holds once set.
     - Every ``tdc`` transient has a STOP pulse before START and a second STOP after the first;
       ``interval_3`` holds STOP high across START.
   * - R11
     - The swing and d_p budgets named benches that did not exist.
     - minor
     - ``ring_start`` prints the stage swing; ``benches/prescaler.sp`` prints d_p.
     - ``ring_start``; ``make blocks``.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A routed capture-clock tree of 200 ps makes a register clock after p has toggled although
       the stop was sampled outside p's zone, so the code is 8 LSB high. d_cosim has no delay
       inside the logic, so no run shows it.
     - serious
     - The flow now gives p a buffer and loads like the strobes', drives the counter's clock
       through the same cell, and keeps repair buffers off the capture nets, so each capture
       register's clock insertion less its data's arrival lies within -21.9 to +34.6 ps at slow
       and -11.0 to +14.7 ps at fast (``make flow`` on commit 5545daf, routed, 5% derate; the
       first cut of the flow had 176 to 213 ps). The routed values are in
       logic/flow/capture_tree.csv; the RTL sweep shifts each sample by the ends of its range,
       and the tdc bench applies the middle of the range on each sample's bridge.
     - ``flow`` (capture skews printed); ``logic`` sweep, 0 failures of 18,796 with the routed
       skews, 2,404 with the first cut's; ``tdc`` at every corner.
   * - S2
     - The T2 replica ran on VDDA while the counter runs on VDDD; with VDDA high and VDDD low the
       second N sample falls inside the aperture and reads the old N (16 LSB low).
     - serious
     - The replica (clock buffer, flop and output buffer) is on VDDD through a new edge-gate
       port. Running the tdc bench at opposite supply extremes is not built yet.
     - *pending* (``crossings``)
   * - S3
     - A STOP 100 ps after START was ignored because en rises a flop delay after START, and a
       later echo was converted.
     - serious
     - STOP reaches the strobe flop through a copy of the START-to-en path (transparent latch,
       OR gate, delay cell), so a STOP at START is converted. A STOP 50 ps or more before START
       is still ignored at tt (edge_gate deck with ``--at tstop``). The delay enters the start
       offset.
     - ``tdc`` transients ``offset_a`` (STOP at START) and ``offset_b`` (31 ps later) must
       convert; ``benches/edge_gate.sp`` (``make blocks``).
   * - S4
     - The count advances at f = 7 to 0, and the alignment of 3 made the last three codes read as
       OVER, so the range was 253 codes.
     - serious
     - Already handled: the alignment is subtracted from the 9-bit value with the overflow bit,
       OVER is set at 256 and above, and range_end follows one N count after the carry.
     - ``logic`` sweep (every bin 0 to 262, stops at 15.9, 16.0 and 16.3 ns).
   * - S5
     - Eight evenly spread intervals fell within 3.5 LSB of one another in the 16-LSB sampling
       pattern, so a misplaced T2 passed every corner.
     - serious
     - The intervals are codes 16 + 29 k (k = 0 to 7), starting at N position 0. They reach all
       eight fine codes, N positions 0, 1, 4, 7, 10, 11, 13 and 14, and both sides of the N zone
       edge at 12.
     - ``tdc``.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - A T1 made of standard-cell delays moves by a factor of 2.5 from ff_hot to ss_cold, while p's
       zone in a trimmed ring stays 62.5 ps a bin. With a 65 ps aperture the window is
       d_p + 127.5 to d_p + 247.5 ps.
     - serious
     - T1 and T2 now start from a replica of the prescaler clocked by sample0, so both follow d_p.
       T1 is d_p plus one delay cell, 244, 415 and 168 ps at tt, ss_cold and ff_hot (edge_gate
       deck). That is inside the simulated window at every corner, but 2 ps short of the aperture
       margin at tt and 41 ps short at ff_hot. A delay line biased from vbn and vbp, which follows
       the trimmed bin, is the planned fix.
     - ``benches/edge_gate.sp``; ``tdc``.
   * - B2
     - The prescaler's d_p was 140 ps at tt and 226 ps at ss_cold against its 100 ps budget, so at
       ss_cold p changes inside bin 3, where the first sample is used.
     - serious
     - p now comes from the TSPC output stage: 118, 208 and 82 ps at tt, ss_cold and ff_hot. Still
       open at tt and ss_cold (doc/notes/prescaler_dp.md).
     - ``benches/prescaler.sp``; ``tdc`` at ss_cold (*pending*).
   * - B3
     - The ring's period drifted for 5 ns after enable (0.89 LSB ahead) and a 10 ps integration
       step slowed it by 0.4 %, so the first tt run met tdc_codes_typ at exactly 1 LSB.
     - serious
     - Bias diodes at 3/4 of the starve current, and one integration step for the trim and the
       conversions (doc/notes/ring_settling.md).
     - ``tdc`` at tt.
   * - B4
     - The ring's first edge after en was 349 ps at tt because the shared node of the poised stage
       sits at the rail of its held output and the starved current must first move that charge.
     - serious
     - A one-shot boost discharges stage 0's shared nodes for about 160 ps after en, and gate
       capacitors on vbn and vbp cancel the enable edges' kick (doc/notes/ring_speed.md). The
       first edge is met at tt and ff_hot and still misses at ss_cold.
     - ``ring_start`` (ss_cold *pending*).
   * - B6
     - The STOP delay of S3 and the fast ring start put code 12 at a STOP coincident with START
       at tt (offset -797 ps), so intervals above 15.2 ns read OVER although the code span is
       256 LSB.
     - minor
     - Open. A larger ALIGN in the logic (range_end already leaves 16 codes past the carry) or a
       shorter STOP path would return the span to START.
     - ``tdc`` prints ``offset_ps``.
   * - B5
     - done on sample2 alone stopped the ring before sample1 when D is below about 125 ps.
     - serious
     - done waits for both later samples (doc/notes/done_before_sample1.md).
     - ``logic`` sweep.

Findings of the third reading, after the first cut
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R12
     - Starve, enable and main devices in series gave a 64 ps unstarved stage at ss_cold, so the
       trim topped out at 95.7 ps an LSB.
     - serious
     - Stages 1 to 3 are two-device stacks and only stage 0 is gated (doc/notes/ring_speed.md,
       fifth design). The stage table gives 54.0 ps at ss 1.08 V -20 C and 54.4 ps at 85 C
       unstarved with the real loads, so the 52 ps budget is missed by 2.4 ps, but the LSB is
       reached at ss_cold with ITRIM inside its range.
     - ``design/stage.csv`` (``python3 design/sweep.py stage``); ``lsb_trim`` and ``tdc`` at
       ss_cold.
   * - R13
     - At 55 ps unstarved the slow end needs 14 times the current of the fast end, and the bias
       leaves saturation.
     - serious
     - Typical ITRIM 16 uA, range 3.2 to 80 uA (0.2 to 5 times). The extracted ring needs 4.4,
       14.0 and 51.3 uA at ff_hot, tt and ss_cold (``ring_start``), 6.5 uA at ff 1.32 V -20 C and
       47.0 uA at ss 1.08 V 85 C (``lsb_trim`` at those crossings), and the tdc bench's own trim
       55.5 uA at ss -20 C with VDDA at 1.08 V and VDDD at 1.32 V (``make crossings``, extracted
       ring), so the span is 4.4 to 55.5 uA. It lies inside the range with 10% to spare at both
       ends, and typical is within 3% of its geometric centre (15.6 uA). The pin's voltage and every device's
       saturation margin at both ends of the range are listed in doc/bias_operating_points.md
       (see C3 for what they show).
     - ``lsb_trim`` at every corner; ``make bias-op``; ``make crossings``.
   * - R14
     - d_p reached 208 ps at ss_cold, T1 came from a fixed delay and T2's added delay from a kit
       delay cell that spreads 86 to 207 ps.
     - serious
     - p's zone is now f = 0 to 4, which holds for d_p of 65 to 247 ps. T1 is the replica
       prescaler's d_p plus a delay starved from vbn and vbp (X1 = 92, 109 and 90 ps at tt,
       ss_cold and ff_hot, edge_gate deck at the extracted ring's trimmed ITRIM). The prescaler's first stage is wider, so d_p is 110,
       174 and 78 ps (prescaler deck). T2 is the VDDD replica of the counter clock path alone, see
       B10. The margins at the logic's inputs are in the zone table below.
     - ``make zones``; ``logic`` sweep with d_p 70 to 240 ps, T1 - d_p of 70 and 115 ps and
       T2 - D of 65 and 185 ps; ``tdc`` interval 7 late in N's position 11.
   * - R15
     - The STOP path exceeded the START path by about 734 ps at tt, so one alignment could not
       hold the range from START at every corner.
     - serious
     - The strobe flop's D takes START itself while armed, the STOP clock has one delay cell and
       two starved delays for setup, and the enable path has a matching delay cell. A STOP at
       START then codes between 0 and 4 with ALIGN = 3 (see the README's results).
     - ``tdc`` at every corner (``stop_at_start_code``, ``range_from_start_ns``).
   * - R16
     - The first edge at ss_cold was 277 ps, most of it outside stage 0.
     - serious
     - ``ring_start`` prints the parts (en to stage 0 switching, stage 0, phase buffer). The
       phase buffers are larger and skewed for a rising phase.
     - ``ring_start`` at every corner.
   * - R17
     - Stage 0's gating adds delay to one edge of each output, a systematic skew that mismatch
       draws do not show.
     - serious
     - Gating devices four times the main width on the rail side, the gated main devices 30%
       wider, and diffusion dummies on stages 1 to 3. At the trimmed current stage 0's gated bin
       (ph3 to ph4) is -3.9, +0.9 and -4.5 ps off the mean and its ungated bin (ph7 to ph0)
       -3.0, +0.5 and -1.4 ps at tt, ss_cold and ff_hot (``ring_start`` waveforms, schematic).
       The 1.25 ps budget is met at ss_cold only. The residual skews are the model's parameters.
       The planted circuit fault now swaps the new ring's kick compensation.
     - ``ring_start``; the model, whose stage-0 skew on the drawn ring is 5.9, 0.2 and 5.5 ps at
       tt, ss_cold and ff_hot without mismatch (doc/notes/stage_links.md); the fault run in CI,
       and the planted stage-0 gating-width fault, caught by ``dnl_nominal`` (0.84 LSB at ss_cold).
   * - R18
     - The stretch rows had no pending entry, and a test case held a machine path.
     - minor
     - Both repaired.
     - CI's pending list; ``tests/cases/logic/sweep_pass.log``.

Review of the changed ring
--------------------------

One reviewer read only the specification and the changed plan, and worked the cases below by
hand and with small decks of its own. The decks used sizes that the plan does not give, so their
figures are the reviewer's, not the design's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A loaded two-device ring in the reviewer's deck ran 73 ps unstarved at ss, not 52 ps.
     - serious
     - The stage table on the complete loaded ring (comparators, prescaler, buffers, keepers,
       holds, wire loads) gives 54.0 ps at 5u/7.5u (R12). The ring is trimmed to 62.5 ps at
       ss_cold within the ITRIM range.
     - ``design/stage.csv``; ``lsb_trim`` at ss_cold.
   * - C2
     - T2 built from the clock buffer and flop replica alone leaves out d_p, 40 ps short at ss.
     - serious
     - Not a fault of this design: the replica chain starts from a copy of the prescaler clocked
       by sample0, so T2 carries d_p.
     - ``make zones``.
   * - C3
     - Near the slow end the bias mirror enters triode and the ITRIM pin leaves a trim DAC
       0.13 V.
     - serious
     - Starve devices six times the main width, bias diodes a fifth of them, and the ITRIM
       mirror at 0.26 um. At the top of the range (80 uA) the pin sits at 0.594 V at ss_cold,
       which leaves a trim DAC 0.49 V. Every bias device is saturated at both ends of the range
       at every corner, with 42 mV to spare at the least (the vbn mirror XPM at ss_cold, 80 uA).
       The starve devices are saturated at 3.2 uA, but at 80 uA they are in triode at their peak
       current at every corner, because the stage is then nearly unstarved. That part is missed
       and stays open: keeping them saturated at the slow end would need an unstarved stage well
       below 52 ps (R12).
     - doc/bias_operating_points.md (``make bias-op``).
   * - C4
     - With a fixed T1, a five-bin zone for p has no valid T1.
     - serious
     - T1 follows d_p through the replica prescaler, so only X = T1 - d_p must lie in 65 to
       122.5 ps, which the starved delay gives at every corner.
     - ``make zones``; edge_gate deck.
   * - C5
     - The budget left out the en_b path and the later of the two gated edges.
     - serious
     - en and en_b come from matched delay cells and buf_4 cells. ``ring_start`` prints ph0's
       first fall (the NMOS-gated edge) beside the first edge.
     - ``ring_start``.
   * - C6
     - A 250 ps excess at tt grows to about 316 ps at ss and leaves 15.68 ns from START.
     - minor
     - The excess is now mostly starved delay, which follows the trimmed bin, so it spreads less.
     - ``tdc`` (``range_from_start_ns``).
   * - C7
     - Comparators 0 and 4 see the ungated and gated pairs, and one sizing cannot match both.
     - minor
     - Both stage 0 bins are recorded separately (R17) for the model.
     - ``ring_start``; the model (its bins come from the drawn ring's eight crossings).
   * - C8
     - The feedback wire of a one-row ring loads stage 3 only.
     - minor
     - The stages sit in the folded order 0, 1, 3, 2 at an 8.7 um pitch, so the feedback links
       are 20.5 and 22 um against 13 to 22.75 um for the others, and short links get a tail.
       The eight ring nodes carry 5.33 to 6.16 fF of extracted wiring (doc/notes/ring_layout.md).
     - extraction of tdc_ring (``signoff extract signoff/tdc_ring.toml tdc_ring``).
   * - C9
     - The power table still carried 0.6 mW for the ring.
     - minor
     - The ring and its buffers draw 2.13 mW at tt (``ring_start``, schematic), so the margin in
       the 3 mW budget is small; the README gives the measured total.
     - ``power``.

Findings while building the second cut
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B7
     - Keepers on the rails out-pulled the starved main devices at ff_hot and low ITRIM, and the
       ring ran irregularly; at 0.15u the bins paired up at 10 and 80 ps.
     - serious
     - Keepers at a fifth of the main devices, with their sources on the shared starved nodes.
     - ``ring_start``.
   * - B8
     - With the ring at rest ph0 is high, so the prescaler's dynamic node b floated and p came up
       at 1. Every code was one ring period high, and at ss_cold the long conversions lost it.
     - serious
     - A PMOS holds b high while en is low.
     - ``tdc`` at every corner.
   * - B9
     - A STOP at START met the strobe flop inside its setup time at ss_cold, and the strobe came
       290 ps late.
     - serious
     - More delay in the STOP clock (two starved delays), with the matching cell delay in the
       enable path.
     - edge_gate deck with ``--at tstop``; ``tdc`` offset conversions.
   * - B10
     - sample0 came 88 ps after the comparators' strobe at tt, and with a starved delay after the
       counter replica a stop at N's position 11 read the next N (16 codes high).
     - serious
     - sample0 is taken from the strobe flop beside the strobe buffer, and T2 is the replica alone.
     - ``tdc`` interval 7; ``make zones``.
   * - B11
     - The skewed phase buffers stretched the phases' high half, and ph0 was low for only 125 ps
       at ss_cold, too short for the prescaler's first stage.
     - serious
     - A milder skew (ph0 low for 189 ps at ss_cold) and a prescaler whose first stage lifts its
       node within 130 ps there (prescaler deck with ``thigh``).
     - ``ring_start``; prescaler deck.
   * - B12
     - The first layout drew every link as a 56 um shielded hairpin, 24 fF a ring node, and the
       extracted ring reached only 80.2 ps an LSB at ss_cold.
     - serious
     - A compact floorplan with short links (doc/notes/ring_layout.md).
     - ``ring_lsb`` on the extracted ring.
   * - B13
     - With p's zone starting at f = 0, a single bubble that tied rotations 7 and 0 picked the
       second p sample for a stop in bin 7, taken inside p's change.
     - minor
     - A tie between neighbours goes to the earlier rotation, 7 before 0 included.
     - ``logic`` sweep (single bubbles).

Double-sampling margins
-----------------------

The margins below are read at the logic's inputs in one whole-TDC conversion a corner
(``make zones``, design/zones.py, stop late in N's position 11), run on the circuits of commit
c305cb5 with the ring from its schematic and its own trim. d_p and D run from the ph0 rise to the
change of p and N as the logic sees them, and T1, T2 and the first sample's lag from the
comparators' strobe, so the sample buffers and bridges are included. Each margin is the zone
equation's slack with the full 65 ps aperture on each side, for p's zone f = 0 to 4 and N's zone
x = 0 to 11. A negative margin means that the sample may fall within 65 ps of a change.

.. list-table::
   :header-rows: 1

   * - Corner
     - d_p (ps)
     - D (ps)
     - First sample lag (ps)
     - T1 (ps)
     - T2 (ps)
     - p, second sample (ps)
     - N, second sample (ps)
     - p, first sample (ps)
     - N, first sample (ps)
   * - tt
     - 159.4
     - 351.3
     - 57.9
     - 248.5
     - 428.2
     - +24.1 / +33.4
     - +11.9 / +108.1
     - +145.9 / +36.6
     - +391.6 / +228.4
   * - ss_cold
     - 252.2
     - 577.1
     - 90.8
     - 362.7
     - 697.7
     - +45.5 / +12.0
     - +55.5 / +64.5
     - +86.0 / +96.5
     - +198.6 / +421.4
   * - ff_hot
     - 133.3
     - 242.1
     - 40.0
     - 190.3
     - 295.4
     - -8.0 / +65.5
     - -11.7 / +131.7
     - +154.2 / +28.3
     - +482.9 / +137.1

Each pair is the slack after the change and before the next one. Two figures miss the full
aperture, both at ff_hot: p's and N's second samples come 8.0 and 11.7 ps too close after their
changes. On 1911388 there were three misses (ff_hot 6.3 and 4.6 ps, ss_cold 1.5 ps short before
p's next change). Since then the readout clock gate moved the routed capture skews (sample1's
middle at the slow corner from -0.4 to +7.4 ps), and the smaller phase buffers of c305cb5 drive
the prescaler's clock more slowly, so d_p grew by 10.7, 17.6 and 3.9 ps at tt, ss_cold and ff_hot.
At ss_cold d_p is now 252.2 ps, above the 247 ps for which p's zone was laid out and the 240 ps
that the RTL sweep reaches, though the margins taken on the waves still hold there.
Each side of a sample needs only its own part of the 65 ps aperture (the slow Liberty setup plus
hold), so every case keeps some slack. The RTL sweep, which models 32.5 ps either side of each
change, and the tdc bench's pairs across p's and N's zone edges at every corner pass. The first
sample lags the comparators by the sample buffer and its bridge (40 to 91 ps), which is what
leaves these margins thin.

Findings of the third review
----------------------------

A third review read the drawn ring, the model and the flow, and bisected code transitions of the
whole TDC on the extracted ring. Its findings are R19 to R27; R28 came from a later reading of
the documents. R25 (equal stage links) and R26 (the bias lines' noise) are not closed yet and
stay open under the two stretch rows. R24 is fixed in its measurement and its row is met, with
its budget still missed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R19
     - The tdc bench placed each stop at its bin's centre from the offset that it then
       subtracted, so a code error could only read 0, 1 or the late interval's constant, and a
       converter one code low everywhere passed.
     - serious
     - The start offset now comes from the code transition just after START, bisected to 1/16
       LSB by six short conversions in one chop state. The nine test intervals sit at fixed
       times, 0.1 to 0.9 of their bins from a placement offset that no run measures, so an error
       in the measured offset shows in code_error_lsb. Tests of the measurement code cover a
       transfer one code low, a transfer 0.6 LSB early or late at one interval, and a quarter-LSB
       offset error.
     - ``tdc`` at every corner; ``tests/test_tdc_measure.py``.
   * - R20
     - No stop probed a double-sampling zone edge, and the zone table predated the last bias
       change.
     - serious
     - Two pairs of intervals half an LSB apart straddle p's zone edge (codes 65 and 66) and N's
       zone edge just after the half-gray junction at N = 7 to 8 (codes 136 and 137). The bench
       prints whether each pair fell either side of its edge on the measured transfer. Two
       intervals less than an LSB apart may share a code, so only a lower code counts as
       non-monotonic there. The zone table above was rerun.
     - ``tdc`` (``pairs_straddled``); ``make zones``.
   * - R21
     - The phase nets carried no wire load.
     - minor
     - A floorplan of the comparator bank with equal routes gives 28.2 um and 3.1 to 3.7 fF a
       phase from the kit's extraction figures (``design/phase_routes.py``). 4 fF of
       ``cparasitic`` sits on every phase in the top netlist, the ring decks and comp_residue.
       The first edge stays within its row, so the buffer was not resized.
     - ``ring_start``, ``lsb_trim``, ``tdc``.
   * - R22
     - A STOP up to 175 ps before START fired the strobe and coded near 0 with VALID high.
     - serious
     - A mutex of two kit nand2 cells decides from the pins whether START or STOP came first
       and holds the strobe flop in reset while STOP is ahead. A flop clocked by the undelayed
       STOP was tried first and cannot meet both setups inside the clock path at ss_cold
       (doc/notes/stop_before_start.md). The boundary is now 10 to 20 ps before START at tt and
       ss_cold and 0 to 10 ps before it at ff_hot. After a STOP edge the gate ignores STOP for
       0.40 to 0.73 ns. Before the fix the tdc bench's interval with a STOP 100 ps before START
       coded 0, 2 and 0 at tt, ss_cold and ff_hot.
     - edge_gate deck at every corner (``fired_before_30ps`` and the others); ``tdc``, whose
       sixth interval carries a STOP 100 ps before START.
   * - R23
     - The bin moved during a conversion, and the trim set a bin from a 2 to 5 ns window that
       the whole TDC did not convert with.
     - serious
     - The trim now sets the mean bin from bin edge 4 to 250 to 62.5 ps within 0.1 %, with the
       ring among every load of the TDC and started through the edge gate. From the third period
       on every period is within 0.2 % of the trimmed bin at every corner, but the first two
       periods run long (1.7 % at tt, 3.6 % at ff_hot), so the lag budgets are missed: 0.16,
       0.00 and 0.34 LSB at 2 ns, 0.16, 0.05 and 0.34 LSB at 16 ns at tt, ss_cold and ff_hot.
       Three attempts on the bias are recorded in doc/notes/bin_hold.md. Even an ideal bias
       leaves the first period 0.8 and 2.2 % long, because the first transitions of stages 1 and
       2 after stage 0's gated edge are slow. That part is taken up by the start offset, which
       is measured after it.
     - ``ring_start`` (``lag_2ns_lsb``, ``lag_16ns_lsb``, ``bin_hold_pct``); ``lsb_trim``;
       ``tdc``.
   * - R24
     - The power row's logic figure was the flow's vectorless estimate (2.54 mW), read from a
       file that another run wrote.
     - serious
     - The tdc bench records the logic's inputs in its after-range conversion, plays them on a
       Yosys netlist in Icarus and reads the activity into OpenSTA's report_power with the
       typical Liberty, all in its own run, and prints the power of each analog block through
       its own 0 V source. The readout registers now take RCLK through a kit clock gate that
       opens only for the load: the logic fell from 0.735 to 0.597 mW on the same recording.
       The phase buffers' second inverter went from 2.5u/5u to 1.25u/2.5u, which took the
       ring with its buffers from 1.99 to 1.80 mW. The row reads 2.822 mW at tt (2.225 analog,
       0.597 logic), but the budget of 2.2 and 0.5 mW is still missed, and the smaller buffers
       doubled the tdc bench's code error at tt and ff_hot to 0.80 LSB (doc/notes/power.md).
     - ``tdc`` at tt (``power_*``); ``tests/test_logic_power.py``,
       ``tests/test_tdc_power.py``.
   * - R27
     - The datasheet's STOP row was false, the ranging error was one worst figure taken at the
       range end, the committed capture skews can go stale unseen, and the unmet stretch rows
       were not named in signoff/pending.
     - minor
     - The STOP row now states the measured boundary. The model prints the peak error of every
       target inside the range and the range-end target apart. signoff/pending names both
       stretch rows with their figures. The flow bench fails when its routed capture skews
       differ from logic/flow/capture_tree.csv by more than 1 ps in any row.
     - datasheet; ``model`` (``peak_error_*``); signoff/pending; ``flow``;
       ``tests/test_capture_tree.py``.
   * - R28
     - ITRIM figures omitted the benches' 1 Mohm beside the trim source, and nothing said the
       trim tracks neither supply nor temperature.
     - minor
     - README and datasheet state both.
     - README, datasheet.
