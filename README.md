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
| vocmswitch | circuit/vocmswitch.spice | bootstrapped switch pair taking the Cs2 bottom plates to vocm, one shared boost capacitor |
| int1_network | circuit/int1_network.spice | Cs1 = 1 pF, Ci1 = 4 pF, top-plate, DAC and differential reset switches |
| int2_network | circuit/int2_network.spice | Cs2 = 0.5 pF, Cd2 = 0.25 pF, Ci2 = 1 pF, 100 fF to vss on each top plate, and their switches |
| quantizer | circuit/quantizer.spice | regenerative comparator with long-channel inputs, held while rst is high, gated sets that a balanced comparator cannot assert, SR latch cleared in reset |
| clockgen | circuit/clockgen.spice | pd gate, divider, mode latch, non-overlapping phases, DAC select |
| bias | circuit/bias.spice | constant-gm reference on rppd with start-up, vcmi and vocm |

The parents circuit/integrator1.spice, circuit/integrator2.spice and
circuit/isoclocksigma.spice hold only instances.

## 2 Pins

The pins of the modulator are listed in this table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V | analog and clock supply |
| vinp, vinn | input | 0.4 V ± 0.4 V, common mode 0.35 V to 0.45 V, source resistance at most 100 Ω per pin | differential input |
| vrefp, vrefn | input | 0.8 V and 0 V, source resistance at most 20 Ω, at least 10 nF to vss | references |
| clk | input | 12.8 MHz | bench clock, gated by pd at its first gate |
| mode | input | 1 fast, 0 precise | from the sequencer, taken only while rst is high |
| pd | input | 1 powers down | from the sequencer |
| rst | input | 1 resets both integrators | from the sequencer |
| dout, dclk | output | | bitstream, sampled at the rise of dclk |

The inputs must be driven through at most 100 Ω per pin, as in every bench
that drives them, because the third harmonic of the track-and-hold grows
with the source resistance and a source of a few kilohms fails the SFDR
limit.

The reference source resistance is limited because Cs1 draws a charge of
0.4 V × Cs1 × (1 ∓ u) from the reference each cycle. With 100 Ω the mean
droop is 0.064 % × (1 − u²), which makes a third harmonic near −82 dBc. At
20 Ω with 10 nF it falls to about −96 dBc.

## 3 Results

bootswitch, int1_network and ota are drawn (layout/, `make layout`), and
make layout merges the fingers of Magic's extraction of each back into one
device a schematic device. Every bench simulates these three leaves from
their extracted layout with wiring capacitance; the other leaves
(vocmswitch, int2_network, quantizer, clockgen, bias) are schematics. The
figures below are from the `.ci/run` of commit 6b4a928 on a clean clone
(extracted leaves, 2177 s and 265.3 CPU-minutes on 8 cores), read from its
run folders, unless another run is named. The schematic column gives the
same figure with every leaf a schematic, from the CI run of commit 13019da
or the `signoff sim` run named beside it. Corners are typ (tt, 1.2 V,
25 C), slow (ss, 1.08 V, −40 C, wcs passives) and fast (ff, 1.32 V, 85 C,
bcs passives). What is not met is listed in signoff/pending with its
reason. The figures of the specification's rows are listed in this table.

| Row | Limit | typ | slow | fast | Schematic, worst corner | Status |
|---|---|---|---|---|---|---|
| density_fast, ones of 96 | 56 to 64 | 60 | 60 | 60 | 60 (13019da) | met, and 60 in each of the 6 mismatch samples |
| density_precise, ones of 96 | 56 to 64 | 60 | | | stopped (13019da) | met |
| ota1_pm_integration, deg | at least 55 | 71.3 | 74.1 | 66.5 | 66.8 at fast (`signoff sim`) | met on the extracted OTA |
| ota1_pm_hold, deg | at least 45 | 63.9 | 66.8 | 58.9 | 59.4 at fast (`signoff sim`) | met |
| ota1_pm_cm, deg | at least 45 | 57.2 | 55.1 | 49.8 | | met at the corners, from the poles of the clocked step; 41.4 at tt with bcs passives (doc/crossings.md, listed) |
| ota2_pm, deg | at least 45 | 78.8 | 79.0 | 77.6 | 78.4 at fast (`signoff sim`) | met |
| ota2_pm_cm, deg | at least 45 | 52.7 | 53.1 | 52.4 | | met, from the poles of the clocked step |
| bias_startup, µs | at most 1 | 0.068 | 0.080 | 0.055 | 0.080 (13019da) | met |
| th_sfdr, dB | at least 84 | 142.0 | 128.6 | 111.4 | 116.5 (13019da) | met |
| wakeup, µs | at most 3 | 2.50 | 2.50 | 2.50 | 2.50 (13019da) | met |
| pd_current, µA | at most 2 | 0.020 | 0.019 | 0.202 | 0.205 (13019da) | met |
| power_fast, mW | at most 3.4 | 1.357 | | | | met |
| int1_settling (stretch), ns | at most 30 | 22.0 | 32.2 | 16.0 | | missed at slow |

