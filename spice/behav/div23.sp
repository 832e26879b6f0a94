* div23, behavioural view: a 2/3 cell of edge-triggered state, all on the rising edge of ci:
*   co+ = !co & !s          (co toggles, or holds low one more ci cycle when s is set)
*   s+  = co & mi & p       (swallow one ci cycle in this output cycle)
*   mo+ = co & mi           (modulus out: high for one ci cycle a chain period)
* Four cells with mi of the last at vdd divide by 16 + p<3:0>. XSPICE digital, bridges at ports.
.subckt div23 vdd vss ci p mi co mo
Aadc [ci p mi] [dci dp dmi] adc_d23
Anor [dco ds] dnq nor_d23
Aand [dco dmi dp] dns and_d23
Aam  [dco dmi] dnm and_d23
Aq dnq dci NULL NULL dco dcob dff_d23
As dns dci NULL NULL ds dsb dff_d23
Am dnm dci NULL NULL dmo dmob dff_d23
Adac [dco dmo] [co mo] dac_d23
.model adc_d23 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac_d23 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
.model dff_d23 d_dff(rise_delay=1e-12 fall_delay=1e-12 clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model nor_d23 d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model and_d23 d_and(rise_delay=1e-12 fall_delay=1e-12)
Cw_co co vss {cwire}
Cw_mo mo vss {cwire}
.ends div23
