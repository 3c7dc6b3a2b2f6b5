// Keesh logic wrapper
#pragma once

#include <deque>
#include <memory>
#include <utility>

namespace keesh {

struct LogicOutputs {
    int code = 0;
    bool vctrl_preset = false;
    bool lock = false;
    bool cal_fail = false;
};

// Verilated keesh_logic behind the port widths and register map of one logic revision
class LogicPort {
  public:
    // Register addresses
    static constexpr int ADDR_CONTROL = 0;
    static constexpr int ADDR_BIAS_WAIT = 1;
    static constexpr int ADDR_STRIDE = 2;
    static constexpr int ADDR_SEARCH_WAIT = 3;
    static constexpr int ADDR_FINE_SETTLING = 4;
    static constexpr int ADDR_ACQUIRE = 5;
    static constexpr int ADDR_TRACK = 6;
    static constexpr int ADDR_WINDOW = 7;
    static constexpr int ADDR_GAP = 8;
    static constexpr int ADDR_STATUS = 9;
    static constexpr int ADDR_CODE_LOW = 10;
    static constexpr int ADDR_CODE_HIGH = 11;
    static constexpr int ADDRESS_BITS = 4;

    // The first clk_div rise after rst_n rises at which a register write is taken
    static constexpr int WRITE_READY_EDGE = 3;

    explicit LogicPort(unsigned random_init_seed);
    ~LogicPort();
    LogicPort(const LogicPort&) = delete;
    LogicPort& operator=(const LogicPort&) = delete;

    void set_reset(bool asserted);
    int clock_rise(bool early);
    void clock_fall();

    void write(int address, int data);
    void preset_code(int code);
    bool writes_pending() const { return !writes_.empty(); }
    int read(int address);

    LogicOutputs outputs() const;

  private:
    struct Verilated;
    std::unique_ptr<Verilated> verilated_;
    std::deque<std::pair<int, int>> writes_;
};

}  // namespace keesh
