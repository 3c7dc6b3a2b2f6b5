# Segment bench post-processing tests

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from test_measure import ROOT, clock_wave, logic_wave, write_wrdata

SCRIPT = ROOT / "benches" / "segment_post.py"
PERIOD = 1.25e-9
SETTLE = 10e-9
START = 1e-9
D0 = 240e-12
CYCLES = 3
PS = 1e-12

# coarse steps of taps 0 to 14 (taps 3 and 9 are 82 ps)
STEPS = PS * np.array([80, 84, 78, 82, 86, 80, 84, 78, 82, 82, 86, 80, 84, 78, 86])
SCHEDULE = [0, 32, 64, 96, 127, 128, 160, 192, 224, 256, 288, 319, 320,
            352, 384, 416, 448, 480, 511]
PARAMS = f"tref {PERIOD}\nvdd 1.8\nsettle {SETTLE}\n"


def fine_lsbs(tap3, tap9):
    lsbs = np.full(16, 2.5 * PS)
    lsbs[3], lsbs[9] = tap3 * PS, tap9 * PS
    return lsbs


def build(folder, lsbs, schedule=SCHEDULE, late=None, glitches=False, drop=None, extra=None):
    """Write segment.dat and segment.par of a synthetic segment.

    The rising delay is d0 plus the coarse steps below the tap plus the fine code
    times the tap's own LSB. The falling delay is 10 ps under the tap's fine-0 delay.
    The bench applies each new code 200 ps before the output fall that takes it, or
    10 ps before it for the schedule entry late, which the segment then misses.
    """
    base = D0 + np.concatenate(([0.0], np.cumsum(STEPS)))
    warmup = int(SETTLE / PERIOD) + 2
    applied = [schedule[0]] * warmup + [code for code in schedule for _ in range(CYCLES)]
    used = list(applied)
    late_cycle = None if late is None else warmup + late * CYCLES
    if late_cycle is not None:
        used[late_cycle] = applied[late_cycle - 1]

    # edges of the input, the DTC input and the output
    in_rises = START + PERIOD * np.arange(len(applied))
    in_falls = in_rises + PERIOD / 2
    taps = np.array(used) // 32
    fines = np.array(used) % 32
    out_rises = in_rises + base[taps] + fines * lsbs[taps]
    out_falls = in_falls + base[taps] - 10 * PS
    dtc_rises = in_rises + base[taps] - 90 * PS
    dtc_falls = in_falls + base[taps] - 90 * PS

    # apply each code ahead of the output fall
    changes = []
    for n in range(len(applied) - 1):
        if applied[n + 1] != applied[n]:
            advance = 10 * PS if n + 1 == late_cycle else 200 * PS
            changes.append((out_falls[n] - advance, applied[n + 1]))

    # add glitches before and after settle
    out_changes = [(t, 1) for t in out_rises] + [(t, 0) for t in out_falls]
    dtc_changes = [(t, 1) for t in dtc_rises] + [(t, 0) for t in dtc_falls]
    if glitches:
        for n in (2, warmup + 5):
            dtc_changes += [(dtc_falls[n] + 100 * PS, 1), (dtc_falls[n] + 180 * PS, 0)]
            out_changes += [(out_rises[n] + 100 * PS, 0), (out_rises[n] + 180 * PS, 1)]

    waves = {
        "v(seg_in)": clock_wave(in_rises, in_falls),
        "v(seg_out)": logic_wave(0, out_changes),
        "v(xseg.dtc_in)": logic_wave(0, dtc_changes),
    }
    for bit in range(9):
        waves[f"v(c{bit})"] = logic_wave((applied[0] >> bit) & 1,
                                         [(t, (code >> bit) & 1) for t, code in changes])
    if extra:
        waves.update(extra(np.array(used), out_rises, out_falls))
    if drop:
        del waves[drop]
    write_wrdata(Path(folder) / "segment.dat", waves, in_rises[-1] + 3e-9)
    (Path(folder) / "segment.par").write_text(PARAMS)


def expected(lsbs, carry_taps=(4, 10), fs_taps=(3, 9, 15)):
    step = np.mean(STEPS)
    scale = np.mean([31 * lsbs[k] for k in fs_taps])
    high31 = np.mean([PERIOD / 2 - 10 * PS - 31 * lsbs[k] for k in fs_taps])
    return {
        "delay_min_ps": D0 / PS,
        "delay_max_ps": (D0 + np.sum(STEPS) + 31 * lsbs[15]) / PS,
        "fs_error_pct": 100 * (32 / 31 * scale / step - 1),
        "carry_step_min_ps": min(STEPS[k - 1] - 31 * lsbs[k - 1] for k in carry_taps) / PS,
        "stride_span_max_ps": 2 * max(np.sum(STEPS[k:k + 3]) for k in range(13)) / PS,
        "duty_fine0_pct": 100 * (PERIOD / 2 - 10 * PS) / PERIOD,
        "duty_fine31_pct": 100 * high31 / PERIOD,
        "short_pulses": 0,
        "codes_measured": len(SCHEDULE),
    }


def run(folder, use_environment=False):
    environment = dict(os.environ)
    arguments = [sys.executable, str(SCRIPT)]
    if use_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        arguments.append(str(folder))
    return subprocess.run(arguments, capture_output=True, text=True, env=environment,
                          cwd=folder)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
        if not match:
            raise AssertionError(f"line not in 'name = number' form: {line!r}")
        figures[match[1]] = float(match[2])
    return figures


class SegmentPostTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def check(self, lsbs, **options):
        build(self.folder, lsbs, **options)
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        figures = parse(result.stdout)
        want = expected(lsbs)
        self.assertEqual(set(figures), set(want))
        for name, value in want.items():
            print(f"\n    {name} = {figures[name]:.3f} (expected {value:.3f})", end="")
            self.assertAlmostEqual(figures[name], value, delta=0.002, msg=name)
        print(" ", end="")
        return figures

    def test_negative_carry_first(self):
        """reads -3.25 ps at the first carry as the minimum, signed, over +2.95 ps"""
        figures = self.check(fine_lsbs(2.75, 2.55))
        self.assertAlmostEqual(figures["carry_step_min_ps"], -3.25, delta=0.002)

    def test_negative_carry_last(self):
        """reads -3.25 ps at the last carry as the minimum over +2.95 ps"""
        figures = self.check(fine_lsbs(2.55, 2.75))
        self.assertAlmostEqual(figures["carry_step_min_ps"], -3.25, delta=0.002)

    def test_positive_carries_both_orders(self):
        """picks the smaller of two positive carries, 1.4 ps, in either order"""
        for lsbs in (fine_lsbs(2.6, 2.55), fine_lsbs(2.55, 2.6)):
            figures = self.check(lsbs)
            self.assertAlmostEqual(figures["carry_step_min_ps"], 1.4, delta=0.002)

    def test_delay_beyond_one_period(self):
        """unwraps the code 511 delay of about 1.55 ns past the 1.25 ns period"""
        figures = self.check(fine_lsbs(2.5, 2.5))
        self.assertGreater(figures["delay_max_ps"], PERIOD / PS)
        self.assertAlmostEqual(figures["delay_max_ps"], 1547.5, delta=0.002)
        self.assertAlmostEqual(figures["delay_min_ps"], 240.0, delta=0.002)

    def test_code_change_at_the_sampling_edge(self):
        """refuses the cycle whose code changes 10 ps before the output fall"""
        self.check(fine_lsbs(2.5, 2.5), late=len(SCHEDULE) - 1)

    def test_short_pulses(self):
        """counts the four short pulses of two glitches after settle, none before"""
        build(self.folder, fine_lsbs(2.5, 2.5), glitches=True)
        result = run(self.folder, use_environment=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse(result.stdout)
        print(f"\n    short_pulses = {figures['short_pulses']:.0f} ", end="")
        self.assertEqual(figures["short_pulses"], 4)

    def test_stride_span_both_orders(self):
        """takes twice the widest three-tap span, first or last in the line"""
        sys.path.insert(0, str(ROOT / "benches"))
        import segment_post
        steps = [60e-12] * 15
        for wide in (0, 12):
            spaced = list(steps)
            spaced[wide] = 90e-12
            codes = [32 * k for k in range(16)] + [31, 63, 511]
            fine0 = np.concatenate(([100e-12], 100e-12 + np.cumsum(spaced)))
            delays = list(fine0) + [fine0[0] + 58e-12, fine0[1] + 58e-12, fine0[15] + 58e-12]
            figures = segment_post.figures(np.array(codes), np.array(delays),
                                           np.full(len(codes), 0.6e-9), PERIOD)
            print(f"\n    wide step at tap {wide}: "
                  f"stride_span_max_ps = {figures['stride_span_max_ps']:.1f}", end="")
            self.assertAlmostEqual(figures["stride_span_max_ps"], 2 * 210, delta=1e-6)
        print(" ", end="")

    def assertFails(self, words):
        result = run(self.folder)
        print(f"\n    stderr: {result.stderr.strip()} ", end="")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(words, result.stderr)

    def test_no_code_zero(self):
        """fails when the schedule starts above code 0"""
        build(self.folder, fine_lsbs(2.5, 2.5), schedule=SCHEDULE[1:])
        self.assertFails("first measured code is 32")

    def test_no_code_511(self):
        """fails when code 511 is never measured"""
        build(self.folder, fine_lsbs(2.5, 2.5), schedule=SCHEDULE[:-1])
        self.assertFails("no cycle at code 511")

    def test_missing_column(self):
        """fails when a code bit column is missing"""
        build(self.folder, fine_lsbs(2.5, 2.5), drop="v(c8)")
        self.assertFails("missing column v(c8)")

    def test_missing_files(self):
        """fails on a missing segment.dat and on a missing segment.par"""
        build(self.folder, fine_lsbs(2.5, 2.5))
        (self.folder / "segment.dat").unlink()
        self.assertFails("segment.dat: no such file")
        (self.folder / "segment.par").unlink()
        self.assertFails("segment.par: no such file")

    def test_bad_parameters(self):
        """fails on a parameter file without settle and on a garbled line"""
        build(self.folder, fine_lsbs(2.5, 2.5))
        (self.folder / "segment.par").write_text("tref 1.25e-9\nvdd 1.8\n")
        self.assertFails("missing settle")
        (self.folder / "segment.par").write_text("tref 1.25e-9\nvdd 1.8 V\nsettle 1e-8\n")
        self.assertFails("line 2")

    def test_garbled_row(self):
        """fails on a garbled row of segment.dat"""
        build(self.folder, fine_lsbs(2.5, 2.5))
        path = self.folder / "segment.dat"
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("line 41")


if __name__ == "__main__":
    unittest.main(verbosity=2)
