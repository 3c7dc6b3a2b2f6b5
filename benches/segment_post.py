#!/usr/bin/env python3
# Segment bench figures

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, decode_bus, pulse_widths, read_params, read_table

CODE_BITS = [f"v(c{i})" for i in range(9)]
DTC_IN = "v(xseg.dtc_in)"
COLUMNS = ["v(seg_in)", "v(seg_out)", DTC_IN] + CODE_BITS

# A code bit that changes within 30 ps of the sampling fall leaves the code that the
# segment took in doubt, so that cycle is dropped.
CODE_GUARD = 30e-12
FINE_STEPS = 32


def measure_cycles(table, tref, vdd, settle, with_rises=False):
    """Code, delay and high time of each output rising edge after settle, in time order.

    With with_rises, the output rise times come fourth.
    """
    time = table.time
    hysteresis = 0.05 * vdd
    in_rises = crossings(time, table.column("v(seg_in)"), vdd / 2, "rise", hysteresis)
    out_rises = crossings(time, table.column("v(seg_out)"), vdd / 2, "rise", hysteresis)
    out_falls = crossings(time, table.column("v(seg_out)"), vdd / 2, "fall", hysteresis)

    # take each rise's code at the output fall before it, after the segment has loaded it
    # The code is held at 0 until settle, so the window opens one period early and its first
    # edge is a code 0 edge whichever way the output lines up with settle.
    start = settle - tref
    before = np.searchsorted(out_falls, out_rises) - 1
    chosen = np.flatnonzero((before >= 0) & (out_rises > start))
    chosen = chosen[out_falls[before[chosen]] >= start]
    bits = [table.column(name) for name in CODE_BITS]
    codes = decode_bus(time, bits, out_falls[before[chosen]], vdd, CODE_GUARD, hysteresis)
    chosen, codes = chosen[codes >= 0], codes[codes >= 0]
    rises = out_rises[chosen]
    if len(codes) == 0:
        raise MeasureError(f"{table.path}: no output edge with a clean code after {settle:.3g} s")
    if codes[0] != 0:
        raise MeasureError(f"{table.path}: first measured code is {codes[0]}, not 0, "
                           "so the delays can't be unwrapped")

    # unwrap delays from code 0
    # Code 0 is under half a period. Later delays can pass one period, so each edge takes
    # the input edge that gives the delay nearest the previous one, which holds while the
    # schedule moves at most one coarse step at a time.
    first = in_rises[in_rises <= rises[0]]
    if len(first) == 0 or rises[0] - first[-1] >= tref / 2:
        raise MeasureError(f"{table.path}: no input edge within half a period before "
                           f"the code 0 output edge at {rises[0]:.6g} s")
    delays = [rises[0] - first[-1]]
    for n in range(1, len(rises)):
        if abs(codes[n] - codes[n - 1]) > FINE_STEPS:
            raise MeasureError(f"{table.path}: code steps from {codes[n - 1]} to {codes[n]} "
                               f"at {rises[n]:.6g} s, more than one coarse step")
        candidates = rises[n] - in_rises[in_rises < rises[n]]
        delays.append(candidates[np.argmin(np.abs(candidates - delays[-1]))])

    # measure each cycle's high time up to the next output fall
    after = np.searchsorted(out_falls, rises, side="right")
    next_rise = np.append(out_rises, np.inf)[chosen + 1]
    high = np.full(len(rises), np.nan)
    complete = after < len(out_falls)
    complete[complete] = out_falls[after[complete]] < next_rise[complete]
    high[complete] = out_falls[after[complete]] - rises[complete]

    if with_rises:
        return codes, np.array(delays), high, rises
    return codes, np.array(delays), high


def count_short_pulses(table, tref, vdd, settle):
    """High and low pulses under a quarter period at the segment output and the DTC input."""
    count = 0
    for name in ("v(seg_out)", DTC_IN):
        for polarity in ("high", "low"):
            starts, widths = pulse_widths(table.time, table.column(name), vdd / 2,
                                          polarity, 0.05 * vdd)
            count += int(np.sum((starts >= settle) & (widths < tref / 4)))
    return count


def figures(codes, delays, high, tref, source="segment record"):
    def need(condition, what):
        if not condition:
            raise MeasureError(f"{source}: {what}")

    # average repeated codes
    delay = {int(c): float(np.mean(delays[codes == c])) for c in np.unique(codes)}
    taps = sorted(c // FINE_STEPS for c in delay if c % FINE_STEPS == 0)
    need(0 in delay, "no cycle at code 0")
    need(511 in delay, "no cycle at code 511")

    # collect coarse steps, fine full scales and carries
    steps = [delay[FINE_STEPS * (k + 1)] - delay[FINE_STEPS * k]
             for k in taps if FINE_STEPS * (k + 1) in delay]
    need(steps, "no two consecutive taps measured at fine code 0")
    need(np.mean(steps) > 0, f"mean coarse step {np.mean(steps) * 1e12:.3f} ps is not positive")
    scales = [delay[FINE_STEPS * k + 31] - delay[FINE_STEPS * k]
              for k in taps if FINE_STEPS * k + 31 in delay]
    need(scales, "no tap measured at both fine codes 0 and 31")
    carries = [delay[FINE_STEPS * k] - delay[FINE_STEPS * k - 1]
               for k in taps if k > 0 and FINE_STEPS * k - 1 in delay]
    need(carries, "no carry measured")

    # the master's span over one search stride of three taps
    spans = [delay[FINE_STEPS * (k + 3)] - delay[FINE_STEPS * k]
             for k in taps if FINE_STEPS * (k + 3) in delay]
    need(spans, "no two taps three apart measured at fine code 0")

    # collect high times at fine codes 0 and 31
    fine0 = high[(codes % FINE_STEPS == 0) & np.isfinite(high)]
    fine31 = high[(codes % FINE_STEPS == 31) & np.isfinite(high)]
    need(len(fine0) and len(fine31), "no complete output cycle at fine code 0 and at 31")

    return {
        "delay_min_ps": delay[0] * 1e12,
        "delay_max_ps": delay[511] * 1e12,
        "fs_error_pct": 100 * (32 / 31 * np.mean(scales) / np.mean(steps) - 1),
        "carry_step_min_ps": min(carries) * 1e12,
        "stride_span_max_ps": 2 * max(spans) * 1e12,
        "duty_fine0_pct": 100 * np.mean(fine0) / tref,
        "duty_fine31_pct": 100 * np.mean(fine31) / tref,
        "codes_measured": len(delay),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    # read the run and form the figures
    try:
        params = read_params(folder / "segment.par", ["tref", "vdd", "settle"])
        tref, vdd, settle = params["tref"], params["vdd"], params["settle"]
        table = read_table(folder / "segment.dat", COLUMNS)
        codes, delays, high = measure_cycles(table, tref, vdd, settle)
        results = figures(codes, delays, high, tref, table.path)
        results["short_pulses"] = count_short_pulses(table, tref, vdd, settle)
    except MeasureError as error:
        print(f"segment_post: {error}", file=sys.stderr)
        return 1

    # print the figures
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
