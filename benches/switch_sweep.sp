* switch_sweep.sp    on-resistance and gate overdrive of every switch
* ----------------------------------------------------------------------------

* Each switch passes a 1 V/us ramp over the range that it passes in the loop,
* and a current source draws its load capacitance times 1 V/us from the far
* terminal. The drop across the switch in mV is then R*C in ns.
.param tstart = 100n
.param tramp  = 1u
.param tstop  = {tstart + tramp + 20n}
.param half   = {vdd / 2}
.csparam tstart_s = {tstart}
.csparam tend_s   = {tstart + tramp}
.csparam tstop_s  = {tstop}

* Ranges passed: input 0.4 +- 0.4 V with common mode up to 0.45 V, x1 and x2
* within vocm +- 0.31 V, vcmi and the summing nodes within 0.3 +- 0.1 V, vocm
* and the references within 50 mV. An output short conducts from its lower
* terminal, which stays below vocm + 50 mV while the CM loop holds vocm.
.param in_lo   = 0
.param in_hi   = 0.85
.param x_lo    = {half - 0.31}
.param x_hi    = {half + 0.31}
.param cmi_lo  = 0.2
.param cmi_hi  = 0.4
.param ocm_lo  = {half - 0.05}
.param ocm_hi  = {half + 0.05}
.param refp_lo = 0.75
.param refp_hi = 0.85
.param refn_lo = 0
.param refn_hi = 0.05

* loads: Cs1 1 pF, Ci1 4 pF, Cs2 0.5 pF, Cd2 0.25 pF, Ci2 1 pF, Cboost
* 0.25 pF. An output short sees the two Ci in series, so half of one.
.param slope = 1e6

Vsupply vdd 0 {vdd}
Btemp temp_probe 0 v=temper
Rtemp temp_probe 0 1meg

* ============================================================================
* Ramp sources, one per range
* ============================================================================

Vin    ramp_in    0 pwl(0 {in_lo}   {tstart} {in_lo}   {tstart + tramp} {in_hi})
Vx     ramp_x     0 pwl(0 {x_lo}    {tstart} {x_lo}    {tstart + tramp} {x_hi})
Vshort ramp_short 0 pwl(0 {x_lo}    {tstart} {x_lo}    {tstart + tramp} {ocm_hi})
Vcmi   ramp_cmi   0 pwl(0 {cmi_lo}  {tstart} {cmi_lo}  {tstart + tramp} {cmi_hi})
Vocm   ramp_ocm   0 pwl(0 {ocm_lo}  {tstart} {ocm_lo}  {tstart + tramp} {ocm_hi})
Vrefp  ramp_refp  0 pwl(0 {refp_lo} {tstart} {refp_lo} {tstart + tramp} {refp_hi})
Vrefn  ramp_refn  0 pwl(0 {refn_lo} {tstart} {refn_lo} {tstart + tramp} {refn_hi})

* ============================================================================
* Gate drive
* ============================================================================

.subckt phase_driver vdd vss in out
Xn1 mid in  vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u
Xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends phase_driver

* phi rises at 20 ns so that the bootswitches boost before the ramps start
Vphi_src  phi_src  0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
Vphib_src phib_src 0 pulse({vdd} 0 20n 100p 100p 10u 20u)
Rphi      phi_src  phi_in  50
Rphib     phib_src phib_in 50
Xdrv_phi  vdd 0 phi_in  phi  phase_driver
Xdrv_phib vdd 0 phib_in phib phase_driver

Von_src  on_src 0 {vdd}
Ron_src  on_src on 200
Voff_src off_src 0 0
Roff_src off_src off 200
Vpd      pd_src 0 0
Rpd      pd_src pd 200

* ============================================================================
* Bootstrapped switches, cells as simulated
* ============================================================================

* integrator 1 input onto Cs1, and x1 onto Cs2
Rboot_in ramp_in a_boot_in 10
Xboot_in vdd 0 a_boot_in b_boot_in phi phib pd bootswitch
Iboot_in b_boot_in 0 {1p * slope}

