* clock_timing.sp    clock generator phases, gaps and early leads
* ----------------------------------------------------------------------------

* ============================================================================
* Timing
* ============================================================================

.param tclk  = 78.125n
.param thigh = {tclk / 2 - 100p}

* power-down with the clock running, then fast mode, then precise mode
.param tpd     = {6 * tclk}
.param trst1   = {10 * tclk}
.param tfast   = {12 * tclk}
.param trst2   = {18 * tclk}
.param tmode   = {19.5 * tclk}
.param trst3   = {22 * tclk}
.param tprec   = {24 * tclk}
.param tstop   = {34 * tclk}

.csparam tclk_s  = {tclk}
.csparam tpd_s   = {tpd}
.csparam tfast_s = {tfast}
.csparam tprec_s = {tprec}
.csparam half_s  = {vdd / 2}

* In power-down at ss and -40 C every node of the gated logic sits between
* off devices with about 1e-19 S of leakage, and the operating point is
* singular. A 10 Tohm shunt on each node gives it a conductance without
* moving any current that is measured here by more than a picoampere.
.option rshunt=1e13

* twice the usual reltol with the 2 ns step limit below (design notes, bench
* run time)
.option reltol=2e-4

* ============================================================================
* Supplies and bench levels
* ============================================================================

* clock generator alone on its own source
Vdd_clock vdd       0 {vdd}
Vdd_quant vdd_quant 0 {vdd}

* levels that the channels of the load switches pass
Vvcmi  vcmi  0 0.3
Vvocm  vocm  0 {vdd / 2}
Vvin   vin   0 0.4
Vvrefp vrefp 0 0.8
Vvrefn vrefn 0 0

* ============================================================================
* Clock and control pins
* ============================================================================

* 12.8 MHz bench clock, 50% duty cycle, 100 ps edges
Vclk_src clk_src 0 pulse(0 {vdd} {tclk / 4} 100p 100p {thigh} {tclk})
Rclk     clk_src clk 50

* mode changes only while rst is high
Vpd_src   pd_src   0 pwl(0 {vdd} {tpd} {vdd} {tpd + 200p} 0)
Vrst_src  rst_src  0 pwl(0 {vdd} {trst1} {vdd} {trst1 + 200p} 0
+                        {trst2} 0 {trst2 + 200p} {vdd} {trst3} {vdd} {trst3 + 200p} 0)
Vmode_src mode_src 0 pwl(0 {vdd} {tmode} {vdd} {tmode + 200p} 0)
Rpd   pd_src   pd   200
Rrst  rst_src  rst  200
Rmode mode_src mode 200

Xdut vdd 0 clk mode pd rst dout phi1 phi1b phi1e phi2 phi2b phi2e
+ selp selpb seln selnb dclk rstb clockgen

* ============================================================================
* dout from the quantizer, toggling every cycle
* ============================================================================

* The quantizer input follows its own last decision with the opposite sign,
* through the output impedance of integrator 2, so dout toggles each cycle
* with the real decision delay after phi1.
Binp inp_src 0 v = {vdd / 2} - 5m * (v(dout) / {vdd} - 0.5)
Binn inn_src 0 v = {vdd / 2} + 5m * (v(dout) / {vdd} - 0.5)
Rinp inp_src inp 3k
Cinp inp 0 0.4p
Rinn inn_src inn 3k
Cinn inn 0 0.4p

Xquant vdd_quant 0 inp inn phi1 0 pd dout doutb quantizer
Cdout  dout 0 10f

* ============================================================================
* Line loads, the switch gates of the modulator
* ============================================================================
* Each load device copies a switch of the integrator networks, bootstrapped
* switches and OTA common-mode feedback, with its channel at the level that
* it passes. Every line also gets 40 fF of route across both integrators.
* Identical switches on one line are one device with m, which loads the line
* the same in a run without mismatch and costs one device evaluation.

* phi1e, top plates of Cs1 and Cs2
Xl_phi1e_1  vcmi phi1e vcmi 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2
Xl_phi1e_2  vcmi phi1e vcmi 0 sg13_lv_nmos w=2u l=0.5u m=2
Cr_phi1e   phi1e 0 40f

* phi2e, top plates to the summing nodes
Xl_phi2e_1  vcmi phi2e vcmi 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2
Xl_phi2e_2  vcmi phi2e vcmi 0 sg13_lv_nmos w=2u l=0.5u m=2
Cr_phi2e   phi2e 0 40f

