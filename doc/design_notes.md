<!-- ----------------------------------------------------------------------
     design_notes.md    design failures met, with cause and fix
     ---------------------------------------------------------------------- -->

# isoclocksigma design notes

Each entry is a failure met while designing, with its cause and its fix. All
runs are of the schematic. They were made with `signoff sim` at the corner
named, except where an entry says scratch run, which is ngspice on a copy of
a deck as signoff wrote it, with one option or part changed.

## 1 OTA and bias

1. **Phase-1 operating point railed the OTA.** The summing nodes touch only
   capacitors and the OTA is open-loop at DC, so `.op` put them at the rail.
   The loop benches now close the differential loop at DC around vcmi
   through 10 MΩ.
2. **Gate leakage swamped 1 GΩ bench paths.** Large PMOS gates and off-switch
   leakage (several nA at the fast corner) moved the CMFB node by 150 mV. The
   CMFB node and the boosted plates now use 1 MΩ and the summing nodes 10 MΩ.
3. **A fixed boost ratio gave an 80 mV error at the fast corner.** The real
   ratio there is 0.843, not 0.86. The transient now runs first and its
   boosted level sets the `.op` target.
4. **The phase-1 operating point did not converge.** Nodesets on each
   bootstrapped switch's internal nodes fixed it.
5. **CMFB on the first-stage loads was positive feedback** through two
   inverting stages. The CMFB now drives the second-stage PMOS sources, and
   the first-stage loads are diode-like for common mode through a resistive
   sense.
6. **OTA1 noise was 13.1 µV rms with 1 µm loads.** The input pair grew to
   240 µm² and the loads to L = 1.5 µm, which gave 8.8 µV rms in a scratch
   `.noise` run at typical.
7. **Output common mode moved by ±30 mV across corners** while the loads and
   the drivers had different lengths. Both now use L = 1.5 µm.
8. **Integrator 2's summing node sits above vcmi in operation**, because the
   Cd2 bottom plate steps from vcmi to the DAC common mode each cycle and the
   phase-2 edges lift vocm. A formula for the loop bench's `.op` target missed
   it by 29.5 mV. Each phase's target is now the transient's own mean.
9. **Leakage through 10 MΩ bench paths shifted the OTA1 operating point by
   21 mV at the fast corner.** The summing-node paths are now 1 MΩ, still
   more than two decades below the differential crossover.
10. **The noise figure read 13.6 µV rms** because gate-leakage shot noise was
    referred through the 10 MΩ bench path. The noise run now drives the
    summing nodes through a noiseless resistor equal to T/Cs1.
11. **OTA1 headroom at ff, 85 C and 1.08 V with bcs passives is −37.1 mV**
    against 50 mV in the CI run, at the second-stage PMOS source (VDS
    0.235 V, vdss 0.274 V in a scratch run). Widening every mirror device in proportion reached +20 mV in a
    scratch run. The row stays open.
12. **vocm and vcmi were kicked by up to 0.18 V** by the channel charge of
    integrator 2's long vocm switches into a 15 kΩ, 2 pF divider. The string
    is now 4 × 5 kΩ with 10 pF on each level.

13. **The common-mode margin came from the bench.** ota1_loop and ota2_loop
    now open the bench path to the CMFB node 1 ns into the transient and
    step a common-mode current into both outputs (77 fC a cycle for OTA1,
    38 fC for OTA2, the gross charge that the network draws from each
    output). The response is the difference of a run with and without the
    step, sampled at both phase ends for 21 cycles. With reltol 1e-4 the
    two runs differed by 5 to 15 µV against a 0.4 mV response, which read
    as a 5.8% overshoot and once as a negative decay ratio, so the step runs
    use reltol 1e-5. An overshoot counted from the samples before the peak
    read 7.3%; only the samples after the peak count now.
