// Keesh loop model
#include "loop.hpp"

#include <cstdio>
#include <deque>
#include <ostream>
#include <queue>
#include <random>
#include <stdexcept>

#include "blocks.hpp"
#include "logic_port.hpp"

namespace keesh {

namespace {

// Events at the same time run in this order, so the logic samples early before a detector
// decision at the same instant changes it.
enum class Kind { reset_assert, reset_release, clk_fall, clk_rise, ref_fall, ref_rise, a_rise, master_rise };

struct Event {
    double time_ps;
    Kind kind;
    long sequence;
    long cycle;
};

struct Later {
    bool operator()(const Event& a, const Event& b) const {
        if (a.time_ps != b.time_ps) return a.time_ps > b.time_ps;
        if (a.kind != b.kind) return a.kind > b.kind;
        return a.sequence > b.sequence;
    }
};

class LoopModel {
  public:
    LoopModel(const Figures& figures, const RunOptions& options)
        : options_(options),
          figures_(adjust_figures(figures, options.delay_scale, options.delay_add_ps)),
          reference_(options.fref_hz),
          segment_(figures_),
          bias_(figures_, options.reset_release_ns * 1e3, options.start_code >= 0),
          regulation_(figures_, options.start_code >= 0),
          detector_(figures_),
          divider_(figures_),
          banks_(figures_),
          logic_(options.random_init_seed),
          noise_(options.noise_seed) {
        if (options.start_code > CODE_MAX) throw std::invalid_argument("start code over 511");
        if (options.extra_latency < 0) throw std::invalid_argument("negative extra latency");
        for (const FrequencyStep& step : options.frequency_steps)
            reference_.step_frequency(step.time_ns * 1e3, step.fref_hz);
    }

    RunRecord run() {
        record_.release_ns = options_.reset_release_ns;
        stop_ps_ = options_.stop_ns * 1e3;

        // Schedule reset and the first reference edge
        schedule(0.0, Kind::reset_assert, 0);
        schedule(options_.reset_release_ns * 1e3, Kind::reset_release, 0);
        for (const ResetPulse& pulse : options_.resets) {
            if (pulse.release_ns <= pulse.assert_ns)
                throw std::invalid_argument("reset pulse releases before it is asserted");
            schedule(pulse.assert_ns * 1e3, Kind::reset_assert, 0);
            schedule(pulse.release_ns * 1e3, Kind::reset_release, 0);
        }
        schedule(reference_.rise_ps(0), Kind::ref_rise, 0);

        while (!events_.empty() && events_.top().time_ps <= stop_ps_) {
            Event event = events_.top();
            events_.pop();
            handle(event);
        }
        return record_;
    }

  private:
    void schedule(double time_ps, Kind kind, long cycle) {
        events_.push({time_ps, kind, sequence_++, cycle});
    }

    void handle(const Event& event) {
        switch (event.kind) {
            case Kind::reset_assert:
                reset_ = true;
                logic_.set_reset(true);
                break;
            case Kind::reset_release:
                reset_ = false;
                rises_since_release_ = 0;
                logic_.set_reset(false);
                break;
            case Kind::clk_rise:
                clock_rise(event.time_ps, event.cycle);
                break;
            case Kind::clk_fall:
                logic_.clock_fall();
                break;
            case Kind::ref_rise:
                reference_rise(event.time_ps, event.cycle);
                break;
            case Kind::ref_fall:
                if (divider_.loads(event.cycle))
                    banks_.load(fall_edge(event.cycle), logic_.outputs().code);
                break;
            case Kind::a_rise:
                segment_b(event.time_ps, event.cycle);
                break;
            case Kind::master_rise:
                detect(event.time_ps, event.cycle);
                break;
        }
    }

    double delay_ps(SegmentId segment, long cycle, double time_ps) const {
        int code = banks_.code(segment, rise_edge(cycle));
        return segment_.delay_ps(code, regulation_.scale(), bias_.factor(time_ps));
    }

    void reference_rise(double time_ps, long cycle) {
        schedule(reference_.fall_ps(cycle), Kind::ref_fall, cycle);
        schedule(reference_.rise_ps(cycle + 1), Kind::ref_rise, cycle + 1);

        // Drive segments A and S
        schedule(time_ps + delay_ps(SEGMENT_A, cycle, time_ps), Kind::a_rise, cycle);
        slave_delay_ps_ = delay_ps(SEGMENT_S, cycle, time_ps);

        // Divide by eight
        if (divider_.clk_div_rises(cycle))
            schedule(time_ps + divider_.delay_ps(), Kind::clk_rise, cycle);
        if (divider_.clk_div_falls(cycle))
            schedule(time_ps + divider_.delay_ps(), Kind::clk_fall, cycle);
    }

