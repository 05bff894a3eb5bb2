<!-- ----------------------------------------------------------------------
     design_notes.md    design failures met, with cause and fix
     ---------------------------------------------------------------------- -->

# isoclocksigma design notes

Each entry is a failure met while designing, with its cause and its fix. All
runs are schematic runs made with `signoff sim` at the corner named.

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
