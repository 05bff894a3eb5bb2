* cell, schematic of the merge case

.subckt cell vdd vss a b c g q
Xsw   a g b   vss sg13_lv_nmos w=6u l=0.5u ng=3   $ three fingers
Xlong b g a   vss sg13_lv_nmos w=1u l=1u
Xside a g c   vss sg13_lv_nmos w=1.005u l=0.5u     $ within 1% of the layout
Xup1  q g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xup2  q g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xcap  a b cap_cmim w=5u l=5u
.ends cell
