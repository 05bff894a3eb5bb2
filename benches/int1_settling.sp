* int1_settling.sp    integrator 1 settling on the worst phase-2 step
* ----------------------------------------------------------------------------

.include circuit/integrator1.spice
.include circuit/integrator2.spice

* -3 dBFS trough (u = -0.707) with v = +1, the largest step of x1
.param vin_diff = -0.5657
.param vin_cm   = 0.4
.param tclk     = 78.125n
.param trst     = {12 * tclk + 2n}
.param stretch  = 1
.param tstop    = {13.5 * tclk + stretch * tclk / 2}
.csparam half   = {vdd / 2}
.csparam trst_s = {trst}

* ============================================================================
* Bench sources
* ============================================================================

Vsupply vdd 0 {vdd}

Vrefp_src vrefp_src 0 0.8
Rrefp     vrefp_src vrefp 20
Crefp     vrefp 0 10n
Vrefn_src vrefn_src 0 0
Rrefn     vrefn_src vrefn 20
Crefn     vrefn 0 10n

Vinp_src vinp_src 0 {vin_cm + vin_diff / 2}
Rinp     vinp_src vinp 100
Vinn_src vinn_src 0 {vin_cm - vin_diff / 2}
Rinn     vinn_src vinn 100

* Phase 2 is the low half of clk. The thirteenth pulse is the phase 1 after
* reset, and the low half that follows it holds the step. stretch lengthens
* that half alone, so the two runs are the same circuit up to the step.
Vclk_src  clk_head 0 pulse(0 {vdd} {tclk / 4} 100p 100p {tclk / 2 - 100p} {tclk} 13)
Vclk_tail clk_src clk_head pulse(0 {vdd} {12.75 * tclk + stretch * tclk / 2} 100p 100p
+ {tclk / 2 - 100p} {tclk})
Rclk      clk_src clk 50
Vmode    mode_drive 0 {vdd}
Rmode    mode_drive mode 200
Vpd      pd_drive 0 0
Rpd      pd_drive pd 200
Vrst     rst_drive 0 pwl(0 {vdd} {trst} {vdd} {trst + 200p} 0)
Rrst     rst_drive rst 200

* decision held at v = +1
Vdout    dout_drive 0 {vdd}
Rdout    dout_drive dout 200

* ============================================================================
* Integrator 1 with its real phases, loaded by integrator 2
* ============================================================================

Xbias  vdd 0 pd ibias1 ibias2 vcmi vocm bias
Xclock vdd 0 clk mode pd rst dout phi1 phi1b phi1e phi2 phi2b phi2e
+ selp selpb seln selnb dclk rstb clockgen
Xint1  vdd 0 vinp vinn x1p x1n vrefp vrefn vcmi vocm ibias1
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd integrator1
Xint2  vdd 0 x1p x1n x2p x2n vrefp vrefn vcmi vocm ibias2
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd integrator2
Cdclk  dclk 0 10f

* The boosted plates and floating capacitor groups have no DC path, and
* the operating point failed at the slow corner, also with rshunt. Both runs
* start from 0 V on every node (uic) and power up inside the reset.
* The reference capacitors start charged. From 0 V they were still 5 mV low
* at the step (20 ohm and 10 nF), and their recovery in the long phase moved
* x1 by 0.5 mV, which read as a slow settling tail.
.ic v(vrefp)=0.8 v(vrefn)=0
.tran 0.05n {tstop} 0 0.5n uic

.control
save v(x1p) v(x1n) v(phi2e)

* ============================================================================
* Reference, the same step with its phase four times as long
* ============================================================================

alterparam stretch = 4
reset
run
meas tran t_start_long when v(phi2e)=$&half rise=1 td=$&trst_s
meas tran t_end_long   when v(phi2e)=$&half fall=1 td=$&t_start_long
let t_ref = t_end_long - 0.1n
let x1_long = v(x1p) - v(x1n)
meas tran x1_reference find x1_long at=$&t_ref
meas tran x1_begin_long find x1_long at=$&t_start_long
set reference = "$&x1_reference"
set begin_long = "$&x1_begin_long"

* ============================================================================
* Step at the real clock
* ============================================================================

alterparam stretch = 1
reset
run
meas tran t_start when v(phi2e)=$&half rise=1 td=$&trst_s
meas tran t_end   when v(phi2e)=$&half fall=1 td=$&t_start
let x1 = v(x1p) - v(x1n)
meas tran x1_begin find x1 at=$&t_start
meas tran x1_end   find x1 at=$&t_end

* Both runs start the step from the same state, so an error that finite gain
* leaves at the end of a long phase is in the reference too. The real run is
* still judged against its own start plus the reference step, and the start
* difference is printed to show that it is nil.
let x1_begin_long = $begin_long
let step   = $reference - x1_begin_long
let x1_reference = x1_begin + step
let tol    = abs(step) * 1e-3
let tol_sl = abs(step) * 5e-2
let before = time lt t_end
let err    = abs(x1 - x1_reference) * before
let err_end = abs(x1_end - x1_reference)

meas tran t_slewed when err=$&tol_sl cross=1 td=$&t_start
let phase_ns = (t_end - t_start) * 1e9
let slew     = (t_slewed - t_start) * 1e9

* Settled inside the phase: the last exit from the 0.1% band. Still outside
* it at the end of the phase: a single pole fitted to the end error gives
* the time to 0.1%, which is longer than the phase.
if err_end lt tol
  meas tran t_settled when err=$&tol cross=LAST
  let settle = (t_settled - t_start) * 1e9
else
  let settle = phase_ns * log(1e3) / log(abs(step) / err_end)
end

let step_mv       = step * 1e3
let start_diff_uv = (x1_begin - x1_begin_long) * 1e6
let end_error_pct = err_end / abs(step) * 100
echo "step_mv = $&step_mv"
echo "start_difference_uv = $&start_diff_uv"
echo "phase2_ns = $&phase_ns"
echo "slew_ns = $&slew"
echo "end_error_pct = $&end_error_pct"
echo "settle_ns = $&settle"
.endc

.end
