# Line bench post-processing tests

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from test_measure import ROOT, clock_wave, logic_wave, write_wrdata

SCRIPT = ROOT / "benches" / "line_post.py"
PERIOD = 1.25e-9
SETTLE = 5e-9
CYCLES = 131
PS = 1e-12
VDD = 1.8

# synthetic line: rising steps of taps 1 to 15, the replica's step, multiplexer delays
STEPS = PS * np.array([66, 65, 67, 66, 65, 66, 67, 66, 65, 66, 67, 66, 65, 66, 66])
REPLICA = 65.5 * PS
MUX_RISE = 110 * PS
MUX_FALL = 260 * PS
FALL_SKEW = 2 * PS
BIAS_DRIFT = 0.4e-3
CURRENTS = {"i(vdd_line)": -150e-6, "i(vdd_mux)": -90e-6, "i(vdd_bank)": -160e-6}


def tap_of(n):
    """Tap of cycle n after settle, as line_sched.sv holds it."""
    if n < 0:
        return 0
    if n < 32:
        return n // 2
    if n < 62:
        return 14 - (n - 32) // 2
    if n < 82:
        return 0
    if n < 112:
        return 1 + (n - 82) // 2
    return 15


def duty_of(n):
    if 68 <= n <= 73 or 118 <= n <= 123:
        return 0.38
    if 74 <= n <= 79 or 124 <= n <= 129:
        return 0.62
    return 0.5


