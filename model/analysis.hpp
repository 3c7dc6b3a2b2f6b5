// Keesh loop run figures
#pragma once

#include "figures.hpp"
#include "loop.hpp"

namespace keesh {

constexpr long LOCK_HELD_UPDATES = 12;
constexpr double LOCK_DRIFT_CODES = 1.0;
constexpr int LOCK_TRAVEL_CODES = 4;

struct LockFigures {
    bool flag_low_first = false;
    long lock_update = -1;
    long held_updates = 0;
    double tail_mean_code = 0;
    double tail_drift_codes = 0;
    int tail_span_codes = 0;
    int travelled_codes = 0;
    bool lock_held = false;
};

LockFigures lock_figures(const RunRecord& record, long from_update);
double lock_time_us(const RunRecord& record, const LockFigures& figures);
long first_reversal(const RunRecord& record, long from_update);
int first_step(const RunRecord& record, long from_update);
long first_update_after(const RunRecord& record, double time_ns);

double code_for_master_delay(const Figures& figures, double master_delay_ps);
double lock_code(const Figures& figures, double fref_hz);

}  // namespace keesh
