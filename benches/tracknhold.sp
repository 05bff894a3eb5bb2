* tracknhold.sp    bootstrapped track-and-hold of integrator 1
* ----------------------------------------------------------------------------

* -3 dBFS at 18.75 kHz, 1024 coherent samples at 6.4 MHz (3 cycles)
.param vin_peak = 0.28284
.param vin_cm   = 0.4
.param fin      = 18.75k
.param tsample  = 156.25n
.param twidth   = 72n
.param tgap     = 2n
.param tearly   = 1n
.param tedge    = 100p
.param lead     = 12
.param count    = 1024
.param step_max = 5n

* held value is read after phi1e has opened the top plates, just before phi1
.param tfirst   = {lead * tsample + twidth - 0.3n}
.param tlast    = {tfirst + (count - 1) * tsample}
.csparam tfirst_s = {tfirst}
.csparam tlast_s  = {tlast}

* ============================================================================
* Supplies and references
* ============================================================================

Vsupply vdd 0 {vdd}

* 20 ohm and 10 nF, as the pin table asks of the board
Vrefp_src vrefp_src 0 0.8
Rrefp     vrefp_src vrefp 20
Crefp     vrefp 0 10n
Vrefn_src vrefn_src 0 0
Rrefn     vrefn_src vrefn 20
Crefn     vrefn 0 10n

* ============================================================================
* Bias and integrator outputs
* ============================================================================

* configurations that do not list bias take its schematic from here
.include circuit/bias.spice

* vcmi and vocm come from the bias cell. ibias1 and ibias2 stay open, since
* the string that sets both levels does not depend on them. Integrator 2 also
* switches on vcmi, but both top plates of Cs1 see that kick alike.
Xbias vdd 0 pd ibias1 ibias2 vcmi vocm bias

* OTA1 is replaced by 1 kohm from each output to vocm. In reset it holds its
* shorted outputs at vocm through its CMFB, and above its first pole each
* output looks like 1/gm2 of the drivers, a few hundred ohms. The value does
* not reach the held sample, because the phase-2 top-plate switches are open
* while Cs1 samples.
Rholdp vocm outp 1k
Rholdn vocm outn 1k

* ============================================================================
* Input
* ============================================================================

Vinp_src vinp_src 0 sin({vin_cm} {vin_peak} {fin})
Rinp     vinp_src vinp 100
Vinn_src vinn_src 0 sin({vin_cm} {-vin_peak} {fin})
Rinn     vinn_src vinn 100

* ============================================================================
* Phases
* ============================================================================

.subckt phase_driver vdd vss in out
Xn1 mid in  vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u
Xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends phase_driver

* phi1 from 0, phi2 after a 2 ns gap, v held at 1 so selp follows phi2
Vphi1_src  phi1_src  0 pulse(0 {vdd} 0 {tedge} {tedge} {twidth - tedge} {tsample})
Vphi1b_src phi1b_src 0 pulse({vdd} 0 0 {tedge} {tedge} {twidth - tedge} {tsample})
Vphi1e_src phi1e_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {twidth - tearly - tedge} {tsample})
Vphi2e_src phi2e_src 0 pulse(0 {vdd} {twidth + tgap} {tedge} {tedge} {twidth - tearly - tedge} {tsample})
Vselp_src  selp_src  0 pulse(0 {vdd} {twidth + tgap} {tedge} {tedge} {twidth - tedge} {tsample})
Vselpb_src selpb_src 0 pulse({vdd} 0 {twidth + tgap} {tedge} {tedge} {twidth - tedge} {tsample})

Rphi1  phi1_src  phi1_in  50
Rphi1b phi1b_src phi1b_in 50
Rphi1e phi1e_src phi1e_in 50
Rphi2e phi2e_src phi2e_in 50
Rselp  selp_src  selp_in  50
Rselpb selpb_src selpb_in 50

Xdrv_phi1  vdd 0 phi1_in  phi1  phase_driver
Xdrv_phi1b vdd 0 phi1b_in phi1b phase_driver
Xdrv_phi1e vdd 0 phi1e_in phi1e phase_driver
Xdrv_phi2e vdd 0 phi2e_in phi2e phase_driver
Xdrv_selp  vdd 0 selp_in  selp  phase_driver
Xdrv_selpb vdd 0 selpb_in selpb phase_driver

* integrator 2 bootswitches, OTA CMFB switches and routing on the same lines
Cload_phi1  phi1  0 60f
Cload_phi1b phi1b 0 60f
Cload_phi1e phi1e 0 30f
Cload_phi2e phi2e 0 30f
Cload_selp  selp  0 20f
Cload_selpb selpb 0 20f

* The same driver on the same 60 fF, from a source of its own and with no
* switch on its line, sets the level that no device of the bootswitches may
* exceed: vdd plus the clock line's own overshoot at this corner.
Vref1_src  ref1_src  0 pulse(0 {vdd} 0 {tedge} {tedge} {twidth - tedge} {tsample})
Vref1b_src ref1b_src 0 pulse({vdd} 0 0 {tedge} {tedge} {twidth - tedge} {tsample})
Rref1      ref1_src  ref1_in  50
Rref1b     ref1b_src ref1b_in 50
Xref_phi1  vdd 0 ref1_in  ref_phi1  phase_driver
Xref_phi1b vdd 0 ref1b_in ref_phi1b phase_driver
Cref_phi1  ref_phi1  0 60f
Cref_phi1b ref_phi1b 0 60f

* Static controls: v = 1, and reset held. The reset switches then hold the
* summing nodes at vcmi in phase 2 in place of the OTA virtual ground.
Vseln  seln_src  0 0
Rseln  seln_src  seln  200
Vselnb selnb_src 0 {vdd}
Rselnb selnb_src selnb 200
Vrst   rst_src   0 {vdd}
Rrst   rst_src   rst   200
Vrstb  rstb_src  0 0
Rrstb  rstb_src  rstb  200
Vpd    pd_src    0 0
Rpd    pd_src    pd    200

