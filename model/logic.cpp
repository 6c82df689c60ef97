#include "logic.hpp"

#include "Vmica_lock_logic.h"
#include "verilated.h"

// Reset is released after two clk_logic cycles, on a falling edge. The port waits four more
// cycles, because the logic synchronises rst_n over two of its own.
VerilatedLogic::VerilatedLogic() : context_(std::make_unique<VerilatedContext>()) {
    top_ = std::make_unique<Vmica_lock_logic>(context_.get(), "logic");
    top_->rst_n = 0;
    top_->clk_logic = 0;
    top_->clk_count = 0;
    top_->lk = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->reg_we = 0;
    top_->eval();
}

VerilatedLogic::~VerilatedLogic() {
    top_->final();
}

void VerilatedLogic::clock_logic(double t, bool level, bool lk) {
    top_->lk = lk;
    top_->clk_logic = level;
    top_->eval();
    if (level) {
        ++cycles_;
        if (on_cycle)
            on_cycle(t);
        return;
    }

    if (cycles_ >= 2 && !top_->rst_n) {
        top_->rst_n = 1;
        top_->eval();
    }
    const bool ready = top_->rst_n && cycles_ >= 6;

    // REGISTER PORT
    if (driving_) {
        top_->reg_we = 0;
        driving_ = false;
    }
    if (!operations_.empty() && ready) {
        Operation operation = operations_.front();
        operations_.pop_front();
        top_->reg_addr = operation.address;
        top_->reg_wdata = operation.write ? operation.data : 0;
        top_->reg_we = operation.write;
        driving_ = operation.write;
        top_->eval();
        if (!operation.write && operation.done)
            operation.done(top_->reg_rdata);
    }
    top_->eval();
}

void VerilatedLogic::clock_count(double, bool level) {
    top_->clk_count = level;
    top_->eval();
}

Controls VerilatedLogic::controls() const {
    Controls out;
    out.band = top_->band;
    out.trim = top_->trim;
    out.en_bias = top_->en_bias;
    out.en_vco = top_->en_vco;
    out.en_cp = top_->en_cp;
    out.sel_lo = top_->sel_lo;
    out.sel_mid = top_->sel_mid;
    out.sel_hi = top_->sel_hi;
    return out;
}

Status VerilatedLogic::status() const {
    return {static_cast<bool>(top_->locked), static_cast<bool>(top_->cal_done), static_cast<bool>(top_->cal_fail),
            static_cast<bool>(top_->lock_lost)};
}

void VerilatedLogic::write(int address, int data) {
    operations_.push_back({true, address, data, nullptr});
}

void VerilatedLogic::read(int address, std::function<void(int)> done) {
    operations_.push_back({false, address, 0, std::move(done)});
}
