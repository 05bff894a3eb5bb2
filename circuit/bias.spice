* ----------------------------------------------------------------------------
* bias.spice    constant-gm reference, OTA currents and common-mode levels
* ----------------------------------------------------------------------------

.subckt bias vdd vss pd ibias1 ibias2 vcmi vocm

* ============================================================================
* Power-down control
* ============================================================================

* stacked inverter, two off devices in either state
Xpdp1 pdmid pd vdd   vdd sg13_lv_pmos w=0.5u l=0.13u
Xpdp2 pdb   pd pdmid vdd sg13_lv_pmos w=0.5u l=0.13u
Xpdn1 pdb   pd pdlow vss sg13_lv_nmos w=0.5u l=0.13u
Xpdn2 pdlow pd vss   vss sg13_lv_nmos w=0.5u l=0.13u

Xoffn  nref pd  vss vss sg13_lv_nmos w=1u l=0.13u      $ reference node to its off state
Xoffp  pref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u      $ PMOS mirror gates to vdd

* ============================================================================
* Constant-gm core
* ============================================================================

* The PMOS enables sit in both branches, so the mirror stays matched.
Xen1  pen1 pd   vdd  vdd sg13_lv_pmos w=4u l=0.13u     $ 5 mV at 10 uA
Xen2  pen2 pd   vdd  vdd sg13_lv_pmos w=4u l=0.13u     $ matched to Xen1
Xmp1  nref pref pen1 vdd sg13_lv_pmos w=8u l=2u ng=2   $ 10 uA, long for output resistance
Xmp2  pref pref pen2 vdd sg13_lv_pmos w=8u l=2u ng=2   $ diode

Xmn1  nref nref vss  vss sg13_lv_nmos w=8u l=2u ng=2   $ diode, unit of the outputs
Xmn2  pref nref rs   vss sg13_lv_nmos w=32u l=2u ng=8  $ K = 4
Xrb   rs   rbot vss rppd w=1u l=33u                    $ sets gm of Xmn1 to about 1/R
Xren  rbot pdb  vss  vss sg13_lv_nmos w=20u l=0.13u ng=4 $ 60 ohm, counted in R

* ============================================================================
* Start-up
* ============================================================================

* While the core is off, sense leaves start high and the kick device pulls
* the PMOS gates down. Once nref rises, sense wins over the weak pull-up.
Xsup1  supm  pd   vdd  vdd sg13_lv_pmos w=0.5u l=8u     $ weak pull-up, about 0.3 uA
Xsup2  start pd   supm vdd sg13_lv_pmos w=0.5u l=8u     $ second device for power-down
Xsense start nref vss  vss sg13_lv_nmos w=2u l=0.5u     $ overpowers the pull-up
Xstoff start pd   vss  vss sg13_lv_nmos w=0.5u l=0.13u  $ no kick in power-down
Xkick  pref  start kickm vss sg13_lv_nmos w=1u l=0.13u  $ pulls pref down from vdd
Xkicken kickm pdb vss  vss sg13_lv_nmos w=1u l=0.13u    $ second device for power-down

* ============================================================================
* Current outputs
* ============================================================================

* The enable devices sit in cascode position, where they also block the OTA's
* power-down pull-up on its ibias node.
Xo1en ibias1 pdb o1 vss sg13_lv_nmos w=4u l=0.13u      $ enable, small VDS
Xo1   o1     nref vss vss sg13_lv_nmos w=16u l=2u ng=4 $ 2 units, 20 uA
Xo2en ibias2 pdb o2 vss sg13_lv_nmos w=2u l=0.13u      $ enable, small VDS
Xo2   o2     nref vss vss sg13_lv_nmos w=8u l=2u ng=2  $ 1 unit, 10 uA

* ============================================================================
* Common-mode levels
* ============================================================================

* One string gives vocm = vdd/2 and vcmi = vdd/4 (0.3 V at 1.2 V). The
* 10 pF MIM capacitors take the switched-capacitor charge of each cycle,
* including the channel charge of the long vocm switches of integrator 2,
* which kicked a 2 pF, 15 kohm version by up to 0.18 V.
Xdh1  dh1 pd  vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  $ header, 25 ohm
Xdh2  dtop pd dh1 vdd sg13_lv_pmos w=20u l=0.13u ng=4  $ second off device
Xrd1a dtop dmid vss rppd w=1u l=19u                    $ 5 kohm, 60 uA string
Xrd1b dmid vocm vss rppd w=1u l=19u                    $ 5 kohm
Xrd2  vocm vcmi vss rppd w=1u l=19u                    $ 5 kohm
Xrd3  vcmi vss  vss rppd w=1u l=19u                    $ 5 kohm
Xcocm vocm vss cap_cmim w=81.6u l=81.6u                $ 10 pF, 30 mV per 0.3 pC kick
Xccmi vcmi vss cap_cmim w=81.6u l=81.6u                $ 10 pF

* ============================================================================
* Estimated wire loads
* ============================================================================

Cwire_nref   nref   vss 5f
Cwire_pref   pref   vss 3f
Cwire_ibias1 ibias1 vss 10f
Cwire_ibias2 ibias2 vss 10f
Cwire_vcmi   vcmi   vss 10f
Cwire_vocm   vocm   vss 10f

.ends bias
