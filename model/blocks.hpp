// Keesh loop blocks
#pragma once

#include <deque>
#include <utility>
#include <vector>

#include "figures.hpp"

namespace keesh {

// Reference clock
// Edge n of the run is the rise of cycle n / 2 when n is even and its fall when n is odd.
class Reference {
  public:
    explicit Reference(double fref_hz);

    void step_frequency(double time_ps, double fref_hz);

    double rise_ps(long cycle) const;
    double fall_ps(long cycle) const;
    double period_ps(long cycle) const;
    bool level(double time_ps) const;

  private:
    struct Piece {
        long first_cycle;
        double start_ps;
        double period_ps;
    };

    const Piece& piece_for_cycle(long cycle) const;

    std::vector<Piece> pieces_;
};

inline long rise_edge(long cycle) { return 2 * cycle; }
inline long fall_edge(long cycle) { return 2 * cycle + 1; }

// Segment delay from the table
class Segment {
  public:
    explicit Segment(const Figures& figures);

    double settled_delay_ps(int code) const;
    double delay_ps(int code, double fine_scale, double bias_factor) const;

  private:
    double table_ps(int tap, int fine) const;

    std::vector<DelayRow> rows_;
};

// Bias start-up
class BiasStartup {
  public:
    BiasStartup(const Figures& figures, double release_ps, bool settled);

    double factor(double time_ps) const;

  private:
    double initial_factor_;
    double tau_ps_;
    double release_ps_;
    bool settled_;
};

// Fine regulation
class FineRegulation {
  public:
    FineRegulation(const Figures& figures, bool settled);

    void update(bool vctrl_preset);
    double scale() const { return 1.0 + error_; }
    double error_pct() const { return 100.0 * error_; }

  private:
    double start_error_;
    double ratio_;
    double error_;
    bool settled_;
};

// Bang-bang detector
class Detector {
  public:
    explicit Detector(const Figures& figures);

    bool master_under_lock(double master_rise_ps, const Reference& reference) const;
    bool early(double master_rise_ps, const Reference& reference) const;

  private:
    double offset_ps_;
    bool early_below_lock_;
};

// Divide-by-8 and load
class Divider {
  public:
    explicit Divider(const Figures& figures);

    bool clk_div_rises(long cycle) const { return cycle % ratio_ == 0; }
    bool clk_div_falls(long cycle) const { return cycle % ratio_ == ratio_ / 2; }
    bool loads(long cycle) const { return cycle % ratio_ == load_cycle_; }
    double delay_ps() const { return delay_ps_; }
    int ratio() const { return ratio_; }

  private:
    int ratio_;
    int load_cycle_;
    double delay_ps_;
};

// Code register and segment banks
enum SegmentId { SEGMENT_A = 0, SEGMENT_B = 1, SEGMENT_S = 2, SEGMENTS = 3 };

class CodeBanks {
  public:
    explicit CodeBanks(const Figures& figures);

    void load(long edge, int code);
    int register_code() const { return register_code_; }
    int code(SegmentId segment, long edge) const;

  private:
    int latency_[SEGMENTS];
    int register_code_ = 0;
    std::deque<std::pair<long, int>> history_[SEGMENTS];
};

}  // namespace keesh
