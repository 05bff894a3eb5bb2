* ----------------------------------------------------------------------------
* clockgen.spice    divider, mode mux and non-overlapping phases
* ----------------------------------------------------------------------------

.subckt clockgen vdd vss clk mode pd rst dout phi1 phi1b phi1e phi2 phi2b phi2e
+ selp selpb seln selnb dclk rstb

* ============================================================================
* Power-down header and supply decoupling
* ============================================================================

* Two stacked headers, so that power-down leaves two off devices in every
* path. L = 0.3 um gives the lowest leakage for a given on-resistance. The
* PMOS wells of the logic sit on the gated rail, so clk couples nothing
* into vdd while the block is powered down.
Xhead1 vdd  pd hmid vdd sg13_lv_pmos w=100u l=0.3u ng=10  $ 100 ohm pair at ss, 20 nA off at ff 85 C
Xhead2 hmid pd vddg vdd sg13_lv_pmos w=100u l=0.3u ng=10  $ second blocker in power-down

* Discharging the gated rail in power-down puts every node of the block at
* vss. Left to leakage, the rail would float for milliseconds.
Xrail_pd vddg pd vss vss sg13_lv_nmos w=1u l=0.13u  $ small, only has to reach vss once

* The line drivers take their edge current from 10 pF of gate capacitance on
* the gated rail, which droops by 50 mV at a phase edge at typical.
Xdecap1 vss vddg vss vss sg13_lv_nmos w=50u l=4u ng=10  $ 2.5 pF
Xdecap2 vss vddg vss vss sg13_lv_nmos w=50u l=4u ng=10  $ 2.5 pF
Xdecap3 vss vddg vss vss sg13_lv_nmos w=50u l=4u ng=10  $ 2.5 pF
Xdecap4 vss vddg vss vss sg13_lv_nmos w=50u l=4u ng=10  $ 2.5 pF

* ============================================================================
* Clock gate on the clk pin
* ============================================================================

* ckn = nor(clk, pd), the first gate that clk sees
Xgate_p1 gate_mid pd  vddg     vddg sg13_lv_pmos w=2u   l=0.13u  $ series pair, as strong as the 0.5 um NMOS
Xgate_p2 ckn      clk gate_mid vddg sg13_lv_pmos w=2u   l=0.13u
Xgate_n1 ckn      clk vss      vss  sg13_lv_nmos w=0.5u l=0.13u
Xgate_n2 ckn      pd  vss      vss  sg13_lv_nmos w=0.5u l=0.13u

* c1 drives the divider transmission gates and the mux
Xc1_p c1 ckn vddg vddg sg13_lv_pmos w=2u l=0.13u  $ fan-out of six gates
Xc1_n c1 ckn vss  vss  sg13_lv_nmos w=1u l=0.13u

* ============================================================================
* Divide by two, toggling at the rise of c1
* ============================================================================

* master, transparent while c1 is low
Xtgm_n c2b ckn m vss  sg13_lv_nmos w=0.5u l=0.13u  $ minimum gates, 12.8 MHz leaves ample time
Xtgm_p c2b c1  m vddg sg13_lv_pmos w=1u   l=0.13u

* mb = nor(m, pd) forces the divider state in power-down instead of
* fighting a latch node with a reset device
Xmb_p1 mb_mid pd vddg   vddg sg13_lv_pmos w=2u   l=0.13u
Xmb_p2 mb     m  mb_mid vddg sg13_lv_pmos w=2u   l=0.13u
Xmb_n1 mb     m  vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xmb_n2 mb     pd vss    vss  sg13_lv_nmos w=0.5u l=0.13u

* master keeper, closed while c1 is high
Xmk_p   mfb mb  vddg vddg sg13_lv_pmos w=0.5u l=0.13u  $ weak keeper
Xmk_n   mfb mb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
Xtgmk_n mfb c1  m    vss  sg13_lv_nmos w=0.3u l=0.13u
Xtgmk_p mfb ckn m    vddg sg13_lv_pmos w=0.5u l=0.13u

* slave, transparent while c1 is high
Xtgs_n mb c1  s vss  sg13_lv_nmos w=0.5u l=0.13u
Xtgs_p mb ckn s vddg sg13_lv_pmos w=1u   l=0.13u

