# Whole-core transistor run of the loop bench

from pathlib import Path

from blocks import REPLICA_DTCS, SEGMENT_DTC, UPDATE_CYCLES, code_levels, deck, rest_ramps
from decks import ROOT, BenchError, instance, pad_clock, pwl, run_ngspice

COSIM = ROOT / "build" / "logic" / "keesh_cosim.so"
ADDR_CODE_LOW = 10
ADDR_CODE_HIGH = 11
BOOT_EDGES = 4
BOOT_START_PERIODS = 2.4
BOOT_SPACING = 0.5e-9
SEGMENTS = ("a", "b", "s")


def boot_writes(code):
    """Register writes of the boot edges: two edges of reset synchroniser, then code high and low."""
    return [None, None, (ADDR_CODE_HIGH, code >> 8), (ADDR_CODE_LOW, code & 0xFF)]


def handover_time(boot):
    """When clk_div takes over the logic clock from the boot edges."""
    return boot[-1] + BOOT_SPACING / 2


def run_cycles(updates):
    """Reference cycles of a core run of the given updates.

    The boot and the wait for the logic's first clock take under one and a half updates.
    """
    return (updates + 1) * UPDATE_CYCLES + UPDATE_CYCLES // 2


def core_deck(corner, settled, start_code, updates, core="keesh_core"):
    """The whole core with the logic in d_cosim, started at start_code with vctrl settled.

    The logic takes four quick boot edges from the bench before the core's clk_div reaches it:
    two to leave reset and two to write the start code, which starts acquisition tracking. Until
    the write has taken effect the code register is fed the start code by the bench, so the
    segments hold it from the first edge. clk_div clocks the logic from its first rise after its
    first fall after the handover, so that no cut pulse reaches the logic and the detector has
    run for half an update before its first decision is taken. vctrl_preset is held low by the
    bench; the logic's own preset output is left open, because vctrl starts settled. core names
    the subcircuit that is placed, which must have keesh_core's ports.
    """
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; run 'make logic-so' first")
    period = corner.period
    cycles = run_cycles(updates)
    clock, rises = pad_clock([(period, period / 2)] * cycles)

    # the last two boot edges fill the logic's early synchroniser, so they wait for the
    # detector's first decisions: 3 ns at 800 MHz, and 1.2 periods at 400 MHz was too soon
    boot_start = BOOT_START_PERIODS * period
    boot = [boot_start + n * BOOT_SPACING for n in range(BOOT_EDGES)]
    handover = handover_time(boot)

    # boot clock pulses and the register port during them
    boot_clock = [(0.0, "0")]
    for edge in boot:
        boot_clock += [(edge - 30e-12, "0"), (edge + 30e-12, "{vdd}"),
                       (edge + BOOT_SPACING / 2 - 30e-12, "{vdd}"),
                       (edge + BOOT_SPACING / 2 + 30e-12, "0")]
    port = {name: [(0.0, "0")] for name in
            ["we"] + [f"addr{bit}" for bit in range(4)] + [f"data{bit}" for bit in range(8)]}
    for edge, write in zip(boot, boot_writes(start_code)):
        if write is None:
            continue
        address, data = write
        levels = {"we": 1}
        levels.update({f"addr{bit}": (address >> bit) & 1 for bit in range(4)})
        levels.update({f"data{bit}": (data >> bit) & 1 for bit in range(8)})
        setup, hold = edge - BOOT_SPACING / 4, edge + BOOT_SPACING / 4
        for name, points in port.items():
            level = "{vdd}" if levels.get(name, 0) else "0"
            points += [(setup - 20e-12, "0"), (setup + 20e-12, level),
                       (hold - 20e-12, level), (hold + 20e-12, "0")]
    body = list(clock)
    body += [
        "",
        "* Core",
        instance("core", "keesh_core", {"ck_p": "ck_p", "ck_n": "ck_n", "vctrl_preset": "preset_in",
                                        "early": "early", "clk_div": "clk_div", "ck90": "ck90",
                                        "vdd": "vdd_sense", "vss": "0",
                                        **{f"cb{bit}": f"cb{bit}" for bit in range(9)}},
                 placed=core),
        "vpreset preset_in_src 0 0",
        "rpreset preset_in_src preset_in 1k",
        "",
        "* Logic clock: the boot edges, then the core's clk_div from its first fall after them",
        f"vboot boot_src 0 {pwl(boot_clock)}",
        f"vhandover handover_src 0 pwl(0 0 {handover - 30e-12:.6g} 0 {handover + 30e-12:.6g} "
        "{vdd})",
        "abridge_in [clk_div boot_src handover_src early] [d_clk_div d_boot d_handover d_early] "
        "bridge_in",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "aarm d_handover d_clk_div_n null null d_armed null arm",
        ".model arm d_dff(clk_delay=1p set_delay=1p reset_delay=1p)",
        "ainv_clk d_clk_div d_clk_div_n inverter",
        ".model inverter d_inverter(rise_delay=1p fall_delay=1p)",
        "agate_clk [d_clk_div d_armed] d_core_clk and_gate",
        ".model and_gate d_and(rise_delay=1p fall_delay=1p)",
        "amerge_clk [d_core_clk d_boot] d_logic_clk or_gate",
        ".model or_gate d_or(rise_delay=1p fall_delay=1p)",
        "",
        "* Register port and reset from the bench",
        "vrst rst_src 0 pwl(0 0 1n 0 1.06n {vdd})",
    ]
    for name, points in port.items():
        body.append(f"v{name} {name}_src 0 {pwl(points)}")
    digital_in = ["rst_src", "we_src"] + [f"addr{b}_src" for b in (3, 2, 1, 0)] + \
                 [f"data{b}_src" for b in range(7, -1, -1)]
    body += [
        f"aport_in [{' '.join(digital_in)}] [{' '.join('d_' + n for n in digital_in)}] bridge_in",
        "",
        "* Logic in d_cosim; the first node of each vector is its most significant bit",
        "alogic [d_logic_clk d_rst_src d_early d_we_src d_addr3_src d_addr2_src d_addr1_src "
        "d_addr0_src",
        "+ " + " ".join(f"d_data{b}_src" for b in range(7, -1, -1)) + "]",
        "+ [" + " ".join(f"d_code{b}" for b in range(8, -1, -1)) +
        " d_preset d_lock d_cal_fail " + " ".join(f"d_rdata{b}" for b in range(7, -1, -1)) +
        "] logic",
        f'.model logic d_cosim(simulation="{COSIM}" delay=10p)',
        "",
        "* Code to the core: the start code until the write, then the logic's code",
    ]

    # hold the start code until the handover, then pass the logic's code
    for bit in range(9):
        if (start_code >> bit) & 1:
            body.append(f"amux{bit} [d_code{bit} d_handover_n] d_cb{bit} or_gate")
        else:
            body.append(f"amux{bit} [d_code{bit} d_handover] d_cb{bit} and_gate")
    body += [
        "ainv_handover d_handover d_handover_n inverter",
        "abridge_out [" + " ".join(f"d_cb{b}" for b in range(9)) + " d_lock d_logic_clk] [" +
        " ".join(f"code{b}" for b in range(9)) + " lock logic_clk] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
    ]
    body += [f"rcb{bit} code{bit} cb{bit} 1k" for bit in range(9)]
    body += ["", "* Start with vctrl settled and the start code in the register and banks",
             rest_ramps(["xcore." + SEGMENT_DTC.format(segment=name) for name in SEGMENTS] +
                        ["xcore." + path for path in REPLICA_DTCS])]
    body += settled.ic_lines("xcore.")
    levels = code_levels(start_code, SEGMENTS, prefix="xcore.")
    body.append(".ic " + " ".join(f"v({node})={level * corner.vdd:.4g}"
                                  for node, level in levels.items()))
    save = ["v(xcore.ref)", "v(clk_div)", "v(logic_clk)", "v(lock)", "v(early)", "v(vdd_sense)",
            "i(vdd)"]
    save += [f"v(code{bit})" for bit in range(9)]
    stop = rises[-1]
    supply = ["* Core supply, measured for the power figure", "vdd vdd_sense 0 {vdd}"]

    # ngspice holds trtol at 1 in a deck with XSPICE devices, which rejected a fifth of the time
    # points here; at xtrtol 5 no edge after 3 ns moved by more than 0.36 ps in 25 ns runs at tt
    # and ff, and the runs needed a fifth (tt) to a third (ff) fewer points
    controls = ["set xtrtol=5"]
    return deck("Keesh loop on transistors", corner, body, stop, save=save, supply=supply,
                controls=controls), boot


def run_core(corner, settled, start_code, updates, folder):
    """Run the core and return its table, the handover time that starts tracking, and the CPU."""
    text, boot = core_deck(corner, settled, start_code, updates)
    cpu = run_ngspice(text, folder, "core")
    return Path(folder) / "run.dat", handover_time(boot), cpu
