* ----------------------------------------------------------------------------
* ota.spice    two-stage Miller OTA, PMOS inputs, SC CMFB
* ----------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn ibias vocm phi1 phi1b phi2 phi2b pd

* ============================================================================
* Power-down control
* ============================================================================

* stacked inverter, two off devices in either state
Xpdp1 pdmid pd  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
Xpdp2 pdb   pd  pdmid vdd sg13_lv_pmos w=0.5u l=0.13u
Xpdn1 pdb   pd  pdlow vss sg13_lv_nmos w=0.5u l=0.13u
Xpdn2 pdlow pd  vss   vss sg13_lv_nmos w=0.5u l=0.13u

Xoffbias ibias pdb vdd  vdd sg13_lv_pmos w=1u l=0.13u    $ mirror gates to vdd
Xoffcmfb cmfb  pdb vdd  vdd sg13_lv_pmos w=1u l=0.13u    $ output loads to vdd
Xoffcmref cmref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u    $ CMFB reference diode to vdd
Xoffload loadg pd  vss  vss sg13_lv_nmos w=1u l=0.13u    $ first-stage loads to vss

* ============================================================================
* Reference and tail
* ============================================================================

* 20 uA unit for OTA1 (10 uA for OTA2), overdrive about 0.15 V at typical
Xref  ibias ibias vdd  vdd sg13_lv_pmos w=4u l=0.5u ng=2

* enable in series with the tail, second off device in power-down
Xten  tails pd    vdd  vdd sg13_lv_pmos w=40u l=0.13u ng=8   $ 10 mV drop at 160 uA
Xtail tail  ibias tails vdd sg13_lv_pmos w=32u l=0.5u ng=8   $ 8 units, 160 uA

* ============================================================================
* Input pair
* ============================================================================

* Large area for flicker noise. The wells sit on the tail node, which lowers
* the source voltage at the slow corner and keeps the tail saturated.
Xin1 firstn inp tail tail sg13_lv_pmos w=240u l=1u ng=24   $ 240 um2 for flicker, weak inversion
Xin2 firstp inn tail tail sg13_lv_pmos w=240u l=1u ng=24   $ matched to Xin1

* ============================================================================
* First-stage loads, diode-like for common mode
* ============================================================================

* The gates see the first-stage common mode through Rcm, so the loads hold it
* at one Vgs while the differential gain is kept.
Xld1 firstn loadg vss vss sg13_lv_nmos w=72u l=1u ng=12   $ 80 uA, wide for VDSAT and flicker
Xld2 firstp loadg vss vss sg13_lv_nmos w=72u l=1u ng=12   $ 80 uA
Xrcm1 firstn loadg vss rhigh w=0.5u l=100u               $ about 270 kohm, above the stage rout
Xrcm2 firstp loadg vss rhigh w=0.5u l=100u               $ matched to Xrcm1
Xccm1 firstn loadg cap_cmim w=5u l=5u                    $ keeps the CM sense fast
Xccm2 firstp loadg cap_cmim w=5u l=5u                    $ matched to Xccm1

* ============================================================================
* Second stage
* ============================================================================

* Same L as the loads, so the output current tracks them at every corner.
* Both output devices are wide for a VDSAT near 0.17 V at ff, 85 C, because
* at 1.08 V each keeps only 0.23 V when the output swings 0.31 V from vocm.
Xdrv1 outp firstn vss vss sg13_lv_nmos w=234u l=1u ng=39 $ 3.25 times the load, 260 uA
Xdrv2 outn firstp vss vss sg13_lv_nmos w=234u l=1u ng=39 $ 260 uA
Xsrc1 outp cmfb   vdd vdd sg13_lv_pmos w=260u l=0.5u ng=65 $ 13 units of Xcmref
Xsrc2 outn cmfb   vdd vdd sg13_lv_pmos w=260u l=0.5u ng=65 $ matched to Xsrc1

* CMFB reference level. Xcmsink copies a quarter of a load current, which is
* 1/13 of a driver current, into a diode of the Xsrc unit. Its gate voltage is
* then the CMFB level at which Xsrc carries what Xdrv sinks, whatever the
* width of Xsrc.
Xcmref  cmref cmref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5   $ one Xsrc unit
Xcmsink cmref loadg vss vss sg13_lv_nmos w=18u l=1u ng=3    $ a quarter of Xld1, 20 uA

* ============================================================================
* Miller compensation
* ============================================================================

