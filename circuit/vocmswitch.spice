* ----------------------------------------------------------------------------
* vocmswitch.spice    bootstrapped switch pair to a fixed level
* ----------------------------------------------------------------------------

.subckt vocmswitch vdd vss level outp outn phi phib pd

* ============================================================================
* Switch pair
* ============================================================================

* Both switches pass the same fixed level, so one boosted gate serves the
* pair. Minimum length and a narrow channel keep the channel charge near
* 0.5 fC, because it lands on a group of plates that floats on about 25 fF
* between phi2 and phi1.
Xswp level gate outp vss sg13_lv_nmos w=0.5u l=0.13u  $ 2.2 kohm at ss, 1.1 ns on Cs2
Xswn level gate outn vss sg13_lv_nmos w=0.5u l=0.13u  $ matched to Xswp

* ============================================================================
* Boost capacitor and its charging path
* ============================================================================

* Two stacked headers, so that power-down has two off devices in every path
Xhead1 vdd  pd head   vdd sg13_lv_pmos w=1u l=0.13u    $ recharges Cboost well inside phase 1
Xhead2 head pd supply vdd sg13_lv_pmos w=1u l=0.13u    $ second blocker in power-down
Xsupplycap vss supply vss vss sg13_lv_nmos w=8u l=2u ng=4  $ about 0.2 pF, damps the phi edge on supply

* 100 fF against about 6 fF on the gate node, so the gate rises by 0.94 vdd
Xboost boosttop boostbot cap_cmim w=8.2u l=8.2u

* The charging PMOS has its well on the boosted plate, which is the highest node
Xcharge supply gate boosttop boosttop sg13_lv_pmos w=0.5u l=0.13u
Xbotoff boostbot phib vss vss sg13_lv_nmos w=1u l=0.13u  $ pulls the plate down ahead of gatelow at turn-off

* As in the bootswitch, Xbothold keeps the bottom plate at vss until pgate
* has fallen and the gate has taken its charge. Released with phib, the
* plate was kicked and up to 0.31 V above vdd reached Xpgon1 and Xtogate.
Xbothold boostbot hold vss vss sg13_lv_nmos w=6u l=0.13u ng=3  $ gate charging current within a few mV
Xdelay   phib     hold vss     rhigh w=0.5u l=14u                $ 38 kohm, hold falls 0.3 to 0.7 ns after phib

* ============================================================================
* Gate connection, on phase
* ============================================================================

Xtogate boosttop pgate gate boosttop sg13_lv_pmos w=1u l=0.13u
Xtoin   boostbot gate  level vss     sg13_lv_nmos w=0.5u l=0.13u  $ lifts the bottom plate to the level

* pgate follows phi at once, so Xtogate is off before the gate falls
Xpgoff pgate phi  supply   vdd sg13_lv_pmos w=0.5u l=0.13u
Xpgon1 pgate phi  boostbot vss sg13_lv_nmos w=0.5u l=0.13u
Xpgon2 pgate gate boostbot vss sg13_lv_nmos w=0.5u l=0.13u

* pgate carries only a few femtofarads, so the rising phi lifted it 45 mV
* above the supply. The capacitor to the bottom plate holds it, and it is
* shorted by Xpgon1 and Xpgon2 through the on phase.
Xpgcap boostbot pgate boostbot vss sg13_lv_nmos w=1u l=1u  $ about 10 fF while pgate is high

* ============================================================================
* Gate discharge, off phase and power-down
* ============================================================================

* The cascode holds the drain of the discharge devices below vdd while the
* gate sits at the level plus vdd. Xgoff discharges into the bottom plate
* and Xghold holds the gate at vss until Xtogate turns on, as in the
* bootswitch. A narrow Xgoff brings little of the phib edge onto gatelow.
Xcasc  gate    vdd   gatelow  vss sg13_lv_nmos w=1u   l=0.13u
Xgoff  gatelow phib  boostbot vss sg13_lv_nmos w=0.3u l=0.13u  $ switch off in 0.4 ns at ss
Xghold gatelow pgate boostbot vss sg13_lv_nmos w=2u   l=0.13u  $ holds gatelow against the phib edge
Xgpd   gatelow pd    vss      vss sg13_lv_nmos w=0.5u l=0.13u

* ============================================================================
* Power-down discharge of the boost capacitor
* ============================================================================

Xtopcasc boosttop vdd supply vss sg13_lv_nmos w=0.5u l=0.13u
Xtoppd   supply   pd  vss    vss sg13_lv_nmos w=2u   l=0.13u  $ also discharges supply
Xbotpd   boostbot pd  vss      vss sg13_lv_nmos w=0.5u l=0.13u

* ============================================================================
* Estimated wire loads
* ============================================================================

Cwire_gate     gate     vss 2f  $ boosted gate route to both switches
Cwire_boosttop boosttop vss 1f
Cwire_outp     outp     vss 1f
Cwire_outn     outn     vss 1f

.ends vocmswitch
