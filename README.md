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

bootswitch and int1_network are drawn (layout/, `make layout`) and are
simulated from their extracted layout in every bench. The other leaves are
schematics with estimated wire loads. The figures below are from the
`.ci/run` of commit 13019da on a clean clone, read from its run folders,
unless another run is named. Corners are typ (tt, 1.2 V, 25 C), slow (ss,
1.08 V, −40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
What is not met is listed in signoff/pending with its reason. The figures
of the specification's rows are listed in this table.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| density_fast, ones of 96 | 56 to 64 | 60 | 60 | 60 | met, and 60 in each of the 6 mismatch samples |
| bias_startup, µs | at most 1 | 0.068 | 0.080 | 0.056 | met |
| wakeup, µs | at most 3 | 2.50 | 2.50 | 2.50 | met |
| pd_current, µA | at most 2 | 0.018 | 0.016 | 0.205 | met |
| th_sfdr, dB | at least 84 | 131.4 | 142.0 | 116.5 | schematic `signoff sim` runs; with the extracted leaves the slow run stops on a step too small, listed |
| int1_settling (stretch), ns | at most 30 | 13.8 | 45.1 | | against a four-times-longer phase; missed at slow |

The figures of the project's own rows are listed in this table.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| plate_min, mV | at least −100 | −35.4 | −24.5 | −48.0 | met |
| reset_out2_cm, mV | at most 20 | 5.8 | 5.9 | 6.9 | met (`signoff sim`) |
| reset_out1_cm, mV | at most 20 | 9.0 | 24.1 | 3.0 | missed at slow (`signoff sim`), listed |
| ready_vocm, ready_vcmi, mV | at most 10 | 5.2, 2.6 | 3.0, 1.1 | 7.1, 3.6 | met |
| ready_out1_cm, ready_out2_cm, mV | at most 20 | 1.4, 3.7 | 4.0, 1.0 | 0.4, 10.9 | met |
| ready_bias, % | at most 2 | 0.004 | 0.037 | 0.020 | met |
| wakeup_ones, of 32 after ready | 19 to 21 | 20 | | | met at typ (`signoff sim`) |
| quantizer decision at 1 mV, ns | at most 5 | 1.09 | 2.10 | 0.80 | met (`signoff sim`) |
| quantizer_offset, mV, 20 samples | 3σ within ±20 | σ 4.58 | | | met (`signoff sim`) |
| vref_droop, µV, precise mode | at most 200 | 144 | | | met |
| int1_end_error, % | at most 0.1 | 0.019 | 0.37 | | missed at slow (`signoff sim`), listed |
| switch_rc, ns | at most 5 | 2.08 | 3.78 | 1.96 | met |
| switch_overdrive, mV | at least 150 | | | | not measured with the extracted bootswitch, listed |

The whole-modulator transient with a −3 dBFS sine (`make sim MODE=fast
CORNER=typ INPUT=sine`) stopped at 8.457 µs on a step too small at the
start of a clock edge with the earlier 5 ns step limit, so no transistor
SNDR is recorded yet.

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
| `make sim MODE=fast CORNER=typ INPUT=sine` | whole modulator with a -3 dBFS sine at 87.5 kHz, 1024 outputs, prints the SNDR in 400 kHz (about 45 CPU-minutes, outside CI) |
| `make layout` | draws bootswitch, int1_network, ota and their integrator1 assembly with klayout.db into build/gds and writes their pictures in doc |
| `make crossings` | each block's shortest bench at the crossings of the ranges, logs in build/crossings (outside CI) |
| `make sndr`, `make datasheet` | not built yet, exit with an error |
