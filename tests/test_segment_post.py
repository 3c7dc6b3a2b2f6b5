# Segment run figures tests

import unittest

import numpy as np

from test_measure import logic_wave

import segment_post  # noqa: E402  (benches is on the path through test_measure)
from measure import MeasureError, Table  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
PS = 1e-12
D0 = 200 * PS
STEP = 70 * PS
START = 1e-9


def table_of(waves, stop, step=5e-12):
    """A table on a fine grid from breakpoint waves, as a run would write it."""
    time = np.arange(0.0, stop, step)
    names = ["time"] + [f"v({name})" for name in waves]
    data = np.column_stack([time] + [np.interp(time, *waves[name]) for name in waves])
    return Table("synthetic", names, data)


def line_run(codes, lsb=2.2 * PS, latency=1, high=0.5, carry_extra=None):
    """A segment whose edge n carries the code loaded latency cycles earlier.

    Taps are STEP apart, the fine-stage input follows the selected tap by 100 ps and the output
    follows it by D0 - 100 ps plus the fine code times lsb. carry_extra adds to the delay of each
    edge at a fine code 31 that follows the carry down from fine code 0 of the tap above.
    """
    rises = START + PERIOD * np.arange(len(codes) + latency + 2)
    applied = [codes[0]] * latency + list(codes) + [codes[-1]] * 2
    waves, taps = {}, []
    for k in range(16):
        times = [(t + k * STEP, 1) for t in rises] + [(t + k * STEP + high * PERIOD, 0)
                                                    for t in rises]
        taps.append(f"t{k}")
        waves[f"t{k}" if k else "ref"] = logic_wave(0, times, VDD)
    out, dtc = [], []
    for n, (t, code) in enumerate(zip(rises, applied)):
        tap, fine = code // 32, code % 32
        delay = D0 + tap * STEP + fine * lsb
        if carry_extra and n and code % 32 == 31 and applied[n - 1] == code + 1:
            delay += carry_extra
        dtc += [(t + tap * STEP + 100 * PS, 1), (t + tap * STEP + 100 * PS + high * PERIOD, 0)]
        out += [(t + delay, 1), (t + D0 + tap * STEP + high * PERIOD, 0)]
    waves["dtc_in"] = logic_wave(0, dtc, VDD)
    waves["out"] = logic_wave(0, out, VDD)
    table = table_of(waves, rises[-1] + 2 * PERIOD)
    edges = segment_post.Edges(table, VDD, [f"t{k}" for k in range(1, 16)], "dtc_in", "out")
    return table, edges, rises


def schedule_loads(schedule):
    loads, cycle = [], 0
    for _, count in schedule:
        loads.append(cycle)
        cycle += count
    return loads


def codes_of(schedule):
    return [code for code, count in schedule for _ in range(count)]


class DelayTest(unittest.TestCase):
    def test_delay_longer_than_a_period(self):
        """follows an edge through 15 taps to 1,319 ps, more than one period"""
        _, edges, rises = line_run([511] * 4)
        start = edges.start(rises[2], PERIOD)
        delay = edges.delay(start, 15, PERIOD)
        print(f"\n    code 511: {delay / PS:.2f} ps ", end="")
        self.assertAlmostEqual(delay / PS, 200 + 15 * 70 + 31 * 2.2, delta=0.3)

    def test_latency(self):
        """finds a latency of 1 and of 2 edges, up and down"""
        schedule = [(0, 3), (31, 3), (0, 3)]
        for latency in (1, 2):
            _, edges, rises = line_run(codes_of(schedule), latency=latency)
            found = segment_post.latency(edges, rises, schedule_loads(schedule), schedule, PERIOD)
            self.assertEqual(found, latency)

    def test_latency_needs_tap_0(self):
        """refuses latency steps off tap 0"""
        schedule = [(32, 3), (63, 3), (32, 3)]
        _, edges, rises = line_run(codes_of(schedule))
        with self.assertRaises(MeasureError):
            segment_post.latency(edges, rises, schedule_loads(schedule), schedule, PERIOD)

    def test_code0_split_and_duty(self):
        """splits code 0 into 100 ps and 100 ps, and reads 50 % and 40 % high times"""
        _, edges, rises = line_run([0] * 4)
        start = edges.start(rises[2], PERIOD)
        mux, dtc = segment_post.code0_split(edges, start, PERIOD)
        self.assertAlmostEqual(mux, 100.0, delta=0.3)
        self.assertAlmostEqual(dtc, 100.0, delta=0.3)
        self.assertAlmostEqual(segment_post.high_fraction(edges, start, PERIOD), 50.0, delta=0.1)
        _, edges, rises = line_run([0] * 4, high=0.4)
        start = edges.start(rises[2], PERIOD)
        self.assertAlmostEqual(segment_post.high_fraction(edges, start, PERIOD), 40.0, delta=0.1)


