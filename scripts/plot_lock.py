#!/usr/bin/env python3
# Lock transient plot (generates doc/img/lock_transient_tt.png)

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def read_record(path):
    time, code, lock = [], [], []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"time_ns", "code", "lock"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected the columns update, time_ns, code, lock")
        for row in reader:
            time.append(float(row["time_ns"]))
            code.append(int(row["code"]))
            lock.append(int(row["lock"]))
    if not time:
        raise ValueError(f"{path}: no updates")
    return time, code, lock


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the code and lock flag of a loop run.")
    parser.add_argument("record", help="CSV of updates written by loop_analysis.py")
    parser.add_argument("--run", help="run named in the title (default: the record's folder)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "lock_transient_tt.png"))
    args = parser.parse_args(argv)

    try:
        time, code, lock = read_record(args.record)
    except (OSError, ValueError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    run = args.run or str(Path(args.record).resolve().parent)
    print(f"plot_lock: {len(time)} updates from {args.record}")

    # draw code and lock on two axes
    figure, code_axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    code_axis.step(time, code, where="post", color="tab:blue", label="code")
    code_axis.set_xlabel("time (ns)")
    code_axis.set_ylabel("code", color="tab:blue")
    code_axis.grid(True, alpha=0.3)
    lock_axis = code_axis.twinx()
    lock_axis.step(time, lock, where="post", color="tab:red", label="lock")
    lock_axis.set_ylim(-0.1, 1.3)
    lock_axis.set_yticks([0, 1])
    lock_axis.set_ylabel("lock", color="tab:red")
    code_axis.set_title(f"Code and lock flag at each update\n{run}", fontsize=10)
    figure.tight_layout()

    # write the picture
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"plot_lock: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
