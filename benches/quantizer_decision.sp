* quantizer_decision.sp    quantizer trip point, decisions and hold-off
* ----------------------------------------------------------------------------

* ============================================================================
* Timing and levels
* ============================================================================

* dout is judged 1 ns after the strobe falls, the short end of the gap
* before the DAC phase

.param tclk  = 78.125n
.param thigh = 36n
.param tgap  = 1n
.param vocm  = {vdd / 2}
.param rout  = 3k

* power-down, reset, first strobe, reset again for the last two strobes
.param tpd   = 20n
.param trst  = 35n
.param tzero = 60n
.param trst2 = {tzero + 14 * tclk + 50n}
.param tstop = {tzero + 16 * tclk + thigh + 2n}

* differential input of decisions 1 to 17, taken about the trip point
.param vtrip = 0
.param vod   = 1m
.param vnear = 10u
.param d1  = {vtrip}
.param d2  = {vtrip + vod}
.param d3  = {vtrip - vod}
.param d4  = {vtrip + vod}
.param d5  = {vtrip - vod}
.param d6  = {vtrip + vod}
.param d7  = {vtrip + vod}
.param d8  = {vtrip - vod}
.param d9  = {vtrip - vod}
.param d10 = {vtrip + vod}
.param d11 = 0
.param d12 = {vtrip - vnear}
.param d13 = {vtrip + vnear}
.param d14 = {vtrip - vnear}
.param d15 = 0
.param d16 = {vtrip + vod}
.param d17 = {vtrip + vod}

* input changes 50 ns after each strobe rise, in the phase before its use
.param tchg = {tzero + 50n}

* The search resolves the trip point to 2.4 uV, so node voltages converge
* to 0.1 uV rather than the default 1 uV. At the default one mismatch
* sample stopped on a step too small while deciding 1 uV from its trip
* point.
.option vntol=1e-7

.csparam tclk_s  = {tclk}
.csparam thigh_s = {thigh}
.csparam tgap_s  = {tgap}
.csparam tpd_s   = {tpd}
.csparam tzero_s = {tzero}
.csparam tstop_s = {tstop}
.csparam vdd_s   = {vdd}

* ============================================================================
* Supplies
* ============================================================================

* the quantizer alone on its own source, the bench logic on another
Vdd_quant vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* ============================================================================
* Strobe, phi1 from a copy of the clock driver
* ============================================================================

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

* The search steps its DC source alone and leaves the sequence at zero.
Vsearch diff sequence 0
Vdiff sequence 0 pwl(
+ 0                       {d1}
+ {tchg + 0  * tclk}      {d1}   {tchg + 0  * tclk + 200p} {d2}
+ {tchg + 1  * tclk}      {d2}   {tchg + 1  * tclk + 200p} {d3}
+ {tchg + 2  * tclk}      {d3}   {tchg + 2  * tclk + 200p} {d4}
+ {tchg + 3  * tclk}      {d4}   {tchg + 3  * tclk + 200p} {d5}
+ {tchg + 4  * tclk}      {d5}   {tchg + 4  * tclk + 200p} {d6}
+ {tchg + 5  * tclk}      {d6}   {tchg + 5  * tclk + 200p} {d7}
+ {tchg + 6  * tclk}      {d7}   {tchg + 6  * tclk + 200p} {d8}
+ {tchg + 7  * tclk}      {d8}   {tchg + 7  * tclk + 200p} {d9}
+ {tchg + 8  * tclk}      {d9}   {tchg + 8  * tclk + 200p} {d10}
+ {tchg + 9  * tclk}      {d10}  {tchg + 9  * tclk + 200p} {d11}
+ {tchg + 10 * tclk}      {d11}  {tchg + 10 * tclk + 200p} {d12}
+ {tchg + 11 * tclk}      {d12}  {tchg + 11 * tclk + 200p} {d13}
+ {tchg + 12 * tclk}      {d13}  {tchg + 12 * tclk + 200p} {d14}
+ {tchg + 13 * tclk}      {d14}  {tchg + 13 * tclk + 200p} {d15}
+ {tchg + 14 * tclk}      {d15}  {tchg + 14 * tclk + 200p} {d16}
+ {tchg + 15 * tclk}      {d16}  {tchg + 15 * tclk + 200p} {d17})

