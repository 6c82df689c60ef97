#pragma once

#include "loop.hpp"

#include <deque>
#include <functional>
#include <memory>

class Vmica_lock_logic;
class VerilatedContext;

// REGISTERS

enum Register {
    CTRL = 0x0,
    BAND_SET = 0x1,
    TRIM_SET = 0x2,
    STATUS = 0x3,
    BAND = 0x4,
    TRIM = 0x5,
    GAIN_LO = 0x6,
    GAIN_HI = 0x7,
    COUNT_LO = 0x8,
    COUNT_HI = 0x9,
};

enum ControlBit {
    CTRL_ENABLE = 1 << 0,
    CTRL_START = 1 << 1,
    CTRL_MANUAL = 1 << 2,
    CTRL_RELOCK = 1 << 3,
    CTRL_CLEAR_LOSS = 1 << 4,
};

struct Status {
    bool locked = false;
    bool cal_done = false;
    bool cal_fail = false;
    bool lock_lost = false;
};

// The Verilated mica_lock_logic on the loop's clocks. Register accesses are queued and each takes
// one clk_logic cycle: the port is driven after a falling edge and sampled at the next rising edge.
class VerilatedLogic : public LogicPort {
public:
    VerilatedLogic();
    ~VerilatedLogic() override;

    void clock_logic(double t, bool level, bool lk) override;
    void clock_count(double t, bool level) override;
    Controls controls() const override;

    void write(int address, int data);
    void read(int address, std::function<void(int)> done);
    bool port_idle() const { return operations_.empty() && !driving_; }
    Status status() const;
    long cycles() const { return cycles_; }

    std::function<void(double t)> on_cycle;  // after every rising clk_logic edge

private:
    struct Operation {
        bool write;
        int address;
        int data;
        std::function<void(int)> done;
    };

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vmica_lock_logic> top_;
    std::deque<Operation> operations_;
    bool driving_ = false;
    long cycles_ = 0;
};
