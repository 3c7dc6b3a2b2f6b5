Design review findings
======================

Before any circuit was drawn, the plan was read by reviewers who had no part in it and who worked
concrete cases through it at the worst corner. Each fault below was shown with a failing case, and
the plan was changed before design work began. A second reading of the plan later added the case
R1. The last column names the test or run of this project that covers the fault today, or says
that it is not built yet.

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
       loop settle with the master at one full period (the slave at T/2) at ss, 800 MHz, and end
       in calibration failure at code 0 at 400 MHz.
     - serious
     - early is the detector's inverted output qb (netlist/keesh_core.spice), and the model will
       take the detector's sign from the detector's own figure.
     - The loop bench at tt, 800 MHz prints first_step, the sign of the first code step from six
       codes below lock, which must be +1. It was +1 in the CI run of commit 8beb238. The lockpoint
       bench, which prints early below and above lock, is not built yet.
   * - D2
     - With the pump's adding and removing currents at 31 : 32 the fine full scale settles at
       32/31 of a coarse step, so fs_error_pct reads +6.6 % at every corner and each carry steps
       back by about one LSB.
     - serious
     - Adding (during the full-scale pulse) to removing (during one cell delay) is 32 : 31 in
       keesh_cp, set by 32 and 31 repeated unit devices.
     - The segment bench prints fs_error_pct and carry_step_min_ps at every corner at -40, 27
       and 125 C.
   * - D3
     - A tap select that changes while a falling edge is between the old and the new tap sends a
       25 to 70 ps runt to ck90 and to the master at every carry that the dither crosses.
     - serious
     - Each segment takes its code into its own bank on the fall of its own DTC input (the plan
       had the DTC output, which let the new select arrive after the neighbouring tap had risen
       at tt), the tap select is one-hot, and the code register loads on a falling ref edge.
     - The segment bench steps the code once a cycle across every carry in both directions at
       800 MHz and counts pulses shorter than T/4 at the DTC input and the segment output
       (short_pulses, 0 expected). The same sweep at 400 and 556 MHz is not run yet.
   * - D4
     - ref carried about 65 fF against about 5 fF on refb, and A drove a heavier input than B and
       S, for -20 to -37 ps of phase error at ss before mismatch.
     - serious
     - Every segment input presents the same load (the first cell and tap 0 of the multiplexer).
       keesh_ibuf replicates that load and starts keesh_obuf. ref feeds A, S and one auxiliary
       keesh_ibuf, and refb feeds the detector's keesh_obuf and two dummy keesh_ibuf inputs. The
       plan's buffer at each segment input was left out because it made the code-0 delay longer
       than a quarter period at 800 MHz.
     - The loads are in netlist/keesh_core.spice. The lockpoint bench, which measures the
       systematic error, is not built yet.
   * - D5
     - With three updates of latency the code cycles over about six codes, so a lock test of
       +-2 LSB never held and the agreement could not be computed.
     - serious
     - Figures are in code units. lock_held needs the lock flag high to the end and the last eight
       updates within +-4 codes of their mean; the loop starts six codes below lock.
     - tests/test_loop_analysis.py runs the measurement on synthetic code records (a +-2.5-code
       limit cycle with a known lock update, lock lost before the end, a wandering code, garbled
       and missing input). The model's agreement check is not built yet.
   * - D6
     - With d0 near 240 ps at ss and about 123 ps at ff, code 511 reached only about 698 ps at ff.
       A larger step broke the four-tap search stride at ss.
     - serious
     - The search stride is a register of three taps, and the segment bench carries the bias
       generator and the fine regulation instead of ideal sources.
     - The segment bench prints delay_min_ps, delay_max_ps and stride_span_max_ps at every corner
       at -40, 27 and 125 C. The logic-bench case with the ss step table is not built yet.
   * - D7
     - vctrl_preset released before the bias had started leaves vctrl too low; the replica misses
       its edge, the pump only removes charge and no DTC fires again.
     - serious
     - A bias wait before release (register, default 32 cycles, see R1), vstart from a copy of the
       discharge device, and a missing replica edge that raises vctrl.
     - The fine regulation's missing-edge behaviour is in netlist/keesh_finereg.spice. The
       start-up bench and the logic-bench case with a late bias are not built yet.
   * - D8
     - The first plan's benches took about 720 CPU minutes, near the 120-minute CI limit.
     - serious
     - A 32-code segment sweep at one code a cycle, a preset vctrl, a loop of at most 160
       reference cycles, and the two-run form at 400 MHz.
     - The README records the CPU time of the loop at tt (2,860 s, over the 30 minutes allowed
       a whole-core run) and the wall time of CI (4,428 s), both from the CI run of commit
       8beb238. The two-run form is not built yet.
   * - D9
     - The DTC delays rising edges only, so ck90's duty cycle falls by up to one coarse step at fine
       code 31.
     - minor
     - Keesh places the rising edge only, and the datasheet states the duty cycle at every corner.
     - The segment bench prints duty_fine0_pct and duty_fine31_pct.
   * - D10
     - With the synchroniser a decision needs about 28 reference cycles at 400 MHz to reach the
       segments, so a ten-cycle transistor run shows no correction.
     - minor
     - The transistor run of the two-run form lasts about 36 reference cycles.
     - Not built yet (the two-run form).
   * - R1
     - Cold start at 800 MHz, ss, with a bias start-up of 0.3 us: a bias wait of 16 clk_div cycles
       lasts only 0.16 us, so the search starts while the cells are slow. Trials beyond one period
       read early, and search and tracking can settle with the master at 3T/2, the slave at 3T/4,
       with lock asserted.
     - serious
     - The bias wait counts clk_div cycles, so its default is set from the slowest start-up at the
       fastest clk_div: 32 cycles at 100 MHz (0.32 us). The logic's cases must include a cold
       start at 800 MHz, ss.
     - The register default is 32 in rtl/keesh_logic.sv. The sequencer and search that use it,
       and the 800 MHz ss cold-start case, are not built yet.
