* ota_headroom.sp    OTA1 saturation headroom at full integrator swing
* ----------------------------------------------------------------------------

.param tclk   = 78.125n
.param hold   = 0
.param vin_cm = 0.4
.param kboost = 0.86
.param sum_cm = {vdd / 4}
.param swing  = 0
.csparam tstop_s  = {12 * tclk}
.csparam vdd_s    = {vdd}
.csparam t_end2_s = {10 * tclk + 74.5n}
.csparam t_end1_s = {11 * tclk + 35n}
.csparam t_mid2_s = {10 * tclk + 58.5n}
.csparam t_mid1_s = {11 * tclk + 19.5n}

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

Vinp_src vinp_src 0 {vin_cm}
Rinp     vinp_src vinp 100
Vinn_src vinn_src 0 {vin_cm}
Rinn     vinn_src vinn 100

Vpd pd_src 0 0
Rpd pd_src pd 200

.include benches/ota_phases.inc

* ============================================================================
* Integrator 1
* ============================================================================

Xbias vdd 0 pd ibias1 ibias2 vcmi vocm bias

Xboot1p vdd 0 vinp bot1p phi1 phi1b pd bootswitch
Xboot1n vdd 0 vinn bot1n phi1 phi1b pd bootswitch
Xnet1   vdd 0 bot1p bot1n sum1p sum1n x1p x1n vrefp vrefn vcmi phi1e phi2e
+ selp selpb seln selnb rst rstb int1_network
Xota1   vdd 0 sum1n sum1p x1p x1n ibias1 vocm phi1 phi1b phi2 phi2b pd ota

* ============================================================================
* Load: integrator 2 sampling network
* ============================================================================

Xboot2p vdd 0 x1p bot2p phi1 phi1b pd bootswitch
Xboot2n vdd 0 x1n bot2n phi1 phi1b pd bootswitch
Xvocm2  vdd 0 vocm bot2p bot2n phi2 phi2b pd vocmswitch
Xnet2   vdd 0 bot2p bot2n sum2p sum2n x2p x2n vrefp vrefn vcmi phi1
+ phi1e phi2e selp selpb seln selnb rst rstb int2_network

Rx2p x2p vocm 1k
Rx2n x2n vocm 1k

* ============================================================================
* Bench-only DC paths of capacitor-only nodes
* ============================================================================
* As in the OTA1 loop testbench, with one change: the summing-node paths hold
* x1p - x1n at swing instead of zero. That is the integrator resting at the
* peak of its -3 dBFS excursion, with the output common mode left to the
* CMFB.

Bdc_sum1p sum1p_target 0 v = sum_cm + (v(x1p) - v(x1n) - swing) / 2
Bdc_sum1n sum1n_target 0 v = sum_cm - (v(x1p) - v(x1n) - swing) / 2
Rdc_sum1p sum1p_target sum1p 1meg
Rdc_sum1n sum1n_target sum1n 1meg
Rdc_sum2p sum2p vcmi 10meg
Rdc_sum2n sum2n vcmi 10meg

Bdc_cmfb cmfb_target 0 v = v(ibias1) + (v(x1p) + v(x1n)) / 2 - v(vocm)
Rdc_cmfb cmfb_target xota1.cmfb 1meg

Bdc_b1p b1p_target 0 v = v(xboot1p.boostbot) + kboost * vdd
Bdc_b1n b1n_target 0 v = v(xboot1n.boostbot) + kboost * vdd
Bdc_b2p b2p_target 0 v = v(xboot2p.boostbot) + kboost * vdd
Bdc_b2n b2n_target 0 v = v(xboot2n.boostbot) + kboost * vdd
Rdc_b1p b1p_target xboot1p.boosttop 1meg
Rdc_b1n b1n_target xboot1n.boosttop 1meg
Rdc_b2p b2p_target xboot2p.boosttop 1meg
Rdc_b2n b2n_target xboot2n.boosttop 1meg

