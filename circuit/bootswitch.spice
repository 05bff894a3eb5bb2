* ----------------------------------------------------------------------------
* bootswitch.spice    bootstrapped NMOS sampling switch, one side
* ----------------------------------------------------------------------------

.subckt bootswitch vdd vss in out phi phib pd

* ============================================================================
* Sampling switch
* ============================================================================

Xmain in gate out vss sg13_lv_nmos w=8u l=0.13u ng=4    $ 0.5 kohm at ss, 0.5 ns on Cs1

* ============================================================================
* Boost capacitor and its charging path
* ============================================================================

* Two stacked headers, so that power-down has two off devices in every path
Xhead1 vdd   pd head  vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ recharges Cboost in 1 ns
Xhead2 head  pd supply vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ second blocker in power-down
Xsupplycap vss supply vss vss sg13_lv_nmos w=8u l=2u ng=4  $ about 0.2 pF, damps the phi edge on supply

* One 250 fF unit, about eight times the gate node, so the gate rises by 0.88 vdd
Xboost boosttop boostbot cap_cmim w=12.9u l=12.9u

* The charging PMOS has its well on the boosted plate, which is the highest node
Xcharge supply gate  boosttop boosttop sg13_lv_pmos w=2u l=0.13u    $ charges Cboost off-phase
Xbotoff boostbot phib vss vss sg13_lv_nmos w=4u l=0.13u ng=2       $ pulls the plate down ahead of gatelow at turn-off

* Xbothold keeps the bottom plate at vss after phib falls, until pgate has
* fallen and the gate has taken its charge from Cboost. Released with phib,
* the plate floated, was lifted by pgate's charge and pulled below vss by the
* gate's, which put up to 0.16 V above vdd across Xtogate, Xcharge and Xpgon1.
* The delay is an RC, because a long-channel pass gate kicked hold above vdd
* through its own channel charge.
Xbothold boostbot hold vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ plate within 20 mV of vss while the gate charges
Xdelay   phib     hold vss     rhigh w=0.5u l=5u                  $ 14 kohm, hold falls 0.3 to 0.8 ns after phib

* ============================================================================
* Gate connection, on phase
* ============================================================================

Xtogate boosttop pgate gate boosttop sg13_lv_pmos w=2u l=0.13u    $ gate up within 0.9 ns of phib at ss, half the kick of 4 um
Xtoin   boostbot gate  in   vss      sg13_lv_nmos w=2u l=0.13u        $ lifts the bottom plate to the input

* Xpgoff lifts pgate to the supply as soon as phi falls. Gated by the boosted
* gate instead, it stayed off while Xtogate joined the plate to the falling
* gate, so Cboost drained into Xgoff for 20 ns after every phase at ss.
Xpgoff pgate    phi  supply   vdd      sg13_lv_pmos w=1u l=0.13u     $ turns Xtogate off in 0.3 ns
Xpgon1 pgate    phi  boostbot vss      sg13_lv_nmos w=1u l=0.13u     $ starts the on phase
Xpgon2 pgate    gate boostbot vss      sg13_lv_nmos w=1u l=0.13u     $ keeps pgate at the input level

* ============================================================================
* Gate discharge, off phase and power-down
* ============================================================================

* The cascode holds the drain of the discharge devices below vdd while the
* gate sits at the input plus vdd. Xgoff discharges gatelow into the bottom
* plate, so gatelow never falls faster than the gate, which follows the plate
* through Xtogate at turn-off. Discharged to vss, Xcasc saw up to 0.23 V above
* vdd from drain to source at ss. Xghold keeps gatelow at the plate until
* pgate has fallen, that is until Xtogate turns on. With phib alone, gatelow
* was let go early and the phib edge pulled the gate 0.1 V below vss. Xghold
* cannot replace Xgoff, because at a low input Xpgon2 then holds pgate down
* and the gate never discharges.
Xcasc  gate    vdd   gatelow  vss sg13_lv_nmos w=2u   l=0.13u  $ cascode, gate-drain below vdd
Xgoff  gatelow phib  boostbot vss sg13_lv_nmos w=0.5u l=0.13u  $ switch off within 0.6 ns at ss, little phib overlap
Xghold gatelow pgate boostbot vss sg13_lv_nmos w=2u   l=0.13u  $ holds the gate at vss until Xtogate turns on
Xgpd   gatelow pd    vss      vss sg13_lv_nmos w=0.5u l=0.13u  $ power-down, speed irrelevant

* ============================================================================
* Power-down discharge of the boost capacitor
* ============================================================================

* Xtoppd discharges supply, which also holds the cascode's source at vdd in
* operation. Through a node of its own, leakage of Xtopcasc lifted that node
* to 55 mV above vdd at ff.
Xtopcasc boosttop vdd supply   vss sg13_lv_nmos w=0.5u l=0.13u  $ cascode, gate-drain below vdd
Xtoppd   supply   pd  vss      vss sg13_lv_nmos w=2u   l=0.13u  $ power-down, speed irrelevant
Xbotpd   boostbot pd  vss      vss sg13_lv_nmos w=0.5u l=0.13u  $ power-down, speed irrelevant

.ends bootswitch
