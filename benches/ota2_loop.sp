* ota2_loop.sp    OTA2 loop gain with the integrator 2 network
* ----------------------------------------------------------------------------

.param tclk   = 78.125n
.param hold   = 0
.param kboost = 0.86
.param sum_cm = {vdd / 4}
.csparam tclk_s = {tclk}
.csparam vdd_s = {vdd}
.csparam tstop_s = {15 * tclk}
.csparam t_end2_s = {10 * tclk + 74.5n}
.csparam t_end1_s = {11 * tclk + 35n}
.csparam t_mid2_s = {10 * tclk + 58.5n}
.csparam t_mid1_s = {11 * tclk + 19.5n}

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

.subckt ota2_bench vdd step=0

Vrefp_src vrefp_src 0 0.8
Rrefp     vrefp_src vrefp 20
Crefp     vrefp 0 10n
Vrefn_src vrefn_src 0 0
Rrefn     vrefn_src vrefn 20
Crefn     vrefn 0 10n

* x1 at zero differential, driven through the output resistance of OTA1
Vx1p_src x1p_src 0 {vdd / 2}
Rx1p     x1p_src x1p 100
Vx1n_src x1n_src 0 {vdd / 2}
Rx1n     x1n_src x1n 100

Vpd pd_src 0 0
Rpd pd_src pd 200

.include benches/ota_phases.inc

* ============================================================================
* Integrator 2, loop broken at the OTA outputs
* ============================================================================

Xbias vdd 0 pd ibias1 ibias2 vcmi vocm bias

Xboot2p vdd 0 x1p bot2p phi1 phi1b pd bootswitch
Xboot2n vdd 0 x1n bot2n phi1 phi1b pd bootswitch
Xvocm2  vdd 0 vocm bot2p bot2n phi2 phi2b pd vocmswitch
Xnet2   vdd 0 bot2p bot2n sum2p sum2n x2p x2n vrefp vrefn vcmi phi1
+ phi1e phi2e selp selpb seln selnb rst rstb int2_network
Xota2   vdd 0 sum2n sum2p o2p o2n ibias2 vocm phi1 phi1b phi2 phi2b pd ota

* Voltage and current injection at each output (Middlebrook). The 0 V
* sources close the loop for .op and the transient.
Vinjp x2p o2p dc 0 ac 0
Vinjn x2n o2n dc 0 ac 0
Iinjp 0 x2p dc 0 ac 0 pulse(0 {step} {2 * tclk + 10n} 100p 100p 1 2)
Iinjn 0 x2n dc 0 ac 0 pulse(0 {step} {2 * tclk + 10n} 100p 100p 1 2)

* ============================================================================
* Load: quantizer
* ============================================================================

* The comparator's input pair (4 um2 of gate each side) loads each output
* with 51 fF while strobe (phi1) is high and 10 fF while it is low, the
* figures of a scratch .ac of the cell at typical.
Xquant vdd 0 x2p x2n phi1 rst pd dout doutb quantizer

* ============================================================================
* Bench-only DC paths of capacitor-only nodes
* ============================================================================
* The summing-node paths close the differential loop at DC, which the
* capacitors alone leave open.
* Poles: summing nodes 1 Mohm on about 2 pF (80 kHz) and boosted plates
* 1 Mohm on 0.3 pF (500 kHz), each more than two decades below the
* differential crossover. The CMFB node (1 Mohm on about 1 pF) is not, so
* its path acts in .op and .ac alone and is open in the transients, where
* pm_cm_deg is measured. The CMFB
* target is the steady state of the switched-capacitor network, and the
* boost target is the charge left on the boost capacitor after it shares
* with the gate.

* The summing nodes float, so their level is whatever charge each cycle
* leaves on them. Three steps set it: the Cd2 bottom plates move from vcmi to
* the DAC common mode, the Cs2 bottom plates meet vocm lifted by the phi2
* feedthrough of the long Xcmp switches (tens of mV at the end of phase 2),
* and the input pair's gate-to-well capacitance ties the node to the tail.
* A formula for the first step alone left the .op up to 30 mV low. The
* target is the transient's own mean in each phase, and sum_cm only starts
* the transient. The paths are 1 Mohm, because the gate and junction leakage
* of the summing node (nA at the fast corner) would shift the .op through
* 10 Mohm.
Bdc_sum2p sum2p_target 0 v = sum_cm + (v(x2p) - v(x2n)) / 2
Bdc_sum2n sum2n_target 0 v = sum_cm - (v(x2p) - v(x2n)) / 2
Rdc_sum2p sum2p_target sum2p 1meg
Rdc_sum2n sum2n_target sum2n 1meg

