* ----------------------------------------------------------------------------
* modulator_pins.inc    bench sources and loads around isoclocksigma
* ----------------------------------------------------------------------------
* Needs .param vdd and tclk, sources on vinp_src and vinn_src, and drivers
* on mode_drive, pd_drive and rst_drive.

* supply through its bond wire and a board capacitor with its series
* resistance. Without that resistance the precise-mode run stopped on a
* step too small at 15.57 us.
Vsupply     vdd_board 0 {vdd}
Rsupply     vdd_board vdd 0.2
Csupply     vdd vdd_esr 100n
Rsupply_esr vdd_esr 0 10m

* references at the largest source resistance that the pin table allows
Vrefp_src vrefp_src 0 0.8
Rrefp     vrefp_src vrefp 20
Crefp     vrefp vrefp_esr 10n
Rrefp_esr vrefp_esr 0 10m
Vrefn_src vrefn_src 0 0
Rrefn     vrefn_src vrefn 20
Crefn     vrefn vrefn_esr 10n
Rrefn_esr vrefn_esr 0 10m

* input source resistance, the deck drives vinp_src and vinn_src
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* 12.8 MHz bench clock, 50% duty cycle, 100 ps edges
Vclk_src clk_src 0 pulse(0 {vdd} {tclk / 4} 100p 100p {tclk / 2 - 100p} {tclk})
Rclk     clk_src clk 50

* control pins from their logic drivers
Rmode mode_drive mode 200
Rpd   pd_drive pd 200
Rrst  rst_drive rst 200

* output loads, one digital filter input each
Cdout dout 0 10f
Cdclk dclk 0 10f

Xdut vdd 0 vinp vinn vrefp vrefn clk mode pd rst dout dclk isoclocksigma
