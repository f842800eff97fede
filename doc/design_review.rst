Design review
=============

The plan was reviewed before any circuit was built, and again while the first cut was put
together. Each row gives the failing case, how serious it is, what was done about it and the test
or run that covers it. A covering run marked *pending* is not built yet and stands in
``signoff/pending``.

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