14. **A CMFB with boosted NMOS switches and a wider output stage** was
    designed on the schematic (commit 3c7efcc, kept in the history and not
    in the tree). Each CMFB switch is a 1/0.5 µm NMOS whose gate is boosted
    0.65 vdd above the level it passes, by five boost circuits inside the
    cell, and the refresh capacitors charge to a diode of one second-stage
    PMOS unit. Every passed voltage kept at least 187 mV of overdrive and
    R·C of at most 2.6 ns at slow and fast, −40 C and 85 C (scratch copies
    of the sweep's devices). Boosting from the cmfb node itself moved the
    output common mode by 20 to 26 mV, because each boost drew about 10 fC
    a cycle from that capacitor-only node. The headroom at ff, 85 C and
    1.08 V went through five attempts: proportional widening (+20 mV, the
    earlier record), Xsrc three times wider (−8.8 mV, the limit moved to
    Xdrv), loads and drivers twice wider too (31.5 mV), L of 1 µm and Xsrc
    four times wider (48.7 mV), and loads 72/1, drivers 234/1 and Xsrc
    260/0.5 (54.7 mV, met, DC gain 54.3 dB at typ against 58.3). That
    design was not taken, for two reasons. The bottom plate of each boost
    circuit is kicked about 85 mV below vss at turn-on, so Xpgon1 and
    Xbotoff see a gate-to-drain voltage 78 to 99 mV above vdd for under
    1 ns at every corner. And the drawn OTA would no longer match it, so
    every bench would lose the extracted OTA.

15. **The clocked common-mode response alternates at slow.** In the CI run
    of commit 5744956 the sampled response of ota2_loop at slow swings by
    25 to 45% of its level from one cycle to the next and decays slowly
    (overshoot rows 17.5% and 70.3% for OTA1 and OTA2), while pm_cm_deg
    reads 68 and 76 degrees. Its ratio is taken over five cycles, so a mode
    that alternates every cycle cancels out of it. The transmission-gate
    CMFB switches, which have no overdrive at ss and −40 C, are the likely
    cause; the boosted-switch design of entry 14 read 0.24% and 0.05%
    there. Entry 16 shows that no mode alternates.

16. **The common-mode margin missed every mode but one.** pm_cm_deg took
    a per-cycle ratio from samples five cycles apart, which mixes the modes
    of the response and cancels one that alternates. meas/cm_step.py now
    finds the poles of the sampled step response by a matrix pencil of
    its first differences and maps each pole to a margin. A real pole p is
    read as the sampled loop k/(z − 1) with k = 1 − p, a complex pole by
    the damping ratio of ln(p). The lowest margin over the modes and both
    phase ends is printed, and cm_decay_per_cycle is the largest |p|. The
    DAC pattern of the two copies differs a little once the step has moved
    the operating point, which leaves a forced component in (−1)^m of
    about 1 µV. A fit that treated it as a mode read it as undamped, so the
    poles come from the sum of neighbouring samples, which cancels it.
    Each response holds a fast pair, complex (0.22 to 0.43 at 79° to
    136°) except for OTA1 at fast, where it is a real pole at −0.29, and
    a slow real mode (0.59 to 0.77). The figures before and after are
    listed in this table, from the runs of section 6.

    | Figure | typ before | typ after | slow before | slow after | fast before | fast after |
    |---|---|---|---|---|---|---|
    | ota1 pm_cm_deg | 76.7 | 57.2 | 68.4 | 55.1 | 77.6 | 49.8 |
    | ota1 cm_decay_per_cycle | 0.598 | 0.723 | 0.585 | 0.773 | 0.678 | 0.727 |
    | ota2 pm_cm_deg | 75.4 | 52.7 | 76.1 | 53.1 | 75.4 | 52.4 |
    | ota2 cm_decay_per_cycle | 0.507 | 0.633 | 0.59 | 0.661 | 0.56 | 0.594 |

    The slowest mode of OTA1 at slow decays by 0.773 a cycle, above the
    0.75 of ota1_cm_decay, so that row is now missed there.

    No mode alternates from cycle to cycle at slow, so entry 15 was wrong.
    The 70% overshoot of OTA2 at slow was its first sample, which the step,
    starting 25 ns before it, had reached only in part, counted as the
    largest excursion on the near side against the peak one cycle later.
    The overshoot is now the peak past the final value against the whole
    step from the cycle before it, the usual definition. It reads 24 to
    46% at every corner (ota1 38.6, 28.3 and 45.9%, ota2 30.5, 23.9 and
    38.0% at typ, slow and fast, from the same runs), against 10%. The
    response rises within a cycle past its final value through the output
    stage, and the SC CMFB then pulls it back through the slow real mode,
    without ringing, so the rows miss by the shape of a two-path loop
    rather than by a small margin.

17. **Resizing the CMFB capacitors trades overshoot against the fast
    pair.** Scratch copies of the ota1_loop run folders with the extracted
    OTA's sense (outp and outn to cmfb) and refresh capacitors resized
    gave the figures in this table (pm_cm_deg, cm_decay_per_cycle,
    cm_overshoot_pct).

    | Sense, refresh (fF) | slow | typ | fast |
    |---|---|---|---|
    | 200, 200 (drawn) | 55.1, 0.773, 28.3% | 57.2, 0.723, 38.6% | 49.8, 0.727, 45.9% |
    | 200, 400 | 55.0, 0.808, 25.5% | | |
    | 400, 200 | 53.5, 0.377, 15.9% | | |
    | 500, 200 | 58.6, 0.615, 12.4% | | |
    | 600, 200 | 59.1, 0.686, 9.9% | 58.9, 0.511, 13.6% | 41.1, 0.508, 16.8% |
    | 800, 200 | 59.4, 0.761, 6.5% | | |
    | 800, 100 | 58.8, 0.849, 0.8% | | |
    | 700, 250 | 59.5, 0.694, 9.4% | 61.2, 0.499, 13.6% | 40.2, 0.528, 16.4% |

    A larger sense capacitor lowers the overshoot, but at fast the fast
    pair moves towards the alternating mode and the margin falls below the
    45 degrees of ota1_pm_cm, and ota1_pm_integration falls by about
    3 degrees at fast under the added output load. No size meets the
    overshoot and decay rows at every corner with ota1_pm_cm kept, so the
    drawn sizes stay.

18. **The output common mode sat 24 to 37 mV below vocm at the end of
    reset at slow** (int1_reset, schematic OTA −24.3 mV, extracted
    −30.7 mV). In reset the outputs are shorted and the differential loop is
    open, so any input offset drives the stages apart. In a scratch run at
    slow Xdrv1 carried 33 µA with its gate at 0.32 V while loadg sat at
    0.40 V, and Xsrc1 carried 194 µA, the rest flowing through the short.
    The mean driver current is then well above the load current copied to
    the drivers, and the CMFB gate must sit about 28 mV below ibias1. A
    reference copied from loadg (one driver finger into one Xsrc finger)
    read −36.7 mV. A diode of two Xsrc fingers fed by one finger of each
    driver, gated by firstn and firstp, follows the mean driver current. It read −4.5 mV on the schematic in a scratch
    run, and 5.9 mV extracted at slow with the capacitor of entry 19.
19. **int1_reset at slow stopped with a timestep too small** 4 ns after
    the release of pd, with the extracted OTA and the new reference. cmref
    had risen to 1.20 V against vdd = 1.08 V. While the first stage starts,
    the replica sinks are off and the refresh capacitors pump charge into
    cmref, which then has only the diode, off above vdd. A scratch copy
    with 200 fF on cmref ran through, so cmref carried two 100 fF MIM
    capacitors to vss, one on each side of the axis.
20. **The clocked common-mode step differs between the schematic and the
    extracted OTA at slow.** With the new reference the schematic read
    2.7% overshoot and 74.8° (scratch run of ota1_loop), the extracted OTA
    12.8% and 45.8°, against 17.5% and 68.4° for the extracted OTA with
    the old reference. These figures were read with the five-cycle ratio
    and the overshoot count that entry 16 replaced.
21. **The boost circuits of entry 14 see more than vdd in more places than
    two.** A scratch bench held one boost circuit of commit debc444 and its
    two 1/0.5 µm switches, with phi and phib from the clock driver of the
    loop benches, the level through 300 Ω and the far plates 0.31 V away.
    The largest voltage between two terminals of any device was 1.160 V at
    slow (Xpgon1 gate to source, the bottom-plate kick), 1.248 V at typ (the
    same) and 1.346 V at fast (Xtogate gate to source as the phase starts,
    with the charged plate at 1.336 V and the gate still at vss). The phib
    line of that driver alone reaches 1.100 V, 1.217 V and 1.333 V. In a
    copy of int1_reset at slow with four boost circuits, the shared header
    node rose to 1.155 V. Without the headers, Xcharge drawing from vdd, the
    largest figures were 1.139 V, 1.232 V and 1.346 V, 14 to 40 mV above the
    phib line. Lifting the bottom plate with a phi-gated NMOS as well moved
    the largest figure at slow to 1.108 V, between the charged plate and the
    gate, and a cascode under the pgate pull-down read 1.375 V at fast. The
    CMFB switches stay transmission gates.
22. **The replica reference of entry 18 cost the common-mode margin, so it
    was taken out again.** With it drawn, and an NMOS enable under each
    sink so that the sink path keeps two off devices in power-down (without
    them pd_current read 0.546 µA at fast, with them 0.223 µA), the
    extracted OTA read reset_out1_cm 9.1 and 2.2 mV at slow and typ, but
    ota2_pm_cm 44.6, 45.3 and 46.6 degrees and ota1_pm_cm 45.7, 48.5 and
    48.5 degrees at slow, typ and fast, against 53.1 and 55.1 degrees at
    slow without it, with the overshoot at 43 to 53% (`signoff sim`, pole
    method of entry 16). The sinks take their gates from firstn and firstp,
    which the Miller capacitors tie to the outputs, so cmref follows the
    output common mode within a cycle and closes a second path round the
    CMFB that works against it. int1_reset at fast then stopped on a step
    too small at 0.72 µs. The reference is ibias again, and reset_out1_cm
    stays open at slow after three attempts (the reference moved by a fixed
    −28 mV in a scratch copy, the loadg replica, and this one). A replica
    whose level is filtered well below the clock rate is the next attempt.

23. **Splitting the CMFB-driven sources halved the common-mode overshoot
    but did not reach 10%.** The reading of entry 16 was checked first. In
    an `.op` of ota1_loop at typ, Xsrc1 and Xsrc2 have 174 fF of gate
    capacitance each, and the extracted cmfb node has about 45 fF more to
    fixed nodes. The sampled peak falls at the end of the first phase 2,
    where the refresh capacitors add to the sense capacitors. Within a
    cycle cmfb then follows the output by α = (Csense + Crefresh) /
    (Csense + Crefresh + Cg), and the output moves by (G0 + gm) / (G0 + α gm)
    times its final value, with gm = 1.9 mS for one Xsrc and G0 of about
    0.1 mS for the other output conductances. That gives 42% against the
    38.6% read. A scratch copy with 350 fF added from cmfb to vdd read
    69.7%, and the overshoot times the sense capacitance in the table of
    entry 17 is nearly constant (154 and 163 fF at typ for 200 and 600 fF).
    The reading holds, with the refresh capacitors counted beside the
    sense capacitors.

    Each Xsrc was then split into 6 fingers on cmfb and 7 fingers
    (28/0.5 µm, Xfix1 and Xfix2) on ibias. At balance both carry the same
    current, because the SC CMFB sets cmfb to ibias there. The relation
    above predicts 21% at typ, and 21.8% was read. The gain of the CMFB
    falls with Cg, so the final common-mode error of the step doubled
    (1.24 against 0.61 mV at typ), the fast pair moved to 0.26 to 0.50 a
    cycle, and a slow mode of 1 to 8% of the final value read 0.78 to 0.97
    a cycle. reset_out1_cm doubled, because cmfb must move 13/6 times as
    far to supply the extra driver current of entry 18, and reset_out2_cm
    reached 21.8 mV at fast. With 3 of 13 fingers on cmfb the response
    rang (0.50 at 90°) and read 19.2% and 43.8° at typ. The figures with
    6 fingers on cmfb and with the drawn OTA are listed in this table. All
    are scratch runs on copies of `signoff sim` run folders (`-j 1
    --samples 0`) with the extracted OTA edited in cells.spice, and
    ota_headroom reads the 6-finger part alone.

    | Figure | typ drawn | typ split | slow drawn | slow split | fast drawn | fast split |
    |---|---|---|---|---|---|---|
    | ota1 pm_cm_deg | 57.2 | 48.5 | 55.1 | 47.8 | 49.8 | 50.2 |
    | ota1 cm_decay_per_cycle | 0.723 | 0.971 | 0.773 | 0.497 | 0.727 | 0.886 |
    | ota1 cm_overshoot_pct | 38.6 | 21.8 | 28.3 | 20.6 | 45.9 | 24.4 |
    | ota1 pm_integration_deg | 71.3 | 71.3 | 74.1 | 74.1 | 66.5 | 66.5 |
    | ota2 pm_cm_deg | 52.7 | 50.3 | 53.1 | 52.0 | 52.4 | 49.9 |
    | ota2 cm_decay_per_cycle | 0.633 | 0.780 | 0.661 | 0.963 | 0.594 | 0.689 |
    | ota2 cm_overshoot_pct | 30.5 | 17.0 | 23.9 | 14.7 | 38.0 | 20.0 |
    | reset_out1_cm_error_mv | 12.3 | 29.1 | 30.7 | 62.1 | 4.8 | 16.3 |
    | reset_out2_cm_error_mv | 7.7 | 18.7 | 7.7 | 16.8 | 8.3 | 21.8 |
    | headroom_min_mv | 16.6 | 15.2 | 72.5 | 70.8 | −37.2 | −38.3 |
    | int1 settle_ns | 22.0 | 22.3 | 32.2 | 32.9 | 16.0 | 16.1 |

24. **Shorter CMFB-driven sources with larger sense, refresh and
    first-stage capacitors met the overshoot, and the decay rows then read
    slow modes outside the CMFB.** Scratch runs of attempt 2 showed two
    more causes. The fast complex pair is the first-stage common-mode loop
    (loadg through Rcm, about 73 ns with the load gates), not the SC CMFB.
    With Xccm1 and Xccm2 at 370 fF (15.8 µm square) instead of 37 fF it
    became two real poles (0.25 and 0.29 at typ), the overshoot fell to
    27.1% and ota1 pm_integration_deg to 67.7 degrees. The slow mode follows
    the summing-node common mode of integrator 1, which relaxes by about
    Ci1 / (Ci1 + Cs1) a cycle. With the bench summing-node paths at 2 kΩ
    instead of 1 MΩ it fell from 0.72 to 0.56 at typ, while an ideal tail
    current left it at 0.723. The sense capacitors also settle 0.12 mV from
    the reference relation for 0.49 mV at cmfb, because about 45 fF on
    refbp and refbn (24 fF of it to the four clock lines) is charged to
    ibias in every phase 1 and pulls cmfb towards it.

    Attempt 3 keeps all 13 fingers on cmfb and lowers Cg at the same
    current. Xsrc1 and Xsrc2 are 39/0.35 µm, which carries 98, 95 and 101%
    of the current of the 0.5 µm unit at typ, slow and fast with about half
    its gate capacitance. The sense and refresh capacitors are 400 fF and
    Xccm1 and Xccm2 are 370 fF. Both overshoot rows are met at every
    corner, and the responses settle within 2% after the first cycle. The
    decay rows then read modes of 1 to 7% of the final value, and
    ota2_pm_cm reads 44.1 degrees at slow from two modes of 1.3 and 1.4%.
    Pinning vocm through 10 Ω moved the OTA1 decay at typ from 0.861 to
    0.575, and the summing-node paths at 2 kΩ moved it to 0.659, so these
    modes come from the bias output and the integrator network. The added
    load also slowed int1_settling to 37.8 ns at slow with 0.155% left.
    Without the larger Xccm the same sizes read 8.5 to 17.1% and 44.9
    degrees at typ, and refresh capacitors of 600 fF read 0 degrees at
    slow from an alternating mode of 1.4%. The figures are listed in this
    table, from scratch runs made as in entry 23. The drawn figures are
    those of entry 23. The locked ota2_pm_cm misses at slow and
    int1_settling misses further, so circuit/ and layout/ keep the drawn
    OTA.

    | Figure | typ | slow | fast |
    |---|---|---|---|
    | ota1 pm_cm_deg | 70.7 | 56.9 | 62.5 |
    | ota1 cm_decay_per_cycle | 0.861 | 0.528 | 0.975 |
    | ota1 cm_overshoot_pct | 6.2 | 1.7 | 8.2 |
    | ota1 pm_integration_deg | 67.1 | 69.4 | 62.8 |
    | ota1 pm_hold_deg | 58.8 | 61.4 | 54.4 |
    | ota2 pm_cm_deg | 55.6 | 44.1 | 64.6 |
    | ota2 cm_decay_per_cycle | 0.775 | 0.698 | 0.724 |
    | ota2 cm_overshoot_pct | 3.7 | 0.9 | 6.0 |
    | ota2 pm_deg | 75.7 | 75.6 | 74.6 |
    | reset_out1_cm_error_mv | 14.7 | 36.4 | 2.2 |
    | reset_out2_cm_error_mv | 12.2 | 19.1 | 8.3 |
    | headroom_min_mv | 21.1 | 79.2 | −35.3 |
    | int1 settle_ns | 26.9 | 37.8 | 17.7 |
    | int1 end_error_pct | 0.024 | 0.155 | 0.050 |

## 2 Switches and track-and-hold

1. **Bootstrapped switch turn-off at the slow corner.** Xpgoff was gated by
   the boosted gate, so it stayed off while Xtogate tied Cboost to the
   falling gate. The plate fell to 0.47 V and vdd-to-vss current flowed for
   20 ns each cycle. Xpgoff is now a PMOS from the charged plate to pgate,
   gated by phi.
2. **vcmi switches had 111 mV to 121 mV of overdrive** at the slow corner and
   −40 C, and the integrator-1 summing-node reset had R·C of 8.3 ns. They now
   use L = 0.5 µm, which lowers the threshold by about 0.14 V, and the reset
   switches are wider.
3. **The vocm switches had 50 mV to 133 mV of overdrive** at the slow corner.
   The output-short NMOS now conducts from the lower terminal (40/4 µm in
   integrator 1, 10/4 µm in integrator 2) and the Cs2 vocm switch is
   12/5 µm.

4. **switch_sweep read the extracted bootswitch's threshold from a device
   name** that extraction splits into four fingers, so the overdrive read
   0.6 to 2.2 mV. Each boosted switch's threshold now comes from a
   schematic replica in the bench whose terminals follow the switch through
   controlled sources, and the vocm pair is in the sweep. A quarter-size
   boost capacitor in a scratch copy reads −36 mV, so the figure can fail.
   The sweep's copies of the DAC NMOS had also drifted from the cells (3 µm
   and 1 µm against 1.5 µm and 0.5 µm) and were corrected.
