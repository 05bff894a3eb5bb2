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

* One 250 fF unit, about eight times the gate node, so the gate rises by 0.88 vdd
Xboost boosttop boostbot cap_cmim w=12.9u l=12.9u

* The charging PMOS has its well on the boosted plate, which is the highest node
Xcharge supply gate  boosttop boosttop sg13_lv_pmos w=2u l=0.13u    $ charges Cboost off-phase
Xbotoff boostbot phib vss vss sg13_lv_nmos w=2u l=0.13u             $ bottom plate to vss off-phase

* ============================================================================
* Gate connection, on phase
* ============================================================================

Xtogate boosttop pgate gate boosttop sg13_lv_pmos w=4u l=0.13u ng=2  $ charges the gate node in 0.2 ns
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
* gate sits at the input plus vdd.
Xcasc  gate   vdd  gatelow vss sg13_lv_nmos w=2u l=0.13u    $ cascode, gate-drain below vdd
Xgoff  gatelow phib vss    vss sg13_lv_nmos w=2u l=0.13u    $ turns the switch off in 0.3 ns
Xgpd   gatelow pd   vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ power-down, speed irrelevant

* ============================================================================
* Power-down discharge of the boost capacitor
* ============================================================================

Xtopcasc boosttop vdd topdrain vss sg13_lv_nmos w=0.5u l=0.13u  $ cascode, gate-drain below vdd
Xtoppd   topdrain pd  vss      vss sg13_lv_nmos w=0.5u l=0.13u  $ power-down, speed irrelevant
Xbotpd   boostbot pd  vss      vss sg13_lv_nmos w=0.5u l=0.13u  $ power-down, speed irrelevant

.ends bootswitch
