# Block runs of the command benches

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from decks import EDGE, BenchError, code_drivers, includes, instance, pad_clock, pwl, run_ngspice
import segment_post
from measure import MeasureError, crossings, read_table

FINE_STEPS = 32
UPDATE_CYCLES = 8

# regulation nodes inside keesh_finereg, as the benches probe them
REPLICA_ZERO = "xfr.o0"
REPLICA_FULL = "xfr.o31"
REPLICA_CELL_IN = "xfr.c1"
REPLICA_CELL_OUT = "xfr.c2"
FILTER_NODES = ["vctrl", "xfr.cpo", "xfr.hold", "xfr.basef", "xfr.xcp.md", "xfr.xcp.gz"]
REPLICA_DTCS = ["xfr.xrep0", "xfr.xrep31"]
SEGMENT_DTC = "x{segment}.xdtc"


@dataclass
class Corner:
    header: str
    netlist: str
    vdd: float
    fref: float
    name: str = ""

    @property
    def period(self):
        return 1 / self.fref


@dataclass
class Settled:
    """Node voltages of a settled regulation, for the .ic of later runs."""
    voltages: dict = field(default_factory=dict)

    def ic_lines(self, prefix=""):
        if not self.voltages:
            return []
        return [".ic " + " ".join(f"v({prefix}{node})={value:.6f}"
                                  for node, value in self.voltages.items())]


def deck(title, corner, body, stop, step="10p", save=None, supply=("vdd vdd 0 {vdd}",),
         controls=()):
    """A transistor deck: title, models and netlists, the body, a transient and its table.

    The longest time step stays at 10 ps because a 25 ps limit moved the replica cell's delay
    by 2 ps (3 %) in the regulation run at tt, 400 MHz.
    """
    columns = " ".join(save or [])
    lines = [title, includes(corner.header, corner.netlist), "", *supply, ""]
    lines += body
    lines += ["", ".option method=trap klu reltol=2e-3",
              f".tran 2p {stop:.6g} 0 {step}", "", ".control", *controls, "run",
              "set numdgt=15", "set wr_singlescale", "set wr_vecnames",
              f"wrdata run.dat {columns}", ".endc", ".end", ""]
    return "\n".join(lines)


def receiver_loads(segment_inputs=("a", "s")):
    """ref and refb loaded as in the core; a segment input missing from the run is a keesh_ibuf."""
    lines = ["* Receiver loads as in the core",
             "cw_ref ref 0 15f ; 100 um to three inputs",
             "cw_refb refb 0 15f"]
    for name in segment_inputs:
        lines.append(instance(f"{name}_in", "keesh_ibuf", {"in": "ref", "out": f"{name}_t0",
                                                            "vss": "0"}))
    lines += [instance("aux", "keesh_ibuf", {"in": "ref", "out": "ref_aux", "vss": "0"}),
              "cw_ref_aux ref_aux 0 20f ; 150 um to the divider, code register and regulation",
              instance("dummy1", "keesh_ibuf", {"in": "refb", "out": "dummy1", "vss": "0"}),
              instance("dummy2", "keesh_ibuf", {"in": "refb", "out": "dummy2", "vss": "0"})]
    return lines


def regulation(preset_points):
    """Bias, divider and fine regulation, with the preset from the logic through two inverters."""
    return [
        "* Bias, divider and fine regulation",
        instance("bias", "keesh_bias", vss="0"),
        "cw_vbp vbp 0 60f ; 400 um over the three lines",
        "cw_vbn vbn 0 60f",
        instance("div", "keesh_div8", ck="ref_aux", vss="0"),
        "cw_clk_div clk_div 0 10f",
        "cw_load load 0 10f",
        f"vpreset preset_src 0 {pwl(preset_points)}",
        "rpreset preset_src vctrl_preset 1k",
        instance("preset1", "keesh_inv", {"in": "vctrl_preset", "out": "preset_b", "vss": "0"}),
        instance("preset2", "keesh_inv", {"in": "preset_b", "out": "preset", "vss": "0"}),
        instance("fr", "keesh_finereg", ref="ref_aux", vss="0"),
        rest_ramps(REPLICA_DTCS),
    ]


