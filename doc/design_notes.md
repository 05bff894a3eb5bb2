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
    there.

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

14. **powerdown ran with a 0.5 ns step limit**, because ngspice takes the
    print step as the limit when the deck gives none, and it took 94.5
    CPU-seconds at typical. With a 20 ns limit it took 73.6, 49.7 and 59.7
    CPU-seconds at typ, slow and fast (`signoff sim`), and idd_ua read
    0.01975, 0.01943 and 0.2020 µA against 0.01984 µA at typ before and
    0.020 and 0.202 µA in the CI run of commit 5744956. Scratch runs at
    typical with 2 ns and 5 ns limits read 0.01975 and 0.01984 µA, so the
    differences are numerical noise on a current a hundred times below its
    limit.
15. **power ran 72 clocks for a 32-clock average** and took 413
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
16. **wakeup stays above its share of 3 CPU-minutes.** The run now ends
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
17. **ready_out1_cm was not judged at typical.** The figure is 0.083 mV,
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
