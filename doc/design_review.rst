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
at the corner named, from the whole ``signoff run`` made by ``.ci/run`` unless
a ``signoff sim`` run is named.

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
     - ``int1_reset`` with clocks running. At the slow corner the OTA1 tail
       keeps 172 mV over its saturation voltage and the output common mode
       is 13.1 mV from vocm. At the fast corner integrator 2's common mode is
       22.4 mV off, which is open.
   * - R2
     - serious
     - Summing nodes, the CMFB control node and the boosted gates touch only
       capacitors in the loop benches, so ``.op`` sets them by leakage and the
       phase margins are taken at a bias point the circuit never has.
     - Bench-only DC paths two decades below crossover, and the operating
       point printed against a transient of the same deck.
     - ``ota1_loop`` and ``ota2_loop``, at most 20 mV. The worst difference
       is 11.4 mV (OTA1 output common mode, fast corner).
   * - R3
     - serious
     - Minimum-length transmission gates at vocm have a dead band at ss,
       1.08 V and -40 C that swallows most of x1.
     - At least 0.15 V of overdrive for every switch at ss and 1.08 V, at
       -40 C and 85 C. Switches at vocm are longer NMOS or bootstrapped.
     - ``switch_sweep`` at both ends of the temperature range. The worst
       R·C is 3.78 ns and the least overdrive 156 mV, both at the slow
       corner.
   * - R4
     - serious
     - A track-and-hold bench holding the whole clock generator for 160 µs
       exceeds the run limit and the CI budget.
     - Bench phases through a copy of the clock driver, with breakpoints at
       the sampling edges, about 10 CPU-minutes a corner.
     - ``tracknhold`` took 8.5 minutes at the slow corner in a ``signoff sim``
       run, and gives an SFDR of 114.9 dB at the fast corner in the CI run.
       ``make tracknhold-fine`` moved the SFDR at typ by 0.04 dB (131.81 dB
       to 131.77 dB, ``signoff sim``, before the last changes to other
       blocks).
   * - R5
     - moderate
     - A fixed-count ready passes at every corner whatever the analog does,
       and 16 bench clocks are only 8 outputs in precise mode.
     - 16 outputs are discarded in either mode (16 clocks fast, 32 precise),
       and the wakeup bench counts the 96 outputs after ready.
     - ``wakeup`` (row ``wakeup_ones``, 56 to 64): 60 ones after ready at
       every corner, with ready 2.50 µs after the release of pd. The
       sequencer bench that checks both discard counts is not built yet.
   * - R6
     - moderate
     - A minimum-length comparator pair at vocm decides in 10 ns to 30 ns at
       ss, 1.08 V and -40 C against a 5 ns budget.
     - Long-channel input pair.
     - ``quantizer_decision`` with 1 mV of overdrive at vocm. The decision
       takes 1.49 ns at the slow corner, with no sign error.
   * - R7
     - moderate
     - Constant-gm overdrives scale as 1/(µR), so devices sized at the slow
       corner leave saturation at ff, 85 C, 1.08 V with bcs passives.
     - Bias resistor on rppd, headroom budgeted at both ends.
     - ``ota_headroom`` at 1.08 V. The least margin is 72.5 mV at the slow
       corner, but 16.6 mV at typical and −37.1 mV at the fast corner (the
       second-stage PMOS), so the row is open.
   * - R8
     - moderate
     - Input buffers ahead of the pd gate and the off width of the clock
       generator leak 1.3 µA to 2.7 µA at the fast corner against 2 µA.
     - pd gate first on clk, two off devices in every power-down path, never
       a long NMOS alone, PMOS header on the clock generator.
     - ``powerdown`` with a 0 V source in each leaf's supply: 0.203 µA at
       the fast corner, of which the OTAs draw 0.125 µA.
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
     - ``int1_settling`` with the worst phase-2 step (−340 mV): 14.8 ns of
       slewing and 22.1 ns to 0.1 % at the slow corner.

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
     - Row ``vref_droop`` on ``modulator_dc_precise``: 122 µV at typical
       against 200 µV. Model term listed as pending.
   * - 2
     - OTA1 thermal and flicker noise is budgeted at −90 dBc but never enters
       the SNDR model, so a noisy OTA1 would pass the 80 dB row.
     - ``ota1_loop`` integrates the input-referred noise of OTA1 from 10 Hz
       to 20 kHz out of ``.noise`` (an estimate, because the circuit is
       clocked). The model must add it to its noise. The model is not built
       yet.
     - Row ``ota1_noise`` (at most 12.6 µV rms, −90 dBc against 0.16 V²):
       9.66 µV rms at the fast corner. Model term listed as pending.

3 CPU time
==========

One whole ``signoff run signoff/isoclocksigma.toml``, made by ``.ci/run`` on
a clean clone, took 36.6 minutes of wall time and 247 CPU-minutes on 8
cores, against the 30-minute target and the 200 CPU-minute budget. The
whole-modulator runs dominate. A fast-mode run takes about 12 CPU-minutes
at typical instead of the budgeted 6, and the wakeup bench about 25. The
fast-mode bench runs nine times (three corners and six mismatch samples),
so it alone takes about 115 CPU-minutes. The budget is not met yet.
