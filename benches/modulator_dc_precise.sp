* modulator_dc_precise.sp    whole modulator, precise mode, DC at 0.25 of full scale
* ----------------------------------------------------------------------------

.include circuit/isoclocksigma.spice

* 0.25 of full scale is 0.2 V differential
.param vin_diff   = 0.2
.param vin_cm     = 0.4
.param tclk       = 78.125n
.param mode_level = 0

* The operating point settles the bias, so 4 clocks of reset clear the
* integrators. 16 discarded and 96 counted outputs follow, at half the
* clock rate
.param trst  = {4 * tclk + 2n}
.param tstop = {trst + 228 * tclk}
.csparam trst_s  = {trst}
.csparam tstop_s = {tstop}

.include benches/modulator_pins.inc

* differential DC input
Vinp_src vinp_src 0 {vin_cm + vin_diff / 2}
Vinn_src vinn_src 0 {vin_cm - vin_diff / 2}

* control pins from a logic driver, with real edges
Vmode mode_drive 0 {mode_level}
Vpd   pd_drive 0 0
Vrst  rst_drive 0 pwl(0 {vdd} {trst} {vdd} {trst + 200p} 0)

* Trapezoidal steps at reltol 1e-4 keep a whole-modulator run near its CPU
* budget. At 1e-3, with gear or trapezoidal steps, the run stops on a step
* too small. rshunt (0.1 pA per volt on each node) lets the slow-corner run
* through a quantizer decision on a nearly balanced input, where it stopped
* at 9.8 us without it.
.option method=trap reltol=1e-4 rshunt=1e13
.tran 1n {tstop} 0 2n

.control
save v(dclk) v(dout) v(rst) v(vrefp) v(vrefn)
run

* reference droop under the DAC's charge
let vref = v(vrefp) - v(vrefn)
meas tran vref_avg avg vref from=$&trst_s to=$&tstop_s
let droop = (0.8 - vref_avg) * 1e6
echo "vref_droop_uv = $&droop"

set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dclk) v(dout) v(rst)
.endc

.end
