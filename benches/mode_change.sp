* mode_change.sp    a mode request in RUN, through the sequencer, at the switches
* ----------------------------------------------------------------------------

.include circuit/isoclocksigma.spice

.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/isoclocksigma_seq.vvp"]

* Fast mode from enable; 40 clocks later, well after ready, the request
* turns to precise mode. The run ends 30 clocks into precise mode.
.param vin_diff = 0.2
.param vin_cm   = 0.4
.param tclk     = 78.125n
.param tenable  = {3 * tclk + 10n}
.param trequest = {tenable + 40 * tclk + 20n}
.param tstop    = {trequest + 48 * tclk}
.csparam half       = {vdd / 2}
.csparam trequest_s = {trequest}
.csparam tstop_s    = {tstop}

.include benches/modulator_pins.inc

Vinp_src vinp_src 0 {vin_cm + vin_diff / 2}
Vinn_src vinn_src 0 {vin_cm - vin_diff / 2}

.include benches/sequencer.inc

Vrst_n        rst_n_src 0 pwl(0 0 {tclk} 0 {tclk + 200p} {vdd})
Venable       enable_src 0 pwl(0 0 {tenable} 0 {tenable + 200p} {vdd})
Vmode_request mode_request_src 0 pwl(0 {vdd} {trequest} {vdd} {trequest + 200p} 0)

.option method=trap reltol=1e-4 rshunt=1e13
.option xtrtol=7
.tran 1n {tstop} 0 2n uic

.control
save v(mode) v(rst) v(dclk) v(xdut.phi1) v(xdut.phi2) v(xdut.phi1e) v(xdut.phi2e)
save v(xdut.selp) v(xdut.seln)
run
meas tran t_mode when v(mode)=$&half fall=1
meas tran t_rst when v(rst)=$&half rise=1 from=$&trequest_s
let lead = (t_mode - t_rst) * 1e9
echo "rst_before_mode_ns = $&lead"

* narrowest high time of each switch phase from the request to the end
let narrowest = 1
foreach line phi1 phi2 phi1e phi2e selp seln
  let k = 1
  while k <= 60
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(xdut.$line)=$&half rise=$&k from=$&trequest_s
    if t_up > 0
      meas tran t_down when v(xdut.$line)=$&half fall=1 from=$&t_up
    end
    if t_down > 0
      let width = t_down - t_up
      if width < narrowest
        let narrowest = width
        set narrowest_line = $line
      end
    end
    let k = k + 1
  end
end
let narrowest_ns = narrowest * 1e9
echo "narrowest_phase_ns = $&narrowest_ns"
echo "narrowest phase on $narrowest_line"
.endc

.end
