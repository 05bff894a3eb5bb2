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
       every corner, with ready 2.50 µs after the release of pd.
       ``sequencer_bench`` counts 16 outputs of the model between the fall
       of rst and ready in each mode (16 clocks fast, 32 precise).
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
       mean droop. The model draws each DAC capacitor's charge from the pin
       that it is switched to, and lets the pin recover through 20 Ω, so its
       droop carries the u² term.
     - Row ``vref_droop`` on ``modulator_dc_precise``: 122 µV at typical
       against 200 µV. Model term in model/isoclocksigma_model.sv, judged
       through ``model_sndr_precise``.
   * - 2
     - OTA1 thermal and flicker noise is budgeted at −90 dBc but never enters
       the SNDR model, so a noisy OTA1 would pass the 80 dB row.
     - ``ota1_loop`` integrates the input-referred noise of OTA1 from 10 Hz
       to 20 kHz out of ``.noise`` (an estimate, because the circuit is
       clocked). The model bench runs the same deck at each corner and adds
       the figure to the model as white noise of the same in-band power.
     - Row ``ota1_noise`` (at most 12.6 µV rms, −90 dBc against 0.16 V²):
       9.66 µV rms at the fast corner. Model term judged through
       ``model_sndr_precise``.

3 CPU time
==========

One whole ``signoff run signoff/isoclocksigma.toml``, made by ``.ci/run`` on
a clean clone, took 36.6 minutes of wall time and 247 CPU-minutes on 8
cores, against the 30-minute target and the 200 CPU-minute budget. The
whole-modulator runs dominate. A fast-mode run takes about 12 CPU-minutes
at typical instead of the budgeted 6, and the wakeup bench about 25. The
fast-mode bench runs nine times (three corners and six mismatch samples),
so it alone takes about 115 CPU-minutes. The budget is not met yet.

4 Review of the first landed circuit
====================================

A review of the landed modulator worked further cases through the circuit
and its benches. Each line gives the failing case, its severity, the fix and
the run that covers it. Figures are from ``signoff sim`` runs of the
schematic, with bootswitch and int1_network extracted from their layout,
unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Fix
     - Cover
   * - 1
     - A slow decision lets both latch nodes fall through the inverter
       thresholds, so both set inputs are asserted and released together,
       and dout is undecided into the DAC phase.
     - Each set needs its own node low and the other node still high, and
       the latch is cleared while rst is high.
     - ``quantizer_decision``: no undecided dout at exactly zero and at
       10 µV at every corner and in 20 mismatch samples, sets above 95% of
       vdd. The sine run still stopped, at a clock edge (case 5).
   * - 2
     - The 12/5 µm vocm switches of integrator 2 drove the floating plate
       group to −0.6 V after every phase 2.
     - Bootstrapped 0.5/0.13 µm pair (vocmswitch), 100 fF to vss on each
       top plate of integrator 2, a 1.5 µm DAC NMOS in integrator 1.
     - Row ``plate_min``: −35 mV at typ and −48 mV at fast.
   * - 3
     - ``ota_headroom`` and ``reset_out2_cm`` open at the fast corner.
     - ``reset_out2_cm`` now reads 6.9 mV at fast. The OTA repair for the
       headroom is not done.
     - ``int1_reset``, ``ota_headroom``. ``reset_out1_cm`` now misses at
       slow (24.1 mV) and is listed.
   * - 4
     - The track-and-hold operating point converged only by the transient
       fallback.
     - ``.ic`` on the floating Cs1 plates, nodesets on the boost capacitor.
     - ``tracknhold``: no fallback at any corner, SFDR moved by 0.11 dB.
   * - 5
     - CI needed about 270 CPU-minutes, and the fast-mode run 11 to 12.
     - ``xtrtol=7`` and a stop 32 outputs after ready in the d_cosim decks
       (wakeup 25 to 7.2 CPU-minutes at typ). Looser tolerances stopped the
       fast-mode run at a phi2 edge, and a 5 ns step limit stopped it at the
       start of a clock edge, so the run stays at 1e-4 with 2 ns.
     - CI prints its CPU-minutes. The budget is listed as not met.
   * - 6
     - The common-mode margins are set by the bench path in ``.ac``.
     - Not built yet.
     - Listed in signoff/pending.
   * - 7
     - ``int1_settling`` took its band about its own end value.
     - The reference is the step of a phase four times as long, and the
       error at the end of the real phase is printed (``int1_end_error``).
     - 13.8 ns at typ. At slow it reads 43.7 ns (0.37%), which is listed.
   * - 8
     - The clock rows judged fast mode only.
     - The worse of both modes is judged. The mode figures are printed as
       fast and precise figures.
     - ``clock_timing``.
   * - 9
     - ``wakeup`` is a count, and 96 outputs with a 56 to 64 band let six
       stuck outputs pass.
     - Rows at the ready instant on vocm, vcmi, both output common modes
       and the settled supply current, and 19 to 21 ones in the first 32
       outputs after ready.
     - ``wakeup`` at typ: 5.2 mV, 2.6 mV, 1.4 mV, 3.7 mV, 0.01%, 20 ones.
   * - 10
     - The OTA's CMFB transmission gates are outside the switch rule and
       outside ``switch_sweep``.
     - Not built yet.
     - Listed in signoff/pending.
   * - 11
     - The sign test at 1 mV ignored the 3 to 4 mV offset sigma.
     - The trip point of each sample is found first, and the sign test is
       made about it. The offset is a row of its own.
     - ``quantizer_offset`` over 20 samples: sigma 4.58 mV at typ.
   * - 12
     - ``ota2_loop`` and ``tracknhold`` had loads and levels of their own.
     - ``tracknhold`` takes vcmi and vocm from the bias cell and 20 Ω with
       10 nF on each reference. sfdr.py fails unless the fundamental is
       within 0.2 dB of −3 dBFS. ``ota2_loop`` is not changed yet.
     - ``tracknhold`` 131.4, 142.0 and 116.5 dB at typ, slow and fast;
       tests/test_sfdr.py.
   * - 13
     - vinp and vinn had no source limit. The track-and-hold's third
       harmonic grows with source resistance, and kilohms miss the SFDR
       limit.
     - The pin tables limit each input to 100 Ω.
     - Every input bench drives 100 Ω per pin.


