# Loop bench characterisation tests

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from test_measure import ROOT, logic_wave
from test_segment_post import D0, PERIOD, PS, SETTLE, STEPS, build, fine_lsbs

sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import segment_post  # noqa: E402
from measure import read_params, read_table  # noqa: E402

SCHEDULE = [0, 31, 32, 63, 64, 95, 96, 127, 128]
B_SCALE = 0.9


def a_delay(code, lsbs):
    base = D0 + np.concatenate(([0.0], np.cumsum(STEPS)))
    return base[code // 32] + (code % 32) * lsbs[code // 32]


def master_wave(lsbs, missing_after=None, first_edge_late=0.0):
    """Segment B delays each edge of A by B_SCALE times A's own delay at that code.

    The first two edges after each code step come first_edge_late later still.
    """
    def extra(codes, out_rises, out_falls):
        rises = out_rises + B_SCALE * np.array([a_delay(c, lsbs) for c in codes])
        rises[1:] += first_edge_late * (codes[1:] != codes[:-1])
        rises[2:] += first_edge_late * (codes[2:] != codes[:-2])
        falls = out_falls + 300 * PS
        changes = [(t, 1) for t in rises] + [(t, 0) for t in falls]
        if missing_after is not None:
            changes = [(t, v) for t, v in changes if t < missing_after]
        return {"v(master_out)": logic_wave(0, changes)}
    return extra


class LoopCharacteriseTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.lsbs = fine_lsbs(2.5, 2.5)

    def measure(self, **options):
        build(self.folder, self.lsbs, schedule=SCHEDULE, extra=master_wave(self.lsbs, **options))
        params = read_params(self.folder / "segment.par", ["tref", "vdd", "settle"])
        table = read_table(self.folder / "segment.dat",
                           ["v(master_out)"] + segment_post.COLUMNS)
        return loop.master_delays(table, params["tref"], params["vdd"], params["settle"])

    def check_master(self, codes, delays):
        self.assertEqual(sorted(set(codes.tolist())), SCHEDULE)
        for code, delay in zip(codes, delays):
            want = (1 + B_SCALE) * a_delay(int(code), self.lsbs)
            self.assertAlmostEqual(delay / PS, want / PS, delta=1.0, msg=f"code {code}")

    def test_master_delay_is_a_plus_b(self):
        print("loop bench: master delay of a synthetic A and B", flush=True)
        self.check_master(*self.measure())

    def test_first_edges_after_a_step_are_left_out(self):
        print("loop bench: B's first two edges after a code step are left out", flush=True)
        self.check_master(*self.measure(first_edge_late=100 * PS))

    def test_lock_code_at_half_period(self):
        print("loop bench: lock code where the master delays T/2", flush=True)
        codes, delays = self.measure()
        # (1 + 0.9) x (320 + 2.5 f) ps = 625 ps at f = 3.58, so code 35.58 (tap 1 starts at 320 ps)
        target_a = PERIOD / 2 / (1 + B_SCALE)
        want = 32 + (target_a - (D0 + STEPS[0])) / self.lsbs[1]
        self.assertAlmostEqual(loop.lock_code(codes, delays, PERIOD), want, delta=0.1)
        self.assertGreater(want, 35)
        self.assertLess(want, 36)

    def test_lock_code_out_of_range_fails(self):
        print("loop bench: no measured tap brackets T/2", flush=True)
        codes = np.array([0, 31])
        with self.assertRaisesRegex(loop.BenchError, "no measured tap brackets"):
            loop.lock_code(codes, np.array([700e-12, 780e-12]), PERIOD)

    def test_missing_b_edge_fails(self):
        print("loop bench: segment B stops giving edges", flush=True)
        with self.assertRaisesRegex(loop.BenchError, "segment B gives no edge"):
            self.measure(missing_after=SETTLE + 5 * PERIOD)


if __name__ == "__main__":
    unittest.main()
