# Keesh loop logic

The logic closes the delay loop in the clk_div domain (50 to 100 MHz). After reset it waits for the
bias to start, searches the 9-bit delay code for the master's lock point, then tracks it with a
bang-bang loop filter and flags lock. The code is shared by all three segments, with the coarse tap
in c[8:5] and the fine code in c[4:0]. There is one clock domain. The detector's early passes a
two-flop synchroniser, and rst_n is asserted asynchronously and released through a two-flop
synchroniser.

keesh_logic (keesh_logic.sv) is the synthesisable design. keesh_cosim (keesh_cosim.sv) wraps it for
ngspice's d_cosim.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk_div | in | divided reference clock |
| rst_n | in | asynchronous reset, active low |
| early | in | detector's qb, 1 when the master is early and more delay is wanted, asynchronous to clk_div |
| code[8:0] | out | delay code, coarse tap c[8:5], fine c[4:0] |
| vctrl_preset | out | holds vctrl at vstart while asserted |
| lock | out | lock flag |
| cal_fail | out | calibration failure |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write port, sampled on the rising edge of clk_div |
| reg_rdata[7:0] | out | register read data, combinational from reg_addr |

## Operation

The logic takes one decision at every rising clk_div edge, up when early was 1 and down when it
was 0. A decision uses early as it was sampled two edges earlier, so a code step shows in the
decisions L edges later, where L is the loop latency. L is 3 when the detector answers within the
same clk_div cycle (as in the behavioural loop), and it was about 4 in the first transistor loop.

### Start-up

Reset holds the code at 0, which puts the master under half a period at every corner and frequency,
and asserts vctrl_preset. The internal reset ends on the second clk_div edge after rst_n rises. The
sequencer then counts the bias wait, and releases vctrl_preset on the last edge of it. With the
default of 32 cycles, vctrl_preset falls on the 34th clk_div edge after rst_n rises. The default
comes from the slowest bias start-up (0.3 us at ss) at the fastest clk_div (100 MHz), because a
search on slow cells can settle with the master at 3T/2.

### Search

The search starts at code 0 on the edge that releases vctrl_preset. Each trial holds its code for
the search wait and then reads one decision, so a trial lasts exactly the search wait and the
search wait must be at least L. The default of 4 cycles covers the transistor loop. A wait of 5
would also cover L = 5, but it adds 10 edges (0.2 us) to the worst search of the model's cases at
400 MHz (ten trials of the wait after code 0) and takes the model's lock time at ff from 1.70 to
1.90 us. A wait that turns out too short grows by itself, as described below. The trials run in
three steps:

1. The climb reads code 0 on the first edge after the release. The code has been 0 through the
   whole bias wait, so this trial is judged by a vote of the decisions in the wait, an up/down
   count that saturates at ±7, and it reads early when the count is above 0. The climb then steps
   up by the search stride (3 taps, 96 codes) until a trial reads late. After code 480 the next
   trial is code 511.
2. The bisection halves the taps between the last early trial and the late one, at fine code 0,
   until they are one tap apart.
3. The fine search sets the fine bits from c[4] down to c[1] in that tap, keeping each bit that
   reads early. It stops there, because tracking settles the last code in at most one update,
   where a trial of c[0] would take a whole search wait. The first fine decision is not read before
   the fine settling count (8 cycles, counted from the release of vctrl_preset) has passed and the
   trial has then been held for the search wait.

A late read in the climb, other than at code 0, is taken only when the decision on the next edge
is late too, so the trial that ends the climb lasts one edge longer. One wrong decision then can't
end the climb below the lock point. When the second read is early the two reads disagree. Either a
decision was wrong, or the search wait is shorter than L and the first read saw the trial before,
and then the trial that read early may already be past a full period, beyond which lies a false
lock point at 3T/2. The search therefore starts again at code 0 and the search wait grows by one.

Tracking starts from the last code that read early, within two codes of the lock point when the
decisions are clean. With the lock point between codes 200 (early) and 201 (late) the trials are
0, 96, 192, 288, 224, 208, 200, 204 and 202, and tracking starts at 200 on the 34th edge after the
release.

A search fails when code 0 reads late or code 511 reads early. Tracking that loses lock pinned at a
rail (see Loss of lock) fails in the same way, because the lock point then lies beyond that rail.
The first failure asserts cal_fail, sets the code to 0, asserts vctrl_preset for another bias wait
and searches again. A failure while cal_fail is asserted stops the sequencer in the failed state
with the code at that rail, cal_fail asserted and vctrl_preset released. Only lock (and restart or
reset) deasserts cal_fail. A search that merely ends in tracking leaves it asserted, because one
wrong decision can end a search on a line whose lock point lies beyond a rail.

### Tracking and lock