Xcc1 firstn zp cap_cmim w=36.5u l=36.5u                  $ 2 pF, GBW and noise
Xcc2 firstp zn cap_cmim w=36.5u l=36.5u                  $ 2 pF
Xrz1 zp outp vss rppd w=2u l=6u                          $ about 850 ohm, LHP zero near the second pole
Xrz2 zn outn vss rppd w=2u l=6u                          $ matched

* ============================================================================
* Switched-capacitor common-mode feedback
* ============================================================================

* Note that above a few hundred kHz Cc makes the drivers diodes for common
* mode, so the sense capacitors alone give a CM loop gain below 1. The CM
* loop bandwidth is set by the refresh of Xcsp and Xcsn (about 300 kHz).
Xcmp outp cmfb cap_cmim w=11.5u l=11.5u                  $ 200 fF sense
Xcmn outn cmfb cap_cmim w=11.5u l=11.5u                  $ 200 fF sense
Xcsp refap refbp cap_cmim w=11.5u l=11.5u               $ 200 fF, CM settles in about 4 cycles
Xcsn refan refbn cap_cmim w=11.5u l=11.5u               $ 200 fF

* Every switch is an NMOS with its gate boosted above the level that it
* passes, because a transmission gate near mid-supply keeps too little
* overdrive at the slow corner. The boost is about 0.65 vdd, not vdd, so that
* gate to drain stays below vdd while the far plate is still up to 0.31 V
* away at turn-on. The cmfb switches take the gate boosted from cmref, because
* a booster draws charge from its level every cycle and cmfb is a
* capacitor-only node.
Xs1p refap gate_ocm  vocm  vss sg13_lv_nmos w=1u l=0.5u  $ 2 ns on 200 fF at ss, -40 C
Xs2p refbp gate_ref1 cmref vss sg13_lv_nmos w=1u l=0.5u
Xs3p refap gate_outp outp  vss sg13_lv_nmos w=1u l=0.5u
Xs4p refbp gate_ref2 cmfb  vss sg13_lv_nmos w=1u l=0.5u
Xs1n refan gate_ocm  vocm  vss sg13_lv_nmos w=1u l=0.5u
Xs2n refbn gate_ref1 cmref vss sg13_lv_nmos w=1u l=0.5u
Xs3n refan gate_outn outn  vss sg13_lv_nmos w=1u l=0.5u
Xs4n refbn gate_ref2 cmfb  vss sg13_lv_nmos w=1u l=0.5u

* ============================================================================
* Gate boosters of the CMFB switches
* ============================================================================

* Two stacked headers, so that power-down has two off devices in every path
Xbhead1 vdd       pd boosthead   vdd sg13_lv_pmos w=1u l=0.13u
Xbhead2 boosthead pd boostsupply vdd sg13_lv_pmos w=1u l=0.13u

* Each booster charges Cb to vdd while its phase is low. In its phase Cb
* lifts its bottom plate to the level and shares with Cd and the gate node,
* so the gate sits about 0.65 vdd above the level. Xpgoff takes pgate to the
* charged plate, not to vdd, so that Xtogate opens before the gate is
* discharged even when the plate sits above vdd + |VTH|. From vdd it stayed
* on, the gate discharge emptied Cb, and the plate went below vss when the
* bottom plate fell.

* vocm, phase 1
Xcharge_ocm       boostsupply gate_ocm top_ocm top_ocm           sg13_lv_pmos w=0.5u l=0.13u
Xbotoff_ocm       bot_ocm phi1b vss vss                          sg13_lv_nmos w=2u   l=0.13u
Xtogate_ocm       top_ocm pgate_ocm gate_ocm top_ocm             sg13_lv_pmos w=1u l=0.13u
Xtoin_ocm         bot_ocm gate_ocm vocm vss                      sg13_lv_nmos w=0.5u l=0.13u
Xpgoff_ocm        pgate_ocm phi1 top_ocm top_ocm                 sg13_lv_pmos w=0.5u l=0.13u
Xpgon1_ocm        pgate_ocm phi1 bot_ocm vss                     sg13_lv_nmos w=0.5u l=0.13u
Xpgon2_ocm        pgate_ocm gate_ocm bot_ocm vss                 sg13_lv_nmos w=0.5u l=0.13u
Xcasc_ocm         gate_ocm vdd gatelow_ocm vss                   sg13_lv_nmos w=1u l=0.13u
Xgoff_ocm         gatelow_ocm phi1b vss vss                      sg13_lv_nmos w=1u l=0.13u
Xgpd_ocm          gatelow_ocm pd vss vss                         sg13_lv_nmos w=0.5u l=0.13u
Xtopcasc_ocm      top_ocm vdd topdrain_ocm vss                   sg13_lv_nmos w=0.5u l=0.13u
Xtoppd_ocm        topdrain_ocm pd vss vss                        sg13_lv_nmos w=0.5u l=0.13u
Xbotpd_ocm        bot_ocm pd vss vss                             sg13_lv_nmos w=0.5u l=0.13u
Xcb_ocm           top_ocm bot_ocm                                cap_cmim w=6.3u l=6.3u  $ 60 fF
Xcd_ocm           gate_ocm bot_ocm                               cap_cmim w=4.1u l=4.1u  $ 25 fF, sets the boost
Cwire_gate_ocm    gate_ocm vss                                   2f

