#!/usr/bin/env python3
# Keesh segment, carry, model and loop benches

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import block_cache  # noqa: E402
import blocks  # noqa: E402
import core_run  # noqa: E402
import loop_analysis  # noqa: E402
import segment_post  # noqa: E402
from decks import ROOT, BenchError, setting  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

MODEL = ROOT / "build" / "model" / "keesh_model"
MODEL_FREF = 4e8
SEGMENT_FREF = 8e8
DUTY_CODE = 80
LOW_DUTY = 0.38
HIGH_DUTY = 0.66
START_BELOW = 3
ACQUIRE_BELOW = 6
TAIL_UPDATES = loop_analysis.TAIL_UPDATES
# two spare updates, so a core that turns up to two updates after the model still shows its tail
SPARE_UPDATES = 2

# The whole core costs 8 (tt) to 14 (ff) s of CPU a simulated nanosecond at 800 MHz. A
# lock-point run over the same codes took 2.1 times the CPU at 400 MHz as at 800, because the
# 10 ps step limit sets the time points between edges, so the core run is held to a simulated
# time, not to a number of cycles.
CORE_LIMIT_NS = 120
LONG_LIMIT_NS = 300


def corner_from_environment(fref=None):
    return blocks.Corner(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                         float(setting("SIGNOFF_VDD")),
                         fref if fref is not None else float(setting("SIGNOFF_FREF")),
                         setting("SIGNOFF_CORNER"))


def say(text):
    print(f"keesh_bench: {text}", file=sys.stderr, flush=True)


# Block figures for the model

def measure_blocks(corner, folder):
    """Run the block decks at this corner and return the model's figures and the settled state.

    The blocks are measured at 800 MHz whatever the loop's frequency: the segment's delays, the
    detector's offset, latencies in edges and settling in updates do not depend on it, and a
    run at 400 MHz costs twice the CPU for the same edges. The model and loop benches of one
    corner share one set of block runs.
    """
    corner = blocks.Corner(corner.header, corner.netlist, corner.vdd, SEGMENT_FREF, corner.name)

    def compute(folder):
        figures, cpu = {}, 0.0
        startup, seconds = blocks.run_startup(corner, folder / "startup")
        figures.update(startup)
        cpu += seconds
        segment, settled, seconds = segment_figures(corner, folder)
        figures.update(segment)
        cpu += seconds
        detector, seconds = blocks.run_detector(corner, segment["receiver_delay_ps"] * 1e-12,
                                                folder / "detector")
        figures.update(detector)
        cpu += seconds

        # find the master's lock point with a first model run, then time the master there
        first = folder / "figures_first.txt"
        write_figures(dict(figures, master_offset_ps=0.0), corner, first,
                      "master_offset_ps is not measured yet in this file, which only centres "
                      "the lock-point run")
        predicted = float(run_model(first, corner.fref)["lock_code"])
        if not math.isfinite(predicted):
            say(f"the master has no lock point at {corner.fref / 1e6:.0f} MHz in the table: its "
                f"delay at code 0 is {2 * figures['fine0_ps'][0]:.1f} ps against half a period "
                f"of {corner.period / 2 * 1e12:.1f} ps, so the master is timed from code 0")
            predicted = 0.0
        lock, seconds = blocks.run_lockpoint(corner, settled, predicted, folder / "lockpoint")
        cpu += seconds
        threshold = lock_threshold_ps(corner, figures)
        if "lock_early_code" in lock:
            figures["master_offset_ps"] = flip_offset(figures, lock["lock_early_code"], threshold)
        else:
            figures["master_offset_ps"] = master_offset(figures, near_lock(lock, threshold))
        figures["lockpoint"] = lock
        return (figures, settled), cpu

    (figures, settled), cpu, _ = block_cache.shared(corner, "blocks", folder, compute)
    return figures, settled, cpu


def lock_threshold_ps(corner, figures):
    """The master delay at which the detector's early flips: half a period plus its offset."""
    return corner.period * 1e12 / 2 + figures["detector_offset_ps"]


def table_delay_ps(figures, code):
    """A segment's delay at a code from the figures' table, as the model interpolates it."""
    tap, fine = divmod(code, 32)
    return figures["fine0_ps"][tap] + fine / 31 * figures["full_scale_ps"][tap]


