* ----------------------------------------------------------------------------
* int2_network.spice    second integrator capacitors and switches
* ----------------------------------------------------------------------------

.subckt int2_network vdd vss botp botn sump sumn outp outn vrefp vrefn vcmi vocm
+ phi1 phi2 phi1e phi2e selp selpb seln selnb rst rstb

* ============================================================================
* Capacitors, 250 fF unit
* ============================================================================

* Cs2 positive side, 0.5 pF
XCs2p_1  topp botp cap_cmim w=12.9u l=12.9u
XCs2p_2  topp botp cap_cmim w=12.9u l=12.9u

* Cs2 negative side, 0.5 pF
XCs2n_1  topn botn cap_cmim w=12.9u l=12.9u
XCs2n_2  topn botn cap_cmim w=12.9u l=12.9u

* Cd2, 0.25 pF each side, sharing the Cs2 top plates
XCd2p_1  topp dacp cap_cmim w=12.9u l=12.9u
XCd2n_1  topn dacn cap_cmim w=12.9u l=12.9u

* Ci2 positive side, 1 pF
XCi2p_1  sump outp cap_cmim w=12.9u l=12.9u
XCi2p_2  sump outp cap_cmim w=12.9u l=12.9u
XCi2p_3  sump outp cap_cmim w=12.9u l=12.9u
XCi2p_4  sump outp cap_cmim w=12.9u l=12.9u

* Ci2 negative side, 1 pF
XCi2n_1  sumn outn cap_cmim w=12.9u l=12.9u
XCi2n_2  sumn outn cap_cmim w=12.9u l=12.9u
XCi2n_3  sumn outn cap_cmim w=12.9u l=12.9u
XCi2n_4  sumn outn cap_cmim w=12.9u l=12.9u

* ============================================================================
* Top-plate switches at vcmi
* ============================================================================

Xtop1p topp phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u  $ 1.6 kohm at ss, 1.2 ns on Cs2 plus Cd2
Xtop1n topn phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u  $ 1.6 kohm at ss, 1.2 ns on Cs2 plus Cd2
Xtop2p topp phi2e sump vss sg13_lv_nmos w=2u l=0.13u  $ same as the phase-1 switch
Xtop2n topn phi2e sumn vss sg13_lv_nmos w=2u l=0.13u  $ same as the phase-1 switch

* ============================================================================
* Cs2 bottom plates to vocm, phase 2
* ============================================================================

* At ss, 1.08 V and -40 C a 1 um NMOS at vocm keeps only 0.14 V of overdrive,
* so L is 2 um (Vth 0.38 V there, 0.16 V of overdrive).
Xcmp botp phi2 vocm vss sg13_lv_nmos w=10u l=2u ng=2  $ 37 kohm.um at 85 C, 1.9 ns on Cs2
Xcmn botn phi2 vocm vss sg13_lv_nmos w=10u l=2u ng=2  $ 37 kohm.um at 85 C, 1.9 ns on Cs2

* ============================================================================
* Cd2 bottom plates, vcmi in phase 1 and DAC in phase 2
* ============================================================================

Xdcmp  dacp phi1  vcmi  vss sg13_lv_nmos w=1u l=0.13u  $ 3.3 kohm, 0.8 ns on Cd2
Xdcmn  dacn phi1  vcmi  vss sg13_lv_nmos w=1u l=0.13u  $ 3.3 kohm, 0.8 ns on Cd2
Xdacpp dacp selpb vrefp vdd sg13_lv_pmos w=2u l=0.13u  $ 0.8 V at 6.2 kohm.um, 0.8 ns on Cd2
Xdacpn dacp seln  vrefn vss sg13_lv_nmos w=1u l=0.13u  $ 0 V, 0.4 ns on Cd2
Xdacnp dacn selnb vrefp vdd sg13_lv_pmos w=2u l=0.13u  $ mirror of Xdacpp
Xdacnn dacn selp  vrefn vss sg13_lv_nmos w=1u l=0.13u  $ mirror of Xdacpn

* ============================================================================
* Differential reset
* ============================================================================

Xrstsp sump rst vcmi vss sg13_lv_nmos w=2u l=0.13u     $ 1.6 kohm on Ci2 plus Cs2 and Cd2
Xrstsn sumn rst vcmi vss sg13_lv_nmos w=2u l=0.13u     $ 1.6 kohm on Ci2 plus Cs2 and Cd2

* Output short at vocm +- 0.31 V: long NMOS for the low half, PMOS for the
* high half, 8 um each for 3 kohm on Ci2 where both are weakest.
Xrstop outp rst  outn vss sg13_lv_nmos w=8u l=1u ng=2      $ low Vth half
Xrstpp outp rstb outn vdd sg13_lv_pmos w=8u l=0.13u ng=2   $ high half

* ============================================================================
* Estimated wire loads
* ============================================================================

Cwire_sump  sump  vss 4f    $ summing node route to the OTA input
Cwire_sumn  sumn  vss 4f    $ summing node route to the OTA input
Cwire_outp  outp  vss 5f    $ output route to Ci2 and the quantizer
Cwire_outn  outn  vss 5f    $ output route to Ci2 and the quantizer
Cwire_botp  botp  vss 3f    $ bottom-plate route to the bootswitch
Cwire_botn  botn  vss 3f    $ bottom-plate route to the bootswitch
Cwire_vrefp vrefp vss 5f    $ reference line from integrator 1
Cwire_vrefn vrefn vss 5f    $ reference line from integrator 1

.ends int2_network