The figures of the project's own rows are listed in this table, from the
same run.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| int1_settling_phase, ns | at most 36 | 22.0 | 32.2 | 16.0 | met |
| int1_end_error, % | at most 0.1 | 0.039 | 0.033 | 0.050 | met |
| plate_min, mV | at least −100 | −33.6 | −23.1 | −45.6 | met |
| vref_droop, µV, precise mode | at most 200 | 143.2 | | | met |
| ota1_noise, µV (estimate from .noise) | at most 12.6 | 9.13 | 8.26 | 9.66 | met |
| wakeup_ones, of 32 after ready | 19 to 21 | 20 | 20 | 20 | met |
| ready_vocm, ready_vcmi, mV | at most 10 | 4.9, 2.4 | 2.5, 0.7 | 7.0, 3.5 | met |
| ready_out1_cm, ready_out2_cm, mV | at most 20 | 0.08, 5.7 | 4.6, 2.4 | 2.4, 12.1 | met |
| ready_bias, % | at most 2 | 0.004 | 0.032 | 0.007 | met |
| reset_tail1_margin, reset_tail2_margin, mV | at least 50 | 244, 328 | 172, 231 | 319, 430 | met |
| reset_out1_cm, mV | at most 20 | 12.3 | 30.7 | 4.8 | missed at slow, listed after three attempts |
| reset_out2_cm, mV | at most 20 | 7.7 | 7.7 | 8.3 | met |
| ota1_op_out, ota2_op_out, mV | at most 20 | 11.3, 6.8 | 11.2, 9.7 | 15.6, 8.9 | met |
| ota1_cm_overshoot, ota2_cm_overshoot, % (peak past the final value against the whole step) | at most 10 | 38.6, 30.5 | 28.3, 23.9 | 45.9, 38.0 | missed at every corner, listed |
| ota1_cm_decay, ota2_cm_decay, per cycle (slowest pole) | at most 0.75 | 0.72, 0.63 | 0.77, 0.66 | 0.73, 0.59 | ota1 missed at slow, listed |
| ota_headroom at 1.08 V, mV | at least 50 | 16.6 | 72.5 | −37.2 | missed at typ and fast, listed |
| ota1_offset, ota2_offset, mV, 20 samples | 3σ within ±16 and ±20 | −2.7 to 2.2, −1.3 to 1.4 | | | met |
| switch_rc, ns | at most 5 | 1.91 | 3.78 | 1.79 | met |
| switch_overdrive, mV | at least 150 | 212.5 | 155.8 | 255.2 | met, CMFB switches not in the sweep (listed) |
| quantizer_decision, ns | at most 5 | 1.09 | 2.10 | 0.80 | met |
| quantizer_near_trip, ns | at most 10 | 1.36 | 3.12 | 0.96 | met, no undecided dout at any corner or in 20 samples |
| quantizer_offset, mV, 20 samples | 3σ within ±20 | −13.1 to 14.4 | | | met |
| clock_gap12, clock_gap21, ns | at least 1 | 1.75, 1.72 | 2.65, 2.59 | 1.31, 1.28 | met, worse of both modes |
| dout_setup, ns | at least 0 | 38.4 | 37.7 | 38.6 | met |

The parts built after that run are judged in the `.ci/run` of commit
8519f63 on a clean clone (3437 s, 325.0 CPU-minutes on 8 cores), which also
carries the new bootstrapped switch. Their figures are listed in this table.
doc/datasheet.md gives every row from that run.

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| model_sndr_precise, dB | at least 80 | 86.1 | 86.0 | 84.5 | model with each corner's block parameters | met, worst 84.5 dB at fast |
| model_sndr_fast (stretch), dB | at least 45 | 42.3 | 40.1 | 41.0 | model | missed, as the ideal loop gives about 41 dB at OSR 16 |
| model_settle1, % | at most 0.1 | 0.0012 | 0.015 | 0.00008 | model | met |
| model_agreement, of 96 | at most 4 | 1 | | | transistors against the model at −0.5, 0 and +0.5 of full scale (24/23, 48/48, 72/72 ones) | met |
| sequencer_bench, sequencer_reset, failures | 0 | 0, 0 | | | Icarus | met |
| sequencer_route, sequencer_setup, sequencer_hold | 0, ≥ 0 ns, ≥ 0 ns | 0, 61.5 ns, 0.124 ns | | | stock OpenROAD flow, slow and fast corners with a 5% derate | met |
| bootswitch_stress, mV of margin below the clock line | at least 0 | 9.4 | 15.3 | 1.4 | extracted | met |
| th_sfdr, dB | at least 84 | 143.2 | 130.3 | 113.7 | extracted | met |
| power_fast, mW | at most 3.4 | 1.369 | | | extracted | met |

