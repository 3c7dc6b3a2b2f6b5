* Keesh behavioural loop around the logic
* The including deck sets fref, vdd, d0 and s, and drives rst_n, reg_we, reg_addr3 to reg_addr0
* and reg_wdata7 to reg_wdata0. Paths are relative to the project root.

.include behavioural/keesh_segment_beh.spice
.include behavioural/keesh_bbpd_beh.spice
.include behavioural/keesh_div8_beh.spice
.include behavioural/keesh_codereg_beh.spice

.param period={1/fref}
.param lock_code={(period/4 - d0) * 32 / s}

* Supply and reference
vsupply vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 0 60p 60p {period/2 - 60p} {period})
vrefb refb 0 pulse({vdd} 0 0 60p 60p {period/2 - 60p} {period})

* Build the master, the slave and the detector
xa ref a code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd 0 keesh_segment_beh d0={d0} s={s}
xb a mout code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd 0 keesh_segment_beh d0={d0} s={s}
xs ref ck90 code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd 0 keesh_segment_beh d0={d0} s={s}
xdetector refb mout q early vdd 0 keesh_bbpd_beh

* Add the divider and the code register
xdivider ref clk_div load vdd 0 keesh_div8_beh
xregister ref load
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd 0 keesh_codereg_beh

* Bridge into the logic
* The first node of each vector is its most significant bit.
alogic_in [clk_div rst_n early reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [clk_div_digital rst_n_digital early_digital reg_we_digital
+ reg_addr3_digital reg_addr2_digital reg_addr1_digital reg_addr0_digital
+ reg_wdata7_digital reg_wdata6_digital reg_wdata5_digital reg_wdata4_digital
+ reg_wdata3_digital reg_wdata2_digital reg_wdata1_digital reg_wdata0_digital] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the logic
alogic [clk_div_digital rst_n_digital early_digital reg_we_digital
+ reg_addr3_digital reg_addr2_digital reg_addr1_digital reg_addr0_digital
+ reg_wdata7_digital reg_wdata6_digital reg_wdata5_digital reg_wdata4_digital
+ reg_wdata3_digital reg_wdata2_digital reg_wdata1_digital reg_wdata0_digital]
+ [code8_digital code7_digital code6_digital code5_digital code4_digital
+ code3_digital code2_digital code1_digital code0_digital
+ vctrl_preset_digital lock_digital cal_fail_digital
+ reg_rdata7_digital reg_rdata6_digital reg_rdata5_digital reg_rdata4_digital
+ reg_rdata3_digital reg_rdata2_digital reg_rdata1_digital reg_rdata0_digital] keesh_logic_cosim
.model keesh_logic_cosim d_cosim(simulation="build/logic/keesh_cosim.so" delay=10p)

* Bridge out of the logic
alogic_out [code8_digital code7_digital code6_digital code5_digital code4_digital
+ code3_digital code2_digital code1_digital code0_digital
+ vctrl_preset_digital lock_digital cal_fail_digital
+ reg_rdata4_digital reg_rdata3_digital reg_rdata2_digital]
+ [logic_code8 logic_code7 logic_code6 logic_code5 logic_code4
+ logic_code3 logic_code2 logic_code1 logic_code0 vctrl_preset lock cal_fail
+ rdata4 rdata3 rdata2] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

* Read the applied code and the read data bits 4 to 2 as numbers
bcode code 0 v = (v(code0) > {vdd/2}) + 2*(v(code1) > {vdd/2}) + 4*(v(code2) > {vdd/2})
+ + 8*(v(code3) > {vdd/2}) + 16*(v(code4) > {vdd/2}) + 32*(v(code5) > {vdd/2})
+ + 64*(v(code6) > {vdd/2}) + 128*(v(code7) > {vdd/2}) + 256*(v(code8) > {vdd/2})
bstate state 0 v = (v(rdata2) > {vdd/2}) + 2*(v(rdata3) > {vdd/2}) + 4*(v(rdata4) > {vdd/2})

.meas tran lock_code param='lock_code'