5. **tracknhold stopped on a step too small at 61.875 µs at slow**, exactly
   on a phi1 edge after a 3.49 ns step, with every node at a normal level.
   The KLU solver moved the stop to 94.531 µs, again on a phi1 edge. A 2 ns
   step limit, as in the whole-modulator decks, lets every corner finish.

6. **tracknhold took 690 CPU-seconds at typical** (`signoff sim`) against
   8 CPU-minutes a corner. In a 36-sample scratch copy about 80% of the
   370 accepted points of each sample fell on the seven phase edges, so
   the step limit alone saved little (8% from 2 ns to 5 ns). A charge
   tolerance (chgtol) of 1e-13 C, ten times the default, with a 5 ns step
   limit took 1.9 times fewer points. Trapezoidal steps with the same
   tolerance saved another third (309, 309 and 318 CPU-seconds at typ, slow
   and fast), but read 132.2, 128.0 and 109.9 dB, and against a
   trapezoidal run at a tenth of the tolerance (139.75 dB at typ) their
   error held about 0.08 µV in every bin, four times that of gear steps.
   They were dropped. The 5 ns limit did not bring back the stop of entry 5
   at any corner. The figures are listed in this table.

   | Deck | typ | slow | fast |
   |---|---|---|---|
   | gear, default chgtol, 2 ns, SFDR dB | 139.07 | 131.8 | 110.8 |
   | gear, chgtol 1e-13, 5 ns, SFDR dB | 142.03 | 128.59 | 111.40 |
   | tracknhold_fine, SFDR dB | 135.10 | 129.76 | 110.51 |
   | gear, default chgtol, 2 ns, CPU-seconds | 690 | | |
   | gear, chgtol 1e-13, 5 ns, CPU-seconds | 453 | 443 | 443 |
   | tracknhold_fine, CPU-seconds | 1486 | 1677 | 1520 |

   The slow and fast figures of the first row are from the CI run of
   commit 5744956, the others from `signoff sim`. tracknhold_fine runs gear
   steps at reltol 1e-5, chgtol 1e-14 and a 1 ns limit. At fast, the worst
   corner, the largest spur of both runs is the third harmonic, and the
   sign-off deck reads 0.89 dB above the fine run. At typ and slow the
   third harmonic agrees within 0.1 dB and 0.3 dB (−145.75 against
   −145.82 dBc, −129.52 against −129.76 dBc). The second harmonic there is
   only 0.05 µV to 0.2 µV and moves by 3 dB to 7 dB with the step control
   alone, so the SFDR moves by 6.9 dB at typ and 1.2 dB at slow. The deck
   with the default tolerance is 4.0 dB from the same fine run at typ.

