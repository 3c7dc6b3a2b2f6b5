# Transistor deck parts for the command benches

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
LEVELS = ["netlist/keesh_segment.spice", "netlist/keesh_finereg.spice",
          "netlist/keesh_codepath.spice", "netlist/keesh_core.spice"]

# a singular first try of the operating point is no failure once gmin or source stepping
# completes; the transient form of the operating point is, because it ignores .ic and once left
# vctrl at -1.3 V in a segment run at ss -40 C
TROUBLE = re.compile(r"^\s*error|fatal|aborted|timestep too small|singular|"
                     r"could not find a valid modelname|no convergence|transient op started", re.I)


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def includes(header, netlist):
    """The corner's models first, then the cells, then the levels above."""
    lines = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines + [f".include {ROOT / level}" for level in LEVELS])


def log_trouble(text, returncode=0):
    """Lines of an ngspice log that void its run, or the exit code when no line tells."""
    trouble = [line for line in text.splitlines() if TROUBLE.search(line)]
    if re.search(r"(gmin|source) stepping completed", text, re.I):
        trouble = [line for line in trouble
                   if not re.match(r"\s*warning: singular matrix", line, re.I)]
    if returncode != 0 and not trouble:
        trouble = [f"exit code {returncode}"]
    return trouble


def run_ngspice(deck, folder, name, tag="bench"):
    """Run one deck in its own folder, return its CPU seconds; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"{tag}: running {name} in {folder}", file=sys.stderr, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    trouble = log_trouble(log.read_text(errors="replace"), result.returncode)
    if trouble:
        raise BenchError(f"ngspice failed on {name} (see {log}):\n" + "\n".join(trouble[:5]))
    print(f"{tag}: {name} took {cpu:.0f} s of CPU, {time.time() - started:.0f} s of wall time",
          file=sys.stderr, flush=True)
    return cpu


# Netlist instances

SOURCES = [ROOT / "cells", ROOT / "netlist"]


def subckt_ports(cell):
    """Port names of a subcircuit, read from its .subckt line in cells/ or netlist/."""
    pattern = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
    for folder in SOURCES:
        for path in sorted(folder.glob("*.spice")):
            lines = path.read_text().splitlines()
            for number, line in enumerate(lines):
                match = pattern.match(line)
                if not match or match.group(1) != cell:
                    continue
                ports = match.group(2).split()
                for more in lines[number + 1:]:
                    if not more.startswith("+"):
                        break
                    ports += more[1:].split()
                return ports
    raise BenchError(f"no .subckt {cell} in cells/ or netlist/")


def instance(name, cell, nets=None, placed=None, **more):
    """An instance line that joins each port to the net of the same name unless nets says.

    placed names the subcircuit put there when it is not cell but has cell's ports.
    """
    nets = dict(nets or {}, **more)
    ports = subckt_ports(cell)
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise BenchError(f"{cell} has no port {', '.join(unknown)}")
    return f"x{name} " + " ".join(nets.get(port, port) for port in ports) + f" {placed or cell}"


# Stimulus

EDGE = 60e-12
SOURCE_OHMS = 200


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def clock_points(rises, highs, level="{vdd}", start_high=False):
    """Breakpoints of a clock with a 60 ps edge centred on each given rise and fall."""
    low, high = ("0", level) if not start_high else (level, "0")
    points = [(0.0, low)]
    for rise, width in zip(rises, highs):
        for time, before, after in ((rise, low, high), (rise + width, high, low)):
            points += [(time - EDGE / 2, before), (time + EDGE / 2, after)]
    return points


def pad_clock(cycles, start=0.4e-9):
    """Complementary pad clocks through 200 ohm into the receiver.

    cycles is a list of (period, high time); the first rise of ck_p lies at start.
    Returns the lines and the ideal rise times.
    """
    rises, highs, time = [], [], start
    for period, high in cycles:
        rises.append(time)
        highs.append(high)
        time += period
    lines = [
        "* Pad clocks, 60 ps edges through 200 ohm",
        f"vckp ckp_src 0 {pwl(clock_points(rises, highs))}",
        f"vckn ckn_src 0 {pwl(clock_points(rises, highs, start_high=True))}",
        f"rckp ckp_src ck_p {SOURCE_OHMS}",
        f"rckn ckn_src ck_n {SOURCE_OHMS}",
        instance("rx", "keesh_rx", inp="ck_p", inn="ck_n", out="ref", outb="refb", vss="0"),
    ]
    return lines, rises


def code_drivers(schedule, prefix="cb"):
    """Code bits from the bench through 1 kohm, each bit as a PWL source.

    schedule is a list of (time, code); bit n drives net {prefix}{n}.
    """
    lines = ["* Code bits from the bench through 1 kohm"]
    for bit in range(9):
        points, level = [(0.0, "0")], None
        for time, code in schedule:
            value = "{vdd}" if (code >> bit) & 1 else "0"
            if level is None:
                points = [(0.0, value)]
            elif value != level:
                points += [(time - EDGE / 2, level), (time + EDGE / 2, value)]
            level = value
        lines.append(f"vcode{bit} {prefix}_src{bit} 0 {pwl(points)}")
        lines.append(f"rcode{bit} {prefix}_src{bit} {prefix}{bit} 1k")
    return lines
