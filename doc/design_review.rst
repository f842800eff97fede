Design review
=============

The findings below come from a review of the plan before any circuit was built, from a second
reading of the plan, and from building the first cut. Each row gives the failing case, how serious
it is, what was done about it and the test or run that covers it. A covering run marked *pending*
is not built yet and stands in ``signoff/pending``. Every figure here comes from a schematic
simulation by the bench or deck named in its row.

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
       ``logic`` sweep of d_c, T1 and T2; flow slack *pending*.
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
     - ``comp_residue``; ``dnl`` and ``inl`` in the model *pending*.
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
       of a full-range conversion, printed on its own line.
     - ``power`` (``power_logic_estimate_mw``).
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
     - Not built yet. The rule for the flow: each sample[] tree's insertion delay, less its data
       path's, enters the zone equations, and is bounded at both corners; the routed values are
       then applied in the RTL and tdc benches.
     - *pending* (``capture_clock_tree``)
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
