bias startup trial
vsup vdd 0 {vdd}
r1 vdd a 1k
r2 a 0 1k
.control
op
print v(a)
.endc
.end
