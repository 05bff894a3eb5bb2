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

## 3 Clock generator and quantizer

1. **Quantizer hysteresis.** The NAND latch loaded the StrongARM outputs
   unequally after each decision, and ±0.5 mV inputs were decided wrongly.
   An equal inverter pair now sits between the comparator and the latch.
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
   balanced input and keeps its last decision through reset. The run then
   stopped at 9.8 µs, on a decision in normal operation. With rshunt at
   1e13 Ω (0.1 pA per volt on each node) it completes at the slow corner
   with 60 ones of 96.
4. **Integrator 2's top plates and Cd2 bottom plates swing to −0.46 V and
   −0.61 V** in the first clocks after the start, while the top plates float
   between phi2e and phi1e and the long vocm switches inject their channel
   charge. The junctions of the top-plate switches are then forward biased.
   This is open, and dummy switches or a smaller vocm switch are the
   candidates.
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
