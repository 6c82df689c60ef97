.subckt pfdcp_behav ref fb vctrl vdd vss params: icp=150u treset=250p

* DETECTOR
Aadc [ref fb] [refd fbd] adc_in
Aone one_d tie_one
Aup one_d refd nset rst up_d upb_d dff_ideal
Adn one_d fbd nset rst dn_d dnb_d dff_ideal
Aand [up_d dn_d] rst and_reset
Azero nset tie_zero
Adac [up_d dn_d] [up dn] dac_out
.model adc_in adc_bridge(in_low={0.45*1.8} in_high={0.55*1.8} rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model dff_ideal d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model and_reset d_and(rise_delay={treset} fall_delay=30p)
.model tie_one d_pullup
.model tie_zero d_pulldown

* PUMP
Bpump vss vctrl I={icp*(v(up)-v(dn))}
.ends pfdcp_behav
