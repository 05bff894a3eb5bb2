* ota_offset.sp    OTA1 and OTA2 input offset under mismatch
* ----------------------------------------------------------------------------

.param vin_cm = 0.3

* ============================================================================
* Bench sources
* ============================================================================

Vsupply vdd 0 {vdd}

Vpd pd_src 0 0
Rpd pd_src pd 200

* CMFB switches open, boosters in their charging state
Vphi1  phi1  0 0
Vphi1b phi1b 0 {vdd}
Vphi2  phi2  0 0
Vphi2b phi2b 0 {vdd}

Xbias vdd 0 pd ibias1 ibias2 vcmi vocm bias

* ============================================================================
* Amplifiers in unity differential feedback
* ============================================================================
* Each OTA is non-inverting from inp to outp. The bench drives the input
* difference with minus the output difference, so the operating point rests
* where the output difference is zero within 1/A, and the input difference is
* then the input offset. The input common mode is vcmi, the summing-node
* level in operation.

Xota1 vdd 0 in1p in1n o1p o1n ibias1 vocm phi1 phi1b phi2 phi2b pd ota
Xota2 vdd 0 in2p in2n o2p o2n ibias2 vocm phi1 phi1b phi2 phi2b pd ota

Bin1p in1p 0 v = v(vcmi) - (v(o1p) - v(o1n)) / 2
Bin1n in1n 0 v = v(vcmi) + (v(o1p) - v(o1n)) / 2
Bin2p in2p 0 v = v(vcmi) - (v(o2p) - v(o2n)) / 2
Bin2n in2n 0 v = v(vcmi) + (v(o2p) - v(o2n)) / 2

* ============================================================================
* Bench-only DC paths of capacitor-only nodes
* ============================================================================
* With its switches open the CMFB node has no DC level, so the bench holds it
* at the steady state of the switched-capacitor network, as in the OTA loop
* testbenches. The refresh-capacitor plates are tied to their phase-1 levels.

Bdc_cmfb1 cmfb1_target 0 v = v(ibias1) + (v(o1p) + v(o1n)) / 2 - v(vocm)
Rdc_cmfb1 cmfb1_target xota1.cmfb 1meg
Bdc_cmfb2 cmfb2_target 0 v = v(ibias2) + (v(o2p) + v(o2n)) / 2 - v(vocm)
Rdc_cmfb2 cmfb2_target xota2.cmfb 1meg
Rdc_ref1ap xota1.refap vocm 1meg
Rdc_ref1an xota1.refan vocm 1meg
Rdc_ref1bp xota1.refbp ibias1 1meg
Rdc_ref1bn xota1.refbn ibias1 1meg
Rdc_ref2ap xota2.refap vocm 1meg
Rdc_ref2an xota2.refan vocm 1meg
Rdc_ref2bp xota2.refbp ibias2 1meg
Rdc_ref2bn xota2.refbn ibias2 1meg

.control
op
let offset1 = 1e3 * (v(in1p) - v(in1n))
let offset2 = 1e3 * (v(in2p) - v(in2n))
let cm1 = 1e3 * ((v(o1p) + v(o1n)) / 2 - v(vocm))
let cm2 = 1e3 * ((v(o2p) + v(o2n)) / 2 - v(vocm))
echo "ota1_offset_mv = $&offset1"
echo "ota2_offset_mv = $&offset2"
echo "ota1_out_cm_mv = $&cm1"
echo "ota2_out_cm_mv = $&cm2"
.endc

.end