Tracking adds each decision to an up/down accumulator. When the accumulator's magnitude reaches the
threshold, the code steps by one in its direction and the accumulator is cleared. The code is one
binary number, so the fine code carries into the coarse code. Before lock the acquisition threshold
(1) applies and after lock the tracking threshold (5).

An update is a step that moves the code, so a step at 0 or 511 that cannot move it is no update. A
reversal is an update in the opposite direction to the update before, and its turn code is the code
it leaves. A run is the updates from one reversal to the next, counted with the reversal that
starts it, and the start of tracking counts as a reversal. A run fits when it is at least the
reversal gap (5) and less than the lock window (12) long. Lock is asserted at a reversal when the
run it ends and the run before it both fit, and its turn code is neither 0 nor 511.

With the acquisition threshold of 1 the code cycles over 2L codes and every run is 2L - 1 updates
long (5 at L = 3, 7 at L = 4, 9 at L = 5). The default gap is the shortest of these, and the
default window takes every L up to 6. Lock therefore comes at the second reversal when the first
run from the start of tracking fits, and otherwise at the third, one run (2L - 1 updates) later.

One fitting run is not enough because of noise near a rail. With the lock point beyond the rail
and one decision in six wrong, the code walks toward the rail in runs of 3 to 11 updates broken by
runs of 1 away from it, so a single fitting run comes every few updates. A run of 5 away from the
rail needs four wrong decisions in a row. A turn at 0 or 511 never asserts lock, because the rail
and not the loop turned the code, but the run that it ends may be the first of the two. At L = 3
every lock point from code 2 to 508 locks. A lock point closer to a rail clips the cycle to runs
shorter than the gap, and the one between 509 and 510 locks only with a gap of 4.

At lock the gear shift sets the code to the midpoint of the last two turn codes (rounded down),
clears the accumulator and the count of decisions in one direction, and applies the tracking
threshold. After a step, L - 1 more decisions in the same direction are already on their way, so
the tracking threshold must be at least L. The code then dithers over two codes. A write to either
threshold register clears the accumulator.

### Loss of lock

Sixteen decisions in one direction in tracking deassert lock and restart the search at code 0 on
that edge, without a bias wait. When the code stands at the rail that those decisions push against
(511 for decisions up, 0 for decisions down), the search fails instead. This also applies before
lock, so a code write more than about 16 - L codes from the lock point ends in a new search. The
trial at code 0 of a restarted search is read after the search wait, not by a vote.

A loss before lock also lengthens the search wait by one cycle, up to 6. With a wait shorter than L
every trial reads the decision of the trial before, so each search ends a stride or more above the
lock point and would do so again after every restart. With L = 5 the model locks this way after
one or two more searches, 1.3 to 1.5 us later than with L = 4 at 400 MHz. The limit of 6 is the
longest L whose runs of 2L - 1 updates fit the default window.

### Register control

A write to code low (address 10) loads the code from the code high register's bit 0 and reg_wdata,
releases vctrl_preset and starts tracking from that code with the acquisition threshold, skipping
any bias wait or search in progress. It clears the accumulator, lock and the reversal history. To
load a code of 256 or more, write code high first. The first decision after the write is taken on
the next edge, and the two decisions after the write still carry early from before it.

Writing 1 to the restart bit clears lock and cal_fail, sets the code to 0, asserts vctrl_preset and
starts the whole sequence again. The bit clears itself.

While the override bit is set, the search and tracking stand still. Trials are not read, no
decision is taken and lock cannot be lost. A code write still loads the code. The bias wait still
runs and releases vctrl_preset, and the vote on code 0 goes on, so a search held at code 0 reads
it on the edge that clears the override. To start the loop at a given code with settled
regulation, set override, write the code, wait, and clear override. Tracking then starts on the
edge that clears it.

While enable is low, the sequencer, the search and tracking all stand still, the bias wait
included. Register writes, code writes and restart still act.

## Registers

| Address | Name | Reset | Access | Contents |
|---|---|---|---|---|
| 0 | control | 0x01 | read/write | bit 0 enable, bit 1 restart (write 1, reads 0), bit 2 code override |
| 1 | bias wait | 32 | read/write | clk_div cycles that vctrl_preset is held after reset, restart or a failed search |
| 2 | search stride | 3 | read/write | taps between climb trials (0 acts as 1) |
| 3 | search wait | 4 | read/write | clk_div cycles a trial is held before its decision is read (0 acts as 1), grows by one up to 6 at a loss before lock or a contradicted climb read |
| 4 | fine settling | 8 | read/write | clk_div cycles from the release of vctrl_preset before a fine trial's wait starts |
| 5 | acquisition threshold | 1 | read/write | accumulator magnitude that steps the code before lock |
| 6 | tracking threshold | 5 | read/write | accumulator magnitude that steps the code after lock |
| 7 | lock window | 12 | read/write | a run fits when it is shorter than this many updates |
| 8 | reversal gap | 5 | read/write | a run fits when it is at least this many updates long |
| 9 | status | 0 | read only | bit 0 lock, bit 1 cal_fail, bits 4:2 sequencer state |
| 10 | code low | 0 | read/write | reads code[7:0], a write loads the code and starts tracking |
| 11 | code high | 0 | read/write | reads code[8] in bit 0, a write stores bit 0 for the next write to code low |
| 12 to 15 | | 0 | read only | unused |

