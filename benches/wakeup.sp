* wakeup.sp    power-down release to ready, fast mode, sequencer in d_cosim
* ----------------------------------------------------------------------------

.include circuit/isoclocksigma.spice

.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/isoclocksigma_seq.vvp"]

* 0.25 of full scale, so the 96 outputs after ready hold 60 ones
.param vin_diff = 0.2
.param vin_cm   = 0.4
.param tclk     = 78.125n
.param tenable  = {3 * tclk + 10n}
.param tstop    = {tenable + 150 * tclk}
.csparam half  = {vdd / 2}

.include benches/modulator_pins.inc
.include benches/sequencer.inc

* sequencer inputs
Vrst_n        rst_n_src 0 pwl(0 0 {tclk} 0 {tclk + 200p} {vdd})
Venable       enable_src 0 pwl(0 0 {tenable} 0 {tenable + 200p} {vdd})
Vmode_request mode_request_src 0 {vdd}

* Trapezoidal steps at reltol 1e-4 keep a whole-modulator run near its CPU
* budget. At 1e-3, with gear or trapezoidal steps, the run stops on a step
* too small.
* The run starts from a long power-down with every node at 0 V (uic), because
* the power-down operating point is singular at the slow and fast corners.
* rshunt gives the gated logic of the clock generator a path to vss.
.option method=trap reltol=1e-4 rshunt=1e13
.tran 1n {tstop} 0 5n uic

.control
save v(dclk) v(dout) v(ready) v(pd)
run
meas tran pd_release when v(pd)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1
let wake = (ready_rise - pd_release) * 1e6
echo "ready_us = $&wake"
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dclk) v(dout) v(ready)
.endc

.end
