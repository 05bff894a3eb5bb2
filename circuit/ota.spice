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
Xld1 firstn loadg vss vss sg13_lv_nmos w=24u l=1.5u ng=4   $ 80 uA, long for flicker
Xld2 firstp loadg vss vss sg13_lv_nmos w=24u l=1.5u ng=4   $ 80 uA
Xrcm1 firstn loadg vss rhigh w=0.5u l=100u               $ about 270 kohm, above the stage rout
Xrcm2 firstp loadg vss rhigh w=0.5u l=100u               $ matched to Xrcm1
Xccm1 firstn loadg cap_cmim w=5u l=5u                    $ keeps the CM sense fast
Xccm2 firstp loadg cap_cmim w=5u l=5u                    $ matched to Xccm1

* ============================================================================
* Second stage
* ============================================================================

* same L as the loads, so the output current tracks them at every corner
Xdrv1 outp firstn vss vss sg13_lv_nmos w=78u l=1.5u ng=13 $ 3.25 times the load, 260 uA
Xdrv2 outn firstp vss vss sg13_lv_nmos w=78u l=1.5u ng=13 $ 260 uA
Xsrc1 outp cmfb   vdd vdd sg13_lv_pmos w=52u l=0.5u ng=13 $ 13 units, set by the CMFB
Xsrc2 outn cmfb   vdd vdd sg13_lv_pmos w=52u l=0.5u ng=13 $ 13 units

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

* Every switch passes a voltage near mid-supply, so each is a long NMOS
* (low threshold) in parallel with a PMOS.
Xs1pn refap phi1 vocm  vss sg13_lv_nmos w=1u l=1u
Xs1pp refap phi1b vocm vdd sg13_lv_pmos w=1u l=0.13u
Xs2pn refbp phi1 ibias vss sg13_lv_nmos w=1u l=1u
Xs2pp refbp phi1b ibias vdd sg13_lv_pmos w=1u l=0.13u
Xs3pn refap phi2 outp  vss sg13_lv_nmos w=1u l=1u
Xs3pp refap phi2b outp vdd sg13_lv_pmos w=1u l=0.13u
Xs4pn refbp phi2 cmfb  vss sg13_lv_nmos w=1u l=1u
Xs4pp refbp phi2b cmfb vdd sg13_lv_pmos w=1u l=0.13u

Xs1nn refan phi1 vocm  vss sg13_lv_nmos w=1u l=1u
Xs1np refan phi1b vocm vdd sg13_lv_pmos w=1u l=0.13u
Xs2nn refbn phi1 ibias vss sg13_lv_nmos w=1u l=1u
Xs2np refbn phi1b ibias vdd sg13_lv_pmos w=1u l=0.13u
Xs3nn refan phi2 outn  vss sg13_lv_nmos w=1u l=1u
Xs3np refan phi2b outn vdd sg13_lv_pmos w=1u l=0.13u
Xs4nn refbn phi2 cmfb  vss sg13_lv_nmos w=1u l=1u
Xs4np refbn phi2b cmfb vdd sg13_lv_pmos w=1u l=0.13u

.ends ota
