* ----------------------------------------------------------------------------
* quantizer.spice    StrongARM comparator, gated sets, NAND latch
* ----------------------------------------------------------------------------

.subckt quantizer vdd vss inp inn strobe rst pd dout doutb

* ============================================================================
* Power-down header and supply decoupling
* ============================================================================

Xhead1   vdd  pd qmid vdd sg13_lv_pmos w=20u  l=0.3u  ng=2  $ 500 ohm pair at ss, 4 nA off at ff 85 C
Xhead2   qmid pd vddq vdd sg13_lv_pmos w=20u  l=0.3u  ng=2  $ second blocker in power-down
Xrail_pd vddq pd vss  vss sg13_lv_nmos w=0.5u l=0.13u       $ gated rail to vss in power-down

* covers the reset charge of the latch nodes, about 0.1 pC
Xdecap1 vss vddq vss vss sg13_lv_nmos w=10u l=4u ng=2  $ 0.5 pF
Xdecap2 vss vddq vss vss sg13_lv_nmos w=10u l=4u ng=2  $ 0.5 pF

* ============================================================================
* StrongARM latch
* ============================================================================

* No decision while rst is high. Reset shorts the outputs of integrator 2,
* so the comparator would otherwise regenerate from an exactly balanced
* input every cycle.
Xrstn_p rstn  rst vddq vdd sg13_lv_pmos w=1u   l=0.13u   $ rst inverted on the gated rail
Xrstn_n rstn  rst vss  vss sg13_lv_nmos w=0.5u l=0.13u
Xtail   tail  strobe tailen vss sg13_lv_nmos w=4u l=0.13u ng=2  $ small drop under both branches
Xtailen tailen rstn  vss    vss sg13_lv_nmos w=8u l=0.13u ng=4  $ twice the tail, so the drop stays small

* The inputs sit at vocm (0.54 V at 1.08 V). A long channel lowers the
* threshold of this kit's NMOS, which keeps the pair well on at ss and
* -40 C. A minimum-length pair took 3.0 ns there, against 1.5 ns.
Xinp din_n inp tail vss sg13_lv_nmos w=4u l=1u ng=2  $ 4 um2 of gate against offset
Xinn din_p inn tail vss sg13_lv_nmos w=4u l=1u ng=2  $ 50 fF on each output of integrator 2

* cross-coupled pair, latn falls when inp is above inn
Xlatn_n latn latp din_n vss sg13_lv_nmos w=2u l=0.13u  $ minimum length for fast regeneration
Xlatp_n latp latn din_p vss sg13_lv_nmos w=2u l=0.13u
Xlatn_p latn latp vddq  vdd sg13_lv_pmos w=2u l=0.13u
Xlatp_p latp latn vddq  vdd sg13_lv_pmos w=2u l=0.13u

* reset to the rail while strobe is low, inner nodes too so that no charge
* from the last decision is left on them
Xrst_latn latn  strobe vddq vdd sg13_lv_pmos w=1u l=0.13u  $ resets in well under the 41 ns of phase 2
Xrst_latp latp  strobe vddq vdd sg13_lv_pmos w=1u l=0.13u
Xrst_din  din_n strobe vddq vdd sg13_lv_pmos w=1u l=0.13u
Xrst_dip  din_p strobe vddq vdd sg13_lv_pmos w=1u l=0.13u

* ============================================================================
* Decision gate
* ============================================================================

* A set is asserted only while its own node is low and the other node is
* high. On a slow decision both nodes first fall together and assert
* neither set. A comparator that stays balanced through phi1 (metastable
* near 0.6 V) asserts none either, and dout keeps the last decision, which
* is the tie-break at an exactly zero input.

* A weak pull-up and a longer NMOS, whose threshold is lower, put the
* inverter threshold near 0.44 V at ss, below the 0.53 V metastable level.
Xlown_p lown latn vddq vdd sg13_lv_pmos w=0.3u l=0.13u
Xlown_n lown latn vss  vss sg13_lv_nmos w=1u   l=0.3u
Xlowp_p lowp latp vddq vdd sg13_lv_pmos w=0.3u l=0.13u
Xlowp_n lowp latp vss  vss sg13_lv_nmos w=1u   l=0.3u

