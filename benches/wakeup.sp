* wakeup.sp    power-down release to ready, fast mode, sequencer in d_cosim
* ----------------------------------------------------------------------------

.include circuit/isoclocksigma.spice

.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/isoclocksigma_seq.vvp"]

* 0.25 of full scale, so the 32 outputs after ready hold 20 ones. Ready
* comes 34.1 clocks after enable and the 32nd dclk rise after it at 65.7,
* so the run ends 1.3 clocks after that rise.
.param vin_diff = 0.2
.param vin_cm   = 0.4
.param tclk     = 78.125n
.param tenable  = {3 * tclk + 10n}
.param tstop    = {tenable + 67 * tclk}
.csparam half   = {vdd / 2}
.csparam tclk_s = {tclk}
.csparam tstop_s = {tstop}

.include benches/modulator_pins.inc

* differential DC input
Vinp_src vinp_src 0 {vin_cm + vin_diff / 2}
Vinn_src vinn_src 0 {vin_cm - vin_diff / 2}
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

* d_cosim lowers trtol to 1, which doubles the run for the same figures
.option xtrtol=7
.tran 1n {tstop} 0 2n uic

.control
save v(dclk) v(dout) v(ready) v(pd) i(Vsupply)
save v(xdut.vocm) v(xdut.vcmi) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
meas tran pd_release when v(pd)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1
let wake = (ready_rise - pd_release) * 1e6
echo "ready_us = $&wake"

* ============================================================================
* Analog state at ready
* ============================================================================

meas tran vocm_ready find v(xdut.vocm) at=$&ready_rise
meas tran vcmi_ready find v(xdut.vcmi) at=$&ready_rise
let vocm_error = abs(vocm_ready - $&half) * 1e3
let vcmi_error = abs(vcmi_ready - $&half / 2) * 1e3
echo "vocm_error_mv = $&vocm_error"
echo "vcmi_error_mv = $&vcmi_error"

let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(xdut.vocm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(xdut.vocm)
meas tran cm1_ready find cm1 at=$&ready_rise
meas tran cm2_ready find cm2 at=$&ready_rise
let cm1_mv = abs(cm1_ready) * 1e3
let cm2_mv = abs(cm2_ready) * 1e3
echo "out1_cm_error_mv = $&cm1_mv"
echo "out2_cm_error_mv = $&cm2_mv"

* The bias sets nearly all of the supply current. Its mean over the eight
* clocks after ready, one period of the 5/8 pattern, is held against the
* mean over the last eight of the run.
let t_early = ready_rise + 8 * $&tclk_s
let t_late  = $&tstop_s - 8 * $&tclk_s
meas tran i_early avg i(Vsupply) from=$&ready_rise to=$&t_early
meas tran i_late  avg i(Vsupply) from=$&t_late to=$&tstop_s
let current_error = abs(i_early / i_late - 1) * 100
echo "supply_settling_pct = $&current_error"

set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dclk) v(dout) v(ready)
.endc

.end