def near_lock(lock, target_ps):
    """The master's delays at the two codes either side of the flip, since the table is least
    exact at a carry, or at the two codes nearest the lock delay where early never flips."""
    delays = lock["master_delays_ps"]
    if "lock_early_code" in lock:
        return [(code, delay) for code, delay in delays
                if code in (lock["lock_early_code"], lock["lock_early_code"] + 1)]
    return sorted(delays, key=lambda entry: abs(entry[1] - target_ps))[:2]


def flip_offset(figures, early_code, threshold_ps):
    """The offset that sets the model's threshold halfway between its master delays at the two
    codes either side of early's flip on the transistors.

    The detector bench's offset, taken on its own, put the model's flip a code below the
    lock-point run's at tt, and one code is a whole update of the time to the first reversal.
    """
    return threshold_ps - table_delay_ps(figures, early_code) - \
        table_delay_ps(figures, early_code + 1)


def master_offset(figures, delays):
    """The master's measured delay minus two segments of the table, over the lock-point codes."""
    if not delays:
        raise BenchError("the lock-point run gave no master delay")
    return float(np.mean([delay - 2 * table_delay_ps(figures, code) for code, delay in delays]))


def write_figures(figures, corner, path, note=None):
    """The model's figures file, every figure from this corner's block runs."""
    lines = [f"# Block figures of the {corner.name} corner measured at {SEGMENT_FREF / 1e6:.0f} MHz "
             "on transistors by benches/keesh_bench.py",
             *([f"# {note}"] if note else []),
             "keesh_model_figures 1", f"corner {corner.name}",
             "segment_delay_ps 0 " + " ".join(f"{v:.3f}" for v in figures["fine0_ps"]),
             "segment_delay_ps 31 " + " ".join(f"{v + fs:.3f}" for v, fs in
                                               zip(figures["fine0_ps"], figures["full_scale_ps"]))]
    scalars = ["bias_start_factor", "bias_start_tau_ns", "fine_start_error_pct",
               "fine_settle_ratio", "detector_offset_ps", "detector_early_below_lock",
               "master_offset_ps",
               "divider_ratio", "divider_delay_ps", "load_cycle", "code_latency_a"]
    figures = dict(figures, code_latency_a=figures["code_latency"])
    for name in scalars:
        value = figures[name]
        lines.append(f"{name} {value}" if isinstance(value, int) else f"{name} {value:.4f}")

    # B and S are the same segment as A, and each bank takes its code on its own input's fall,
    # so all three take a new code with A's latency
    lines.append(f"code_latency_b {figures['code_latency_a']}")
    lines.append(f"code_latency_s {figures['code_latency_a']}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(figures_path, fref, *options):
    """Run the loop model and return its printed figures."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing; run 'make model' first")
    command = [str(MODEL), "--figures", str(figures_path), "--fref", f"{fref:.6g}", *options]
    say("running " + " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            values[match.group(1)] = match.group(2)
    if result.returncode not in (0, 1) or "lock_held" not in values:
        raise BenchError(f"the model failed (exit {result.returncode}): "
                         f"{result.stderr.strip() or result.stdout.strip()}")
    return values


# Benches

def model_bench(folder):
    corner = corner_from_environment(MODEL_FREF)
    figures, _, cpu = measure_blocks(corner, folder)
    path = folder / "figures.txt"
    write_figures(figures, corner, path)
    result = run_model(path, MODEL_FREF)
    if "lock_time_us" not in result:
        raise BenchError("the model did not lock from reset at 400 MHz, so it gives no lock time")
    say(f"lock_time_us and lock_held come from the loop model with this corner's block figures "
        f"({path})")
    return {"lock_time_us": float(result["lock_time_us"]),
            "model_lock_held": int(result["lock_held"]),
            "bias_start_tau_ns": figures["bias_start_tau_ns"],
            "detector_offset_ps": figures["detector_offset_ps"],
            "fine_start_error_pct": figures["fine_start_error_pct"],
            "cpu_s": cpu}


def lock_point(corner, settled, predicted, figures, folder):
    """Where early flips: the block runs' own lock-point run at 800 MHz, or a new one."""
    if corner.fref == SEGMENT_FREF:
        say("the lock point is the block runs' lock-point run at this clock")
        return blocks.require_lock_point(figures["lockpoint"]), 0.0
    lock, cpu = blocks.run_lockpoint(corner, settled, predicted, folder / "lockpoint")
    if "lock_early_code" not in lock:
        centre = flip_estimate(lock["master_delays_ps"], lock_threshold_ps(corner, figures))
        say(f"early never flips around code {predicted:.0f}; the master's delays there put the "
            f"flip near code {centre:.1f}, so the lock point is looked for again there")
        lock, seconds = blocks.run_lockpoint(corner, settled, centre, folder / "lockpoint_again")
        cpu += seconds
    return blocks.require_lock_point(lock), cpu


def flip_estimate(delays, threshold_ps):
    """The code at which a straight line through the master's delays reaches the threshold."""
    if len(delays) < 2:
        raise BenchError("the lock-point run timed fewer than two master delays")
    codes, values = zip(*delays)
    slope, offset = np.polyfit(codes, values, 1)
    if not slope > 0:
        raise BenchError(f"the master's delay does not rise with the code ({slope:.3f} ps a code)")
    return (threshold_ps - offset) / slope


def core_updates(tracked):
    """Updates of the whole-core run: the model's first reversal from the same start, two more
    and a spare."""
    if "first_reversal_updates" not in tracked:
        raise BenchError("the model gives no first reversal, so the core run's length can't be set")
    return int(tracked["first_reversal_updates"]) + TAIL_UPDATES + SPARE_UPDATES


def core_length_ns(corner, tracked):
    """Simulated time of the whole-core run for the model's run from the same start."""
    return core_run.run_cycles(core_updates(tracked)) * corner.period * 1e9


def check_core_length(corner, tracked, limit_ns=CORE_LIMIT_NS):
    length = core_length_ns(corner, tracked)
    if length > limit_ns + 1e-6:
        raise BenchError(f"the whole-core run at {corner.fref / 1e6:.0f} MHz would simulate "
                         f"{length:.0f} ns to the model's first reversal plus "
                         f"{TAIL_UPDATES + SPARE_UPDATES} updates, over the bench's "
                         f"{limit_ns} ns limit")
    say(f"the whole-core run will simulate {length:.0f} ns")


class Plan:
    """The block runs' settled state, the model settled from reset, the transistors' lock point and the
    whole-core run's start code: what the loop, acquire and power-shares benches plan from."""

    def __init__(self, corner, settled, path, from_reset, predicted, lock, start, cpu):
        self.corner, self.settled, self.path = corner, settled, path
        self.from_reset, self.predicted, self.lock, self.start = from_reset, predicted, lock, start
        self.cpu = cpu


def plan_core_run(folder, below, limit_ns=CORE_LIMIT_NS, plan_early=True):
    """Measure the blocks, settle the model from reset, find where early flips on the transistors
    and start the whole-core run `below` codes under the flip.

    With plan_early the run's length is checked once before the lock-point run, on the model's
    lock point from the 800 MHz table, to save that run's CPU when the core run can't be made;
    each bench checks the length again on the model's run from the start code. Away from 800 MHz
    the model's master offset is moved to this clock's flip and the model settled again.
    """
    corner = corner_from_environment()

    # refuse before the block runs a clock at which even the shortest core run is too long
    if plan_early:
        shortest = core_run.run_cycles(2 + TAIL_UPDATES + SPARE_UPDATES) * corner.period * 1e9
        if shortest > limit_ns + 1e-6:
            raise BenchError(f"the whole-core run at {corner.fref / 1e6:.0f} MHz would simulate "
                             f"at least {shortest:.0f} ns (a step and a step back to the first "
                             f"reversal, plus {TAIL_UPDATES + SPARE_UPDATES} updates), over the "
                             f"bench's {limit_ns} ns limit")

    figures, settled, cpu = measure_blocks(corner, folder)
    path = folder / "figures.txt"
    write_figures(figures, corner, path)

    # settle the model from reset
    from_reset = run_model(path, corner.fref)
    predicted = float(from_reset["lock_code"])
    if not math.isfinite(predicted):
        raise BenchError(f"the master has no lock point at {corner.fref / 1e6:.0f} MHz: its "
                         f"delay at code 0 is {2 * figures['fine0_ps'][0]:.1f} ps "
                         f"against half a period of {corner.period / 2 * 1e12:.1f} ps")

    # give up before the transistor runs when the core run would pass its limit
    if plan_early:
        planned = run_model(path, corner.fref, "--start-code",
                            str(max(0, math.floor(predicted) + 1 - below)))
        check_core_length(corner, planned, limit_ns)

    # find where early flips on the transistors, then start below it
    lock, seconds = lock_point(corner, settled, predicted, figures, folder)
    cpu += seconds
    if corner.fref != SEGMENT_FREF:
        from_reset = anchor_at_clock(figures, corner, lock, path)
    start = lock["lock_early_code"] + 1 - below
    say(f"the model predicts lock at code {predicted:.2f}; early flips above code "
        f"{lock['lock_early_code']} on the transistors, so the runs start at code {start}")
    return Plan(corner, settled, path, from_reset, predicted, lock, start, cpu)


def loop_bench(folder, limit_ns=CORE_LIMIT_NS, plan_early=True):
    """The two-run form: the model's settling run from reset, and a whole-core run on
    transistors from three codes below the lock point to its first reversal plus two updates."""
    plan = plan_core_run(folder, START_BELOW, limit_ns, plan_early)
    corner, path, start, lock, cpu = plan.corner, plan.path, plan.start, plan.lock, plan.cpu
    trace = folder / "model_trace.csv"
    tracked = run_model(path, corner.fref, "--start-code", str(start), "--trace", str(trace))
    if int(tracked.get("first_step", 0)) != 1 or "first_reversal_updates" not in tracked:
        raise BenchError(f"the model started at code {start} gives no upward first step and "
                         "reversal")
    model_updates = int(tracked["first_reversal_updates"])
    check_core_length(corner, tracked, limit_ns)

    # run the core to the model's first reversal plus two updates and a few spare
    data, start_time, seconds = core_run.run_core(corner, plan.settled, start,
                                                  core_updates(tracked), folder / "core")
    cpu += seconds
    tracked, core = core_figures(core_table(data), start_time, start, lock["lock_point"])
    loop_analysis.write_record(tracked, folder / "loop_updates.csv")

    # compare the model and the transistors from the same start
    update = blocks.UPDATE_CYCLES * corner.period * 1e9
    model_ns = (model_updates - 1) * update
    held = int(plan.from_reset["lock_held"]) == 1 and core["core_divider_count_ok"] == 1 and \
        core["core_first_step"] == 1
    say("lock_held: the model's settling run from reset (figures.txt) and the whole-core run "
        "(core/core.sp, its divider count and first step)")
    say("agreement_pct: time from the first tracking update to the first reversal, model "
        "against the whole-core run; code_error and power_mw: the whole-core run")
    results = {
        "lock_held": int(held),
        "agreement_pct": loop_analysis.agreement_pct(model_ns, core["core_first_reversal_ns"]),
        "power_mw": core["power_mw"],
        "code_error": core["code_error"],
        "model_lock_held": int(plan.from_reset["lock_held"]),
        "model_first_reversal_ns": model_ns,
        "lock_point": lock["lock_point"],
        "predicted_lock_code": plan.predicted,
    }
    results.update({name: value for name, value in core.items() if name != "power_mw"})
    results["cpu_s"] = cpu
    return results


def core_table(data, extra=()):
    """The whole-core run's table with the columns its figures need and any extra ones."""
    return read_table(data, ["v(clk_div)", "v(logic_clk)", "v(xcore.ref)", "v(lock)",
                             "v(vdd_sense)", "i(vdd)"] + loop_analysis.CODE_BITS + list(extra))


def core_figures(table, start_time, start, lock_point):
    """The whole-core run's record and figures, its updates taken on the logic's own clock."""
    return loop_analysis.core_figures(table, start_time, start, lock_point,
                                      reference="v(xcore.ref)", clock="v(logic_clk)")


def long_loop_bench(folder):
    """The loop bench with room for the 400 MHz whole-core runs (a recorded run, too long for
    CI).

    Its length is checked only after the lock-point run: at 400 MHz the model's lock point from
    the 800 MHz table lay 9 (tt) and 7 (ff) codes above the flip and planned 390 and 350 ns
    runs, where the model anchored at the flip planned 210 ns at tt.
    """
    return loop_bench(folder, limit_ns=LONG_LIMIT_NS, plan_early=False)


def anchor_at_clock(figures, corner, lock, path):
    """Move the model's lock point to this clock's flip of early, rewrite its figures and
    settle the model from reset again.

    The table measured at 800 MHz put the model's lock point nine codes above the flip at tt,
    400 MHz, and seven at ff.
    """
    offset = flip_offset(figures, lock["lock_early_code"], lock_threshold_ps(corner, figures))
    say(f"the master offset is set at this clock's lock point: {offset:.2f} ps against "
        f"{figures['master_offset_ps']:.2f} ps at {SEGMENT_FREF / 1e6:.0f} MHz")
    write_figures(dict(figures, master_offset_ps=offset), corner, path,
                  f"master_offset_ps is set at the flip of early at {corner.fref / 1e6:.0f} MHz")
    return run_model(path, corner.fref)


def acquire_bench(folder):
    """Whole-core acquisition on transistors from six codes below the lock point, through the
    lock flag to twelve held updates (a recorded run, too long for CI)."""
    plan = plan_core_run(folder, ACQUIRE_BELOW, plan_early=False)
    corner, path, start, lock, cpu = plan.corner, plan.path, plan.start, plan.lock, plan.cpu
    modelled = run_model(path, corner.fref, "--start-code", str(start))
    if int(modelled["lock_held"]) != 1:
        raise BenchError(f"the model started at code {start} does not lock, so the run's "
                         "length can't be set")

    # run to the model's lock, twelve held updates and a few spare
    updates = int(modelled["lock_update"]) + loop_analysis.HELD_UPDATES + SPARE_UPDATES
    say(f"early flips above code {lock['lock_early_code']}; the core starts at code {start} "
        f"and runs {updates} updates")
    data, start_time, seconds = core_run.run_core(corner, plan.settled, start, updates,
                                                  folder / "core")
    cpu += seconds
    tracked, core = core_figures(core_table(data), start_time, start, lock["lock_point"])
    loop_analysis.write_record(tracked, folder / "loop_updates.csv")
    results = loop_analysis.held_figures(tracked, 0)
    results.update(core)
    results["lock_point"] = lock["lock_point"]
    results["start_code"] = start
    results["cpu_s"] = cpu
    say("every figure here comes from the whole-core transistor run (core/core.sp)")
    return results


# Segment and carry runs

def segment_schedule():
    """Fine steps on tap 0 both ways, fine codes 0 and 31 at taps 2, 5, 10 and 15, then one code
    at 50 % input duty for six cycles and at 38 and 66 % for three each (66 % is segment A's
    output duty with the multiplexer of the third design review, and B's input). The codes
    climb, except for the jump to the duty code, and each is held at least three cycles, so that
    it reaches two edges whether the bank takes it one or two edges after the register. Tap 2
    gives the multiplexer path of a tap of the first group that a cell drives."""
    schedule = [(0, 3), (31, 3), (0, 3)]
    for tap in (2, 5, 10, 15):
        schedule += [(32 * tap, 3), (32 * tap + 31, 3)]
    schedule += [(DUTY_CODE, 6), (DUTY_CODE, 3), (DUTY_CODE, 3)]
    cycles = sum(count for _, count in schedule)
    return schedule, [0.5] * (cycles - 6) + [LOW_DUTY] * 3 + [HIGH_DUTY] * 3


def duty_edges(loads):
    """The edges that end the three duty blocks at the schedule's end, each after three cycles
    at its block's duty. The 50 % block is six cycles long, so its edge comes three cycles after
    the bank has taken the code following the jump to it."""
    half, low, high = loads[-2], loads[-1], loads[-1] + 3
    return half, {"low": low, "high": high}


def carry_schedule():
    """Fine steps on tap 0, then every carry up and down, two cycles a code so that each code
    reaches the bank whether it is taken one or two edges after the register loads it."""
    schedule = [(0, 3), (31, 3), (0, 3)]
    for tap in range(1, 16):
        schedule += [(32 * tap - 1, 2), (32 * tap, 2), (32 * tap - 1, 2)]
    return schedule


def regulation_run(corner, folder):
    """The regulation run, shared by every bench of this corner at this clock."""
    def compute(folder):
        figures, settled, cpu = blocks.run_regulation(corner, folder)
        return (figures, settled), cpu

    (figures, settled), cpu, _ = block_cache.shared(corner, "regulation", folder / "regulation",
                                                    compute)
    return figures, settled, cpu


def segment_run(corner, folder, schedule, duties=None):
    """Regulation run, then one segment into a next-segment load over the schedule."""
    regulation, settled, cpu = regulation_run(corner, folder)
    text, rises, loads = blocks.master_deck(corner, settled, schedule, with_b=False,
                                            duties=duties)
    cpu += blocks.run_ngspice(text, folder / "segment", "segment")
    table = read_table(folder / "segment" / "run.dat")
    edges = blocks.master_edges(table, corner.vdd)
    delays = segment_post.per_cycle(edges, rises, loads[0], corner.period)
    pulses = segment_post.short_pulses(table, corner.vdd,
                                       ["a", blocks.DTC_IN_NODE.format(segment="a")],
                                       rises[loads[0]], corner.period)
    return regulation, settled, edges, rises, loads, delays, pulses, cpu


def segment_figures(corner, folder):
    """The segment run over segment_schedule() and its figures, with the regulation's, shared
    by every bench of this corner."""
    def compute(folder):
        results, settled, cpu = measured_segment(corner, folder)
        return (results, settled), cpu

    (results, settled), cpu, _ = block_cache.shared(corner, "segment", folder, compute)
    return results, settled, cpu


def measured_segment(corner, folder):
    schedule, duties = segment_schedule()
    regulation, settled, edges, rises, loads, delays, pulses, cpu = segment_run(
        corner, folder, schedule, duties)
    values, single = segment_post.settled(delays, schedule, loads)
    period = corner.period

    def last_edge(code):
        index = [entry for entry, _ in schedule].index(code)
        found = [n for n in sorted(delays) if delays[n][0] == code and
                 loads[index] < n <= loads[index + 1] + 2]
        if not found:
            raise BenchError(f"no edge at code {code}")
        return edges.start(rises[found[-1]], period)

    # take the taps from an edge at code 480, where every cell runs
    offsets = segment_post.tap_offsets(edges, last_edge(480), period)
    results = segment_post.range_figures(values, offsets)
    code0, fine31 = last_edge(0), last_edge(31)
    results["mux_delay_ps"], results["dtc_delay_ps"] = segment_post.code0_split(edges, code0,
                                                                                period)
    results["duty_fine0_pct"] = segment_post.high_fraction(edges, code0, period)
    results["duty_fine31_pct"] = segment_post.high_fraction(edges, fine31, period)
    reference, others = duty_edges(loads)
    results.update(segment_post.duty_figures(delays, DUTY_CODE, reference, others))
    results["short_pulses"] = pulses
    results["single_edge_codes"] = single
    results["unread_edges"] = sum(1 for code, _ in delays.values() if code < 0)
    results["wrong_code_edges"] = segment_post.wrong_codes(delays, loads, schedule)
    results["code_latency"] = segment_post.latency(delays, loads, schedule)
    results.update(regulation)
    return results, settled, cpu


def segment_bench(folder):
    corner = corner_from_environment(SEGMENT_FREF)
    figures, _, cpu = segment_figures(corner, folder)
    names = ["delay_min_ps", "delay_max_ps", "fs_error_pct", "step_mean_ps",
             "stride_span_max_ps", "mux_path_spread_ps", "mux_delay_ps", "dtc_delay_ps",
             "duty_fine0_pct", "duty_fine31_pct", "duty_shift_low_ps", "duty_shift_high_ps",
             "duty_shift_ps", "short_pulses",
             "single_edge_codes", "unread_edges", "wrong_code_edges", "code_latency",
             "fine_settled_error_pct"]
    results = {name: figures[name] for name in names}
    results["cpu_s"] = cpu
    return results


def carry_bench(folder):
    fref = os.environ.get("SIGNOFF_FREF")
    corner = corner_from_environment(float(fref) if fref else SEGMENT_FREF)
    schedule = carry_schedule()
    _, _, _, _, loads, delays, pulses, cpu = segment_run(corner, folder, schedule)
    carries = {n: value for n, value in delays.items() if n > loads[3]}
    results = segment_post.carry_figures(carries)
    results["wrong_code_edges"] = segment_post.wrong_codes(delays, loads, schedule)
    results["short_pulses"] = pulses
    results["cpu_s"] = cpu
    return results


def report(script, bench):
    """Run a bench in $SIGNOFF_DIR and print its figures; a bench that fails returns 1."""
    try:
        results = bench(Path(setting("SIGNOFF_DIR")))
    except (BenchError, MeasureError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    # print the figures
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keesh model and loop benches.")
    benches = {"segment": segment_bench, "carry": carry_bench, "model": model_bench,
               "loop": loop_bench, "loop_long": long_loop_bench, "acquire": acquire_bench}
    parser.add_argument("bench", choices=sorted(benches))
    args = parser.parse_args(argv)
    return report("keesh_bench", benches[args.bench])


if __name__ == "__main__":
    sys.exit(main())
