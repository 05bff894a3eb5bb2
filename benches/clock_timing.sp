clock timing placeholder
V1 vdd 0 {vdd}
XM1 out vdd 0 0 sg13_lv_nmos w=1u l=0.13u
R1 vdd out 10k
.tran 1n 10n
.meas tran vo find v(out) at=5n
.end