7. **The bootstrapped switch puts more than vdd across two of its
   devices.** Scratch copies of the tracknhold run folders of the CI run of
   commit 6b4a928 (extracted bootswitch, 24 samples after a lead of 4, all
   nodes written) read the largest voltage between drain, gate and source
   of each device after 300 ns. Xtogate (drain to source) and Xcharge (gate
   to source) reach 1.463, 1.236 and 1.359 V at fast, slow and typ, 143 to
   159 mV above vdd, and Xpgon1 (gate to source) 1.398, 1.218 and 1.313 V.
   The largest figures come at turn-on, before Xtogate conducts. As phi
   rises, Xpgon1 joins pgate, still at the supply, to the bottom plate
   while Xbotoff is already letting go of it, so pgate's charge lifts the
   bottom plate by about 0.11 V and the top plate with it (1.417 V at
   fast), while the gate node sits at −0.05 V from the phib edge. At the
   next turn-on the bottom plate is kicked to −0.09 V, which puts 1.398 V
   from phi across Xpgon1. Holding the bottom plate at vss until pgate has
   fallen (a locally delayed release of Xbotoff) is the likely mend. The
   same measure is what kept the boosted CMFB switches out (OTA and bias,
   entry 21), so the switch is listed in signoff/pending until it is
   mended.

8. **The bootstrapped switch now stays within the clock line's own level.**
   The bound is the high level that the benches' phase driver (1/2 µm into
   4/8 µm) reaches alone on its 60 fF, vdd plus its own overshoot of 34, 44
   and 16 mV at typ, slow and fast. The clock lines of the benches carry
   that overshoot onto every gate they drive, so no device can be held
   below it. Scratch copies of tracknhold with full-scale inputs (0.4 ±
   0.4 V, 24 samples after a lead of 4, extracted cells, all nodes written)
   were measured after each change. Six faults were found and mended, in
   this order.

   - The bottom plate floated at turn-on, as entry 7 describes. Xbothold
     (24/0.13 µm) now holds it at vss through a 14 kΩ rhigh from phib, and
     lets go 0.3 to 0.8 ns after phib falls. A long-channel pass gate in
     place of the resistor kicked its own output to 1.43 V through its
     channel charge, and a phi-gated inverter kicked it above vdd too.
   - At turn-off Xgoff pulled gatelow to vss before the gate had come down,
     so Xcasc saw up to 1.40 V from drain to source at ss. Xgoff now
     discharges into the bottom plate, so gatelow cannot fall faster than
     the gate, and Xbotoff is twice as wide so that the plate leads.
   - The phib edge pulled the gate 0.05 to 0.10 V below vss at turn-on, as
     Xgoff let go before pgate had fallen. Xghold, gated by pgate, holds
     gatelow until Xtogate turns on. Xghold alone in place of Xgoff left
     the switch on through the off phase at low inputs, because Xpgon2
     then holds pgate at the plate and nothing discharges the gate.
   - topdrain, between Xtopcasc and Xtoppd, floated up to 1.38 V at fast
     by leakage from the boosted plate, and L = 0.5 µm for Xtopcasc made it
     1.44 V. Xtopcasc and Xtoppd now meet at supply.
   - Magic's netlist coupled phi to pgate by 2.7 fF and phib to gatelow by
     4.1 fF, because each device's drain drop ran beside its own gate drop.
     Xpgon1, Xgoff and Xghold are now drawn with the quiet terminal next to
     the gate, which left 0.16 and 1.1 fF. supply then took 3.3 fF from
     phi, so its track moved down beside pgate and it carries 0.2 pF of
     NMOS capacitance (Xsupplycap).
   - Xtogate went from 4 µm to 2 µm, which halves its overlap kick onto the
     gate. With the other changes the boosted overdrive of switch_sweep
     rose by 20 mV at ss (317.8 mV against 297.4 mV at −40 C).

   The largest voltage between two terminals of any device is listed in
   this table, against the reference line of the same run.

   | Run | typ | slow | fast |
   |---|---|---|---|
   | reference line, V | 1.2332 | 1.1233 | 1.3356 |
   | before, V | 1.3563 | 1.2419 | 1.4669 |
   | after, V | 1.2257 | 1.1119 | 1.3352 |

   The schematic cell, without wiring capacitance, reads 17 to 36 mV above
   the reference, mostly pgate's kick from phi. tracknhold now prints
   stress_margin_mv, the reference less the largest device voltage of both
   switches, judged by the row bootswitch_stress (at least 0). Its figures
   from `signoff sim` are listed in this table, before on a copy of commit
   1c88428 with the same deck, whose pair list follows that cell.

   | Figure | typ before | typ after | slow before | slow after | fast before | fast after |
   |---|---|---|---|---|---|---|
   | stress_margin_mv | −123.36 | 9.39 | −112.89 | 15.31 | −129.07 | 1.42 |
   | sfdr_db | 141.54 | 143.17 | 128.60 | 130.28 | 111.35 | 113.67 |

   The gate now rises within 0.9 ns of phib and falls to the input plus
   0.2 V within 0.6 ns of phi at ss, against 0.67 ns and 0.20 ns before,
   well inside the 1.3 ns non-overlap gap at fast. The drawn cell grew from
   59.0 × 15.0 µm to 79.1 × 17.2 µm and integrator1 from 90091 µm² to
   91471 µm², and `signoff run signoff/integrator1.toml` passes. The margin at fast is
   1.4 mV, the size of the difference between a loaded line and the
   reference, so a later change to the switch or the clock driver will
   show there first.

