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


def line_run(codes, lsb=2.2 * PS, latency=1, high=0.5, carry_extra=None, fine_late=0.0):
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

    # the bank holds each edge's code from 50 ps before that edge to 50 ps before the next,
    # and the fine bits fine_late after that
    changes = [(t - 50 * PS, code) for t, code in zip(rises, applied)]
    for k in range(16):
        waves[f"s{k}"] = logic_wave(int(applied[0] // 32 == k),
                                    [(t, int(code // 32 == k)) for t, code in changes], VDD)
    for bit in range(5):
        waves[f"d{bit}"] = logic_wave((applied[0] >> bit) & 1,
                                      [(t + fine_late, (code >> bit) & 1)
                                       for t, code in changes], VDD)
    table = table_of(waves, rises[-1] + 2 * PERIOD)
    edges = segment_post.Edges(table, VDD, [f"t{k}" for k in range(1, 16)], "dtc_in", "out",
                               selects=[f"s{k}" for k in range(16)],
                               fine=[f"d{b}" for b in range(5)])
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

    def test_codes_from_the_bank(self):
        """reads each edge's code from the bank, one-hot selects and fine bits"""
        codes = [0, 0, 31, 31, 64, 95, 511]
        _, edges, rises = line_run(codes)
        delays = segment_post.per_cycle(edges, rises, 1, PERIOD)
        self.assertEqual([delays[n][0] for n in range(1, 8)], codes)

    def test_fine_bits_after_the_tap(self):
        """reads the fine bits at the fine-stage input, after the tap, and fails while they move"""
        codes = [0, 0, 31, 31, 0, 0]
        _, edges, rises = line_run(codes, fine_late=100 * PS)
        delays = segment_post.per_cycle(edges, rises, 1, PERIOD)
        self.assertEqual([delays[n][0] for n in range(1, 7)], codes)
        _, edges, rises = line_run(codes, fine_late=150 * PS)
        delays = segment_post.per_cycle(edges, rises, 1, PERIOD)
        self.assertEqual([delays[n][0] for n in (1, 2, 3, 4)], [0, 0, -1, 31])

    def test_wrong_codes(self):
        """counts an edge that carries a code scheduled nowhere near it, before or after"""
        schedule = [(0, 3), (31, 3), (0, 3)]
        loads = schedule_loads(schedule)
        delays = {n: (code, 1e-10) for n, code in enumerate(codes_of(schedule))}
        self.assertEqual(segment_post.wrong_codes(delays, loads, schedule), 0)
        for n in (2, 7):
            broken = dict(delays)
            broken[n] = (32, 1e-10)
            self.assertEqual(segment_post.wrong_codes(broken, loads, schedule), 1, n)

    def test_unread_edge_is_wrong(self):
        """counts an edge whose code or delay can't be read as a wrong-code edge"""
        schedule = [(0, 3), (31, 3), (0, 3)]
        loads = schedule_loads(schedule)
        delays = {n: (code, 1e-10) for n, code in enumerate(codes_of(schedule))}
        for n, unread in ((4, (-1, float("nan"))), (8, (0, float("nan")))):
            broken = dict(delays)
            broken[n] = unread
            self.assertEqual(segment_post.wrong_codes(broken, loads, schedule), 1, n)

        # an edge after the schedule's last cycle is not counted
        broken = dict(delays)
        broken[9] = (-1, float("nan"))
        self.assertEqual(segment_post.wrong_codes(broken, loads, schedule), 0)

    def test_latency(self):
        """finds a latency of 1 and of 2 edges, up and down"""
        schedule = [(0, 3), (31, 3), (0, 3)]
        for latency in (1, 2):
            _, edges, rises = line_run(codes_of(schedule), latency=latency)
            delays = segment_post.per_cycle(edges, rises, 0, PERIOD)
            found = segment_post.latency(delays, schedule_loads(schedule), schedule)
            self.assertEqual(found, latency)

    def test_latency_needs_the_new_code(self):
        """fails when the bank never shows the scheduled code"""
        schedule = [(0, 3), (31, 3), (0, 3)]
        _, edges, rises = line_run([0] * 9)
        delays = segment_post.per_cycle(edges, rises, 0, PERIOD)
        with self.assertRaises(MeasureError):
            segment_post.latency(delays, schedule_loads(schedule), schedule)

    def test_second_edge(self):
        """takes the second edge of each block and fails a code held for one edge only"""
        schedule = [(0, 2), (31, 3), (0, 2)]
        _, edges, rises = line_run(codes_of(schedule), latency=1)
        delays = segment_post.per_cycle(edges, rises, 0, PERIOD)
        values, single = segment_post.settled(delays, schedule, schedule_loads(schedule))
        self.assertEqual(len(values[0]), 2)
        self.assertEqual(single, 0)
        self.assertAlmostEqual(values[31][0] / PS, 200 + 31 * 2.2, delta=0.3)

        # count a code that reached one edge only, and fail one that reached none
        schedule = [(0, 2), (31, 1), (0, 2)]
        _, edges, rises = line_run(codes_of(schedule), latency=1)
        delays = segment_post.per_cycle(edges, rises, 0, PERIOD)
        values, single = segment_post.settled(delays, schedule, schedule_loads(schedule))
        self.assertEqual(single, 1)
        with self.assertRaises(MeasureError):
            segment_post.settled(delays, [(0, 2), (63, 1), (0, 2)], [0, 2, 3])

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
    def values(self, steps, lsb=2.2 * PS, mux=None):
        """Delays at fine codes 0 and 31 of taps 0, 5, 10 and 15, and the tap offsets of the
        line; mux adds a path difference to the delay of each tap."""
        offsets = np.concatenate(([0.0], np.cumsum(steps)))
        mux = mux or [0.0] * 16
        values = {}
        for k in (0, 5, 10, 15):
            values[32 * k] = [D0 + offsets[k] + mux[k]]
            values[32 * k + 31] = [D0 + offsets[k] + mux[k] + 31 * lsb]
        return values, list(offsets)

    def test_known_range(self):
        """gives 200 ps, 1,318.2 ps, a full scale error of -2.0 % and a stride span of 420 ps"""
        lsb = 0.98 * STEP * 31 / 32 / 31
        values, offsets = self.values([STEP] * 15, lsb)
        figures = segment_post.range_figures(values, offsets)
        print(f"\n    {figures['fs_error_pct']:.3f} % ", end="")
        self.assertAlmostEqual(figures["delay_min_ps"], 200.0, delta=1e-6)
        self.assertAlmostEqual(figures["delay_max_ps"], 200 + 15 * 70 + 31 * lsb / PS, delta=1e-6)
        self.assertAlmostEqual(figures["fs_error_pct"], -2.0, delta=1e-6)
        self.assertAlmostEqual(figures["stride_span_max_ps"], 420.0, delta=1e-6)
        self.assertAlmostEqual(figures["mux_path_spread_ps"], 0.0, delta=1e-6)

    def test_stride_span_both_orders(self):
        """takes twice the widest three-tap span, first or last in the line"""
        for wide in (0, 14):
            steps = [STEP] * 15
            steps[wide] = 100 * PS
            figures = segment_post.range_figures(*self.values(steps))
            self.assertAlmostEqual(figures["stride_span_max_ps"], 2 * (100 + 140), delta=1e-6)

    def test_multiplexer_path(self):
        """adds a multiplexer path 6 ps longer at tap 15 into the fine-0 delays, linearly"""
        mux = [0.0] * 16
        mux[15] = 6 * PS
        mux[10] = 4 * PS
        values, offsets = self.values([STEP] * 15, mux=mux)
        figures = segment_post.range_figures(values, offsets)
        self.assertAlmostEqual(figures["mux_path_spread_ps"], 6.0, delta=1e-6)
        self.assertAlmostEqual(figures["fine0_ps"][15] - figures["fine0_ps"][10], 352.0,
                               delta=1e-6)
        self.assertAlmostEqual(figures["fine0_ps"][12] - figures["fine0_ps"][10], 140.8,
                               delta=1e-6)

    def test_missing_code(self):
        """fails without code 511 and without a second fine-0 tap"""
        values, offsets = self.values([STEP] * 15)
        del values[511]
        with self.assertRaises(MeasureError):
            segment_post.range_figures(values, offsets)
        values, offsets = self.values([STEP] * 15)
        for code in (160, 320, 480):
            del values[code]
        with self.assertRaises(MeasureError):
            segment_post.range_figures(values, offsets)


class CarryTest(unittest.TestCase):
    def carries(self, extra, late_up=None):
        schedule = [(0, 3), (31, 3), (0, 3)]
        for tap in range(1, 16):
            schedule += [(32 * tap - 1, 2), (32 * tap, 2), (32 * tap - 1, 2)]
        _, edges, rises = line_run(codes_of(schedule), carry_extra=extra)
        loads = schedule_loads(schedule)
        delays = segment_post.per_cycle(edges, rises, loads[3] + 1, PERIOD)
        if late_up:
            for n in sorted(delays)[1:]:
                code, delay = delays[n]
                if code % 32 == 0 and delays[n - 1][0] == code - 1:
                    delays[n] = (code, delay + late_up)
        return segment_post.carry_figures(delays)

    def test_carries(self):
        """gives a carry of 70 - 31 x 2.2 = 1.8 ps, 0.82 LSB, up and down, and no spread"""
        figures = self.carries(None)
        print(f"\n    {figures} ", end="")
        lsb = 70 / 32
        for name in ("carry_up_min_lsb", "carry_up_max_lsb", "carry_down_min_lsb",
                     "carry_down_max_lsb"):
            self.assertAlmostEqual(figures[name], 1.8 / lsb, delta=0.01)
        self.assertEqual(figures["carries_up"], 15)
        self.assertEqual(figures["carries_down"], 15)
        self.assertAlmostEqual(figures["step_spread_pct"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["first_edge_max_lsb"], 0.0, delta=0.01)

    def test_direction_on_its_own(self):
        """puts an edge 3 ps late after each carry down into the down figures only"""
        figures = self.carries(3 * PS)
        lsb = 70 / 32
        self.assertAlmostEqual(figures["carry_up_min_lsb"], 1.8 / lsb, delta=0.01)
        self.assertAlmostEqual(figures["carry_down_min_lsb"], -1.2 / lsb, delta=0.01)
        self.assertAlmostEqual(figures["carry_down_max_lsb"], -1.2 / lsb, delta=0.01)
        self.assertAlmostEqual(figures["first_edge_down_lsb"], 3 / lsb, delta=0.01)
        self.assertAlmostEqual(figures["first_edge_up_lsb"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["first_edge_max_lsb"], 3 / lsb, delta=0.01)

    def test_first_edge_up(self):
        """puts a first edge 1.5 ps early after each carry up into the up figure, as a magnitude"""
        figures = self.carries(None, late_up=-1.5 * PS)
        lsb = 70 / 32
        self.assertAlmostEqual(figures["first_edge_up_lsb"], 1.5 / lsb, delta=0.01)
        self.assertAlmostEqual(figures["first_edge_down_lsb"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["carry_up_min_lsb"], 0.3 / lsb, delta=0.01)

    def blocks(self, delays):
        """Edges two at a code, each pair at the given codes and delays in ps."""
        edges = {}
        for code, first, second in delays:
            edges[len(edges)] = (code, first * PS)
            edges[len(edges)] = (code, second * PS)
        return edges

    def test_extremes_in_both_orders(self):
        """takes the least and the greatest carry wherever they sit"""
        rows = [(31, 100, 100), (32, 101, 101), (31, 100, 100), (63, 170, 170), (95, 240, 240),
                (96, 243, 243), (95, 240, 240)]
        lsb = 70 / 32
        for order in (rows, rows[::-1]):
            figures = segment_post.carry_figures(self.blocks(order))
            self.assertAlmostEqual(figures["carry_up_min_lsb"], 1 / lsb, delta=1e-6)
            self.assertAlmostEqual(figures["carry_up_max_lsb"], 3 / lsb, delta=1e-6)

    def test_step_spread(self):
        """gives a spread of 10 ps over a 75 ps mean step, with the wide step first or last"""
        for wide in (0, 2):
            codes = [31 + 32 * k for k in range(4)]
            times = [100.0 + 70 * k + 10 * (k > wide) for k in range(4)]
            rows = [(31, 100, 100), (32, 102, 102)] + [(code, time, time)
                                                       for code, time in zip(codes, times)]
            figures = segment_post.carry_figures(self.blocks(rows))
            steps = np.diff(times)
            self.assertAlmostEqual(figures["step_spread_pct"], 100 * 10 / np.mean(steps),
                                   delta=1e-6)

    def test_unread_edges(self):
        """skips and counts edges whose code or delay can't be read, and fails with no carry"""
        rows = [(31, 100, 100), (32, 102, 102), (31, 100, 100), (63, 170, 170), (64, 172, 172),
                (63, 170, 170)]
        edges = self.blocks(rows)
        edges[8] = (-1, float("nan"))
        figures = segment_post.carry_figures(edges)
        self.assertEqual(figures["unread_edges"], 1)
        self.assertEqual(figures["carries_up"], 1)
        self.assertEqual(figures["carries_down"], 2)
        with self.assertRaises(MeasureError):
            segment_post.carry_figures({0: (31, 1e-10), 1: (32, float("nan"))})

    def test_first_edges_needed(self):
        """fails when no carry reaches two edges at its new code"""
        edges = {n: (code, 1e-10 + n * PS) for n, code in enumerate([31, 31, 32, 31, 31])}
        with self.assertRaises(MeasureError):
            segment_post.carry_figures(edges)


class DutyTest(unittest.TestCase):
    def delays(self, half, low, high, code=80):
        return {10: (code, half), 13: (code, low), 16: (code, high)}

    def test_known_shifts(self):
        """gives 3 ps at low duty and 1 ps at high duty against a 400 ps reference"""
        figures = segment_post.duty_figures(self.delays(400 * PS, 403 * PS, 399 * PS), 80, 10,
                                            {"low": 13, "high": 16})
        print(f"\n    {figures} ", end="")
        self.assertAlmostEqual(figures["duty_shift_low_ps"], 3.0, delta=1e-6)
        self.assertAlmostEqual(figures["duty_shift_high_ps"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["duty_shift_ps"], 3.0, delta=1e-6)

    def test_worst_in_both_orders(self):
        """takes the larger shift whether it comes at low or at high duty"""
        for low, high, worst in ((402.0, 400.5, 2.0), (400.5, 397.0, 3.0)):
            figures = segment_post.duty_figures(self.delays(400 * PS, low * PS, high * PS), 80,
                                                10, {"low": 13, "high": 16})
            self.assertAlmostEqual(figures["duty_shift_ps"], worst, delta=1e-6)

    def test_edges_must_carry_the_code(self):
        """fails on a missing edge, an edge at another code, an unread delay or no duty edge"""
        good = self.delays(400 * PS, 401 * PS, 402 * PS)
        cases = [{**good, 16: (81, 402 * PS)}, {**good, 13: (80, float("nan"))},
                 {n: good[n] for n in (10, 13)}]
        for delays in cases:
            with self.assertRaises(MeasureError):
                segment_post.duty_figures(delays, 80, 10, {"low": 13, "high": 16})
        with self.assertRaises(MeasureError):
            segment_post.duty_figures(good, 80, 10, {})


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