* the CMFB path conducts in .op and .ac and opens 1 ns into every transient
Vdc_cmfb cmfb_path 0 pwl(0 1 1n 1 2n 0)
Bdc_cmfb 0 xota2.cmfb i = v(cmfb_path) *
+ (v(ibias2) + (v(x2p) + v(x2n)) / 2 - v(vocm) - v(xota2.cmfb)) / 1meg

Bdc_b2p b2p_target 0 v = v(xboot2p.boostbot) + kboost * vdd
Bdc_b2n b2n_target 0 v = v(xboot2n.boostbot) + kboost * vdd
Rdc_b2p b2p_target xboot2p.boosttop 1meg
Rdc_b2n b2n_target xboot2n.boosttop 1meg

.ends ota2_bench

Xref  vdd ota2_bench step=0
Xstep vdd ota2_bench step=0.5u

* starting guesses for the phase-1 operating point, which fails without them
* the bootstrapped switches' supply, delayed hold and gate-discharge nodes,
* without which the integration-phase operating point at slow fell back to a
* transient operating point that ran for tens of minutes
.nodeset v(xref.xboot2p.supply)={vdd} v(xref.xboot2p.hold)={(1 - hold) * vdd} v(xref.xboot2p.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xref.xboot2n.supply)={vdd} v(xref.xboot2n.hold)={(1 - hold) * vdd} v(xref.xboot2n.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xstep.xboot2p.supply)={vdd} v(xstep.xboot2p.hold)={(1 - hold) * vdd} v(xstep.xboot2p.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xstep.xboot2n.supply)={vdd} v(xstep.xboot2n.hold)={(1 - hold) * vdd} v(xstep.xboot2n.gatelow)={hold * (vdd - 0.45)}
.nodeset v(xref.xboot2p.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xref.xboot2n.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xref.xboot2p.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xref.xboot2n.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xref.xboot2p.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xref.xboot2n.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xref.xboot2p.boostbot)={hold * vdd / 2} v(xref.xboot2n.boostbot)={hold * vdd / 2}
.nodeset v(xref.o2p)={vdd / 2} v(xref.o2n)={vdd / 2} v(xref.sum2p)=0.3 v(xref.sum2n)=0.3
.nodeset v(xstep.xboot2p.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xstep.xboot2n.boosttop)={hold * (vdd / 2 + kboost * vdd) + (1 - hold) * vdd}
.nodeset v(xstep.xboot2p.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xstep.xboot2n.gate)={hold * (vdd / 2 + kboost * vdd)}
.nodeset v(xstep.xboot2p.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xstep.xboot2n.pgate)={hold * vdd / 2 + (1 - hold) * vdd}
.nodeset v(xstep.xboot2p.boostbot)={hold * vdd / 2} v(xstep.xboot2n.boostbot)={hold * vdd / 2}
.nodeset v(xstep.o2p)={vdd / 2} v(xstep.o2n)={vdd / 2} v(xstep.sum2p)=0.3 v(xstep.sum2n)=0.3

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
* Common-mode step. From 10 ns into cycle 2, 0.5 uA flows into each output
* of the stepped copy. That is the gross common-mode charge that the network
* draws from each output in one cycle (cm_charge_fc at typical), spread over
* the cycle. The response is the output common mode of the stepped copy less
* that of the reference, sampled at the end of both phases from the cycle
* before the step to 12 cycles after it, so the 2-cycle DAC pattern and the
* drift after the path opens drop out.

alterparam hold = 1
alterparam kboost = 0.86
reset
option method=trap reltol=2e-4
save v(xref.o2p) v(xref.o2n) v(xref.vocm) v(xref.sum2p) v(xref.sum2n) v(xref.x1p)
save v(xref.xboot2p.gate) i(v.xref.vinjp) i(v.xref.vinjn) v(xstep.o2p) v(xstep.o2n) v(xstep.vocm)
tran 0.1n $&tstop_s 0 0.5n