def quiet_dtcs(names):
    """Idle fine stages on vctrl, their input low."""
    lines = [instance(name, "keesh_dtc", {"in": "0", "out": f"{name}_out", "d0": "0", "d1": "0",
                                          "d2": "0", "d3": "0", "d4": "0", "vss": "0"})
             for name in names]
    return lines + [rest_ramps([f"x{name}" for name in names])]


def rest_ramps(paths):
    """Fine stages at rest, their ramps precharged to the supply.

    A resting ramp floats, held only by its capacitors, so its operating point is set by .ic.
    Left to the solver it made gmin and source stepping fail, and the transient operating point
    that followed cost minutes in the larger decks.
    """
    return ".ic " + " ".join(f"v({path}.ramp)={{vdd}}" for path in paths)


# Regulation run

def regulation_deck(corner, release_updates=2, updates=24):
    """Receiver, bias, divider and regulation; preset released after release_updates."""
    update = UPDATE_CYCLES * corner.period
    cycles = (release_updates + updates + 1) * UPDATE_CYCLES
    clock, rises = pad_clock([(corner.period, corner.period / 2)] * cycles)
    release = rises[0] + release_updates * update
    preset = [(0.0, "{vdd}"), (release - 30e-12, "{vdd}"), (release + 30e-12, "0")]
    body = clock + receiver_loads() + regulation(preset) + [
        "* The three segment fine stages load vctrl as in the core",
        *quiet_dtcs([f"dtc_load{n}" for n in range(3)]),
        "* Start the filter near its level: from an unset amplifier output the first",
        "* iteration of the operating point overflows in the kit's resistor model at ss -40 C",
        ".nodeset v(vctrl)=0.85 v(xfr.hold)=0.82 v(xfr.cpo)=0.82"]
    save = ["v(ref)", "v(clk_div)", "v(load)", "v(preset)", f"v({REPLICA_ZERO})", f"v({REPLICA_FULL})",
            f"v({REPLICA_CELL_IN})", f"v({REPLICA_CELL_OUT})"] + [f"v({n})" for n in FILTER_NODES]
    stop = rises[0] + (release_updates + updates) * update + corner.period / 2
    return deck("Keesh regulation run", corner, body, stop, save=save), release


def update_figures(table, vdd, release):
    """Replica full scale and cell delay of each update, in ps, with the update's end time."""
    level, band = vdd / 2, 0.05 * vdd

    def rises(node):
        return crossings(table.time, table.column(f"v({node})"), level, "rise", band)

    zero, full = rises(REPLICA_ZERO), rises(REPLICA_FULL)
    cell_in, cell_out = rises(REPLICA_CELL_IN), rises(REPLICA_CELL_OUT)
    divided = crossings(table.time, table.column("v(clk_div)"), level, "rise", band)
    rows = []
    for start, stop in zip(divided[:-1], divided[1:]):
        def last(edges):
            inside = edges[(edges > start) & (edges < stop)]
            return inside[-1] if len(inside) else math.nan
        row = (stop, 1e12 * (last(full) - last(zero)), 1e12 * (last(cell_out) - last(cell_in)))
        if not any(math.isnan(value) for value in row):
            rows.append(row)
    if not rows:
        raise MeasureError(f"{table.path}: no update with replica and cell edges")
    return np.array(rows)


