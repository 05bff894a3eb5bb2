* ----------------------------------------------------------------------------
* ota_phases.inc    integrator phases for the OTA loop testbenches
* ----------------------------------------------------------------------------
* Needs .param vdd, tclk and hold. With hold = 1 every line sits at its
* phase-1 level for .op and .ac, with hold = 0 at its phase-2 level. The
* transient sees the clocked waveforms, starting in phase 1, with the DAC
* decision alternating from cycle to cycle so that x1 stays bounded.

* ============================================================================
* Clock driver, as in the clock generator
* ============================================================================

.subckt ota_phase_driver in out vdd vss
Xn1 mid in  vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u
Xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends ota_phase_driver

* ============================================================================
* Phase timing
* ============================================================================

.param t_edge  = 100p
.param t_gap   = 2n
.param t_early = 1n
.param t_high  = {tclk / 2 - t_gap - t_edge}
.param t_p2    = {tclk / 2}

* ============================================================================
* Bench sources, 200 ohm each
* ============================================================================

Vphi1_src  phi1_src  0 dc {hold * vdd}
+ pulse({vdd} 0 {t_high} {t_edge} {t_edge} {tclk - t_high - t_edge} {tclk})
Vphi1b_src phi1b_src 0 dc {(1 - hold) * vdd}
+ pulse(0 {vdd} {t_high} {t_edge} {t_edge} {tclk - t_high - t_edge} {tclk})
Vphi1e_src phi1e_src 0 dc {hold * vdd}
+ pulse({vdd} 0 {t_high - t_early} {t_edge} {t_edge} {tclk - t_high - t_edge} {tclk})
Vphi2_src  phi2_src  0 dc {(1 - hold) * vdd}
+ pulse(0 {vdd} {t_p2} {t_edge} {t_edge} {t_high} {tclk})
Vphi2b_src phi2b_src 0 dc {hold * vdd}
+ pulse({vdd} 0 {t_p2} {t_edge} {t_edge} {t_high} {tclk})
Vphi2e_src phi2e_src 0 dc {(1 - hold) * vdd}
+ pulse(0 {vdd} {t_p2} {t_edge} {t_edge} {t_high - t_early} {tclk})

* v = +1 in even cycles and -1 in odd ones
Vselp_src  selp_src  0 dc {(1 - hold) * vdd}
+ pulse(0 {vdd} {t_p2} {t_edge} {t_edge} {t_high} {2 * tclk})
Vselpb_src selpb_src 0 dc {hold * vdd}
+ pulse({vdd} 0 {t_p2} {t_edge} {t_edge} {t_high} {2 * tclk})
Vseln_src  seln_src  0 dc 0
+ pulse(0 {vdd} {t_p2 + tclk} {t_edge} {t_edge} {t_high} {2 * tclk})
Vselnb_src selnb_src 0 dc {vdd}
+ pulse({vdd} 0 {t_p2 + tclk} {t_edge} {t_edge} {t_high} {2 * tclk})

Vrst_src   rst_src   0 0
Vrstb_src  rstb_src  0 {vdd}

Rphi1_src  phi1_src  phi1_in  200
Rphi1b_src phi1b_src phi1b_in 200
Rphi1e_src phi1e_src phi1e_in 200
Rphi2_src  phi2_src  phi2_in  200
Rphi2b_src phi2b_src phi2b_in 200
Rphi2e_src phi2e_src phi2e_in 200
Rselp_src  selp_src  selp_in  200
Rselpb_src selpb_src selpb_in 200
Rseln_src  seln_src  seln_in  200
Rselnb_src selnb_src selnb_in 200
Rrst_src   rst_src   rst_in   200
Rrstb_src  rstb_src  rstb_in  200

* ============================================================================
* Drivers
* ============================================================================

Xdrv_phi1  phi1_in  phi1  vdd 0 ota_phase_driver
Xdrv_phi1b phi1b_in phi1b vdd 0 ota_phase_driver
Xdrv_phi1e phi1e_in phi1e vdd 0 ota_phase_driver
Xdrv_phi2  phi2_in  phi2  vdd 0 ota_phase_driver
Xdrv_phi2b phi2b_in phi2b vdd 0 ota_phase_driver
Xdrv_phi2e phi2e_in phi2e vdd 0 ota_phase_driver
Xdrv_selp  selp_in  selp  vdd 0 ota_phase_driver
Xdrv_selpb selpb_in selpb vdd 0 ota_phase_driver
Xdrv_seln  seln_in  seln  vdd 0 ota_phase_driver
Xdrv_selnb selnb_in selnb vdd 0 ota_phase_driver
Xdrv_rst   rst_in   rst   vdd 0 ota_phase_driver
Xdrv_rstb  rstb_in  rstb  vdd 0 ota_phase_driver