* Each side is vocm plus or minus half the difference, so a zero difference
* gives exactly equal inputs.
Binp_src inp_src 0 v = {vocm} + 0.5 * v(diff)
Binn_src inn_src 0 v = {vocm} - 0.5 * v(diff)

* The OTA output is modelled as its closed-loop resistance and the
* capacitance of Ci2 in series with the summing node.
Rinp inp_src inp {rout}
Cinp inp 0 0.4p
Rinn inn_src inn {rout}
Cinn inn 0 0.4p

* ============================================================================
* Power-down, reset and loads
* ============================================================================

Vpd_src pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 200p} 0)
Rpd     pd_src pd 200

* the last two strobes fall inside reset, where no decision may be made
Vrst_src rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst + 200p} 0 {trst2} 0 {trst2 + 200p} {vdd})
Rrst     rst_src rst 200

* dout drives the select input of the clock generator and a filter input
Xload_p dout_load dout vdd_bench vdd_bench sg13_lv_pmos w=1u   l=0.13u
Xload_n dout_load dout 0         0         sg13_lv_nmos w=0.5u l=0.13u
Cdout   dout 0 10f

Xdut vdd 0 inp inn strobe rst pd dout doutb quantizer

.control
let half  = $&vdd_s / 2
let low   = 0.1 * $&vdd_s
let high  = 0.9 * $&vdd_s
set half  = "$&half"
set low   = "$&low"
set high  = "$&high"
set tgap  = "$&tgap_s"
set thigh = "$&thigh_s"

* Figures gathered over every decision of the search and the sequence are
* kept in shell variables, because each transient opens a new plot.
set undecided    = 0
set cleared      = 0
set set_high_min = "$&vdd_s"
set valid_max    = 0
set near_max     = -1
save v(strobe) v(dout) v(xdut.setn) v(xdut.setp) i(Vdd_quant)

* ============================================================================
* Trip point, bisection over 15 single-decision transients
* ============================================================================

* Each step leaves reset with dout low and stops after one decision on a DC
* input. Only sources are altered between steps, so the circuit keeps its
* mismatch draw and is not parsed again. From step 13 on the test input lies
* within 10 uV of the final trip point.
alter @vpd_src[pwl] = [ 0 0 1n 0 ]
let t_search = $&tzero_s + $thigh + $tgap + 1n
set lower = -40m
set upper = 40m
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let test = ($lower + $upper) / 2
  alter vsearch dc = $&test
  tran 0.1n $&t_search 0 1n

  meas tran t_rise when v(strobe)=$half rise=1 > /dev/null
  let t_dac = t_rise + $thigh + $tgap
  meas tran d_rise find v(dout) at=$&t_rise > /dev/null
  meas tran d_dac  find v(dout) at=$&t_dac > /dev/null
  if d_rise gt $low
    let count = $cleared + 1
    set cleared = "$&count"
  end
  if (d_dac gt $low) and (d_dac lt $high)
    let count = $undecided + 1
    set undecided = "$&count"
  end
  if (d_rise lt $low) and (d_dac gt $high)
    meas tran t_valid when v(dout)=$high rise=1 td=$&t_rise > /dev/null
    let valid = t_valid - t_rise
    if valid gt $valid_max
      set valid_max = "$&valid"
    end
    if ($step ge 13) and (valid gt $near_max)
      set near_max = "$&valid"
    end
  end
  if d_dac gt $half
    set upper = "$&test"
  else
    set lower = "$&test"
  end

  let set_high = (v(xdut.setn) + v(xdut.setp) + abs(v(xdut.setn) - v(xdut.setp))) / 2
  let t_from = $&tpd_s + 5n
  meas tran set_min min set_high from=$&t_from to=$&t_dac > /dev/null
  if set_min lt $set_high_min
    set set_high_min = "$&set_min"
  end
  destroy all
end
let trip = ($lower + $upper) / 2
let offset_mv = trip * 1e3
set trip = "$&trip"
echo "offset_mv = $&offset_mv"

* ============================================================================
* Decision sequence about the trip point
* ============================================================================

