Keesh behavioural loop at 800 MHz
* Paths are relative to the project root.

.param fref=800meg vdd=1.8 d0=145p s=58p
.include behavioural/loop_core_beh.spice

.param preset_code={floor(lock_code) - 6}

* Give bit k of the preset code as a level
.func preset_bit(k) {vdd * (floor(preset_code / 2**k) - 2 * floor(preset_code / 2**(k + 1)))}

* Release reset, then preset the code with one write to code low (address 10) at the third clk_div edge
vreset rst_n 0 pwl(0 0 1n 0 1.06n {vdd})
vwrite reg_we 0 pwl(0 0 25n 0 25.06n {vdd} 35n {vdd} 35.06n 0)
vaddr3 reg_addr3 0 {vdd}
vaddr2 reg_addr2 0 0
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

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Start from zero because the ramps of the segment models have no DC solution
tran 50p 320n 0 1p uic
rusage time

* Sample the code and lock after each clk_div edge
* Updates are counted from the preset at the third edge. The code register loads 5.6 ns after
* an edge, so each sample is taken 8 ns after it.
let lock_update = 0
let code_sum = 0
let code_low = 511
let code_high = 0
let edge = 4
while edge <= 31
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
  if update > 20
    let code_sum = code_sum + code_now
    let code_low = min(code_low, code_now)
    let code_high = max(code_high, code_now)
  end
  let edge = edge + 1
end

* Summarise the run
meas tran lock_time when v(lock)=0.9 rise=1
let after_lock = lock_time + 0.1n
meas tran lock_low min v(lock) from=$&after_lock to=320n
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
