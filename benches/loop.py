#!/usr/bin/env python3
# Keesh loop bench

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import loop_analysis  # noqa: E402
import segment_post  # noqa: E402
from measure import MeasureError, crossings, read_params, read_table  # noqa: E402

FINE_STEPS = 32
PRESET_BELOW = 6
LOOP_CYCLES = 160
CHARACTERISE_TAPS = 2
CHARACTERISE_SETTLE = 40e-9


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def run_ngspice(deck, folder, name):
    """Run one deck in folder, return its CPU seconds; fail on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"loop: running {name} in {folder}", file=sys.stderr, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.search(r"^\s*error|fatal|aborted|timestep too small|singular", line, re.I)]

    # a singular first try of the operating point is no failure once gmin stepping completes
    if "gmin stepping completed" in text.lower():
        trouble = [line for line in trouble
                   if not re.match(r"\s*warning: singular matrix", line, re.I)]
    if result.returncode != 0 or trouble:
        detail = "\n".join(trouble[:5]) or f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {name} (see {log}):\n{detail}")
    print(f"loop: {name} took {cpu:.0f} s of CPU, {time.time() - started:.0f} s of wall time",
          file=sys.stderr, flush=True)
    return cpu


def includes(header, netlist):
    """The corner's models first, then the cells, then the levels above."""
    return "\n".join([f".include {header}", f".include {netlist}",
                      f".include {ROOT}/netlist/keesh_segment.spice",
                      f".include {ROOT}/netlist/keesh_finereg.spice",
                      f".include {ROOT}/netlist/keesh_core.spice"])


# Characterise the segment at this corner

MASTER_B = """* Segment B and the detector's buffer in place of the next-segment load
xb seg_out master_out
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4
+ preset vctrl vbp vbn vdd 0 keesh_segment
cw_master_out master_out 0 10f
xob_m master_out mck vdd 0 keesh_obuf
cw_mck mck 0 5f"""


SLOW_SCHEDULE = """* Divide the schedule's clock by four
apull sched_one pullup
.model pullup d_pullup
ahalf sched_one sched_clk null null sched_half sched_half_n toggle
aquarter sched_one sched_half null null sched_quarter sched_quarter_n toggle
.model toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p)"""


def characterise_deck(header, netlist, tref):
    """The segment bench over the first taps, with segment B after the segment under test."""
    text = (BENCHES / "segment.sp").read_text()
    text = text.replace("$ROOT", str(ROOT))
    body = [line for line in text.splitlines()[1:] if not line.lower().startswith(".include")]
    body = "\n".join(body)
    next_load = "xnext seg_out next_t0 vdd 0 keesh_ibuf"
    if next_load not in body or "wrdata segment.dat v(seg_in)" not in body:
        raise BenchError("benches/segment.sp no longer has the next-segment load or the wrdata "
                         "line that the master characterisation replaces")
    body = body.replace(next_load, MASTER_B)

    # step the code on every fourth output edge, so the last edges of each code are settled
    schedule = "asched [sched_clk sched_run"
    if schedule not in body:
        raise BenchError("benches/segment.sp no longer clocks its schedule from sched_clk")
    body = body.replace(schedule, SLOW_SCHEDULE + "\nasched [sched_quarter sched_run")
    body = body.replace("wrdata segment.dat v(seg_in)", "wrdata segment.dat v(master_out) v(seg_in)")
    body = re.sub(r"^\.param tref=.*$", f".param tref={tref:.6g}", body, flags=re.M)
    body = re.sub(r"^\.param settle=.*$", f".param settle={CHARACTERISE_SETTLE:.6g}", body,
                  flags=re.M)
    body = re.sub(r"^\.param tap_hi=.*$", f".param tap_hi={CHARACTERISE_TAPS - 1}", body,
                  flags=re.M)
    tstop = r"^\.param tstop=\{settle \+ \(4\*tap_hi \+ 6\)\*tref\}$"
    if not re.search(tstop, body, flags=re.M):
        raise BenchError("benches/segment.sp no longer sets tstop from its schedule length")
    body = re.sub(tstop, ".param tstop={settle + 4*(4*tap_hi + 6)*tref}", body, flags=re.M)
    return f"Keesh segment delays for the loop preset\n{includes(header, netlist)}\n{body}\n"