    // B's own delay in the master differs from the table's by the master's measured offset
    void segment_b(double time_ps, long cycle) {
        schedule(time_ps + delay_ps(SEGMENT_B, cycle, time_ps) + figures_.master_offset_ps,
                 Kind::master_rise, cycle);
    }

    void detect(double time_ps, long cycle) {
        master_delay_ps_ = time_ps - reference_.rise_ps(cycle);
        bool early = detector_.early(time_ps, reference_);
        if (options_.early_flip_probability > 0) {
            double draw = static_cast<double>(noise_() >> 8) / 16777216.0;
            if (draw < options_.early_flip_probability) early = !early;
        }
        detector_early_ = early;
    }

    bool early_for_logic() {
        if (options_.early_toggle) {
            toggle_ = !toggle_;
            return toggle_;
        }

        // Delay early by whole clk_div cycles for a longer loop latency
        pipeline_.push_back(detector_early_);
        bool early = pipeline_.front();
        if (static_cast<int>(pipeline_.size()) > options_.extra_latency) pipeline_.pop_front();
        return early;
    }

    void clock_rise(double time_ps, long cycle) {
        LogicOutputs before = logic_.outputs();
        regulation_.update(before.vctrl_preset);
        bool early = early_for_logic();

        // Preset the code once writes are taken after the first release
        if (!reset_) ++rises_since_release_;
        bool tracking_start = options_.start_code >= 0;
        if (tracking_start && !preset_issued_ && !reset_ &&
            rises_since_release_ == LogicPort::WRITE_READY_EDGE) {
            logic_.preset_code(options_.start_code);
            preset_issued_ = true;
        }

        int address = logic_.clock_rise(early);
        long index = static_cast<long>(record_.updates.size());
        if (tracking_start && address == LogicPort::ADDR_CODE_LOW && record_.start_update < 0) {
            record_.start_update = index;
            record_.start_ns = time_ps * 1e-3;
        }

        LogicOutputs after = logic_.outputs();
        record_.updates.push_back({index, time_ps * 1e-3, after.code, after.lock, early,
                                   after.vctrl_preset, after.cal_fail, reset_, master_delay_ps_,
                                   slave_delay_ps_, reference_.period_ps(cycle)});
    }

    RunOptions options_;
    Figures figures_;
    Reference reference_;
    Segment segment_;
    BiasStartup bias_;
    FineRegulation regulation_;
    Detector detector_;
    Divider divider_;
    CodeBanks banks_;
    LogicPort logic_;
    std::mt19937 noise_;

    std::priority_queue<Event, std::vector<Event>, Later> events_;
    long sequence_ = 0;
    double stop_ps_ = 0;

    bool reset_ = false;
    long rises_since_release_ = 0;
    bool preset_issued_ = false;
    bool detector_early_ = false;
    bool toggle_ = false;
    std::deque<bool> pipeline_;
    double master_delay_ps_ = 0;
    double slave_delay_ps_ = 0;

    RunRecord record_;
};

}  // namespace

Figures adjust_figures(const Figures& figures, double delay_scale, double delay_add_ps) {
    if (!(delay_scale > 0)) throw std::invalid_argument("delay scale must be positive");
    Figures adjusted = figures;
    for (DelayRow& row : adjusted.segment_delay)
        for (double& delay : row.delay_ps) {
            delay = delay * delay_scale + delay_add_ps;
            if (!(delay > 0)) throw std::invalid_argument("adjusted segment delay is not positive");
        }
    return adjusted;
}

RunRecord run_loop(const Figures& figures, const RunOptions& options) {
    if (!(options.fref_hz > 0)) throw std::invalid_argument("fref must be positive");
    if (!(options.stop_ns > options.reset_release_ns))
        throw std::invalid_argument("the run must end after reset is released");
    LoopModel model(figures, options);
    return model.run();
}

void write_trace(const RunRecord& record, std::ostream& output) {
    output << "update,time_ns,code,lock,early\n";
    char line[96];
    for (const Update& update : record.updates) {
        std::snprintf(line, sizeof line, "%ld,%.4f,%d,%d,%d\n", update.index, update.time_ns,
                      update.code, update.lock ? 1 : 0, update.early ? 1 : 0);
        output << line;
    }
}

}  // namespace keesh
