# Segment run figures

import math

import numpy as np

from measure import MeasureError, crossings, pulse_widths

FINE_STEPS = 32


class Edges:
    """Rising edges of a segment run: the input, each tap, the fine-stage input and the output,
    and the bank's outputs, from which each edge's code is read."""

    def __init__(self, table, vdd, taps, dtc_in, out, source="ref", selects=(), fine=()):
        level, band = vdd / 2, 0.05 * vdd

        def rising(node):
            return crossings(table.time, table.column(f"v({node})"), level, "rise", band)

        self.path = table.path
        self.vdd = vdd
        self.time = table.time
        self.selects = [table.column(f"v({node})") for node in selects]
        self.fine = [table.column(f"v({node})") for node in fine]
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

    def code(self, time):
        """The code in the bank at the given time, or -1 while a select or fine bit is between
        the rails (a fifth of the supply from either) or the selects are not one-hot."""
        tap, fine = self.tap(time), self.fine_code(time)
        return -1 if tap < 0 or fine < 0 else FINE_STEPS * tap + fine

    def levels(self, waves, time):
        """Logic levels of the waves at the given time, None for one between the rails."""
        levels = []
        for wave in waves:
            value = np.interp(time, self.time, wave)
            levels.append(1 if value > 0.8 * self.vdd else 0 if value < 0.2 * self.vdd else None)
        return levels

    def tap(self, time):
        """The selected tap at the given time, or -1 unless the selects are one-hot."""
        selects = self.levels(self.selects, time)
        return selects.index(1) if None not in selects and sum(selects) == 1 else -1

    def fine_code(self, time):
        """The fine code at the given time, or -1 while a fine bit is between the rails."""
        bits = self.levels(self.fine, time)
        return -1 if None in bits else sum(bit << n for n, bit in enumerate(bits))

    def arrival(self, start, tap, period):
        """Time at which the edge that starts at start reaches the given tap, or nan.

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
        return at

    def delay(self, start, tap, period):
        """Input to output delay of the edge that starts at start and passes the given tap."""
        at = self.arrival(start, tap, period)
        if math.isnan(at):
            return math.nan
        later = self.out[(self.out > at) & (self.out <= at + period)]
        return later[0] - start if len(later) else math.nan

    def edge_code(self, start, period, settle=5e-12):
        """The code an edge used: the select as the edge reaches its tap, and the fine bits as
        it reaches the fine stage. The bank may take a new code while an edge is still in the
        line, so the tap at the input edge is only the first guess."""
        # take the first readable tap of the period as the first guess
        tap = -1
        for step in range(8):
            tap = self.tap(start + step * period / 8)
            if tap >= 0:
                break
        for _ in range(3):
            if tap < 0:
                return -1
            at = self.arrival(start, tap, period)
            if math.isnan(at):
                return -1
            seen = self.tap(at - settle)
            if seen == tap:
                break
            tap = seen
        else:
            return -1
        later = self.dtc_in[(self.dtc_in > at) & (self.dtc_in <= at + period)]
        if not len(later):
            return -1
        used = self.code(later[0] - settle)
        return used if used // FINE_STEPS == tap else -1


def per_cycle(edges, rises, first, period):
    """Code and delay of every edge from cycle first on, each with the code it used. An edge
    whose code can't be read has code -1 and no delay."""
    delays = {}
    for n in range(first, len(rises)):
        if rises[n] > edges.time[-1] - period:
            break
        start = edges.start(rises[n], period)
        code = edges.edge_code(start, period)
        delay = edges.delay(start, code // FINE_STEPS, period) if code >= 0 else math.nan
        delays[n] = (code, delay)
    return delays


def wrong_codes(delays, loads, schedule, window=3):
    """Edges whose code was never scheduled near them (neither a code loaded in the last window
    cycles nor the one in place before those), and edges inside the schedule whose code or delay
    could not be read. Each is an edge with a wrong delay. An edge after the schedule's last
    cycle may still be in the line when the run ends, so it is not counted unread."""
    end = loads[-1] + schedule[-1][1]
    count = 0
    for n, (code, delay) in delays.items():
        if code < 0 or math.isnan(delay):
            count += n < end
            continue
        recent = [entry for (entry, _), load in zip(schedule, loads) if n - window <= load <= n]
        before = [entry for (entry, _), load in zip(schedule, loads) if load < n - window]
        allowed = set(recent) | set(before[-1:])
        count += code not in allowed
    return count


def latency(delays, loads, schedule):
    """Edges from the loading fall to the first edge that carries the new code, for the second
    and third scheduled codes; both must agree."""
    counts = []
    for index in (1, 2):
        code, load = schedule[index][0], loads[index]
        later = [n for n in sorted(delays) if n > load and delays[n][0] == code]
        if not later:
            raise MeasureError(f"no edge carries code {code} after cycle {load}")
        counts.append(later[0] - load)
    if counts[0] != counts[1]:
        raise MeasureError(f"the code latency differs up ({counts[0]}) and down ({counts[1]})")
    return counts[0]


def settled(delays, schedule, loads):
    """One edge of each scheduled block with that block's code: the last edge that follows an
    edge of the same code, or where the bank took the code for one edge only, that edge.
    Returns the delays by code and the number of blocks that gave a single edge."""
    values, single = {}, 0
    bounds = list(loads) + [max(delays) + 1]
    for (code, _), start, stop in zip(schedule, bounds, bounds[1:] + [bounds[-1]]):
        found = [n for n in range(start + 1, stop + 3)
                 if n in delays and delays[n][0] == code and math.isfinite(delays[n][1])]
        if not found:
            raise MeasureError(f"no edge at code {code}")
        repeated = [n for n in found if n - 1 in found]
        single += 0 if repeated else 1
        values.setdefault(code, []).append(delays[(repeated or found)[-1]][1])
    return values, single


def tap_offsets(edges, start, period):
    """Time from the input edge to each tap for the edge that starts at start."""
    offsets = []
    for tap in range(16):
        at = edges.arrival(start, tap, period)
        if math.isnan(at):
            raise MeasureError(f"{edges.path}: tap {tap} did not switch after {start:.6g} s")
        offsets.append(at - start)
    return offsets


def fine0_delays(values, offsets):
    """Fine-0 delay of every tap: the line's own tap offsets added to the code-0 delay, with the
    multiplexer's path difference, measured at the taps whose fine-0 code was run, interpolated
    over the others."""
    measured = sorted(code // FINE_STEPS for code in values if code % FINE_STEPS == 0)
    if 0 not in measured or len(measured) < 2:
        raise MeasureError(f"fine code 0 measured at taps {measured}; tap 0 and another are "
                           "needed")
    base = float(np.mean(values[0]))
    residual = [float(np.mean(values[FINE_STEPS * k])) - base - offsets[k] for k in measured]
    correction = np.interp(range(16), measured, residual)
    return [base + offset + extra for offset, extra in zip(offsets, correction)], \
        float(np.ptp(residual))


def range_figures(values, offsets):
    """Range, full scale and spans of a segment from its delays by code (in s) and the tap
    offsets of an edge with every cell running."""
    def need(code):
        if code not in values:
            raise MeasureError(f"no delay at code {code}")
        return float(np.mean(values[code]))

    fine0, spread = fine0_delays(values, offsets)
    step = (need(480) - need(0)) / 15
    if step <= 0:
        raise MeasureError(f"mean coarse step {step * 1e12:.3f} ps is not positive")
    taps = [k for k in range(16) if FINE_STEPS * k in values and FINE_STEPS * k + 31 in values]
    if not taps:
        raise MeasureError("no tap measured at both fine codes 0 and 31")
    scales = {k: need(FINE_STEPS * k + 31) - need(FINE_STEPS * k) for k in taps}
    spans = [fine0[k + 3] - fine0[k] for k in range(13)]
    return {
        "delay_min_ps": need(0) * 1e12,
        "delay_max_ps": need(511) * 1e12,
        "fs_error_pct": 100 * (32 / 31 * np.mean(list(scales.values())) / step - 1),
        "step_mean_ps": step * 1e12,
        "stride_span_max_ps": 2 * max(spans) * 1e12,
        "mux_path_spread_ps": spread * 1e12,
        "fine0_ps": [value * 1e12 for value in fine0],
        "full_scale_ps": [float(v) * 1e12 for v in np.interp(range(16), taps,
                                                             [scales[k] for k in taps])],
    }


def spread_pct(steps):
    """Largest less smallest step over the mean step, in percent."""
    mean = float(np.mean(steps))
    if mean <= 0:
        raise MeasureError(f"mean step {mean * 1e12:.3f} ps is not positive")
    return 100 * float(np.ptp(steps)) / mean


def short_pulses(table, vdd, nodes, start, period):
    """High and low pulses under a quarter period after start at the given nodes."""
    count = 0
    for node in nodes:
        for polarity in ("high", "low"):
            starts, widths = pulse_widths(table.time, table.column(f"v({node})"), vdd / 2,
                                          polarity, 0.05 * vdd)
            count += int(np.sum((starts >= start) & (widths < period / 4)))
    return count


def carry_figures(delays):
    """Carry steps in LSB, each direction on its own, from edges taken one code every two cycles.

    A carry step up is the first edge at code 32k less the edge before it at 32k - 1, and a
    step down the first edge at 32k - 1 less the edge before it at 32k. The LSB is 1/32 of
    the mean coarse step between neighbouring taps, taken on edges that follow an edge of the
    same code.
    """
    ordered = [delays[n] for n in sorted(delays)]
    up, down = [], []
    for (old, old_delay), (new, new_delay) in zip(ordered, ordered[1:]):
        if old < 0 or new < 0 or math.isnan(old_delay) or math.isnan(new_delay):
            continue
        if new % FINE_STEPS == 0 and new == old + 1:
            up.append(new_delay - old_delay)
        elif old % FINE_STEPS == 0 and new == old - 1:
            down.append(new_delay - old_delay)
    steps = coarse_steps(ordered)
    if not up or not down or not steps:
        raise MeasureError(f"{len(up)} carries up, {len(down)} down and {len(steps)} coarse "
                           "steps measured; each needs at least one")
    lsb = np.mean(steps) / FINE_STEPS

    # a step down is judged by its size, the delay it removes
    up_lsb = np.array(up) / lsb
    down_lsb = -np.array(down) / lsb
    figures = {
        "carry_up_min_lsb": float(up_lsb.min()), "carry_up_max_lsb": float(up_lsb.max()),
        "carry_down_min_lsb": float(down_lsb.min()), "carry_down_max_lsb": float(down_lsb.max()),
        "carries_up": len(up), "carries_down": len(down),
        "unread_edges": sum(1 for code, delay in ordered if code < 0 or math.isnan(delay)),
        "step_spread_pct": spread_pct(steps),
    }
    figures.update(first_edges(ordered, lsb))
    return figures


def settled_delays(ordered):
    """Mean delay by code over the edges that follow an edge of the same code."""
    found = {}
    for (old, _), (new, delay) in zip(ordered, ordered[1:]):
        if new >= 0 and new == old and not math.isnan(delay):
            found.setdefault(new, []).append(delay)
    return {code: float(np.mean(values)) for code, values in found.items()}


def coarse_steps(ordered):
    """Tap-to-tap steps of the settled delays at fine codes 31 and 0, each between
    neighbouring taps that both carry that fine code."""
    values = settled_delays(ordered)
    steps = []
    for fine in (FINE_STEPS - 1, 0):
        steps += [values[FINE_STEPS * (k + 1) + fine] - values[FINE_STEPS * k + fine]
                  for k in range(15)
                  if FINE_STEPS * k + fine in values and FINE_STEPS * (k + 1) + fine in values]
    return steps


def first_edges(ordered, lsb):
    """The first edge after each carry against the second edge at the same code, each direction
    on its own: the largest difference as a magnitude in LSB."""
    differences = {"up": [], "down": []}
    for before, first, second in zip(ordered, ordered[1:], ordered[2:]):
        (old, _), (new, first_delay), (again, second_delay) = before, first, second
        if min(old, new) < 0 or again != new or math.isnan(first_delay + second_delay):
            continue
        if new % FINE_STEPS == 0 and new == old + 1:
            differences["up"].append(first_delay - second_delay)
        elif old % FINE_STEPS == 0 and new == old - 1:
            differences["down"].append(first_delay - second_delay)
    missing = [name for name, found in differences.items() if not found]
    if missing:
        raise MeasureError(f"no carry {' or '.join(missing)} reached two edges at its new code")
    figures = {f"first_edge_{name}_lsb": float(np.max(np.abs(found))) / lsb
               for name, found in differences.items()}
    figures["first_edge_max_lsb"] = max(figures.values())
    return figures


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


def duty_figures(delays, code, reference, others):
    """Rising-delay shifts against input duty, in ps.

    reference is the edge that follows cycles at 50 % input duty, and others maps a label to the
    edge that follows cycles at that label's duty. Each shift is a magnitude against the
    reference, printed as duty_shift_LABEL_ps, and duty_shift_ps is the largest. Every edge must
    carry code with a delay.
    """
    def delay_of(n):
        if n not in delays:
            raise MeasureError(f"no edge {n} in the run")
        found, delay = delays[n]
        if found != code or not math.isfinite(delay):
            raise MeasureError(f"edge {n} carries code {found}, not {code} with a delay")
        return delay

    if not others:
        raise MeasureError("no duty edge to compare with the reference")
    base = delay_of(reference)
    figures = {f"duty_shift_{label}_ps": abs(delay_of(n) - base) * 1e12
               for label, n in others.items()}
    figures["duty_shift_ps"] = max(figures.values())
    return figures