alter vsearch dc = 0
alterparam vtrip = $trip
reset
save v(strobe) v(dout) v(xdut.setn) v(xdut.setp) i(Vdd_quant)
tran 0.1n $&tstop_s 0 1n

* power-down current, from the operating point
meas tran i_pd find i(Vdd_quant) at=1n > /dev/null
let pd_na = -i_pd * 1e9
echo "pd_leak_quant_na = $&pd_na"

* supply current over eight cycles of the sign sequence
let t_from = $&tzero_s + $&tclk_s
let t_to   = t_from + 8 * $&tclk_s
meas tran i_active avg i(Vdd_quant) from=$&t_from to=$&t_to > /dev/null
let active_ua = -i_active * 1e6
echo "active_ua = $&active_ua"

* Decision 1 is at the trip point, 2 to 10 are the sign sequence at 1 mV
* about it, 11 and 15 are at exactly zero, 12 to 14 are 10 uV about the
* trip point, and 16 and 17 fall in reset. kind is 1 in reset, 2 for a
* checked sign, 3 for an unchecked one and 4 within 10 uV of the trip point.
compose expect values 0 0 1 0 1 0 1 1 0 0 1 0 0 0 0 0 0 0
compose kind   values 0 3 2 2 2 2 2 2 2 2 2 3 4 4 4 3 1 1
let undecided    = $undecided
let valid_max    = $valid_max
let hold_errors  = $cleared
let sign_errors  = 0
let decision_max = 0
let near_max     = $near_max
let k = 1
while k le 17
  meas tran t_rise when v(strobe)=$half rise=$&k > /dev/null
  let t_dac = t_rise + $thigh + $tgap
  meas tran d_rise find v(dout) at=$&t_rise > /dev/null
  meas tran d_dac  find v(dout) at=$&t_dac > /dev/null
  let valid_rise = (d_rise lt $low) or (d_rise gt $high)
  let valid_dac  = (d_dac lt $low) or (d_dac gt $high)
  if valid_dac eq 0
    let undecided = undecided + 1
  end
  let prior = d_rise gt $half
  let got   = d_dac gt $half

  if kind[k] eq 1
    if got ne 0
      let hold_errors = hold_errors + 1
    end
  end
  if kind[k] eq 2
    if got ne expect[k]
      let sign_errors = sign_errors + 1
    end
  end

  * strobe to dout at half supply and to the valid level, on a change only
  if valid_rise and valid_dac and (got ne prior) and (kind[k] ge 2)
    if got eq 1
      meas tran t_half  when v(dout)=$half rise=1 td=$&t_rise > /dev/null
      meas tran t_valid when v(dout)=$high rise=1 td=$&t_rise > /dev/null
    else
      meas tran t_half  when v(dout)=$half fall=1 td=$&t_rise > /dev/null
      meas tran t_valid when v(dout)=$low  fall=1 td=$&t_rise > /dev/null
    end
    let decision = t_half - t_rise
    let valid    = t_valid - t_rise
    if (kind[k] eq 2) and (decision gt decision_max)
      let decision_max = decision
    end
    if (kind[k] eq 4) and (valid gt near_max)
      let near_max = valid
    end
    if valid gt valid_max
      let valid_max = valid
    end
  end
  let k = k + 1
end

let set_high = (v(xdut.setn) + v(xdut.setp) + abs(v(xdut.setn) - v(xdut.setp))) / 2
let t_from = $&tpd_s + 5n
meas tran set_min min set_high from=$&t_from to=$&t_dac > /dev/null
let set_high_min = $set_high_min
if set_min lt set_high_min
  let set_high_min = set_min
end

let decision_max_ns = decision_max * 1e9
let near_ns         = near_max * 1e9
let valid_max_ns    = valid_max * 1e9
let set_high_pct    = set_high_min / $&vdd_s * 100
echo "sign_errors = $&sign_errors"
echo "hold_errors = $&hold_errors"
echo "decision_max_ns = $&decision_max_ns"
echo "undecided_at_dac = $&undecided"
echo "valid_10uv_ns = $&near_ns"
echo "valid_max_ns = $&valid_max_ns"
echo "set_high_min_pct = $&set_high_pct"
.endc

.end
