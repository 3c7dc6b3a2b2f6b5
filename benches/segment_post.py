# Segment run figures

import math

import numpy as np

from measure import MeasureError, crossings, pulse_widths

FINE_STEPS = 32


class Edges:
    """Rising edges of a segment run: the input, each tap, the fine-stage input and the output."""

    def __init__(self, table, vdd, taps, dtc_in, out, source="ref"):
        level, band = vdd / 2, 0.05 * vdd

        def rising(node):
            return crossings(table.time, table.column(f"v({node})"), level, "rise", band)

        self.path = table.path
        self.taps = [rising(source)] + [rising(node) for node in taps]
        self.dtc_in = rising(dtc_in)
        self.out = rising(out)
        self.out_falls = crossings(table.time, table.column(f"v({out})"), level, "fall", band)

    def start(self, ideal, period):
        """The input edge of the cycle whose ideal pad edge is given."""
        nearest = self.taps[0][np.argmin(np.abs(self.taps[0] - ideal))]
        if abs(nearest - ideal) > period / 2:
            raise MeasureError(f"{self.path}: no input edge near {ideal:.6g} s")
        return nearest

    def delay(self, start, tap, period):
        """Input to output delay of the edge that starts at start and passes the given tap.

        Each tap edge is taken as the first after the one before it, so delays longer than a
        period are followed through the line.
        """
        if tap >= len(self.taps):
            raise MeasureError(f"{self.path}: tap {tap} is not in the run's table")
        at = start
        for edges in self.taps[1:tap + 1]:
            later = edges[(edges > at) & (edges <= at + period)]
            if not len(later):
                return math.nan
            at = later[0]
        later = self.out[(self.out > at) & (self.out <= at + period)]
        return later[0] - start if len(later) else math.nan


def per_cycle(edges, rises, loads, schedule, period, latency):
    """Delay of every cycle, with the code that the cycle's edge carries."""
    codes = {}
    for (code, count), load in zip(schedule, loads):
        for n in range(load + latency, load + latency + count):
            codes[n] = code
    delays = {}
    for n, code in sorted(codes.items()):
        if n < len(rises):
            delays[n] = (code, edges.delay(edges.start(rises[n], period), code // FINE_STEPS,
                                           period))
    return delays


def latency(edges, rises, loads, schedule, period, first=1):
    """Edges from the loading fall to the first edge with the new code, from two fine steps at
    tap 0 (schedule entries first and first + 1, each after a different code)."""
    counts = []
    for index in (first, first + 1):
        (old, old_count), old_load = schedule[index - 1], loads[index - 1]
        (new, count), load = schedule[index], loads[index]
        if old // FINE_STEPS or new // FINE_STEPS:
            raise MeasureError("the latency steps must stay on tap 0")
        reference = {}
        for code, cycle in ((old, load - 1), (new, load + count)):
            reference[code] = edges.delay(edges.start(rises[cycle], period), 0, period)
        for n in range(load, load + count + 1):
            value = edges.delay(edges.start(rises[n], period), 0, period)
            if abs(value - reference[new]) < abs(value - reference[old]):
                counts.append(n - load)
                break
        else:
            raise MeasureError(f"{edges.path}: the delay never takes code {new}")
    if counts[0] != counts[1]:
        raise MeasureError(f"{edges.path}: the code latency differs up ({counts[0]}) and down "
                           f"({counts[1]})")
    return counts[0]


def settled(delays, schedule, loads, latency):
    """The last edge of each scheduled code; a missing one fails."""
    values = {}
    for (code, count), load in zip(schedule, loads):
        n = load + latency + count - 1
        if n not in delays or math.isnan(delays[n][1]):
            raise MeasureError(f"no settled edge at code {code}")
        values.setdefault(code, []).append(delays[n][1])
    return values


def short_pulses(table, vdd, nodes, start, period):
    """High and low pulses under a quarter period after start at the given nodes."""
    count = 0
    for node in nodes:
        for polarity in ("high", "low"):
            starts, widths = pulse_widths(table.time, table.column(f"v({node})"), vdd / 2,
                                          polarity, 0.05 * vdd)
            count += int(np.sum((starts >= start) & (widths < period / 4)))
    return count


