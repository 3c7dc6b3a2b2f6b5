// Keesh logic bench cases
#include "logic_cases.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

#include "analysis.hpp"
#include "blocks.hpp"

namespace keesh {

namespace {

constexpr double LOCK_TIME_MAX_US = 2.0;
constexpr double LOCK_CODE_TOLERANCE = 2.0;
constexpr long LATENCY_HELD_UPDATES = 200;
constexpr int DITHER_SPAN_MAX = 3;
constexpr double NOISE_FLIP_PROBABILITY = 1.0 / 6.0;
constexpr double SHORT_RANGE_SCALE = 0.35;
constexpr double SLOW_CELLS_ADD_PS = 250;
constexpr double SLOW_BIAS_FACTOR = 3.0;
constexpr double SLOW_BIAS_TAU_NS = 75;
constexpr int STRIDE_BOUNDARY_CODE = 3 * FINE_STEPS + 2;

std::string number(double value, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

long release_update(const RunRecord& record) {
    long update = first_update_after(record, record.release_ns);
    if (update < 0) throw std::runtime_error("no update after reset release");
    return update;
}

long first_lock(const RunRecord& record, long from) {
    for (size_t n = from; n < record.updates.size(); ++n)
        if (record.updates[n].lock) return static_cast<long>(n);
    return -1;
}

int preset_reassertions(const RunRecord& record, long from) {
    int count = 0;
    bool released = false;
    for (size_t n = from; n < record.updates.size(); ++n) {
        const Update& update = record.updates[n];
        if (released && update.vctrl_preset && !record.updates[n - 1].vctrl_preset) ++count;
        if (!update.vctrl_preset) released = true;
    }
    return count;
}

Figures effective_figures(const Case& test) {
    return adjust_figures(test.figures, test.options.delay_scale, test.options.delay_add_ps);
}

void locks_at(const Case& test, const RunRecord& record, long from, double fref_hz,
              Verdict& verdict) {
    LockFigures lock = lock_figures(record, from);
    double target = lock_code(effective_figures(test), fref_hz);
    verdict.detail << "lock_held " << lock.lock_held;
    if (lock.lock_update < 0) {
        verdict.detail << ", no lock at the end";
        verdict.require(false, "lock not held");
        return;
    }
    verdict.detail << ", tail mean " << number(lock.tail_mean_code, 2) << " against "
                   << number(target, 2) << ", span " << lock.tail_span_codes << ", held "
                   << lock.held_updates;
    verdict.require(lock.lock_held, "lock not held");
    verdict.require(std::fabs(lock.tail_mean_code - target) <= LOCK_CODE_TOLERANCE,
                    "locked away from the lock code");
}

RunOptions run_at(double fref_hz, double stop_us) {
    RunOptions options;
    options.fref_hz = fref_hz;
    options.stop_ns = stop_us * 1e3;
    return options;
}

}  // namespace

// Rules

void cold_start(const Case& test, const RunRecord& run, const RunRecord*, Verdict& verdict) {
    long from = release_update(run);
    locks_at(test, run, from, test.options.fref_hz, verdict);
    LockFigures lock = lock_figures(run, from);
    if (lock.lock_update >= 0) {
        double time = lock_time_us(run, lock);
        verdict.detail << ", lock_time_us " << number(time, 3);
        verdict.require(time <= LOCK_TIME_MAX_US, "lock time over 2 us");
    }
    bool cal_fail = false;
    for (const Update& update : run.updates) cal_fail = cal_fail || update.cal_fail;
    verdict.require(!cal_fail, "cal_fail raised");
}

void not_at_three_halves(const Case& test, const RunRecord& run, const RunRecord* other,
                         Verdict& verdict) {
    cold_start(test, run, other, verdict);
    LockFigures lock = lock_figures(run, release_update(run));
    double period = 1e12 / test.options.fref_hz;
    double false_code = code_for_master_delay(effective_figures(test),
                                              1.5 * period + test.figures.detector_offset_ps -
                                                  test.figures.master_offset_ps);
    verdict.detail << ", 3T/2 code " << number(false_code, 2);
    verdict.require(lock.lock_update < 0 || std::isnan(false_code) ||
                        std::fabs(lock.tail_mean_code - false_code) > LOCK_CODE_TOLERANCE,
                    "locked with the master at 3T/2");
}

void calibration_fails(const Case&, const RunRecord& run, const RunRecord*, Verdict& verdict) {
    long from = release_update(run);
    const Update& last = run.updates.back();
    int retries = preset_reassertions(run, from);
    long lock = first_lock(run, from);
    verdict.detail << "cal_fail " << last.cal_fail << ", retries " << retries << ", final code "
                   << last.code << ", first lock at update " << lock;
    verdict.require(last.cal_fail, "cal_fail not set at the end");
    verdict.require(retries == 1, "vctrl_preset reasserted " + std::to_string(retries) +
                                      " times, not exactly once");
    verdict.require(last.code == CODE_MAX, "code not left at 511");
    verdict.require(lock < 0, "lock asserted");
}

void rail_without_lock(const Case&, const RunRecord& run, const RunRecord*, Verdict& verdict) {
    long from = release_update(run);
    const Update& last = run.updates.back();
    long lock = first_lock(run, from);
    verdict.detail << "cal_fail " << last.cal_fail << ", final code " << last.code
                   << ", first lock at update " << lock;
    verdict.require(last.cal_fail, "cal_fail not set at the end");
    verdict.require(lock < 0, "lock asserted on a rail");
}

void never_locks(const Case&, const RunRecord& run, const RunRecord*, Verdict& verdict) {
    long lock = first_lock(run, release_update(run));
    verdict.detail << "first lock at update " << lock;
    verdict.require(lock < 0, "lock asserted");
}

void latency_holds(const Case& test, const RunRecord& run, const RunRecord*, Verdict& verdict) {
    long from = release_update(run);
    locks_at(test, run, from, test.options.fref_hz, verdict);
    LockFigures lock = lock_figures(run, from);
    if (lock.lock_update < 0) return;
    verdict.require(lock.held_updates >= LATENCY_HELD_UPDATES, "lock held under 200 updates");
    verdict.require(lock.tail_span_codes <= DITHER_SPAN_MAX, "locked code spans over 3 codes");
}

void relocks_after_step(const Case& test, const RunRecord& run, const RunRecord*,
                        Verdict& verdict) {
    if (test.options.frequency_steps.empty()) throw std::logic_error("the case has no step");
    const FrequencyStep& step = test.options.frequency_steps.front();
    long at_step = first_update_after(run, step.time_ns);
    if (at_step <= 0) throw std::runtime_error("no update after the frequency step");
    bool locked_before = run.updates[at_step - 1].lock;
    bool lost = false;
    for (size_t n = at_step; n < run.updates.size(); ++n) lost = lost || !run.updates[n].lock;
    verdict.detail << "locked before " << locked_before << ", lost " << lost << ", ";
    verdict.require(locked_before, "not locked before the step");
    verdict.require(lost, "lock never lost after the step");
    locks_at(test, run, at_step, step.fref_hz, verdict);
}

void relocks_after_reset(const Case& test, const RunRecord& run, const RunRecord* other,
                         Verdict& verdict) {
    if (test.options.resets.empty()) throw std::logic_error("the case has no reset pulse");
    if (!other) throw std::logic_error("the case needs a run from a second random start");
    const ResetPulse& pulse = test.options.resets.front();
    long at_assert = first_update_after(run, pulse.assert_ns);
    long at_release = first_update_after(run, pulse.release_ns);
    if (at_assert <= 0 || at_release <= at_assert)
        throw std::runtime_error("no update inside the reset pulse");

    // Check the reset values on every clock in reset
    int wrong = 0;
    for (const Update& update : run.updates)
        if (update.reset &&
            (update.code != 0 || update.lock || update.cal_fail || !update.vctrl_preset))
            ++wrong;

    // Compare with the run from another random start
    if (other->updates.size() != run.updates.size())
        throw std::runtime_error("the two random starts give runs of different lengths");
    long differ = -1;
    for (size_t n = 0; n < run.updates.size() && differ < 0; ++n) {
        const Update& a = run.updates[n];
        const Update& b = other->updates[n];
        if (a.code != b.code || a.lock != b.lock || a.cal_fail != b.cal_fail ||
            a.vctrl_preset != b.vctrl_preset)
            differ = static_cast<long>(n);
    }

    bool locked_before = run.updates[at_assert - 1].lock;
    verdict.detail << "locked before " << locked_before << ", updates in reset off their "
                   << "reset values " << wrong << ", first update that differs between "
                   << "random starts " << differ << ", ";
    verdict.require(locked_before, "not locked before the reset");
    verdict.require(wrong == 0, "outputs off their reset values in reset");
    verdict.require(differ < 0, "outputs depend on the random start");
    locks_at(test, run, at_release, test.options.fref_hz, verdict);
}

// Cases

std::vector<Case> build_cases(const Corners& corners) {
    std::vector<Case> cases;
    for (const auto& entry : corners) {
        const std::string& corner = entry.first;
        const Figures& figures = entry.second;

        cases.push_back({"cold_start_400_" + corner, figures, run_at(400e6, 12), cold_start});
        cases.push_back({"cold_start_800_" + corner, figures, run_at(800e6, 6), cold_start});

        // Shorten the table so the master can't reach half a period at 400 MHz
        RunOptions short_range = run_at(400e6, 8);
        short_range.delay_scale = SHORT_RANGE_SCALE;
        cases.push_back({"cal_fail_" + corner, figures, short_range, calibration_fails});

        RunOptions noisy_top = short_range;
        noisy_top.early_flip_probability = NOISE_FLIP_PROBABILITY;
        noisy_top.noise_seed = 11;
        cases.push_back({"noisy_rail_511_" + corner, figures, noisy_top, rail_without_lock});

        // Lengthen the table so the master is past half a period at code 0 at 800 MHz
        RunOptions noisy_bottom = run_at(800e6, 6);
        noisy_bottom.delay_add_ps = SLOW_CELLS_ADD_PS;
        noisy_bottom.early_flip_probability = NOISE_FLIP_PROBABILITY;
        noisy_bottom.noise_seed = 13;
        cases.push_back({"noisy_rail_0_" + corner, figures, noisy_bottom, rail_without_lock});

        RunOptions toggling = run_at(800e6, 6);
        toggling.early_toggle = true;
        cases.push_back({"toggling_early_" + corner, figures, toggling, never_locks});

        for (int latency = 3; latency <= 5; ++latency) {
            RunOptions slow_loop = run_at(800e6, 5);
            slow_loop.extra_latency = latency - 3;
            cases.push_back({"latency_" + std::to_string(latency) + "_" + corner, figures,
                             slow_loop, latency_holds});
        }

        RunOptions stepped = run_at(800e6, 12);
        stepped.frequency_steps.push_back({3000, 400e6});
        cases.push_back({"frequency_step_" + corner, figures, stepped, relocks_after_step});

        RunOptions reset = run_at(800e6, 7);
        reset.resets.push_back({3000, 3100});
        cases.push_back(
            {"reset_while_locked_" + corner, figures, reset, relocks_after_reset, true});
    }

    for (const auto& entry : corners) {
        if (entry.first != "ss") continue;

        // Slow the bias, so a search started early could lock at 3T/2
        Figures slow_bias = entry.second;
        slow_bias.bias_start_factor = SLOW_BIAS_FACTOR;
        slow_bias.bias_start_tau_ns = SLOW_BIAS_TAU_NS;
        cases.push_back({"cold_start_800_ss_slow_bias", slow_bias, run_at(800e6, 6),
                         not_at_three_halves});

        // Scale the table so the lock lies just above the second stride's first trial
        RunOptions boundary = run_at(800e6, 6);
        double master = 2 * Segment(entry.second).settled_delay_ps(STRIDE_BOUNDARY_CODE);
        boundary.delay_scale =
            (0.5e12 / boundary.fref_hz + entry.second.detector_offset_ps -
             entry.second.master_offset_ps) / master;
        cases.push_back({"stride_boundary_800_ss", entry.second, boundary, cold_start});
    }
    return cases;
}

Verdict run_case(const Case& test, const std::string& trace_dir) {
    Verdict verdict;
    try {
        RunRecord run = run_loop(test.figures, test.options);
        if (run.updates.empty()) throw std::runtime_error("the run has no update");
        if (!trace_dir.empty()) {
            std::ofstream trace(trace_dir + "/" + test.name + ".csv");
            if (!trace) throw std::runtime_error("can't write a trace in " + trace_dir);
            write_trace(run, trace);
        }

        RunRecord other;
        if (test.second_start) {
            RunOptions options = test.options;
            options.random_init_seed = test.options.random_init_seed + 1;
            other = run_loop(test.figures, options);
        }
        test.rule(test, run, test.second_start ? &other : nullptr, verdict);
    } catch (const std::exception& error) {
        verdict.require(false, std::string("could not run: ") + error.what());
    }
    return verdict;
}

}  // namespace keesh
