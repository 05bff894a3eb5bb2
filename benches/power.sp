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

* ============================================================================
* Board, pins and the modulator, each block on its own 0 V supply probe
* ============================================================================

Vsupply     vdd_board 0 {vdd}
Rsupply     vdd_board vdd 0.2
Csupply     vdd vdd_esr 100n
Rsupply_esr vdd_esr 0 10m

Vrefp_src vrefp_src 0 0.8
Rrefp     vrefp_src vrefp 20
Crefp     vrefp vrefp_esr 10n
Rrefp_esr vrefp_esr 0 10m
Vrefn_src vrefn_src 0 0
Rrefn     vrefn_src vrefn 20
Crefn     vrefn vrefn_esr 10n
Rrefn_esr vrefn_esr 0 10m

Rinp vinp_src vinp 100
Rinn vinn_src vinn 100
Vclk_src clk_src 0 pulse(0 {vdd} {tclk / 4} 100p 100p {tclk / 2 - 100p} {tclk})
Rclk     clk_src clk 50
Rmode mode_drive mode 200
Rpd   pd_drive pd 200
Rrst  rst_drive rst 200
Cdout dout 0 10f
Cdclk dclk 0 10f

* the instances of isoclocksigma, with its nets named xdut.*
Vdd_bias  vdd vdd_bias  0
Vdd_clock vdd vdd_clock 0
Vdd_int1  vdd vdd_int1  0
Vdd_int2  vdd vdd_int2  0
Vdd_quant vdd vdd_quant 0

Xbias  vdd_bias 0 pd ibias1 ibias2 vcmi vocm bias
Xclock vdd_clock 0 clk mode pd rst dout phi1 phi1b phi1e phi2 phi2b phi2e
+ selp selpb seln selnb dclk rstb clockgen
Xint1  vdd_int1 0 vinp vinn x1p x1n vrefp vrefn vcmi vocm ibias1
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd integrator1
Xint2  vdd_int2 0 x1p x1n x2p x2n vrefp vrefn vcmi vocm ibias2
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd integrator2
Xquant vdd_quant 0 x2p x2n phi1 rst pd dout doutb quantizer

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
save i(Vsupply) v(vdd) i(Vdd_bias) i(Vdd_clock) i(Vdd_int1) i(Vdd_int2) i(Vdd_quant)
save i(Vrefp_src) i(Vrefn_src)
run
meas tran i_supply avg i(Vsupply) from=$&tstart_s to=$&tstop_s
meas tran v_supply avg v(vdd) from=$&tstart_s to=$&tstop_s
let mw = -i_supply * v_supply * 1e3
let ma = -i_supply * 1e3
echo "fast_mw = $&mw"
echo "fast_ma = $&ma"

* the share of each block, and the power that the references deliver
meas tran i_bias avg i(Vdd_bias) from=$&tstart_s to=$&tstop_s
let bias_mw = i_bias * v_supply * 1e3
echo "bias_mw = $&bias_mw"
meas tran i_clock avg i(Vdd_clock) from=$&tstart_s to=$&tstop_s
let clock_mw = i_clock * v_supply * 1e3
echo "clock_mw = $&clock_mw"
meas tran i_int1 avg i(Vdd_int1) from=$&tstart_s to=$&tstop_s
let int1_mw = i_int1 * v_supply * 1e3
echo "int1_mw = $&int1_mw"
meas tran i_int2 avg i(Vdd_int2) from=$&tstart_s to=$&tstop_s
let int2_mw = i_int2 * v_supply * 1e3
echo "int2_mw = $&int2_mw"
meas tran i_quant avg i(Vdd_quant) from=$&tstart_s to=$&tstop_s
let quant_mw = i_quant * v_supply * 1e3
echo "quant_mw = $&quant_mw"
meas tran i_refp avg i(Vrefp_src) from=$&tstart_s to=$&tstop_s
let value = -i_refp * 0.8 * 1e3
echo "refp_mw = $&value"
.endc

.end
