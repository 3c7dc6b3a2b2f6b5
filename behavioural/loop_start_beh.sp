Keesh behavioural cold start at 800 MHz
* Paths are relative to the project root.

.param fref=800meg vdd=1.8 d0=145p s=58p
.include behavioural/loop_core_beh.spice

* Carry the lock code into the control section, which cannot read a .meas result
vlock_point lock_point 0 {lock_code}

* Release reset and leave the register port on the status register (address 9)
vreset rst_n 0 pwl(0 0 1n 0 1.06n {vdd})
vwrite reg_we 0 0
vaddr3 reg_addr3 0 {vdd}
vaddr2 reg_addr2 0 0
vaddr1 reg_addr1 0 0
vaddr0 reg_addr0 0 {vdd}
vdata7 reg_wdata7 0 0
vdata6 reg_wdata6 0 0
vdata5 reg_wdata5 0 0
vdata4 reg_wdata4 0 0
vdata3 reg_wdata3 0 0
vdata2 reg_wdata2 0 0
vdata1 reg_wdata1 0 0
vdata0 reg_wdata0 0 0

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Start from zero because the ramps of the segment models have no DC solution
tran 50p 1100n 0 1p uic
rusage time

* Sample the code, the state and lock after each clk_div edge
* The code register loads 5.6 ns after an edge, so each sample is taken 8 ns after it.
let release_edge = 0
let track_edge = 0
let track_code = 0
let lock_edge = 0
let code_low = 511
let code_high = 0
let last_code = -1
let edge = 1
while edge <= 109
  meas tran edge_time when v(clk_div)=0.9 rise=$&edge
  let sample = edge_time + 8n
  meas tran code_now find v(code) at=$&sample
  meas tran state_now find v(state) at=$&sample
  meas tran lock_now find v(lock) at=$&sample
  meas tran preset_now find v(vctrl_preset) at=$&sample
  if release_edge = 0
    if preset_now < 0.9
      let release_edge = edge
      echo "edge $&edge: vctrl_preset released"
    end
  end
  if code_now <> last_code
    echo "edge $&edge: code $&code_now, state $&state_now, lock $&lock_now"
    let last_code = code_now
  end
  if track_edge = 0
    if state_now = 4
      let track_edge = edge
      let track_code = code_now
    end
  end
  if lock_edge = 0
    if lock_now > 0.9
      let lock_edge = edge
      echo "edge $&edge: lock asserted, code $&code_now"
    end
  end
  if edge > 100
    let code_low = min(code_low, code_now)
    let code_high = max(code_high, code_now)
  end
  let edge = edge + 1
end

* Summarise the run
meas tran lock_point find v(lock_point) at=1n
meas tran lock_time when v(lock)=0.9 rise=1
let after_lock = lock_time + 0.1n
meas tran lock_low min v(lock) from=$&after_lock to=1100n
meas tran cal_fail_high max v(cal_fail) from=0 to=1100n
echo "release_edge = $&release_edge"
echo "track_edge = $&track_edge"
echo "track_code = $&track_code"
echo "lock_edge = $&lock_edge"
echo "code_min_last9 = $&code_low"
echo "code_max_last9 = $&code_high"

* Write the waveforms on the 50 ps grid
linearize v(code) v(state) v(lock) v(early) v(clk_div) v(vctrl_preset) v(cal_fail)
wrdata build/logic/loop_start_beh.txt v(code) v(state) v(lock) v(early) v(clk_div) v(vctrl_preset) v(cal_fail)
setplot previous

* Fail on a wrong sequence
if release_edge <> 34
  echo "vctrl_preset not released at edge 34"
  quit 1
end
if abs(track_code - lock_point) > 2
  echo "tracking starts more than two codes from lock"
  quit 1
end
if lock_edge = 0
  echo "loop did not lock"
  quit 1
end
if lock_low < 0.9
  echo "lock dropped after it rose"
  quit 1
end
if cal_fail_high > 0.9
  echo "cal_fail asserted"
  quit 1
end
.endc

.end