9. **vocmswitch had the same stress and takes the same mend.** A scratch
   bench of the schematic cell passing vdd/2 (2.5 kΩ and 10 pF) to two
   0.5 pF plates, which ideal switches take to x1 (vdd/2 ± 0.31 V) in phase
   1, read 1.492, 1.389 and 1.581 V at typ, slow and fast (Xpgon1, gate to
   source), 245 to 266 mV above its reference line. With Xbothold
   (6/0.13 µm) through 38 kΩ, Xgoff (0.3 µm) into the plate, Xghold, supply
   at Xtopcasc and Xtoppd, and Xsupplycap, the largest figure was still 14
   to 21 mV above the reference, from pgate's kick (45 mV above the
   supply), because the schematic's pgate carries only a few femtofarads.
   A 1/1 µm NMOS from pgate to the bottom plate (Xpgcap), shorted through
   the on phase, brought it to 1.0, 1.5 and 2.0 mV below the reference.
   The gate now rises within 0.7 ns of phib and falls within 0.42 ns of
   phi at ss, against 0.46 and 0.10 ns before, and the boosted level is
   within 10 mV of what it was.

10. **The loop benches lost their operating point with the new switch.**
    With the turn-on hold, the integration-phase .op of ota1_loop at slow
    failed gmin and source stepping and fell back to a transient operating
    point that had not finished after 12 minutes (the transient before it
    took about a minute). Starting guesses for each switch's supply, hold
    and gatelow nodes in ota1_loop, ota2_loop and ota_headroom let it
    converge at once. `signoff sim` then read ota1_pm_integration 74.04 and
    66.50 degrees at slow and fast, ota2_pm_cm 53.04 and 52.38 degrees,
    ota_headroom 72.5 mV at slow, and int1_reset and int1_settling at slow
    as before (31.4 mV, 32.06 ns).

## 3 Clock generator and quantizer

1. **Quantizer hysteresis.** The NAND latch loaded the StrongARM outputs
   unequally after each decision, and ±0.5 mV inputs were decided wrongly.
   An equal inverter pair was placed between the comparator and the latch.
   It was later replaced by the gated sets of entry 7.
2. **The power-down operating point at the slow corner was singular**
   because gated-logic nodes and unclamped complement lines floated. The
   gated rail is pulled to vss in power-down, all twelve outputs are clamped,
   and the bench sets rshunt.
3. **Power-down current read −0.2 nA** because clk coupled into vdd through
   the PMOS gate-to-well capacitance. The PMOS wells of the gated logic are
   on the gated rail.
4. **The non-overlap gap was 3.9 ns at the slow corner** against 1.9 ns at
   the fast corner, because the RC receiver drove a gate slowly through its
   threshold. The RC is now driven from the loaded phase line into a light
   two-inverter receiver, and the early-phase path is matched gate for gate.
5. **Power-down release gave a 0.3 ns runt on phi1** and an overlap of phi1e
   with phi2e. A copy of pd whose fall is delayed by about 2 ns holds both
   non-overlap gates until the rail has settled.
6. **A minimum-length comparator pair took 3.0 ns at the slow corner.** The
   4/1 µm pair takes 1.46 ns.

7. **Both latch sets were asserted on a slow decision.** Both comparator
   nodes sat near 0.6 V, under the inverter thresholds, so both sets went
   low and the latch was released balanced. A whole-modulator run with a
   -3 dBFS sine stopped there at typical with a step too small, and a
   scratch run with both comparator nodes forced equal through phi1 left
   dout at 0.79 V and 0.69 V at the DAC instants. Each set is now asserted
   only while its own node is below a low-threshold inverter (0.44 V at ss)
   and the other node is above a skewed NAND input (0.57 V at ss), so a
   balanced or slow comparator asserts neither and dout keeps its last
   level. With the same forcing the sets stay above 94% of vdd.
8. **The latch could start balanced after power-down.** It is now cleared
   to dout low while rst is high, with dummies on the other side.
9. **The gated sets gave 10 µV to 15 µV of hysteresis** (`signoff sim
   quantizer_decision --samples 20` at typical, scratch runs of sample 11),
   because the NAND's inner node held the last decision. The NMOS of the
   high input now sits at the bottom of the stack and the node empties in
   every reset. The hysteresis fell to 3 µV to 6 µV.
10. **One trip-point search step stopped on a step too small** 1 µV from the
    trip point of mismatch sample 7, with dout valid. The quantizer bench
    sets vntol to 1e-7 V, below the 2.4 µV search resolution.
11. **A bench `when` measure counted from an assumed prior state** and found
    the next clock's edge. The prior state is now measured at each strobe
    rise.

## 4 Whole modulator

1. **Gear steps at reltol 1e-4 took 150 s for 18 clocks** in a scratch run at
   typical, so a fast-mode run
   of 128 clocks would take about 18 minutes against a 6-minute budget.
2. **At reltol 1e-3 the run stopped on a step too small** with gear and with
   trapezoidal steps, at random times between 0.4 µs and 5.7 µs. The
   whole-modulator decks use trapezoidal steps at 1e-4 with a 5 ns step
   limit, which took 12.7 minutes for a fast-mode run at typical in a
   scratch run.
3. **The slow-corner fast-mode run stopped on a step too small at 193 ns**,
   while the quantizer regenerated from an input that the reset holds at
   exactly zero. A 2 fF imbalance in a scratch copy let the same run pass
   the whole reset, which confirmed the cause. The quantizer now takes rst
   and switches its tail off while rst is high, so it never resolves a
   balanced input (its latch is now cleared in reset, entry 3.8). The run then
   stopped at 9.8 µs, on a decision in normal operation. With rshunt at
   1e13 Ω (0.1 pA per volt on each node) it completes at the slow corner
   with 60 ones of 96.
4. **Integrator 2's top plates and Cd2 bottom plates swung to −0.49 V and
   −0.62 V** after every phase 2 (scratch run of the fast-mode deck, 28
   clocks at typical). phi2e opens the top plates, then phi2 turns off the
   12/5 µm vocm switches, whose channel charge lands on a plate group that
   floats on about 25 fF. Swapping the two phases (vocm switch on phi2e)
   left −0.10 V, because the slow phi2e edge under 1.3 pF of gate kept the
   switch on into phi2. A bootstrapped pair of 0.5/0.13 µm switches with one
   shared boost capacitor (vocmswitch) left −0.08 V, now set by the x1
   switch at the end of phase 1 (0.37 V of kick at x1 = 0.75 V). A grounded
   100 fF on each top plate of integrator 2 divides every kick by five, and
   the lowest plate voltage of integrator 2 became −21, −14 and −30 mV at
   typ, slow and fast (scratch runs). Integrator 1's DAC NMOS went from
   3 µm to 1.5 µm, which moved its bottom plates from −96 mV to −69 mV at
   typical.
5. **The power-down operating point failed at the fast corner.** The
   power-down benches now start from 0 V on every node (uic), and the
   powerdown bench uses gear steps, because trapezoidal steps stopped on a
   step too small at 254 ns while the supply came up.
6. **The settling measure took the end of the phase before its start**,
   because it searched for the fall of phi2e from the release of rst. It now
   searches from the rise.
7. **The sequencer in d_cosim ran at twice the clock.** The input bridge had
   a band between two thresholds, which gives an unknown state on every
   edge, and Icarus takes both 0 to x and x to 1 as a rising edge. ready then
   came 16 clocks after the release of pd instead of 32. The bridge now has
   one threshold at half the supply.
