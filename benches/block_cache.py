# Block runs shared by the benches of one corner

import fcntl
import hashlib
import os
import pickle
import re
import sys
from pathlib import Path

from decks import ROOT

CACHE = ROOT / "build" / "block_cache"


def say(text):
    print(f"block_cache: {text}", file=sys.stderr, flush=True)


def corner_key(corner, name):
    """A digest of everything a block run depends on: the corner's models, temperature and
    supply, the cells, the netlists above them, the bench scripts and the run's clock."""
    digest = hashlib.sha256()

    # drop the header's comments, which name the run, and its fref, because every block deck
    # takes its period from the bench
    header = [line for line in Path(corner.header).read_text().splitlines()
              if not line.startswith("*") and not re.match(r"\.param\s+fref\s*=", line, re.I)]
    digest.update("\n".join(header).encode())

    # drop comment lines, which name the bench that wrote the cells file
    cells = Path(corner.netlist).read_text()
    digest.update("\n".join(line for line in cells.splitlines()
                            if not line.startswith("*")).encode())
    sources = sorted((ROOT / "netlist").glob("*.spice")) + sorted((ROOT / "benches").glob("*.py"))
    for path in sources:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    digest.update(f"{name} {corner.fref:.9g} {corner.vdd:.6g}".encode())
    return digest.hexdigest()[:24]


def shared(corner, name, folder, compute):
    """Run compute(folder) once for this corner and these sources, or take the stored result
    of a bench that already ran it.

    compute returns (value, cpu seconds). The result is (value, cpu seconds spent by this
    call, folder of the run that made the value). A bench that finds the entry locked waits
    for the run inside to end.
    """
    entry = CACHE / corner_key(corner, name)
    entry.mkdir(parents=True, exist_ok=True)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = entry / "result.pickle"
        if stored.is_file():
            value, cpu, made_in = pickle.loads(stored.read_bytes())
            say(f"{name} taken from the run in {made_in} ({cpu:.0f} s of CPU there)")
            return value, 0.0, made_in
        value, cpu = compute(folder)
        made_in = str(Path(folder).resolve())
        partial = entry / f"result.{os.getpid()}"
        partial.write_bytes(pickle.dumps((value, cpu, made_in)))
        partial.replace(stored)
        return value, cpu, made_in
