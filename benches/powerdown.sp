* powerdown.sp    supply current in power-down, bench clock running
* ----------------------------------------------------------------------------

.include circuit/isoclocksigma.spice

.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/isoclocksigma_seq.vvp"]

.param vin_diff = 0.2
.param vin_cm   = 0.4
.param tclk     = 78.125n
.param tsettle  = {20 * tclk}
.param tstop    = {tsettle + 16 * tclk}
.csparam tsettle_s = {tsettle}
.csparam tstop_s   = {tstop}

.include benches/modulator_pins.inc

* differential DC input
Vinp_src vinp_src 0 {vin_cm + vin_diff / 2}
Vinn_src vinn_src 0 {vin_cm - vin_diff / 2}
.include benches/sequencer.inc

* sequencer held disabled, so pd and rst stay asserted
Vrst_n        rst_n_src 0 pwl(0 0 {tclk} 0 {tclk + 200p} {vdd})
Venable       enable_src 0 0
Vmode_request mode_request_src 0 {vdd}

* ============================================================================
* Per-block copy
* ============================================================================
* The leaves again, wired as in isoclocksigma and the integrators, each from
* its own 0 V source so that the current of every block is seen.

Vbias  vdd c_vdd_bias  0
Vclock vdd c_vdd_clock 0
Vboot  vdd c_vdd_boot  0  $ bootswitch and vocmswitch
Vnet1  vdd c_vdd_net1  0
Vnet2  vdd c_vdd_net2  0
Vota1  vdd c_vdd_ota1  0
Vota2  vdd c_vdd_ota2  0
Vquant vdd c_vdd_quant 0

Xc_bias  c_vdd_bias 0 pd c_ibias1 c_ibias2 c_vcmi c_vocm bias
Xc_clock c_vdd_clock 0 clk mode pd rst c_dout c_phi1 c_phi1b c_phi1e c_phi2 c_phi2b c_phi2e
+ c_selp c_selpb c_seln c_selnb c_dclk c_rstb clockgen

Xc_boot1p c_vdd_boot 0 vinp c_bot1p c_phi1 c_phi1b pd bootswitch
Xc_boot1n c_vdd_boot 0 vinn c_bot1n c_phi1 c_phi1b pd bootswitch
Xc_net1   c_vdd_net1 0 c_bot1p c_bot1n c_sum1p c_sum1n c_x1p c_x1n vrefp vrefn c_vcmi c_phi1e c_phi2e
+ c_selp c_selpb c_seln c_selnb rst c_rstb int1_network
Xc_ota1   c_vdd_ota1 0 c_sum1n c_sum1p c_x1p c_x1n c_ibias1 c_vocm c_phi1 c_phi1b c_phi2 c_phi2b pd ota

Xc_boot2p c_vdd_boot 0 c_x1p c_bot2p c_phi1 c_phi1b pd bootswitch
Xc_boot2n c_vdd_boot 0 c_x1n c_bot2n c_phi1 c_phi1b pd bootswitch
Xc_vocm   c_vdd_boot 0 c_vocm c_bot2p c_bot2n c_phi2 c_phi2b pd vocmswitch
Xc_net2   c_vdd_net2 0 c_bot2p c_bot2n c_sum2p c_sum2n c_x2p c_x2n vrefp vrefn c_vcmi c_phi1
+ c_phi1e c_phi2e c_selp c_selpb c_seln c_selnb rst c_rstb int2_network
Xc_ota2   c_vdd_ota2 0 c_sum2n c_sum2p c_x2p c_x2n c_ibias2 c_vocm c_phi1 c_phi1b c_phi2 c_phi2b pd ota

Xc_quant  c_vdd_quant 0 c_x2p c_x2n c_phi1 rst pd c_dout c_doutb quantizer
Cc_dout c_dout 0 10f
Cc_dclk c_dclk 0 10f

* The run starts from a long power-down with every node at 0 V (uic), because
* the power-down operating point is singular at the slow and fast corners.
* rshunt gives the gated logic of the clock generator a path to vss. Gear
* steps are used here, because trapezoidal steps stop on a step too small at
* the fast corner while the supply comes up.
.option method=gear reltol=2e-4 rshunt=1e13

* Without a step limit ngspice takes the 0.5 ns print step as its limit, and
* the quiet stretches between clock edges then set the cost of the run.
.tran 0.5n {tstop} 0 20n uic

.control
save i(Vsupply) i(Vbias) i(Vclock) i(Vboot) i(Vnet1) i(Vnet2) i(Vota1) i(Vota2) i(Vquant)
run
meas tran i_top     avg i(Vsupply) from=$&tsettle_s to=$&tstop_s
meas tran i_bias    avg i(Vbias)   from=$&tsettle_s to=$&tstop_s
meas tran i_clock   avg i(Vclock)  from=$&tsettle_s to=$&tstop_s
meas tran i_boot    avg i(Vboot)   from=$&tsettle_s to=$&tstop_s
meas tran i_net1    avg i(Vnet1)   from=$&tsettle_s to=$&tstop_s
meas tran i_net2    avg i(Vnet2)   from=$&tsettle_s to=$&tstop_s
meas tran i_ota1    avg i(Vota1)   from=$&tsettle_s to=$&tstop_s
meas tran i_ota2    avg i(Vota2)   from=$&tsettle_s to=$&tstop_s
meas tran i_quant   avg i(Vquant)  from=$&tsettle_s to=$&tstop_s
let i_blocks = i_bias + i_clock + i_boot + i_net1 + i_net2 + i_ota1 + i_ota2 + i_quant

* the copy draws from the same supply, so the top alone is the rest
let idd     = (-i_top - i_blocks) * 1e6
let idd_sum = i_blocks * 1e6
let ua_bias  = i_bias * 1e6
let ua_clock = i_clock * 1e6
let ua_boot  = i_boot * 1e6
let ua_net1  = i_net1 * 1e6
let ua_net2  = i_net2 * 1e6
let ua_ota1  = i_ota1 * 1e6
let ua_ota2  = i_ota2 * 1e6
let ua_quant = i_quant * 1e6
echo "idd_ua = $&idd"
echo "idd_blocks_ua = $&idd_sum"
echo "idd_bias_ua = $&ua_bias"
echo "idd_clockgen_ua = $&ua_clock"
echo "idd_boosted_ua = $&ua_boot"
echo "idd_int1_network_ua = $&ua_net1"
echo "idd_int2_network_ua = $&ua_net2"
echo "idd_ota1_ua = $&ua_ota1"
echo "idd_ota2_ua = $&ua_ota2"
echo "idd_quantizer_ua = $&ua_quant"
.endc

.end
