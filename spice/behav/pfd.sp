* pfd, behavioural view: tri-state PFD from two ideal flip-flops (data high, clocked by the rising
* edges of ref and fb) and a reset after both are high, delayed by the reset delay (35 ps, the
* middle of the architecture's 30-45 ps). en=0 holds reset. XSPICE digital with bridges at the ports.
.subckt pfd vdd vss ref fb en up upb dn dnb
Aadc [ref fb en] [dref dfb den] adc_pfd
Aup  dhi dref NULL drst dup dupb dff_pfd
Adn  dhi dfb  NULL drst ddn ddnb dff_pfd
Aand [dup ddn] dboth and_pfd
Anen den dnen inv_pfd
Aor  [dboth dnen] drst or_pfd
Ahi  dhi pu_pfd
Adac [dup dupb ddn ddnb] [up upb dn dnb] dac_pfd
.model adc_pfd adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5e-12 t_fall=5e-12)
.model dff_pfd d_dff(rise_delay=1e-12 fall_delay=1e-12 clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12)
.model and_pfd d_and(rise_delay=30e-12 fall_delay=30e-12)
.model or_pfd d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pu_pfd d_pullup
.model inv_pfd d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
