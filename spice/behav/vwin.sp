* vwin, behavioural view: vctrl against 9/14 and 4/14 of vdd, sampled by ideal flops at clk's
* falling edge and held until the next one. XSPICE digital with bridges at the ports.
.subckt vwin vdd vss vctrl clk hi lo
Bhi chi vss V = v(vctrl,vss) > 9/14*v(vdd,vss) ? v(vdd,vss) : 0
Blo clo vss V = v(vctrl,vss) < 4/14*v(vdd,vss) ? v(vdd,vss) : 0
Aadc [chi clo clk] [dchi dclo dck] adc_vw
Ainv dck dckb inv_vw
Ahi dchi dckb NULL NULL dhi dhib dff_vw
Alo dclo dckb NULL NULL dlo dlob dff_vw
Adac [dhi dlo] [hi lo] dac_vw
.model adc_vw adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac_vw dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
.model inv_vw d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dff_vw d_dff(rise_delay=1e-12 fall_delay=1e-12 clk_delay=300e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
Cw_hi hi vss {cwire}
Cw_lo lo vss {cwire}
.ends vwin
