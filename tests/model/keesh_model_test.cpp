// Keesh loop model tests
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "blocks.hpp"
#include "cli.hpp"
#include "figures.hpp"
#include "logic_cases.hpp"
#include "logic_port.hpp"
#include "loop.hpp"

using namespace keesh;

namespace {

std::string cases_dir = "tests/cases";
int checks = 0;
int failures = 0;

void check(bool condition, const std::string& message) {
    ++checks;
    if (!condition) {
        ++failures;
        std::cout << "  FAIL: " << message << "\n";
    }
}

void near(double got, double want, double tolerance, const std::string& message) {
    std::ostringstream text;
    text << message << ": got " << got << ", want " << want << " within " << tolerance;
    check(std::fabs(got - want) <= tolerance, text.str());
}

std::string read_text(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("can't read " + path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

std::string case_path(const std::string& name) { return cases_dir + "/" + name; }

Figures corner(const std::string& name) { return read_figures(case_path("figures_" + name + ".txt")); }

// Expect a FiguresError whose message holds fragment
void rejects(const std::string& text, const std::string& fragment, const std::string& message) {
    std::istringstream input(text);
    try {
        parse_figures(input, "edited");
        check(false, message + ": parsed without error");
    } catch (const FiguresError& error) {
        std::string what = error.what();
        check(what.find(fragment) != std::string::npos,
              message + ": message '" + what + "' lacks '" + fragment + "'");
    }
}

std::string replace_line(const std::string& text, const std::string& start,
                         const std::string& line) {
    std::istringstream input(text);
    std::ostringstream output;
    std::string current;
    bool found = false;
    while (std::getline(input, current)) {
        if (!found && current.rfind(start, 0) == 0) {
            found = true;
            if (!line.empty()) output << line << "\n";
        } else {
            output << current << "\n";
        }
    }
    if (!found) throw std::runtime_error("no line starts with " + start);
    return output.str();
}

// Figures file

void test_figures_read() {
    Figures figures = corner("tt");
    check(figures.corner == "tt", "corner name");
    check(figures.segment_delay.size() == 3, "three fine rows");
    check(figures.segment_delay.front().fine == 0 && figures.segment_delay.back().fine == 31,
          "rows sorted from fine 0 to 31");
    near(figures.segment_delay[1].delay_ps[2], 290.3, 1e-9, "fine 16, tap 2");
    near(figures.bias_start_factor, 1.5, 1e-12, "bias_start_factor");
    near(figures.bias_start_tau_ns, 30, 1e-12, "bias_start_tau_ns");
    near(figures.fine_start_error_pct, 4, 1e-12, "fine_start_error_pct");
    near(figures.fine_settle_ratio, 0.6, 1e-12, "fine_settle_ratio");
    near(figures.detector_offset_ps, 1, 1e-12, "detector_offset_ps");
    check(figures.detector_early_below_lock == 1, "detector_early_below_lock");
    near(figures.master_offset_ps, 0, 1e-12, "master_offset_ps");
    check(figures.divider_ratio == 8 && figures.load_cycle == 4, "divider figures");
    near(figures.divider_delay_ps, 50, 1e-12, "divider_delay_ps");
    check(figures.code_latency_a == 1 && figures.code_latency_b == 3 &&
              figures.code_latency_s == 1,
          "code latencies");
}

void test_figures_rejected() {
    std::string good = read_text(case_path("figures_tt.txt"));

    // Missing file
    try {
        read_figures(case_path("no_such_figures.txt"));
        check(false, "a missing file was read");
    } catch (const FiguresError& error) {
        check(std::string(error.what()).find("can't open") != std::string::npos,
              "missing file message");
    }

    rejects("", "empty", "empty file");
    rejects("# only a comment\n", "empty", "comment only");
    rejects(replace_line(good, "keesh_model_figures", "keesh_figures 1"), "first line",
            "wrong header");
    rejects(replace_line(good, "keesh_model_figures", "keesh_model_figures 2"), "version",
            "unknown version");
    rejects(replace_line(good, "detector_offset_ps", ""), "'detector_offset_ps' is missing",
            "missing scalar");
    rejects(replace_line(good, "code_latency_b", ""), "'code_latency_b' is missing",
            "missing latency");
    rejects(replace_line(good, "detector_offset_ps", "detector_offset_ps 1.0ps"),
            "not a finite number", "garbled number");
    rejects(replace_line(good, "detector_offset_ps", "detector_offset_ps nan"),
            "not a finite number", "nan");
    rejects(replace_line(good, "detector_offset_ps", "detector_offset_ps"), "takes 1 value",
            "value left out");
    rejects(replace_line(good, "load_cycle", "load_cycle 4.5"), "not an integer",
            "fractional integer");
    rejects(replace_line(good, "segment_delay_ps 31", ""), "fine codes 0 and 31",
            "no fine 31 row");
    rejects(replace_line(good, "segment_delay_ps  0", ""), "fine codes 0 and 31",
            "no fine 0 row");
    rejects(replace_line(good, "segment_delay_ps 16", "segment_delay_ps 16 174.3 232.3"),
            "takes 17 value", "short table row");
    rejects(replace_line(good, "segment_delay_ps 16",
                         "segment_delay_ps 31 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16"),
            "given twice", "fine row twice");
    rejects(replace_line(good, "segment_delay_ps 16",
                         "segment_delay_ps 16 174 232 290 -348 406 464 522 580 638 696 754 812 "
                         "870 928 986 1044"),
            "out of range", "negative delay");
    rejects(good + "detector_offset_ps 2\n", "given twice", "scalar twice");
    rejects(good + "detector_gain 2\n", "unknown figure", "unknown figure");
    rejects(replace_line(good, "fine_settle_ratio", "fine_settle_ratio 1.5"), "0 to 0.999",
            "ratio out of range");
    rejects(replace_line(good, "detector_early_below_lock", "detector_early_below_lock -1"),
            "0 or 1", "sign out of range");
    rejects(replace_line(good, "divider_ratio", "divider_ratio 7"), "even", "odd divider");
    rejects(replace_line(good, "load_cycle", "load_cycle 8"), "load_cycle", "load past ratio");
    rejects(replace_line(good, "bias_start_factor", "bias_start_factor 0.5"), "1 to 100",
            "bias faster at start");
}

// Reference

void test_reference() {
    Reference reference(400e6);
    near(reference.rise_ps(0), 0, 1e-9, "first rise");
    near(reference.rise_ps(3), 7500, 1e-9, "rise of cycle 3 at 400 MHz");
    near(reference.fall_ps(3), 8750, 1e-9, "fall of cycle 3 at 400 MHz");
    check(reference.level(100), "high just after a rise");
    check(!reference.level(1300), "low just after a fall");
    check(reference.level(2600), "high in the next cycle");

    // Step to 800 MHz at the rise at 10 ns
    reference.step_frequency(10000, 800e6);
    near(reference.rise_ps(4), 10000, 1e-9, "step lands on the rise at 10 ns");
    near(reference.fall_ps(4), 10625, 1e-9, "first fall after the step");
    near(reference.rise_ps(5), 11250, 1e-9, "second rise after the step");
    near(reference.fall_ps(3), 8750, 1e-9, "cycle before the step keeps its period");
    check(!reference.level(10700), "low after the first fall at 800 MHz");
    check(reference.level(11300), "high after the second rise at 800 MHz");

    // Step between rises
    Reference late(400e6);
    late.step_frequency(10100, 800e6);
    near(late.rise_ps(4), 10000, 1e-9, "rise before the step time keeps 400 MHz");
    near(late.rise_ps(5), 12500, 1e-9, "new period starts at the next rise");
    near(late.rise_ps(6), 13750, 1e-9, "then runs at 800 MHz");
}

// Segment

void test_segment() {
    Figures figures = corner("tt");
    Segment segment(figures);
    near(segment.settled_delay_ps(0), 145, 1e-9, "code 0");
    near(segment.settled_delay_ps(31), 201.1875, 1e-9, "code 31");
    near(segment.settled_delay_ps(32), 203, 1e-9, "code 32 is tap 1");
    near(segment.settled_delay_ps(16), 174.3, 1e-9, "code 16 from its own row");
    near(segment.settled_delay_ps(8), 159.65, 1e-9, "code 8 between fine 0 and 16");
    near(segment.settled_delay_ps(24), 174.3 + 8.0 / 15.0 * (201.1875 - 174.3), 1e-9,
         "code 24 between fine 16 and 31");
    near(segment.settled_delay_ps(511), 1071.1875, 1e-9, "code 511");
    near(segment.delay_ps(31, 1.1, 1.0), 145 + 56.1875 * 1.1, 1e-9, "fine part scaled");
    near(segment.delay_ps(32, 1.1, 1.0), 203, 1e-9, "tap alone not scaled by the fine error");
    near(segment.delay_ps(0, 1.0, 2.0), 290, 1e-9, "bias factor scales the whole delay");

    // Interpolate with the two end rows only
    Figures ends = figures;
    ends.segment_delay.erase(ends.segment_delay.begin() + 1);
    Segment two_rows(ends);
    near(two_rows.settled_delay_ps(16), 145 + 16.0 / 31.0 * 56.1875, 1e-9,
         "code 16 from rows 0 and 31");
}

void test_bias_startup() {
    Figures figures = corner("tt");
    BiasStartup bias(figures, 20000, false);
    near(bias.factor(0), 1.5, 1e-12, "held at the initial factor before release");
    near(bias.factor(20000), 1.5, 1e-12, "initial factor at release");
    near(bias.factor(50000), 1 + 0.5 / std::exp(1.0), 1e-9, "one time constant later");
    near(bias.factor(1e7), 1.0, 1e-9, "settled long after");
    BiasStartup settled(figures, 20000, true);
    near(settled.factor(0), 1.0, 0, "settled start");
}

void test_fine_regulation() {
    Figures figures = corner("tt");
    FineRegulation regulation(figures, false);
    near(regulation.scale(), 1.04, 1e-12, "starts at vstart");
    regulation.update(true);
    near(regulation.scale(), 1.04, 1e-12, "held while preset");
    regulation.update(false);
    near(regulation.scale(), 1.024, 1e-12, "one update after release");
    regulation.update(false);
    near(regulation.scale(), 1.0144, 1e-12, "two updates after release");
    regulation.update(true);
    near(regulation.scale(), 1.04, 1e-12, "back to vstart when preset again");
    FineRegulation settled(figures, true);
    settled.update(true);
    near(settled.scale(), 1.0, 0, "settled start ignores the preset");
}

// Detector

void test_detector() {
    Reference reference(800e6);
    Figures figures = corner("tt");
    Detector detector(figures);
    check(detector.early(624.0, reference), "under T/2 reads early");
    check(detector.early(625.5, reference), "under T/2 plus the 1 ps offset reads early");
    check(!detector.early(626.5, reference), "over T/2 plus the offset reads late");
    check(!detector.early(1249.0, reference), "just under T reads late");
    check(detector.early(1300.0, reference), "beyond T wraps to early");
    check(!detector.early(1900.0, reference), "beyond 3T/2 reads late");
    check(detector.early(10000 + 620.0, reference), "eight cycles later the same");

    figures.detector_offset_ps = -1.5;
    Detector negative(figures);
    check(negative.early(623.4, reference), "negative offset, just under");
    check(!negative.early(623.6, reference), "negative offset, just over");

    figures.detector_early_below_lock = 0;
    Detector swapped(figures);
    check(!swapped.early(600.0, reference), "swapped sign reads late under T/2");
    check(swapped.early(700.0, reference), "swapped sign reads early over T/2");
}

// Divider and code banks

void test_divider() {
    Divider divider(corner("tt"));
    std::vector<long> rises, falls, loads;
    for (long cycle = 0; cycle < 40; ++cycle) {
        if (divider.clk_div_rises(cycle)) rises.push_back(cycle);
        if (divider.clk_div_falls(cycle)) falls.push_back(cycle);
        if (divider.loads(cycle)) loads.push_back(cycle);
    }
    check(rises == std::vector<long>({0, 8, 16, 24, 32}), "clk_div rises every eight cycles");
    check(falls == std::vector<long>({4, 12, 20, 28, 36}), "clk_div falls four cycles later");
    check(loads == std::vector<long>({4, 12, 20, 28, 36}), "load marks cycle 4's fall");
    near(divider.delay_ps(), 50, 1e-12, "divider delay");
}

void test_code_banks() {
    CodeBanks banks(corner("tt"));
    check(banks.code(SEGMENT_A, rise_edge(0)) == 0, "code 0 before any load");
    banks.load(fall_edge(4), 77);
    check(banks.register_code() == 77, "register takes the code");
    check(banks.code(SEGMENT_A, rise_edge(4)) == 0, "A keeps the old code on cycle 4");
    check(banks.code(SEGMENT_A, rise_edge(5)) == 77, "A takes it one edge after the load");
    check(banks.code(SEGMENT_S, rise_edge(5)) == 77, "S takes it one edge after the load");
    check(banks.code(SEGMENT_B, rise_edge(5)) == 0, "B still old on cycle 5 (3 edges)");
    check(banks.code(SEGMENT_B, rise_edge(6)) == 77, "B new on cycle 6");
    banks.load(fall_edge(12), 78);
    check(banks.code(SEGMENT_A, rise_edge(12)) == 77, "A old on cycle 12");
    check(banks.code(SEGMENT_A, rise_edge(13)) == 78, "A new on cycle 13");
    check(banks.code(SEGMENT_B, rise_edge(13)) == 77, "B old on cycle 13");
    check(banks.code(SEGMENT_B, rise_edge(5)) == 0, "an edge in flight keeps its code");
}

// Logic wrapper

void test_logic_port() {
    LogicPort logic(1);

    // Differ from a second start, so the random start really reaches the flops
    LogicPort other(2);
    bool differs = false;
    for (int address : {LogicPort::ADDR_CONTROL, LogicPort::ADDR_BIAS_WAIT,
                        LogicPort::ADDR_STRIDE, LogicPort::ADDR_ACQUIRE})
        differs = differs || logic.read(address) != other.read(address);
    check(differs, "two random starts differ before reset");

    // Check after a clock because a two-state start can leave the internal reset low with no
    // falling edge to act on, where silicon would reset on the level.
    logic.set_reset(true);
    logic.clock_rise(false);
    logic.clock_fall();
    LogicOutputs outputs = logic.outputs();
    check(outputs.code == 0 && !outputs.lock && outputs.vctrl_preset && !outputs.cal_fail,
          "reset values after a clock in reset");

    logic.set_reset(false);
    for (int edge = 1; edge < LogicPort::WRITE_READY_EDGE; ++edge) {
        logic.clock_rise(true);
        logic.clock_fall();
    }
    check(logic.read(LogicPort::ADDR_BIAS_WAIT) == 32, "bias wait default");
    logic.preset_code(300);
    int first = logic.clock_rise(true);
    logic.clock_fall();
    int second = logic.clock_rise(true);
    check(first == LogicPort::ADDR_CODE_HIGH && second == LogicPort::ADDR_CODE_LOW,
          "code high written before code low");
    check(logic.outputs().code == 300, "preset code 300 taken");
}

// Run figures

RunRecord synthetic(const std::vector<int>& codes, const std::vector<int>& locks) {
    RunRecord record;
    record.release_ns = 20;
    for (size_t n = 0; n < codes.size(); ++n)
        record.updates.push_back({static_cast<long>(n), 20.0 + 10.0 * n, codes[n], locks[n] != 0,
                                  false, false, false, false, 0, 0, 1250});
    return record;
}

void test_lock_figures() {
    std::vector<int> codes(30, 50), locks(30, 0);
    for (int n = 0; n < 18; ++n) codes[n] = 40 + n % 6;
    for (int n = 18; n < 30; ++n) locks[n] = 1;
    LockFigures held = lock_figures(synthetic(codes, locks), 0);
    check(held.lock_held && held.lock_update == 18 && held.held_updates == 12,
          "flag low then twelve held updates");
    near(lock_time_us(synthetic(codes, locks), held), 0.18, 1e-12, "lock time from release");

    locks[18] = 0;
    check(!lock_figures(synthetic(codes, locks), 0).lock_held, "eleven held updates fail");

    std::vector<int> always(30, 1);
    check(!lock_figures(synthetic(codes, always), 0).lock_held, "a flag never low fails");

    // A steady ramp under a high flag drifts between the tail's halves
    std::vector<int> ramp(30);
    for (int n = 0; n < 30; ++n) ramp[n] = 40 + n;
    check(!lock_figures(synthetic(ramp, locks), 0).lock_held, "a ramp fails");

    // A start at the lock point has travelled too little
    std::vector<int> still(30, 50);
    for (int n = 0; n < 18; ++n) still[n] = 50 + n % 3;
    LockFigures idle = lock_figures(synthetic(still, locks), 0);
    check(!idle.lock_held && idle.travelled_codes == 2, "three codes travelled fail");

    std::vector<int> dropped = always;
    for (int n = 0; n < 5; ++n) dropped[n] = 0;
    dropped[29] = 0;
    LockFigures lost = lock_figures(synthetic(codes, dropped), 0);
    check(!lost.lock_held && lost.lock_update < 0, "lock lost at the end fails");

    // Drift between the halves, both directions
    std::vector<int> tail_locks(30, 0);
    for (int n = 10; n < 30; ++n) tail_locks[n] = 1;
    std::vector<int> rising(30, 50), falling(30, 50);
    for (int n = 20; n < 30; ++n) {
        rising[n] = 52;
        falling[n] = 48;
    }
    LockFigures up = lock_figures(synthetic(rising, tail_locks), 0);
    LockFigures down = lock_figures(synthetic(falling, tail_locks), 0);
    check(!up.lock_held && !down.lock_held, "two codes of drift fails in both directions");
    near(up.tail_drift_codes, 2, 1e-12, "drift up");
    near(down.tail_drift_codes, 2, 1e-12, "drift down");

    // A limit cycle holds
    std::vector<int> cycle(40);
    for (int n = 0; n < 40; ++n) cycle[n] = n < 8 ? 42 + n : 50 + (n % 2);
    std::vector<int> cycle_locks(40, 0);
    for (int n = 8; n < 40; ++n) cycle_locks[n] = 1;
    LockFigures dither = lock_figures(synthetic(cycle, cycle_locks), 0);
    check(dither.lock_held && dither.tail_span_codes == 1, "a one-code dither holds");
}

void test_reversal() {
    std::vector<int> locks(8, 0);
    RunRecord up = synthetic({10, 10, 11, 12, 12, 11, 10, 11}, locks);
    check(first_reversal(up, 0) == 5, "reversal after climbing");
    check(first_step(up, 0) == 1, "first step up");
    RunRecord down = synthetic({10, 10, 9, 8, 8, 9, 10, 9}, locks);
    check(first_reversal(down, 0) == 5, "reversal after falling");
    check(first_step(down, 0) == -1, "first step down");
    RunRecord none = synthetic({10, 11, 12, 13, 14, 15, 16, 17}, locks);
    check(first_reversal(none, 0) < 0, "no reversal in a ramp");
}

void test_lock_code() {
    Figures figures = corner("linear");
    near(lock_code(figures, 800e6), (312.5 - 145) / 58 * 32, 1e-9, "lock code at 800 MHz");
    near(lock_code(figures, 400e6), (625.0 - 145) / 58 * 32, 1e-9, "lock code at 400 MHz");
    check(std::isnan(code_for_master_delay(figures, 100)), "below code 0 has no code");
    check(std::isnan(code_for_master_delay(figures, 5000)), "beyond code 511 has no code");

    // a master 11.6 ps slower than two table segments locks 3.2 codes lower
    figures.master_offset_ps = 11.6;
    near(lock_code(figures, 800e6), (312.5 - 145 - 5.8) / 58 * 32, 1e-9, "master offset");
}

// Closed loop

void check_lock_from_reset(const Figures& figures, double fref, double stop_ns,
                           const std::string& label) {
    RunOptions options;
    options.fref_hz = fref;
    options.stop_ns = stop_ns;
    RunRecord record = run_loop(figures, options);
    LockFigures lock = lock_figures(record, first_update_after(record, record.release_ns));
    check(lock.lock_held, label + ": lock held");
    near(lock.tail_mean_code, lock_code(figures, fref), 1.0, label + ": locks at the code");
}

void test_closed_loop_lock() {
    Figures figures = corner("linear");
    check_lock_from_reset(figures, 800e6, 4000, "800 MHz");
    check_lock_from_reset(figures, 400e6, 9000, "400 MHz");
}

void test_closed_loop_master_offset() {
    Figures figures = corner("linear");
    figures.master_offset_ps = 11.6;
    check_lock_from_reset(figures, 800e6, 4000, "master offset");
    check(lock_code(figures, 800e6) < lock_code(corner("linear"), 800e6) - 3,
          "master offset: the lock code moves down");
}

void test_closed_loop_latency() {
    Figures figures = corner("linear");

    // A climb from below lock peaks at code 93 plus the latency less one
    for (int extra = 0; extra <= 2; ++extra) {
        RunOptions options;
        options.fref_hz = 800e6;
        options.stop_ns = 600;
        options.start_code = 86;
        options.extra_latency = extra;
        RunRecord record = run_loop(figures, options);
        long reversal = first_reversal(record, record.start_update);
        check(reversal > 0, "a reversal is reached");
        if (reversal <= 0) continue;
        int peak = record.updates[reversal - 1].code;
        near(peak, 95 + extra, 0, "peak code for a latency of " + std::to_string(3 + extra));
        check(first_step(record, record.start_update) == 1, "first step up from below lock");
    }
}

void test_closed_loop_sign() {
    // With early taken from q the loop settles with the master at T
    // The start lies within sixteen updates of that point, so the run-length rule keeps tracking.
    Figures figures = corner("linear");
    figures.detector_early_below_lock = 0;
    RunOptions options;
    options.fref_hz = 800e6;
    options.stop_ns = 3000;
    options.start_code = 255;
    RunRecord record = run_loop(figures, options);
    LockFigures lock = lock_figures(record, record.start_update);
    near(lock.tail_mean_code, code_for_master_delay(figures, 1250), 1.0,
         "swapped sign settles at a master delay of T");
}

void test_closed_loop_startups() {
    // Slow cells at release raise the master delay by the bias factor
    Figures figures = corner("linear");
    figures.bias_start_factor = 2.0;
    figures.bias_start_tau_ns = 1000;
    RunOptions options;
    options.fref_hz = 800e6;
    options.stop_ns = 60;
    RunRecord record = run_loop(figures, options);
    const Update& first = record.updates.at(3);
    double factor = 1 + std::exp(-(first.time_ns - 20) / 1000);
    near(first.master_delay_ps, 2 * 145 * factor, 3.0, "master slowed by the bias start-up");

    // A tracking start is settled
    options.start_code = 0;
    record = run_loop(figures, options);
    near(record.updates.at(3).master_delay_ps, 290, 1e-6, "tracking start has settled cells");
}

void test_trace() {
    RunRecord record = synthetic({12, 13}, {0, 1});
    std::ostringstream text;
    write_trace(record, text);
    check(text.str() == "update,time_ns,code,lock,early\n0,20.0000,12,0,0\n1,30.0000,13,1,0\n",
          "trace CSV: " + text.str());
}

// Command line

int run_cli(const std::vector<std::string>& arguments, std::string& out, std::string& err) {
    std::ostringstream out_text, err_text;
    int status = model_main(arguments, out_text, err_text);
    out = out_text.str();
    err = err_text.str();
    return status;
}

void test_cli() {
    std::string out, err;
    std::string linear = case_path("figures_linear.txt");

    check(run_cli({"--figures", linear, "--fref", "8e8", "--stop-us", "4"}, out, err) == 0,
          "cold start runs: " + err);
    check(out.find("lock_time_us = ") != std::string::npos, "prints lock_time_us");
    check(out.find("lock_held = 1") != std::string::npos, "prints lock_held = 1");

    check(run_cli({"--figures", linear, "--fref", "8e8", "--stop-us", "1", "--start-code", "89"},
                  out, err) == 0,
          "tracking start runs: " + err);
    check(out.find("first_reversal_ns = 70.000") != std::string::npos,
          "first reversal seven updates after the start: " + out);
    check(out.find("first_step = 1") != std::string::npos, "first step up");

    check(run_cli({"--figures", case_path("no_such_figures.txt"), "--fref", "8e8"}, out, err) == 1,
          "missing figures file fails");
    check(err.find("can't open") != std::string::npos, "missing file is named");
    check(run_cli({"--fref", "8e8"}, out, err) == 2, "no figures option fails");
    check(run_cli({"--figures", linear, "--fref", "fast"}, out, err) == 2, "garbled fref fails");
    check(run_cli({"--figures", linear, "--fref", "8e8", "--bogus", "1"}, out, err) == 2,
          "unknown option fails");
    check(run_cli({"--figures", linear, "--fref", "8e8", "--stop-us", "0.2"}, out, err) == 1,
          "a run too short to lock fails");
    check(err.find("lock_time_us can't be formed") != std::string::npos, "says why");
}

// Logic bench rules

Case rule_case(RunOptions options) {
    Case test;
    test.name = "synthetic";
    test.figures = corner("linear");
    test.options = options;
    return test;
}

RunOptions at_800() {
    RunOptions options;
    options.fref_hz = 800e6;
    options.stop_ns = 5000;
    return options;
}

std::string judged(const Case& test, const RunRecord& run, const RunRecord* other = nullptr) {
    Verdict verdict;
    try {
        test.rule(test, run, other, verdict);
    } catch (const std::exception& error) {
        verdict.require(false, std::string("could not run: ") + error.what());
    }
    std::string failed;
    for (const std::string& text : verdict.failed) failed += text + "; ";
    return failed;
}

RunRecord locked_run(int unlocked, int locked, std::vector<int> dither) {
    std::vector<int> codes, locks;
    for (int n = 0; n < unlocked + locked; ++n) {
        codes.push_back(n < unlocked ? n * 92 / unlocked : dither[n % dither.size()]);
        locks.push_back(n >= unlocked);
    }
    return synthetic(codes, locks);
}

void test_rule_cold_start() {
    Case test = rule_case(at_800());
    test.rule = cold_start;

    // Lock rises at update 189 or 191, 1.89 or 1.91 us after release
    check(judged(test, locked_run(189, 50, {92, 93})).empty(), "lock at 1.89 us passes");
    check(judged(test, locked_run(201, 50, {92, 93})) == "lock time over 2 us; ",
          "lock at 2.01 us fails");
    check(judged(test, locked_run(100, 50, {96, 97})) == "locked away from the lock code; ",
          "lock three codes high fails");
    check(judged(test, locked_run(100, 50, {88, 89})) == "locked away from the lock code; ",
          "lock three codes low fails");
    RunRecord failed = locked_run(100, 50, {92, 93});
    failed.updates[5].cal_fail = true;
    check(judged(test, failed) == "cal_fail raised; ", "cal_fail in a cold start fails");
    check(judged(test, locked_run(100, 11, {92, 93})) == "lock not held; ",
          "eleven locked updates fail");
}

void test_rule_three_halves() {
    Case test = rule_case(at_800());
    test.rule = not_at_three_halves;
    test.options.stop_ns = 20000;
    double false_code = code_for_master_delay(test.figures, 1875);
    int low = static_cast<int>(std::floor(false_code));
    std::string failed = judged(test, locked_run(100, 50, {low, low + 1}));
    check(failed.find("locked with the master at 3T/2") != std::string::npos,
          "a lock at 3T/2 fails: " + failed);
    check(judged(test, locked_run(100, 50, {92, 93})).empty(), "a lock at T/2 passes");
}

RunRecord calibration_run(int reassertions, int final_code, int lock_at) {
    std::vector<int> codes(60, 300), locks(60, 0);
    codes.back() = final_code;
    if (lock_at >= 0) locks[lock_at] = 1;
    RunRecord record = synthetic(codes, locks);
    for (int n = 0; n < 60; ++n) {
        Update& update = record.updates[n];
        update.vctrl_preset = n < 3 || (reassertions >= 1 && n >= 20 && n < 23) ||
                              (reassertions >= 2 && n >= 40 && n < 43);
        update.cal_fail = n >= 20;
    }
    return record;
}

void test_rule_calibration() {
    Case test = rule_case(at_800());
    test.rule = calibration_fails;
    check(judged(test, calibration_run(1, 511, -1)).empty(), "one retry at 511 passes");
    check(judged(test, calibration_run(0, 511, -1)) ==
              "vctrl_preset reasserted 0 times, not exactly once; ",
          "no retry fails");
    check(judged(test, calibration_run(2, 511, -1)) ==
              "vctrl_preset reasserted 2 times, not exactly once; ",
          "two retries fail");
    check(judged(test, calibration_run(1, 510, -1)) == "code not left at 511; ",
          "ending off the rail fails");
    check(judged(test, calibration_run(1, 511, 30)) == "lock asserted; ", "a lock fails");
    RunRecord cleared = calibration_run(1, 511, -1);
    cleared.updates.back().cal_fail = false;
    check(judged(test, cleared) == "cal_fail not set at the end; ", "cal_fail cleared fails");

    test.rule = rail_without_lock;
    check(judged(test, calibration_run(1, 0, -1)).empty(), "a rail without lock passes");
    check(judged(test, calibration_run(1, 0, 30)) == "lock asserted on a rail; ",
          "a lock on the rail fails");
}

void test_rule_never_locks() {
    Case test = rule_case(at_800());
    test.rule = never_locks;
    check(judged(test, synthetic({1, 2, 1, 2}, {0, 0, 0, 0})).empty(), "no lock passes");
    check(judged(test, synthetic({1, 2, 1, 2}, {0, 0, 1, 0})) == "lock asserted; ",
          "one locked update fails");
}

void test_rule_latency() {
    Case test = rule_case(at_800());
    test.rule = latency_holds;
    check(judged(test, locked_run(100, 200, {91, 92, 93, 92})).empty(),
          "200 updates over two codes pass");
    check(judged(test, locked_run(100, 199, {91, 92, 93, 92})) == "lock held under 200 updates; ",
          "199 updates fail");
    check(judged(test, locked_run(100, 200, {90, 92, 94, 92})) ==
              "locked code spans over 3 codes; ",
          "a four-code span fails");
}

void test_rule_frequency_step() {
    RunOptions options = at_800();
    options.frequency_steps.push_back({1020, 400e6});
    Case test = rule_case(options);
    test.rule = relocks_after_step;

    // Lock at 800 MHz, loss at the step, relock at the 400 MHz code
    std::vector<int> codes, locks;
    for (int n = 0; n < 200; ++n) {
        codes.push_back(n < 100 ? 92 : n < 150 ? 92 + (n - 100) * 3 : 264 + n % 2);
        locks.push_back((n >= 50 && n < 110) || n >= 160);
    }
    check(judged(test, synthetic(codes, locks)).empty(), "loss then relock passes");
    std::vector<int> kept(200, 1);
    for (int n = 0; n < 50; ++n) kept[n] = 0;
    check(judged(test, synthetic(codes, kept)).find("lock never lost") != std::string::npos,
          "lock kept through the step fails");
    std::vector<int> stuck(200, 92);
    check(judged(test, synthetic(stuck, locks)).find("locked away") != std::string::npos,
          "relock at the old code fails");
}

void test_rule_reset() {
    RunOptions options = at_800();
    options.resets.push_back({1020, 1120});
    Case test = rule_case(options);
    test.rule = relocks_after_reset;

    std::vector<int> codes, locks;
    for (int n = 0; n < 300; ++n) {
        bool in_reset = n < 1 || (n >= 100 && n < 110);
        codes.push_back(in_reset ? 0 : n < 100 ? 92 + n % 2 : n < 150 ? (n - 110) * 2 : 92 + n % 2);
        locks.push_back(!in_reset && ((n >= 50 && n < 100) || n >= 180));
    }
    RunRecord run = synthetic(codes, locks);
    for (int n = 0; n < 300; ++n) {
        run.updates[n].reset = n < 1 || (n >= 100 && n < 110);
        run.updates[n].vctrl_preset = run.updates[n].reset;
    }
    check(judged(test, run, &run).empty(), "relock with reset values passes");

    RunRecord other = run;
    other.updates[120].code += 1;
    check(judged(test, run, &other) == "outputs depend on the random start; ",
          "a difference between random starts fails");
    RunRecord stuck = run;
    stuck.updates[105].lock = true;
    check(judged(test, stuck, &stuck) == "outputs off their reset values in reset; ",
          "lock high in reset fails");
    check(judged(test, run).find("could not run") != std::string::npos,
          "a missing second start can't pass");
}

void test_run_case() {
    Case test = rule_case(at_800());
    test.rule = relocks_after_reset;
    Verdict verdict = run_case(test, "");
    check(!verdict.pass() && verdict.failed.front().rfind("could not run", 0) == 0,
          "a case that can't run is a failure");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc > 1) cases_dir = argv[1];

    const std::vector<std::pair<const char*, std::function<void()>>> tests = {
        {"figures file is read", test_figures_read},
        {"figures file faults are rejected", test_figures_rejected},
        {"reference edges and frequency step", test_reference},
        {"segment table and interpolation", test_segment},
        {"bias start-up", test_bias_startup},
        {"fine regulation settling", test_fine_regulation},
        {"detector sign, offset and wrap", test_detector},
        {"divider count and load", test_divider},
        {"code register and bank latency", test_code_banks},
        {"logic wrapper reset, random start and preset", test_logic_port},
        {"lock figures", test_lock_figures},
        {"first reversal and first step", test_reversal},
        {"predicted lock code", test_lock_code},
        {"closed loop with a master offset", test_closed_loop_master_offset},
        {"closed loop locks at the known code", test_closed_loop_lock},
        {"closed loop latency", test_closed_loop_latency},
        {"closed loop with the detector sign swapped", test_closed_loop_sign},
        {"closed loop start-ups", test_closed_loop_startups},
        {"code trace", test_trace},
        {"command line", test_cli},
        {"bench rule: cold start", test_rule_cold_start},
        {"bench rule: not at 3T/2", test_rule_three_halves},
        {"bench rule: calibration failure and rails", test_rule_calibration},
        {"bench rule: never lock", test_rule_never_locks},
        {"bench rule: latency", test_rule_latency},
        {"bench rule: frequency step", test_rule_frequency_step},
        {"bench rule: reset while locked", test_rule_reset},
        {"bench case that can't run", test_run_case},
    };

    int count = 0;
    for (const auto& test : tests) {
        ++count;
        std::cout << "test " << count << ": " << test.first << std::endl;
        int before = failures;
        try {
            test.second();
        } catch (const std::exception& error) {
            ++failures;
            std::cout << "  FAIL: exception: " << error.what() << "\n";
        }
        if (failures == before) std::cout << "  ok\n";
    }
    std::cout << "tests = " << count << "\nchecks = " << checks << "\nfailures = " << failures
              << std::endl;
    return failures ? 1 : 0;
}
