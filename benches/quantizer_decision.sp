* quantizer_decision.sp    comparator decision time at 1 mV overdrive
* ----------------------------------------------------------------------------

* ============================================================================
* Timing and levels
* ============================================================================

.param tclk  = 78.125n
.param tpd   = 300n
.param tzero = {tpd + 100n}
.param thigh = {tclk / 2 - 2n}
.param vocm  = {vdd / 2}
.param vodp  = 0.5m
.param rout  = 3k
.param tstop = {tzero + 10 * tclk}

* input changes mid phase 2, decisions at each strobe rise
.param tchg  = {tzero + 50n - tclk}
.csparam tzero_s = {tzero}
.csparam tclk_s  = {tclk}
.csparam tpd_s   = {tpd}
.csparam half_s  = {vdd / 2}

* ============================================================================
* Supplies
* ============================================================================

* the quantizer alone on its own source, the bench logic on another
Vdd_quant vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* ============================================================================
* Strobe, phi1 from a copy of the clock driver
* ============================================================================

* The bench clock starts after the power-down window, as phi1 stays low
* while the clock generator is powered down.
Vclk_src clk_src 0 pulse(0 {vdd} {tzero} 100p 100p {thigh} {tclk})
Rclk     clk_src clk_in 50

Xdrv1_p strobe_d clk_in   vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
Xdrv1_n strobe_d clk_in   0         0         sg13_lv_nmos w=1u l=0.13u
Xdrv2_p strobe   strobe_d vdd_bench vdd_bench sg13_lv_pmos w=8u l=0.13u ng=2
Xdrv2_n strobe   strobe_d 0         0         sg13_lv_nmos w=4u l=0.13u ng=2

* rest of the phi1 line, lumped: bootstrap and CMFB switch gates plus route
Cphi1_rest strobe 0 200f

* ============================================================================
* Inputs through the output impedance of integrator 2
* ============================================================================

* sign pattern of the nine decisions: + - + - + + - - +
Vinp_src inp_src 0 pwl(
+ 0                    {vocm + vodp}
+ {tchg + 1 * tclk}    {vocm + vodp}  {tchg + 1 * tclk + 200p} {vocm - vodp}
+ {tchg + 2 * tclk}    {vocm - vodp}  {tchg + 2 * tclk + 200p} {vocm + vodp}
+ {tchg + 3 * tclk}    {vocm + vodp}  {tchg + 3 * tclk + 200p} {vocm - vodp}
+ {tchg + 4 * tclk}    {vocm - vodp}  {tchg + 4 * tclk + 200p} {vocm + vodp}
+ {tchg + 6 * tclk}    {vocm + vodp}  {tchg + 6 * tclk + 200p} {vocm - vodp}
+ {tchg + 8 * tclk}    {vocm - vodp}  {tchg + 8 * tclk + 200p} {vocm + vodp})
Vinn_src inn_src 0 pwl(
+ 0                    {vocm - vodp}
+ {tchg + 1 * tclk}    {vocm - vodp}  {tchg + 1 * tclk + 200p} {vocm + vodp}
+ {tchg + 2 * tclk}    {vocm + vodp}  {tchg + 2 * tclk + 200p} {vocm - vodp}
+ {tchg + 3 * tclk}    {vocm - vodp}  {tchg + 3 * tclk + 200p} {vocm + vodp}
+ {tchg + 4 * tclk}    {vocm + vodp}  {tchg + 4 * tclk + 200p} {vocm - vodp}
+ {tchg + 6 * tclk}    {vocm - vodp}  {tchg + 6 * tclk + 200p} {vocm + vodp}
+ {tchg + 8 * tclk}    {vocm + vodp}  {tchg + 8 * tclk + 200p} {vocm - vodp})

* The OTA output is modelled as its closed-loop resistance and the
* capacitance of Ci2 in series with the summing node.
Rinp inp_src inp {rout}
Cinp inp 0 0.4p
Rinn inn_src inn {rout}
Cinn inn 0 0.4p

* ============================================================================
* Power-down and loads
* ============================================================================

Vpd_src pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 200p} 0)
Rpd     pd_src pd 200

* dout drives the select input of the clock generator and a filter input
Xload_p dout_load dout vdd_bench vdd_bench sg13_lv_pmos w=1u   l=0.13u
Xload_n dout_load dout 0         0         sg13_lv_nmos w=0.5u l=0.13u
Cdout   dout 0 10f

Xdut vdd 0 inp inn strobe 0 pd dout doutb quantizer

.tran 0.1n {tstop}

.control
save v(strobe) v(dout) i(Vdd_quant)
run

let half = $&half_s

* power-down current, strobe held low
meas tran i_pd avg i(Vdd_quant) from=100n to=$&tpd_s > /dev/null
let pd_na = -i_pd * 1e9
echo "pd_leak_quant_na = $&pd_na"

* supply current over eight cycles
let t_from = $&tzero_s + $&tclk_s
let t_to   = t_from + 8 * $&tclk_s
meas tran i_active avg i(Vdd_quant) from=$&t_from to=$&t_to > /dev/null
let active_ua = -i_active * 1e6
echo "active_ua = $&active_ua"

* decisions, sign expected at strobe rises 1 to 8
compose expect values 1 0 1 0 1 1 0 0 1
let errors = 0
let k = 1
while k lt 9
  let t_look = $&tzero_s + k * $&tclk_s + 25n
  meas tran d_look find v(dout) at=$&t_look > /dev/null
  let got = d_look gt half
  if got ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "sign_errors = $&errors"

* strobe to dout on the changing decisions: rises 2, 4 and 8, falls 1, 3, 6
let worst_pos = 0
foreach n 2 4 8
  let t_win = $&tzero_s + $n * $&tclk_s - 5n
  meas tran d_pos trig v(strobe) val=$&half rise=1 td=$&t_win targ v(dout) val=$&half rise=1 td=$&t_win > /dev/null
  if d_pos gt worst_pos
    let worst_pos = d_pos
  end
end
let worst_neg = 0
foreach n 1 3 6
  let t_win = $&tzero_s + $n * $&tclk_s - 5n
  meas tran d_neg trig v(strobe) val=$&half rise=1 td=$&t_win targ v(dout) val=$&half fall=1 td=$&t_win > /dev/null
  if d_neg gt worst_neg
    let worst_neg = d_neg
  end
end
let pos_ns = worst_pos * 1e9
let neg_ns = worst_neg * 1e9
let max_ns = pos_ns
if neg_ns gt max_ns
  let max_ns = neg_ns
end
echo "decision_ns = $&pos_ns"
echo "decision_neg_ns = $&neg_ns"
echo "decision_max_ns = $&max_ns"
.endc

.end
