* ----------------------------------------------------------------------------
* int2_network.spice    second integrator capacitors and switches
* ----------------------------------------------------------------------------

.subckt int2_network vdd vss botp botn sump sumn outp outn vrefp vrefn vcmi
+ phi1 phi1e phi2e selp selpb seln selnb rst rstb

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

* Each top-plate group (topp, Cs2, Cd2 and their bottom plates) floats on
* about 25 fF while its plates are switched, so the channel charge of the
* x1 switch moved it by 0.37 V at the end of phase 1. A grounded 100 fF on
* each top plate holds that to a fifth. It only adds to the summing-node
* capacitance in phase 2, where it slows OTA2 by about 5%.
XCgp topp vss cap_cmim w=8.2u l=8.2u
XCgn topn vss cap_cmim w=8.2u l=8.2u

* ============================================================================
* Top-plate switches at vcmi
* ============================================================================

* L of 0.5 um for overdrive at vcmi, as in integrator 1
Xtop1p topp phi1e vcmi vss sg13_lv_nmos w=2u l=0.5u  $ 2.3 ns on Cs2 plus Cd2 at ss, 85 C
Xtop1n topn phi1e vcmi vss sg13_lv_nmos w=2u l=0.5u  $ 2.3 ns on Cs2 plus Cd2 at ss, 85 C
Xtop2p topp phi2e sump vss sg13_lv_nmos w=2u l=0.5u  $ same as the phase-1 switch
Xtop2n topn phi2e sumn vss sg13_lv_nmos w=2u l=0.5u  $ same as the phase-1 switch

* ============================================================================
* Cs2 bottom plates to vocm, phase 2
* ============================================================================

* The bottom plates are taken to vocm by the bootstrapped pair in
* vocmswitch, placed beside this cell in integrator 2. A long NMOS here
* needed 12/5 um for its overdrive, and its channel charge drove the
* floating plates to -0.6 V after every phase 2.

* ============================================================================
* Cd2 bottom plates, vcmi in phase 1 and DAC in phase 2
* ============================================================================

Xdcmp  dacp phi1  vcmi  vss sg13_lv_nmos w=1u l=0.5u   $ 1.6 ns on Cd2 at ss, 85 C
Xdcmn  dacn phi1  vcmi  vss sg13_lv_nmos w=1u l=0.5u   $ 1.6 ns on Cd2 at ss, 85 C
Xdacpp dacp selpb vrefp vdd sg13_lv_pmos w=2u l=0.13u  $ 0.8 V at 6.2 kohm.um, 0.8 ns on Cd2
Xdacpn dacp seln  vrefn vss sg13_lv_nmos w=0.5u l=0.13u  $ 0 V, 0.8 ns on Cd2, half its charge on the floating plates
Xdacnp dacn selnb vrefp vdd sg13_lv_pmos w=2u l=0.13u  $ mirror of Xdacpp
Xdacnn dacn selp  vrefn vss sg13_lv_nmos w=0.5u l=0.13u  $ mirror of Xdacpn

* ============================================================================
* Differential reset
* ============================================================================

Xrstsp sump rst vcmi vss sg13_lv_nmos w=4u l=0.5u ng=2  $ 2.7 ns on Ci2, Cs2 and Cd2 at ss, 85 C
Xrstsn sumn rst vcmi vss sg13_lv_nmos w=4u l=0.5u ng=2  $ 2.7 ns on Ci2, Cs2 and Cd2 at ss, 85 C

* Output short, NMOS from the lower terminal as in integrator 1
Xrstop outp rst  outn vss sg13_lv_nmos w=10u l=4u ng=2     $ 2.2 ns on Ci2 / 2 at ss
Xrstpp outp rstb outn vdd sg13_lv_pmos w=8u l=0.13u ng=2   $ high half, large signal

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
