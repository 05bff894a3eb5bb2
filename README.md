# isoclocksigma

isoclocksigma is the measurement ADC of a microcontroller on IHP SG13G2 at
1.2 V. It is a fully differential, second-order, single-bit switched-capacitor
delta-sigma modulator with bottom-plate sampling, an input capacitor shared
with the feedback DAC, and bootstrapped input switches on both integrators.
From the 12.8 MHz bench clock it runs a precise mode at 6.4 MHz (OSR 160 in a
20 kHz band) and a fast mode at 12.8 MHz (OSR 16 in 400 kHz). Full scale is
1.6 Vpp differential, with references of 0 V and 0.8 V from the board. Every
analog block is hand-written SPICE in sg13_lv MOS with the kit's cap_cmim and
rppd, and the wake-up sequencer is SystemVerilog.

## 1 Block diagram

```
 vinp,vinn ─►[bootswitch]─Cs1─►[ota]─x1─►[bootswitch]─Cs2─►[ota]─x2─►[quantizer]─► dout
                          ▲  Ci1 ┘                   ▲ Cd2 ▲ Ci2 ┘          │
 vrefp,vrefn ─────────────┴──────────────────────────┴─────┘◄── selp/seln ◄─┘
 clk ─►[clockgen: pd gate, ÷1/÷2, non-overlap, drivers]─► phases, dclk
 pd ─►[bias: constant gm on rppd]─► ibias1, ibias2, vcmi, vocm
 enable, mode_request ─►[isoclocksigma_seq]─► pd, rst, mode, ready
```

The loop is x1[n+1] = x1[n] + 0.25 (u[n] − v[n]) and
x2[n+1] = x2[n] + 0.5 x1[n] − 0.25 v[n], so the noise transfer function is
(1 − z⁻¹)². The leaf cells are listed in this table.

| Cell | File | Contents |
|---|---|---|
| ota | circuit/ota.spice | two-stage Miller OTA, PMOS input pair, nulling resistor, switched-capacitor CMFB |
| bootswitch | circuit/bootswitch.spice | bootstrapped NMOS sampling switch |
| int1_network | circuit/int1_network.spice | Cs1 = 1 pF, Ci1 = 4 pF, top-plate, DAC and differential reset switches |
| int2_network | circuit/int2_network.spice | Cs2 = 0.5 pF, Cd2 = 0.25 pF, Ci2 = 1 pF and their switches |
| quantizer | circuit/quantizer.spice | regenerative comparator with long-channel inputs, held while rst is high, SR latch |
| clockgen | circuit/clockgen.spice | pd gate, divider, mode latch, non-overlapping phases, DAC select |
| bias | circuit/bias.spice | constant-gm reference on rppd with start-up, vcmi and vocm |

The parents circuit/integrator1.spice, circuit/integrator2.spice and
circuit/isoclocksigma.spice hold only instances.

## 2 Pins

The pins of the modulator are listed in this table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V | analog and clock supply |
| vinp, vinn | input | 0.4 V ± 0.4 V, common mode 0.35 V to 0.45 V | differential input |
| vrefp, vrefn | input | 0.8 V and 0 V, source resistance at most 20 Ω, at least 10 nF to vss | references |
| clk | input | 12.8 MHz | bench clock, gated by pd at its first gate |
| mode | input | 1 fast, 0 precise | from the sequencer, taken only while rst is high |
| pd | input | 1 powers down | from the sequencer |
| rst | input | 1 resets both integrators | from the sequencer |
| dout, dclk | output | | bitstream, sampled at the rise of dclk |

The reference source resistance is limited because Cs1 draws a charge of
0.4 V × Cs1 × (1 ∓ u) from the reference each cycle. With 100 Ω the mean
droop is 0.064 % × (1 − u²), which makes a third harmonic near −82 dBc. At
20 Ω with 10 nF it falls to about −96 dBc.

## 3 Results