8. **The reference-droop measure gave no figure**, because ngspice's `meas
   avg` does not take a differential `v(vrefp, vrefn)`. The decks now form
   the difference with `let` first.
9. **Reltol 1e-3 stopped the fast-mode run on a step too small** at a phi2
   edge at every corner (0.57 µs to 9.8 µs), with the DAC select lines
   ringing from step to step, also with itl4 = 100, gear steps, looser
   abstol and vntol, or xmu = 0.4 (scratch runs at the fast corner). At
   5e-4 a 20-clock scratch run passed, but the whole runs stopped the same
   way at 0.57 µs, 5.9 µs and 2.2 µs at typ, slow and fast (`signoff sim`).
   The whole-modulator decks stay at 1e-4, about 11 CPU-minutes a run.
10. **The int1_settling reference run needed its own step limit.** With the
    0.05 ns step of the real run, the phase four times as long took most of
    the bench's time, so it runs with steps of up to 2 ns, because only the
    end of its phase is read.

11. **Looser step control still stops the fast-mode run.** In a 40-clock
    scratch copy of modulator_dc_fast at typical (16 of reset, 24 after),
    89% of the CPU time is device load. The deck takes 255 s for 16447
    accepted and 6619 rejected time points, about 410 accepted points a
    clock. trtol = 25 stopped it at 0.84 µs, reltol 3e-4 at 1.12 µs, and
    both with xmu = 0.45 earlier still. A 10 mΩ series resistance in the
    board capacitors of vdd and the references let trtol = 25 finish the
    40 clocks in 168 s, and whole runs at typ and slow (`signoff sim`,
    12.0 and 10.7 CPU-minutes, 60 ones each), but the fast-corner run
    stopped at 1.74 µs. Gear steps at 1e-3 with chgtol = 1e-12 took only
    70 points a clock and stopped at 2.40 µs; gmin = 1e-10, rshunt = 1e10 Ω
    and first-order gear stopped earlier, and itl4 = 40 changed nothing.
    Every stop names node vdd, also with the supply resistance at 1 µΩ,
    so the named node is not where the iteration fails. The decks stay at
    trapezoidal steps, reltol 1e-4 and a 2 ns step limit.

12. **int1_settling compared against a run whose whole clock was four
    times slower**, so the two runs started 106 mV apart. Only the measured
    phase is stretched now. The recovery of the 10 nF reference capacitors
    from a `uic` start (vrefp 794.6 mV rising to 797.3 mV) then read as a
    settling tail at typical, until the bench started them charged. The
    summing-node error of about 577 µV is a finite-gain error, the same in
    both runs.
13. **reset_out1_cm reads 24 mV at slow with the schematic int1_network
    too** (23.9 mV against 24.2 mV extracted). At the end of reset OTA1's
    CMFB gate sits 28.4 mV below ibias1, because the output stage needs
    that gate voltage to carry the drivers' current, and the CMFB only
    shifts levels through capacitors. A scratch copy with the reference
    moved by −28 mV gave +2.5 mV. The mend belongs in the OTA (a reference
    from a replica of one output-stage unit).

14. **The stops under looser step control come after one long step through
    a delay-line receiver.** In scratch copies of modulator_dc_fast at
    typical (4 clocks of reset), an ideal vdd source with chgtol = 1e-13
    took 9804 points for 44 clocks against 26654 at the deck's settings
    (121 s against 226 s). Over the whole 118 clocks it stopped at 6.04 µs.
    chgtol = 5e-14 stopped at 6.55 µs, and 10 mΩ, 0.1 Ω or 1 Ω in series
    with the 10 nF reference capacitors, ideal references, itl4 = 50 (the
    same stop to the picosecond), gear steps, and linear resistors in place
    of the clock generator's rppd all stopped between 0.41 µs and 6.04 µs.
    Each stop comes about 3 ns after a bench-clock edge, after the step has
    grown along the RC ramp of the phase-2 read-back (f2r) to 260 or 360 ps
    and its receiver has flipped 0.6 V within that one step. The iteration
    then fails at every smaller step down to 2.5e-21 s. The named node is
    the first in ngspice's order (vdd with the board network, vrefp with an
    ideal supply, also with ideal references), not the node that fails. The
    decks keep trapezoidal steps at reltol 1e-4 with chgtol at its default,
    so the fast-mode run stays at about 13 CPU-minutes on a loaded machine
    against the plan's 6.
15. **The reset preamble of the DC decks went from 16 clocks to 4.** The
    operating point already holds the bias, and the 16 discarded outputs
    stay. A scratch run of modulator_dc_fast at typical with 4 clocks of
    reset read 60 ones of 96 (60 with 16), a plate minimum of −33.58 mV
    (−33.61) and a reference droop of 286 µV (288), with the first 29
    outputs identical, for 809 CPU-seconds against 836. The precise-mode
    deck with 4 clocks of reset read 60 ones and a droop of 143.2 µV in
    864 CPU-seconds (`signoff sim`, typical).
16. **powerdown ran with a 0.5 ns step limit**, because ngspice takes the
    print step as the limit when the deck gives none, and it took 94.5
    CPU-seconds at typical. With a 20 ns limit it took 73.6, 49.7 and 59.7
    CPU-seconds at typ, slow and fast (`signoff sim`), and idd_ua read
    0.01975, 0.01943 and 0.2020 µA against 0.01984 µA at typ before and
    0.020 and 0.202 µA in the CI run of commit 5744956. Scratch runs at
    typical with 2 ns and 5 ns limits read 0.01975 and 0.01984 µA, so the
    differences are numerical noise on a current a hundred times below its
    limit.
17. **power ran 72 clocks for a 32-clock average** and took 413
    CPU-seconds at typical. A scratch copy of the wakeup run at typical
    wrote the supply current and voltage for 70 clocks after enable. Every
    8-clock window from 4 clocks after the release of rst to the end of
    that run gave a power within 0.03% of the 30-clock mean after ready
    (1.3572 mW), while windows opening 1 to 3 clocks after the release
    were 0.03% to 0.09% low. The bench now averages 8 clocks, one period of
    the 5/8 pattern, from 4 clocks after the release of rst, and reads
    1.3568 mW in 189 CPU-seconds (`signoff sim`, 1.357 mW in the CI run).
    With the window opening 6 clocks after the release it read 1.3570 mW
    in 180 CPU-seconds, so the share of 3 CPU-minutes is met only within
    the spread of CPU time on a shared machine.
18. **wakeup stays above its share of 3 CPU-minutes.** The run now ends
    67 clocks after enable, 1.3 clocks after the 32nd dclk rise after
    ready, in place of 70. It took 411, 403 and 407 CPU-seconds at typ,
    slow and fast (`signoff sim`) against 412 at typ before (scratch run),
    a saving smaller than the spread of CPU time on a shared machine. Every
    figure is unchanged at every corner except ready_bias, whose late
    window moved 3 clocks earlier (0.0042%, 0.032% and 0.0072% at typ, slow
    and fast). In a 22-clock scratch copy at typical (8955 accepted and
    3521 rejected points, nearly all on clock edges), a 5 ns step limit
    saved 3% of the points, and chgtol = 1e-13 stopped the run at 1.70 µs
    on a step too small that named node vdd.
19. **ready_out1_cm was not judged at typical.** The figure is 0.083 mV,
    and `signoff sim` reported it as not measured, taking it for a value
    printed without its unit's prefix. The wakeup bench now lists it in
    as_printed, since the deck prints millivolts.

## 5 Layout

1. **LVS failed on the ideal wire capacitors** of the drawn schematics. The
   Cwire lines of bootswitch and int1_network were removed.
2. **The boosted node of bootswitch carried 31 fF of wiring** against 4 fF
   estimated, because its tracks ran the whole channel beside boostbot.
   The boosted well now sits next to Xmain, and gate and boosttop use the
   lowest tracks with one empty track above them, which gave 15 fF.
3. **Metal1 on one side of the boosted-well ring only** failed LU.d (more
   than 6 µm from a tap contact) and was reverted.
4. **Metal3 tracks with a single drop failed the minimum area rule** (0.144
   µm²). Tracks are at least 0.6 µm long.
5. **The spine order put sumn beside outp** (22.7 fF against 7.1 fF for
   sump to outn). vss now runs between the top-plate and bottom-plate
   spines and the band order alternates row by row, which left 9.4 fF and
   10.9 fF. vss shields cut the coupling further but added 45 fF to sump and
   90 fF to outp alone, an unequal OTA load, so they were dropped.
6. **Two `signoff sim` runs of one bench share a folder**, and the second
   stops with an error. Each needs its own `--out`.
7. **The input-pair rings were drawn 58 µm too wide**, because the strip
   positions read from the placed PCell were already absolute and the
   origin was added again. DRC and LVS passed, and only the picture showed
   it.
8. **outp and outn ran either side of cmfb with unequal spans** (48.6 fF
   against 27.1 fF). The mirrored zp and zn tracks now sit between them
   (14.1 and 15.1 fF). The refap to refbp coupling is 37.5 fF against
   20.0 fF on the n side, which touches only the common-mode loop and was
   left.
9. **Magic's netlist has one device a finger with numbered names.** The OTA
   went from 34 transistors to 151, the fast-mode modulator run took 1530
   CPU-seconds at typical against 954 with the fingers merged, and every
   bench probe of a device parameter lost its device. make layout now
   merges the fingers back (layout/merge_extracted.py) and names each
   merged device after the one schematic device that it matches.
10. **A schematic-only fault patch changed nothing once the OTA was
    extracted**, because the benches simulate the layout. The Miller
    capacitor fault now patches the layout script too and rebuilds it.
11. **The replica reference of OTA entry 18 was drawn without moving the
    core** (commit 3a8395e, taken out again with it). Xcmsinkp and
    Xcmsinkn sat in the driver groups beside the loads, mirrored, and the
    100 fF cmref capacitors closed each capacitor row, with their DEVICES
    rows apart from the Miller capacitor rows so that
    tests/faults/ota_miller_cap.patch still applied. DRC and LVS were
    clean with the sink enables added.

## 6 Bench run time

The CPU times below are single-threaded user seconds of `signoff sim` at
the corner named, on the shared 8-core machine, where the same run varies
by about 10% from one load to another.

1. **The block benches took about 60 CPU-minutes against 20.** At typical
   ota1_loop and ota2_loop took 168 and 188 s, int1_settling 240 s,
   int1_reset 162 s, clock_timing 170 s, bias_startup 46 s and
   ota_headroom 40 s, each at three corners. The benches with the clock
   generator spend nearly all their steps on clock edges (int1_reset
   took 830 time points a clock), so a step limit helps only the benches
   whose waveforms rest between edges.
2. **The OTA loop benches ran two transients at reltol 1e-5**, 88 s each,
   because two runs take different time steps after the step and differ
   by 5 to 15 µV at 1e-4. Both copies of the bench now sit in one matrix,
   one with and one without the step, so they share every time step. At
   reltol 1e-4 their difference matched the two runs at 1e-5 within
   0.3 µV in every sample. The step now starts in cycle 2 and 13 cycles
   follow it, against 21, which moved pm_cm_deg by less than 0.1 degree
   and the decay by 0.002 in a truncated 21-cycle record.
3. **Trapezoidal steps with chgtol = 1e-13 stopped int1_reset at 61 ns**
   on a step too small at node vdd, which carries the board network.
   Trapezoidal steps at the default chgtol ran at every corner, and at
   reltol 2e-4 took 7000 time points against 13300 for gear steps at
   1e-4.
4. **Six clocks of reset before the int1_settling step moved settle_ns
   by 0.4 ns at slow** (31.79 ns against 32.18 ns). In int1_reset the
   output common mode of integrator 1 is still 140 mV from vocm after 6
   clocks, 14.5 mV after 12 and 12.4 mV after 16, so the step began from
   another operating point. The bench keeps 12 clocks, and int1_reset
   keeps its 16, because its figure moves by 2 mV between 12 and 16.
5. **A 2 ns step limit in the int1_settling reference run alone** left
   the two runs 346 µV apart at the step at typical and 846 µV at slow,
   where they had agreed within 1 µV. Both runs keep the 0.5 ns limit.
6. **A boosted-plate path was suspected for the slow common-mode mode.**
   The 0.72 mode of OTA1 at typical stayed within 0.001 with the four
   bench-only boosted-plate paths at 1 TΩ in the transient, so the mode
   is the circuit's own. Section 1, entry 24, traces it to integrator 1's
   summing-node common mode and vocm rather than the CMFB.
7. **Reltol 4e-4 stopped int1_reset at 842 ns** on a step too small at
   node vdd (trapezoidal steps, typical). In int1_settling it ran, but
   moved end_error_pct from 0.0379% to 0.0345% for 15% less time. Both
   benches went to 2e-4, which ended at every corner.
8. **Trapezoidal steps at reltol 2e-4 stopped int1_settling at two
   crossings** (ff, −40 C, 1.32 V at 60.5 ns and tt with wcs passives at
   374 ns, step too small, `make crossings`). With gear steps at 1e-4
   both ran (14.27 and 24.49 ns), so int1_settling is back at gear steps
   at 1e-4, about 230 s a corner.

The changes and the CPU time of each bench are listed in this table. The
fast-corner times before are those of ota1_loop and clock_timing, and the
typical time for the other benches. quantizer_decision (23 runs of 8.7 to
9.9 s), ota_offset (20 runs of 1.7 s) and switch_sweep (3 runs of 9 s) are
unchanged.

| Bench | Change | typ before, s | typ, slow, fast after, s | All corners before, s | All corners after, s |
|---|---|---|---|---|---|
| ota1_loop | two copies in one transient at reltol 2e-4 with trapezoidal steps, 15 clocks against 2 × 25 at 1e-5 | 168 | 64, 63, 67 | 539 | 194 |
| ota2_loop | the same | 188 | 62, 63, 65 | 586 | 190 |
| int1_settling | none kept (entry 8) | 240 | | 729 | 729 |
| int1_reset | trapezoidal steps at reltol 2e-4, 2 ns step limit | 162 | 103, 113, 97 | 511 | 314 |
| clock_timing | reltol 2e-4, 2 ns step limit against 0.2 ns, 72 load devices merged into 26 with m | 170 | 88, 90, 85 | 514 | 264 |
| bias_startup | 2 ns step limit against 0.2 ns | 46 | 9, 8, 8 | 145 | 25 |
| ota_headroom | 2 ns step limit against 0.1 ns | 40 | 26, 29, 24 | 123 | 78 |
| quantizer_decision, ota_offset, switch_sweep | none | | | 261 | 261 |
| Total | | | | 3408 (56.8 min) | 1787 (29.8 min) |

The figures of the rows before and after are listed in this table, typical
and slow from `signoff sim` runs of commit 3a888ed and of this change. The
fast figures before are from scratch runs of the old decks (ota1_loop,
clock_timing) or from the CI run of commit 5744956.

| Figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ota1 pm_integration_deg | 71.278 | 71.278 | 74.050 | 74.050 | 66.502 | 66.502 |
| ota1 pm_hold_deg | 63.854 | 63.854 | 66.800 | 66.800 | 58.940 | 58.940 |
| ota1 op_out_cm_error_mv | 11.322 | 11.274 | 11.164 | 11.172 | 15.548 | 15.586 |
| ota1 op_sum_cm_error_mv | 0.305 | 0.307 | 0.164 | 0.159 | 2.148 | 2.151 |
| ota1 op_boost_error_mv | 0.227 | 0.227 | 0.013 | 0.014 | 10.04 | 10.04 |
| ota1 cm_overshoot_pct | 0.470 | 0.960 | 17.50 | 17.38 | 0.542 | 1.170 |
| ota1 noise_in_uv | 9.131 | 9.131 | 8.256 | 8.256 | 9.659 | 9.659 |
| ota2 pm_deg | 78.815 | 78.815 | 78.975 | 78.975 | 77.6 | 77.563 |
| ota2 op_out_cm_error_mv | 6.772 | 6.777 | 9.658 | 9.668 | 8.9 | 8.879 |
| ota2 op_sum_cm_error_mv | 0.208 | 0.209 | 0.103 | 0.099 | | 1.153 |
| ota2 op_boost_error_mv | 0.224 | 0.223 | 0.014 | 0.013 | | 10.01 |
| ota2 cm_overshoot_pct | 9.436 | 9.462 | 70.27 | 67.11 | 0.42 | 0.569 |
| int1 settle_ns | 22.039 | 22.086 | 32.181 | 32.198 | 16.0 | 16.213 |
| int1 end_error_pct | 0.0389 | 0.0379 | 0.0334 | 0.0353 | 0.050 | 0.0500 |
| reset_tail1_margin_mv | 244.15 | 244.15 | 172.13 | 172.21 | 319 | 319.08 |
| reset_tail2_margin_mv | 328.07 | 328.13 | 230.85 | 230.81 | 430 | 430.10 |
| reset_out1_cm_error_mv | 12.372 | 12.344 | 30.683 | 30.659 | 4.8 | 4.779 |
| reset_out2_cm_error_mv | 7.703 | 7.676 | 7.704 | 7.703 | 8.3 | 8.260 |
| gap12_ns | 1.7508 | 1.7479 | 2.6557 | 2.6459 | 1.3095 | 1.3076 |
| gap21_ns | 1.7182 | 1.7164 | 2.6030 | 2.5876 | 1.2866 | 1.2848 |
| gap_max_ns | 1.7517 | 1.7482 | 2.6561 | 2.6486 | 1.3099 | 1.3081 |
| early_lead1_ns | 0.8745 | 0.8710 | 1.2864 | 1.2860 | 0.6662 | 0.6628 |
| early_lead2_ns | 0.6870 | 0.6861 | 0.9246 | 0.9267 | 0.5249 | 0.5242 |
| early_lead_max_ns | 0.8749 | 0.8714 | 1.2887 | 1.2891 | 0.6665 | 0.6641 |
| dout_setup_ns | 38.380 | 38.392 | 37.697 | 37.717 | 38.565 | 38.571 |
| bias settle_us | 0.06821 | 0.06790 | 0.08002 | 0.07967 | 0.056 | 0.05513 |
| ota_headroom headroom_min_mv | 16.613 | 16.612 | 72.497 | 72.497 | −37.2 | −37.161 |

The common-mode margin and decay changed with their method (section 1,
entry 16). The group still takes about 30 CPU-minutes against the 20 of
the plan. int1_settling, int1_reset and clock_timing hold 1040 s of it, and
nearly all of their steps are clock-generator edges in the 12 to 34 clocks
that their figures need.

9. **Where the whole-modulator run spends its time.** A 30-clock scratch
   copy of modulator_dc_fast at typical (4 clocks of reset, 26 after),
   run alone, took 218 CPU-seconds: 12837 accepted and 5227 rejected time
   points, 70579 Newton iterations (5.5 a point) on 1911 equations, and
   184 s of it in loading the devices (`rusage all`). The deck holds
   about 476 MOSFETs, 227 of them in the clock generator, and an
   iteration, which evaluates every one of them, takes about 3.1 ms. Of the 430 accepted
   points a clock, 380 fall in the two windows of about 6 ns after the
   bench-clock edges, at a median step of 19.5 ps. Only 71 steps follow
   a cut to an eighth, so nearly every rejection is a truncation-error
   rejection, not a Newton failure. The same copy took 3.3 ms an
   iteration with two other runs beside it and 4.3 to 4.7 ms with six,
   so the CI figure on 8 busy cores is up to 40% above a quiet machine.
10. **Looser steps still stop on the read-back receivers.** These scratch
    copies ran with a 2 ns step limit.

    | Deck | Change | Result |
    |---|---|---|
    | modulator_dc_fast, 30 clocks | reltol 1e-3, trapezoidal | stops at 0.34 µs |
    | | reltol 1e-3, gear | stops at 1.04 µs |
    | | reltol 1e-3, xmu = 0.45 | stops at 0.41 µs |
    | | reltol 3e-4, trapezoidal | runs, 48359 iterations (−31%) |
    | | reltol 3e-4, gear | runs, 65955 iterations |
    | | reltol 1e-3, linear R and C in the clock generator's delays | stops at 1.31 µs (trapezoidal), 0.41 µs (gear) |
    | | reltol 1e-3, every cap_cmim without its 55 mΩ series resistor | stops at 2.21 µs (trapezoidal), 0.57 µs (gear) |
    | | reltol 1e-3, rshunt = 1e9 | stops at 0.34 µs (trapezoidal), 0.26 µs (gear) |
    | clock_timing alone | reltol 1e-3, trapezoidal or gear | stops at 0.53 µs, 0.88 µs |
    | | the same with KLU, itl4 = 100, no rshunt, rshunt 1e10 to 1e12, gmin 1e-10, abstol 1e-9 or vntol 1e-4 | stops between 0.53 µs and 0.92 µs |
    | | rshunt = 1e9, or linear R and C in the delays (neither alone) | runs |

    Every stop follows one long step of 200 to 300 ps along the RC ramp
    of the f1r or f2r read-back, within which its receiver begins to
    switch, and Newton then fails at every shorter step from that point.
    Changes that let the clock generator alone through move the stop in
    the whole modulator elsewhere, so none is a mend. The decks keep
    reltol 1e-4. reltol 3e-4 ran, but trapezoidal steps at 2e-4 had
    stopped int1_settling at two crossings (entry 8), and
    a stop in one of the fifteen whole-modulator runs would fail CI.

## 7 Sequencer

The entries below come from tests/rtl/sequencer_tb.sv and the flow in
flow/, run with `signoff sim` at typ.

1. **rst fell for one clock with a mode request pending.** The sequencer
   took mode at the first clock of reset and looked at the request again
   only in DISCARD, so a request that came later in reset released the
   integrators for one clock in the old mode before the restart raised rst
   again. The bench's monitor, which requires rst high whenever the
   synchronised request has differed from mode for three clocks, failed 11
   times in its random phase. At the last clock of reset the sequencer now
   starts another 16 clocks of reset instead of releasing rst, and takes
   the new mode at the first of them.
2. **Icarus 13.0 reports a concatenation of known bits as unknown.**
   `$isunknown({pd, rst, mode, ready})` returned 1 with every bit 0 or 1,
   so the bench failed every clock. The bench tests `^{...} === 1'bx`
   instead, and the reset test checks each output on its own.
