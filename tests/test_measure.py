# Waveform measurement tests

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (MeasureError, crossings, decode_bus, pair_edges,  # noqa: E402
                     pulse_widths, read_table, window_mean)

VDD = 1.8
EDGE = 60e-12
CASES = ROOT / "tests" / "cases"


def logic_wave(initial, changes, vdd=VDD, edge=EDGE):
    """Breakpoints of a full-swing wave that crosses mid-swing at each change of level."""
    times, values = [0.0], [initial * vdd]
    level = initial
    for time, new in sorted(changes):
        if new != level:
            times += [time - edge / 2, time + edge / 2]
            values += [level * vdd, new * vdd]
            level = new
    return np.array(times), np.array(values)


def clock_wave(rises, falls, vdd=VDD, edge=EDGE):
    changes = [(t, 1) for t in rises] + [(t, 0) for t in falls]
    return logic_wave(0 if min(rises) < min(falls) else 1, changes, vdd, edge)


def write_wrdata(path, waves, stop, step=50e-12):
    """Write waves, a dict of name to breakpoints, as ngspice 45 wrdata does with
    wr_singlescale and wr_vecnames."""
    grid = [np.arange(0.0, stop, step)] + [times for times, _ in waves.values()]
    time = np.unique(np.round(np.concatenate(grid), 16))
    time = time[(time >= 0) & (time <= stop)]
    columns = [time] + [np.interp(time, times, values) for times, values in waves.values()]
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in ["time"] + list(waves)) + "\n")
        for row in zip(*columns):
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def ramp_response(x, tau, rise):
    """Unit response of an RC low-pass to a linear ramp that starts at x = 0."""
    if x <= 0:
        return 0.0
    if x < rise:
        return (x - tau * (1 - math.exp(-x / tau))) / rise
    return 1 - tau / rise * math.expm1(rise / tau) * math.exp(-x / tau)


