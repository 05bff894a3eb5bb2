* ota1_loop.sp    OTA1 loop gain with the integrator 1 network
* ----------------------------------------------------------------------------

.param tclk   = 78.125n
.param hold   = 0
.param vin_cm = 0.4
.param kboost = 0.86
.param sum_cm = {vdd / 4}
.param rsum   = 1meg
.param rnoise = 1e12
.csparam tclk_s = {tclk}
.csparam vdd_s = {vdd}
.csparam tstop_s = {15 * tclk}
.csparam t_end2_s = {10 * tclk + 74.5n}
.csparam t_end1_s = {11 * tclk + 35n}
.csparam t_mid2_s = {10 * tclk + 58.5n}
.csparam t_mid1_s = {11 * tclk + 19.5n}
.csparam rnoise_eq_s = {2 * tclk / 1p}

* ============================================================================
* Bench sources
* ============================================================================

Vsupply vdd 0 {vdd}

* ============================================================================
* Bench, one copy a subcircuit
* ============================================================================
* The transient runs a copy without and a copy with the common-mode step in
* one matrix. Both copies then take every time step together, so the
* solver's truncation error is common to both and drops out of their
* difference, which two separate runs would not give.

.subckt ota1_bench vdd step=0

Vrefp_src vrefp_src 0 0.8
Rrefp     vrefp_src vrefp 20
Crefp     vrefp 0 10n
Vrefn_src vrefn_src 0 0
Rrefn     vrefn_src vrefn 20
Crefn     vrefn 0 10n

* zero differential input at the nominal common mode
Vinp_src vinp_src 0 {vin_cm}
Rinp     vinp_src vinp 100
Vinn_src vinn_src 0 {vin_cm}
Rinn     vinn_src vinn 100

Vpd pd_src 0 0
Rpd pd_src pd 200

.include benches/ota_phases.inc

* ============================================================================
* Integrator 1, loop broken at the OTA outputs
* ============================================================================

Xbias vdd 0 pd ibias1 ibias2 vcmi vocm bias

Xboot1p vdd 0 vinp bot1p phi1 phi1b pd bootswitch
Xboot1n vdd 0 vinn bot1n phi1 phi1b pd bootswitch
Xnet1   vdd 0 bot1p bot1n sum1p sum1n x1p x1n vrefp vrefn vcmi phi1e phi2e
+ selp selpb seln selnb rst rstb int1_network
Xota1   vdd 0 sum1n sum1p o1p o1n ibias1 vocm phi1 phi1b phi2 phi2b pd ota

* Voltage and current injection at each output (Middlebrook). The 0 V
* sources close the loop for .op and the transient.
Vinjp x1p o1p dc 0 ac 0
Vinjn x1n o1n dc 0 ac 0
Iinjp 0 x1p dc 0 ac 0 pulse(0 {step} {2 * tclk + 10n} 100p 100p 1 2)
Iinjn 0 x1n dc 0 ac 0 pulse(0 {step} {2 * tclk + 10n} 100p 100p 1 2)

* ============================================================================
* Load: integrator 2 sampling network
* ============================================================================

Xboot2p vdd 0 x1p bot2p phi1 phi1b pd bootswitch
Xboot2n vdd 0 x1n bot2n phi1 phi1b pd bootswitch
Xvocm2  vdd 0 vocm bot2p bot2n phi2 phi2b pd vocmswitch
Xnet2   vdd 0 bot2p bot2n sum2p sum2n x2p x2n vrefp vrefn vcmi phi1
+ phi1e phi2e selp selpb seln selnb rst rstb int2_network

* OTA2 does not act on x1, so its nodes are held by the bench
Rx2p x2p vocm 1k
Rx2n x2n vocm 1k

* ============================================================================
* Bench-only DC paths of capacitor-only nodes
* ============================================================================
* The summing-node paths close the differential loop at DC around vcmi,
* which the capacitors alone leave open.
* Poles: summing nodes 1 Mohm on about 5 pF (30 kHz) and boosted plates
* 1 Mohm on 0.3 pF (500 kHz), each more than two decades below the
* differential crossover. The CMFB node (1 Mohm on about 1 pF) is not, so
* its path acts in .op and .ac alone and is open in the transients, where
* pm_cm_deg is measured. The CMFB
* target is the steady state of the switched-capacitor network, and the
* boost target is the charge left on the boost capacitor after it shares
* with the gate.
* The summing nodes float, so their level is whatever charge each cycle
* leaves on them. The target is the transient's own mean in each phase, and
* sum_cm only starts the transient. At the fast corner about 2 nA of gate
* and junction leakage leaves each summing node, which 10 Mohm turned into a
* 20 mV shift of the .op. None of these paths exists on chip, so none of
* them makes noise.