Rboot_x  ramp_x a_boot_x 10
Xboot_x  vdd 0 a_boot_x b_boot_x phi phib pd bootswitch
Iboot_x  b_boot_x 0 {0.5p * slope}

* integrator 2, Cs2 bottom plates to vocm. Both switches pass the one level.
Rvocm    ramp_ocm a_vocm_p 10
Vvocm    a_vocm_p a_vocm_n 0
Xvocm    vdd 0 a_vocm_p b_vocm_p b_vocm_n phi phib pd vocmswitch
Ivocm_p  b_vocm_p 0 {0.5p * slope}
Ivocm_n  b_vocm_n 0 {0.5p * slope}

* ============================================================================
* Threshold replicas of the boosted switches
* ============================================================================

* A drawn cell is simulated from its extracted netlist, whose device names
* follow the extractor, so the threshold of each boosted switch is read from
* a schematic copy placed here. The copy's terminals follow the switch's own
* through controlled sources, so it draws nothing from the circuit. Its gate
* is the cell's boosted net, kept by name through extraction.
.subckt threshold_replica gate drain source w=1u l=0.13u ng=1
Egate   g 0 gate   0 1
Edrain  d 0 drain  0 1
Esource s 0 source 0 1
Xn d g s 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends threshold_replica

Xrep_boot_in xboot_in.gate a_boot_in b_boot_in threshold_replica w=8u   l=0.13u ng=4
Xrep_boot_x  xboot_x.gate  a_boot_x  b_boot_x  threshold_replica w=8u   l=0.13u ng=4
Xrep_vocm_p  xvocm.gate    a_vocm_p  b_vocm_p  threshold_replica w=0.5u l=0.13u
Xrep_vocm_n  xvocm.gate    a_vocm_n  b_vocm_n  threshold_replica w=0.5u l=0.13u

* ============================================================================
* Copies of the network and boost devices, sizes as in their cells
* ============================================================================

* bootswitch: Cboost to vdd through both headers, bottom plate to vss
Rcharge vdd a_charge 10
Xhead1  a_charge off head1    vdd      sg13_lv_pmos w=4u l=0.13u ng=2
Xhead2  head1    off head2    vdd      sg13_lv_pmos w=4u l=0.13u ng=2
Xcharge head2    off b_charge b_charge sg13_lv_pmos w=2u l=0.13u
Icharge b_charge 0 {0.25p * slope}

Rbotoff ramp_refn a_botoff 10
Xbotoff b_botoff on a_botoff 0 sg13_lv_nmos w=4u l=0.13u ng=2
Ibotoff b_botoff 0 {0.25p * slope}

* int1_network, top-plate switches of both phases share one size
Rtop1_1 ramp_cmi a_top1_1 10
Xtop1_1 b_top1_1 on a_top1_1 0 sg13_lv_nmos w=4u l=0.5u ng=2
Itop1_1 b_top1_1 0 {1p * slope}

Rdacp_1 ramp_refp a_dacp_1 10
Xdacp_1 b_dacp_1 off a_dacp_1 vdd sg13_lv_pmos w=6u l=0.13u ng=2
Idacp_1 b_dacp_1 0 {1p * slope}

Rdacn_1 ramp_refn a_dacn_1 10
Xdacn_1 b_dacn_1 on a_dacn_1 0 sg13_lv_nmos w=1.5u l=0.13u
Idacn_1 b_dacn_1 0 {1p * slope}

Rrsts_1 ramp_cmi a_rsts_1 10
Xrsts_1 b_rsts_1 on a_rsts_1 0 sg13_lv_nmos w=8u l=0.5u ng=4
Irsts_1 b_rsts_1 0 {5p * slope}

Rrsto_1 ramp_short a_rsto_1 10
Xrson_1 b_rsto_1 on  a_rsto_1 0   sg13_lv_nmos w=40u l=4u ng=8
Xrsop_1 b_rsto_1 off a_rsto_1 vdd sg13_lv_pmos w=20u l=0.13u ng=4
Irsto_1 b_rsto_1 0 {2p * slope}

