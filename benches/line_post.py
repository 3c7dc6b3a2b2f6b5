#!/usr/bin/env python3
# Line bench figures

import os
import sys
from pathlib import Path

import numpy as np

from measure import (MeasureError, crossings, decode_bus, pulse_widths, read_params, read_table,
                     window_mean)

TAPS = 16
MUX_TAPS = (0, 1, 2, 3, 4, 7, 8, 15)
TAP_BITS = ["v(c5)", "v(c6)", "v(c7)", "v(c8)"]
TAP_NODES = ["v(line_in)"] + [f"v(t{k})" for k in range(1, TAPS)]
BIAS = ["v(vbp)", "v(vbn)"]
SUPPLIES = {"line": "i(vdd_line)", "mux": "i(vdd_mux)", "bank": "i(vdd_bank)"}
COLUMNS = (TAP_NODES + ["v(mux_out)", "v(rep_c1)", "v(rep_c2)", "v(d0)"] + TAP_BITS + BIAS
           + list(SUPPLIES.values()))

# schedule of line_sched.sv, in cycles after settle
# A run of STATIC_CYCLES holds each tap for two cycles; FULL_CYCLES adds the sweeps and duty steps.
STATIC_CYCLES = 32
FULL_CYCLES = 130
SWEEPS = list(range(32, 62)) + list(range(82, 112))
DUTY_CYCLES = {"tap0": {50: 67, 38: 73, 62: 79}, "tap15": {50: 117, 38: 123, 62: 129}}
FIFTY_PERCENT = ((0, 68), (80, 118))
POWER_CYCLES = (4, 6)
REPLICA_CYCLES = 32
BIAS_CYCLES = 2

# An output edge of tap k lies within one period after this bound at every corner.
EARLIEST = 40e-12
EARLIEST_PER_TAP = 30e-12


def input_edges(table, vdd, settle, tref):
    """Rising and falling times of the line input, indexed by cycle after settle."""
    hysteresis = 0.05 * vdd
    rises = crossings(table.time, table.column("v(line_in)"), vdd / 2, "rise", hysteresis)
    falls = crossings(table.time, table.column("v(line_in)"), vdd / 2, "fall", hysteresis)
    cycle_rises = {}
    cycle_falls = {}
    for t in rises:
        n = int(np.floor((t - settle) / tref + 0.5))
        if n >= 0:
            cycle_rises[n] = t
    for t in falls:
        n = int(np.floor((t - settle) / tref))
        if n >= 0:
            cycle_falls[n] = t
    return cycle_rises, cycle_falls


def edge_after(edges, start, tref):
    """The first edge in [start, start + tref), or None."""
    chosen = edges[(edges >= start) & (edges < start + tref)]
    return float(chosen[0]) if len(chosen) else None


def measure(table, vdd, tref, settle):
    hysteresis = 0.05 * vdd
    time = table.time
    out_rises = crossings(time, table.column("v(mux_out)"), vdd / 2, "rise", hysteresis)
    out_falls = crossings(time, table.column("v(mux_out)"), vdd / 2, "fall", hysteresis)
    in_rises, in_falls = input_edges(table, vdd, settle, tref)
    if not in_rises:
        raise MeasureError(f"{table.path}: no input edge after settle")

    # take each cycle's tap from the code at its input edge
    cycles = sorted(in_rises)
    taps = decode_bus(time, [table.column(name) for name in TAP_BITS],
                      np.array([in_rises[n] for n in cycles]), vdd, 0.0, hysteresis)
    tap_of = dict(zip(cycles, (int(k) for k in taps)))

    # rising delay of every cycle, input to multiplexer output
    rise_delay = {}
    for n in cycles:
        bound = EARLIEST + EARLIEST_PER_TAP * tap_of[n]
        t = edge_after(out_rises, in_rises[n] + bound, tref)
        if t is not None:
            rise_delay[n] = t - in_rises[n]
    return tap_of, rise_delay, in_rises, in_falls, out_rises