def master_delays(table, tref, vdd, settle):
    """Code and master delay (segment A then B) of each edge of the characterisation run."""
    codes, delays_a, _, a_chosen = segment_post.measure_cycles(table, tref, vdd, settle,
                                                               with_rises=True)
    b_rises = crossings(table.time, table.column("v(master_out)"), vdd / 2, "rise", 0.05 * vdd)
    delays = []
    for a_rise, delay_a in zip(a_chosen, delays_a):
        later = b_rises[b_rises > a_rise]
        if len(later) == 0:
            raise BenchError(f"segment B gives no edge after segment A's edge at {a_rise:.6g} s")
        delays.append(delay_a + later[0] - a_rise)

    # keep the edges whose code was already in place for the two edges before
    # B takes a new code late in its own cycle, after the next edge has entered it, so its
    # first two edges after a step need not be its code's.
    settled = np.flatnonzero((codes[2:] == codes[1:-1]) & (codes[1:-1] == codes[:-2])) + 2
    if len(settled) == 0:
        raise BenchError("no code was held for three edges in the characterisation run")
    return codes[settled], np.array(delays)[settled]


def lock_code(codes, delays, tref):
    """Interpolated code at which the master (A then B) delays half a period."""
    delay = {int(c): float(np.mean(delays[codes == c])) for c in np.unique(codes)}
    target = tref / 2
    for tap in range(16):
        low, high = FINE_STEPS * tap, FINE_STEPS * tap + 31
        if low not in delay or high not in delay:
            continue
        upper = delay.get(FINE_STEPS * (tap + 1), delay[high])
        if delay[low] <= target <= upper:
            if target <= delay[high]:
                return low + 31 * (target - delay[low]) / (delay[high] - delay[low])
            return high + 0.5
    raise BenchError(f"no measured tap brackets a quarter period ({target * 1e12:.1f} ps); "
                     f"delays from {min(delay.values()) * 1e12:.1f} to "
                     f"{max(delay.values()) * 1e12:.1f} ps")


# Close the loop on transistors