Every figure below comes from the schematic, because no layout is drawn
yet. All are from one whole `signoff run signoff/isoclocksigma.toml`, made by
`.ci/run` on a clean clone of this revision (SIGNOFF OPEN, 36.6 minutes of
wall time). Corners are typ (tt, 1.2 V, 25 C), slow (ss, 1.08 V, −40 C, wcs
passives) and fast (ff, 1.32 V, 85 C, bcs passives). Rows that the
specification asks of an extracted layout are met only on the schematic so
far, and the layout stays open in signoff/pending. The results of the
specification's rows are listed in this table.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| density_fast, ones of 96 | 56 to 64 | 60 | 60 | 60 | met |
| density_fast_mismatch, 6 samples at typ | 56 to 64 | 60 in each | | | met |
| density_precise, ones of 96 | 56 to 64 | 60 | | | met |
| ota1_pm_integration, deg | at least 55 | 73.1 | 75.7 | 68.4 | met on the schematic |
| ota1_pm_hold, deg | at least 45 | 66.5 | 69.3 | 61.6 | met |
| ota1_pm_cm, deg | at least 45 | 89.8 | 89.1 | 90.1 | met |
| ota2_pm, deg | at least 45 | 79.5 | 79.5 | 78.4 | met |
| ota2_pm_cm, deg | at least 45 | 90.1 | 89.4 | 90.4 | met |
| bias_startup, µs | at most 1 | 0.068 | 0.080 | 0.056 | met |
| th_sfdr, dB | at least 84 | 131.8 | 141.1 | 114.9 | met on the schematic |
| wakeup, µs | at most 3 | 2.50 | 2.50 | 2.50 | met |
| pd_current, µA | at most 2 | 0.018 | 0.016 | 0.203 | met |
| power_fast, mW | at most 3.4 | 1.357 | | | met |
| int1_settling (stretch), ns | at most 30 | 19.0 | 22.1 | 14.6 | met on the schematic |
| model_sndr_precise, model_sndr_fast, model_agreement | | | | | model not built |
| sequencer_bench, sequencer_reset, sequencer_route, sequencer_setup, sequencer_hold | | | | | not built |

The results of the project's own rows are listed in this table.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| reset_tail1_margin, reset_tail2_margin, mV | at least 50 | 242, 318 | 172, 228 | 316, 412 | met |
| reset_out1_cm, reset_out2_cm, mV | at most 20 | 11.6, 16.0 | 13.1, 11.4 | 14.7, 22.4 | open at fast (integrator 2) |
| ota1_op_out, ota1_op_sum, ota1_op_boost, mV | at most 20 | 8.1, 0.7, 0.3 | 7.8, 0.3, 0.0 | 11.4, 2.3, 10.7 | met |
| ota2_op_out, ota2_op_sum, ota2_op_boost, mV | at most 20 | 6.7, 1.0, 0.3 | 8.5, 0.7, 0.0 | 8.2, 2.4, 10.7 | met |
| ota1_noise, µV rms (an estimate from .noise) | at most 12.6 | 9.13 | 8.26 | 9.66 | met |
| ota_headroom at 1.08 V, mV | at least 50 | 16.6 | 72.5 | −37.1 | open at typ and fast |
| switch_rc, ns | at most 5 | 2.08 | 3.78 | 1.96 | met |
| switch_overdrive, mV | at least 150 | 213 | 156 | 255 | met |
| quantizer_decision, ns | at most 5 | 0.74 | 1.49 | 0.51 | met |
| quantizer_sign, errors | 0 | 0 | 0 | 0 | met |
| int1_settling_phase, ns | at most 36 | 19.0 | 22.1 | 14.6 | met |
| clock_gap12, clock_gap21, clock_gap_max, ns | 1 to 3 | 1.83, 1.70, 1.83 | 2.78, 2.59, 2.78 | 1.37, 1.26, 1.37 | met |
| clock_lead1, clock_lead2, clock_lead_max, ns | 0.5 to 1.5 | 0.87, 0.98, 0.98 | 1.29, 1.26, 1.29 | 0.67, 0.81, 0.81 | met |
| dout_setup, ns | at least 0 | 38.6 | 38.2 | 38.7 | met |
| wakeup_ones, of 96 after ready | 56 to 64 | 60 | 60 | 60 | met |
| vref_droop, µV, precise mode | at most 200 | 122 | | | met |

The track-and-hold tolerance rerun (`make tracknhold-fine CORNER=typ`, a
tenth of the tolerance and half the step) gave 131.77 dB against 131.81 dB
at typ, a shift of 0.04 dB. It was run once by `signoff sim`, before the
last changes to other blocks, and is not part of CI.

## 4 Running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its
d_cosim code model and Icarus Verilog's `ivlng.so`, Icarus Verilog, Python 3
with NumPy and pytest, and `signoff`, the installed sign-off command that
judges every figure against the specification. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending, which is the one list of what is
not yet met.

Set up the tools and run the whole job (tests, then `signoff run` on every
configuration in signoff/) with:

    bash .ci/run

Run the tests and the sign-off alone, with the tools in place, with:

    make check

The make targets are listed in this table.

| Target | Action |
|---|---|
| `make sim MODE=fast CORNER=typ` | whole modulator from reset, DC at 0.25 of full scale, one corner (typ, slow or fast), prints its figures |
| `make signoff` | `signoff run` on each configuration, then prints signoff/pending |
| `make test` | tests of the measurement scripts |
| `make check` | `make test` and `make signoff` |
| `make rtl` | builds the sequencer for d_cosim |
| `make layout`, `make sndr`, `make datasheet` | not built yet, exit with an error |