* int2_network
Rtop1_2 ramp_cmi a_top1_2 10
Xtop1_2 b_top1_2 on a_top1_2 0 sg13_lv_nmos w=2u l=0.5u
Itop1_2 b_top1_2 0 {0.75p * slope}

Rdcm_2  ramp_cmi a_dcm_2 10
Xdcm_2  b_dcm_2 on a_dcm_2 0 sg13_lv_nmos w=1u l=0.5u
Idcm_2  b_dcm_2 0 {0.25p * slope}

Rdacp_2 ramp_refp a_dacp_2 10
Xdacp_2 b_dacp_2 off a_dacp_2 vdd sg13_lv_pmos w=2u l=0.13u
Idacp_2 b_dacp_2 0 {0.25p * slope}

Rdacn_2 ramp_refn a_dacn_2 10
Xdacn_2 b_dacn_2 on a_dacn_2 0 sg13_lv_nmos w=0.5u l=0.13u
Idacn_2 b_dacn_2 0 {0.25p * slope}

Rrsts_2 ramp_cmi a_rsts_2 10
Xrsts_2 b_rsts_2 on a_rsts_2 0 sg13_lv_nmos w=4u l=0.5u ng=2
Irsts_2 b_rsts_2 0 {1.75p * slope}

Rrsto_2 ramp_short a_rsto_2 10
Xrson_2 b_rsto_2 on  a_rsto_2 0   sg13_lv_nmos w=10u l=4u ng=2
Xrsop_2 b_rsto_2 off a_rsto_2 vdd sg13_lv_pmos w=8u l=0.13u ng=2
Irsto_2 b_rsto_2 0 {0.5p * slope}

* ============================================================================
* OTA common-mode feedback switches
* ============================================================================

* The CMFB switches of the OTA are being redrawn and join the sweep here,
* each with its own ramp and load, its name in the list below and its
* overdrive line. Until then signoff/pending keeps ota_cmfb_switches open.

.control
set switches = ( boot_in boot_x vocm_p vocm_n charge botoff top1_1 dacp_1 dacn_1 rsts_1 rsto_1 top1_2 dcm_2 dacp_2 dacn_2 rsts_2 rsto_2 )
save v(temp_probe) v(on) v(off) v(head2) v(xboot_in.gate) v(xboot_x.gate) v(xvocm.gate)
foreach sw $switches
  save v(a_$sw) v(b_$sw)
end
save @n.xrep_boot_in.xn.nsg13_lv_nmos[vth] @n.xrep_boot_x.xn.nsg13_lv_nmos[vth]
save @n.xrep_vocm_p.xn.nsg13_lv_nmos[vth] @n.xrep_vocm_n.xn.nsg13_lv_nmos[vth]
save @n.xcharge.nsg13_lv_pmos[vth] @n.xbotoff.nsg13_lv_nmos[vth]
save @n.xtop1_1.nsg13_lv_nmos[vth] @n.xdacp_1.nsg13_lv_pmos[vth] @n.xdacn_1.nsg13_lv_nmos[vth]
save @n.xrsts_1.nsg13_lv_nmos[vth] @n.xrson_1.nsg13_lv_nmos[vth] @n.xrsop_1.nsg13_lv_pmos[vth]
save @n.xtop1_2.nsg13_lv_nmos[vth] @n.xdcm_2.nsg13_lv_nmos[vth]
save @n.xdacp_2.nsg13_lv_pmos[vth] @n.xdacn_2.nsg13_lv_nmos[vth]
save @n.xrsts_2.nsg13_lv_nmos[vth] @n.xrson_2.nsg13_lv_nmos[vth] @n.xrsop_2.nsg13_lv_pmos[vth]

set rc_max = 0
set rc_worst = none
set od_min = 1e6
set od_worst = none
set temperatures = ""

