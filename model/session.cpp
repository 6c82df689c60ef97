#include "session.hpp"

Session::Session(const Parameters& parameters, double fref, Oscillator oscillator, double free_frequency)
    : p(parameters), loop(p) {
    loop.set_reference(fref, 1e-9);
    loop.set_oscillator(oscillator, free_frequency);
    loop.set_vctrl(0);
    loop.attach(&logic);

    loop.on_controls = [this](Loop& running, const Controls& before) {
        if (running.controls().en_cp && !before.en_cp) {
            close_time = running.time();
            locked_time = -1;
            ++closes;
            if (vctrl_at_close >= 0)
                running.set_vctrl(vctrl_at_close);
            if (phase_at_close != 0)
                running.set_phase(running.phase() + phase_at_close);
            if (at_close)
                at_close(running);
            if (record_from_close)
                running.record(true);
        }
    };
    logic.on_cycle = [this](double t) {
        const Status status = logic.status();
        if (status.locked && locked_time < 0 && close_time >= 0)
            locked_time = t;
        if (status.lock_lost && lost_time < 0)
            lost_time = t;
    };
}

bool Session::run_until(const std::function<bool()>& done, double limit) {
    const double chunk = 100e-9;
    while (loop.time() < limit) {
        if (done())
            return true;
        loop.run_until(std::min(limit, loop.time() + chunk));
    }
    return done();
}

Calibration calibrate(Session& session, double limit) {
    session.logic.write(CTRL, CTRL_ENABLE);
    Calibration out;
    session.run_until([&] { return session.close_time >= 0 || session.logic.status().cal_fail; }, limit);
    const Status status = session.logic.status();
    out.failed = status.cal_fail;
    out.done = session.close_time >= 0;
    out.band = session.loop.controls().band;
    out.trim = session.loop.controls().trim;
    out.close_time = session.close_time;

    int low = -1, high = -1;
    session.logic.read(GAIN_LO, [&](int value) { low = value; });
    session.logic.read(GAIN_HI, [&](int value) { high = value; });
    const double stop = session.loop.time() + 100e-9;
    session.run_until([&] { return high >= 0; }, stop);
    out.gain = (low >= 0 && high >= 0) ? (high << 8 | low) : -1;
    return out;
}