* The other node drives a strong PMOS and a weak NMOS, so its threshold
* sits above that of the inverters (0.57 V against 0.44 V at ss). That
* NMOS is placed at the bottom of the stack, so it empties the inner node
* in every reset. On top it left the node holding the last decision, a
* hysteresis of 10 uV to 15 uV.
Xsetn_p1 setn   lown vddq   vdd sg13_lv_pmos w=2u   l=0.13u
Xsetn_p2 setn   latp vddq   vdd sg13_lv_pmos w=2u   l=0.13u
Xsetn_n1 setn   lown setn_m vss sg13_lv_nmos w=0.5u l=0.13u
Xsetn_n2 setn_m latp vss    vss sg13_lv_nmos w=0.5u l=0.13u

Xsetp_p1 setp   lowp vddq   vdd sg13_lv_pmos w=2u   l=0.13u
Xsetp_p2 setp   latn vddq   vdd sg13_lv_pmos w=2u   l=0.13u
Xsetp_n1 setp   lowp setp_m vss sg13_lv_nmos w=0.5u l=0.13u
Xsetp_n2 setp_m latn vss    vss sg13_lv_nmos w=0.5u l=0.13u

* ============================================================================
* NAND latch, holds the decision while the comparator resets
* ============================================================================

* Cleared to dout low while rst is high, so it never starts balanced after
* power-down. The q side carries dummies of the clear devices so both sides
* load the sets alike.
Xq_p1 q    setn vddq vdd sg13_lv_pmos w=1u l=0.13u
Xq_p2 q    qb   vddq vdd sg13_lv_pmos w=1u l=0.13u
Xq_n1 q    setn q_m1 vss sg13_lv_nmos w=1u l=0.13u
Xq_n2 q_m1 qb   q_m2 vss sg13_lv_nmos w=1u l=0.13u
Xq_n3 q_m2 vddq vss  vss sg13_lv_nmos w=1u l=0.13u  $ dummy, always on
Xq_p3 q    vddq vddq vdd sg13_lv_pmos w=1u l=0.13u  $ dummy, always off

Xqb_p1 qb    setp vddq vdd sg13_lv_pmos w=1u l=0.13u
Xqb_p2 qb    q    vddq vdd sg13_lv_pmos w=1u l=0.13u
Xqb_n1 qb    setp qb_m1 vss sg13_lv_nmos w=1u l=0.13u
Xqb_n2 qb_m1 q    qb_m2 vss sg13_lv_nmos w=1u l=0.13u
Xqb_n3 qb_m2 rstn vss   vss sg13_lv_nmos w=1u l=0.13u
Xqb_p3 qb    rstn vddq  vdd sg13_lv_pmos w=1u l=0.13u

* ============================================================================
* Output buffers
* ============================================================================

Xdout_p  dout  qb vddq vdd sg13_lv_pmos w=2u l=0.13u  $ drives the clock generator and a filter input
Xdout_n  dout  qb vss  vss sg13_lv_nmos w=1u l=0.13u
Xdoutb_p doutb q  vddq vdd sg13_lv_pmos w=2u l=0.13u  $ matches dout, so the latch stays balanced
Xdoutb_n doutb q  vss  vss sg13_lv_nmos w=1u l=0.13u

* hold the outputs low once the gated rail has decayed in power-down
Xpd_dout  dout  pd vss vss sg13_lv_nmos w=0.5u l=0.13u  $ holds a line, no speed needed
Xpd_doutb doutb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* ============================================================================
* Estimated wire loads
* ============================================================================

Cwire_inp   inp   vss 2f  $ input route from integrator 2
Cwire_inn   inn   vss 2f  $ input route from integrator 2
Cwire_latn  latn  vss 1f
Cwire_latp  latp  vss 1f
Cwire_tail  tail  vss 1f
Cwire_rstn  rstn  vss 1f
Cwire_dout  dout  vss 3f  $ output route to the block edge
Cwire_doutb doutb vss 3f

.ends quantizer