class RangeTest(unittest.TestCase):
    def values(self, steps, lsb=2.2 * PS):
        fine0 = np.concatenate(([D0], D0 + np.cumsum(steps)))
        values = {32 * k: [fine0[k]] for k in range(16)}
        for k in (0, 5, 10, 15):
            values[32 * k + 31] = [fine0[k] + 31 * lsb]
        return values

    def test_known_range(self):
        """gives 200 ps, 1,318.2 ps, a full scale error of -2.0 % and a stride span of 420 ps"""
        lsb = 0.98 * STEP * 31 / 32 / 31
        figures = segment_post.range_figures(self.values([STEP] * 15, lsb), PERIOD)
        print(f"\n    {figures} ", end="")
        self.assertAlmostEqual(figures["delay_min_ps"], 200.0, delta=1e-6)
        self.assertAlmostEqual(figures["delay_max_ps"], 200 + 15 * 70 + 31 * lsb / PS, delta=1e-6)
        self.assertAlmostEqual(figures["fs_error_pct"], -2.0, delta=1e-6)
        self.assertAlmostEqual(figures["stride_span_max_ps"], 420.0, delta=1e-6)

    def test_stride_span_both_orders(self):
        """takes twice the widest three-tap span, first or last in the line"""
        for wide in (0, 14):
            steps = [STEP] * 15
            steps[wide] = 100 * PS
            figures = segment_post.range_figures(self.values(steps), PERIOD)
            self.assertAlmostEqual(figures["stride_span_max_ps"], 2 * (100 + 140), delta=1e-6)

    def test_missing_code(self):
        """fails without code 511"""
        values = self.values([STEP] * 15)
        del values[511]
        with self.assertRaises(MeasureError):
            segment_post.range_figures(values, PERIOD)


class CarryTest(unittest.TestCase):
    def carries(self, extra):
        schedule = [(0, 3), (31, 3), (0, 3)]
        for tap in range(1, 16):
            schedule += [(32 * tap - 1, 1), (32 * tap, 1), (32 * tap - 1, 1)]
        _, edges, rises = line_run(codes_of(schedule), carry_extra=extra)
        loads = schedule_loads(schedule)
        delays = segment_post.per_cycle(edges, rises, loads, schedule, PERIOD, 1)
        return segment_post.carry_figures({n: v for n, v in delays.items() if n >= loads[3] + 1})

    def test_carries(self):
        """gives a carry of 70 - 31 x 2.2 = 1.8 ps, 0.82 LSB, up and down"""
        figures = self.carries(None)
        print(f"\n    {figures} ", end="")
        lsb = 70 / 32
        for name in ("carry_up_min_lsb", "carry_up_max_lsb", "carry_down_min_lsb",
                     "carry_down_max_lsb"):
            self.assertAlmostEqual(figures[name], 1.8 / lsb, delta=0.01)
        self.assertEqual(figures["carries_up"], 15)
        self.assertEqual(figures["carries_down"], 15)

    def test_direction_on_its_own(self):
        """puts an edge 3 ps late after each carry down into the down figures only"""
        figures = self.carries(3 * PS)
        lsb = 70 / 32
        self.assertAlmostEqual(figures["carry_up_min_lsb"], 1.8 / lsb, delta=0.01)
        self.assertAlmostEqual(figures["carry_down_min_lsb"], -1.2 / lsb, delta=0.01)
        self.assertAlmostEqual(figures["carry_down_max_lsb"], -1.2 / lsb, delta=0.01)

    def test_extremes_in_both_orders(self):
        """takes the least and the greatest carry wherever they sit"""
        base = {0: (31, 100 * PS), 1: (32, 102 * PS), 2: (31, 100 * PS), 3: (63, 170 * PS),
                4: (64, 171 * PS), 5: (63, 170 * PS), 6: (95, 240 * PS), 7: (96, 243 * PS),
                8: (95, 240 * PS)}
        figures = segment_post.carry_figures(base)
        lsb = 70 / 32
        self.assertAlmostEqual(figures["carry_up_min_lsb"], 1 / lsb, delta=1e-6)
        self.assertAlmostEqual(figures["carry_up_max_lsb"], 3 / lsb, delta=1e-6)
        reverse = {n: base[8 - n] for n in base}
        figures = segment_post.carry_figures(reverse)
        self.assertAlmostEqual(figures["carry_up_min_lsb"], 1 / lsb, delta=1e-6)
        self.assertAlmostEqual(figures["carry_up_max_lsb"], 3 / lsb, delta=1e-6)

    def test_missing_edge(self):
        """fails on a cycle with no output edge"""
        with self.assertRaises(MeasureError):
            segment_post.carry_figures({0: (31, 1e-10), 1: (32, float("nan"))})


class PulseTest(unittest.TestCase):
    def test_quarter_period(self):
        """counts a 250 ps pulse and not a 330 ps one against 312.5 ps at 800 MHz"""
        rises = START + PERIOD * np.arange(6)
        for width, expected in ((250 * PS, 1), (330 * PS, 0)):
            highs = [PERIOD / 2] * 6
            highs[3] = width
            changes = [(t, 1) for t in rises] + [(t + h, 0) for t, h in zip(rises, highs)]
            table = table_of({"out": logic_wave(0, changes, VDD)}, rises[-1] + PERIOD)
            count = segment_post.short_pulses(table, VDD, ["out"], START, PERIOD)
            print(f"\n    {width / PS:.0f} ps: {count} ", end="")
            self.assertEqual(count, expected)


if __name__ == "__main__":
    unittest.main(verbosity=2)
