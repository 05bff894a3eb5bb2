* modulator_dc_fast.sp    whole modulator, fast mode, DC at 0.25 of full scale
* ----------------------------------------------------------------------------

.include circuit/isoclocksigma.spice

* 0.25 of full scale is 0.2 V differential
.param vin_diff   = 0.2
.param vin_cm     = 0.4
.param tclk       = 78.125n
.param mode_level = {vdd}

* The operating point settles the bias, so 4 clocks of reset clear the
* integrators. 16 discarded and 96 counted outputs follow
.param trst  = {4 * tclk + 2n}
.param tstop = {trst + 114 * tclk}
.csparam trst_s  = {trst}
.csparam tstop_s = {tstop}
.csparam tclk_s  = {tclk}

.include benches/modulator_pins.inc

* differential DC input
Vinp_src vinp_src 0 {vin_cm + vin_diff / 2}
Vinn_src vinn_src 0 {vin_cm - vin_diff / 2}

* control pins from a logic driver, with real edges
Vmode mode_drive 0 {mode_level}
Vpd   pd_drive 0 0
Vrst  rst_drive 0 pwl(0 {vdd} {trst} {vdd} {trst + 200p} 0)

* Trapezoidal steps at reltol 1e-4. At 5e-4 and 1e-3 the run stopped on a
* step too small at phi2 edges, with the DAC select lines ringing from step
* to step. rshunt (0.1 pA per volt on each node) gives the gated nodes of
* the clock generator a conductance in reset, where the run stopped at
* 0.57 us without it. A 5 ns step limit stopped runs on a step too small at
* the start of a clock edge (8.457 us at every input), so the limit is 2 ns.
.option method=trap reltol=1e-4 rshunt=1e13
.tran 1n {tstop} 0 2n

.control
save v(dclk) v(dout) v(rst) v(vrefp) v(vrefn)
save v(xdut.xint1.botp) v(xdut.xint1.botn) v(xdut.xint1.xnet.topp) v(xdut.xint1.xnet.topn)
save v(xdut.xint2.botp) v(xdut.xint2.botn) v(xdut.xint2.xnet.topp) v(xdut.xint2.xnet.topn)
save v(xdut.xint2.xnet.dacp) v(xdut.xint2.xnet.dacn)
run

* lowest plate voltage after the 16 discarded outputs
let t_steady = $&trst_s + 16 * $&tclk_s
let plate_min = 1
foreach plate xint1.botp xint1.botn xint1.xnet.topp xint1.xnet.topn xint2.botp xint2.botn xint2.xnet.topp xint2.xnet.topn xint2.xnet.dacp xint2.xnet.dacn
  meas tran plate_low min v(xdut.$plate) from=$&t_steady to=$&tstop_s
  if plate_low lt plate_min
    let plate_min = plate_low
  end
end
let plate_min_mv = plate_min * 1e3
echo "plate_min_mv = $&plate_min_mv"

* reference droop under the DAC's charge
let vref = v(vrefp) - v(vrefn)
meas tran vref_avg avg vref from=$&trst_s to=$&tstop_s
let droop = (0.8 - vref_avg) * 1e6
echo "vref_droop_uv = $&droop"

set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dclk) v(dout) v(rst)
.endc

.end
