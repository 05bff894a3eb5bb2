* bias_startup.sp    bias generator start-up from power-down and from cold
* ----------------------------------------------------------------------------

.param t_release = 100n
.param t_stop    = 2.1u
.csparam t_release_s = {t_release}
.csparam t_stop_s    = {t_stop}
.csparam t_final_s   = {t_stop - 100n}

* ============================================================================
* Bench sources
* ============================================================================

Vsupply vdd 0 {vdd}

* pd released after 100 ns through 200 ohm with a 150 ps edge
Vpd pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 150p} 0)
Rpd pd_src pd 200

* OTA switches held in phase 1
Vphi1  phi1  0 {vdd}
Vphi1b phi1b 0 0
Vphi2  phi2  0 0
Vphi2b phi2b 0 {vdd}

* ============================================================================
* Bias generator loaded by both OTAs
* ============================================================================

* own 0 V source for the supply current of the bias alone
Vsense_vdd vdd vdd_bias 0
Xbias vdd_bias 0 pd ibias1 ibias2 vcmi vocm bias

* 0 V sources give the currents that the bias sinks from each OTA
Vsense1 ibias1_ota ibias1 0
Vsense2 ibias2_ota ibias2 0

Xota1 vdd 0 vcmi vcmi o1p o1n ibias1_ota vocm phi1 phi1b phi2 phi2b pd ota
Xota2 vdd 0 vcmi vcmi o2p o2n ibias2_ota vocm phi1 phi1b phi2 phi2b pd ota
Co1p o1p 0 1p
Co1n o1n 0 1p
Co2p o2p 0 0.5p
Co2n o2n 0 0.5p

* ============================================================================
* Cold copy, supply ramped from 0 V with pd low
* ============================================================================
* Only the second transient, which starts with every node at 0 V, uses it.

Vcold_supply cold_vdd 0 pwl(0 0 200n {vdd})
Vcold_pd     cold_pd_src 0 0
Rcold_pd     cold_pd_src cold_pd 200

Xcold_bias cold_vdd 0 cold_pd cold_ibias1 cold_ibias2 cold_vcmi cold_vocm bias
Vcold_sense1 cold_ibias1_ota cold_ibias1 0
Vcold_sense2 cold_ibias2_ota cold_ibias2 0
Xcold_ota1 cold_vdd 0 cold_vcmi cold_vcmi cold_o1p cold_o1n cold_ibias1_ota cold_vocm
+ phi1 phi1b phi2 phi2b cold_pd ota
Xcold_ota2 cold_vdd 0 cold_vcmi cold_vcmi cold_o2p cold_o2n cold_ibias2_ota cold_vocm
+ phi1 phi1b phi2 phi2b cold_pd ota
Ccold_o1p cold_o1p 0 1p
Ccold_o1n cold_o1n 0 1p
Ccold_o2p cold_o2p 0 0.5p
Ccold_o2n cold_o2n 0 0.5p

.control

* ============================================================================
* Release of pd
* ============================================================================

save i(vsense1) i(vsense2) v(vcmi) v(vocm) i(vsense_vdd)
tran 0.2n $&t_stop_s 0 2n
let i1 = i(vsense1)
meas tran bias_i1_final avg i1 from=$&t_final_s to=$&t_stop_s
meas tran bias_i2_final avg i(vsense2) from=$&t_final_s to=$&t_stop_s
meas tran bias_vcmi find v(vcmi) at=$&t_stop_s
meas tran bias_vocm find v(vocm) at=$&t_stop_s
meas tran bias_supply avg i(vsense_vdd) from=$&t_final_s to=$&t_stop_s

* last time that the current leaves the 5% band
let error = abs(i1 / bias_i1_final - 1)
meas tran bias_t_settled when error=0.05 cross=last
let settle = (bias_t_settled - $&t_release_s) * 1e6
let ua1 = bias_i1_final * 1e6
let ua2 = bias_i2_final * 1e6
let supply_ua = bias_supply * 1e6
set settle_value = "$&settle"
set ua1_value = "$&ua1"
set ua2_value = "$&ua2"
set vcmi_value = "$&bias_vcmi"
set vocm_value = "$&bias_vocm"
set supply_value = "$&supply_ua"

* ============================================================================
* Cold start, every node at 0 V
* ============================================================================

delete all
save i(vcold_sense1) v(cold_vdd)
tran 0.2n $&t_stop_s 0 2n uic
let cold_i1 = i(vcold_sense1)
meas tran cold_i1_final avg cold_i1 from=$&t_final_s to=$&t_stop_s
let cold_error = abs(cold_i1 / cold_i1_final - 1)
meas tran cold_t_settled when cold_error=0.05 cross=last
let cold_settle = cold_t_settled * 1e6
let cold_ua1 = cold_i1_final * 1e6

* ============================================================================
* Figures
* ============================================================================

echo "settle_us = $settle_value"
echo "ibias1_ua = $ua1_value"
echo "ibias2_ua = $ua2_value"
echo "vcmi_v = $vcmi_value"
echo "vocm_v = $vocm_value"
echo "bias_supply_ua = $supply_value"
echo "cold_settle_us = $&cold_settle"
echo "cold_ibias1_ua = $&cold_ua1"
.endc

.end