* phi1, bootstrap gate start and stop, Cd2 to vcmi, CMFB sampling,
* quantizer strobe
Xl_phi1_1   vin  phi1 vin  0   sg13_lv_nmos w=1u l=0.13u m=4
Xl_phi1_2   vdd  phi1 vdd  vdd sg13_lv_pmos w=1u l=0.13u m=4
Xl_phi1_3   vcmi phi1 vcmi 0   sg13_lv_nmos w=1u l=0.5u m=2
Xl_phi1_4   vocm phi1 vocm 0   sg13_lv_nmos w=1u l=1u m=8
Cr_phi1    phi1 0 40f

* phi1b, bootstrap gate and bottom-plate discharge, CMFB PMOS halves
Xl_phi1b_1  0    phi1b 0    0   sg13_lv_nmos w=2u l=0.13u m=8
Xl_phi1b_2  vocm phi1b vocm vdd sg13_lv_pmos w=1u l=0.13u m=8
Cr_phi1b    phi1b 0 40f

* phi2, the vocm switch's gate control and CMFB transfer
Xl_phi2_1   vdd  phi2 vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
Xl_phi2_2   0    phi2 0    0   sg13_lv_nmos w=0.5u l=0.13u
Xl_phi2_3   vocm phi2 vocm 0 sg13_lv_nmos w=1u  l=1u m=8
Cr_phi2    phi2 0 40f

* phi2b, the vocm switch's gate and plate discharge, CMFB PMOS halves
Xl_phi2b_1  0 phi2b 0 0 sg13_lv_nmos w=1u   l=0.13u
Xl_phi2b_2  0 phi2b 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xl_phi2b_3  vocm phi2b vocm vdd sg13_lv_pmos w=1u l=0.13u m=8
Cr_phi2b   phi2b 0 40f

* DAC select, NMOS to vrefn and PMOS to vrefp
Xl_selp_1   vrefn selp  vrefn 0   sg13_lv_nmos w=3u l=0.13u ng=2
Xl_selp_2   vrefn selp  vrefn 0   sg13_lv_nmos w=1u l=0.13u
Cr_selp    selp  0 40f
Xl_seln_1   vrefn seln  vrefn 0   sg13_lv_nmos w=3u l=0.13u ng=2
Xl_seln_2   vrefn seln  vrefn 0   sg13_lv_nmos w=1u l=0.13u
Cr_seln    seln  0 40f
Xl_selpb_1  vrefp selpb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xl_selpb_2  vrefp selpb vrefp vdd sg13_lv_pmos w=2u l=0.13u
Cr_selpb   selpb 0 40f
Xl_selnb_1  vrefp selnb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xl_selnb_2  vrefp selnb vrefp vdd sg13_lv_pmos w=2u l=0.13u
Cr_selnb   selnb 0 40f

* rstb, PMOS halves of the output shorts
Xl_rstb_1   vocm rstb vocm vdd sg13_lv_pmos w=20u l=0.13u ng=4
Xl_rstb_2   vocm rstb vocm vdd sg13_lv_pmos w=8u  l=0.13u ng=2
Cr_rstb   rstb 0 40f

* dclk, one filter input
Cdclk dclk 0 10f

.tran 0.1n {tstop} 0 2n

.control
save v(phi1) v(phi2) v(phi1e) v(phi2e) v(dout) v(dclk) i(Vdd_clock)
run

let half = $&half_s
let tclk = $&tclk_s

* ============================================================================
* Power-down current, four whole clock periods
* ============================================================================

let t_from = tclk
let t_to   = 5 * tclk
meas tran i_pd avg i(Vdd_clock) from=$&t_from to=$&t_to > /dev/null
let pd_na = -i_pd * 1e9
echo "pd_leak_na = $&pd_na"

* ============================================================================
* Phases, fast mode then precise mode
* ============================================================================

