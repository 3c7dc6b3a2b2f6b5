// Keesh model command line
#include "cli.hpp"

#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>

#include "analysis.hpp"
#include "figures.hpp"
#include "loop.hpp"

namespace keesh {

namespace {

const char* const USAGE =
    "usage: keesh_model --figures FILE --fref HZ [options]\n"
    "\n"
    "Runs the loop model from reset and prints lock_time_us, or with --start-code\n"
    "starts acquisition tracking at that code and prints the time to the first reversal.\n"
    "\n"
    "  --figures FILE      block figures of one corner\n"
    "  --fref HZ           reference frequency (400e6 to 800e6)\n"
    "  --stop-us US        length of the run (default 10)\n"
    "  --start-code N      tracking start at code N, bias and vctrl settled\n"
    "  --step-us US        time of a frequency step\n"
    "  --step-fref HZ      reference frequency after the step\n"
    "  --extra-latency N   updates of delay added to early (default 0)\n"
    "  --trace FILE        write the code trace as CSV (- for standard output)\n";

class UsageError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

double to_number(const std::string& name, const std::string& text) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw UsageError(name + " needs a number, not '" + text + "'");
    return value;
}

int to_integer(const std::string& name, const std::string& text) {
    double value = to_number(name, text);
    if (value != std::floor(value)) throw UsageError(name + " needs a whole number");
    return static_cast<int>(value);
}

void print(std::ostream& out, const char* name, double value, int digits) {
    out.setf(std::ios::fixed);
    out.precision(digits);
    out << name << " = " << value << "\n";
}

void print(std::ostream& out, const char* name, long value) {
    out << name << " = " << value << "\n";
}

void print_lock(std::ostream& out, const LockFigures& lock) {
    print(out, "lock_held", static_cast<long>(lock.lock_held));
    print(out, "lock_flag_low_first", static_cast<long>(lock.flag_low_first));
    print(out, "lock_update", lock.lock_update);
    print(out, "held_updates", lock.held_updates);
    print(out, "tail_mean_code", lock.tail_mean_code, 2);
    print(out, "tail_drift_codes", lock.tail_drift_codes, 2);
    print(out, "tail_span_codes", static_cast<long>(lock.tail_span_codes));
    print(out, "travelled_codes", static_cast<long>(lock.travelled_codes));
}

}  // namespace

int model_main(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err) {
    std::map<std::string, std::string> given;
    try {
        // Read the options
        for (size_t n = 0; n < arguments.size(); ++n) {
            const std::string& name = arguments[n];
            if (name == "--help" || name == "-h") {
                out << USAGE;
                return 0;
            }
            static const char* const known[] = {"--figures", "--fref", "--stop-us",
                                                "--start-code", "--step-us", "--step-fref",
                                                "--extra-latency", "--trace"};
            bool found = false;
            for (const char* option : known) found = found || name == option;
            if (!found) throw UsageError("unknown option '" + name + "'");
            if (n + 1 >= arguments.size()) throw UsageError(name + " needs a value");
            given[name] = arguments[++n];
        }
        if (!given.count("--figures")) throw UsageError("--figures is required");
        if (!given.count("--fref")) throw UsageError("--fref is required");
        if (given.count("--step-us") != given.count("--step-fref"))
            throw UsageError("--step-us and --step-fref go together");

        RunOptions options;
        options.fref_hz = to_number("--fref", given["--fref"]);
        if (options.fref_hz < 1e8 || options.fref_hz > 2e9)
            throw UsageError("--fref must be between 100 MHz and 2 GHz");
        options.stop_ns =
            1e3 * (given.count("--stop-us") ? to_number("--stop-us", given["--stop-us"]) : 10.0);
        if (given.count("--start-code")) {
            options.start_code = to_integer("--start-code", given["--start-code"]);
            if (options.start_code < 0 || options.start_code > CODE_MAX)
                throw UsageError("--start-code must be 0 to 511");
        }
        if (given.count("--step-us"))
            options.frequency_steps.push_back({1e3 * to_number("--step-us", given["--step-us"]),
                                               to_number("--step-fref", given["--step-fref"])});
        if (given.count("--extra-latency"))
            options.extra_latency = to_integer("--extra-latency", given["--extra-latency"]);

        // Run the loop
        Figures figures = read_figures(given["--figures"]);
        err << "keesh_model: " << figures.corner << " at " << options.fref_hz * 1e-6
            << " MHz for " << options.stop_ns * 1e-3 << " us\n";
        RunRecord record = run_loop(figures, options);
        if (record.updates.empty()) throw std::runtime_error("the run has no clk_div update");

        if (given.count("--trace")) {
            if (given["--trace"] == "-") {
                write_trace(record, out);
            } else {
                std::ofstream trace(given["--trace"]);
                if (!trace) throw std::runtime_error("can't write " + given["--trace"]);
                write_trace(record, trace);
            }
        }

        // Report the figures of the run
        const Update& last = record.updates.back();
        out << "corner = " << figures.corner << "\n";
        print(out, "fref_mhz", options.fref_hz * 1e-6, 3);
        print(out, "lock_code", lock_code(figures, options.fref_hz), 2);
        print(out, "final_code", static_cast<long>(last.code));
        print(out, "cal_fail", static_cast<long>(last.cal_fail));
        print(out, "slave_error_ps", last.slave_delay_ps - last.period_ps / 4, 2);

        if (options.start_code < 0) {
            long release = first_update_after(record, record.release_ns);
            if (release < 0) throw std::runtime_error("no update after reset release");
            LockFigures lock = lock_figures(record, release);
            print_lock(out, lock);
            if (lock.lock_update < 0) {
                err << "keesh_model: lock is not asserted at the end of the run, so "
                       "lock_time_us can't be formed\n";
                return 1;
            }
            print(out, "lock_time_us", lock_time_us(record, lock), 4);
            return 0;
        }

        if (record.start_update < 0) throw std::runtime_error("the code preset was never taken");
        LockFigures lock = lock_figures(record, record.start_update);
        print_lock(out, lock);
        print(out, "start_ns", record.start_ns, 3);
        print(out, "first_step", static_cast<long>(first_step(record, record.start_update)));
        long reversal = first_reversal(record, record.start_update);
        if (reversal < 0) {
            err << "keesh_model: the code never reverses, so first_reversal_ns can't be formed\n";
            return 1;
        }
        print(out, "first_reversal_updates", reversal - record.start_update);
        print(out, "first_reversal_ns", record.updates[reversal].time_ns - record.start_ns, 3);
        return 0;
    } catch (const UsageError& error) {
        err << "keesh_model: " << error.what() << "\n" << USAGE;
        return 2;
    } catch (const std::exception& error) {
        err << "keesh_model: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace keesh