Xq_p q s vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xq_n q s vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* slave keeper, closed while c1 is low
Xsk_p   sfb q   vddg vddg sg13_lv_pmos w=0.5u l=0.13u
Xsk_n   sfb q   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
Xtgsk_n sfb ckn s    vss  sg13_lv_nmos w=0.3u l=0.13u
Xtgsk_p sfb c1  s    vddg sg13_lv_pmos w=0.5u l=0.13u

* c2b feeds the master back, c2 is the divided clock
Xc2b_p c2b q   vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xc2b_n c2b q   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xc2_p  c2  c2b vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xc2_n  c2  c2b vss  vss  sg13_lv_nmos w=1u   l=0.13u

* ============================================================================
* Mode latch, open only in reset while both clocks are low
* ============================================================================

Xmodeb_p modeb mode  vddg vddg sg13_lv_pmos w=1u   l=0.13u  $ minimum, mode is static
Xmodeb_n modeb mode  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xmodei_p modei modeb vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xmodei_n modei modeb vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* rstn also feeds the rstb driver
Xrstn_p rstn rst vddg vddg sg13_lv_pmos w=2u l=0.13u  $ drives the rstb driver and the window gate
Xrstn_n rstn rst vss  vss  sg13_lv_nmos w=1u l=0.13u

* en = nor(rstn, c1, c2). While it is high both mux inputs are low, so the
* mux output stays low whatever the latch does.
Xen_p1 en_m1 rstn vddg  vddg sg13_lv_pmos w=3u   l=0.13u  $ three in series
Xen_p2 en_m2 c2   en_m1 vddg sg13_lv_pmos w=3u   l=0.13u
Xen_p3 en    c1   en_m2 vddg sg13_lv_pmos w=3u   l=0.13u
Xen_n1 en    rstn vss   vss  sg13_lv_nmos w=0.5u l=0.13u
Xen_n2 en    c2   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
Xen_n3 en    c1   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
Xenb_p enb   en   vddg  vddg sg13_lv_pmos w=1u   l=0.13u
Xenb_n enb   en   vss   vss  sg13_lv_nmos w=0.5u l=0.13u

Xtgl_n modei en  latch vss  sg13_lv_nmos w=0.5u l=0.13u
Xtgl_p modei enb latch vddg sg13_lv_pmos w=1u   l=0.13u

Xselb_p selb latch vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xselb_n selb latch vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xsel_p  sel  selb  vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xsel_n  sel  selb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* latch keeper, closed outside the window
Xtglk_n sel enb latch vss  sg13_lv_nmos w=0.3u l=0.13u
Xtglk_p sel en  latch vddg sg13_lv_pmos w=0.5u l=0.13u

* ============================================================================
* Mode multiplexer, mode 1 takes c1
* ============================================================================

Xua_p1 ua   sel vddg vddg sg13_lv_pmos w=1u l=0.13u  $ nand, 1 um stack for equal edges
Xua_p2 ua   c1  vddg vddg sg13_lv_pmos w=1u l=0.13u
Xua_n1 ua   sel ua_m vss  sg13_lv_nmos w=1u l=0.13u
Xua_n2 ua_m c1  vss  vss  sg13_lv_nmos w=1u l=0.13u

Xub_p1 ub   selb vddg vddg sg13_lv_pmos w=1u l=0.13u
Xub_p2 ub   c2   vddg vddg sg13_lv_pmos w=1u l=0.13u
Xub_n1 ub   selb ub_m vss  sg13_lv_nmos w=1u l=0.13u
Xub_n2 ub_m c2   vss  vss  sg13_lv_nmos w=1u l=0.13u

Xckm_p1 ckm   ua vddg  vddg sg13_lv_pmos w=2u l=0.13u  $ drives both non-overlap nor gates
Xckm_p2 ckm   ub vddg  vddg sg13_lv_pmos w=2u l=0.13u
Xckm_n1 ckm   ua ckm_m vss  sg13_lv_nmos w=2u l=0.13u
Xckm_n2 ckm_m ub vss   vss  sg13_lv_nmos w=2u l=0.13u

Xckmb_p ckmb ckm vddg vddg sg13_lv_pmos w=2u l=0.13u
Xckmb_n ckmb ckm vss  vss  sg13_lv_nmos w=1u l=0.13u

* ============================================================================
* Non-overlap, cross-coupled through RC delays
* ============================================================================

