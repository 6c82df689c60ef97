#pragma once

#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <functional>

// The analog loop and the Verilated logic on one time axis, from power-up.
class Session {
public:
    Session(const Parameters& p, double fref, Oscillator oscillator = Oscillator::normal,
            double free_frequency = 3.7e9);

    bool run_until(const std::function<bool()>& done, double limit);
    void run_for(double span) { loop.run_until(loop.time() + span); }

    Parameters p;
    Loop loop;
    VerilatedLogic logic;

    double close_time = -1;       // en_cp raised by calibration (CLOSE)
    double locked_time = -1;      // first locked flag after close_time
    double lost_time = -1;        // first lock_lost flag
    double vctrl_at_close = -1;   // forced onto both filter nodes at close when >= 0
    double phase_at_close = 0;    // oscillator cycles added at close
    std::function<void(Loop&)> at_close;  // after the forced vctrl and phase
    int closes = 0;
    bool record_from_close = false;
};

struct Calibration {
    bool done = false;
    bool failed = false;
    int band = 0;
    int trim = 0;
    int gain = 0;
    double close_time = 0;
};

Calibration calibrate(Session& session, double limit = 2e-3);
