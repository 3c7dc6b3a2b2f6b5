// Keesh block figures
#pragma once

#include <array>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace keesh {

constexpr int TAPS = 16;
constexpr int FINE_STEPS = 32;
constexpr int CODE_MAX = TAPS * FINE_STEPS - 1;

class FiguresError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

struct DelayRow {
    int fine;
    std::array<double, TAPS> delay_ps;
};

struct Figures {
    std::string source;
    std::string corner;

    std::vector<DelayRow> segment_delay;

    double bias_start_factor = 0;
    double bias_start_tau_ns = 0;

    double fine_start_error_pct = 0;
    double fine_settle_ratio = 0;

    double detector_offset_ps = 0;
    double master_offset_ps = 0;
    int detector_early_below_lock = 0;

    int divider_ratio = 0;
    double divider_delay_ps = 0;
    int load_cycle = 0;

    int code_latency_a = 0;
    int code_latency_b = 0;
    int code_latency_s = 0;
};

Figures parse_figures(std::istream& input, const std::string& source);
Figures read_figures(const std::string& path);

}  // namespace keesh