def solve(function, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


class ReadTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "wave.dat"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        self.path.write_text(text)

    def assertFails(self, words, require=()):
        with self.assertRaises(MeasureError) as caught:
            read_table(self.path, require)
        message = str(caught.exception)
        print(f"\n    message: {message}", end=" ")
        self.assertIn(str(self.path), message)
        self.assertIn(words, message)

    def test_ngspice_file(self):
        """reads the ngspice 45 RC case and finds its analytic 50 % delays within 0.5 ps"""
        # run the RC deck so the table is what this ngspice writes today
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run(["ngspice", "-b", str(CASES / "rc_step.sp")], cwd=folder,
                                 capture_output=True, text=True, timeout=120)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            table = read_table(Path(folder) / "rc_step.dat", ["v(in)", "v(out)", "i(vin)"])
        self.assertEqual(table.names, ["time", "v(in)", "v(out)", "i(vin)"])
        self.assertEqual(len(table.time), 320)
        level = VDD / 2
        rises_in = crossings(table.time, table.column("v(in)"), level, "rise")
        rises_out = crossings(table.time, table.column("V(OUT)"), level, "rise")
        falls_in = crossings(table.time, table.column("v(in)"), level, "fall")
        falls_out = crossings(table.time, table.column("v(out)"), level, "fall")
        self.assertEqual((len(rises_in), len(rises_out), len(falls_in), len(falls_out)),
                         (1, 1, 1, 1))

        # the deck's source ramps for 60 ps from 0.5 ns and from 3.5 ns into 1 kOhm and 0.5 pF
        tau, rise = 0.5e-9, 60e-12
        def output(t):
            return VDD * (ramp_response(t - 0.5e-9, tau, rise)
                          - ramp_response(t - 3.5e-9, tau, rise)) - level
        expected_rise = solve(output, 0.5e-9, 2e-9) - 0.53e-9
        expected_fall = solve(output, 3.5e-9, 5e-9) - 3.53e-9
        print(f"\n    rise {expected_rise * 1e12:.2f} ps, fall {expected_fall * 1e12:.2f} ps",
              end=" ")
        self.assertAlmostEqual(rises_in[0], 0.53e-9, delta=0.05e-12)
        self.assertAlmostEqual(rises_out[0] - rises_in[0], expected_rise, delta=0.5e-12)
        self.assertAlmostEqual(falls_out[0] - falls_in[0], expected_fall, delta=0.5e-12)

    def test_missing_file(self):
        """fails on a missing file"""
        self.assertFails("no such file")

    def test_empty_file(self):
        """fails on an empty file and on one of blank lines"""
        self.write("")
        self.assertFails("empty")
        self.write("\n   \n")
        self.assertFails("empty")

    def test_no_header(self):
        """fails when the first line holds numbers"""
        self.write(" 0.0 1.0\n 1e-12 1.0\n")
        self.assertFails("no header")

    def test_header_only(self):
        """fails on a header without rows"""
        self.write(" time v(a)\n")
        self.assertFails("no data rows")

    def test_repeated_time(self):
        """fails on a table written without wr_singlescale"""
        self.write(" time v(a) time v(b)\n 0 0 0 0\n 1e-12 0 1e-12 0\n")
        self.assertFails("wr_singlescale")

    def test_garbled_row(self):
        """fails on a row with a word in it"""
        self.write(" time v(a)\n 0.0 1.0\n 1e-12 1.0x\n")
        self.assertFails("line 3")

    def test_short_row(self):
        """fails on a row with a field missing"""
        self.write(" time v(a) v(b)\n 0.0 1.0 1.0\n 1e-12 1.0\n")
        self.assertFails("2 fields")

    def test_missing_column(self):
        """fails when a column asked for is absent, on reading and on lookup"""
        self.write(" time v(a)\n 0.0 1.0\n 1e-12 1.0\n")
        self.assertFails("v(b)", ["v(a)", "v(b)"])
        with self.assertRaises(MeasureError) as caught:
            read_table(self.path).column("v(c)")
        self.assertIn("v(c)", str(caught.exception))
        self.assertIn(str(self.path), str(caught.exception))

    def test_time_not_increasing(self):
        """fails on a repeated and on a decreasing time"""
        self.write(" time v(a)\n 0.0 1.0\n 1e-12 1.0\n 1e-12 1.0\n")
        self.assertFails("line 4")
        self.write(" time v(a)\n 0.0 1.0\n 2e-12 1.0\n 1e-12 1.0\n")
        self.assertFails("does not increase")

    def test_nan(self):
        """fails on nan and inf values"""
        self.write(" time v(a)\n 0.0 1.0\n 1e-12 nan\n")
        self.assertFails("v(a) is not finite")
        self.write(" time v(a)\n 0.0 1.0\n 1e-12 -inf\n")
        self.assertFails("not finite")


class EdgeTest(unittest.TestCase):
    def setUp(self):
        # make a 500 MHz clock and a copy delayed 137 ps on rises and 61 ps on falls
        period = 2e-9
        self.rises = 1e-9 + period * np.arange(5)
        self.falls = self.rises + period / 2
        self.late_rises = self.rises + 137e-12
        self.late_falls = self.falls + 61e-12
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "clocks.dat"
        write_wrdata(path, {"v(a)": clock_wave(self.rises, self.falls),
                            "v(b)": clock_wave(self.late_rises, self.late_falls)},
                     12e-9, 7e-12)
        self.table = read_table(path)

    def edges(self, name, edge):
        return crossings(self.table.time, self.table.column(name), VDD / 2, edge)

    def test_crossing_times(self):
        """finds every rise and fall at its mid-swing time"""
        np.testing.assert_allclose(self.edges("v(a)", "rise"), self.rises, rtol=0, atol=1e-15)
        np.testing.assert_allclose(self.edges("v(a)", "fall"), self.falls, rtol=0, atol=1e-15)

    def test_known_delay(self):
        """measures 137 ps on rises and 61 ps on falls, not swapped or negative"""
        starts, ends = pair_edges(self.edges("v(a)", "rise"), self.edges("v(b)", "rise"))
        np.testing.assert_allclose((ends - starts) * 1e12, [137.0] * 5, atol=0.01)
        starts, ends = pair_edges(self.edges("v(a)", "fall"), self.edges("v(b)", "fall"))
        np.testing.assert_allclose((ends - starts) * 1e12, [61.0] * 5, atol=0.01)

    def test_pulse_widths(self):
        """gives high 924 ps and low 1076 ps pulses of the delayed clock"""
        starts, widths = pulse_widths(self.table.time, self.table.column("v(b)"), VDD / 2, "high")
        np.testing.assert_allclose(starts, self.late_rises, atol=1e-15)
        np.testing.assert_allclose(widths * 1e12, [924.0] * 5, atol=0.01)
        starts, widths = pulse_widths(self.table.time, self.table.column("v(b)"), VDD / 2, "low")
        np.testing.assert_allclose(starts, self.late_falls[:4], atol=1e-15)
        np.testing.assert_allclose(widths * 1e12, [1076.0] * 4, atol=0.01)

    def test_noisy_slow_edge(self):
        """counts a slow edge with ripple once, where plain crossings count it several times"""
        time = np.linspace(0, 4e-9, 4001)
        ramp = np.clip((time - 1e-9) / 2e-9, 0, 1) * VDD
        values = ramp + 0.04 * np.cos(2 * np.pi * 10e9 * (time - 2e-9) + 1.0)
        self.assertEqual(len(crossings(time, values, VDD / 2, "rise", 0.0)), 2)
        self.assertEqual(len(crossings(time, values, VDD / 2, "fall", 0.0)), 1)
        found = crossings(time, values, VDD / 2, "rise", 0.05)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 2e-9, delta=50e-12)
        self.assertEqual(len(crossings(time, values, VDD / 2, "fall", 0.05)), 0)

    def test_pairing(self):
        """pairs a start with the first end after it and drops an orphan start"""
        starts, ends = pair_edges([1.0, 2.0, 2.5, 4.0, 6.0], [0.5, 3.0, 5.0])
        np.testing.assert_equal(starts, [2.5, 4.0])
        np.testing.assert_equal(ends, [3.0, 5.0])

    def test_window_mean(self):
        """weights uneven steps by time: 1 V for 1 ns then 3 V for 3 ns gives 2.5 V"""
        time = np.concatenate((np.linspace(0, 1e-9, 101), [1.0001e-9, 2.5e-9, 4e-9, 5e-9]))
        values = np.where(time <= 1e-9, 1.0, 3.0)
        self.assertAlmostEqual(window_mean(time, values, 0.0, 4e-9), 2.5, delta=1e-3)
        self.assertAlmostEqual(window_mean(time, values, 2e-9, 4e-9), 3.0, places=9)
        with self.assertRaises(MeasureError):
            window_mean(time, values, 1e-9, 6e-9)


class BusTest(unittest.TestCase):
    def test_decode(self):
        """decodes LSB first and refuses samples within the guard of a bit change"""
        codes = [1, 6, 3, 4]
        changes = 1e-9 * np.arange(1, 4)
        bits = []
        time = np.linspace(0, 5e-9, 5001)
        for weight in range(3):
            levels = [(code >> weight) & 1 for code in codes]
            times, values = logic_wave(levels[0], list(zip(changes, levels[1:])))
            bits.append(np.interp(time, times, values))
        middles = [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9]
        np.testing.assert_equal(decode_bus(time, bits, middles, VDD, 30e-12), codes)

        # sample 20 ps and 40 ps after the change at 2 ns
        near = decode_bus(time, bits, [2.02e-9, 2.04e-9], VDD, 30e-12)
        np.testing.assert_equal(near, [-1, 3])


if __name__ == "__main__":
    unittest.main(verbosity=2)
