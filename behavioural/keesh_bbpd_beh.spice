* Behavioural bang-bang detector
.subckt keesh_bbpd_beh d ck q qb vdd vss vth=0.9 vhigh=1.8

* Sample d on the rising edge of ck
aclocks [d ck] [d_digital ck_digital] bbpd_in
.model bbpd_in adc_bridge in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p
aflop d_digital ck_digital NULL NULL q_digital qb_digital bbpd_flop
.model bbpd_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0

* Drive both outputs
aout [q_digital qb_digital] [q qb] bbpd_out
.model bbpd_out dac_bridge out_low=0 out_high={vhigh} t_rise=20p t_fall=20p

.ends keesh_bbpd_beh