foreach pass 1 2

  * corner temperature first, then the other end of the range
  if $pass > 1
    if temp_corner < 0
      option temp=85
    else
      option temp=-40
    end
  end
  tran 0.2n $&tstop_s
  let temp_corner = v(temp_probe)[0]
  let temp_now = v(temp_probe)[0]
  set temperatures = "$temperatures $&temp_now"
  let win = (time ge $&tstart_s) and (time le $&tend_s)
  let outside = 1 - win

  * lag in mV at 1 V/us is R*C in ns
  foreach sw $switches
    let lag = 1e3 * (v(a_$sw) - v(b_$sw))
    let rc_$sw = vecmax(lag * win)
    let value = rc_$sw
    if value > $rc_max
      set rc_max = "$&value"
      set rc_worst = "$sw at $&temp_now"
    end
  end

  * overdrive over the passed range, from the lower terminal of an NMOS and
  * the upper terminal of a PMOS
  let od_boot_in = v(xboot_in.gate) - v(b_boot_in) - @n.xrep_boot_in.xn.nsg13_lv_nmos[vth]
  let od_boot_x  = v(xboot_x.gate) - v(b_boot_x) - @n.xrep_boot_x.xn.nsg13_lv_nmos[vth]
  let od_vocm_p  = v(xvocm.gate) - v(b_vocm_p) - @n.xrep_vocm_p.xn.nsg13_lv_nmos[vth]
  let od_vocm_n  = v(xvocm.gate) - v(b_vocm_n) - @n.xrep_vocm_n.xn.nsg13_lv_nmos[vth]
  let od_charge  = v(head2) - v(off) - abs(@n.xcharge.nsg13_lv_pmos[vth])
  let od_botoff  = v(on) - v(b_botoff) - @n.xbotoff.nsg13_lv_nmos[vth]
  let od_top1_1  = v(on) - v(b_top1_1) - @n.xtop1_1.nsg13_lv_nmos[vth]
  let od_dacp_1  = v(a_dacp_1) - v(off) - abs(@n.xdacp_1.nsg13_lv_pmos[vth])
  let od_dacn_1  = v(on) - v(b_dacn_1) - @n.xdacn_1.nsg13_lv_nmos[vth]
  let od_rsts_1  = v(on) - v(b_rsts_1) - @n.xrsts_1.nsg13_lv_nmos[vth]
  let odn        = v(on) - v(b_rsto_1) - @n.xrson_1.nsg13_lv_nmos[vth]
  let odp        = v(a_rsto_1) - v(off) - abs(@n.xrsop_1.nsg13_lv_pmos[vth])
  let od_rsto_1  = (odn + odp + abs(odn - odp)) / 2
  let od_top1_2  = v(on) - v(b_top1_2) - @n.xtop1_2.nsg13_lv_nmos[vth]
  let od_dcm_2   = v(on) - v(b_dcm_2) - @n.xdcm_2.nsg13_lv_nmos[vth]
  let od_dacp_2  = v(a_dacp_2) - v(off) - abs(@n.xdacp_2.nsg13_lv_pmos[vth])
  let od_dacn_2  = v(on) - v(b_dacn_2) - @n.xdacn_2.nsg13_lv_nmos[vth]
  let od_rsts_2  = v(on) - v(b_rsts_2) - @n.xrsts_2.nsg13_lv_nmos[vth]
  let odn        = v(on) - v(b_rsto_2) - @n.xrson_2.nsg13_lv_nmos[vth]
  let odp        = v(a_rsto_2) - v(off) - abs(@n.xrsop_2.nsg13_lv_pmos[vth])
  let od_rsto_2  = (odn + odp + abs(odn - odp)) / 2

  foreach sw $switches
    let odmin_$sw = 1e3 * vecmin(od_$sw * win + outside)
    let value = odmin_$sw
    if value < $od_min
      set od_min = "$&value"
      set od_worst = "$sw at $&temp_now"
    end
    let rc_value = rc_$sw
    echo "$sw at $&temp_now C: R*C $&rc_value ns, overdrive $&value mV"
  end

end

echo "swept at$temperatures C"
echo "rc_max_ns = $rc_max"
echo "rc worst switch: $rc_worst C"
echo "overdrive_min_mv = $od_min"
echo "overdrive worst switch: $od_worst C"
.endc

.end