def regulation_figures(table, vdd, release):
    """Start error, settling ratio and settled full scale of the regulation run."""
    rows = update_figures(table, vdd, release)
    error = 100 * (32 / 31 * rows[:, 1] / rows[:, 2] - 1)
    held = error[(rows[:, 0] <= release) & (rows[:, 1] > 0)]
    after = error[rows[:, 0] > release]
    if len(held) == 0 or len(after) < 4:
        raise MeasureError(f"{table.path}: {len(held)} updates before the release and "
                           f"{len(after)} after it, at least 1 and 4 are needed")

    # fit the decay of the error over the updates while it is well above its end value
    final = float(np.mean(after[-2:]))
    start = float(held[-1])
    excess = np.abs(after - final)
    usable = np.flatnonzero(excess > 0.05 * max(abs(start - final), 1e-9))
    usable = usable[usable < len(after) - 2]
    if len(usable) >= 2:
        slope = np.polyfit(usable, np.log(excess[usable]), 1)[0]
        ratio = float(min(max(math.exp(slope), 0.0), 0.99))
    else:
        ratio = 0.0
    return {
        "fine_start_error_pct": start - final,
        "fine_settle_ratio": ratio,
        "fine_settled_error_pct": final,
        "replica_full_scale_ps": float(rows[-1, 1]),
        "replica_cell_ps": float(rows[-1, 2]),
    }


def divider_figures(table, vdd):
    """Divider ratio, ref rise to clk_div rise, and the cycle whose falling ref edge load marks."""
    level, band = vdd / 2, 0.05 * vdd
    ref = crossings(table.time, table.column("v(ref)"), level, "rise", band)
    ref_falls = crossings(table.time, table.column("v(ref)"), level, "fall", band)
    divided = crossings(table.time, table.column("v(clk_div)"), level, "rise", band)
    load_rises = crossings(table.time, table.column("v(load)"), level, "rise", band)
    load_falls = crossings(table.time, table.column("v(load)"), level, "fall", band)
    if len(divided) < 6 or len(load_rises) < 2:
        raise MeasureError(f"{table.path}: too few clk_div or load edges for the divider figures")

    # judge the last four periods, after the divider has left its power-up state
    counts = np.diff(np.searchsorted(ref, divided))[-4:]
    if len(set(counts)) != 1:
        raise MeasureError(f"{table.path}: clk_div periods of {sorted(set(counts))} ref cycles")

    # take the last complete clk_div period
    start = divided[-2]
    cycle_start = ref[ref <= start][-1]
    rise = load_rises[load_rises > start][0]
    fall = load_falls[load_falls > rise][0]
    marked = ref_falls[(ref_falls > rise) & (ref_falls < fall)]
    if len(marked) != 1:
        raise MeasureError(f"{table.path}: load covers {len(marked)} falling ref edges, not one")
    period = float(np.median(np.diff(ref)))
    return {"divider_ratio": int(counts[-1]),
            "divider_delay_ps": (start - cycle_start) * 1e12,
            "load_cycle": int(round((marked[0] - cycle_start - period / 2) / period))}


def settled_voltages(table, nodes=FILTER_NODES):
    return Settled({node: float(table.column(f"v({node})")[-1]) for node in nodes})


def run_regulation(corner, folder):
    text, release = regulation_deck(corner)
    cpu = run_ngspice(text, folder, "regulation")
    table = read_table(Path(folder) / "run.dat")
    figures = regulation_figures(table, corner.vdd, release)
    figures.update(divider_figures(table, corner.vdd))
    figures["receiver_delay_ps"] = receiver_delay(table, corner)
    return figures, settled_voltages(table), cpu


def receiver_delay(table, corner, start=0.4e-9):
    """Pad clock to ref, on the last rising edge of the run."""
    level = corner.vdd / 2
    ref = crossings(table.time, table.column("v(ref)"), level, "rise", 0.05 * corner.vdd)
    if not len(ref):
        raise MeasureError(f"{table.path}: ref never rises")
    cycles = round((ref[-1] - start) / corner.period)
    return (ref[-1] - start - cycles * corner.period) * 1e12


# Bias start-up run

STARTUP_LINES = 3 * 16
PROBE_PERIOD = 10e-9


