// Keesh loop model
#pragma once

#include <string>
#include <vector>

#include "figures.hpp"

namespace keesh {

struct FrequencyStep {
    double time_ns;
    double fref_hz;
};

struct ResetPulse {
    double assert_ns;
    double release_ns;
};

struct RunOptions {
    double fref_hz = 0;
    double stop_ns = 0;
    double reset_release_ns = 20;

    // Tracking start from this code when it is 0 or more, with bias and vctrl settled
    int start_code = -1;

    std::vector<FrequencyStep> frequency_steps;
    std::vector<ResetPulse> resets;

    // Disturbances for the logic's cases
    int extra_latency = 0;
    double early_flip_probability = 0;
    bool early_toggle = false;
    double delay_scale = 1.0;
    double delay_add_ps = 0;

    unsigned noise_seed = 1;
    unsigned random_init_seed = 1;
};

// One row a clk_div rise, with the logic's outputs just after it
struct Update {
    long index;
    double time_ns;
    int code;
    bool lock;
    bool early;
    bool vctrl_preset;
    bool cal_fail;
    bool reset;
    double master_delay_ps;
    double slave_delay_ps;
    double period_ps;
};

struct RunRecord {
    std::vector<Update> updates;
    double release_ns = 0;
    double start_ns = -1;
    long start_update = -1;
};

Figures adjust_figures(const Figures& figures, double delay_scale, double delay_add_ps);
RunRecord run_loop(const Figures& figures, const RunOptions& options);
void write_trace(const RunRecord& record, std::ostream& output);

}  // namespace keesh