* cmref, phase 1
Xcharge_ref1      boostsupply gate_ref1 top_ref1 top_ref1        sg13_lv_pmos w=0.5u l=0.13u
Xbotoff_ref1      bot_ref1 phi1b vss vss                         sg13_lv_nmos w=2u   l=0.13u
Xtogate_ref1      top_ref1 pgate_ref1 gate_ref1 top_ref1         sg13_lv_pmos w=1u l=0.13u
Xtoin_ref1        bot_ref1 gate_ref1 cmref vss                   sg13_lv_nmos w=0.5u l=0.13u
Xpgoff_ref1       pgate_ref1 phi1 top_ref1 top_ref1              sg13_lv_pmos w=0.5u l=0.13u
Xpgon1_ref1       pgate_ref1 phi1 bot_ref1 vss                   sg13_lv_nmos w=0.5u l=0.13u
Xpgon2_ref1       pgate_ref1 gate_ref1 bot_ref1 vss              sg13_lv_nmos w=0.5u l=0.13u
Xcasc_ref1        gate_ref1 vdd gatelow_ref1 vss                 sg13_lv_nmos w=1u l=0.13u
Xgoff_ref1        gatelow_ref1 phi1b vss vss                     sg13_lv_nmos w=1u l=0.13u
Xgpd_ref1         gatelow_ref1 pd vss vss                        sg13_lv_nmos w=0.5u l=0.13u
Xtopcasc_ref1     top_ref1 vdd topdrain_ref1 vss                 sg13_lv_nmos w=0.5u l=0.13u
Xtoppd_ref1       topdrain_ref1 pd vss vss                       sg13_lv_nmos w=0.5u l=0.13u
Xbotpd_ref1       bot_ref1 pd vss vss                            sg13_lv_nmos w=0.5u l=0.13u
Xcb_ref1          top_ref1 bot_ref1                              cap_cmim w=6.3u l=6.3u  $ 60 fF
Xcd_ref1          gate_ref1 bot_ref1                             cap_cmim w=4.1u l=4.1u  $ 25 fF, sets the boost
Cwire_gate_ref1   gate_ref1 vss                                  2f

* cmref, phase 2
Xcharge_ref2      boostsupply gate_ref2 top_ref2 top_ref2        sg13_lv_pmos w=0.5u l=0.13u
Xbotoff_ref2      bot_ref2 phi2b vss vss                         sg13_lv_nmos w=2u   l=0.13u
Xtogate_ref2      top_ref2 pgate_ref2 gate_ref2 top_ref2         sg13_lv_pmos w=1u l=0.13u
Xtoin_ref2        bot_ref2 gate_ref2 cmref vss                   sg13_lv_nmos w=0.5u l=0.13u
Xpgoff_ref2       pgate_ref2 phi2 top_ref2 top_ref2              sg13_lv_pmos w=0.5u l=0.13u
Xpgon1_ref2       pgate_ref2 phi2 bot_ref2 vss                   sg13_lv_nmos w=0.5u l=0.13u
Xpgon2_ref2       pgate_ref2 gate_ref2 bot_ref2 vss              sg13_lv_nmos w=0.5u l=0.13u
Xcasc_ref2        gate_ref2 vdd gatelow_ref2 vss                 sg13_lv_nmos w=1u l=0.13u
Xgoff_ref2        gatelow_ref2 phi2b vss vss                     sg13_lv_nmos w=1u l=0.13u
Xgpd_ref2         gatelow_ref2 pd vss vss                        sg13_lv_nmos w=0.5u l=0.13u
Xtopcasc_ref2     top_ref2 vdd topdrain_ref2 vss                 sg13_lv_nmos w=0.5u l=0.13u
Xtoppd_ref2       topdrain_ref2 pd vss vss                       sg13_lv_nmos w=0.5u l=0.13u
Xbotpd_ref2       bot_ref2 pd vss vss                            sg13_lv_nmos w=0.5u l=0.13u
Xcb_ref2          top_ref2 bot_ref2                              cap_cmim w=6.3u l=6.3u  $ 60 fF
Xcd_ref2          gate_ref2 bot_ref2                             cap_cmim w=4.1u l=4.1u  $ 25 fF, sets the boost
Cwire_gate_ref2   gate_ref2 vss                                  2f