* pdd is pd with its fall delayed by about 2 ns. It holds both phases low
* while the gated rail and the mux settle after power-down, which otherwise
* gave a 0.3 ns runt on phi1 and an overlap of the early phases.
Xpdr pd  pdr vss      rppd    w=0.5u  l=13.2u  $ 7 kohm
Xpdc pdr vss cap_cmim w=16.3u l=16.3u          $ 0.4 pF, 2 ns hold

Xpdb_p pdb pdr vddg vddg sg13_lv_pmos w=1u   l=0.13u  $ light receiver
Xpdb_n pdb pdr vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xpdd_p pdd pdb vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xpdd_n pdd pdb vss  vss  sg13_lv_nmos w=1u   l=0.13u

* n1 = nor(ckmb, f2, pdd), n2 = nor(ckm, f1, pdd)
Xn1_p1 n1_m1 pdd  vddg  vddg sg13_lv_pmos w=4u l=0.13u  $ three in series, 0.2 ns into the pre-drivers
Xn1_p2 n1_m2 f2   n1_m1 vddg sg13_lv_pmos w=4u l=0.13u
Xn1_p3 n1    ckmb n1_m2 vddg sg13_lv_pmos w=4u l=0.13u
Xn1_n1 n1    ckmb vss   vss  sg13_lv_nmos w=1u l=0.13u
Xn1_n2 n1    f2   vss   vss  sg13_lv_nmos w=1u l=0.13u
Xn1_n3 n1    pdd  vss   vss  sg13_lv_nmos w=1u l=0.13u

Xn2_p1 n2_m1 pdd vddg  vddg sg13_lv_pmos w=4u l=0.13u
Xn2_p2 n2_m2 f1  n2_m1 vddg sg13_lv_pmos w=4u l=0.13u
Xn2_p3 n2    ckm n2_m2 vddg sg13_lv_pmos w=4u l=0.13u
Xn2_n1 n2    ckm vss   vss  sg13_lv_nmos w=1u l=0.13u
Xn2_n2 n2    f1  vss   vss  sg13_lv_nmos w=1u l=0.13u
Xn2_n3 n2    pdd vss   vss  sg13_lv_nmos w=1u l=0.13u

* Each phase is read back from its own loaded output, so the gap holds at
* the switches whatever the line loads are. The gap is mostly an RC delay
* (rppd and cap_cmim), which moves far less over the corners than gates do.
* The RC node must drive a lightly loaded inverter. A receiver that drives a
* gate directly crawls through its threshold at ss and 1.08 V, which made
* the gap nearly twice as long there as at ff.
Xf1r phi1 f1r vss      rppd    w=0.5u  l=13.2u  $ 7 kohm
Xf1c f1r  vss cap_cmim w=11.5u l=11.5u          $ 0.2 pF, 1 ns of the 1.8 ns gap at typical

Xf1s_p f1s f1r vddg vddg sg13_lv_pmos w=1u   l=0.13u  $ light receiver, threshold at 0.51 vdd
Xf1s_n f1s f1r vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xf1_p  f1  f1s vddg vddg sg13_lv_pmos w=2u   l=0.13u  $ drives the nor input
Xf1_n  f1  f1s vss  vss  sg13_lv_nmos w=1u   l=0.13u

Xf2r phi2 f2r vss      rppd    w=0.5u  l=13.2u  $ 7 kohm
Xf2c f2r  vss cap_cmim w=11.5u l=11.5u          $ 0.2 pF

Xf2s_p f2s f2r vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xf2s_n f2s f2r vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xf2_p  f2  f2s vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xf2_n  f2  f2s vss  vss  sg13_lv_nmos w=1u   l=0.13u

* ============================================================================
* Early-phase lead
* ============================================================================

* Both phases are or(n, n delayed) and rise together with n. The early
* phase takes a four-inverter delay and the main phase an RC delay through
* the same kind of gates, so the lead is the RC delay and its receiver
* alone. The RC taps e1b, which is n buffered.
Xl1r e1b l1r vss      rppd    w=0.5u  l=7.4u  $ 4 kohm, 0.9 ns of lead at typical
Xl1c l1r vss cap_cmim w=11.5u l=11.5u         $ 0.2 pF

Xl1s_p l1s l1r vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xl1s_n l1s l1r vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xl1_p  l1  l1s vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xl1_n  l1  l1s vss  vss  sg13_lv_nmos w=1u   l=0.13u

