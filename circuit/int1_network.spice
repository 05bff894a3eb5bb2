* ----------------------------------------------------------------------------
* int1_network.spice    first integrator capacitors and switches
* ----------------------------------------------------------------------------

.subckt int1_network vdd vss botp botn sump sumn outp outn vrefp vrefn vcmi
+ phi1e phi2e selp selpb seln selnb rst rstb

* ============================================================================
* Capacitors, 250 fF unit
* ============================================================================

* Cs1 positive side, 1 pF
XCs1p_1  topp botp cap_cmim w=12.9u l=12.9u
XCs1p_2  topp botp cap_cmim w=12.9u l=12.9u
XCs1p_3  topp botp cap_cmim w=12.9u l=12.9u
XCs1p_4  topp botp cap_cmim w=12.9u l=12.9u

* Cs1 negative side, 1 pF
XCs1n_1  topn botn cap_cmim w=12.9u l=12.9u
XCs1n_2  topn botn cap_cmim w=12.9u l=12.9u
XCs1n_3  topn botn cap_cmim w=12.9u l=12.9u
XCs1n_4  topn botn cap_cmim w=12.9u l=12.9u

* Ci1 bottom plates face the OTA outputs, which drive their substrate parasitic
* Ci1 positive side, 4 pF
XCi1p_1  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_2  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_3  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_4  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_5  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_6  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_7  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_8  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_9  sump outp cap_cmim w=12.9u l=12.9u
XCi1p_10 sump outp cap_cmim w=12.9u l=12.9u
XCi1p_11 sump outp cap_cmim w=12.9u l=12.9u
XCi1p_12 sump outp cap_cmim w=12.9u l=12.9u
XCi1p_13 sump outp cap_cmim w=12.9u l=12.9u
XCi1p_14 sump outp cap_cmim w=12.9u l=12.9u
XCi1p_15 sump outp cap_cmim w=12.9u l=12.9u
XCi1p_16 sump outp cap_cmim w=12.9u l=12.9u

* Ci1 negative side, 4 pF
XCi1n_1  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_2  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_3  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_4  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_5  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_6  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_7  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_8  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_9  sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_10 sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_11 sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_12 sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_13 sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_14 sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_15 sumn outn cap_cmim w=12.9u l=12.9u
XCi1n_16 sumn outn cap_cmim w=12.9u l=12.9u

* ============================================================================
* Top-plate switches at vcmi
* ============================================================================

* L of 0.5 um lowers Vth by 0.14 V against minimum length, which keeps
* 0.26 V of overdrive at vcmi + 0.1 V at ss, 1.08 V and -40 C.
Xtop1p topp phi1e vcmi vss sg13_lv_nmos w=4u l=0.5u ng=2  $ 1.5 ns on Cs1 at ss, 85 C
Xtop1n topn phi1e vcmi vss sg13_lv_nmos w=4u l=0.5u ng=2  $ 1.5 ns on Cs1 at ss, 85 C
Xtop2p topp phi2e sump vss sg13_lv_nmos w=4u l=0.5u ng=2  $ same as the phase-1 switch
Xtop2n topn phi2e sumn vss sg13_lv_nmos w=4u l=0.5u ng=2  $ same as the phase-1 switch

* ============================================================================
* DAC switches, phase 2
* ============================================================================

Xdacpp botp selpb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ 0.8 V at 6.2 kohm.um, 1 ns on Cs1
Xdacpn botp seln  vrefn vss sg13_lv_nmos w=1.5u l=0.13u $ 0 V at 1.5 kohm.um, 1 ns on Cs1, small charge on the floating plates
Xdacnp botn selnb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ mirror of Xdacpp
Xdacnn botn selp  vrefn vss sg13_lv_nmos w=1.5u l=0.13u $ mirror of Xdacpn

* ============================================================================
* Differential reset
* ============================================================================

Xrstsp sump rst vcmi vss sg13_lv_nmos w=8u l=0.5u ng=4     $ 3.8 ns on Cs1 plus Ci1 at ss, 85 C
Xrstsn sumn rst vcmi vss sg13_lv_nmos w=8u l=0.5u ng=4     $ 3.8 ns on Cs1 plus Ci1 at ss, 85 C

* The output CM is held at vocm, so the lower terminal of the short never
* rises above vocm and the NMOS carries the settling. L of 4 um keeps 0.15 V
* of overdrive at vocm + 50 mV at ss, 1.08 V and -40 C. The PMOS only
* speeds up the large-signal start of reset.
Xrstop outp rst  outn vss sg13_lv_nmos w=40u l=4u ng=8     $ 2.4 ns on Ci1 / 2 at ss
Xrstpp outp rstb outn vdd sg13_lv_pmos w=20u l=0.13u ng=4  $ high half, large signal

.ends int1_network
