* Behavioural divide-by-8
.subckt keesh_div8_beh ck clk_div load vdd vss vth=0.9 vhigh=1.8 delay=50p

* Sense the clock
aclock [ck] [ck_digital] div_in
.model div_in adc_bridge in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p

* Count rising edges of ck
aq0 q0b ck_digital NULL NULL q0 q0b div_flop
aq1 next1 ck_digital NULL NULL q1 q1b div_flop
aq2 next2 ck_digital NULL NULL q2 q2b div_flop
atoggle1 [q0 q1] next1 div_toggle1
atoggle2 [q0 q1 q2] next2 div_toggle2
.model div_flop d_dff clk_delay={delay} set_delay={delay} reset_delay={delay} rise_delay=1p fall_delay=1p ic=0
.model div_toggle1 d_xor rise_delay=1p fall_delay=1p
.model div_toggle2 d_lut table_values="00011110" rise_delay=1p fall_delay=1p

* Register load from count 3
* clk_div is high for counts 0 to 3, so load rises four ck cycles after clk_div and lasts one.
adecode [q0 q1 q2] load_next div_count3
aload load_next ck_digital NULL NULL load_digital load_b div_flop
.model div_count3 d_lut table_values="00010000" rise_delay=1p fall_delay=1p

* Drive clk_div and load
aout [q2b load_digital] [clk_div load] div_out
.model div_out dac_bridge out_low=0 out_high={vhigh} t_rise=30p t_fall=30p

.ends keesh_div8_beh