Xl2r e2b l2r vss      rppd    w=0.5u  l=4.9u   $ 2.7 kohm, phi2 falls slower under its 1.7 pF
Xl2c l2r vss cap_cmim w=11.5u l=11.5u          $ 0.2 pF

Xl2s_p l2s l2r vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xl2s_n l2s l2r vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xl2_p  l2  l2s vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xl2_n  l2  l2s vss  vss  sg13_lv_nmos w=1u   l=0.13u

* x1 = nor(n1, l1) and x2 = nor(n2, l2) are the inverted main phases
Xx1_p1 x1_m n1 vddg vddg sg13_lv_pmos w=4u l=0.13u  $ series pair, as strong as one 1 um NMOS
Xx1_p2 x1   l1 x1_m vddg sg13_lv_pmos w=4u l=0.13u
Xx1_n1 x1   n1 vss  vss  sg13_lv_nmos w=1u l=0.13u
Xx1_n2 x1   l1 vss  vss  sg13_lv_nmos w=1u l=0.13u

Xx2_p1 x2_m n2 vddg vddg sg13_lv_pmos w=4u l=0.13u
Xx2_p2 x2   l2 x2_m vddg sg13_lv_pmos w=4u l=0.13u
Xx2_n1 x2   n2 vss  vss  sg13_lv_nmos w=1u l=0.13u
Xx2_n2 x2   l2 vss  vss  sg13_lv_nmos w=1u l=0.13u

* ============================================================================
* Pre-drivers
* ============================================================================

* early phases, n through four inverters, then the same nor and inverter
* as the main phases
Xe1a_p e1a n1  vddg vddg sg13_lv_pmos w=2u   l=0.13u  $ 2:1 for equal edges
Xe1a_n e1a n1  vss  vss  sg13_lv_nmos w=1u   l=0.13u
Xe1b_p e1b e1a vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xe1b_n e1b e1a vss  vss  sg13_lv_nmos w=1u   l=0.13u
Xe1c_p e1c e1b vddg vddg sg13_lv_pmos w=1u   l=0.13u  $ matches the RC receiver
Xe1c_n e1c e1b vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xe1d_p e1d e1c vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xe1d_n e1d e1c vss  vss  sg13_lv_nmos w=1u   l=0.13u

Xex1_p1 ex1_m n1  vddg  vddg sg13_lv_pmos w=4u l=0.13u
Xex1_p2 ex1   e1d ex1_m vddg sg13_lv_pmos w=4u l=0.13u
Xex1_n1 ex1   n1  vss   vss  sg13_lv_nmos w=1u l=0.13u
Xex1_n2 ex1   e1d vss   vss  sg13_lv_nmos w=1u l=0.13u
Xpe1a_p pe1a  ex1 vddg  vddg sg13_lv_pmos w=2u l=0.13u
Xpe1a_n pe1a  ex1 vss   vss  sg13_lv_nmos w=1u l=0.13u

Xe2a_p e2a n2  vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xe2a_n e2a n2  vss  vss  sg13_lv_nmos w=1u   l=0.13u
Xe2b_p e2b e2a vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xe2b_n e2b e2a vss  vss  sg13_lv_nmos w=1u   l=0.13u
Xe2c_p e2c e2b vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xe2c_n e2c e2b vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xe2d_p e2d e2c vddg vddg sg13_lv_pmos w=2u   l=0.13u
Xe2d_n e2d e2c vss  vss  sg13_lv_nmos w=1u   l=0.13u

Xex2_p1 ex2_m n2  vddg  vddg sg13_lv_pmos w=4u l=0.13u
Xex2_p2 ex2   e2d ex2_m vddg sg13_lv_pmos w=4u l=0.13u
Xex2_n1 ex2   n2  vss   vss  sg13_lv_nmos w=1u l=0.13u
Xex2_n2 ex2   e2d vss   vss  sg13_lv_nmos w=1u l=0.13u
Xpe2a_p pe2a  ex2 vddg  vddg sg13_lv_pmos w=2u l=0.13u
Xpe2a_n pe2a  ex2 vss   vss  sg13_lv_nmos w=1u l=0.13u