3. **A mode change reaches the switches without a runt.** `make
   mode-change` (transistors at typical, extracted integrator 1 leaves,
   sequencer in d_cosim, on the commit that added it) asks for precise
   mode 40 clocks after enable, in RUN. rst rose 78.1 ns, one clock,
   before mode fell, and from the request to 48 clocks later the
   narrowest high time of phi1, phi2, phi1e, phi2e, selp and seln was
   36.5 ns (phi2e in fast mode before the change), so no phase narrower
   than a fast-mode phase reached the switches.

## 8 Model

1. **The first slew figure was the input edge.** The slew deck drives a
   differential step onto the input capacitors with a 100 ps edge, and
   the largest slope of the output over the whole window read 5651 V/µs
   for OTA1 at typ (`signoff sim` of the model bench), the step's own
   feedthrough through Cs1 and Ci1 before the OTA acts. The slope is now
   read from 1 ns after the edge, 231 V/µs at typ and 212 V/µs at slow.
2. **OTA2's slew rate was taken with OTA1's bias.** Both OTAs ran in one
   deck copy on ibias1, so the planted quarter-current fault of ibias1 moved
   OTA2's figure too (171 to 78 V/µs at slow). Each OTA now sits in its
   own integrator on its own bias output, both in one transient.
3. **Linear settling does not cost SNDR.** A model run with the loop
   crossover at 5 MHz (3.4% error at the end of the phase) read the same
   SNDR as the ideal loop, because a single-pole error scales every step
   alike and only moves the loop coefficients. Unfinished slewing bends
   the step: 6 V/µs gave 86 dB, 5 V/µs 65 dB and 4 V/µs 34 dB in precise
   mode. The quarter-current fault therefore moves model.sndr_precise_db
   by only 1.0 dB at slow (85.13 to 84.14 dB) and is caught by
   model_settle1 (0.015% to 3.36%).
