* int1_reset.sp    integrator 1 and 2 held in reset, clocks running
* ----------------------------------------------------------------------------

.include circuit/integrator1.spice
.include circuit/integrator2.spice

.param vin_diff = 0.2
.param vin_cm   = 0.4
.param tclk     = 78.125n
.param trst     = {16 * tclk}
.csparam trst_s = {trst}
.csparam late_s = {trst - 2 * tclk}
.csparam half   = {vdd / 2}

* ============================================================================
* Bench sources
* ============================================================================

Vsupply vdd_board 0 {vdd}
Rsupply vdd_board vdd 0.2
Csupply vdd 0 100n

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

Vclk_src clk_src 0 pulse(0 {vdd} {tclk / 4} 100p 100p {tclk / 2 - 100p} {tclk})
Rclk     clk_src clk 50
Vmode    mode_drive 0 {vdd}
Rmode    mode_drive mode 200
Vrst     rst_drive 0 {vdd}
Rrst     rst_drive rst 200

* pd released at the start, as the sequencer does when it enters reset
Vpd      pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rpd      pd_drive pd 200

* ============================================================================
* Both integrators and the quantizer, as in the modulator
* ============================================================================

Xbias  vdd 0 pd ibias1 ibias2 vcmi vocm bias
Xclock vdd 0 clk mode pd rst dout phi1 phi1b phi1e phi2 phi2b phi2e
+ selp selpb seln selnb dclk rstb clockgen
Xint1  vdd 0 vinp vinn x1p x1n vrefp vrefn vcmi vocm ibias1
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd integrator1
Xint2  vdd 0 x1p x1n x2p x2n vrefp vrefn vcmi vocm ibias2
+ phi1 phi1b phi2 phi2b phi1e phi2e selp selpb seln selnb rst rstb pd integrator2
Xquant vdd 0 x2p x2n phi1 rst pd dout doutb quantizer
Cdout  dout 0 10f
Cdclk  dclk 0 10f

* trapezoidal steps at twice the usual reltol (design notes, bench run time)
.option method=trap reltol=2e-4
.tran 0.5n {trst} 0 2n

.control
save v(xint1.xota.tail) v(xint1.xota.tails) v(x1p) v(x1n) v(vocm)
+ v(xint2.xota.tail) v(xint2.xota.tails) v(x2p) v(x2n)
+ @n.xint1.xota.xtail.nsg13_lv_pmos[vdss] @n.xint2.xota.xtail.nsg13_lv_pmos[vdss]
run

* tail headroom over the last two clocks of reset
let vsd1  = v(xint1.xota.tails) - v(xint1.xota.tail)
let vsd2  = v(xint2.xota.tails) - v(xint2.xota.tail)
let marg1 = vsd1 - abs(@n.xint1.xota.xtail.nsg13_lv_pmos[vdss])
let marg2 = vsd2 - abs(@n.xint2.xota.xtail.nsg13_lv_pmos[vdss])
meas tran tail1_margin min marg1 from=$&late_s to=$&trst_s
meas tran tail2_margin min marg2 from=$&late_s to=$&trst_s

* output common mode against vocm at the end of reset
let cm1 = (v(x1p) + v(x1n)) / 2 - v(vocm)
let cm2 = (v(x2p) + v(x2n)) / 2 - v(vocm)
meas tran cm1_end avg cm1 from=$&late_s to=$&trst_s
meas tran cm2_end avg cm2 from=$&late_s to=$&trst_s

let tail1_mv = tail1_margin * 1e3
let tail2_mv = tail2_margin * 1e3
let cm1_mv   = abs(cm1_end) * 1e3
let cm2_mv   = abs(cm2_end) * 1e3
echo "reset_tail1_margin_mv = $&tail1_mv"
echo "reset_tail2_margin_mv = $&tail2_mv"
echo "reset_out1_cm_error_mv = $&cm1_mv"
echo "reset_out2_cm_error_mv = $&cm2_mv"
.endc

.end
