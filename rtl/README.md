# Keesh loop logic

The logic closes the delay loop in the clk_div domain (50 to 100 MHz). It takes the detector's
early, passes it through a two-flop synchroniser, filters the decisions in an up/down accumulator and
steps the 9-bit delay code that all three segments share. It also flags lock. The start-up
sequencer, the coarse search and calibration failure are not built yet. The state machine has a
reset state and a tracking state, and the sequencer's states will go between them.

keesh_logic (keesh_logic.sv) is the synthesisable design. keesh_cosim (keesh_cosim.sv) wraps it for
ngspice's d_cosim.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk_div | in | divided reference clock |
| rst_n | in | asynchronous reset, active low, released through a two-flop synchroniser |
| early | in | detector's qb, 1 when the master is early and more delay is wanted, asynchronous to clk_div |
| code[8:0] | out | delay code, coarse tap c[8:5], fine c[4:0] |
| vctrl_preset | out | holds vctrl at vstart while asserted |
| lock | out | lock flag |
| cal_fail | out | calibration failure, tied to 0 until the search exists |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write port, sampled on clk_div |
| reg_rdata[7:0] | out | register read data, combinational from reg_addr |

## Operation

Reset is asserted at once when rst_n falls. The internal reset is released on the second clk_div
edge after rst_n rises. vctrl_preset is asserted during reset and falls on the next edge, and the
first decision is taken on the edge after that. The code is 0 after reset.

Every clk_div cycle gives one decision: up when the synchronised early is 1, down when it is 0. The
decision is added to the accumulator. When the accumulator's magnitude reaches the threshold register,
the code steps by one in its direction and the accumulator is cleared. The code is one binary number,
so the fine bits carry into the coarse bits, and it saturates at 0 and 511. A decision uses early as
it was two edges earlier, so in the loop a code change shows in the decisions three updates later and
the code settles into a cycle of about six codes with a period of ten updates.

An update is a step of the filter, and a reversal is an update in the opposite direction to the one
before. Lock is asserted at a reversal that comes fewer updates after the previous reversal than the
lock window holds (8 by default), so the two reversals lie within one window. Lock is deasserted
after sixteen decisions in a row in one direction, and the reversal history is cleared with it.

A write to address 6 loads the code at once from the stored code[8] bit and reg_wdata. It clears
the accumulator, the lock flag and the reversal history. To preset a code of 256 or more, write
address 7 first. With enable low the code, the accumulator and the lock detector hold their state.

## Registers

| Address | Name | Reset | Access | Contents |
|---|---|---|---|---|
| 0 | control | 0x01 | read/write | bit 0 enable (tracking runs), bit 1 restart and bit 2 code override (stored, for the sequencer) |
| 1 | bias wait | 32 | read/write | clk_div cycles, stored for the sequencer |
| 2 | search stride | 3 | read/write | coarse taps, stored for the search |
| 3 | threshold | 1 | read/write | accumulator magnitude that steps the code |
| 4 | lock window | 8 | read/write | updates that must hold two reversals |
| 5 | status | 0 | read only | bit 0 lock, bit 1 cal_fail |
| 6 | code low | 0 | read/write | reads code[7:0], a write loads the code |
| 7 | code high | 0 | read/write | reads code[8] in bit 0, a write stores bit 0 for the next write to address 6 |

## Rules for the sequencer still to be built

- Bias wait. The sequencer holds the search back for the bias wait register's count of clk_div
  cycles after reset, so the cells have their full current before the first coarse decision. The
  default, 32 cycles, comes from the slowest bias start-up (0.3 us at ss) at the fastest clk_div
  (100 MHz at 800 MHz ref): 32 cycles are 0.32 us there, and 0.64 us at 400 MHz, which keeps the
  400 MHz lock near 1.7 us. A default of 16 lasts only 0.16 us at 800 MHz; a search started on slow
  cells can then settle on a master delay of 3T/2 (the slave at 3T/4), which reads as lock and is
  never left. The logic's bench must run an 800 MHz cold start at ss for this reason. That case is
  not built yet and is listed in signoff/pending.