| Sequencer state | Value | vctrl_preset |
|---|---|---|
| bias wait | 0 | asserted |
| climb | 1 | released |
| bisection | 2 | released |
| fine search | 3 | released |
| tracking | 4 | released |
| failed | 5 | released |

reg_rdata reads 0 while rst_n is low. The outputs take their reset values from rst_n directly as
well as from the flops. A simulator that sees no falling edge on an rst_n held low from time 0
therefore still shows known outputs before the first clk_div edge.

## d_cosim form

ngspice's `vlnggen` reorders the ports of a Verilated module, so keesh_cosim has exactly one input
vector and one output vector. In a d_cosim node list the first node is the most significant bit.

| Input node | Bit | Signal |
|---|---|---|
| 1 | inputs[15] | clk_div |
| 2 | inputs[14] | rst_n |
| 3 | inputs[13] | early |
| 4 | inputs[12] | reg_we |
| 5 to 8 | inputs[11:8] | reg_addr[3:0], reg_addr[3] first |
| 9 to 16 | inputs[7:0] | reg_wdata[7:0], reg_wdata[7] first |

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

and an instance that lists 16 digital input nodes and 20 digital output nodes in the order of the
tables above. behavioural/loop_core_beh.spice has a complete instance. Hold reg_addr at 9 and
bridge reg_rdata[4:2] out to watch the sequencer state.

XSPICE bridges and d_cosim default to 1 ns delays, so set them. The behavioural loop uses these:

| Model | Settings |
|---|---|
| d_cosim | delay=10p |
| adc_bridge into the logic | in_low = in_high = vdd/2, rise_delay = fall_delay = 10p |
| dac_bridge out of the logic | out_low=0, out_high=vdd, t_rise = t_fall = 30p |

In a transistor bench the code bits must reach the code register through transistor inverters, not
straight from a dac_bridge. The reg_rdata nodes can be left unconnected.

Verilator starts every flop at 0 and sees no falling edge on an rst_n that is low from time 0. The
reset synchroniser, at 0, then holds the internal reset until its second clk_div edge after rst_n
rises, and the state at 0 is the bias wait with vctrl_preset asserted. The registers read 0 until
the first clk_div edge loads their reset values.

## Tests

`make logic-test` builds and runs the Icarus testbench (tests/rtl/keesh_logic_tb.sv), then the reset
test. The testbench closes the loop through a plant whose early changes 3 ns after an edge from the
code it sees, delayed by 0, 1 or 2 further clk_div cycles for L = 3, 4 or 5. Beside the cases, a
checker follows every edge in tracking and fails on any code change, lock change or loss that the
rules above do not give: each step at least the threshold's count of decisions after the last,
lock exactly at a reversal not at a rail whose run and the run before it fit, the gear shift to
the midpoint with cal_fail deasserted, and at the sixteenth decision in one direction either the
restart of the search or, at the rail those decisions push against, the failed search. It prints
each case as it runs and the counts at the end, and exits with status 1 on any failure.

