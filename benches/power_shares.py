#!/usr/bin/env python3
# Keesh power shares bench

import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import core_run  # noqa: E402
import keesh_bench  # noqa: E402
import loop_analysis  # noqa: E402
from decks import ROOT, BenchError, run_ngspice  # noqa: E402
from measure import MeasureError, window_mean  # noqa: E402

CORE = ROOT / "netlist" / "keesh_core.spice"
CORE_NAME = "keesh_core"
COPY_NAME = "keesh_core_ammeters"
CORE_PATH = "v.xcore."
SUM_TOLERANCE_PCT = 1.0
NEGATIVE_TOLERANCE_MW = 0.01

# figure, label and the core's instances of each group
GROUPS = [
    ("receiver", "receiver (rx and its ibufs)", ["xrx", "xaux", "xdummy1", "xdummy2"]),
    ("segment_a", "segment A", ["xa"]),
    ("segment_b", "segment B", ["xb"]),
    ("segment_s", "segment S", ["xs"]),
    ("buffers", "output buffers and sampler load", ["xob_m", "xob_s", "xob_d", "xsampler"]),
    ("detector", "detector", ["xpd"]),
    ("divider", "divider", ["xdiv"]),
    ("code_path", "code path", ["xcode"]),
    ("bias", "bias", ["xbias"]),
    ("preset", "preset inverters", ["xpreset1", "xpreset2"]),
    ("fine_regulation", "fine regulation", ["xfr"]),
]


def say(text):
    print(f"power_shares: {text}", file=sys.stderr, flush=True)


def supply_node(name):
    return f"vdd_{name}"


def ammeter(name):
    return f"vammeter_{name}"


def current_column(name, path=CORE_PATH):
    return f"i({path}{ammeter(name)})"


# Core copy with an ammeter on each instance's supply

def logical_lines(lines, first, last):
    """Index ranges of the logical lines between first and last, continuation lines joined."""
    ranges = []
    for number in range(first, last):
        if lines[number].startswith("+") and ranges:
            ranges[-1][1] = number + 1
        else:
            ranges.append([number, number + 1])
    return ranges


def code_part(line):
    """A netlist line without its inline comment."""
    return re.split(r";|\s\$\s", line, maxsplit=1)[0]