The planted model fault (OTA1 at a quarter of its bias current) moves
model.settle1_error_pct to 0.33% at fast in that run, but the model bench
stopped at slow under it, so the fault is listed in signoff/pending as not
caught.

The crossings of the ranges are recorded in doc/crossings.md.

The sequencer's rows have no analog corner. Its self-checking bench
(tests/rtl/sequencer_tb.sv) runs the sequencer with the real-number model
of the modulator, which gives dclk and dout, through wake-up in both modes,
mode requests in RUN, DISCARD and RESET, a drop of enable in every state
and 300 random steps with a fixed seed. Its monitors check every clock of
the run, including that mode moves only after rst has been high for a clock
and holds until rst falls. The reset test (tests/rtl/sequencer_reset_tb.sv)
holds rst_n low with every input unknown, with the clock stopped and
running, and in RUN. The stock OpenROAD flow (`make sequencer-flow`) times
the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty of the standard
cells in one run, with a 5% derate and the 78.125 ns clock. The figures are
listed in this table, from `signoff sim` runs of commit 56151b1.

| Row | Limit | Figure | Status |
|---|---|---|---|
| sequencer_bench, failed checks | 0 | 0 | met |
| sequencer_reset, unknown outputs | 0 | 0 | met |
| sequencer_route, violations after detailed routing | 0 | 0 | met |
| sequencer_setup, ns | at least 0 | 61.51 (slow) | met |
| sequencer_hold, ns | at least 0 | 0.124 (fast) | met, repaired to the flow's 0.1 ns hold margin |

The whole-modulator transient with a −3 dBFS differential sine at 87.5 kHz
(`make sim MODE=fast CORNER=typ INPUT=sine` on commit eba6856, a schematic
transient with silent devices, with bootswitch and int1_network from
Magic's extraction and the OTA a schematic) ran to its end in 125.7
CPU-minutes. Its fast-mode SNDR in 400 kHz over 1024 outputs after 16
discarded is 41.4 dB, with the fundamental at −3.0 dBFS. The ideal loop of
section 1, with the same input, record and FFT (meas/sndr.py), gives
40.1 dB, so the transistors lose nothing measurable at OSR 16 in one
record of this length.

## 4 Running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its
d_cosim code model and Icarus Verilog's `ivlng.so`, Icarus Verilog, Python 3
with NumPy and pytest (and Matplotlib for `make sndr` and `make datasheet`), OpenROAD-flow-scripts with OpenROAD and Yosys (its
flow folder in `$FLOW_HOME`), and `signoff`, the installed sign-off command that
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
| `make sequencer` | the sequencer's Icarus bench and reset test, with their figures |
| `make sequencer-flow` | the stock OpenROAD flow of the sequencer, run folders in build/flow, prints violations and slacks (about 2 CPU-minutes) |
| `make sim MODE=fast CORNER=typ INPUT=sine` | whole modulator with a -3 dBFS sine at 87.5 kHz, 1024 outputs, prints the SNDR in 400 kHz (about 125 CPU-minutes, outside CI) |
| `make layout` | draws bootswitch, int1_network, ota and their integrator1 assembly with klayout.db into build/gds and writes their pictures in doc |
| `make crossings` | each block's shortest bench at the crossings of the ranges, logs in build/crossings (outside CI) |
| `make sndr MODE=precise CORNER=typ` | the model bench at one corner, then long model records with its block parameters (2^16 outputs in precise mode, 2^13 in fast mode, and an amplitude sweep): the spectrum and SNDR-against-amplitude PNGs and doc/sndr_MODE.md, outside CI |
| `make datasheet` | fills doc/datasheet.md from doc/datasheet.src.md and the run folders of the last `make signoff` in this tree, and draws its curves; fails if a source run is missing |
| `make mode-change` | a mode request in RUN through the sequencer, transistors at typical, prints the narrowest switch phase (outside CI) |