def startup_deck(corner, stop=400e-9, ramp=10e-9):
    """The bias from a supply ramp, loaded by the starving gates of three lines.

    A replica-style cell pair runs from a slow probe clock, so its delay can be read every
    10 ns while the bias comes up.
    """
    supply = ["* Supply ramp", f"vsupply vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})"]
    body = [
        "* Bias and its lines",
        instance("bias", "keesh_bias", vss="0"),
        "cw_vbp vbp 0 60f ; 400 um over the three lines",
        "cw_vbn vbn 0 60f",
    ]
    body += [instance(f"line{n}", "keesh_cell", {"in": "0", "out": f"quiet{n}", "en": "0",
                                                  "vss": "0"}) for n in range(STARTUP_LINES)]
    body += [
        "* Probe cell, driven by a cell and loading a cell as in the regulation",
        f"vprobe probe_src 0 pulse(0 {{vdd}} {ramp:.6g} 60p 60p {PROBE_PERIOD / 2 - 60e-12:.6g} "
        f"{PROBE_PERIOD:.6g})",
        "rprobe probe_src probe_in 200",
        instance("probe_drive", "keesh_inv", {"in": "probe_in", "out": "probe_a", "vss": "0"}),
        instance("probe_first", "keesh_cell", {"in": "probe_a", "out": "probe_b", "en": "vdd",
                                               "vss": "0"}),
        instance("probe_cell", "keesh_cell", {"in": "probe_b", "out": "probe_c", "en": "vdd",
                                              "vss": "0"}),
        instance("probe_load", "keesh_cell", {"in": "probe_c", "out": "probe_d", "en": "vdd",
                                              "vss": "0"}),
    ]
    save = ["v(vdd)", "v(probe_b)", "v(probe_c)", "v(vbn)", "v(vbp)"]
    return deck("Keesh bias start-up run", corner, body, stop, step="50p", save=save,
                supply=supply), ramp


def startup_figures(table, vdd, ramp):
    """Probe cell delay against time from the end of the supply ramp, as the model takes it.

    bias_start_factor is the first measured delay over the settled one, and bias_start_tau_ns
    the time after the ramp at which the excess delay has fallen to 1/e of that first excess.
    """
    level, band = vdd / 2, 0.05 * vdd
    first = crossings(table.time, table.column("v(probe_b)"), level, "rise", band)
    second = crossings(table.time, table.column("v(probe_c)"), level, "rise", band)
    first = first[first > ramp]
    delays, times = [], []
    for edge in first:
        after = second[(second > edge) & (second < edge + PROBE_PERIOD / 2)]
        if len(after):
            delays.append(after[0] - edge)
            times.append(edge - ramp)
    if len(delays) < 8:
        raise MeasureError(f"{table.path}: the probe cell fired {len(delays)} times, "
                           "at least 8 are needed")
    factor = np.array(delays) / np.mean(delays[-3:])
    times = np.array(times)
    spread = np.ptp(factor[-3:])
    if spread > 0.01:
        raise MeasureError(f"{table.path}: the probe delay still moves {100 * spread:.2f} % "
                           "over the last three samples, so the bias has not settled")
    initial = float(factor[0])
    if initial <= 1.01:
        return {"bias_start_factor": 1.0, "bias_start_tau_ns": 1.0,
                "bias_settled_ns": float(times[0] * 1e9)}
    target = 1 + (initial - 1) / math.e
    below = np.flatnonzero(factor <= target)
    index = int(below[0])
    fraction = (factor[index - 1] - target) / (factor[index - 1] - factor[index])
    tau = times[index - 1] + fraction * (times[index] - times[index - 1])
    settled = times[np.flatnonzero(np.abs(factor - 1) > 0.01)[-1] + 1] if np.any(
        np.abs(factor - 1) > 0.01) else times[0]
    return {"bias_start_factor": initial, "bias_start_tau_ns": float(tau * 1e9),
            "bias_settled_ns": float(settled * 1e9)}