def split_core(text, name=CORE_NAME, copy=COPY_NAME):
    """The subcircuit name of the netlist text, renamed copy, with every instance's vdd pin on
    a node of its own that a 0 V source feeds from the subcircuit's vdd port.

    Only the vdd nets of the instances and the two names change, and the ammeters are added
    after the .subckt line. Returns the copy's text and its instances in order.
    """
    lines = text.splitlines()

    # find the subcircuit
    heads = [n for n, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise BenchError(f"{len(heads)} .subckt {name} lines, not one")
    head = heads[0]
    ends = next((n for n in range(head + 1, len(lines))
                 if re.match(r"\.ends\b", lines[n], re.I)), None)
    if ends is None:
        raise BenchError(f"{name} has no .ends")
    header = logical_lines(lines, head, ends)[0]
    ports = " ".join(code_part(line).lstrip("+")
                     for line in lines[header[0]:header[1]]).split()[2:]
    supplies = [port for port in ports if port.lower() == "vdd"]
    if len(supplies) != 1:
        raise BenchError(f"{name} has {len(supplies)} vdd ports, not one")
    supply = supplies[0]

    # rewrite the vdd nets of each instance
    known = {token.lower() for line in lines[head:ends] for token in code_part(line).split()}
    body, instances = [], []
    for first, last in logical_lines(lines, header[1], ends):
        group = lines[first:last]
        tokens = " ".join(code_part(line).lstrip("+") for line in group).split()
        if not tokens or tokens[0].startswith("*"):
            body += group
            continue
        element = tokens[0]
        if element.startswith("."):
            raise BenchError(f"{name} holds a {element} line, which the split does not read")
        touches = sum(token.lower() == "vdd" for token in tokens)
        if not element.lower().startswith("x"):
            if touches:
                raise BenchError(f"{element} joins vdd outside an instance, so no ammeter "
                                 "would measure it")
            body += group
            continue
        if not touches:
            raise BenchError(f"instance {element} has no vdd pin")
        node = supply_node(element)
        if node.lower() in known or ammeter(element).lower() in known:
            raise BenchError(f"{name} already uses the name {node} or {ammeter(element)}")
        instances.append(element)
        for line in group:
            code = code_part(line)
            rewritten = re.sub(r"(?<!\S)vdd(?!\S)", node, code, flags=re.I)
            body.append(rewritten + line[len(code):])
    if not instances:
        raise BenchError(f"{name} has no instance")

    # rename the copy and feed each instance's supply through its ammeter
    opening = lines[header[0]:header[1]]
    opening[0] = re.sub(rf"^(\.subckt\s+){re.escape(name)}", rf"\g<1>{copy}", opening[0],
                        flags=re.I)
    meters = ["", "* Ammeters, one on the supply of each instance"]
    meters += [f"{ammeter(element)} {supply} {supply_node(element)} 0" for element in instances]
    closing = re.sub(rf"^(\.ends\s+){re.escape(name)}\b", rf"\g<1>{copy}", lines[ends],
                     flags=re.I)
    return "\n".join(opening + meters + body + [closing]) + "\n", instances


def group_instances(instances, groups=GROUPS):
    """The instances of each group, checked against the instances of the core."""
    grouped = [member for _, _, members in groups for member in members]
    unknown = [element for element in instances if element not in grouped]
    missing = [member for member in grouped if member not in instances]
    if unknown or missing:
        raise BenchError("the groups do not match the core: "
                         + "; ".join(([f"no group for {', '.join(unknown)}"] if unknown else []) +
                                     ([f"no instance {', '.join(missing)}"] if missing else [])))
    return {figure: members for figure, _, members in groups}


# Shares of the supply's power

def shares_mw(table, groups, start, stop, supply="v(vdd_sense)", total="i(vdd)",
              path=CORE_PATH):
    """Mean power of each group over [start, stop] in mW, with the total that the main supply
    delivers and the sum of the groups.

    A missing current column, a share that takes in power or a sum more than 1 % off the
    total fails, because each of them means a wiring or bookkeeping fault in the split.
    """
    voltage = table.column(supply)
    shares = {}
    for figure, members in groups.items():
        power = 0.0
        for member in members:
            current = table.column(current_column(member, path))
            power += 1e3 * window_mean(table.time, voltage * current, start, stop)
        shares[figure] = power
    whole = loop_analysis.power_mw(table, start, stop, supply, total)
    added = sum(shares.values())

    negative = {figure: value for figure, value in shares.items()
                if value < -NEGATIVE_TOLERANCE_MW}
    if negative:
        raise MeasureError(f"{table.path}: negative shares " + ", ".join(
            f"{figure} {value:.4f} mW" for figure, value in negative.items()))
    if abs(added - whole) > SUM_TOLERANCE_PCT / 100 * whole:
        raise MeasureError(f"{table.path}: the groups take {added:.4f} mW but the supply "
                           f"delivers {whole:.4f} mW, over {SUM_TOLERANCE_PCT:g} % apart")
    return shares, whole, added


# Bench

def with_ammeters(text, copy_path, instances):
    """The core deck with the copy included and every ammeter's current written."""
    lines = text.splitlines()
    included = [n for n, line in enumerate(lines) if line.lower().startswith(".include ")]
    written = [n for n, line in enumerate(lines) if line.startswith("wrdata run.dat ")]
    if not included or len(written) != 1:
        raise BenchError("the core deck has no .include or no single wrdata line")
    lines[written[0]] += " " + " ".join(current_column(name) for name in instances)
    lines.insert(included[-1] + 1, f".include {copy_path}")
    return "\n".join(lines) + "\n"


def shares_bench(folder):
    """The loop bench's core run, from three codes below the lock point, on a copy of the core
    with an ammeter on each instance's supply."""
    plan = keesh_bench.plan_core_run(folder, keesh_bench.START_BELOW)
    corner, start, lock, cpu = plan.corner, plan.start, plan.lock, plan.cpu
    tracked = keesh_bench.run_model(plan.path, corner.fref, "--start-code", str(start))
    keesh_bench.check_core_length(corner, tracked)
    updates = keesh_bench.core_updates(tracked)
    say(f"early flips above code {lock['lock_early_code']}; the core starts at code {start} "
        f"and runs {updates} updates")

    # write the copy of the core into the run folder
    run = folder / "core"
    run.mkdir(parents=True, exist_ok=True)
    text, instances = split_core(CORE.read_text())
    groups = group_instances(instances)
    copy_path = run / f"{COPY_NAME}.spice"
    copy_path.write_text(text)
    say(f"{len(instances)} instances of {CORE.name} on ammeters in {copy_path}")

    # run the core and read the shares over power_mw's window
    deck, boot = core_run.core_deck(corner, plan.settled, start, updates, core=COPY_NAME)
    cpu += run_ngspice(with_ammeters(deck, copy_path, instances), run, "core")
    table = keesh_bench.core_table(run / "run.dat", [current_column(name) for name in instances])
    record, core = keesh_bench.core_figures(table, core_run.handover_time(boot), start,
                                            lock["lock_point"])
    window = (float(record.time[1]), float(table.time[-1]))
    shares, whole, added = shares_mw(table, groups, *window)

    # print the table
    labels = {figure: label for figure, label, _ in GROUPS}
    say(f"mean power from {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
    for figure, value in shares.items():
        say(f"{labels[figure]:<34} {value:8.4f} mW {100 * value / whole:6.2f} %")
    say(f"{'sum of the groups':<34} {added:8.4f} mW {100 * added / whole:6.2f} %")
    say(f"{'main supply':<34} {whole:8.4f} mW")
    results = {f"power_{figure}_mw": value for figure, value in shares.items()}
    results.update({"power_mw": whole, "power_sum_mw": added,
                    "core_first_step": core["core_first_step"],
                    "core_divider_count_ok": core["core_divider_count_ok"],
                    "start_code": start, "cpu_s": cpu})
    return results


def main():
    return keesh_bench.report("power_shares", shares_bench)


if __name__ == "__main__":
    sys.exit(main())