def tap_path_delays(table, vdd, tref, tap_of, in_rises, in_falls):
    """Multiplexer delay from the selected tap to the output in the static phase, and the
    selected tap's rise after the input, per tap."""
    hysteresis = 0.05 * vdd
    time = table.time
    out_rises = crossings(time, table.column("v(mux_out)"), vdd / 2, "rise", hysteresis)
    out_falls = crossings(time, table.column("v(mux_out)"), vdd / 2, "fall", hysteresis)
    rise, fall, arrival = {}, {}, {}
    for k in range(TAPS):
        n = 2 * k + 1
        if tap_of.get(n) != k or n not in in_rises or n not in in_falls:
            raise MeasureError(f"{table.path}: cycle {n} does not carry tap {k}")
        node = table.column(TAP_NODES[k])
        tap_rises = crossings(time, node, vdd / 2, "rise", hysteresis)
        tap_falls = crossings(time, node, vdd / 2, "fall", hysteresis)
        t_tap = edge_after(tap_rises, in_rises[n] - 10e-12, tref)
        t_out = edge_after(out_rises, t_tap, tref) if t_tap is not None else None
        if t_out is None:
            raise MeasureError(f"{table.path}: no rising edge through tap {k} in cycle {n}")
        rise[k] = t_out - t_tap
        arrival[k] = t_tap - in_rises[n]
        t_tap = edge_after(tap_falls, in_falls[n] - 10e-12, tref)
        t_out = edge_after(out_falls, t_tap, tref) if t_tap is not None else None
        if t_out is None:
            raise MeasureError(f"{table.path}: no falling edge through tap {k} in cycle {n}")
        fall[k] = t_out - t_tap
    return rise, fall, arrival


def replica_step(table, vdd, settle, stop):
    hysteresis = 0.05 * vdd
    c1 = crossings(table.time, table.column("v(rep_c1)"), vdd / 2, "rise", hysteresis)
    c2 = crossings(table.time, table.column("v(rep_c2)"), vdd / 2, "rise", hysteresis)
    steps = []
    for t in c1[(c1 > settle) & (c1 < stop)]:
        after = c2[c2 > t]
        if len(after):
            steps.append(after[0] - t)
    if not steps:
        raise MeasureError(f"{table.path}: no replica cell edge after settle")
    return float(np.mean(steps))


def bias_drift(table, settle, tref):
    """Largest change of a bias line's mean from the first cycles after settle to the last."""
    stop = table.time[-1]
    if stop - settle < 2 * BIAS_CYCLES * tref:
        raise MeasureError(f"{table.path}: record too short after settle for the bias drift")
    drift = 0.0
    for name in BIAS:
        first = window_mean(table.time, table.column(name), settle, settle + BIAS_CYCLES * tref)
        last = window_mean(table.time, table.column(name), stop - BIAS_CYCLES * tref, stop)
        drift = max(drift, abs(last - first))
    return drift


def fine_setup(table, vdd, settle, out_rises):
    """Shortest time from a change of the retimed fine bit to the next rising output."""
    hysteresis = 0.05 * vdd
    bit = table.column("v(d0)")
    changes = np.sort(np.concatenate((crossings(table.time, bit, vdd / 2, "rise", hysteresis),
                                      crossings(table.time, bit, vdd / 2, "fall", hysteresis))))
    changes = changes[changes > settle]
    setups = []
    for t in changes:
        later = out_rises[out_rises > t]
        if len(later):
            setups.append(later[0] - t)
    if not setups:
        raise MeasureError(f"{table.path}: the fine bit never changes after settle")
    return min(setups)


