* cell, extracted by Magic
.subckt cell vdd vss a b c g q
* three fingers of one switch, the second turned round
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
* same nets, longer
X3 a g b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
* one net different
X4 a g c vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
* one PMOS that two schematic devices fit
X5 q g vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p
+ ps=4.38u w=4u l=0.13u pre_layout=0
* shorted dummy
X6 c c c c sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u pre_layout=0
X7 a b cap_cmim l=5u w=5u
R0 c 0 1e15
Cw0 a b 1e-16
Cw1 b a 2e-16
Cw2 a g 5e-17
.ends cell