| Case | What is checked |
|---|---|
| reset and bias wait | no unknown output bit before the first clock, reset values, vctrl_preset released on the 32nd edge of the bias wait, code 0 read on the next edge |
| registers | reset value of all 16 addresses, storage of addresses 1 to 8, control bits, restart reads 0, status and unused addresses read only, code low and high |
| search, defaults | every trial code and its hold from the release to tracking at 200: 1 edge for code 0, 5 for the trial that ends the climb, 4 for the others |
| search, latency and wait | the same trials at L = 4, at L = 5 with a search wait of 5, and with search waits of 3 and 8 |
| search, stride 5, 2 and 40 | climb and bisection over several taps, and a climb straight to 511 |
| search beside a stride boundary | lock points 97, 95 and 500 (the last through the trial at 511) |
| fine settling | a fine settling of 100 holds the first fine decision to 104 edges after the release |
| acquisition and gear shift | lock on the 15th edge at L = 3 from code 194, gear shift to 200, lock held 400 edges within 199 to 202; the same at L = 4 and 5, and no lock at L = 5 with a window of 9 |
| search to lock | lock held 200 edges within two codes at L = 3, 4 and 5, the last after the search wait has grown to 5 |
| reversal gap and lock window | runs of 5 never lock with a gap of 6 or a window of 5, lock on the 15th edge with a gap of 5 and on the 20th with a window of 6, and runs of 6 down between runs of 2 up never lock |
| toggling early | no lock in 200 edges |
| noisy rail | a lock point just past 511 or 0 with one wrong decision in six or nine near the rail: no lock in tracking from 2 or 6 codes off the rail, and from reset cal_fail and the failed state at the rail |
| lock point beside the rails | lock points 508 and 2 lock with the gear shift to 508 and 2, and hold; 509 locks only with a gap of 4 |
| threshold write | a write clears the accumulator (threshold 3) |
| carry and saturation | 30 to 33 and 254 to 257 across the carries, saturation at 511 and 0 |
| accumulator | alternating decisions with threshold 2 never step |
| loss of lock | lock held 15 decisions up after the gear shift, lost at the 16th, search from code 0 with vctrl_preset low, lock again |
| loss in acquisition | a start 50 codes below lock restarts the search at the 16th decision with a search wait of 5, further losses stop at 6, and a written 8 stays |
| loss pinned at 511 | sixteen decisions up at 511 fail the search, and the retry ends in the failed state at 511 |
| vote on code 0 | three decisions against the rest of the bias wait neither start a climb from a late code 0 nor stop it from an early one |
| late climb read contradicted | one wrong late decision at trial 96 restarts the search at code 0 with a search wait of 5, and the loop locks; a code write between the two reads cancels the second |
| cal_fail at 0 and 511 | failure timing, vctrl_preset for the bias wait, the retry and the failed state |
| late bias | cells three times slow at reset, nominal 500 ns later: the first search fails, the retry tracks with cal_fail still asserted, and lock deasserts it |
| cold start at 800 MHz | segment of 230 ps plus 82 ps a tap, cells twice slow at reset: locks at the T/2 point (code 32), not at 3T/2 |
| 520 MHz | the same segment with the lock point at code 97.9, just above the stride boundary |
| restart | from lock and from the failed state, with a bias wait of 10 |
| code write and override | a write in the bias wait releases vctrl_preset, override holds the code against 60 decisions, a write under override loads it |
| override and enable in the sequence | override holds the first trial, the search then runs as from the release, enable low holds the bias wait and the code |

The reset test (tests/rtl/keesh_logic_reset_tb.sv) holds rst_n low from time 0 without an event,
then locks, applies a 2 ns reset pulse in tracking, and a reset during a code write released
0.1 ns before an edge. It samples all 20 output bits every 0.5 ns and prints
`reset_unknown_outputs`, the number of output bits that were x or z at any sample. Run it alone with
`python3 benches/logic_reset.py`. The script exits with status 1 when Icarus is missing, the build
fails, the simulation fails, or it prints no single count. tests/test_logic_reset.py tests it with
the design (0), a stand-in with six unknown bits (tests/cases/keesh_logic_unknown.sv) and failing
runs.

`python3 benches/logic.py` is signoff's bench logic. It runs the model's logic bench
(model/README.md) and the reset test, and prints `failures`, `cases` and `reset_unknown_outputs`.

| Result (Icarus 13.0) | Value |
|---|---|
| Testbench | 31 cases, 22,012 checks, 0 failures; the checker followed 6,138 edges of tracking, 31 locks, 7 losses and 1 failed search at a rail |
| Reset test | reset_unknown_outputs = 0 over 4,522 samples, 6 value checks passed |

### Behavioural loop

`make logic-loop` closes the behavioural loop (behavioural/loop_beh.sp) around the Verilated logic at
800 MHz, starting six codes below lock with a code write. `make logic-start` runs the same loop from
reset (behavioural/loop_start_beh.sp). It fails unless vctrl_preset is released on edge 34, tracking
starts within two codes of the lock point, and lock rises, holds and comes without cal_fail.

| Result (behavioural models, ngspice 45, 800 MHz, lock point 92.41) | Preset run | Cold start |
|---|---|---|
| vctrl_preset released | at the code write | edge 34 |
| Trials | | 0, 96, 32, 64, 80, 88, 92, 94 |
| Tracking starts | code 86 | edge 64, code 92 |
| Lock asserted | update 15, gear shift to 92 | edge 77, gear shift to 92 |
| Code after lock | 92 and 93 | 92 and 93 |
| CPU time (ngspice analysis, one thread) | 34 and 37 s (two runs) | 100, 110 and 122 s (three runs) |

These runs say nothing about the transistor loop. The cold start takes the lock point for its check
from a source set to lock_code, because the control section can't read a .meas result.

### Synthesis

`make logic-synth` runs `yosys -p "read_slang rtl/keesh_logic.sv; synth -top keesh_logic; stat"`.
Yosys 0.69 synthesises the design to 1,243 generic cells with 157 flops. Mapped to the sky130hd
typical library with `dfflibmap` and `abc -D 10000` it is 1,044 cells and about 9,560 um2. The
stock OpenROAD flow has not been run on it.