def run_startup(corner, folder):
    text, ramp = startup_deck(corner)
    cpu = run_ngspice(text, folder, "startup")
    return startup_figures(read_table(Path(folder) / "run.dat"), corner.vdd, ramp), cpu


# Detector run

DETECTOR_SWEEP_PS = 30


def detector_deck(corner, rx_delay, start=0.4e-9):
    """Receiver, the detector's buffers and keesh_bbpd, with a master stand-in stepped each cycle.

    The stand-in's rising edge comes half a period plus an offset after the pad clock and the
    receiver delay measured in the regulation run, the offset climbing from -30 to +30 ps in
    1 ps steps and coming back down.
    """
    offsets = list(range(-DETECTOR_SWEEP_PS, DETECTOR_SWEEP_PS + 1))
    offsets = offsets + offsets[::-1]
    period = corner.period
    cycles = len(offsets) + 3
    clock, rises = pad_clock([(period, period / 2)] * cycles, start)

    # the stand-in source rises at the ideal master edge and falls a quarter period later
    master = [(0.0, "0")]
    for rise, offset in zip(rises[1:], offsets):
        edge = rise + rx_delay + period / 2 + offset * 1e-12
        master += [(edge - 30e-12, "0"), (edge + 30e-12, "{vdd}"),
                   (edge + period / 4 - 30e-12, "{vdd}"), (edge + period / 4 + 30e-12, "0")]
    body = clock + receiver_loads() + [
        "* Master stand-in, 60 ps edges through 200 ohm, loaded as mout in the core",
        f"vmaster master_src 0 {pwl(master)}",
        "rmaster master_src mout 200",
        "cw_mout mout 0 10f",
        "* Detector and its buffers",
        instance("ob_m", "keesh_obuf", {"in": "mout", "out": "mck", "vss": "0"}),
        instance("ob_d", "keesh_obuf", {"in": "refb", "out": "dd", "vss": "0"}),
        "cw_mck mck 0 5f",
        "cw_dd dd 0 5f",
        instance("pd", "keesh_bbpd", {"d": "dd", "ck": "mck", "q": "q", "qb": "early",
                                      "vss": "0"}),
        "cw_early early 0 5f",
    ]
    save = ["v(ref)", "v(mout)", "v(mck)", "v(early)"]
    stop = rises[-1] + period
    return deck("Keesh detector run", corner, body, stop, save=save)


def detector_figures(table, vdd, period):
    """Sign and offset of the detector: where early flips against the master delay."""
    level, band = vdd / 2, 0.05 * vdd
    ref = crossings(table.time, table.column("v(ref)"), level, "rise", band)
    mout = crossings(table.time, table.column("v(mout)"), level, "rise", band)
    mck = crossings(table.time, table.column("v(mck)"), level, "rise", band)
    early_wave = table.column("v(early)")
    delays, decisions = [], []
    for edge in mout:
        before = ref[ref < edge]
        clock = mck[mck > edge]
        if len(before) == 0 or len(clock) == 0 or clock[0] + period / 2 > table.time[-1]:
            continue
        delays.append(edge - before[-1])
        decisions.append(int(np.interp(clock[0] + period / 2, table.time, early_wave) > level))
    delays, decisions = np.array(delays), np.array(decisions)
    if len(delays) < 10 or len(set(decisions)) < 2:
        raise MeasureError(f"{table.path}: early never flips over {len(delays)} decisions")

    # take the sign from the two ends of the sweep and the flip from the decisions between them
    below = decisions[delays < np.percentile(delays, 20)]
    above = decisions[delays > np.percentile(delays, 80)]
    if len(set(below)) != 1 or len(set(above)) != 1 or below[0] == above[0]:
        raise MeasureError(f"{table.path}: early does not settle to one value at each end of "
                           "the sweep")
    early_below = int(below[0])
    lowest_other = delays[decisions != early_below].min()
    highest_same = delays[decisions == early_below].max()
    flip = (lowest_other + highest_same) / 2
    return {"detector_offset_ps": (flip - period / 2) * 1e12,
            "detector_early_below_lock": early_below,
            "detector_flip_width_ps": abs(highest_same - lowest_other) * 1e12}