def build(folder, steps=STEPS, mux_rise=None, mux_fall=None, late=None, setup=None,
          duty_shift=None, glitch=None, drop=None, garble=False, length=CYCLES):
    """Write line.dat and line.par of a synthetic line.

    Tap k rises k steps after the input and falls FALL_SKEW per tap later than that. The output
    follows the tap of each cycle after mux_rise[k] or mux_fall[k]. late maps a sweep cycle to
    an extra delay of its output rise, duty_shift maps a duty cycle to an extra delay, and setup
    maps a cycle to how long before the next output rise the fine bit changes. glitch adds a
    150 ps high pulse to the output at that time.
    """
    mux_rise = np.full(16, MUX_RISE) if mux_rise is None else mux_rise
    mux_fall = np.full(16, MUX_FALL) if mux_fall is None else mux_fall
    late = late or {}
    duty_shift = duty_shift or {}
    setup = setup or {}
    first = -int(SETTLE / PERIOD) + 1
    cycles = np.arange(first, length)
    rises = SETTLE + PERIOD * cycles
    falls = rises + np.array([duty_of(n) for n in cycles]) * PERIOD
    offsets = np.concatenate(([0.0], np.cumsum(steps)))
    waves = {"v(line_in)": clock_wave(rises, falls)}
    for k in range(1, 16):
        waves[f"v(t{k})"] = clock_wave(rises + offsets[k], falls + offsets[k] + k * FALL_SKEW)

    # output and code of each cycle
    out_changes, code_changes, fine_changes = [], [], []
    out_rises = []
    for n, rise, fall in zip(cycles, rises, falls):
        k = tap_of(n)
        out_rise = rise + offsets[k] + mux_rise[k] + late.get(n, 0.0) + duty_shift.get(n, 0.0)
        out_rises.append(out_rise)
        out_changes += [(out_rise, 1), (fall + offsets[k] + k * FALL_SKEW + mux_fall[k], 0)]
        code_changes.append((fall + 100 * PS, tap_of(n + 1)))
    fine = 0
    for index, n in enumerate(cycles[:-1]):
        if n in setup:
            fine = 1 - fine
            fine_changes.append((out_rises[index + 1] - setup[n], fine))
    if glitch is not None:
        out_changes += [(glitch, 1), (glitch + 150 * PS, 0)]
    waves["v(mux_out)"] = logic_wave(0, out_changes)
    for bit in range(4):
        waves[f"v(c{bit + 5})"] = logic_wave(0, [(t, (code >> bit) & 1) for t, code in code_changes])
    waves["v(d0)"] = logic_wave(0, fine_changes)

    # replica cell, bias lines and supplies
    waves["v(rep_c1)"] = clock_wave(rises + 30 * PS, falls + 30 * PS)
    waves["v(rep_c2)"] = clock_wave(rises + 30 * PS + REPLICA, falls + 30 * PS + REPLICA)
    stop = rises[-1] + 2 * PERIOD
    ramp = np.array([0.0, SETTLE + 2 * PERIOD, stop - 2 * PERIOD, stop])
    waves["v(vbp)"] = (ramp, 0.4 + BIAS_DRIFT * np.array([0, 0, 1, 1]))
    waves["v(vbn)"] = (ramp, 1.1 - BIAS_DRIFT / 2 * np.array([0, 0, 1, 1]))
    for name, current in CURRENTS.items():
        waves[name] = (np.array([0.0, stop]), np.array([current, current]))
    if drop:
        del waves[drop]
    path = Path(folder) / "line.dat"
    write_wrdata(path, waves, stop, step=100 * PS)
    if garble:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    (Path(folder) / "line.par").write_text(f"tref {PERIOD}\nvdd {VDD}\nsettle {SETTLE}\n"
                                           f"cycles {length - 1}\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment, cwd=folder)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


class LinePostTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def figures(self, **options):
        build(self.folder, **options)
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return parse(result.stdout)

    def near(self, figures, name, value, delta=0.3):
        print(f"\n    {name} = {figures[name]:.3f} (expected {value:.3f})", end="")
        self.assertAlmostEqual(figures[name], value, delta=delta, msg=name)

    def test_known_line(self):
        """reads steps, replica error, multiplexer edges, code-0 delay and bias drift"""
        figures = self.figures(setup={n: 300 * PS for n in range(32, 62)})
        for k, step in enumerate(STEPS, 1):
            self.near(figures, f"step{k}_ps", step / PS)
        self.near(figures, "step_replica_ps", REPLICA / PS)
        self.near(figures, "step_replica_error_pct", 100 * 1.5 / 65.5, delta=0.05)
        for k in range(16):
            self.near(figures, f"mux_rise_t{k}_ps", MUX_RISE / PS)
        for k in (0, 1, 2, 3, 4, 7, 8, 15):
            self.near(figures, f"mux_fall_t{k}_ps", MUX_FALL / PS)
        for k in range(1, 16):
            self.near(figures, f"arrival_t{k}_ps", np.sum(STEPS[:k]) / PS)
        self.near(figures, "mux_rise_spread_ps", 0.0)
        self.near(figures, "delay_code0_ps", MUX_RISE / PS)
        self.near(figures, "delay_tap15_ps", (MUX_RISE + np.sum(STEPS)) / PS)
        self.near(figures, "sweep_code_error_ps", 0.0)
        self.near(figures, "sweep_wrong_edge_ps", 0.0)
        self.assertEqual(figures["sweep_late_edges"], 0)
        self.near(figures, "fine_setup_min_ps", 300.0)
        self.near(figures, "bias_drift_mv", 0.4, delta=0.01)
        self.near(figures, "duty_in_tap0_high_pct", 38.0, delta=0.1)
        self.near(figures, "power_mux_uw", 90e-6 * VDD * 1e6, delta=0.5)
        self.assertEqual(figures["short_pulses"], 0)
        self.assertEqual(figures["sweep_missing_edges"], 0)

    def test_worst_step_both_orders(self):
        """takes the step farthest from the replica, first in the line or last"""
        for index in (0, 14):
            steps = STEPS.copy()
            steps[index] = 70 * PS
            figures = self.figures(steps=steps, setup={40: 300 * PS})
            self.near(figures, "step_replica_error_pct", 100 * 4.5 / 65.5, delta=0.05)
            self.near(figures, "step_max_ps", 70.0)

    def test_worst_multiplexer_edge_both_orders(self):
        """takes the slowest rise and the widest spread at tap 1 or tap 15, and the slowest fall"""
        for tap in (1, 15):
            rise = np.full(16, MUX_RISE)
            rise[tap] += 7 * PS
            fall = np.full(16, MUX_FALL)
            fall[16 - tap] += 40 * PS
            figures = self.figures(mux_rise=rise, mux_fall=fall, setup={40: 300 * PS})
            self.near(figures, "mux_rise_ps", 117.0)
            self.near(figures, f"mux_rise_t{tap}_ps", 117.0)
            self.near(figures, f"mux_rise_t{16 - tap}_ps", 110.0)
            self.near(figures, "mux_rise_spread_ps", 7.0)
            self.near(figures, "mux_fall_ps", 300.0)

    def test_worst_first_edge_both_orders(self):
        """takes the worst first edge of the sweeps, down or up, and the shortest fine setup"""
        for late, short in ((38, 92), (92, 38)):
            figures = self.figures(late={late: 12 * PS, 48: 5 * PS},
                                   setup={short: 150 * PS, 58: 400 * PS})
            self.near(figures, "sweep_code_error_ps", 12.0)
            self.near(figures, "fine_setup_min_ps", 150.0)

    def test_late_edges(self):
        """tells an edge taken one cycle late (a whole step off) from a wrong edge"""
        down = {32 + 2 * (14 - tap): STEPS[tap] for tap in (10, 6)}
        up = {82 + 2 * (tap - 1): -STEPS[tap - 1] for tap in (4,)}
        figures = self.figures(late={**down, **up, 99: 9 * PS}, setup={40: 300 * PS})
        self.near(figures, "sweep_code_error_ps", STEPS[6] / PS)
        self.near(figures, "sweep_wrong_edge_ps", 9.0)
        self.assertEqual(figures["sweep_late_edges"], 3)

    def test_duty_shift_both_orders(self):
        """takes the larger rising-delay shift at 38 % input duty, at tap 0 or tap 15"""
        for cycle, other in ((73, 123), (123, 73)):
            figures = self.figures(duty_shift={cycle: 3 * PS, other: -1 * PS},
                                   setup={40: 300 * PS})
            self.near(figures, "duty_shift_ps", 3.0, delta=0.05)

    def test_short_pulse(self):
        """counts three short pulses where a 150 ps glitch splits a 520 ps low phase"""
        figures = self.figures(setup={40: 300 * PS}, glitch=SETTLE + 20.3 * PERIOD)
        print(f"\n    short_pulses = {figures['short_pulses']:.0f} ", end="")
        self.assertEqual(figures["short_pulses"], 3)

    def test_short_run(self):
        """reads the steps and their spread from the two-cycle hold of every tap alone"""
        steps = STEPS.copy()
        steps[14] = 68 * PS
        build(self.folder, steps=steps, length=35)
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse(result.stdout)
        spread = 100 * 3 / np.mean(steps / PS)
        self.near(figures, "step_spread_pct", spread, delta=0.01)
        self.near(figures, "step15_ps", 68.0)
        self.assertEqual(figures["short_pulses"], 0)
        self.assertNotIn("duty_shift_ps", figures)

    def test_run_too_short(self):
        """fails on a run that ends before tap 15 has been held"""
        build(self.folder, length=25)
        result = run(self.folder)
        print(f"\n    {result.stderr.strip()} ", end="")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cycles", result.stderr)

    def test_missing_column(self):
        """fails when the fine bit is missing from the table"""
        build(self.folder, drop="v(d0)", setup={40: 300 * PS})
        result = run(self.folder)
        print(f"\n    {result.stderr.strip()} ", end="")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("v(d0)", result.stderr)

    def test_garbled_table(self):
        """fails on a table with a field that is not a number"""
        build(self.folder, garble=True, setup={40: 300 * PS})
        result = run(self.folder)
        print(f"\n    {result.stderr.strip()} ", end="")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)

    def test_missing_parameters(self):
        """fails without line.par"""
        build(self.folder, setup={40: 300 * PS})
        (self.folder / "line.par").unlink()
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("line.par", result.stderr)


if __name__ == "__main__":
    unittest.main()
