# Master offset tests

import unittest

import test_measure  # noqa: F401  (puts benches on the path)

import keesh_bench  # noqa: E402
from decks import BenchError  # noqa: E402

FIGURES = {"fine0_ps": [100.0, 160.0, 220.0], "full_scale_ps": [62.0, 62.0, 62.0]}


class DutyScheduleTest(unittest.TestCase):
    def test_duty_blocks(self):
        """ends on blocks of the duty code at 50, 38 and 66 %, one duty a cycle"""
        print("segment schedule: duty blocks")
        schedule, duties = keesh_bench.segment_schedule()
        cycles = sum(count for _, count in schedule)
        code = keesh_bench.DUTY_CODE
        self.assertEqual(len(duties), cycles)
        self.assertEqual(schedule[-3:], [(code, 6), (code, 3), (code, 3)])
        self.assertEqual(duties[-12:], [0.5] * 6 + [0.38] * 3 + [0.66] * 3)
        self.assertTrue(all(duty == 0.5 for duty in duties[:-6]))

    def test_duty_edges(self):
        """takes the edge after each block, three cycles at that block's duty, and the 50 % edge
        three cycles after the latest edge that can take the new code"""
        print("segment schedule: duty edges")
        schedule, duties = keesh_bench.segment_schedule()
        loads, cycle = [], 8
        for _, count in schedule:
            loads.append(cycle)
            cycle += count
        reference, others = keesh_bench.duty_edges(loads)
        shape = [0.5] * 8 + duties + [0.5] * 3
        for edge, duty in ((reference, 0.5), (others["low"], 0.38), (others["high"], 0.66)):
            self.assertEqual(shape[edge - 3:edge], [duty] * 3, edge)
        self.assertEqual(reference - loads[-3], 6)
        self.assertEqual(others["high"], len(shape) - 3)


class MasterOffsetTest(unittest.TestCase):
    def test_table(self):
        """interpolates the table as the model does, by tap and fine code"""
        print("master offset: table delays")
        self.assertAlmostEqual(keesh_bench.table_delay_ps(FIGURES, 0), 100.0)
        self.assertAlmostEqual(keesh_bench.table_delay_ps(FIGURES, 31), 162.0)
        self.assertAlmostEqual(keesh_bench.table_delay_ps(FIGURES, 33), 162.0)
        self.assertAlmostEqual(keesh_bench.table_delay_ps(FIGURES, 64 + 31), 282.0)

    def test_offset_sign(self):
        """gives +6 ps for a master slower than two table segments and -6 ps for a faster one"""
        print("master offset: both signs")
        self.assertAlmostEqual(keesh_bench.master_offset(FIGURES, [(33, 330.0), (34, 334.0)]),
                               6.0)
        self.assertAlmostEqual(keesh_bench.master_offset(FIGURES, [(33, 318.0), (34, 322.0)]),
                               -6.0)

    def test_flip_offset(self):
        """puts the model's threshold between its delays at the flip's two codes"""
        print("master offset: anchored at the flip")
        offset = keesh_bench.flip_offset(FIGURES, 33, 330.0)
        self.assertAlmostEqual(offset, 4.0)
        below = 2 * keesh_bench.table_delay_ps(FIGURES, 33) + offset
        above = 2 * keesh_bench.table_delay_ps(FIGURES, 34) + offset
        self.assertAlmostEqual(below, 328.0)
        self.assertAlmostEqual(above, 332.0)

        # a flip across a carry and a threshold above the table
        self.assertAlmostEqual(keesh_bench.flip_offset(FIGURES, 31, 330.0), 330.0 - 162.0 - 160.0)
        self.assertAlmostEqual(keesh_bench.flip_offset(FIGURES, 33, 320.0), -6.0)

    def test_flip_estimate(self):
        """finds the code where the master's delays reach the threshold, above or below them"""
        delays = [(181, 1262.0), (182, 1265.5), (183, 1269.0), (184, 1272.5)]
        self.assertAlmostEqual(keesh_bench.flip_estimate(delays, 1251.5), 178.0)
        self.assertAlmostEqual(keesh_bench.flip_estimate(delays, 1286.5), 188.0)
        self.assertAlmostEqual(keesh_bench.flip_estimate(list(reversed(delays)), 1251.5), 178.0)
        with self.assertRaises(BenchError):
            keesh_bench.flip_estimate([(181, 1262.0)], 1251.5)
        with self.assertRaises(BenchError):
            keesh_bench.flip_estimate([(181, 1262.0), (182, 1258.0)], 1251.5)

    def test_near_the_flip(self):
        """takes the codes either side of the flip, or the two nearest the lock delay"""
        delays = [(30, 600.0), (31, 604.0), (32, 620.0), (33, 624.0), (34, 628.0)]
        flipped = {"lock_early_code": 33, "master_delays_ps": delays}
        self.assertEqual(keesh_bench.near_lock(flipped, 700.0), [(33, 624.0), (34, 628.0)])
        unflipped = {"master_delays_ps": delays, "no_lock_point": "no flip"}
        self.assertEqual(sorted(keesh_bench.near_lock(unflipped, 603.0)),
                         [(30, 600.0), (31, 604.0)])
        self.assertEqual(sorted(keesh_bench.near_lock(unflipped, 627.0)),
                         [(33, 624.0), (34, 628.0)])

    def test_no_delays(self):
        """fails when the lock-point run timed no master edge"""
        with self.assertRaises(BenchError):
            keesh_bench.master_offset(FIGURES, [])


if __name__ == "__main__":
    unittest.main()
