// ----------------------------------------------------------------------------
// isoclocksigma_model.sv    real-number model of the modulator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module isoclocksigma_model (
    input  logic clk,
    input  logic mode,
    input  logic pd,
    input  logic rst,
    output logic dout,
    output logic dclk
);

    // ========================================================================
    // Constants of the design
    // ========================================================================

    localparam real BOLTZMANN = 1.380649e-23;

    // capacitors, each side (F)
    localparam real CS1 = 1.0e-12;
    localparam real CI1 = 4.0e-12;
    localparam real CS2 = 0.5e-12;
    localparam real CD2 = 0.25e-12;
    localparam real CI2 = 1.0e-12;

    // reference pins: source, series resistance and decoupling of each pin
    localparam real VREFP_SOURCE = 0.8;
    localparam real VREFN_SOURCE = 0.0;
    localparam real R_PIN        = 20.0;
    localparam real C_PIN        = 10.0e-9;

    localparam real VCMI = 0.3;

    // b1 times the widest input less feedback, 0.75 of full scale each way
    localparam real LARGEST_STEP = 0.6;
    localparam real VIN_CM = 0.4;

    // ========================================================================
    // Block parameters, one plusarg each (defaults are plan targets)
    // ========================================================================

    real a1_db, loop1_hz, slew1, a2_db, loop2_hz, slew2;
    real comparator_offset, hd3_dbc, hd3_amplitude, ota1_noise_rms, band_hz;
    real temperature_c, phase_fraction;

    // input: DC level plus a sine, both differential volts
    real vin_dc, vin_amplitude;
    integer sine_bin, record_length, seed;

    // derived
    real a1, a2, tau1, tau2, k3, sigma_ktc, sigma_ktc2, sigma_ota;
    real pole1, gain1, pole2, gain2;
    real t_clock, t_phase, pin_recovery;

    initial begin
        if (!$value$plusargs("a1_db=%f", a1_db))            a1_db = 80.0;
        if (!$value$plusargs("loop1_mhz=%f", loop1_hz))     loop1_hz = 40.0;
        if (!$value$plusargs("slew1_v_per_us=%f", slew1))   slew1 = 200.0;
        if (!$value$plusargs("a2_db=%f", a2_db))            a2_db = 80.0;
        if (!$value$plusargs("loop2_mhz=%f", loop2_hz))     loop2_hz = 40.0;
        if (!$value$plusargs("slew2_v_per_us=%f", slew2))   slew2 = 200.0;
        if (!$value$plusargs("comparator_offset_mv=%f", comparator_offset)) comparator_offset = 0.0;
        if (!$value$plusargs("hd3_dbc=%f", hd3_dbc))        hd3_dbc = -200.0;
        if (!$value$plusargs("hd3_amplitude=%f", hd3_amplitude)) hd3_amplitude = 0.5657;
        if (!$value$plusargs("ota1_noise_uv=%f", ota1_noise_rms)) ota1_noise_rms = 0.0;
        if (!$value$plusargs("noise_band_khz=%f", band_hz)) band_hz = 20.0;
        if (!$value$plusargs("temp_c=%f", temperature_c))   temperature_c = 27.0;
        if (!$value$plusargs("phase_fraction=%f", phase_fraction)) phase_fraction = 36.0 / 78.125;
        if (!$value$plusargs("vin_dc=%f", vin_dc))          vin_dc = 0.0;
        if (!$value$plusargs("vin_amplitude=%f", vin_amplitude)) vin_amplitude = 0.0;
        if (!$value$plusargs("sine_bin=%d", sine_bin))      sine_bin = 0;
        if (!$value$plusargs("record=%d", record_length))   record_length = 1024;
        if (!$value$plusargs("seed=%d", seed))              seed = 1;

        loop1_hz = loop1_hz * 1.0e6;
        loop2_hz = loop2_hz * 1.0e6;
        slew1    = slew1 * 1.0e6;
        slew2    = slew2 * 1.0e6;
        band_hz  = band_hz * 1.0e3;
        comparator_offset = comparator_offset * 1.0e-3;
        ota1_noise_rms    = ota1_noise_rms * 1.0e-6;

        // Finite DC gain: the integrator pole and gain of a parasitic-insensitive stage
        a1    = 10.0 ** (a1_db / 20.0);
        a2    = 10.0 ** (a2_db / 20.0);
        pole1 = (1.0 + 1.0 / a1) / (1.0 + (1.0 + CS1 / CI1) / a1);
        gain1 = (CS1 / CI1) / (1.0 + (1.0 + CS1 / CI1) / a1);
        pole2 = (1.0 + 1.0 / a2) / (1.0 + (1.0 + (CS2 + CD2) / CI2) / a2);
        gain2 = 1.0 / (1.0 + (1.0 + (CS2 + CD2) / CI2) / a2);

        // Closed-loop settling: single pole at the loop crossover of the
        // integration phase, the OTA's gain-bandwidth times its feedback
        // factor, as the loop bench measures it with the real loads
        tau1 = 1.0 / (2.0 * 3.141592653589793 * loop1_hz);
        tau2 = 1.0 / (2.0 * 3.141592653589793 * loop2_hz);

        // Track-and-hold: u + k3 u^3 gives HD3 = k3 A^2 / 4 at amplitude A
        k3 = 4.0 * (10.0 ** (hd3_dbc / 20.0)) / (hd3_amplitude * hd3_amplitude);

        // kT/C of the input network, differential, both phases (estimate)
        sigma_ktc = $sqrt(4.0 * BOLTZMANN * (temperature_c + 273.15) / CS1);

        // kT/C of integrator 2's sampling network, at its output (estimate)
        sigma_ktc2 = $sqrt(4.0 * BOLTZMANN * (temperature_c + 273.15) * (CS2 + CD2)) / CI2;

        // OTA1's error at the end of a fast-mode phase for its largest step
        $display("settle1_error_pct = %g",
                 100.0 * magnitude(settle_error(LARGEST_STEP, tau1, slew1, phase_fraction * 78.125e-9)) / LARGEST_STEP);
    end

    function automatic real magnitude(input real value);
        magnitude = (value < 0.0) ? -value : value;
    endfunction

    // ========================================================================
    // Settling of one phase with slewing
    // ========================================================================

    // Output error left at the end of a phase of length t for a step delta:
    // linear settling when the step's initial slope is within the slew rate,
    // else slewing until the slope falls to it, then the same pole.
    function automatic real settle_error(input real delta, input real tau, input real slew, input real t);
        real size, sign, t_slew;
        size = (delta < 0.0) ? -delta : delta;
        sign = (delta < 0.0) ? -1.0 : 1.0;
        if (size <= slew * tau)
            settle_error = delta * $exp(-t / tau);
        else begin
            t_slew = size / slew - tau;
            if (t_slew >= t)
                settle_error = delta - sign * slew * t;
            else
                settle_error = sign * slew * tau * $exp(-(t - t_slew) / tau);
        end
    endfunction

    // ========================================================================
    // Gaussian noise, fixed seed
    // ========================================================================

    function automatic real uniform();
        uniform = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
    endfunction

    // Box-Muller
    function automatic real gaussian(input real sigma);
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        gaussian = sigma * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

    // ========================================================================
    // Clocking: one output per bench clock in fast mode, per two in precise
    // ========================================================================

    logic divide;
    logic strobe;

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            divide <= 1'b0;
        else
            divide <= ~divide;
    end

    assign strobe = !pd && (mode || divide);

    // ========================================================================
    // Loop, one step per output
    // ========================================================================

    real x1, x2, vrefp, vrefn, u, sampled, charge_p, charge_n, step, v;
    integer n, out_file;
    logic decided;
    string out_path;

    initial begin
        x1 = 0.0; x2 = 0.0; n = 0;
        vrefp = VREFP_SOURCE; vrefn = VREFN_SOURCE;
        dout = 1'b0; dclk = 1'b0; decided = 1'b0;
        out_file = 0;
        if ($value$plusargs("out=%s", out_path))
            out_file = $fopen(out_path, "w");
    end

    always @(posedge clk) begin
        decided <= 1'b0;
        if (pd || !strobe) begin
            dclk <= 1'b0;
        end else begin
            decided <= 1'b1;
            t_clock = mode ? 78.125e-9 : 156.25e-9;
            t_phase = phase_fraction * t_clock;
            pin_recovery = 1.0 - $exp(-t_clock / (R_PIN * C_PIN));

            if (rst) begin
                x1 = 0.0;
                x2 = 0.0;
                dout <= 1'b0;
            end else begin
                // Quantizer: decision at the start of phase 1 with its offset
                v = (x2 + comparator_offset >= 0.0) ? 1.0 : -1.0;
                dout <= (v > 0.0);
                if (out_file != 0)
                    $fdisplay(out_file, "%0d", (v > 0.0) ? 1 : 0);

                // Input with the track-and-hold's third harmonic and the noise
                // of the input network and OTA1 (the OTA's in-band noise spread
                // over the Nyquist band, an estimate from .noise)
                u = vin_dc;
                if (sine_bin > 0)
                    u = u + vin_amplitude * $sin(2.0 * 3.141592653589793 * sine_bin * n / record_length);
                sampled = u + k3 * u * u * u;
                sigma_ota = ota1_noise_rms * $sqrt(1.0 / (2.0 * band_hz * t_clock));
                sampled = sampled + gaussian(sigma_ktc) + gaussian(sigma_ota);

                // Integrator 2 first, from x1 held in phase 1
                step = gain2 * ((CS2 / CI2) * x1 - (CD2 / CI2) * v * (vrefp - vrefn)) + gaussian(sigma_ktc2);
                x2 = pole2 * x2 + step - settle_error(step, tau2, slew2, t_phase);

                // Integrator 1: Cs1 is both the sampling and the DAC capacitor
                step = gain1 * (sampled - v * (vrefp - vrefn));
                x1 = pole1 * x1 + step - settle_error(step, tau1, slew1, t_phase);

                // Reference pins: each DAC capacitor draws its charge from the
                // pin it is switched to, and the pin recovers through R_PIN.
                // The charge holds u v, so the droop carries a u^2 term.
                if (v > 0.0) begin
                    charge_p = CS1 * (vrefp - (VIN_CM + sampled / 2.0)) + CD2 * (vrefp - VCMI);
                    charge_n = CS1 * (vrefn - (VIN_CM - sampled / 2.0)) + CD2 * (vrefn - VCMI);
                end else begin
                    charge_p = CS1 * (vrefp - (VIN_CM - sampled / 2.0)) + CD2 * (vrefp - VCMI);
                    charge_n = CS1 * (vrefn - (VIN_CM + sampled / 2.0)) + CD2 * (vrefn - VCMI);
                end
                vrefp = vrefp - charge_p / C_PIN;
                vrefn = vrefn - charge_n / C_PIN;
                vrefp = vrefp + (VREFP_SOURCE - vrefp) * pin_recovery;
                vrefn = vrefn + (VREFN_SOURCE - vrefn) * pin_recovery;

                n = n + 1;
            end
            dclk <= 1'b0;
        end
    end

    // dclk rises half a bench clock after the decision, as it follows phase 2
    always @(negedge clk) begin
        if (!pd && decided)
            dclk <= 1'b1;
    end

endmodule
