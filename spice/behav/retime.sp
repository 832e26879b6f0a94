* retime, behavioural view: an ideal flop clocked by the falling edge of ck (the phase that centres
* the mmd output in the ring period), 10 ps clock to q.
.subckt retime vdd vss d ck q
Aadc [d ck] [dd dck] adc_rt
Ainv dck dckb inv_rt
Aff dd dckb NULL NULL dq dqb dff_rt
Adac [dq] [q] dac_rt
.model adc_rt adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac_rt dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
.model inv_rt d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dff_rt d_dff(rise_delay=1e-12 fall_delay=1e-12 clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
Cw_q q vss {cwire}
.ends retime
