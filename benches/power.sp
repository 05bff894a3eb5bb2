* power.sp    supply power in fast mode after reset
* ----------------------------------------------------------------------------

.include circuit/isoclocksigma.spice

.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/isoclocksigma_seq.vvp"]

* 0.25 of full scale, averaged over the 8 clocks of one period of its 5/8
* pattern. rst falls 18 clocks after enable, and the window opens 4 clocks
* later, once the loop has settled into its pattern. The supply current
* there is already within 0.03% of its mean after ready.
.param vin_diff = 0.2
.param vin_cm   = 0.4
.param tclk     = 78.125n
.param tenable  = {3 * tclk + 10n}
.param tstart   = {tenable + 22 * tclk}
.param tstop    = {tstart + 8 * tclk}
.csparam tstart_s = {tstart}
.csparam tstop_s  = {tstop}

.include benches/modulator_pins.inc

* differential DC input
Vinp_src vinp_src 0 {vin_cm + vin_diff / 2}
Vinn_src vinn_src 0 {vin_cm - vin_diff / 2}
.include benches/sequencer.inc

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
save i(Vsupply) v(vdd)
run
meas tran i_supply avg i(Vsupply) from=$&tstart_s to=$&tstop_s
meas tran v_supply avg v(vdd) from=$&tstart_s to=$&tstop_s
let mw = -i_supply * v_supply * 1e3
let ma = -i_supply * 1e3
echo "fast_mw = $&mw"
echo "fast_ma = $&ma"
.endc

.end
