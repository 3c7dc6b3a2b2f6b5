# Loop run analysis tests

import contextlib
import csv
import io
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from test_measure import ROOT, clock_wave, logic_wave, write_wrdata

import loop_analysis  # noqa: E402  (benches is on the path through test_measure)
from loop_analysis import Record, build_record, first_step, final_mean_code, lock_held
from loop_analysis import lock_update
from measure import MeasureError, read_table

CLOCK = 10e-9
FIRST_EDGE = 5e-9
CLOCK_TO_Q = 0.5e-9
SUPPLY = 1.75
LIMIT_CYCLE = [206, 207, 208, 209, 208, 207, 206, 205, 204, 205]
LOCK_UPDATE = 21


def rising(preset=200):
    return [preset] * 5 + [preset + 1 + n for n in range(5)] + LIMIT_CYCLE * 3


def falling(preset=212):
    return [preset] * 5 + [preset - 1 - n for n in range(5)] + LIMIT_CYCLE * 3


def locked(length=40, update=LOCK_UPDATE, drop=None):
    flags = [0] * update + [1] * (length - update)
    if drop is not None:
        flags[drop:] = [0] * (length - drop)
    return flags


def build(path, codes, locks, drop_column=None):
    """Write a loop run whose logic changes its outputs 0.5 ns after each clk_div rise.

    The supply current steps from -2 mA to -4 mA at the lock update, so power over
    the locked part is 1.75 V times 4 mA.
    """
    edges = FIRST_EDGE + CLOCK * np.arange(len(codes))
    stop = edges[-1] + CLOCK
    waves = {"v(clk_div)": clock_wave(edges, edges + CLOCK / 2, SUPPLY)}

    # logic outputs
    for bit in range(9):
        waves[f"v(code{bit})"] = logic_wave(
            (codes[0] >> bit) & 1,
            [(t + CLOCK_TO_Q, (code >> bit) & 1) for t, code in zip(edges[1:], codes[1:])],
            SUPPLY)
    waves["v(lock)"] = logic_wave(locks[0], [(t + CLOCK_TO_Q, flag)
                                             for t, flag in zip(edges[1:], locks[1:])], SUPPLY)

    # supply
    step = edges[LOCK_UPDATE]
    waves["v(vdd_sense)"] = (np.array([0.0, stop]), np.array([SUPPLY, SUPPLY]))
    waves["i(vdd)"] = (np.array([0.0, step - 30e-12, step + 30e-12, stop]),
                       np.array([-2e-3, -2e-3, -4e-3, -4e-3]))
    if drop_column:
        del waves[drop_column]
    write_wrdata(path, waves, stop, 0.5e-9)
    return edges


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = loop_analysis.main([str(argument) for argument in arguments])
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, errors.getvalue()


class RecordTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.path = self.folder / "loop.dat"

    def test_record(self):
        """samples every update's code and lock 2 ns after the clk_div rise"""
        codes, locks = rising(), locked()
        edges = build(self.path, codes, locks)
        record = build_record(read_table(self.path))
        np.testing.assert_allclose(record.time, edges, rtol=0, atol=1e-15)
        np.testing.assert_equal(record.code, codes)
        np.testing.assert_equal(record.lock, locks)
        print(f"\n    {len(record)} updates, codes {codes[0]} to {codes[-1]} ", end="")

    def test_locked_run(self):
        """gives lock at update 21, held, +1 step, mean 206.5, 7.0 mW and 210 ns"""
        build(self.path, rising(), locked())
        status, figures, errors = run_main([self.path, "--preset-update", 2, "--start-ns", 5])
        print(f"\n    {figures} ", end="")
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["lock_update"], LOCK_UPDATE)
        self.assertEqual(figures["lock_held"], 1)
        self.assertEqual(figures["first_step"], 1)
        self.assertAlmostEqual(figures["final_mean_code"], 206.5, delta=1e-9)
        self.assertAlmostEqual(figures["power_mw"], 7.0, delta=0.002)
        self.assertAlmostEqual(figures["time_to_lock_ns"], 210.0, delta=0.001)

        # read back the record for the plot
        with open(self.folder / "loop_updates.csv", newline="") as handle:
            rows = list(csv.reader(handle))
        self.assertEqual(rows[0], ["update", "time_ns", "code", "lock"])
        self.assertEqual(len(rows), 41)
        self.assertEqual(rows[LOCK_UPDATE + 1], [str(LOCK_UPDATE), "215.0000", "207", "1"])

    def test_falling_first_step(self):
        """gives first_step -1 when the code first moves down from its preset"""
        build(self.path, falling(), locked())
        status, figures, errors = run_main([self.path, "--preset-update", 4])
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["first_step"], -1)

    def test_lock_drops(self):
        """gives lock_held 0 and fails the locked figures when lock drops before the end"""
        build(self.path, rising(), locked(drop=36))
        status, figures, errors = run_main([self.path])
        print(f"\n    stderr: {errors.strip()} ", end="")
        self.assertEqual(figures["lock_held"], 0)
        self.assertNotIn("power_mw", figures)
        self.assertNotEqual(status, 0)
        self.assertIn("lock", errors)

    def test_wandering_code(self):
        """gives lock_held 0 when the code drifts 14 codes over the last eight updates"""
        codes = rising()
        codes[-8:] = [200 + 2 * n for n in range(8)]
        build(self.path, codes, locked())
        status, figures, errors = run_main([self.path])
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["lock_update"], LOCK_UPDATE)
        self.assertEqual(figures["lock_held"], 0)

    def test_missing_column(self):
        """fails when the supply current column is missing"""
        build(self.path, rising(), locked(), drop_column="i(vdd)")
        status, figures, errors = run_main([self.path])
        print(f"\n    stderr: {errors.strip()} ", end="")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("missing column i(vdd)", errors)
        self.assertIn(str(self.path), errors)

    def test_missing_and_empty_file(self):
        """fails on a missing and on an empty table"""
        status, _, errors = run_main([self.path])
        self.assertNotEqual(status, 0)
        self.assertIn("no such file", errors)
        self.path.write_text("")
        status, _, errors = run_main([self.path])
        self.assertNotEqual(status, 0)
        self.assertIn("empty file", errors)

    def test_plot(self):
        """draws an 800 x 450 px PNG from the record"""
        build(self.path, rising(), locked())
        run_main([self.path, "--csv", self.folder / "updates.csv"])
        picture = self.folder / "lock.png"
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"),
                                 str(self.folder / "updates.csv"), "--run", "synthetic record",
                                 "--out", str(picture)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        header = picture.read_bytes()[:24]
        self.assertEqual(header[:8], b"\x89PNG\r\n\x1a\n")
        self.assertEqual(struct.unpack(">II", header[16:24]), (800, 450))