def figures(table, params):
    vdd, tref, settle, cycles = params["vdd"], params["tref"], params["settle"], params["cycles"]
    if cycles < STATIC_CYCLES:
        raise MeasureError(f"{table.path}: a run of {cycles:.0f} cycles ends before every tap "
                           f"has been held ({STATIC_CYCLES} are needed)")
    tap_of, rise_delay, in_rises, in_falls, out_rises = measure(table, vdd, tref, settle)
    ps = 1e12
    result = {}

    # steps from the static phase, second cycle of each tap
    static = {}
    for k in range(TAPS):
        n = 2 * k + 1
        if tap_of.get(n) != k or n not in rise_delay:
            raise MeasureError(f"{table.path}: no delay for tap {k} in cycle {n}")
        static[k] = rise_delay[n]
    steps = np.array([static[k] - static[k - 1] for k in range(1, TAPS)])
    for k, step in enumerate(steps, 1):
        result[f"step{k}_ps"] = step * ps
    mean = float(np.mean(steps))
    if mean <= 0:
        raise MeasureError(f"{table.path}: mean coarse step {mean * ps:.3f} ps is not positive")
    replica = replica_step(table, vdd, settle, settle + REPLICA_CYCLES * tref)
    result["step_mean_ps"] = mean * ps
    result["step_min_ps"] = float(np.min(steps)) * ps
    result["step_max_ps"] = float(np.max(steps)) * ps
    result["step_replica_ps"] = replica * ps
    result["step_spread_pct"] = float(np.ptp(steps)) / mean * 100
    result["step_replica_error_pct"] = float(np.max(np.abs(steps - replica))) / replica * 100

    # the line and the multiplexer apart, each tap selected
    # A selected tap's arrival includes the lag that the multiplexer puts on it and on the tap
    # before it, so the steps between arrivals and between paths show where a step comes from.
    rise, fall, arrival = tap_path_delays(table, vdd, tref, tap_of, in_rises, in_falls)
    for k in range(1, TAPS):
        result[f"arrival_t{k}_ps"] = arrival[k] * ps
    for k in range(TAPS):
        result[f"mux_rise_t{k}_ps"] = rise[k] * ps
    for k in MUX_TAPS:
        result[f"mux_fall_t{k}_ps"] = fall[k] * ps
    cell_driven = np.array([rise[k] for k in range(1, TAPS)])
    result["mux_rise_ps"] = max(rise.values()) * ps
    result["mux_fall_ps"] = max(fall.values()) * ps
    result["mux_rise_spread_ps"] = float(np.ptp(cell_driven)) * ps
    result["delay_code0_ps"] = static[0] * ps
    result["delay_tap15_ps"] = static[15] * ps
    result["bias_drift_mv"] = bias_drift(table, settle, tref) * 1e3
    result.update(power(table, vdd, tref, settle))
    if cycles < FULL_CYCLES:
        result["short_pulses"] = short_pulses(table, vdd, tref, settle, [(0, STATIC_CYCLES)])
        return result

    # rising delay against input duty
    shifts = []
    for name, cycles in DUTY_CYCLES.items():
        delays = {}
        for duty, n in cycles.items():
            if n not in rise_delay:
                raise MeasureError(f"{table.path}: no edge in duty cycle {n}")
            delays[duty] = rise_delay[n]
            result[f"delay_{name}_duty{duty}_ps"] = rise_delay[n] * ps
        shifts.append(abs(delays[38] - delays[50]))
        n = cycles[38]
        result[f"duty_in_{name}_high_pct"] = (in_falls[n] - in_rises[n]) / tref * 100
    result["duty_shift_ps"] = max(shifts) * ps

    # every edge of a sweep against its tap's static delay
    # An edge that matches the previous cycle's tap was taken one cycle late; an edge that matches
    # neither tap is a wrong edge.
    errors, wrong, late = [], [], 0
    for n in SWEEPS:
        if n not in rise_delay:
            continue
        error = abs(rise_delay[n] - static[tap_of[n]])
        before = abs(rise_delay[n] - static[tap_of[n - 1]])
        errors.append(error)
        wrong.append(min(error, before))
        late += int(before < error)
    missing = [n for n in SWEEPS if n not in rise_delay]
    result["sweep_code_error_ps"] = max(errors) * ps if errors else float("nan")
    result["sweep_wrong_edge_ps"] = max(wrong) * ps if wrong else float("nan")
    result["sweep_late_edges"] = late
    result["sweep_missing_edges"] = len(missing)
    result["fine_setup_min_ps"] = fine_setup(table, vdd, settle, out_rises) * ps

    # Cycles at 62 % input duty are left out: their low phase is short by design.
    result["short_pulses"] = short_pulses(table, vdd, tref, settle, FIFTY_PERCENT)
    return result


def short_pulses(table, vdd, tref, settle, windows):
    """Pulses shorter than a quarter period at the multiplexer output, in the given windows of
    cycles after settle."""
    count = 0
    for polarity in ("high", "low"):
        starts, widths = pulse_widths(table.time, table.column("v(mux_out)"), vdd / 2,
                                      polarity, 0.05 * vdd)
        for first, last in windows:
            inside = (starts >= settle + first * tref) & (starts < settle + last * tref)
            count += int(np.sum(inside & (widths < tref / 4)))
    return count


def power(table, vdd, tref, settle):
    """Supply power of the line, the multiplexer and the bank at tap 2."""
    start = settle + POWER_CYCLES[0] * tref
    stop = settle + POWER_CYCLES[1] * tref
    inside = (table.time >= start) & (table.time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{table.path}: too few points in the power window")
    result = {}
    for name, column in SUPPLIES.items():
        current = -np.trapezoid(table.column(column)[inside], table.time[inside]) / (stop - start)
        result[f"power_{name}_uw"] = current * vdd * 1e6
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    print("line_post: reading line.dat and line.par", flush=True)
    try:
        params = read_params(folder / "line.par", require=("tref", "vdd", "settle", "cycles"))
        table = read_table(folder / "line.dat", require=COLUMNS)
        result = figures(table, params)
    except MeasureError as error:
        print(f"line_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
