* wake sequencer in d_cosim, clocked at 26 MHz from the bench

.param clk_pulses=1e6

vclk clk_src 0 pulse(0 {vddl} 10n 1n 1n 18.23n 38.46n {clk_pulses})
vrst rst_src 0 pwl(0 0 20n 0 21n {vddl})
xbuf_clk clk clk_src vddl 0 sg13g2_buf_1
xbuf_rst rst_n rst_src vddl 0 sg13g2_buf_1
xbuf_en en en_src vddl 0 sg13g2_buf_1

aseq_in [en rst_n clk] [seq_en seq_rst_n seq_clk] seq_adc
* one threshold for the bridge: between two thresholds it hands the RTL an x, and
* 0 to x and x to 1 are each a posedge, so every clock edge counted twice
.model seq_adc adc_bridge in_low=0.6 in_high=0.6
aseq [seq_en seq_rst_n seq_clk] [seq_ready seq_out seq_amp seq_bias] wake_seq
.model wake_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq"]
aseq_out [seq_bias seq_amp seq_out seq_ready] [ctl_bias ctl_amp ctl_out ready] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1.2 t_rise=0.3n t_fall=0.3n
rready ready 0 1meg

* ngspice cuts the truncation tolerance to 1 once XSPICE devices are present; the default of 7
* ran the tt wake-up 30% faster with the same figures (2.36 us, 0.018 against 0.021% at ready)
.options xtrtol=7
