// Keesh logic wrapper
#include "logic_port.hpp"

#include <stdexcept>

#include "Vkeesh_logic.h"
#include "verilated.h"

namespace keesh {

struct LogicPort::Verilated {
    VerilatedContext context;
    std::unique_ptr<Vkeesh_logic> logic;
};

LogicPort::LogicPort(unsigned random_init_seed) : verilated_(new Verilated) {
    // Start every flop at a seeded random value, so a flop that reset misses shows in a run
    verilated_->context.randReset(2);
    verilated_->context.randSeed(static_cast<int>(random_init_seed));
    verilated_->logic.reset(new Vkeesh_logic(&verilated_->context, "keesh_logic"));

    Vkeesh_logic& logic = *verilated_->logic;
    logic.clk_div = 0;
    logic.rst_n = 1;
    logic.early = 0;
    logic.reg_we = 0;
    logic.reg_addr = 0;
    logic.reg_wdata = 0;
    logic.eval();
}

LogicPort::~LogicPort() { verilated_->logic->final(); }

void LogicPort::set_reset(bool asserted) {
    verilated_->logic->rst_n = asserted ? 0 : 1;
    verilated_->logic->eval();
}

int LogicPort::clock_rise(bool early) {
    Vkeesh_logic& logic = *verilated_->logic;
    int address = -1;

    // Present one queued write for this edge
    if (!writes_.empty()) {
        address = writes_.front().first;
        logic.reg_we = 1;
        logic.reg_addr = static_cast<uint8_t>(address);
        logic.reg_wdata = static_cast<uint8_t>(writes_.front().second);
        writes_.pop_front();
    }
    logic.early = early ? 1 : 0;
    logic.eval();

    logic.clk_div = 1;
    logic.eval();

    logic.reg_we = 0;
    logic.eval();
    return address;
}

void LogicPort::clock_fall() {
    verilated_->logic->clk_div = 0;
    verilated_->logic->eval();
}

void LogicPort::write(int address, int data) {
    if (address < 0 || address >= (1 << ADDRESS_BITS) || data < 0 || data > 255)
        throw std::invalid_argument("register write out of range");
    writes_.push_back({address, data});
}

void LogicPort::preset_code(int code) {
    if (code < 0 || code > 511) throw std::invalid_argument("preset code out of range");
    write(ADDR_CODE_HIGH, code >> 8);
    write(ADDR_CODE_LOW, code & 0xff);
}

int LogicPort::read(int address) {
    Vkeesh_logic& logic = *verilated_->logic;
    logic.reg_addr = static_cast<uint8_t>(address);
    logic.eval();
    return logic.reg_rdata;
}

LogicOutputs LogicPort::outputs() const {
    const Vkeesh_logic& logic = *verilated_->logic;
    LogicOutputs outputs;
    outputs.code = logic.code & 0x1ff;
    outputs.vctrl_preset = logic.vctrl_preset;
    outputs.lock = logic.lock;
    outputs.cal_fail = logic.cal_fail;
    return outputs;
}

}  // namespace keesh