* starting guesses for the phase-1 operating point, which fails without them
* the bootstrapped switches' supply, delayed hold and gate-discharge nodes,
* without which the integration-phase operating point at slow fell back to a
* transient operating point that ran for tens of minutes
.nodeset v(xboot1p.supply)={vdd} v(xboot1p.hold)={(1 - hold) * vdd} v(xboot1p.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xboot1n.supply)={vdd} v(xboot1n.hold)={(1 - hold) * vdd} v(xboot1n.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xboot2p.supply)={vdd} v(xboot2p.hold)={(1 - hold) * vdd} v(xboot2p.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xboot2n.supply)={vdd} v(xboot2n.hold)={(1 - hold) * vdd} v(xboot2n.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xboot1p.boosttop)={hold * (vin_cm + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xboot1n.boosttop)={hold * (vin_cm + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xboot2p.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xboot2n.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xboot1p.gate)={hold * (vin_cm + kboost * vdd)}
.nodeset v(xboot1n.gate)={hold * (vin_cm + kboost * vdd)}
.nodeset v(xboot2p.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xboot2n.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xboot1p.pgate)={hold * vin_cm + (1 - hold) * vdd}
.nodeset v(xboot1n.pgate)={hold * vin_cm + (1 - hold) * vdd}
.nodeset v(xboot2p.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xboot2n.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xboot1p.boostbot)={hold * vin_cm} v(xboot1n.boostbot)={hold * vin_cm}
.nodeset v(xboot2p.boostbot)={hold * vdd / 2} v(xboot2n.boostbot)={hold * vdd / 2}
.nodeset v(x1p)={vdd / 2 + swing / 2} v(x1n)={vdd / 2 - swing / 2}
.nodeset v(sum1p)=0.3 v(sum1n)=0.3

.control

* ============================================================================
* Bias levels from the clocked transient
* ============================================================================
* Zero swing, as in the OTA1 loop testbench. The summing-node level of each
* phase and the boosted level are taken from the transient, so the forced
* operating points below sit where the clocked circuit sits.

alterparam hold = 1
reset
save v(sum1p) v(sum1n) v(xboot2p.gate) v(x1p)
tran 0.1n $&tstop_s 0 2n
let sum_level = (v(sum1p) + v(sum1n)) / 2
let boost = v(xboot2p.gate) - v(x1p)
meas tran head_sum_cm_0 avg sum_level from=$&t_mid2_s to=$&t_end2_s
meas tran head_sum_cm_1 avg sum_level from=$&t_mid1_s to=$&t_end1_s
meas tran head_boost find boost at=$&t_end1_s
set sum_cm_0 = "$&head_sum_cm_0"
set sum_cm_1 = "$&head_sum_cm_1"
let value = head_boost / $&vdd_s
alterparam kboost = $&value

* ============================================================================
* Forced swing in both phases and both polarities
* ============================================================================
* Margin is |VDS| - VDSAT of the PSP model (op variable vdss) for every
* device that must stay saturated. The enable Xten and the CMFB switches
* work in triode and are left out.

set worst = 10
set worst_name = none
set shortfall = 0
foreach phase 0 1
  foreach polarity 1 -1
    alterparam hold = $phase
    if $phase = 0
      alterparam sum_cm = $sum_cm_0
      set phase_name = integration
    else
      alterparam sum_cm = $sum_cm_1
      set phase_name = sampling
    end
    let value = 0.62 * $polarity
    alterparam swing = $&value
    reset
    delete all
    op

    let h_in1  = abs(@n.xota1.xin1.nsg13_lv_pmos[vds])  - abs(@n.xota1.xin1.nsg13_lv_pmos[vdss])
    let h_in2  = abs(@n.xota1.xin2.nsg13_lv_pmos[vds])  - abs(@n.xota1.xin2.nsg13_lv_pmos[vdss])
    let h_tail = abs(@n.xota1.xtail.nsg13_lv_pmos[vds]) - abs(@n.xota1.xtail.nsg13_lv_pmos[vdss])
    let h_ld1  = abs(@n.xota1.xld1.nsg13_lv_nmos[vds])  - abs(@n.xota1.xld1.nsg13_lv_nmos[vdss])
    let h_ld2  = abs(@n.xota1.xld2.nsg13_lv_nmos[vds])  - abs(@n.xota1.xld2.nsg13_lv_nmos[vdss])
    let h_drv1 = abs(@n.xota1.xdrv1.nsg13_lv_nmos[vds]) - abs(@n.xota1.xdrv1.nsg13_lv_nmos[vdss])
    let h_drv2 = abs(@n.xota1.xdrv2.nsg13_lv_nmos[vds]) - abs(@n.xota1.xdrv2.nsg13_lv_nmos[vdss])
    let h_src1 = abs(@n.xota1.xsrc1.nsg13_lv_pmos[vds]) - abs(@n.xota1.xsrc1.nsg13_lv_pmos[vdss])
    let h_src2 = abs(@n.xota1.xsrc2.nsg13_lv_pmos[vds]) - abs(@n.xota1.xsrc2.nsg13_lv_pmos[vdss])

    foreach device in1 in2 tail ld1 ld2 drv1 drv2 src1 src2
      let value = h_$device
      if value < $worst
        set worst = "$&value"
        set worst_name = "x$device, $phase_name phase, polarity $polarity"
      end
    end

    let value = 0.62 - abs(v(x1p) - v(x1n))
    if value > $shortfall
      set shortfall = "$&value"
    end
  end
end

* ============================================================================
* Figures
* ============================================================================

let headroom = 1e3 * $worst
let short_mv = 1e3 * $shortfall
echo "worst device: $worst_name"
echo "headroom_min_mv = $&headroom"
echo "swing_shortfall_mv = $&short_mv"
.endc

.end
