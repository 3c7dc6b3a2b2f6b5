Keesh behavioural loop at 800 MHz
* Paths are relative to the project root.

.include behavioural/keesh_segment_beh.spice
.include behavioural/keesh_bbpd_beh.spice
.include behavioural/keesh_div8_beh.spice
.include behavioural/keesh_codereg_beh.spice

.param fref=800meg vdd=1.8 d0=145p s=58p
.param period={1/fref}
.param lock_code={(period/4 - d0) * 32 / s}
.param preset_code={floor(lock_code) - 6}

* Give bit k of the preset code as a level
.func preset_bit(k) {vdd * (floor(preset_code / 2**k) - 2 * floor(preset_code / 2**(k + 1)))}

* Supply and reference
vsupply vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 0 60p 60p {period/2 - 60p} {period})
vrefb refb 0 pulse({vdd} 0 0 60p 60p {period/2 - 60p} {period})

* Release reset, then preset the code with one write to address 6 at the third clk_div edge
vreset rst_n 0 pwl(0 0 1n 0 1.06n {vdd})
vwrite reg_we 0 pwl(0 0 25n 0 25.06n {vdd} 35n {vdd} 35.06n 0)
vaddr2 reg_addr2 0 {vdd}
vaddr1 reg_addr1 0 {vdd}
vaddr0 reg_addr0 0 0
vdata7 reg_wdata7 0 {preset_bit(7)}
vdata6 reg_wdata6 0 {preset_bit(6)}
vdata5 reg_wdata5 0 {preset_bit(5)}
vdata4 reg_wdata4 0 {preset_bit(4)}
vdata3 reg_wdata3 0 {preset_bit(3)}
vdata2 reg_wdata2 0 {preset_bit(2)}
vdata1 reg_wdata1 0 {preset_bit(1)}
vdata0 reg_wdata0 0 {preset_bit(0)}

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
alogic_in [clk_div rst_n early reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [clk_div_digital rst_n_digital early_digital reg_we_digital
+ reg_addr2_digital reg_addr1_digital reg_addr0_digital
+ reg_wdata7_digital reg_wdata6_digital reg_wdata5_digital reg_wdata4_digital
+ reg_wdata3_digital reg_wdata2_digital reg_wdata1_digital reg_wdata0_digital] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the logic
alogic [clk_div_digital rst_n_digital early_digital reg_we_digital
+ reg_addr2_digital reg_addr1_digital reg_addr0_digital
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
+ vctrl_preset_digital lock_digital cal_fail_digital]
+ [logic_code8 logic_code7 logic_code6 logic_code5 logic_code4
+ logic_code3 logic_code2 logic_code1 logic_code0 vctrl_preset lock cal_fail] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

* Read the applied code as a number
bcode code 0 v = (v(code0) > {vdd/2}) + 2*(v(code1) > {vdd/2}) + 4*(v(code2) > {vdd/2})
+ + 8*(v(code3) > {vdd/2}) + 16*(v(code4) > {vdd/2}) + 32*(v(code5) > {vdd/2})
+ + 64*(v(code6) > {vdd/2}) + 128*(v(code7) > {vdd/2}) + 256*(v(code8) > {vdd/2})

.meas tran lock_code param='lock_code'

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Start from zero because the ramps of the segment models have no DC solution
tran 50p 200n 0 1p uic
rusage time

* Sample the code and lock after each clk_div edge
* Updates are counted from the preset at the third edge. The code register loads 5.6 ns after
* an edge, so each sample is taken 8 ns after it.
let lock_update = 0
let code_sum = 0
let code_low = 511
let code_high = 0
let edge = 4
while edge <= 19
  meas tran edge_time when v(clk_div)=0.9 rise=$&edge
  let sample = edge_time + 8n
  meas tran code_now find v(code) at=$&sample
  meas tran lock_now find v(lock) at=$&sample
  let update = edge - 3
  echo "update $&update: code $&code_now, lock $&lock_now"
  if lock_update = 0
    if lock_now > 0.9
      let lock_update = update
    end
  end
  if update > 8
    let code_sum = code_sum + code_now
    let code_low = min(code_low, code_now)
    let code_high = max(code_high, code_now)
  end
  let edge = edge + 1
end

* Summarise the run
meas tran lock_time when v(lock)=0.9 rise=1
let after_lock = lock_time + 0.1n
meas tran lock_low min v(lock) from=$&after_lock to=200n
let code_mean = code_sum / 8
echo "lock_update = $&lock_update"
echo "code_mean_last8 = $&code_mean"
echo "code_min_last8 = $&code_low"
echo "code_max_last8 = $&code_high"

* Write the waveforms on the 50 ps grid
linearize v(code) v(lock) v(early) v(clk_div) v(load) v(vctrl_preset)
wrdata build/logic/loop_beh.txt v(code) v(lock) v(early) v(clk_div) v(load) v(vctrl_preset)
setplot previous

* Fail when lock never rises or drops again
if lock_update = 0
  echo "loop did not lock"
  quit 1
end
if lock_low < 0.9
  echo "lock dropped after it rose"
  quit 1
end
.endc

.end
