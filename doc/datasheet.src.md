# isoclocksigma datasheet

isoclocksigma is the measurement ADC of a microcontroller: a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on IHP SG13G2 at 1.2 V. Both integrators sample through bootstrapped switches, and a wake-up sequencer drives power-down, reset and the mode. In fast mode the loop runs at the 12.8 MHz bench clock (400 kHz band), in precise mode at half of it (20 kHz band). The bitstream leaves on dout and is valid at the rise of dclk.

{{RUN}}

## 1 Design

Two delaying integrators, each a two-stage Miller OTA with PMOS inputs and switched-capacitor common-mode feedback, feed a regenerative comparator with an SR latch. The input capacitor of the first integrator is also its feedback DAC, so the loop runs in units of the 0.8 V reference difference and full scale is ±0.8 V differential. The noise transfer function is (1 − z⁻¹)² with b1 = 0.25, c2 = 0.5 and b2 = 0.25. The capacitors are listed in this table, each side.

| Capacitor | Value | Units of 250 fF |
|---|---|---|
| Cs1 (input and DAC) | 1 pF | 4 |
| Ci1 | 4 pF | 16 |
| Cs2 | 0.5 pF | 2 |
| Cd2 | 0.25 pF | 1 |
| Ci2 | 1 pF | 4 |

Integrator 1 (its OTA, bootstrapped switches and capacitor network) is drawn, extracted and simulated from its extracted netlist in every bench. The clock generator, quantizer, integrator 2 network, vocm switch and bias are simulated from their schematics.

## 2 Pins

The pins are listed in this table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V | analog and clock supply |
| vinp, vinn | input | 0.4 V ± 0.4 V, common mode 0.35 V to 0.45 V, source resistance at most 100 Ω per pin | differential input |
| vrefp, vrefn | input | 0.8 V and 0 V | references, 20 Ω and 10 nF per pin on the board |
| clk | input | 12.8 MHz | bench clock, gated by pd at its first gate |
| mode | input | 1 fast, 0 precise | from the sequencer |
| pd | input | 1 powers down | from the sequencer |
| rst | input | 1 resets both integrators | from the sequencer |
| dout, dclk | output | | bitstream, sampled at the rise of dclk |

The sequencer (enable, mode_request, rst_n in; pd, rst, mode, ready out) runs on the bench clock. After enable it releases pd, holds rst for 16 clocks, discards 16 outputs (16 clocks in fast mode, 32 in precise mode) and raises ready. A mode request or a drop of enable restarts the sequence, and mode changes only while rst is high.

## 3 Operating conditions

The converter is specified over the conditions in this table. The corners of the characteristics are typ (tt, 1.2 V, 25 C), slow (ss, 1.08 V, −40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| Condition | Range |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | −40 C to 85 C |
| Input common mode | 0.35 V to 0.45 V |
| References | 0.8 V and 0 V, each through 20 Ω with 10 nF |
| Input source resistance | at most 100 Ω per pin |
| Clock | 12.8 MHz |

## 4 Characteristics

{{ROWS}}

## 5 Model

{{MODEL}}

## 6 Power and area

{{POWER}}

## 7 Choices forced by the process

The kit offers one MIM capacitor, cap_cmim, at about 1.5 fF/µm², so the 250 fF unit is a 12.9 µm square and Ci1 alone takes 16 units. The thin-oxide devices stand 1.2 V, and at the slow corner their thresholds (0.55 V NMOS, 0.53 V PMOS at −40 C) exceed half of 1.08 V, so the input switches are bootstrapped and the switches at vocm are longer-channel NMOS. OTA1's bandwidth is set by settling in the 36 ns integration phase at the slow corner, and its 2 pF Miller capacitors and large input pair by its flicker noise in the 20 kHz band. The 12.8 MHz clock is the highest at which integrator 1 settles to 0.1% at the slow corner within the supply current of the plan.

## 8 Noise

ngspice has no periodic noise analysis, so the noise figures are estimates. OTA1's input-referred noise is integrated from 10 Hz to 20 kHz by .noise at the integration-phase bias point (ota1_loop), which leaves out the broadband thermal noise that sampling folds into the band. The kT/C noise of the input network is 4kT/Cs1 spread over the Nyquist band. Both enter the model as white noise of the same in-band power.

{{NOISE}}

## 9 Curves

{{CURVES}}

## 10 Not met

{{PENDING}}