def run_detector(corner, rx_delay, folder):
    cpu = run_ngspice(detector_deck(corner, rx_delay), folder, "detector")
    return detector_figures(read_table(Path(folder) / "run.dat"), corner.vdd, corner.period), cpu


# Master run: segments A and B with the detector, the code through the code register

SETTLE_UPDATES = 1
TAP_NODE = "x{segment}.xcoarse.t{tap}"
DTC_IN_NODE = "x{segment}.dtc_in"
SELECT_NODE = "x{segment}.xcoarse.s{tap}"
FINE_NODE = "x{segment}.d{bit}"


def master_deck(corner, settled, schedule, with_b=True, duties=None):
    """Receiver, code path, segment A (and B with the detector), bias, divider and regulation.

    schedule is a list of (code, cycles); each code reaches the code register on the falling
    ref edge of its first cycle, the only one that loads it. The regulation starts settled.
    duties, where given, holds the pad clock's duty of each scheduled cycle (0.5 otherwise).
    Returns the deck, the ideal ref rises and the cycle at which each code is loaded.
    """
    period = corner.period
    lead = SETTLE_UPDATES * UPDATE_CYCLES
    scheduled = sum(count for _, count in schedule)
    duties = list(duties or [0.5] * scheduled)
    if len(duties) != scheduled:
        raise BenchError(f"{len(duties)} duties for {scheduled} scheduled cycles")
    shape = [0.5] * lead + duties + [0.5] * 3
    clock, rises = pad_clock([(period, duty * period) for duty in shape])

    # change the code bits a quarter period after a rise, before the falling edge
    changes, loads, cycle = [], [], lead
    first_code = schedule[0][0]
    changes.append((0.0, first_code))
    for code, count in schedule:
        changes.append((rises[cycle] + min(shape[cycle], 0.5) * period / 2, code))
        loads.append(cycle)
        cycle += count

    # mark the first falling edge and each scheduled code's first one, as the divider's load does
    spans = [[0.0, rises[1] + period / 4]]
    for cycle in loads:
        start, stop = rises[cycle] + period / 4, rises[cycle + 1] + period / 4
        if start <= spans[-1][1] + EDGE:
            spans[-1][1] = stop
        else:
            spans.append([start, stop])
    marks = [(0.0, "{vdd}")]
    for start, stop in spans:
        if start > 0:
            marks += [(start - EDGE / 2, "0"), (start + EDGE / 2, "{vdd}")]
        marks += [(stop - EDGE / 2, "{vdd}"), (stop + EDGE / 2, "0")]
    body = clock + receiver_loads(("s",)) + regulation(
        [(0.0, "0")]) + code_drivers(changes) + [
        "* Code register and decoder, loading once for each scheduled code",
        f"vcode_load code_load_src 0 {pwl(marks)}",
        "rcode_load code_load_src code_load 1k",
        instance("code", "keesh_codepath", ref="ref_aux", load="code_load", vss="0"),
        "* Hold the banks open for the first 2 ns so they start from one select",
        "vbank_hold bank_hold_src 0 pwl(0 {vdd} 2n {vdd} 2.06n 0)",
        "rbank_hold bank_hold_src bank_hold 1k",
        "* Segment A",
        instance("a", "keesh_segment", {"in": "ref", "out": "a", "preset": "bank_hold",
                                        "vss": "0"}),
        "cw_a a 0 10f ; A's output to B's input",
    ]
    if with_b:
        body += [
            "* Segment B, the detector and its buffers as in the core",
            instance("b", "keesh_segment", {"in": "a", "out": "mout", "preset": "bank_hold",
                                            "vss": "0"}),
            "cw_mout mout 0 10f",
            instance("ob_m", "keesh_obuf", {"in": "mout", "out": "mck", "vss": "0"}),
            instance("ob_d", "keesh_obuf", {"in": "refb", "out": "dd", "vss": "0"}),
            "cw_mck mck 0 5f",
            "cw_dd dd 0 5f",
            instance("pd", "keesh_bbpd", {"d": "dd", "ck": "mck", "q": "q", "qb": "early",
                                          "vss": "0"}),
            "cw_early early 0 5f",
        ]
    else:
        body += [instance("b_in", "keesh_ibuf", {"in": "a", "out": "b_t0", "vss": "0"})]
    body += ["* The other segments' fine stages load vctrl as in the core"]
    body += quiet_dtcs(["dtc_load_s"] + ([] if with_b else ["dtc_load_b"]))
    body += [rest_ramps([SEGMENT_DTC.format(segment=name)
                         for name in (("a", "b") if with_b else ("a",))])]
    body += settled.ic_lines() + settled_hold(settled)
    body.append(code_nodeset(first_code, ("a", "b") if with_b else ("a",)))
    save = ["v(ref)", "v(a)", f"v({DTC_IN_NODE.format(segment='a')})"]
    save += ["v(mout)", "v(early)", f"v({DTC_IN_NODE.format(segment='b')})"] if with_b else []
    save += [f"v({TAP_NODE.format(segment='a', tap=k)})" for k in range(1, 16)]
    save += [f"v({node})" for node in bank_nodes("a")]
    stop = rises[-1] + period
    return deck("Keesh master run", corner, body, stop, save=save), rises, loads