* ============================================================================
* Sampling network
* ============================================================================

Xbootp vdd 0 vinp botp phi1 phi1b pd bootswitch
Xbootn vdd 0 vinn botn phi1 phi1b pd bootswitch
Xnet   vdd 0 botp botn sump sumn outp outn vrefp vrefn vcmi phi1e phi2e
+ selp selpb seln selnb rst rstb int1_network

* ============================================================================
* Start
* ============================================================================

* The operating point is taken at t = 0, in the gap before phi1, where every
* plate of Cs1 floats. The plates start where phase 2 leaves them with v = 1
* (vrefp, vrefn and vcmi), and .ic releases them when the transient starts.
* The boost capacitors are charged to the supply in the off phase, and the
* nodesets start Newton there.
.ic v(botp)=0.8 v(botn)=0 v(xnet.topp)={vdd / 4} v(xnet.topn)={vdd / 4}
.nodeset v(xbootp.boosttop)={vdd} v(xbootp.pgate)={vdd}
.nodeset v(xbootn.boosttop)={vdd} v(xbootn.pgate)={vdd}

* ============================================================================
* Transient
* ============================================================================

* The output step equals the sampling period and the output starts at the
* first sample, so linearize below lands exactly on the sampling instants.
* step_max bounds only the flat parts of each phase.
.tran {tsample} {tlast + 1n} {tfirst} {step_max}

* A charge tolerance of 0.1 fC, ten times the default, with gear steps.
* Trapezoidal steps leave a numerical spur floor near -132 dBc.
.option chgtol=1e-13

.control
save v(botp) v(botn) v(xnet.topp) v(xnet.topn)
save v(vdd) v(pd) v(vinp) v(vinn) v(phi1) v(phi1b) v(ref_phi1) v(ref_phi1b)
save v(xbootp.gate) v(xbootp.gatelow) v(xbootp.pgate) v(xbootp.boosttop)
+    v(xbootp.boostbot) v(xbootp.hold) v(xbootp.supply) v(xbootp.head)
save v(xbootn.gate) v(xbootn.gatelow) v(xbootn.pgate) v(xbootn.boosttop)
+    v(xbootn.boostbot) v(xbootn.hold) v(xbootn.supply) v(xbootn.head)
run

* no record is written from a run that stopped early
let finished = time[length(time) - 1]
if finished lt $&tlast_s
  echo "transient stopped at $&finished s, no samples written"
else
  * Largest voltage between drain, gate and source of any device of both
  * switches, from the end of the lead. Each word is one terminal pair of a
  * bootswitch device, so the list follows circuit/bootswitch.spice.
  let stress_peak = 0
  foreach side p n
    let n_in       = v(vin{$side})
    let n_out      = v(bot{$side})
    let n_gate     = v(xboot{$side}.gate)
    let n_gatelow  = v(xboot{$side}.gatelow)
    let n_pgate    = v(xboot{$side}.pgate)
    let n_boosttop = v(xboot{$side}.boosttop)
    let n_boostbot = v(xboot{$side}.boostbot)
    let n_hold     = v(xboot{$side}.hold)
    let n_supply   = v(xboot{$side}.supply)
    let n_head     = v(xboot{$side}.head)
    let n_phi      = v(phi1)
    let n_phib     = v(phi1b)
    let n_vdd      = v(vdd)
    let n_pd       = v(pd)
    foreach pair n_gate-n_in n_gate-n_out n_in-n_out n_pd-n_vdd n_head-n_pd
+                n_head-n_vdd n_pd-n_supply n_head-n_supply n_supply
+                n_gate-n_supply n_boosttop-n_gate n_boosttop-n_supply
+                n_boostbot-n_phib n_phib n_boostbot n_boostbot-n_hold n_hold
+                n_boosttop-n_pgate n_gate-n_pgate n_boostbot-n_gate
+                n_boostbot-n_in n_pgate-n_phi n_phi-n_supply n_pgate-n_supply
+                n_boostbot-n_phi n_boostbot-n_pgate n_gate-n_vdd
+                n_gatelow-n_vdd n_gate-n_gatelow n_gatelow-n_phib
+                n_boostbot-n_gatelow n_gatelow-n_pgate n_gatelow-n_pd n_pd
+                n_gatelow n_boosttop-n_vdd n_supply-n_vdd n_boostbot-n_pd
      let pair_peak = vecmax(abs($pair))
      if pair_peak gt stress_peak
        let stress_peak = pair_peak
      end
    end
  end
  let supply_peak = vecmax(v(vdd))
  let clock_peak = vecmax(v(ref_phi1))
  if vecmax(v(ref_phi1b)) gt clock_peak
    let clock_peak = vecmax(v(ref_phi1b))
  end
  let stress_mv = 1e3 * (stress_peak - supply_peak)
  let overshoot_mv = 1e3 * (clock_peak - supply_peak)
  let margin_mv = 1e3 * (clock_peak - stress_peak)
  echo "stress_mv = $&stress_mv"
  echo "clock_overshoot_mv = $&overshoot_mv"
  echo "stress_margin_mv = $&margin_mv"

  linearize v(botp) v(botn) v(xnet.topp) v(xnet.topn)
  let held = v(botp) - v(xnet.topp) - v(botn) + v(xnet.topn)
  wrdata held.txt held
  let points = length(held)
  let held_mv = 1e3 * (vecmax(held) - vecmin(held)) / 2
  echo "held_points = $&points"
  echo "held_peak_mv = $&held_mv"
end
.endc

.end
