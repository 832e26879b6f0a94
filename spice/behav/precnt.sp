* precnt, behavioural view: ck gated by en (sampled on ck's falling edge, so the gate opens and
* closes glitch-free), then a 4-stage ripple of toggle flops: q<3:0> = gated ck cycles mod 16,
* c16 = the last stage's output, counted by the logic.
.subckt precnt vdd vss ck en q3 q2 q1 q0 c16
Aadc [ck en] [dck den] adc_pc
Ainv dck dckb inv_pc
Agate den dckb NULL NULL dgen dgenb dff_pc
Aand [dck dgen] dgck and_pc
At0 dhi dgck NULL NULL d0 d0b tff_pc
At1 dhi d0b NULL NULL d1 d1b tff_pc
At2 dhi d1b NULL NULL d2 d2b tff_pc
At3 dhi d2b NULL NULL d3 d3b tff_pc
Ahi dhi pu_pc
Adac [d3 d2 d1 d0 d3] [q3 q2 q1 q0 c16] dac_pc
.model adc_pc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac_pc dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
.model inv_pc d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_pc d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dff_pc d_dff(rise_delay=1e-12 fall_delay=1e-12 clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model tff_pc d_tff(rise_delay=1e-12 fall_delay=1e-12 clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model pu_pc d_pullup
Cw_q3 q3 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_c16 c16 vss {cwire}
.ends precnt