def settled_hold(settled, release=0.3e-9):
    """Switches that hold the settled regulation nodes for the first 0.3 ns.

    Where gmin and source stepping both fail, ngspice finds the operating point in its
    transient form, which ignores .ic, and vctrl started at 0.14 V instead of 0.876 V at tt.
    """
    if not settled.voltages:
        return []
    lines = ["* Hold the settled regulation nodes through the operating point",
             f"vsettled_hold settled_hold 0 pwl(0 1 {release:.6g} 1 {release + EDGE:.6g} 0)",
             ".model settled_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12"]
    for n, (node, value) in enumerate(settled.voltages.items()):
        lines += [f"vsettled{n} settled{n} 0 {value:.6f}",
                  f"ssettled{n} settled{n} {node} settled_hold 0 settled_switch"]
    return lines


def code_levels(code, segments, prefix=""):
    """Logic levels (0 or 1) of the code register and of each segment's bank for the given
    code, by node, with every latch's inner and keeper nodes."""
    tap, fine = code // FINE_STEPS, code % FINE_STEPS
    levels = {}
    for k in range(16):
        level = int(k == tap)
        levels[f"sd{k}"], levels[f"xcode.xreg_s{k}.mid"] = level, 1 - level
    for bit in range(5):
        level = (fine >> bit) & 1
        levels[f"fd{bit}"], levels[f"xcode.xreg_f{bit}.mid"] = level, 1 - level
    for bit in range(5, 9):
        level = 1 - ((code >> bit) & 1)
        levels[f"xcode.r{bit}"], levels[f"xcode.xreg_t{bit}.mid"] = level, 1 - level
    for segment in segments:
        latches = [(SELECT_NODE.format(segment=segment, tap=k), k, int(k == tap))
                   for k in range(16)]
        for bit in range(5):
            level = (fine >> bit) & 1
            latches += [(f"x{segment}.xcoarse.f{bit}", 16 + bit, level),
                        (FINE_NODE.format(segment=segment, bit=bit), 21 + bit, level)]
        for node, latch, level in latches:
            levels[node] = level
            levels[f"x{segment}.xcoarse.xr{latch}.mid"] = 1 - level
            levels[f"x{segment}.xcoarse.xr{latch}.qk"] = 1 - level
    return {prefix + node: level for node, level in levels.items()}


