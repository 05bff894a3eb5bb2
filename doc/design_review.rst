.. ---------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ---------------------------------------------------------------------------

===========================
isoclocksigma design review
===========================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through it
by arithmetic. Every finding below was accepted and the plan was changed. No
limit of the specification was eased. The table gives each failing case, its
severity, the fix and the run that covers it. Figures are from the schematic
at the corner named, and each names the ``signoff sim`` or ``signoff run`` that
made it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run
   * - R1
     - serious
     - Reset by shorting Ci ties the summing nodes to the outputs, so the
       PMOS input pair sits at vocm and leaves its tail out of saturation at
       the slow corner for the whole reset.
     - Differential reset. Summing nodes are held at vcmi and each output
       pair is shorted, so Ci keeps its common-mode charge.
     - ``int1_reset`` at the slow corner with clocks running (rows
       ``reset_tail_margin`` and ``reset_out_cm``).
   * - R2
     - serious
     - Summing nodes, the CMFB control node and the boosted gates touch only
       capacitors in the loop benches, so ``.op`` sets them by leakage and the
       phase margins are taken at a bias point the circuit never has.
     - Bench-only DC paths two decades below crossover, and the operating
       point printed against a transient of the same deck.
     - ``ota1_loop`` and ``ota2_loop`` (rows ``ota1_op_*`` and ``ota2_op_*``,
       at most 20 mV).
   * - R3
     - serious
     - Minimum-length transmission gates at vocm have a dead band at ss,
       1.08 V and -40 C that swallows most of x1.
     - At least 0.15 V of overdrive for every switch at ss and 1.08 V, at
       -40 C and 85 C. Switches at vocm are longer NMOS or bootstrapped.
     - ``switch_sweep`` (row ``switch_rc``, R·C at most 5 ns at both ends of
       the temperature range).
   * - R4
     - serious
     - A track-and-hold bench holding the whole clock generator for 160 µs
       exceeds the run limit and the CI budget.
     - Bench phases through a copy of the clock driver, with breakpoints at
       the sampling edges, about 10 CPU-minutes a corner.
     - ``tracknhold`` timed at the slow corner, and ``tracknhold_fine`` at a
       tenth of the tolerance and half the step.
   * - R5
     - moderate
     - A fixed-count ready passes at every corner whatever the analog does,
       and 16 bench clocks are only 8 outputs in precise mode.
     - 16 outputs are discarded in either mode (16 clocks fast, 32 precise),
       and the wakeup bench counts the 96 outputs after ready.
     - ``wakeup`` (row ``wakeup_ones``, 56 to 64). The sequencer bench that
       checks both discard counts is not built yet.
   * - R6
     - moderate
     - A minimum-length comparator pair at vocm decides in 10 ns to 30 ns at
       ss, 1.08 V and -40 C against a 5 ns budget.
     - Long-channel input pair.
     - ``quantizer_decision`` (row ``quantizer_decision``, at most 5 ns with
       1 mV of overdrive at vocm).
   * - R7
     - moderate
     - Constant-gm overdrives scale as 1/(µR), so devices sized at the slow
       corner leave saturation at ff, 85 C, 1.08 V with bcs passives.
     - Bias resistor on rppd, headroom budgeted at both ends.
     - The crossing run of the OTA is not built yet and is listed as pending.
   * - R8
     - moderate
     - Input buffers ahead of the pd gate and the off width of the clock
       generator leak 1.3 µA to 2.7 µA at the fast corner against 2 µA.
     - pd gate first on clk, two off devices in every power-down path, never
       a long NMOS alone, PMOS header on the clock generator.
     - ``powerdown`` with a 0 V source in each leaf's supply.
   * - R9
     - moderate
     - Whole-modulator runs, mismatch and faults add up to 48 to 74 minutes
       on 8 cores against 30.
     - Runs × corners × minutes budget of 200 CPU-minutes. Whole-modulator
       runs start in reset and take at most 6 minutes. Six mismatch samples.
     - One whole ``signoff run``, timed (section 3).
   * - R10
     - moderate
     - OTA1 at 0.4 mA with Cc near 2 pF slews and settles in 45 ns at the
       slow corner against a 36 ns phase.
     - OTA1 sized for the slow corner's current, second stage at least 2.5
       times the tail.
     - ``int1_settling`` with the worst phase-2 step, printing slew and
       settling apart (row ``int1_settling_phase``, at most 36 ns).

2 Second review
===============

Two further cases were found by reading the plan. Both hold for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Case
     - Failing case
     - Fix
     - Cover
   * - 1
     - Cs1 takes charge from the reference in proportion to (1 ∓ u), so a
       100 Ω reference source with 10 nF of decoupling droops by
       0.064 % × (1 − u²). That is a third harmonic near −82 dBc, and SNDR
       falls to 79.8 dB while every row passes.
     - The pin table limits the reference source resistance to 20 Ω with at
       least 10 nF of decoupling, which puts the harmonic near −96 dBc. Every
       whole-modulator bench drives the references that way and prints the
       mean droop. The model's reference term is not built yet.
     - Row ``vref_droop`` on ``modulator_dc_precise``. Model term listed as
       pending.
   * - 2
     - OTA1 thermal and flicker noise is budgeted at −90 dBc but never enters
       the SNDR model, so a noisy OTA1 would pass the 80 dB row.
     - ``ota1_loop`` integrates the input-referred noise of OTA1 from 10 Hz
       to 20 kHz out of ``.noise`` (an estimate, because the circuit is
       clocked). The model must add it to its noise. The model is not built
       yet.
     - Row ``ota1_noise`` (at most 12.6 µV rms, −90 dBc against 0.16 V²).
       Model term listed as pending.

3 CPU time
==========

The wall time of one whole ``signoff run`` on 8 cores is recorded here.