* main phases
Xp1a_p p1a x1 vddg vddg sg13_lv_pmos w=2u l=0.13u
Xp1a_n p1a x1 vss  vss  sg13_lv_nmos w=1u l=0.13u
Xp2a_p p2a x2 vddg vddg sg13_lv_pmos w=2u l=0.13u
Xp2a_n p2a x2 vss  vss  sg13_lv_nmos w=1u l=0.13u

* The complements pass a transmission gate that is always on, so that they
* take about one inverter delay like their main phase.
Xp1t_n x1 vddg p1t vss  sg13_lv_nmos w=1u l=0.13u  $ same drive as the 1/2 um inverter
Xp1t_p x1 vss  p1t vddg sg13_lv_pmos w=2u l=0.13u
Xp2t_n x2 vddg p2t vss  sg13_lv_nmos w=1u l=0.13u
Xp2t_p x2 vss  p2t vddg sg13_lv_pmos w=2u l=0.13u

* ============================================================================
* DAC select
* ============================================================================

Xdb_p doutn dout  vddg vddg sg13_lv_pmos w=1u   l=0.13u  $ light load on the quantizer output
Xdb_n doutn dout  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xdi_p douti doutn vddg vddg sg13_lv_pmos w=1u   l=0.13u
Xdi_n douti doutn vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* sp = nor(x2, doutn) is phi2 and dout, sn = nor(x2, douti) is phi2 and not dout
Xsp_p1 sp_m x2    vddg vddg sg13_lv_pmos w=4u l=0.13u  $ as fast as the phi2 pre-driver
Xsp_p2 sp   doutn sp_m vddg sg13_lv_pmos w=4u l=0.13u
Xsp_n1 sp   x2    vss  vss  sg13_lv_nmos w=1u l=0.13u
Xsp_n2 sp   doutn vss  vss  sg13_lv_nmos w=1u l=0.13u

Xsn_p1 sn_m x2    vddg vddg sg13_lv_pmos w=4u l=0.13u
Xsn_p2 sn   douti sn_m vddg sg13_lv_pmos w=4u l=0.13u
Xsn_n1 sn   x2    vss  vss  sg13_lv_nmos w=1u l=0.13u
Xsn_n2 sn   douti vss  vss  sg13_lv_nmos w=1u l=0.13u

Xspt_n sp  vddg spt  vss  sg13_lv_nmos w=1u l=0.13u
Xspt_p sp  vss  spt  vddg sg13_lv_pmos w=2u l=0.13u
Xspi_p spi sp   vddg vddg sg13_lv_pmos w=2u l=0.13u
Xspi_n spi sp   vss  vss  sg13_lv_nmos w=1u l=0.13u

Xsnt_n sn  vddg snt  vss  sg13_lv_nmos w=1u l=0.13u
Xsnt_p sn  vss  snt  vddg sg13_lv_pmos w=2u l=0.13u
Xsni_p sni sn   vddg vddg sg13_lv_pmos w=2u l=0.13u
Xsni_n sni sn   vss  vss  sg13_lv_nmos w=1u l=0.13u

* ============================================================================
* Line drivers, 1/2 um then 4/8 um
* ============================================================================