def loop_deck(header, netlist, tref, vdd, preset, stop):
    """Whole core with the logic in d_cosim; the code is preset by one register write."""
    cosim = ROOT / "build" / "logic" / "keesh_cosim.so"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing; run 'make logic-so' first")
    data = [vdd * ((preset >> bit) & 1) for bit in range(8)]
    code8 = vdd * ((preset >> 8) & 1)
    update = 8 * tref
    write_start, write_end = 2.5 * update, 3.5 * update
    lines = [
        "Keesh loop on transistors",
        includes(header, netlist),
        f".param tref={tref:.6g}",
        "",
        "* Supplies: the core's own, and the bench drivers'",
        "vdd vdd_sense 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "",
        "* Pad receiver outputs, 60 ps edges through 200 ohm",
        "vckp ckp_src 0 pulse(0 {vdd} 0 60p 60p {tref/2 - 60p} {tref})",
        "vckn ckn_src 0 pulse({vdd} 0 0 60p 60p {tref/2 - 60p} {tref})",
        "rckp ckp_src ck_p 200",
        "rckn ckn_src ck_n 200",
        "",
        "* Core",
        "xcore ck_p ck_n cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 vctrl_preset early clk_div ck90",
        "+ vdd_sense 0 keesh_core",
        "",
        "* Reset, then one write of the preset code to address 6 (address 7 first if needed)",
        "vrst rst_n 0 pwl(0 0 1n 0 1.06n {vdd})",
        f"vwe reg_we 0 pwl(0 0 {write_start:.6g} 0 {write_start + 60e-12:.6g} {{vdd}} "
        f"{write_end:.6g} {{vdd}} {write_end + 60e-12:.6g} 0)",
        "vaddr2 reg_addr2 0 {vdd}",
        "vaddr1 reg_addr1 0 {vdd}",
        "vaddr0 reg_addr0 0 0",
    ]
    lines += [f"vdata{bit} reg_wdata{bit} 0 {data[bit]:.4g}" for bit in range(8)]
    if code8:
        raise BenchError(f"preset {preset} needs code[8]; the bench writes address 6 only")
    lines += [
        "",
        "* Logic in d_cosim",
        "* The first node of each vector is its most significant bit.",
        "alogic_in [clk_div rst_n early reg_we reg_addr2 reg_addr1 reg_addr0",
        "+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 "
        "reg_wdata0]",
        "+ [d_clk_div d_rst_n d_early d_we d_addr2 d_addr1 d_addr0",
        "+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] logic_in",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p "
        "fall_delay=10p",
        "alogic [d_clk_div d_rst_n d_early d_we d_addr2 d_addr1 d_addr0",
        "+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]",
        "+ [d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0",
        "+ d_preset d_lock d_cal_fail",
        "+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0] logic",
        f'.model logic d_cosim(simulation="{cosim}" delay=10p)',
        "alogic_out [d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0",
        "+ d_preset d_lock]",
        "+ [code8 code7 code6 code5 code4 code3 code2 code1 code0 preset_out lock] logic_out",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
        "",
        "* Code bits and the preset reach the core through the bench's drivers",
    ]
    lines += [f"rcode{bit} code{bit} cb{bit} 1k" for bit in range(9)]
    lines += [
        "rpreset preset_out vctrl_preset 1k",
        "",
        ".option method=trap klu",
        f".tran 2p {stop:.6g} 0 10p",
        "",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.dat v(clk_div) v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) "
        "v(code5) v(code6) v(code7) v(code8) v(vdd_sense) i(vdd) v(xcore.vctrl) v(early)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    try:
        corner = setting("SIGNOFF_CORNER")
        fref = float(setting("SIGNOFF_FREF"))
        vdd = float(setting("SIGNOFF_VDD"))
        folder = Path(setting("SIGNOFF_DIR"))
        header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
        tref = 1 / fref

        # the whole core fits the run-time limit at 800 MHz only
        if abs(fref - 8e8) > 1e6:
            raise BenchError(f"{fref / 1e6:.0f} MHz needs the two-run form (a behavioural "
                             "settling run and a short transistor run), which is not built yet")

        # find the lock code from the segment at this corner
        cpu = run_ngspice(characterise_deck(header, netlist, tref), folder, "characterise")
        params = read_params(folder / "segment.par", ["tref", "vdd", "settle"])
        table = read_table(folder / "segment.dat", ["v(master_out)"] + segment_post.COLUMNS)
        codes, delays = master_delays(table, params["tref"], params["vdd"], params["settle"])
        predicted = lock_code(codes, delays, tref)
        preset = int(round(predicted)) - PRESET_BELOW
        if preset < 0:
            raise BenchError(f"the master delays T/2 at code {predicted:.2f}, so the loop can't "
                             f"start {PRESET_BELOW} codes below lock")
        print(f"loop: {corner}: the master delays T/2 at code {predicted:.2f}, "
              f"preset {preset}", file=sys.stderr)

        # run the loop
        stop = LOOP_CYCLES * tref
        cpu += run_ngspice(loop_deck(header, netlist, tref, vdd, preset, stop), folder, "loop")
        table = read_table(folder / "loop.dat", ["v(clk_div)", "v(lock)", "v(vdd_sense)",
                                                 "i(vdd)"] + loop_analysis.CODE_BITS)
        record = loop_analysis.build_record(table)
        at_preset = np.flatnonzero(record.code == preset)
        if len(at_preset) == 0:
            raise BenchError(f"the code never takes the preset value {preset}")
        preset_update = int(at_preset[0])
        record, results = loop_analysis.analyse(table, preset_update,
                                                record.time[preset_update])
        loop_analysis.write_record(record, folder / "loop_updates.csv")
    except (BenchError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # print the figures
    results["final_code_error"] = results["final_mean_code"] - predicted
    results["preset_code"] = preset
    results["predicted_lock_code"] = predicted
    results["cpu_s"] = cpu
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    if "power_mw" not in results:
        print("loop: lock is not asserted at the end of the run, so power_mw is not formed",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
