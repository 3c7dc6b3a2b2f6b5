* Behavioural code register
.subckt keesh_codereg_beh ck load d0 d1 d2 d3 d4 d5 d6 d7 d8 q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vss
+ vth=0.9 vhigh=1.8

* Clock on the falling edge of ck
bclock ckb vss v = v(vdd,vss) - v(ck,vss)
ain [ckb load d0 d1 d2 d3 d4 d5 d6 d7 d8]
+ [clock load_digital data0 data1 data2 data3 data4 data5 data6 data7 data8] codereg_in
.model codereg_in adc_bridge in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p

* Take the new code only while load is high
amux0 [data0 held0 load_digital] next0 codereg_mux
amux1 [data1 held1 load_digital] next1 codereg_mux
amux2 [data2 held2 load_digital] next2 codereg_mux
amux3 [data3 held3 load_digital] next3 codereg_mux
amux4 [data4 held4 load_digital] next4 codereg_mux
amux5 [data5 held5 load_digital] next5 codereg_mux
amux6 [data6 held6 load_digital] next6 codereg_mux
amux7 [data7 held7 load_digital] next7 codereg_mux
amux8 [data8 held8 load_digital] next8 codereg_mux
.model codereg_mux d_lut table_values="00110101" rise_delay=1p fall_delay=1p

* Hold the code
aflop0 next0 clock NULL NULL held0 heldb0 codereg_flop
aflop1 next1 clock NULL NULL held1 heldb1 codereg_flop
aflop2 next2 clock NULL NULL held2 heldb2 codereg_flop
aflop3 next3 clock NULL NULL held3 heldb3 codereg_flop
aflop4 next4 clock NULL NULL held4 heldb4 codereg_flop
aflop5 next5 clock NULL NULL held5 heldb5 codereg_flop
aflop6 next6 clock NULL NULL held6 heldb6 codereg_flop
aflop7 next7 clock NULL NULL held7 heldb7 codereg_flop
aflop8 next8 clock NULL NULL held8 heldb8 codereg_flop
.model codereg_flop d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0

* Drive the code out
aout [held0 held1 held2 held3 held4 held5 held6 held7 held8] [q0 q1 q2 q3 q4 q5 q6 q7 q8] codereg_out
.model codereg_out dac_bridge out_low=0 out_high={vhigh} t_rise=30p t_fall=30p

.ends keesh_codereg_beh