let gap_max  = 0
let lead_max = 0
let gap12_all = 1
let gap21_all = 1
let lead1_all = 1
let lead2_all = 1
let setup_all = 1
let mode = 0
while mode lt 2
  if mode eq 0
    let t_start = $&tfast_s
  else
    let t_start = $&tprec_s
  end

  * start 10 ns into a phase 1, so that the k-th edges after it pair up
  meas tran t_phi1 when v(phi1)=$&half rise=1 td=$&t_start > /dev/null
  let t_win = t_phi1 + 10n

  meas tran high1 trig v(phi1) val=$&half rise=1 td=$&t_win targ v(phi1) val=$&half fall=2 td=$&t_win > /dev/null
  meas tran high2 trig v(phi2) val=$&half rise=1 td=$&t_win targ v(phi2) val=$&half fall=1 td=$&t_win > /dev/null

  let gap12_min = 1
  let gap21_min = 1
  let lead1_min = 1
  let lead2_min = 1
  let setup_min = 1
  let k = 1
  while k le 3
    let k_next = k + 1
    meas tran gap12 trig v(phi1) val=$&half fall=$&k td=$&t_win targ v(phi2) val=$&half rise=$&k td=$&t_win > /dev/null
    meas tran gap21 trig v(phi2) val=$&half fall=$&k td=$&t_win targ v(phi1) val=$&half rise=$&k td=$&t_win > /dev/null
    meas tran lead1 trig v(phi1e) val=$&half fall=$&k td=$&t_win targ v(phi1) val=$&half fall=$&k td=$&t_win > /dev/null
    meas tran lead2 trig v(phi2e) val=$&half fall=$&k td=$&t_win targ v(phi2) val=$&half fall=$&k td=$&t_win > /dev/null
    meas tran setup trig v(dout) val=$&half cross=$&k td=$&t_win targ v(dclk) val=$&half rise=$&k_next td=$&t_win > /dev/null

    if gap12 lt gap12_min
      let gap12_min = gap12
    end
    if gap21 lt gap21_min
      let gap21_min = gap21
    end
    if lead1 lt lead1_min
      let lead1_min = lead1
    end
    if lead2 lt lead2_min
      let lead2_min = lead2
    end
    if setup lt setup_min
      let setup_min = setup
    end
    if gap12 gt gap_max
      let gap_max = gap12
    end
    if gap21 gt gap_max
      let gap_max = gap21
    end
    if lead1 gt lead_max
      let lead_max = lead1
    end
    if lead2 gt lead_max
      let lead_max = lead2
    end
    let k = k + 1
  end

  * worse of both modes
  if gap12_min lt gap12_all
    let gap12_all = gap12_min
  end
  if gap21_min lt gap21_all
    let gap21_all = gap21_min
  end
  if lead1_min lt lead1_all
    let lead1_all = lead1_min
  end
  if lead2_min lt lead2_all
    let lead2_all = lead2_min
  end
  if setup_min lt setup_all
    let setup_all = setup_min
  end

  let high1_ns = high1 * 1e9
  let high2_ns = high2 * 1e9
  let gap12_ns = gap12_min * 1e9
  let gap21_ns = gap21_min * 1e9
  let lead1_ns = lead1_min * 1e9
  let lead2_ns = lead2_min * 1e9
  let setup_ns = setup_min * 1e9
  if mode eq 0
    echo "fast_phi1_high_ns = $&high1_ns"
    echo "fast_phi2_high_ns = $&high2_ns"
    echo "fast_gap12_ns = $&gap12_ns"
    echo "fast_gap21_ns = $&gap21_ns"
    echo "fast_early_lead1_ns = $&lead1_ns"
    echo "fast_early_lead2_ns = $&lead2_ns"
    echo "fast_dout_setup_ns = $&setup_ns"

    * supply current over the same cycles
    let t_to = t_win + 4 * tclk
    meas tran i_fast avg i(Vdd_clock) from=$&t_win to=$&t_to > /dev/null
    let fast_ua = -i_fast * 1e6
    echo "fast_idd_ua = $&fast_ua"
  else
    echo "precise_phi1_high_ns = $&high1_ns"
    echo "precise_phi2_high_ns = $&high2_ns"
    echo "precise_gap12_ns = $&gap12_ns"
    echo "precise_gap21_ns = $&gap21_ns"
    echo "precise_early_lead1_ns = $&lead1_ns"
    echo "precise_early_lead2_ns = $&lead2_ns"
    echo "precise_dout_setup_ns = $&setup_ns"
  end
  let mode = mode + 1
end

let gap12_ns    = gap12_all * 1e9
let gap21_ns    = gap21_all * 1e9
let lead1_ns    = lead1_all * 1e9
let lead2_ns    = lead2_all * 1e9
let setup_ns    = setup_all * 1e9
let gap_max_ns  = gap_max * 1e9
let lead_max_ns = lead_max * 1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "early_lead1_ns = $&lead1_ns"
echo "early_lead2_ns = $&lead2_ns"
echo "dout_setup_ns = $&setup_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_lead_max_ns = $&lead_max_ns"
.endc

.end
