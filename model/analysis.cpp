// Keesh loop run figures
#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "blocks.hpp"

namespace keesh {

LockFigures lock_figures(const RunRecord& record, long from_update) {
    const std::vector<Update>& updates = record.updates;
    LockFigures figures;
    long count = static_cast<long>(updates.size());
    if (from_update < 0 || from_update >= count)
        throw std::invalid_argument("lock figures asked from an update outside the run");
    if (!updates.back().lock) return figures;

    // Find the last stretch of lock that reaches the end
    long first = count - 1;
    while (first > from_update && updates[first - 1].lock) --first;
    figures.lock_update = first;
    figures.held_updates = count - first;
    int lowest = updates[from_update].code, highest = lowest;
    for (long n = from_update; n < first; ++n) {
        if (!updates[n].lock) figures.flag_low_first = true;
        lowest = std::min(lowest, updates[n].code);
        highest = std::max(highest, updates[n].code);
    }
    figures.travelled_codes = highest - lowest;

    // Compare the halves of the locked tail
    long half = figures.held_updates / 2;
    double early_sum = 0, late_sum = 0, sum = 0;
    int low = updates[first].code, high = low;
    for (long n = 0; n < figures.held_updates; ++n) {
        int code = updates[first + n].code;
        sum += code;
        if (n < half) early_sum += code;
        if (n >= figures.held_updates - half) late_sum += code;
        low = std::min(low, code);
        high = std::max(high, code);
    }
    figures.tail_mean_code = sum / static_cast<double>(figures.held_updates);
    figures.tail_span_codes = high - low;
    figures.tail_drift_codes = half > 0 ? std::fabs(late_sum - early_sum) / half : 0.0;
    figures.lock_held = figures.flag_low_first && figures.held_updates >= LOCK_HELD_UPDATES &&
                        figures.tail_drift_codes <= LOCK_DRIFT_CODES &&
                        figures.travelled_codes >= LOCK_TRAVEL_CODES;
    return figures;
}

double lock_time_us(const RunRecord& record, const LockFigures& figures) {
    if (figures.lock_update < 0) throw std::invalid_argument("no lock to time");
    return (record.updates[figures.lock_update].time_ns - record.release_ns) * 1e-3;
}

long first_reversal(const RunRecord& record, long from_update) {
    const std::vector<Update>& updates = record.updates;
    int previous = updates.at(from_update).code;
    int direction = 0;
    for (size_t n = from_update + 1; n < updates.size(); ++n) {
        int code = updates[n].code;
        if (code == previous) continue;
        int step = code > previous ? 1 : -1;
        if (direction != 0 && step != direction) return static_cast<long>(n);
        direction = step;
        previous = code;
    }
    return -1;
}

int first_step(const RunRecord& record, long from_update) {
    const std::vector<Update>& updates = record.updates;
    int start = updates.at(from_update).code;
    for (size_t n = from_update + 1; n < updates.size(); ++n)
        if (updates[n].code != start) return updates[n].code > start ? 1 : -1;
    return 0;
}

long first_update_after(const RunRecord& record, double time_ns) {
    for (const Update& update : record.updates)
        if (update.time_ns >= time_ns) return update.index;
    return -1;
}

double code_for_master_delay(const Figures& figures, double master_delay_ps) {
    Segment segment(figures);

    // Interpolate between the codes on either side of the target
    double below = 2 * segment.settled_delay_ps(0);
    if (master_delay_ps < below) return std::numeric_limits<double>::quiet_NaN();
    for (int code = 1; code <= CODE_MAX; ++code) {
        double above = 2 * segment.settled_delay_ps(code);
        if (above >= master_delay_ps && above > below)
            return code - 1 + (master_delay_ps - below) / (above - below);
        below = above;
    }
    return std::numeric_limits<double>::quiet_NaN();
}

double lock_code(const Figures& figures, double fref_hz) {
    return code_for_master_delay(
        figures, 0.5e12 / fref_hz + figures.detector_offset_ps - figures.master_offset_ps);
}

}  // namespace keesh