## d_cosim form

ngspice's `vlnggen` reorders the ports of a Verilated module, so keesh_cosim has exactly one input
vector and one output vector. In a d_cosim node list the first node is the most significant bit.
This order was checked with a 4-bit counter built the same way.

| Input node | Bit | Signal |
|---|---|---|
| 1 | inputs[14] | clk_div |
| 2 | inputs[13] | rst_n |
| 3 | inputs[12] | early |
| 4 | inputs[11] | reg_we |
| 5 to 7 | inputs[10:8] | reg_addr[2:0], reg_addr[2] first |
| 8 to 15 | inputs[7:0] | reg_wdata[7:0], reg_wdata[7] first |

| Output node | Bit | Signal |
|---|---|---|
| 1 to 9 | outputs[19:11] | code[8:0], code[8] first |
| 10 | outputs[10] | vctrl_preset |
| 11 | outputs[9] | lock |
| 12 | outputs[8] | cal_fail |
| 13 to 20 | outputs[7:0] | reg_rdata[7:0], reg_rdata[7] first |

Build the library from the project root with `make logic-so`. It runs `ngspice vlnggen` in
build/logic and leaves build/logic/keesh_cosim.so. A deck run from the project root loads it with

```
.model keesh_logic_cosim d_cosim(simulation="build/logic/keesh_cosim.so" delay=10p)
```

and an instance that lists 15 digital input nodes and 20 digital output nodes in the order of the
tables above. The behavioural loop deck (behavioural/loop_beh.sp) has a complete instance.

XSPICE bridges and d_cosim default to 1 ns delays, so set them. The behavioural loop uses these:

| Model | Settings |
|---|---|
| d_cosim | delay=10p |
| adc_bridge into the logic | in_low = in_high = vdd/2, rise_delay = fall_delay = 10p |
| dac_bridge out of the logic | out_low=0, out_high=vdd, t_rise = t_fall = 30p |

In a transistor bench the code bits must reach the code register through transistor inverters, not
straight from a dac_bridge. The reg_rdata nodes can be left unconnected.

Note that Verilator starts every flop at 0 and sees no falling edge on an rst_n that is low from time
0. The registers take their reset values on the first clk_div edge, which always comes while the
internal reset is still held. Until that edge the register read data shows 0, while code, lock and
vctrl_preset already show their reset values.

## Tests

Run the Icarus testbench (tests/rtl/keesh_logic_tb.sv) with `make logic-test`. It prints each case
as it runs, then the counts, with the failure count on the last line. It exits with status 1 on any
failure, so keep the `-N` option of vvp.

| Case | What is checked |
|---|---|
| reset | no x or z on any output bit (checked with ===) before the first clock, in reset and after release, then code 0, vctrl_preset timing and the start of tracking |
| registers | defaults, storage of addresses 0 to 2, status read only |
| tracking, threshold 1 and 3 | code steps up on early = 1 and down on early = 0, once every threshold decisions |
| accumulator | alternating decisions with threshold 2 never step the code |
| enable | enable low holds the code |
| carry | 30 to 34 and back to 31 across the carry into c[5], and 254 to 256 across the carry into c[8] |
| saturation | code stops at 511 and at 0 |
| preset | a write to address 6 loads {code[8] register, data} and clears the accumulator |
| lock | a bench loop with three updates of latency around code 200 makes a cycle from 198 to 203, and lock rises at update 15, the second reversal, and holds |
| loss of lock | lock falls exactly at the sixteenth decision in one direction |
| lock window 5 and 6 | reversals five updates apart never lock with a window of 5 and lock at update 15 with 6 |

With Icarus 13.0 the bench runs 12 cases and 210 checks with 0 failures and 0 unknown output bits.
