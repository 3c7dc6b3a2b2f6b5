# Fine regulation post-processing tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

from test_measure import ROOT

SCRIPT = ROOT / "benches" / "finereg_post.py"
RELEASE = 15.0
PERIOD = 10.0


def write_updates(folder, full_scales, cells, vstart=0.87, early=2, extra=""):
    """Write finereg_updates.txt: early updates before the release, then one a period."""
    lines = [f"release {RELEASE}", f"vstart {vstart}"]
    for index in range(early):
        lines.append(f"update {index + 1} {RELEASE - PERIOD * (early - index)} 99 99 0.8")
    for index, (fs, cell) in enumerate(zip(full_scales, cells)):
        time = RELEASE + 1 + PERIOD * index
        lines.append(f"update {early + index + 1} {time} {fs} {cell} {0.86 + 0.001 * index}")
    with open(os.path.join(folder, "finereg_updates.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n" + extra)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures


class FineregPostTest(unittest.TestCase):

    def test_settled_ratio(self):
        # full scale settling towards 31/32 of 84 ps plus 1 %, halving its error each update
        target = 84 * 31 / 32 * 1.01
        full_scales = [target + 8 * 0.5 ** index for index in range(12)]
        with tempfile.TemporaryDirectory() as folder:
            write_updates(folder, full_scales, [84.0] * 12)
            code, figures = run(folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ratio_error_pct"], 100 * (32 / 31 * full_scales[-1] / 84 - 1),
                               places=2)
        self.assertAlmostEqual(figures["ratio_error_pct"], 1.0, delta=0.05)
        # 8 ps halving: within 1 % (0.82 ps) of the last value from the fifth update on
        self.assertEqual(figures["updates_to_settle"], 5)
        self.assertAlmostEqual(figures["vstart_offset_mv"], (0.87 - 0.871) * 1000, places=1)

    def test_sign_of_error(self):
        with tempfile.TemporaryDirectory() as folder:
            write_updates(folder, [78.0] * 5, [84.0] * 5)
            _, low = run(folder)
            write_updates(folder, [84.0] * 5, [78.0] * 5)
            _, high = run(folder)
        self.assertLess(low["ratio_error_pct"], -3)
        self.assertGreater(high["ratio_error_pct"], 3)
        self.assertAlmostEqual(low["ratio_error_abs_pct"], -low["ratio_error_pct"], places=3)

    def test_missing_edges_count_as_unsettled(self):
        full_scales = [math.nan, math.nan, 90.0, 82.0, 81.5, 81.4, 81.4]
        with tempfile.TemporaryDirectory() as folder:
            write_updates(folder, full_scales, [84.0] * 7)
            code, figures = run(folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["updates_to_settle"], 4)

    def test_missing_last_update_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_updates(folder, [80.0, 81.0, math.nan], [84.0] * 3)
            code, _ = run(folder)
        self.assertNotEqual(code, 0)

    def test_garbled_or_absent_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _ = run(folder)
            self.assertNotEqual(code, 0)
            write_updates(folder, [80.0] * 5, [84.0] * 5, extra="update 9 garbled\n")
            code, _ = run(folder)
            self.assertNotEqual(code, 0)
            write_updates(folder, [80.0], [84.0])
            code, _ = run(folder)
            self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