Xphi1e_1p phi1e_d pe1a    vddg vddg sg13_lv_pmos w=2u l=0.13u       $ standard clock driver
Xphi1e_1n phi1e_d pe1a    vss  vss  sg13_lv_nmos w=1u l=0.13u
Xphi1e_2p phi1e   phi1e_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xphi1e_2n phi1e   phi1e_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xphi1_1p phi1_d p1a    vddg vddg sg13_lv_pmos w=2u l=0.13u
Xphi1_1n phi1_d p1a    vss  vss  sg13_lv_nmos w=1u l=0.13u
Xphi1_2p phi1   phi1_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xphi1_2n phi1   phi1_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xphi1b_1p phi1b_d p1t     vddg vddg sg13_lv_pmos w=2u l=0.13u
Xphi1b_1n phi1b_d p1t     vss  vss  sg13_lv_nmos w=1u l=0.13u
Xphi1b_2p phi1b   phi1b_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xphi1b_2n phi1b   phi1b_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xphi2e_1p phi2e_d pe2a    vddg vddg sg13_lv_pmos w=2u l=0.13u
Xphi2e_1n phi2e_d pe2a    vss  vss  sg13_lv_nmos w=1u l=0.13u
Xphi2e_2p phi2e   phi2e_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xphi2e_2n phi2e   phi2e_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xphi2_1p phi2_d p2a    vddg vddg sg13_lv_pmos w=2u l=0.13u
Xphi2_1n phi2_d p2a    vss  vss  sg13_lv_nmos w=1u l=0.13u
Xphi2_2p phi2   phi2_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xphi2_2n phi2   phi2_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xphi2b_1p phi2b_d p2t     vddg vddg sg13_lv_pmos w=2u l=0.13u
Xphi2b_1n phi2b_d p2t     vss  vss  sg13_lv_nmos w=1u l=0.13u
Xphi2b_2p phi2b   phi2b_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xphi2b_2n phi2b   phi2b_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xselp_1p selp_d spt    vddg vddg sg13_lv_pmos w=2u l=0.13u
Xselp_1n selp_d spt    vss  vss  sg13_lv_nmos w=1u l=0.13u
Xselp_2p selp   selp_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xselp_2n selp   selp_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xselpb_1p selpb_d spi     vddg vddg sg13_lv_pmos w=2u l=0.13u
Xselpb_1n selpb_d spi     vss  vss  sg13_lv_nmos w=1u l=0.13u
Xselpb_2p selpb   selpb_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xselpb_2n selpb   selpb_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xseln_1p seln_d snt    vddg vddg sg13_lv_pmos w=2u l=0.13u
Xseln_1n seln_d snt    vss  vss  sg13_lv_nmos w=1u l=0.13u
Xseln_2p seln   seln_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xseln_2n seln   seln_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xselnb_1p selnb_d sni     vddg vddg sg13_lv_pmos w=2u l=0.13u
Xselnb_1n selnb_d sni     vss  vss  sg13_lv_nmos w=1u l=0.13u
Xselnb_2p selnb   selnb_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xselnb_2n selnb   selnb_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

* dclk is a buffered copy of the loaded phi2, so it never rises before phi2
Xdclk_1p dclk_d phi2   vddg vddg sg13_lv_pmos w=2u l=0.13u
Xdclk_1n dclk_d phi2   vss  vss  sg13_lv_nmos w=1u l=0.13u
Xdclk_2p dclk   dclk_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xdclk_2n dclk   dclk_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

Xrstb_1p rstb_d rstn   vddg vddg sg13_lv_pmos w=2u l=0.13u
Xrstb_1n rstb_d rstn   vss  vss  sg13_lv_nmos w=1u l=0.13u
Xrstb_2p rstb   rstb_d vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2
Xrstb_2n rstb   rstb_d vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2

* ============================================================================
* Output clamps in power-down
* ============================================================================

* Every line is held at vss once the rail is gone, complements included, so
* that no switch gate floats. A complement cannot be held high, because a
* pull-up would leave one off device between vdd and vss.
Xpd_phi1  phi1  pd vss vss sg13_lv_nmos w=0.5u l=0.13u  $ holds a line, no speed needed
Xpd_phi1b phi1b pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_phi1e phi1e pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_phi2  phi2  pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_phi2b phi2b pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_phi2e phi2e pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_selp  selp  pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_selpb selpb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_seln  seln  pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_selnb selnb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_dclk  dclk  pd vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpd_rstb  rstb  pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* ============================================================================
* Estimated wire loads
* ============================================================================

Cwire_vddg  vddg  vss 20f  $ gated rail across the block
Cwire_c1    c1    vss 3f
Cwire_c2    c2    vss 3f
Cwire_ckm   ckm   vss 3f
Cwire_n1    n1    vss 3f
Cwire_n2    n2    vss 3f
Cwire_x1    x1    vss 2f
Cwire_x2    x2    vss 3f
Cwire_f1r   f1r   vss 2f   $ feedback route from the phi1 driver
Cwire_f2r   f2r   vss 2f   $ feedback route from the phi2 driver
Cwire_phi1  phi1  vss 5f   $ driver output to the block edge
Cwire_phi1b phi1b vss 5f
Cwire_phi1e phi1e vss 5f
Cwire_phi2  phi2  vss 5f
Cwire_phi2b phi2b vss 5f
Cwire_phi2e phi2e vss 5f
Cwire_selp  selp  vss 5f
Cwire_selpb selpb vss 5f
Cwire_seln  seln  vss 5f
Cwire_selnb selnb vss 5f
Cwire_dclk  dclk  vss 5f
Cwire_rstb  rstb  vss 5f

.ends clockgen
