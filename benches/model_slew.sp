* model_slew.sp    OTA1 and OTA2 slew rates in their integrators, for the model
* ----------------------------------------------------------------------------

.param tclk  = 78.125n
.param hold  = 0
.param tstep = {2 * tclk + tclk / 2 + 1n}
.csparam tfrom_s = {tstep + 1n}
.csparam tend_s  = {tstep + 30n}
.csparam tstep_s = {tstep}

* ============================================================================
* Bench sources
* ============================================================================

Vsupply vdd 0 {vdd}
Vpd     pd  0 0

.include benches/ota_phases.inc

Xbias vdd 0 pd ibias1 ibias2 vcmi vocm bias

* ============================================================================
* One integrator around each OTA, ideal switches left out
* ============================================================================
* Each takes a differential step on its input capacitors at the start of a
* phase 2, sized for its largest output step (0.6 V for OTA1 with Cs1 and
* Ci1, 0.6 V for OTA2 with Cs2 and Cd2 against Ci2). The slope is read from
* 1 ns after the edge, past the step's feedthrough.

.subckt model_integrator vdd vcmi vocm ibias phi1 phi1b phi2 phi2b pd
+ cs=1p ci=4p cl=1p vstep=2.4
Vstep step 0 pwl(0 0 {tstep} 0 {tstep + 100p} {vstep})
Binp  botp 0 v = v(vcmi) + v(step) / 2
Binn  botn 0 v = v(vcmi) - v(step) / 2
Csp   botp sump {cs}
Csn   botn sumn {cs}
Cip   outp sump {ci}
Cin   outn sumn {ci}
Clp   outp 0 {cl}
Cln   outn 0 {cl}
Xota vdd 0 sumn sump outp outn ibias vocm phi1 phi1b phi2 phi2b pd ota

* Bench-only DC paths: summing nodes 10 Mohm on the input capacitance, and the
* CMFB node held at its switched-capacitor target in .op, open after 2 ns
Rdc_sump sump vcmi 10meg noisy=0
Rdc_sumn sumn vcmi 10meg noisy=0
Vdc_cmfb cmfb_path 0 pwl(0 1 1n 1 2n 0)
Bdc_cmfb 0 xota.cmfb i = v(cmfb_path) *
+ (v(ibias) + (v(outp) + v(outn)) / 2 - v(vocm) - v(xota.cmfb)) / 1meg
.ends model_integrator

* OTA2 loads: Cs2 plus Cd2, Ci2, and the quantizer input with its wiring
Xint1 vdd vcmi vocm ibias1 phi1 phi1b phi2 phi2b pd model_integrator cs=1p ci=4p cl=1p vstep=2.4
Xint2 vdd vcmi vocm ibias2 phi1 phi1b phi2 phi2b pd model_integrator cs=0.75p ci=1p cl=0.1p vstep=0.8

.nodeset v(xint1.outp)={vdd / 2} v(xint1.outn)={vdd / 2} v(xint1.sump)=0.3 v(xint1.sumn)=0.3
.nodeset v(xint2.outp)={vdd / 2} v(xint2.outn)={vdd / 2} v(xint2.sump)=0.3 v(xint2.sumn)=0.3

.tran 0.1n {tstep + 32n} 0 0.2n

.control
run
let out1 = v(xint1.outp) - v(xint1.outn)
let out2 = v(xint2.outp) - v(xint2.outn)
let slope1 = abs(deriv(out1))
let slope2 = abs(deriv(out2))
meas tran slope1_max max slope1 from=$&tfrom_s to=$&tend_s
meas tran slope2_max max slope2 from=$&tfrom_s to=$&tend_s
meas tran out1_before find out1 at=$&tstep_s
meas tran out1_after  find out1 at=$&tend_s
meas tran out2_before find out2 at=$&tstep_s
meas tran out2_after  find out2 at=$&tend_s
let slew1 = slope1_max * 1e-6
let slew2 = slope2_max * 1e-6
let step1 = abs(out1_after - out1_before)
let step2 = abs(out2_after - out2_before)
echo "slew1_v_per_us = $&slew1"
echo "slew2_v_per_us = $&slew2"
echo "step1_v = $&step1"
echo "step2_v = $&step2"
.endc

.end