def range_figures(values, period):
    """Range, full scale and spans of a segment from its settled delays (in s, by code)."""
    def need(code):
        if code not in values:
            raise MeasureError(f"no settled delay at code {code}")
        return float(np.mean(values[code]))

    fine0 = [need(FINE_STEPS * k) for k in range(16)]
    steps = np.diff(fine0)
    scales = [need(FINE_STEPS * k + 31) - need(FINE_STEPS * k)
              for k in range(16) if FINE_STEPS * k + 31 in values]
    if not scales:
        raise MeasureError("no tap measured at both fine codes 0 and 31")
    if np.mean(steps) <= 0:
        raise MeasureError(f"mean coarse step {np.mean(steps) * 1e12:.3f} ps is not positive")
    spans = [fine0[k + 3] - fine0[k] for k in range(13)]
    return {
        "delay_min_ps": fine0[0] * 1e12,
        "delay_max_ps": need(511) * 1e12,
        "fs_error_pct": 100 * (32 / 31 * np.mean(scales) / np.mean(steps) - 1),
        "step_mean_ps": float(np.mean(steps)) * 1e12,
        "step_spread_pct": 100 * float(np.ptp(steps) / np.mean(steps)),
        "stride_span_max_ps": 2 * max(spans) * 1e12,
    }


def carry_figures(delays):
    """Carry steps in LSB, each direction on its own, from edges taken one code a cycle.

    A carry step up is the first edge at code 32k less the edge before it at 32k - 1, and a
    step down the first edge at 32k - 1 less the edge before it at 32k. The LSB is 1/32 of
    the mean coarse step between the fine-31 codes of neighbouring taps.
    """
    ordered = [delays[n] for n in sorted(delays)]
    up, down, fine31 = [], [], {}
    for (old, old_delay), (new, new_delay) in zip(ordered, ordered[1:]):
        if math.isnan(old_delay) or math.isnan(new_delay):
            raise MeasureError(f"no edge between codes {old} and {new}")
        if new % FINE_STEPS == 0 and new == old + 1:
            up.append(new_delay - old_delay)
        elif old % FINE_STEPS == 0 and new == old - 1:
            down.append(new_delay - old_delay)
        if new % FINE_STEPS == 31:
            fine31.setdefault(new // FINE_STEPS, []).append(new_delay)
    taps = sorted(fine31)
    steps = [np.mean(fine31[k + 1]) - np.mean(fine31[k]) for k in taps if k + 1 in fine31]
    if not up or not down or not steps:
        raise MeasureError(f"{len(up)} carries up, {len(down)} down and {len(steps)} coarse "
                           "steps measured; each needs at least one")
    lsb = np.mean(steps) / FINE_STEPS

    # a step down is judged by its size, the delay it removes
    up_lsb = np.array(up) / lsb
    down_lsb = -np.array(down) / lsb
    return {
        "carry_up_min_lsb": float(up_lsb.min()), "carry_up_max_lsb": float(up_lsb.max()),
        "carry_down_min_lsb": float(down_lsb.min()), "carry_down_max_lsb": float(down_lsb.max()),
        "carries_up": len(up), "carries_down": len(down),
    }


def code0_split(edges, start, period):
    """Multiplexer and fine-stage shares of the code-0 delay of the edge that starts at start."""
    dtc = edges.dtc_in[(edges.dtc_in > start) & (edges.dtc_in <= start + period)]
    if not len(dtc):
        raise MeasureError(f"{edges.path}: no fine-stage input edge after {start:.6g} s")
    out = edges.out[(edges.out > dtc[0]) & (edges.out <= dtc[0] + period)]
    if not len(out):
        raise MeasureError(f"{edges.path}: no output edge after {dtc[0]:.6g} s")
    return (dtc[0] - start) * 1e12, (out[0] - dtc[0]) * 1e12


def high_fraction(edges, start, period):
    """Output high time over the period for the edge that starts at start (tap 0 codes)."""
    rise = edges.out[(edges.out > start) & (edges.out <= start + period)]
    if not len(rise):
        raise MeasureError(f"{edges.path}: no output edge after {start:.6g} s")
    fall = edges.out_falls[(edges.out_falls > rise[0]) & (edges.out_falls <= rise[0] + period)]
    if not len(fall):
        raise MeasureError(f"{edges.path}: the output does not fall after {rise[0]:.6g} s")
    return 100 * (fall[0] - rise[0]) / period
