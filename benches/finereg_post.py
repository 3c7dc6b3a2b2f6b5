#!/usr/bin/env python3
"""Fine regulation figures from the per-update replica edges of benches/finereg.sp."""
import math
import os
import sys

SETTLE_PCT = 1.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "finereg_updates.txt")
    print(f"reading {path}")
    release = None
    vstart = None
    updates = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[0] == "release":
                release = float(words[1])
            elif words[0] == "vstart":
                vstart = float(words[1])
            elif words[0] == "update":
                _, _, t0, fs, cell, vc = words
                updates.append(tuple(float(x) for x in (t0, fs, cell, vc)))

    # keep the updates after the preset is released
    after = [u for u in updates if u[0] > release]
    if len(after) < 3:
        print("too few updates after the release", file=sys.stderr)
        return 1
    full_scale = [u[1] for u in after]
    cell = [u[2] for u in after]
    for index, (fs, cd, u) in enumerate(zip(full_scale, cell, after), 1):
        print(f"update {index}: vctrl {u[3]:.4f} V, full scale {fs:.2f} ps, cell {cd:.2f} ps")
    if math.isnan(full_scale[-1]) or math.isnan(cell[-1]):
        print("the last update has no replica edges", file=sys.stderr)
        return 1

    # count the updates until the full scale stays within 1 % of its last value
    # An update whose edges were missing counts as unsettled.
    final = full_scale[-1]
    settle = 0
    for index, fs in enumerate(full_scale, 1):
        if math.isnan(fs) or abs(fs / final - 1) * 100 > SETTLE_PCT:
            settle = index
    error = (32 / 31 * full_scale[-1] / cell[-1] - 1) * 100
    print(f"vctrl_settled_v = {after[-1][3]:.4f}")
    if vstart is not None:
        print(f"vstart_offset_mv = {(vstart - after[-1][3]) * 1000:.1f}")
    print(f"replica_fs_ps = {full_scale[-1]:.3f}")
    print(f"replica_cell_ps = {cell[-1]:.3f}")
    print(f"ratio_error_pct = {error:.3f}")
    print(f"ratio_error_abs_pct = {abs(error):.3f}")
    print(f"updates_to_settle = {settle + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