def code_nodeset(code, segments):
    """The code's levels as a .nodeset, which lets the operating point of the master deck
    converge at tt."""
    return ".nodeset " + " ".join(f"v({node})={{{level}*vdd}}"
                                  for node, level in code_levels(code, segments).items())


def bank_nodes(segment):
    return [SELECT_NODE.format(segment=segment, tap=k) for k in range(16)] + \
        [FINE_NODE.format(segment=segment, bit=b) for b in range(5)]


def master_edges(table, vdd, segment="a", source="ref", out="a"):
    taps = [TAP_NODE.format(segment=segment, tap=k) for k in range(1, 16)]
    nodes = bank_nodes(segment)
    return segment_post.Edges(table, vdd, taps, DTC_IN_NODE.format(segment=segment), out,
                              source, nodes[:16], nodes[16:])


# Lock point run

LOCK_SPAN = 5
LOCK_HOLD = 3


def lockpoint_schedule(predicted):
    """Codes from LOCK_SPAN below to LOCK_SPAN above the predicted lock code, climbing."""
    centre = int(round(predicted))
    return [(code, LOCK_HOLD) for code in range(centre - LOCK_SPAN, centre + LOCK_SPAN + 1)
            if 0 <= code <= 511]


def lockpoint_figures(table, vdd, period, rises, loads, schedule):
    """The last code at which early is still 1, read on the detector's own output."""
    level, band = vdd / 2, 0.05 * vdd
    mout = crossings(table.time, table.column("v(mout)"), level, "rise", band)
    ref = crossings(table.time, table.column("v(ref)"), level, "rise", band)
    early = table.column("v(early)")
    decisions, delays = [], []
    for (code, count), load in zip(schedule, loads):

        # read early half a period after the master's last edge of this code
        end = rises[load + count - 1] + period
        edges = mout[(mout > rises[load + count - 1]) & (mout < end + period)]
        if len(edges) == 0:
            raise MeasureError(f"{table.path}: no master edge at code {code}")
        decisions.append((code, int(np.interp(edges[0] + period / 2, table.time, early) > level)))

        # time the master from the ref edge before it
        before = ref[ref < edges[0]]
        if len(before) == 0:
            raise MeasureError(f"{table.path}: no ref edge before the master's at code {code}")
        delays.append((code, (edges[0] - before[-1]) * 1e12))
    figures = {"lock_decisions": decisions, "master_delays_ps": delays}
    ones = [code for code, value in decisions if value == 1]
    zeros = [code for code, value in decisions if value == 0]
    if not ones or not zeros:
        figures["no_lock_point"] = (f"{table.path}: early does not flip between codes "
                                    f"{schedule[0][0]} and {schedule[-1][0]} ({decisions})")
        return figures
    if max(ones) > min(zeros):
        raise MeasureError(f"{table.path}: early is not monotonic over the codes ({decisions})")
    figures.update({"lock_early_code": max(ones), "lock_point": max(ones) + 0.5})
    return figures


def require_lock_point(figures):
    """The lock-point figures, or the reason that the sweep found no lock point."""
    if "lock_early_code" not in figures:
        raise MeasureError(figures["no_lock_point"])
    return figures


def run_lockpoint(corner, settled, predicted, folder):
    """The master and detector over the codes around the predicted lock code; a sweep in which
    early never flips still times the master."""
    schedule = lockpoint_schedule(predicted)
    text, rises, loads = master_deck(corner, settled, schedule)
    cpu = run_ngspice(text, folder, "lockpoint")
    table = read_table(Path(folder) / "run.dat")
    return lockpoint_figures(table, corner.vdd, corner.period, rises, loads, schedule), cpu