5 Repairs after the review, continued
=====================================

The open cases of section 4 were taken up again. Each line gives the case,
the fix and the run that covers it. Figures are from ``signoff sim`` runs
with bootswitch, int1_network and ota simulated from their merged extracted
netlists, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - Fix
     - Cover
   * - 1
     - The 2 ns step limit of the whole-modulator decks.
     - The sine run at typ ends (commit eba6856, 125.7 CPU-minutes): SNDR
       41.4 dB in 400 kHz, against 40.1 dB for the ideal loop with the same
       record.
   * - 3
     - ``reset_out1_cm`` at slow comes from OTA1's CMFB reference, not from
       the layout (design notes, whole modulator, entry 13). Five headroom
       attempts are recorded; the fifth met ``ota_headroom`` on the
       schematic but is not in the tree (design notes, OTA and bias, entry
       14).
     - Both rows stay in signoff/pending.
   * - 5
     - Board capacitors with 10 mΩ of series resistance, so the precise-mode
       run ends. Merged extracted fingers (1530 to 954 CPU-seconds for the
       fast-mode run at typ). Looser step control was tried again and still
       stops (design notes, whole modulator, entry 11).
     - ``density_precise`` 59 of 96 at typ in a ``signoff sim`` run. The CPU
       budget is not met and stays listed.
   * - 6
     - ``ota1_loop`` and ``ota2_loop`` open the bench path 1 ns into the
       transient and step a common-mode current into both outputs, sampled
       at both phase ends for 21 cycles.
     - Rows ``ota1_cm_overshoot``, ``ota1_cm_decay``, ``ota2_cm_overshoot``,
       ``ota2_cm_decay``. At typ: pm_cm 76.7 and 75.4 degrees, overshoot
       0.47% and 9.4%, decay 0.60 and 0.51 per cycle.
   * - 7
     - Only the measured phase is stretched in the reference run, and the
       reference capacitors start charged.
     - ``int1_settling``: 20.6 ns and 0.027% at typ, 29.9 ns and 0.019% at
       slow.
   * - 10
     - Boosted NMOS CMFB switches were designed, but they overstress two
       devices of each boost circuit and are not in the tree.
     - Listed in signoff/pending.
   * - 12
     - ``ota2_loop`` loads x2 with the quantizer itself (51 fF an input
       while the strobe is high).
     - ``ota2_loop`` rows.
   * - 13
     - ``switch_sweep`` takes each boosted switch's threshold from a replica
       in the bench, and covers the vocm pair.
     - ``switch_overdrive`` 212.5, 155.8 and 255.2 mV at typ, slow and fast.
   * - 14
     - ``tracknhold`` runs with a 2 ns step limit.
     - It ends at every corner.


6 Repairs after the review, third pass
======================================

The cases left open in section 5 were taken up again. Figures are from
``signoff sim`` runs with the drawn leaves simulated from their merged
extracted netlists, and from ``make crossings`` where a crossing is named.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - Fix
     - Cover
   * - 3
     - Two replica references for the OTA1 CMFB were built and drawn. The
       one fed by one finger of each driver met ``reset_out1_cm`` (9.1 mV
       at slow), but pulled ``ota2_pm_cm`` to 44.6 degrees at slow, so the
       reference is ibias again (design notes, OTA and bias, entries 18 and
       22).
     - ``reset_out1_cm`` stays in signoff/pending after three attempts.
   * - 5
     - The DC decks reset for 4 clocks instead of 16. The OTA loop benches
       simulate both copies in one transient. Step limits of 2 ns in the
       benches that rest between edges. The track-and-hold at ten times the
       charge tolerance, and shorter power and power-down windows. The
       stops under looser step control in the whole modulator were traced
       to one long step through a delay-line receiver (design notes, whole
       modulator, entry 14).
     - The CPU budget is still not met and stays listed; CI prints the
       figure.
   * - 6
     - meas/cm_step.py takes the common-mode margin from the poles of the
       sampled step response, and the overshoot against the whole step,
       with tests in tests/test_cm_step.py.
     - ``ota1_pm_cm`` and ``ota2_pm_cm`` at every corner; no mode
       alternates. The overshoot rows miss at every corner and
       ``ota1_cm_decay`` at slow; ``ota1_pm_cm`` misses at tt with bcs
       passives (doc/crossings.md). All listed.
   * - 10
     - The boost circuit of the boosted CMFB switches was measured on a
       scratch bench: more than vdd at every corner, also after three
       changes (design notes, OTA and bias, entry 21).
     - ``ota_cmfb_switches`` stays listed.
   * - Crossings
     - ``make crossings`` was run again with the pole-based common-mode
       figures; ``int1_settling`` went back to gear steps at 1e-4, because
       trapezoidal steps at 2e-4 stopped at two crossings.
     - doc/crossings.md.