let out_cm = (v(xref.o2p) + v(xref.o2n)) / 2
let sum_cm = (v(xref.sum2p) + v(xref.sum2n)) / 2
let boost  = v(xref.xboot2p.gate) - v(xref.x1p)
let cm_current = (i(v.xref.vinjp) + i(v.xref.vinjn)) / 2
meas tran ota2_out_cm_tr_0 find out_cm at=$&t_end2_s
meas tran ota2_sum_cm_tr_0 find sum_cm at=$&t_end2_s
meas tran ota2_out_cm_tr_1 find out_cm at=$&t_end1_s
meas tran ota2_sum_cm_tr_1 find sum_cm at=$&t_end1_s
meas tran ota2_boost_tr_1  find boost  at=$&t_end1_s
meas tran ota2_sum_cm_mean_0 avg sum_cm from=$&t_mid2_s to=$&t_end2_s
meas tran ota2_sum_cm_mean_1 avg sum_cm from=$&t_mid1_s to=$&t_end1_s
let t_from = t_end1_s - tclk_s
meas tran ota2_cm_charge_2 integ cm_current from=$&t_from to=$&t_end2_s
meas tran ota2_cm_charge_1 integ cm_current from=$&t_end2_s to=$&t_end1_s
foreach name out_cm_tr_0 sum_cm_tr_0 out_cm_tr_1 sum_cm_tr_1 boost_tr_1 sum_cm_mean_0 sum_cm_mean_1
  let value = ota2_$name
  set $name = "$&value"
end
let value = 1e15 * (abs(ota2_cm_charge_1) + abs(ota2_cm_charge_2))
set cm_charge_value = "$&value"

* phase ends of cycles 1 to 14
let response = 1e3 * ((v(xstep.o2p) + v(xstep.o2n)) / 2 - v(xstep.vocm) - out_cm + v(xref.vocm))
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
  save v(xref.o2p) v(xref.o2n) v(xref.x2p) v(xref.x2n) v(xref.sum2p) v(xref.sum2n)
  save v(xref.x1p) v(xref.xboot2p.gate) i(v.xref.vinjp) i(v.xref.vinjn)
  op
  let value = (v(xref.o2p) + v(xref.o2n)) / 2
  set out_cm_op_$phase = "$&value"
  let value = (v(xref.sum2p) + v(xref.sum2n)) / 2
  set sum_cm_op_$phase = "$&value"
  let value = v(xref.xboot2p.gate) - v(xref.x1p)
  set boost_op_$phase = "$&value"

  alter v.xref.vinjp acmag = 1
  alter v.xref.vinjn acmag = -1
  alter i.xref.iinjp acmag = 0
  alter i.xref.iinjn acmag = 0
  ac dec 20 1k 10g
  let tv = -(v(xref.o2p) - v(xref.o2n)) / (v(xref.x2p) - v(xref.x2n))
  let gain_db = db((v(xref.o2p) - v(xref.o2n)) / (v(xref.sum2n) - v(xref.sum2p)))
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
  meas ac ota2_cross_dm_$phase when loop_db=0 cross=last
  meas ac ota2_phase_dm_$phase find loop_ph when loop_db=0 cross=last
  let value = 180 + ota2_phase_dm_$phase
  set pm_dm_$phase = "$&value"
  let gain_db = {$vplot}.gain_db
  meas ac ota2_gain_db_$phase find gain_db at=1k
  meas ac ota2_gain_1mhz_db_$phase find gain_db at=1meg
  let value = ota2_gain_db_$phase
  set gain_$phase = "$&value"
  let value = 10^(ota2_gain_1mhz_db_$phase / 20)
  set unity_$phase = "$&value"
end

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

let pm = $pm_dm_0
if $pm_dm_1 < $pm_dm_0
  let pm = $pm_dm_1
end
let gbw = $unity_0
echo "pm_deg = $&pm"
echo "pm_integration_deg = $pm_dm_0"
echo "pm_hold_deg = $pm_dm_1"
echo "cm_charge_fc = $cm_charge_value"
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $gain_0"
echo "op_out_cm_error_mv = $&e_out"
echo "op_sum_cm_error_mv = $&e_sum"
echo "op_boost_error_mv = $&e_boost"
.endc

.end
