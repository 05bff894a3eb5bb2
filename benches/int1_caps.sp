* int1_caps.sp    ratio of Ci1 to Cs1 in the drawn network
* ----------------------------------------------------------------------------

* The summing nodes are held at vcmi as the OTA holds them. A step on a
* bottom plate, with the phase-2 top-plate switch on, pushes Cs1 times the
* step into the summing node, and the same step on the output pushes Ci1
* times it. Their ratio is Ci1/Cs1 with every drawn coupling included.
.param step      = 0.2
.param vcmi_dc   = 0.3
.param vocm_dc   = {vdd / 2}
.param vbot_dc   = 0.4
.param edge      = 1n
.param window    = 150n
.param t_botp    = 100n
.param t_outp    = 300n
.param t_botn    = 500n
.param t_outn    = 700n
.param t_stop    = 900n
.csparam window_s = {window}
.csparam t_stop_s = {t_stop}
.csparam t_botp_s = {t_botp}
.csparam t_outp_s = {t_outp}
.csparam t_botn_s = {t_botn}
.csparam t_outn_s = {t_outn}
.csparam step_s   = {step}

* ============================================================================
* Bench sources
* ============================================================================

Vsupply vdd 0 {vdd}

Vrefp_src vrefp_src 0 0.8
Rrefp     vrefp_src vrefp 20
Vrefn_src vrefn_src 0 0
Rrefn     vrefn_src vrefn 20
Vcmi_src  vcmi_src 0 {vcmi_dc}
Rcmi      vcmi_src vcmi 200

* summing nodes held at vcmi, their sources read the charge
Vsump sump_src 0 {vcmi_dc}
Rsump sump_src sump 10
Vsumn sumn_src 0 {vcmi_dc}
Rsumn sumn_src sumn 10

* bottom plates and outputs stepped in turn through 50 ohm
Vbotp botp_src 0 pwl(0 {vbot_dc} {t_botp} {vbot_dc} {t_botp + edge} {vbot_dc + step})
Rbotp botp_src botp 50
Voutp outp_src 0 pwl(0 {vocm_dc} {t_outp} {vocm_dc} {t_outp + edge} {vocm_dc + step})
Routp outp_src outp 50
Vbotn botn_src 0 pwl(0 {vbot_dc} {t_botn} {vbot_dc} {t_botn + edge} {vbot_dc + step})
Rbotn botn_src botn 50
Voutn outn_src 0 pwl(0 {vocm_dc} {t_outn} {vocm_dc} {t_outn + edge} {vocm_dc + step})
Routn outn_src outn 50

* phase 2 held, DAC and reset off
Vphi2e_src phi2e_src 0 {vdd}
Rphi2e     phi2e_src phi2e 200
Vlow_src   low_src 0 0
Rphi1e     low_src phi1e 200
Rselp      low_src selp 200
Rseln      low_src seln 200
Rrst       low_src rst 200
Vhigh_src  high_src 0 {vdd}
Rselpb     high_src selpb 200
Rselnb     high_src selnb 200
Rrstb      high_src rstb 200

* ============================================================================
* Network
* ============================================================================

Xnet vdd 0 botp botn sump sumn outp outn vrefp vrefn vcmi phi1e phi2e
+ selp selpb seln selnb rst rstb int1_network

.control
save i(vsump) i(vsumn)
tran 0.1n $&t_stop_s

* charge in each window, less the leakage before its step
let start_botp = $&t_botp_s - 5e-9
let start_outp = $&t_outp_s - 5e-9
let start_botn = $&t_botn_s - 5e-9
let start_outn = $&t_outn_s - 5e-9
let stop_botp = start_botp + $&window_s
let stop_outp = start_outp + $&window_s
let stop_botn = start_botn + $&window_s
let stop_outn = start_outn + $&window_s
let base_botp = start_botp - 20e-9
let base_outp = start_outp - 20e-9
let base_botn = start_botn - 20e-9
let base_outn = start_outn - 20e-9

meas tran q_botp integ i(vsump) from=$&start_botp to=$&stop_botp
meas tran q_outp integ i(vsump) from=$&start_outp to=$&stop_outp
meas tran q_botn integ i(vsumn) from=$&start_botn to=$&stop_botn
meas tran q_outn integ i(vsumn) from=$&start_outn to=$&stop_outn
meas tran i_botp avg i(vsump) from=$&base_botp to=$&start_botp
meas tran i_outp avg i(vsump) from=$&base_outp to=$&start_outp
meas tran i_botn avg i(vsumn) from=$&base_botn to=$&start_botn
meas tran i_outn avg i(vsumn) from=$&base_outn to=$&start_outn

let cs1p = (q_botp - i_botp * $&window_s) / $&step_s
let ci1p = (q_outp - i_outp * $&window_s) / $&step_s
let cs1n = (q_botn - i_botn * $&window_s) / $&step_s
let ci1n = (q_outn - i_outn * $&window_s) / $&step_s

* ============================================================================
* Figures
* ============================================================================

let ratio_p = ci1p / cs1p
let ratio_n = ci1n / cs1n
let cs1p_ff = cs1p * 1e15
let ci1p_ff = ci1p * 1e15
let cs1n_ff = cs1n * 1e15
let ci1n_ff = ci1n * 1e15
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "cs1p_ff = $&cs1p_ff"
echo "ci1p_ff = $&ci1p_ff"
echo "cs1n_ff = $&cs1n_ff"
echo "ci1n_ff = $&ci1n_ff"
.endc

.end
