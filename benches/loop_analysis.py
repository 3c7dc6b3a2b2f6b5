#!/usr/bin/env python3
# Loop run analysis

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, decode_bus, read_table, window_mean

CODE_BITS = [f"v(code{i})" for i in range(9)]
SAMPLE_DELAY = 2e-9
TAIL_UPDATES = 8
HOLD_CODES = 4


@dataclass
class Record:
    source: str
    time: np.ndarray
    code: np.ndarray
    lock: np.ndarray

    def __len__(self):
        return len(self.time)


def build_record(table, supply="v(vdd_sense)"):
    """One entry per rising clk_div edge, with code and lock sampled 2 ns after it."""
    time = table.time

    # set logic thresholds from the median supply, which a start-up ramp does not move
    vdd = float(np.median(table.column(supply)))
    clock = table.column("v(clk_div)")
    edges = crossings(time, clock, vdd / 2, "rise", 0.05 * vdd)
    edges = edges[edges + SAMPLE_DELAY <= time[-1]]
    if len(edges) == 0:
        raise MeasureError(f"{table.path}: no rising clk_div edge")

    # sample the logic outputs
    samples = edges + SAMPLE_DELAY
    bits = [table.column(name) for name in CODE_BITS]
    code = decode_bus(time, bits, samples, vdd)
    lock = (np.interp(samples, time, table.column("v(lock)")) > vdd / 2).astype(int)
    return Record(str(table.path), edges, code, lock)


def lock_update(record):
    """First update from which lock stays 1 to the end, or None."""
    if len(record) == 0 or record.lock[-1] != 1:
        return None
    unlocked = np.flatnonzero(record.lock != 1)
    return int(unlocked[-1]) + 1 if len(unlocked) else 0


def _tail(record):
    if len(record) < TAIL_UPDATES:
        raise MeasureError(f"{record.source}: {len(record)} updates, "
                           f"at least {TAIL_UPDATES} are needed")
    return record.code[-TAIL_UPDATES:]


def lock_held(record):
    tail = _tail(record)
    if lock_update(record) is None:
        return 0
    return int(np.max(np.abs(tail - np.mean(tail))) <= HOLD_CODES)


def final_mean_code(record):
    return float(np.mean(_tail(record)))


def first_step(record, preset_update):
    if not 0 <= preset_update < len(record):
        raise MeasureError(f"{record.source}: preset update {preset_update} is outside "
                           f"the {len(record)} updates")
    preset = record.code[preset_update]
    changed = np.flatnonzero(record.code[preset_update + 1:] != preset)
    if len(changed) == 0:
        raise MeasureError(f"{record.source}: code never leaves its preset value {preset}")
    return int(np.sign(record.code[preset_update + 1 + changed[0]] - preset))


def update_at(record, time):
    """First update at or after time, for a preset given as a time."""
    later = np.flatnonzero(record.time >= time)
    if len(later) == 0:
        raise MeasureError(f"{record.source}: no update after {time:.6g} s")
    return int(later[0])


def power_mw(table, record, update, supply="v(vdd_sense)", current="i(vdd)"):
    """Mean supply power from the given update's time to the end of the run."""
    power = table.column(supply) * table.column(current)

    # report a magnitude because ngspice gives a source's load current as negative
    return abs(window_mean(table.time, power, record.time[update], table.time[-1])) * 1e3


def time_to_lock_ns(record, update, start):
    if record.time[update] < start:
        raise MeasureError(f"{record.source}: lock update at {record.time[update]:.6g} s "
                           f"is before the start {start:.6g} s")
    return (record.time[update] - start) * 1e9


def write_record(record, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["update", "time_ns", "code", "lock"])
        for n in range(len(record)):
            writer.writerow([n, f"{record.time[n] * 1e9:.4f}", int(record.code[n]),
                             int(record.lock[n])])


def analyse(table, preset_update=0, start=0.0, supply="v(vdd_sense)", current="i(vdd)"):
    """Figures of one loop run. Figures that need lock are left out without it."""
    record = build_record(table, supply)
    update = lock_update(record)
    results = {
        "lock_held": lock_held(record),
        "first_step": first_step(record, preset_update),
        "final_mean_code": final_mean_code(record),
    }
    if update is not None:
        results["lock_update"] = update
        results["time_to_lock_ns"] = time_to_lock_ns(record, update, start)
        results["power_mw"] = power_mw(table, record, update, supply, current)
    return record, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a transistor loop run.")
    parser.add_argument("table", help="wrdata table of the run")
    parser.add_argument("--preset-update", type=int, default=0,
                        help="update at which the code preset is in place")
    parser.add_argument("--start-ns", type=float, default=0.0,
                        help="time from which time_to_lock_ns is counted")
    parser.add_argument("--supply", default="v(vdd_sense)", help="supply voltage column")
    parser.add_argument("--current", default="i(vdd)", help="supply current column")
    parser.add_argument("--csv", help="record of updates (default: loop_updates.csv "
                                      "beside the table)")
    args = parser.parse_args(argv)

    # read the run and form its figures
    try:
        table = read_table(args.table, ["v(clk_div)", "v(lock)", args.supply, args.current]
                           + CODE_BITS)
        record, results = analyse(table, args.preset_update, args.start_ns * 1e-9,
                                  args.supply, args.current)
    except MeasureError as error:
        print(f"loop_analysis: {error}", file=sys.stderr)
        return 1

    # write the record for the plot
    path = Path(args.csv) if args.csv else Path(args.table).with_name("loop_updates.csv")
    write_record(record, path)

    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    if "lock_update" not in results:
        print("loop_analysis: lock is not asserted at the end of the run, so time_to_lock_ns "
              "and power_mw can't be formed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
