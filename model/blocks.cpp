// Keesh loop blocks
#include "blocks.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace keesh {

Reference::Reference(double fref_hz) {
    if (!(fref_hz > 0)) throw std::invalid_argument("reference frequency must be positive");
    pieces_.push_back({0, 0.0, 1e12 / fref_hz});
}

void Reference::step_frequency(double time_ps, double fref_hz) {
    if (!(fref_hz > 0)) throw std::invalid_argument("reference frequency must be positive");
    const Piece& last = pieces_.back();
    if (time_ps < last.start_ps)
        throw std::invalid_argument("frequency steps must come in time order");

    // Start the new period at the first rise at or after the step
    long cycle = last.first_cycle +
                 static_cast<long>(std::ceil((time_ps - last.start_ps) / last.period_ps - 1e-9));
    double start = last.start_ps + static_cast<double>(cycle - last.first_cycle) * last.period_ps;
    pieces_.push_back({cycle, start, 1e12 / fref_hz});
}

const Reference::Piece& Reference::piece_for_cycle(long cycle) const {
    size_t n = pieces_.size() - 1;
    while (n > 0 && pieces_[n].first_cycle > cycle) --n;
    return pieces_[n];
}

double Reference::rise_ps(long cycle) const {
    const Piece& piece = piece_for_cycle(cycle);
    return piece.start_ps + static_cast<double>(cycle - piece.first_cycle) * piece.period_ps;
}

double Reference::fall_ps(long cycle) const {
    return rise_ps(cycle) + period_ps(cycle) / 2;
}

double Reference::period_ps(long cycle) const { return piece_for_cycle(cycle).period_ps; }

bool Reference::level(double time_ps) const {
    size_t n = pieces_.size() - 1;
    while (n > 0 && pieces_[n].start_ps > time_ps) --n;
    const Piece& piece = pieces_[n];
    double phase = time_ps - piece.start_ps;
    double within = phase - std::floor(phase / piece.period_ps) * piece.period_ps;
    return within < piece.period_ps / 2;
}

Segment::Segment(const Figures& figures) : rows_(figures.segment_delay) {}

double Segment::table_ps(int tap, int fine) const {
    size_t upper = 1;
    while (upper < rows_.size() - 1 && rows_[upper].fine < fine) ++upper;
    const DelayRow& low = rows_[upper - 1];
    const DelayRow& high = rows_[upper];
    double weight = static_cast<double>(fine - low.fine) / (high.fine - low.fine);
    return low.delay_ps[tap] + weight * (high.delay_ps[tap] - low.delay_ps[tap]);
}

double Segment::settled_delay_ps(int code) const { return delay_ps(code, 1.0, 1.0); }

double Segment::delay_ps(int code, double fine_scale, double bias_factor) const {
    if (code < 0 || code > CODE_MAX) throw std::out_of_range("segment code out of range");
    int tap = code / FINE_STEPS;
    int fine = code % FINE_STEPS;

    // Scale the fine part by the regulation's full-scale error
    double base = table_ps(tap, 0);
    double fine_ps = table_ps(tap, fine) - base;
    return (base + fine_ps * fine_scale) * bias_factor;
}

BiasStartup::BiasStartup(const Figures& figures, double release_ps, bool settled)
    : initial_factor_(figures.bias_start_factor),
      tau_ps_(figures.bias_start_tau_ns * 1e3),
      release_ps_(release_ps),
      settled_(settled) {}

double BiasStartup::factor(double time_ps) const {
    if (settled_) return 1.0;
    if (time_ps <= release_ps_) return initial_factor_;
    return 1.0 + (initial_factor_ - 1.0) * std::exp(-(time_ps - release_ps_) / tau_ps_);
}

FineRegulation::FineRegulation(const Figures& figures, bool settled)
    : start_error_(figures.fine_start_error_pct / 100.0),
      ratio_(figures.fine_settle_ratio),
      error_(settled ? 0.0 : start_error_),
      settled_(settled) {}

void FineRegulation::update(bool vctrl_preset) {
    if (settled_) return;
    error_ = vctrl_preset ? start_error_ : error_ * ratio_;
}

Detector::Detector(const Figures& figures)
    : offset_ps_(figures.detector_offset_ps),
      early_below_lock_(figures.detector_early_below_lock == 1) {}

bool Detector::master_under_lock(double master_rise_ps, const Reference& reference) const {
    // refb is low, so ref is high, when the master's edge lands before T/2 plus the offset
    return reference.level(master_rise_ps - offset_ps_);
}

bool Detector::early(double master_rise_ps, const Reference& reference) const {
    bool under = master_under_lock(master_rise_ps, reference);
    return under ? early_below_lock_ : !early_below_lock_;
}

Divider::Divider(const Figures& figures)
    : ratio_(figures.divider_ratio),
      load_cycle_(figures.load_cycle),
      delay_ps_(figures.divider_delay_ps) {}

CodeBanks::CodeBanks(const Figures& figures)
    : latency_{figures.code_latency_a, figures.code_latency_b, figures.code_latency_s} {
    for (auto& history : history_) history.push_back({std::numeric_limits<long>::min(), 0});
}

void CodeBanks::load(long edge, int code) {
    register_code_ = code;
    for (int segment = 0; segment < SEGMENTS; ++segment) {
        auto& history = history_[segment];
        history.push_back({edge + latency_[segment], code});

        // Keep a short history because edges in flight reach back at most a few cycles
        while (history.size() > 16) history.pop_front();
    }
}

int CodeBanks::code(SegmentId segment, long edge) const {
    const auto& history = history_[segment];
    for (auto entry = history.rbegin(); entry != history.rend(); ++entry)
        if (entry->first <= edge) return entry->second;
    throw std::logic_error("code asked for an edge older than the bank's history");
}

}  // namespace keesh
