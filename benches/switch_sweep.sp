switch sweep stub
V1 a 0 {vdd}
R1 a 0 1k
.control
op
print v(a)
.endc
.end