class HoldTest(unittest.TestCase):
    def record(self, tail, flags=None):
        codes = np.array([200] * 12 + tail)
        flags = np.array(flags if flags is not None else [0] * 12 + [1] * len(tail))
        return Record("synthetic", 1e-8 * np.arange(len(codes)), codes, flags)

    def test_limit_cycle_held(self):
        """holds a +-2.5-code limit cycle and a spread of exactly +-4 codes"""
        self.assertEqual(lock_held(self.record(LIMIT_CYCLE[2:])), 1)
        self.assertEqual(lock_held(self.record([203, 211, 207, 207, 207, 207, 207, 207])), 1)
        self.assertEqual(lock_update(self.record(LIMIT_CYCLE[2:])), 12)

    def test_outlier_in_both_orders(self):
        """rejects one code 5.5 above or below the mean, first or last"""
        high = [205, 209, 205, 209, 205, 209, 205, 213]
        low = [209, 205, 209, 205, 209, 205, 209, 201]
        for tail in (high, high[::-1], low, low[::-1]):
            self.assertEqual(lock_held(self.record(tail)), 0, tail)
            self.assertAlmostEqual(final_mean_code(self.record(tail)), np.mean(tail))

    def test_lock_from_the_start(self):
        """finds lock at update 0 when the flag is never low"""
        record = self.record(LIMIT_CYCLE[2:], [1] * 20)
        self.assertEqual(lock_update(record), 0)
        self.assertEqual(lock_held(record), 1)

    def test_lock_that_returns(self):
        """takes the last rise of a lock flag that dropped and came back"""
        flags = [0] * 12 + [1] * 3 + [0] * 2 + [1] * 3
        record = self.record(LIMIT_CYCLE[2:], flags)
        self.assertEqual(lock_update(record), 17)
        self.assertEqual(lock_held(record), 1)

    def test_first_step_sign(self):
        """takes the sign of the first change, not of the net change, in both orders"""
        for codes, sign in (([200, 200, 200, 199, 204, 210], -1),
                            ([200, 200, 200, 201, 196, 190], 1)):
            record = Record("steps", 1e-8 * np.arange(6), np.array(codes), np.zeros(6, dtype=int))
            self.assertEqual(first_step(record, 1), sign)

    def test_too_few_updates(self):
        """fails with fewer than eight updates"""
        record = Record("short", 1e-8 * np.arange(5), np.full(5, 200), np.ones(5, dtype=int))
        with self.assertRaises(MeasureError):
            lock_held(record)

    def test_first_step_needs_a_change(self):
        """fails when the code never leaves its preset"""
        record = Record("flat", 1e-8 * np.arange(10), np.full(10, 200), np.zeros(10, dtype=int))
        with self.assertRaises(MeasureError):
            first_step(record, 2)


if __name__ == "__main__":
    unittest.main(verbosity=2)
