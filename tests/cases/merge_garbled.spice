* cell, extracted by Magic, cut short
.subckt cell vdd vss a b c g q
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.
