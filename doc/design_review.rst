Design review findings
======================

The plan was read three times by reviewers who had no part in it. The first reading came before
any circuit was drawn (D1 to D10, and R1 from a second look at the start-up). The second came after
the first closed loop on transistors (E1 to E10), and the third read the plan as changed by it (P1
to P5). Each finding was shown with a failing case and the plan was changed before the design work
that followed. A fourth reading (Q rows) took the places where the built design departs from the
changed plan. After the loop ran at every corner, a third review of the plan measured the segment
at ss (F rows), and the redesign that followed was read again where it departs from the plan
(S rows). The last column names the test or run of this project that covers each fault today,
or says that it is not built yet. The figures of those runs are in the README.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The detector samples refb on the rise of the master's output, so q is 0 while the master is
       shorter than half a period, when more delay is wanted. Wired straight to early, q made the
       loop settle with the master at one full period at ss, 800 MHz, and end in calibration
       failure at code 0 at 400 MHz.
     - serious
     - early is the detector's inverted output qb (netlist/keesh_core.spice). The model takes the
       detector's sign from the detector's own run (detector_early_below_lock).
     - The loop bench prints core_first_step, the sign of the whole core's first code step from
       below the lock point, at every corner at 400 and 800 MHz (the row first_step_upward). The
       lockpoint bench, which prints early below and above lock, is not built yet.
   * - D2
     - With the pump's adding and removing currents at 31 : 32 the fine full scale settles at
       32/31 of a coarse step, so fs_error_pct reads +6.6 % at every corner and each carry steps
       back by about one LSB.
     - serious
     - Adding (during the full-scale pulse) to removing (during one cell delay) is 32 : 31 in the
       pump, set by repeated unit devices.
     - The segment bench prints fs_error_pct at every corner at -40, 27 and 125 °C, and the carry
       bench prints each carry step per direction.
   * - D3
     - A tap select that changes while an edge is between the old and the new tap sends a 25 to
       70 ps runt to ck90 and to the master at every carry that the dither crosses.
     - serious
     - Each segment takes its code into its own bank while the old and the new tap are at the
       same level, the tap select is one-hot, and the code register loads on a falling ref edge.
     - The carry bench steps the code across every carry in both directions at 800 MHz at each
       corner and counts pulses shorter than T/4 and edges with a wrong code. The same sweep at
       400 and 556 MHz is the make target carry-sweep, whose run is recorded in the README.
   * - D4
     - ref carried about 65 fF against about 5 fF on refb, and A drove a heavier input than B and
       S, for -20 to -37 ps of phase error at ss before mismatch.
     - serious
     - Every segment input presents the same load. keesh_ibuf replicates it. ref feeds A, S and
       one keesh_ibuf, and refb feeds the detector's keesh_obuf and two dummy keesh_ibuf inputs.
     - The loads are in netlist/keesh_core.spice. The lockpoint bench, which measures the
       systematic error, is not built yet.
   * - D5
     - With three updates of latency the code cycles over about six codes, so a lock test of
       ±2 LSB never held.
     - serious
     - Figures are in code units, and lock_held follows E6.
     - tests/test_loop_analysis.py.
   * - D6
     - With d0 near 240 ps at ss and about 123 ps at ff, code 511 reached only about 698 ps at ff.
       A larger step broke the four-tap search stride at ss.
     - serious
     - The search stride is a register of three taps, and the segment bench carries the bias
       generator and the fine regulation instead of ideal sources.
     - The segment bench prints delay_min_ps, delay_max_ps and stride_span_max_ps. The logic
       bench runs the stride boundary at 800 MHz on ss figures (stride_boundary_800_ss).
   * - D7
     - vctrl_preset released before the bias had started leaves vctrl too low. The replica misses
       its edge, the pump only removes charge and no DTC fires again.
     - serious
     - A bias wait before release (register, default 32 cycles, see R1), vstart from a copy of the
       discharge device, and a missing replica edge that raises vctrl.
     - The loop and model benches measure the bias start-up on transistors (bias_start_tau_ns) and
       the regulation's start error. The logic bench's slow-bias case is
       cold_start_800_ss_slow_bias. A cold start of the regulation on transistors from vctrl at
       vstart is not run.
   * - D8
     - The first plan's benches took about 720 CPU minutes, near the 120-minute CI limit.
     - serious
     - A short segment sweep, a preset vctrl and the two-run form (see E9 and P2).
     - The README records each bench's CPU and CI's wall time.
   * - D9
     - The DTC delays rising edges only, so ck90's duty cycle falls by up to one coarse step at fine
       code 31.
     - minor
     - Keesh places the rising edge only. The datasheet is to state the duty cycle at every
       corner.
     - The segment bench prints duty_fine0_pct and duty_fine31_pct. The datasheet is not built
       yet.
   * - D10
     - With the synchroniser a decision needs about 28 reference cycles at 400 MHz to reach the
       segments, so a ten-cycle transistor run shows no correction.
     - minor
     - The transistor run lasts to the first reversal plus two updates (see P5).
     - The loop bench at 400 MHz, run by `make loop-400` (recorded in the README; over a CI
       run's 20 minutes).
   * - R1
     - Cold start at 800 MHz, ss, with a bias start-up of 0.3 µs: a bias wait of 16 clk_div cycles
       lasts only 0.16 µs, so the search starts while the cells are slow, and the loop can settle
       with the master at 3T/2 with lock asserted.
     - serious
     - The bias wait counts clk_div cycles and defaults to 32 (0.32 µs at 100 MHz).
     - The logic bench case cold_start_800_ss_slow_bias.

After the first closed loop
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The fine stage precharged on a timer inside its input's low phase. At ss -40 °C the
       replica's ramp started at 1.03 V instead of 1.71 V and the regulation settled 4.3 times
       off (fs_error +120 to +184 % at ss).
     - serious
     - keesh_dtc is self-timed: discharge on the rising input, a latched trip that cuts the
       discharge and precharges at once, precharge ended on the ramp's level, plates taking the
       next code afterwards, output reset by the input's fall.
     - benches/dtc_history.sp (static against alternating codes 0 and 31). The segment bench's
       fs_error_pct at nine points and the carry bench's steps per direction.
   * - E2
     - The multiplexer (about 220 ps) and the DTC's output inverter made the code-0 delay 356 ps
       at ss -40 °C, so the master had no lock point at 800 MHz at ss.
     - serious
     - A tree multiplexer with small internal nodes, a comparator with a small first stage, a
       small DTC input.
     - The segment bench prints delay_min_ps with mux_delay_ps and dtc_delay_ps apart.
   * - E3
     - The multiplexer's fall was 124 ps slower than its rise, so B's input was low for about
       230 ps and B ran 26 to 37 ps faster than A.
     - serious
     - Balanced multiplexer edges, and a DTC output that falls one gate after its input.
     - The segment bench prints duty_shift_ps, the change of the rising delay between input duty
       50 and 38 % (row rising_delay_against_duty). The lockpoint bench, which prints A's and
       B's delays at lock, is not built yet.
   * - E4
     - Power 14.5 mW at tt, 800 MHz.
     - serious
     - Cell enables held off past the selected tap plus one, the ramp stopped at the trip,
       replicas and pump run only in update cycles.
     - The loop bench prints power_mw at tt, 800 MHz. The shares bench (make power-shares)
       measured each block's share once at tt, 800 MHz, in the README's Recorded runs.
   * - E5
     - Lock on a rail and on an early that toggles every cycle.
     - serious
     - A step that cannot move the code is no update, runs between reversals must fit the
       reversal gap, restart and retry clear lock, a threshold write clears the accumulator.
     - The logic bench cases noisy_rail_511, noisy_rail_0, toggling_early and latency 3 to 5 at
       each corner's figures.
   * - E6
     - Lock was shown too weakly: a steady ramp passed the lock test and the run started at its
       own lock point.
     - serious
     - Lock point from where early flips, a start below it, flag low then high, at least four
       codes travelled, twelve locked updates with no drift between the tail's halves.
     - tests/test_loop_analysis.py (a ramp, a flag never low, a stalled start, truncated output)
       and the model's own tests.
   * - E7
     - The loop latency of about four updates made the code cycle over seven codes.
     - serious
     - Gear shift to the tracking threshold at lock (see P1).
     - The logic bench cases latency_3, latency_4 and latency_5.
   * - E8
     - Unmatched pump keep-alive currents gave 3.1 ps of full-scale error at 800 MHz and 6.3 ps
       at 400 MHz.
     - serious
     - Keep-alives switched with the tails or matched through the same mirrors.
     - The pump bench benches/cp.sp and the segment bench's fs_error_pct. The regulation is run
       at 800 MHz only (see Q rows), so the 400 MHz case is not measured.
   * - E9
     - The whole core cost about 13 s of CPU a reference cycle, and CI took 74 minutes on 8 cores.
     - serious
     - About 200 CPU minutes in all and no run over 20, with the two-run form.
     - The README records each bench's CPU and CI's wall time.
   * - E10
     - short_pulses, the carry steps, stride_span_max_ps and first_step were printed but gated by
       nothing.
     - minor
     - Project rows in signoff/keesh.toml, listed in signoff/pending while they fail.
     - signoff run.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Lock is asserted at a peak of the limit cycle, so with the tracking threshold taking over
       there the code stepped on, ran one way sixteen times and lost lock again and again.
     - serious
     - At lock the code goes to the midpoint of the last two reversal codes, the accumulator and
       the one-direction count clear, and the tracking threshold is at least the latency plus
       one (default 5).
     - The logic bench cases latency_3, latency_4 and latency_5 hold lock for 200 updates.
   * - P2
     - A 64-cycle whole-core run is only eight updates, and CI came to about 290 CPU minutes.
     - serious
     - The two-run form at every corner and frequency in CI, whole-core acquisition as a make
       target.
     - The loop bench, `make loop-acquire`, and the CPU table in the README.
   * - P3
     - The self-timed fine stage delays the rising edge only, so A's output duty falls to about
       38 % at ss and a duty row on the output failed by construction.
     - serious
     - A segment's rising-edge delay must hold within 1 ps for input duty 35 to 65 %.
     - The segment bench's duty_shift_ps (row rising_delay_against_duty).
   * - P4
     - A full-scale error of ±8.5 % gives carry steps of -1.6 to +3.6 LSB.
     - serious
     - Full scale within ±3 % without mismatch, so every carry step lies between 0 and 2 LSB.
     - The carry bench's rows carry_step_up and carry_step_down at each corner.
   * - P5
     - A 36-cycle transistor run at 400 MHz is shorter than one correction.
     - minor
     - The transistor run starts below the lock point and lasts to its first reversal plus two
       updates.
     - The loop bench at 400 MHz prints the divider's count and the first step's sign; its run by
       `make loop-400` on commit 6d6a737 (README) stepped up first and counted 8 at every corner.

Departures from the changed plan
--------------------------------

One reviewer with no part in the design read the specification, the plan and a list of the places
where the built design departs from it (the logic's lock window, gap and search rules, the
multiplexer's sense output and the bank clocks, the regulation's pulse timing, and the loop bench's
start, length and model figures). The reviewer ran an Icarus probe of the logic at latencies 3 to
7, single-cell runs of the bank clock, register latch and multiplexer at ss -40 °C, tt and ff
-40 °C, and a deck of the pulse window and pump, and reported two faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A regulation in which four pulses start together on one window opened the window 74 to
       134 ps after the lead cell's output, after two of the four stop edges, so the code-0 and c1
       pulses never formed. Stepping vctrl at tt, 800 MHz moved the pump's net charge to zero at a
       full scale of 37 ps against a target of 63 ps (-41 %).
     - serious
     - The window cell (keesh_frwin) now opens on the gated reference, ahead of every stop edge,
       and the removing pulses land on a held node of the reworked pump (failure note "Pulse
       window opened after the stop edges").
     - The segment bench's fs_error_pct at nine points.
   * - Q2
     - The loop bench at tt, 800 MHz stopped at its 30-minute limit inside the lock-point run.
       With the planned transistor run of about 104 reference cycles it would need over 46
       minutes, and every 400 MHz run twice the simulated time.
     - serious
     - Resting fine stages start with their ramps at the supply, so the operating point converges
       (failure note "Loop bench stuck in its operating point"). The lock-point run at 800 MHz is one of the
       block runs that the benches of a corner share, the transistor run keeps one spare update,
       and a run that would simulate more than 120 ns is not started.
     - The CPU table in the README. The 400 MHz transistor runs stay over the limit in CI (see
       signoff/pending) and are run by `make loop-400`, recorded in the README.

Third reading, after the loop at every corner
---------------------------------------------

Three reviewers with no part in the design read the segment's circuits (with leaf and segment runs
at ss 125 °C and tt), the benches and how each figure is made (with a CI run's logs and one model
bench run without shared results), and the logic and the model. The segment's findings are below;
the loop's figures, the model and the logic (F6 to F11, F13, F14) are answered separately.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss, 125 °C the segment took 314.9 ps at code 0: 159 ps in the multiplexer and 157 ps in
       the fine stage, whose comparator, latch node and output added three gates after the ramp.
       Two segments at code 0 then exceeded half a period at 800 MHz, so the master had no lock
       point at ss.
     - serious
     - The fine stage discharges its ramp through a common-gate pfet whose drain falls at the trip
       and pulls the output up through one pfet, so two gates follow the ramp. Its trip reference
       is made in each fine stage from a supply tap less the gate-source voltage of a copy of the
       comparator device. Its input is 6.2 µm of gate instead of 12.4. The multiplexer's group
       nodes are pulled up from the tap before the selected one (F2). Failure note "Code-0 path
       with two stages after the ramp".
     - The segment bench prints delay_min_ps with mux_delay_ps and dtc_delay_ps at every corner at
       -40, 27 and 125 °C (row segment_delay_min). The code-0 path bench (benches/dtc_path.sp)
       prints each stage's delay (rows code0_path_total and code0_path_fine at tt). The loop bench
       at ss, 800 MHz finds the master's lock point and runs the whole core.
   * - F2
     - Segment B's input is A's output, high 60 to 66 % of the period at ss, because the
       multiplexer's fall took 346 ps against a 154 ps rise. At 66 % input duty the rising delay
       moved 5.15 ps, and six pulses under a quarter period appeared. The duty row ran at 38 %
       only.
     - serious
     - One pfet a group, gated through a pass gate from the tap before the selected one, pulls the
       group node up within the low phase, so the multiplexer's output falls about 190 ps sooner;
       slots 0 and 1 have narrower selects to match the lag the pass gate puts on the tap before.
       The duty row runs at 38 and 66 % (failure note "Multiplexer group node did not settle within a short low phase").
     - The segment bench prints duty_shift_low_ps, duty_shift_high_ps and their larger,
       duty_shift_ps, at every corner and temperature (row rising_delay_against_duty), and
       short_pulses over both duty blocks. The tapmux bench prints the multiplexer's own shift at
       70 % duty.
   * - F3
     - The carry steps spread from -1.24 to 3.22 LSB, more than a full-scale error of -1.3 to
       +5.8 % explains. The coarse steps spread 6.3 % at ss, 125 °C, and at 400 MHz the steps up
       and down differed, which points to history in the first edge after a code change.
     - serious
     - Most of the 6.3 % was the figure: the first cell and tap 0's path are both slower, by the
       same 5 ps, and the figure counted one and spread the other (failure note "Coarse step
       spread read from the line alone"). The spread is now timed with each tap selected. A
       dropped select floats above the supply until the next capture and makes the last edge
       before it up to 4 ps fast (failure note "Dropped select floating above the supply until the next bank pulse"); the latch
       that cures it was not kept. Not fixed: see signoff/pending.
     - The carry bench prints step_spread_pct with each tap selected (row coarse_step_spread) and
       the first edge after each carry against the second (row carry_first_edge), beside the four
       carry rows.
   * - F4
     - Only the ramp and the DAC node carried wire estimates, and a femtofarad on the comparator's
       output costs about 2.7 ps at code 0, so the fine stage could not be sized or drawn.
     - serious
     - Every internal node of the fine stage carries a wire estimate, put in before the redesign
       and kept in it. The regulation's replicas are the same cell, and each drives a segment
       input copy as a segment's fine stage drives the next segment, since the output load moves
       the full scale (failure note "Replica fine stages lighter loaded than a segment's").
     - The segment bench's delay_min_ps and fs_error_pct at nine points. The replica copy bench
       holds a segment's fine stage within 1 % of the replicas on one vctrl (row
       finereg_replica_copy). The dtc bench, which
       prints the full scale before and after extraction, comes with the drawn fine stage and is
       not built yet.
   * - F5
     - dtc_dnl, dtc_history and dtc_range placed keesh_bankck with five ports and stopped; the
       tapmux bench's tap_spread printed nothing. No row ran them, so CI did not show it.
     - serious
     - The decks are mended, and every leaf deck ends its control block with quit, because ngspice
       in batch mode ran a deck with .meas lines twice and its param measurements failed on the
       second run (failure note "Leaf decks printing failed measurements and wrong loads"). Every bench deck has a
       row at tt.
     - signoff run: rows on cell, tapmux, bankck, dec, ibuf, line, dtc_path, dtc_dnl, dtc_history,
       dtc_range, finereg, finereg_low, cp, slf, frpulse and bias_vstart.
   * - F12
     - In the ss carry run the carry from tap 15 down to tap 14 was unread and counted nowhere, and
       eight of nine segment runs printed an unread edge that no row judged.
     - serious
     - An unread edge inside the schedule counts as a wrong-code edge, and an edge's fine bits are
       read where it reaches the fine stage, so that carry is now read.
     - The carry bench's wrong_code_edges (row carry_wrong_codes) and the segment bench's
       wrong_code_edges.

The operating point of the block decks was found fragile on the way: with gmin stepped in 20 spice3
steps, the segment deck at ss -40 °C fell back to ngspice's transient form of the operating point,
which ignores .ic, and started with vctrl at -1.3 V (failure note "Segment full scale doubled at
ss -40 C with the faster multiplexer"). The decks now use ngspice's dynamic gmin stepping, and a run
whose operating point came from the transient form fails.

Departures after the third reading
----------------------------------

One reviewer with no part in the design read the specification, the plan and the cells where the
built design departs from the plan after the third reading (the fine stage's common-gate trip and
its reference made in each cell, the multiplexer's pass-gated group pull-ups and narrowed selects,
and the replica cells with a multiplexer input). The reviewer worked each case on copies of the
project's decks (schematic, commit 8465369) and ran a mismatch deck of three fine stages at ss,
125 °C over 20 seeds. The start-up of the trip reference (settled within about 20 ns of power-up),
the code-0 start above the trip (at least 22.8 mV over the seeds at ss, -40 °C), the pass gates'
timing and the second rank's timing were checked and held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plates are released three gates after pk clears, and pk clears only once the input is
       low, so at ss the fine stage needs its input low for about 315 ps. The code-0 rising delay
       moved +1.51 ps at 66 % segment input duty, +5.15 ps at 68 % and +16.6 ps at 70 % against
       50 % at ss, -40 °C (copy of the code-0 path deck). Segment B's input is high 61 % of the
       period.
     - medium
     - Not fixed. Every faster precharge tried (a wider precharge device, precharging the
       comparator's drain, sensing there) added 3 to 17 ps to code 0 (failure note "Fine-stage
       DAC node below ground after a run of code 31"). The row rising_delay_against_duty stays in
       signoff/pending.
     - The segment bench's duty_shift_ps at 38 and 66 % at every corner (row
       rising_delay_against_duty). No bench runs 70 %.
   * - S2
     - The DAC node had no precharge and a floor of vdd less a threshold, so after a run of code 31
       the first step to code 0 took it to -0.66 V and that edge came 3.47 ps late at ss,
       125 °C. The dtc_history bench read fine_history_shift 3.16 ps and fine_duty_shift 1.93 ps
       there, where its rows (at tt) pass.
     - medium
     - A 0.42 µm high-Vt pfet returns the DAC node towards vdd while the plates are held, and the
       plate inverters' pull-ups are twice as wide. The first code-0 edge after code 31 is now
       +0.37 ps (ss, 125 °C) and +1.07 ps (ss, -40 °C) from the next. The history left at ss
       (2.37 ps at 125 °C) comes from plates that settle after the input rises and from the short
       precharge at 35 % duty (failure note "Fine-stage DAC node below ground after a run of code 31").
     - The dtc_history bench (rows fine_history_shift and fine_duty_shift at tt). The carry bench's
       first_edge_max_lsb (row carry_first_edge) at every corner.
   * - S3
     - The trip reference is made in each fine stage, and its copy pfet carries under 5 µA, so
       vref sits at 0.02 to 0.21 V across the corners. With mismatch on every device at ss, 125 °C,
       one stage's delay had a sigma of 1.17 ps at code 0 and 2.32 ps at code 31, a third of it
       from vref, so the fine stages alone give 8.5 ps of slave error at three sigma against the
       9 ps the plan gives to all mismatch.
     - medium
     - Not fixed. A reference shared by the five fine stages would cancel in the slave's error;
       larger copy and divider devices would cut the spread. Taken up with the drawn fine stage.
     - The lockpoint bench at ss with ten mismatch samples (row static_phase_error), not built yet.
   * - S4
     - With a trip that does not follow the supply, a 20 mV, 20 MHz sine on the fine stage alone
       moved its delay 1.06 to 2.04 ps peak to peak at 400 MHz (2.04 ps at ss, -40 °C), against
       the fine stage's 2 ps share of the supply-jitter budget.
     - low
     - Not fixed. The trip can follow the supply through a copy biased at the comparator's
       current density, or the margin can come from the coarse line's share.
     - The psij bench (row supply_jitter), not built yet.
   * - S5
     - The narrower selects of slots 0 and 1 did not match the pass-gate lag of the other taps,
       so the carry bench at ss read a coarse step spread of 5.82 %.
     - medium
     - Tap 1 drives a copy of the pull-up gate's load while slot 1 is selected, both selects are
       back at 2.8 µm, and the first cell (keesh_firstcell) has a wider input device for the
       segment input's slower edge. The line bench's spread fell from 4.81 to 1.23 % at tt and the
       carry bench's to 2.35 % (tt) and 2.93 % (ss), still over 2 % (failure note "Coarse steps of
       the first group long").
     - The line bench (row line_step_spread) and the carry bench (row coarse_step_spread).
   * - S6
     - The benches of a corner still share their regulation, segment and lock-point runs through
       benches/block_cache.py, so one bench's figures come from another's run and its printed CPU
       leaves them out.
     - medium
     - Not fixed. Without the cache the ss loop run would take about 31 CPU minutes, over its
       limit; the cache goes with the loop bench's lock-point run, in its next rework. Listed in
       signoff/pending.
     - None yet.