* outp, phase 2
Xcharge_outp      boostsupply gate_outp top_outp top_outp        sg13_lv_pmos w=0.5u l=0.13u
Xbotoff_outp      bot_outp phi2b vss vss                         sg13_lv_nmos w=2u   l=0.13u
Xtogate_outp      top_outp pgate_outp gate_outp top_outp         sg13_lv_pmos w=1u l=0.13u
Xtoin_outp        bot_outp gate_outp outp vss                    sg13_lv_nmos w=0.5u l=0.13u
Xpgoff_outp       pgate_outp phi2 top_outp top_outp              sg13_lv_pmos w=0.5u l=0.13u
Xpgon1_outp       pgate_outp phi2 bot_outp vss                   sg13_lv_nmos w=0.5u l=0.13u
Xpgon2_outp       pgate_outp gate_outp bot_outp vss              sg13_lv_nmos w=0.5u l=0.13u
Xcasc_outp        gate_outp vdd gatelow_outp vss                 sg13_lv_nmos w=1u l=0.13u
Xgoff_outp        gatelow_outp phi2b vss vss                     sg13_lv_nmos w=1u l=0.13u
Xgpd_outp         gatelow_outp pd vss vss                        sg13_lv_nmos w=0.5u l=0.13u
Xtopcasc_outp     top_outp vdd topdrain_outp vss                 sg13_lv_nmos w=0.5u l=0.13u
Xtoppd_outp       topdrain_outp pd vss vss                       sg13_lv_nmos w=0.5u l=0.13u
Xbotpd_outp       bot_outp pd vss vss                            sg13_lv_nmos w=0.5u l=0.13u
Xcb_outp          top_outp bot_outp                              cap_cmim w=6.3u l=6.3u  $ 60 fF
Xcd_outp          gate_outp bot_outp                             cap_cmim w=4.1u l=4.1u  $ 25 fF, sets the boost
Cwire_gate_outp   gate_outp vss                                  2f

* outn, phase 2
Xcharge_outn      boostsupply gate_outn top_outn top_outn        sg13_lv_pmos w=0.5u l=0.13u
Xbotoff_outn      bot_outn phi2b vss vss                         sg13_lv_nmos w=2u   l=0.13u
Xtogate_outn      top_outn pgate_outn gate_outn top_outn         sg13_lv_pmos w=1u l=0.13u
Xtoin_outn        bot_outn gate_outn outn vss                    sg13_lv_nmos w=0.5u l=0.13u
Xpgoff_outn       pgate_outn phi2 top_outn top_outn              sg13_lv_pmos w=0.5u l=0.13u
Xpgon1_outn       pgate_outn phi2 bot_outn vss                   sg13_lv_nmos w=0.5u l=0.13u
Xpgon2_outn       pgate_outn gate_outn bot_outn vss              sg13_lv_nmos w=0.5u l=0.13u
Xcasc_outn        gate_outn vdd gatelow_outn vss                 sg13_lv_nmos w=1u l=0.13u
Xgoff_outn        gatelow_outn phi2b vss vss                     sg13_lv_nmos w=1u l=0.13u
Xgpd_outn         gatelow_outn pd vss vss                        sg13_lv_nmos w=0.5u l=0.13u
Xtopcasc_outn     top_outn vdd topdrain_outn vss                 sg13_lv_nmos w=0.5u l=0.13u
Xtoppd_outn       topdrain_outn pd vss vss                       sg13_lv_nmos w=0.5u l=0.13u
Xbotpd_outn       bot_outn pd vss vss                            sg13_lv_nmos w=0.5u l=0.13u
Xcb_outn          top_outn bot_outn                              cap_cmim w=6.3u l=6.3u  $ 60 fF
Xcd_outn          gate_outn bot_outn                             cap_cmim w=4.1u l=4.1u  $ 25 fF, sets the boost
Cwire_gate_outn   gate_outn vss                                  2f

* ============================================================================
* Estimated wire loads
* ============================================================================

Cwire_inp    inp    vss 3f
Cwire_inn    inn    vss 3f
Cwire_tail   tail   vss 5f
Cwire_firstn firstn vss 5f
Cwire_firstp firstp vss 5f
Cwire_outp   outp   vss 5f
Cwire_outn   outn   vss 5f
Cwire_cmfb   cmfb   vss 3f
Cwire_ibias  ibias  vss 3f

.ends ota