Bdc_sum1p sum1p_target 0 v = sum_cm + (v(x1p) - v(x1n)) / 2
Bdc_sum1n sum1n_target 0 v = sum_cm - (v(x1p) - v(x1n)) / 2
Rdc_sum1p sum1p_target sum1p {rsum} noisy=0
Rdc_sum1n sum1n_target sum1n {rsum} noisy=0
Rdc_sum2p sum2p vcmi 10meg noisy=0
Rdc_sum2n sum2n vcmi 10meg noisy=0

* the CMFB path conducts in .op and .ac and opens 1 ns into every transient
Vdc_cmfb cmfb_path 0 pwl(0 1 1n 1 2n 0)
Bdc_cmfb 0 xota1.cmfb i = v(cmfb_path) *
+ (v(ibias1) + (v(x1p) + v(x1n)) / 2 - v(vocm) - v(xota1.cmfb)) / 1meg

Bdc_b1p b1p_target 0 v = v(xboot1p.boostbot) + kboost * vdd
Bdc_b1n b1n_target 0 v = v(xboot1n.boostbot) + kboost * vdd
Bdc_b2p b2p_target 0 v = v(xboot2p.boostbot) + kboost * vdd
Bdc_b2n b2n_target 0 v = v(xboot2n.boostbot) + kboost * vdd
Rdc_b1p b1p_target xboot1p.boosttop 1meg noisy=0
Rdc_b1n b1n_target xboot1n.boosttop 1meg noisy=0
Rdc_b2p b2p_target xboot2p.boosttop 1meg noisy=0
Rdc_b2n b2n_target xboot2n.boosttop 1meg noisy=0

* ============================================================================
* Noise input
* ============================================================================
* At audio frequencies the switched Cs1 acts as a resistor of T/Cs1 from the
* input to the summing node, with T the precise-mode period. The noise run
* opens the summing-node paths above and drives the summing nodes from
* vnoise through that resistor instead, so the integrator is the one that
* the clocked circuit forms. Noise currents at the summing nodes (gate
* leakage shot noise) are then referred to the input as the clocked circuit
* refers them. Through 10 Mohm paths they read 60 times too high. Every
* other run leaves these resistors open.

Bnoise_ref nu_ref 0 v = sum_cm
Vnoise     nu_p nu_ref dc 0 ac 0
Rnu_p      nu_p   sum1p {rnoise} noisy=0
Rnu_n      nu_ref sum1n {rnoise} noisy=0

.ends ota1_bench

Xref  vdd ota1_bench step=0
Xstep vdd ota1_bench step=1u

* ============================================================================
* Poly resistor noise check
* ============================================================================
* Samples of the OTA's rppd and rhigh geometries and an ideal resistor, each
* on its own node, compare thermal noise per ohm.

Ichk_rppd  0 chk_rppd  dc 10n ac 0
Xchk_rppd  chk_rppd  0 0 rppd w=2u l=6u
Ichk_rhigh 0 chk_rhigh dc 10n ac 0
Xchk_rhigh chk_rhigh 0 0 rhigh w=0.5u l=100u
Ichk_ideal 0 chk_ideal dc 10n ac 0
Rchk_ideal chk_ideal 0 100k

