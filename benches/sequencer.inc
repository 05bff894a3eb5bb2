* ----------------------------------------------------------------------------
* sequencer.inc    wake-up sequencer in d_cosim, driving the control pins
* ----------------------------------------------------------------------------
* Needs .param vdd, the d_cosim model seq_logic (in the deck, where signoff
* finds its file), and the bench nodes clk_src, rst_n_src, enable_src and
* mode_request_src. Drives mode_drive, pd_drive and rst_drive, and gives
* ready as an analog node.

* One threshold at half the supply, 20 ps input delay. A band between two
* thresholds gives an unknown state on every edge, and Icarus counts both
* 0 to x and x to 1 as a rising edge, so the sequencer ran at twice the clock.
.model seq_inputs adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=20p fall_delay=20p)

* standard-cell output edges
.model seq_outputs dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=150p t_fall=150p)

Aseq_in  [clk_src rst_n_src enable_src mode_request_src] [seq_clk seq_rst_n seq_enable seq_mode_request] seq_inputs
Aseq     [seq_clk seq_rst_n seq_enable seq_mode_request] [seq_pd seq_rst seq_mode seq_ready] seq_logic
Aseq_out [seq_pd seq_rst seq_mode seq_ready] [pd_drive rst_drive mode_drive ready] seq_outputs
Cready ready 0 5f
