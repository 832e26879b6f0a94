* obuf, behavioural view: out = in while en (en sampled on ck's falling edge, glitch-free), held
* low otherwise; 8 ps edges into the load that the test places.
.subckt obuf vdd vss in en out
Aadc [in en] [din den] adc_ob
Ainv din dinb inv_ob
Agate den dinb NULL NULL dgen dgenb dff_ob
Aand [din dgen] dout and_ob
Adac [dout] [out] dac_ob
.model adc_ob adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac_ob dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=8e-12 t_fall=8e-12)
.model inv_ob d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_ob d_and(rise_delay=5e-12 fall_delay=5e-12)
.model dff_ob d_dff(rise_delay=1e-12 fall_delay=1e-12 clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
Cw_out out vss {cwire}
.ends obuf
