* bootswitch_rc.sp    on-resistance times Cs1 of the drawn bootstrapped switch
* ----------------------------------------------------------------------------

* The switch passes a 1 V/us ramp over the input range while a current source
* draws Cs1 times 1 V/us from its output, so the lag in mV is R*C in ns. The
* boosted gate sees the drawn wiring, so the figure falls with the boost.
.param tstart = 100n
.param tramp  = 1u
.param tstop  = {tstart + tramp + 20n}
.param in_lo  = 0
.param in_hi  = 0.85
.param slope  = 1e6
.csparam tstart_s = {tstart}
.csparam tend_s   = {tstart + tramp}
.csparam tstop_s  = {tstop}

Vsupply vdd 0 {vdd}

* ============================================================================
* Phase drive, as the clock generator's output stage
* ============================================================================

.subckt phase_driver vdd vss in out
Xn1 mid in  vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u
Xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends phase_driver

* phi rises at 20 ns so that the switch boosts before the ramp starts
Vphi_src  phi_src  0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
Vphib_src phib_src 0 pulse({vdd} 0 20n 100p 100p 10u 20u)
Rphi      phi_src  phi_in  50
Rphib     phib_src phib_in 50
Xdrv_phi  vdd 0 phi_in  phi  phase_driver
Xdrv_phib vdd 0 phib_in phib phase_driver

Vpd pd_src 0 0
Rpd pd_src pd 200

* ============================================================================
* Switch onto Cs1
* ============================================================================

Vin  ramp 0 pwl(0 {in_lo} {tstart} {in_lo} {tstart + tramp} {in_hi})
Rin  ramp a 10
Xdut vdd 0 a b phi phib pd bootswitch
Iload b 0 {1p * slope}

.control
save v(a) v(b)
tran 0.2n $&tstop_s
let win = (time ge $&tstart_s) and (time le $&tend_s)
let lag = 1e3 * (v(a) - v(b))
let rc = vecmax(lag * win)
echo "rc_ns = $&rc"
.endc

.end