* starting guesses for the phase-1 operating point, which fails without them
* the bootstrapped switches' supply, delayed hold and gate-discharge nodes,
* without which the integration-phase operating point at slow fell back to a
* transient operating point that ran for tens of minutes
.nodeset v(xref.xboot1p.supply)={vdd} v(xref.xboot1p.hold)={(1 - hold) * vdd} v(xref.xboot1p.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xref.xboot1n.supply)={vdd} v(xref.xboot1n.hold)={(1 - hold) * vdd} v(xref.xboot1n.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xref.xboot2p.supply)={vdd} v(xref.xboot2p.hold)={(1 - hold) * vdd} v(xref.xboot2p.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xref.xboot2n.supply)={vdd} v(xref.xboot2n.hold)={(1 - hold) * vdd} v(xref.xboot2n.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xstep.xboot1p.supply)={vdd} v(xstep.xboot1p.hold)={(1 - hold) * vdd} v(xstep.xboot1p.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xstep.xboot1n.supply)={vdd} v(xstep.xboot1n.hold)={(1 - hold) * vdd} v(xstep.xboot1n.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xstep.xboot2p.supply)={vdd} v(xstep.xboot2p.hold)={(1 - hold) * vdd} v(xstep.xboot2p.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xstep.xboot2n.supply)={vdd} v(xstep.xboot2n.hold)={(1 - hold) * vdd} v(xstep.xboot2n.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xref.xboot1p.boosttop)={hold * (vin_cm + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xref.xboot1n.boosttop)={hold * (vin_cm + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xref.xboot2p.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xref.xboot2n.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xref.xboot1p.gate)={hold * (vin_cm + kboost * vdd)}
.nodeset v(xref.xboot1n.gate)={hold * (vin_cm + kboost * vdd)}
.nodeset v(xref.xboot2p.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xref.xboot2n.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xref.xboot1p.pgate)={hold * vin_cm + (1 - hold) * vdd}
.nodeset v(xref.xboot1n.pgate)={hold * vin_cm + (1 - hold) * vdd}
.nodeset v(xref.xboot2p.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xref.xboot2n.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xref.xboot1p.boostbot)={hold * vin_cm} v(xref.xboot1n.boostbot)={hold * vin_cm}
.nodeset v(xref.xboot2p.boostbot)={hold * vdd / 2} v(xref.xboot2n.boostbot)={hold * vdd / 2}
.nodeset v(xref.o1p)={vdd / 2} v(xref.o1n)={vdd / 2} v(xref.sum1p)=0.3 v(xref.sum1n)=0.3
.nodeset v(xstep.xboot1p.boosttop)={hold * (vin_cm + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xstep.xboot1n.boosttop)={hold * (vin_cm + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xstep.xboot2p.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xstep.xboot2n.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xstep.xboot1p.gate)={hold * (vin_cm + kboost * vdd)}
.nodeset v(xstep.xboot1n.gate)={hold * (vin_cm + kboost * vdd)}
.nodeset v(xstep.xboot2p.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xstep.xboot2n.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xstep.xboot1p.pgate)={hold * vin_cm + (1 - hold) * vdd}
.nodeset v(xstep.xboot1n.pgate)={hold * vin_cm + (1 - hold) * vdd}
.nodeset v(xstep.xboot2p.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xstep.xboot2n.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xstep.xboot1p.boostbot)={hold * vin_cm} v(xstep.xboot1n.boostbot)={hold * vin_cm}
.nodeset v(xstep.xboot2p.boostbot)={hold * vdd / 2} v(xstep.xboot2n.boostbot)={hold * vdd / 2}
.nodeset v(xstep.o1p)={vdd / 2} v(xstep.o1n)={vdd / 2} v(xstep.sum1p)=0.3 v(xstep.sum1n)=0.3

.control
set pi_deg = 57.29577951

* ============================================================================
* Clocked transient
* ============================================================================
* Both copies start in phase 1 from the phase-1 operating point, and the
* bench path to the CMFB node opens 1 ns later, so the switched-capacitor
* CMFB alone holds the output common mode.
*
* Operating point. Phase 2 is sampled just before phi2e falls in cycle 10,
* phase 1 just before phi1e falls in cycle 11, both in the reference copy.
* The boost capacitor is recharged in every phase 2, so the boosted level
* that the transient reaches sets the target of the bench-only path for .op.
* The summing-node target of each phase is the mean over the second half of
* that phase.
*
* Common-mode step. From 10 ns into cycle 2, 1 uA flows into each output of
* the stepped copy. That is the gross common-mode charge that the network
* draws from each output in one cycle (cm_charge_fc at typical), spread over
* the cycle. The response is the output common mode of the stepped copy less
* that of the reference, sampled at the end of both phases from the cycle
* before the step to 12 cycles after it, so the 2-cycle DAC pattern and the
* drift after the path opens drop out.

alterparam hold = 1
alterparam kboost = 0.86
reset
option method=trap reltol=2e-4
save v(xref.o1p) v(xref.o1n) v(xref.vocm) v(xref.sum1p) v(xref.sum1n) v(xref.x1p)
save v(xref.xboot2p.gate) i(v.xref.vinjp) i(v.xref.vinjn) v(xstep.o1p) v(xstep.o1n) v(xstep.vocm)
tran 0.1n $&tstop_s 0 0.5n

let out_cm = (v(xref.o1p) + v(xref.o1n)) / 2
let sum_cm = (v(xref.sum1p) + v(xref.sum1n)) / 2
let boost  = v(xref.xboot2p.gate) - v(xref.x1p)
let cm_current = (i(v.xref.vinjp) + i(v.xref.vinjn)) / 2
meas tran ota1_out_cm_tr_0 find out_cm at=$&t_end2_s
meas tran ota1_sum_cm_tr_0 find sum_cm at=$&t_end2_s
meas tran ota1_out_cm_tr_1 find out_cm at=$&t_end1_s
meas tran ota1_sum_cm_tr_1 find sum_cm at=$&t_end1_s
meas tran ota1_boost_tr_1  find boost  at=$&t_end1_s
meas tran ota1_sum_cm_mean_0 avg sum_cm from=$&t_mid2_s to=$&t_end2_s
meas tran ota1_sum_cm_mean_1 avg sum_cm from=$&t_mid1_s to=$&t_end1_s
let t_from = t_end1_s - tclk_s
meas tran ota1_cm_charge_2 integ cm_current from=$&t_from to=$&t_end2_s
meas tran ota1_cm_charge_1 integ cm_current from=$&t_end2_s to=$&t_end1_s
foreach name out_cm_tr_0 sum_cm_tr_0 out_cm_tr_1 sum_cm_tr_1 boost_tr_1 sum_cm_mean_0 sum_cm_mean_1
  let value = ota1_$name
  set $name = "$&value"
end
let value = 1e15 * (abs(ota1_cm_charge_1) + abs(ota1_cm_charge_2))
set cm_charge_value = "$&value"

* phase ends of cycles 1 to 14
let response = 1e3 * ((v(xstep.o1p) + v(xstep.o1n)) / 2 - v(xstep.vocm) - out_cm + v(xref.vocm))
let cycle = 0
let resp1 = vector(14)
let resp2 = vector(14)
while cycle < 14
  let t_sample1 = (cycle + 1) * tclk_s + 35n
  let t_sample2 = (cycle + 1) * tclk_s + 74.5n
  meas tran sample1 find response at=$&t_sample1
  meas tran sample2 find response at=$&t_sample2
  let resp1[cycle] = sample1
  let resp2[cycle] = sample2
  let cycle = cycle + 1
end

* ============================================================================
* Common-mode step response
* ============================================================================
* The samples go to cm_step.txt in mV, one line a cycle, numbered from -1
* for the cycle before the step, and meas/cm_step.py takes the margin,
* decay and overshoot from them.

set stepplot = $curplot
setplot new
let cycle = vector(14) - 1
let phase1_mv = {$stepplot}.resp1
let phase2_mv = {$stepplot}.resp2
setscale cycle
set wr_singlescale
set wr_vecnames
wrdata cm_step.txt phase1_mv phase2_mv
setplot $stepplot

let value = $boost_tr_1 / $&vdd_s
alterparam kboost = $&value

* ============================================================================
* Loop gain in both phases
* ============================================================================
* Tv from the voltage run, Ti from the current run, and
* T = (Tv Ti - 1) / (Tv + Ti + 2), differential mode. The bench path to the
* CMFB node holds the output common mode here, because .ac freezes the
* switches and the sense capacitors alone leave the CMFB node without a DC
* level.

foreach phase 0 1
  alterparam hold = $phase
  if $phase = 0
    alterparam sum_cm = $sum_cm_mean_0
  else
    alterparam sum_cm = $sum_cm_mean_1
  end
  reset
  delete all
  save v(xref.o1p) v(xref.o1n) v(xref.x1p) v(xref.x1n) v(xref.sum1p) v(xref.sum1n)
  save v(xref.xboot2p.gate) i(v.xref.vinjp) i(v.xref.vinjn)
  op
  let value = (v(xref.o1p) + v(xref.o1n)) / 2
  set out_cm_op_$phase = "$&value"
  let value = (v(xref.sum1p) + v(xref.sum1n)) / 2
  set sum_cm_op_$phase = "$&value"
  let value = v(xref.xboot2p.gate) - v(xref.x1p)
  set boost_op_$phase = "$&value"

  alter v.xref.vinjp acmag = 1
  alter v.xref.vinjn acmag = -1
  alter i.xref.iinjp acmag = 0
  alter i.xref.iinjn acmag = 0
  ac dec 20 1k 10g
  let tv = -(v(xref.o1p) - v(xref.o1n)) / (v(xref.x1p) - v(xref.x1n))
  let gain_db = db((v(xref.o1p) - v(xref.o1n)) / (v(xref.sum1n) - v(xref.sum1p)))
  set vplot = $curplot

  alter v.xref.vinjp acmag = 0
  alter v.xref.vinjn acmag = 0
  alter i.xref.iinjp acmag = 1
  alter i.xref.iinjn acmag = -1
  ac dec 20 1k 10g
  let ia = i(v.xref.vinjp) - i(v.xref.vinjn)
  let ti = ia / (2 - ia)
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = cph(loop) * $pi_deg
  meas ac ota1_cross_dm_$phase when loop_db=0 cross=last
  meas ac ota1_phase_dm_$phase find loop_ph when loop_db=0 cross=last
  let value = 180 + ota1_phase_dm_$phase
  set pm_dm_$phase = "$&value"
  if $phase = 0
    wrdata loop_gain.txt loop_db loop_ph
  end
  let gain_db = {$vplot}.gain_db
  meas ac ota1_gain_db_$phase find gain_db at=1k
  meas ac ota1_gain_1mhz_db_$phase find gain_db at=1meg
  let value = ota1_gain_db_$phase
  set gain_$phase = "$&value"
  let value = 10^(ota1_gain_1mhz_db_$phase / 20)
  set unity_$phase = "$&value"
end

* ============================================================================
* Input noise in the integration phase
* ============================================================================
* ngspice has no periodic noise analysis, so this is an estimate from .noise
* at the integration-phase bias point. It leaves out the broadband thermal
* noise that sampling folds into the band.
* A run with the per-device summary at typ gave 9.1 uV, nearly all flicker
* noise of the input pair and the first-stage loads. The rhigh pair (Xrcm)
* gave 0.04 uV and the rppd pair (Xrz) 1e-10 V, so both make noise and
* neither matters here. The summary's per-source lines of the PSP and
* r3_cmc devices do not add up, only the per-device totals do.

alterparam hold = 0
alterparam sum_cm = $sum_cm_mean_0
alterparam rnoise = $&rnoise_eq_s
alterparam rsum = 1e12
reset
noise v(xref.o1p, xref.o1n) v.xref.vnoise dec 20 10 20k
let noise_uv = inoise_total * 1e6
set noise_value = "$&noise_uv"

* ============================================================================
* Poly resistor noise against an ideal resistor
* ============================================================================

op
let r_rppd  = v(chk_rppd) / 10n
let r_rhigh = v(chk_rhigh) / 10n
let r_ideal = v(chk_ideal) / 10n
set r_rppd_value = "$&r_rppd"
set r_rhigh_value = "$&r_rhigh"
set r_ideal_value = "$&r_ideal"
foreach part rppd rhigh ideal
  noise v(chk_$part) ichk_$part lin 11 100k 200k
  let value = onoise_total^2
  set s_$part = "$&value"
end
let rppd_ratio  = sqrt(($s_rppd / $r_rppd_value) / ($s_ideal / $r_ideal_value))
let rhigh_ratio = sqrt(($s_rhigh / $r_rhigh_value) / ($s_ideal / $r_ideal_value))

* ============================================================================
* Operating point errors
* ============================================================================

let e_out0 = 1e3 * abs($out_cm_op_0 - $out_cm_tr_0)
let e_out1 = 1e3 * abs($out_cm_op_1 - $out_cm_tr_1)
let e_sum0 = 1e3 * abs($sum_cm_op_0 - $sum_cm_tr_0)
let e_sum1 = 1e3 * abs($sum_cm_op_1 - $sum_cm_tr_1)
let e_out = e_out0
if e_out1 > e_out0
  let e_out = e_out1
end
let e_sum = e_sum0
if e_sum1 > e_sum0
  let e_sum = e_sum1
end
let e_boost = 1e3 * abs($boost_op_1 - $boost_tr_1)

* ============================================================================
* Figures
* ============================================================================

let gbw = $unity_0
echo "pm_integration_deg = $pm_dm_0"
echo "pm_hold_deg = $pm_dm_1"
echo "cm_charge_fc = $cm_charge_value"
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $gain_0"
echo "op_out_cm_error_mv = $&e_out"
echo "op_sum_cm_error_mv = $&e_sum"
echo "op_boost_error_mv = $&e_boost"
echo "noise_in_uv = $noise_value"
echo "rppd_noise_ratio = $&rppd_ratio"
echo "rhigh_noise_ratio = $&rhigh_ratio"
.endc

.end
