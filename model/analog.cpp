#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

double interpolate(const std::vector<Point>& points, double x) {
    if (points.empty())
        throw ParameterError("interpolation in an empty table");
    if (x <= points.front().x)
        return points.front().y;
    if (x >= points.back().x)
        return points.back().y;
    const auto upper = std::upper_bound(points.begin(), points.end(), x,
                                        [](double value, const Point& point) { return value < point.x; });
    const Point& b = *upper;
    const Point& a = *(upper - 1);
    return a.y + (b.y - a.y) * (x - a.x) / (b.x - a.x);
}

// Both axes logarithmic for current spectra; a phase-noise table in dB is already logarithmic in y.
double interpolate_log(const std::vector<Point>& points, double x) {
    std::vector<Point> logs;
    logs.reserve(points.size());
    for (const Point& point : points)
        logs.push_back({std::log10(point.x), point.y > 0 ? std::log10(point.y) : -300.0});
    return std::pow(10.0, interpolate(logs, std::log10(x)));
}

// FILTER

// Source resistance of the preset, chosen so that the slow pole of the preset, R, C1 and C2
// network equals preset_tau (product and sum of the two time constants).
double preset_resistance(const Parameters& p) {
    const double tau = p.preset_tau;
    const double rc1 = p.r_filter * p.c1;
    const double denominator = p.c1 + p.c2_total() - rc1 * p.c2_total() / tau;
    if (tau <= rc1 || denominator <= 0)
        throw ParameterError("preset_tau " + std::to_string(tau) + " s must exceed R C1 = " + std::to_string(rc1) +
                             " s");
    return (tau - rc1) / denominator;
}

// Total charge q = C1 vc1 + C2 vctrl rises as I t, and the difference d = vctrl - vc1 relaxes with
// R Cs towards I R C1 / (C1 + C2).
FilterState advance_filter(const Parameters& p, const FilterState& x, double current, double dt) {
    if (dt <= 0)
        return x;
    const double c1 = p.c1;
    const double c2 = p.c2_total();
    const double total = c1 + c2;
    const double tau = p.r_filter * c1 * c2 / total;
    const double charge = c1 * x.vc1 + c2 * x.vctrl + current * dt;
    const double settled = current * p.r_filter * c1 / total;
    const double difference = settled + (x.vctrl - x.vc1 - settled) * std::exp(-dt / tau);
    return {(charge + c1 * difference) / total, (charge - c2 * difference) / total};
}

// With the preset on, x' = A x + b has two real poles and x(t) = x_inf + exp(A t) (x0 - x_inf).
FilterState advance_filter(const Parameters& p, const FilterState& x, double current, const Preset& preset,
                           double dt) {
    if (!preset.on)
        return advance_filter(p, x, current, dt);
    if (dt <= 0)
        return x;
    const double r = p.r_filter;
    const double rp = preset.resistance;
    const double c1 = p.c1;
    const double c2 = p.c2_total();
    const double a11 = -(1 / rp + 1 / r) / c2, a12 = 1 / (r * c2);
    const double a21 = 1 / (r * c1), a22 = -1 / (r * c1);
    const double final_value = preset.voltage + current * rp;

    const double trace = a11 + a22;
    const double det = a11 * a22 - a12 * a21;
    const double root = std::sqrt(trace * trace / 4 - det);
    const double l1 = trace / 2 + root;
    const double l2 = trace / 2 - root;
    const double e1 = std::exp(l1 * dt);
    const double e2 = std::exp(l2 * dt);

    // exp(A t) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2)
    const double s = 1 / (l1 - l2);
    const double m11 = s * (e1 * (a11 - l2) - e2 * (a11 - l1));
    const double m12 = s * (e1 - e2) * a12;
    const double m21 = s * (e1 - e2) * a21;
    const double m22 = s * (e1 * (a22 - l2) - e2 * (a22 - l1));
    const double d2 = x.vctrl - final_value;
    const double d1 = x.vc1 - final_value;
    return {final_value + m11 * d2 + m12 * d1, final_value + m21 * d2 + m22 * d1};
}

// PUMP AT THE RAILS
// The pump's output devices leave saturation at 0 V and VDD, so the pump cannot drive vctrl past
// a rail. The interval is split where vctrl reaches the rail, found by bisection on the closed form.
// From there the pump holds vctrl at the rail while C1 discharges into it through R, or, with the
// preset on, simply stops.
FilterState advance_pumped(const Parameters& p, const FilterState& x, double current, const Preset& preset,
                           double dt) {
    const FilterState end = advance_filter(p, x, current, preset, dt);
    const bool low = current < 0 && end.vctrl < 0;
    const bool high = current > 0 && end.vctrl > p.vdd;
    if (!low && !high)
        return end;
    const double rail = low ? 0.0 : p.vdd;
    const auto past = [&](double v) { return low ? v < rail : v > rail; };

    double before = 0;
    if (!past(x.vctrl)) {
        double after = dt;
        for (int step = 0; step < 60; ++step) {
            const double middle = (before + after) / 2;
            (past(advance_filter(p, x, current, preset, middle).vctrl) ? after : before) = middle;
        }
    }
    const FilterState at_rail = advance_filter(p, x, current, preset, before);
    const double rest = dt - before;
    if (preset.on)
        return advance_filter(p, at_rail, 0.0, preset, rest);
    const double vc1 = rail + (at_rail.vc1 - rail) * std::exp(-rest / (p.r_filter * p.c1));
    return {rail, vc1};
}

// OSCILLATOR

double vco_frequency(const Parameters& p, int band, double vctrl) {
    return interpolate(p.vco_freq.at(band), vctrl);
}

double vco_gain(const Parameters& p, int band, double vctrl) {
    const double step = 0.05;
    return (vco_frequency(p, band, vctrl + step) - vco_frequency(p, band, vctrl - step)) / (2 * step);
}

// Lowest vctrl at which the band reaches the frequency, by bisection on the table; the ends are
// returned, with inside false, when the band can't reach it.
double lock_voltage(const Parameters& p, int band, double frequency, bool* inside) {
    const auto& curve = p.vco_freq.at(band);
    double low = curve.front().x;
    double high = curve.back().x;
    const double f_low = vco_frequency(p, band, low);
    const double f_high = vco_frequency(p, band, high);
    const bool rising = f_high >= f_low;
    if (inside)
        *inside = (frequency - f_low) * (frequency - f_high) <= 0;
    if ((frequency - f_low) * (frequency - f_high) > 0)
        return std::fabs(frequency - f_low) < std::fabs(frequency - f_high) ? low : high;
    for (int i = 0; i < 60; ++i) {
        const double mid = 0.5 * (low + high);
        if ((vco_frequency(p, band, mid) < frequency) == rising)
            low = mid;
        else
            high = mid;
    }
    return 0.5 * (low + high);
}

// PUMP

const std::vector<Point>& charge_curve(const Parameters& p, int trim) {
    const auto found = p.pump_charge.find(trim);
    if (found == p.pump_charge.end())
        throw ParameterError("pump_charge has no rows for trim " + std::to_string(trim));
    return found->second;
}

// A trim without a measured curve runs on its DC currents at every phase error. Calibration
// passes through such trims, and the logic bench sets trims that no target picks.
bool charge_in_table(const Parameters& p, int trim, double phase_error) {
    const auto found = p.pump_charge.find(trim);
    if (found == p.pump_charge.end())
        return false;
    return phase_error >= found->second.front().x && phase_error <= found->second.back().x;
}

// Outside the measured curve both sources run at their DC currents: the leading side for the
// whole error and reset, the other side for the reset alone.
double pump_charge(const Parameters& p, int trim, double phase_error) {
    if (charge_in_table(p, trim, phase_error))
        return interpolate(charge_curve(p, trim), phase_error);
    const double reset = p.reset_width;
    if (phase_error > 0)
        return p.iup.at(trim) * (phase_error + reset) - p.idn.at(trim) * reset;
    return p.iup.at(trim) * reset - p.idn.at(trim) * (reset - phase_error);
}

// Phase error at which the cycle's net charge cancels the idle leakage.
double pump_rest_error(const Parameters& p, int trim) {
    const double target = -p.pump_leakage / p.fref;
    const auto& curve = charge_curve(p, trim);
    double low = curve.front().x;
    double high = curve.back().x;
    for (int i = 0; i < 80; ++i) {
        const double mid = 0.5 * (low + high);
        if (pump_charge(p, trim, mid) < target)
            low = mid;
        else
            high = mid;
    }
    return 0.5 * (low + high);
}

double pump_slope(const Parameters& p, int trim, double phase_error) {
    const double step = 10e-12;
    return (pump_charge(p, trim, phase_error + step) - pump_charge(p, trim, phase_error - step)) / (2 * step);
}

// DETECTOR

void Detector::clear() {
    up_ = dn_ = false;
    resetting_ = blocking_ = false;
    held_ref_ = held_fb_ = false;
    ready_ = false;
}

void Detector::ref_edge(double t) {
    arrive(true, t);
}

void Detector::fb_edge(double t) {
    arrive(false, t);
}

// A flip-flop set past its gate, as by a glitch on its input or a held edge replayed. Only an idle
// detector takes it, because in reset or behind a shut gate the state is the gates' own.
void Detector::set_flip_flop(bool reference, double t) {
    if (!idle())
        throw std::logic_error("a flip-flop can be set only while the detector is idle");
    set(reference, t);
}

// An edge inside reset is lost by a plain detector. With gates, it is lost only while the gate is
// still closing after the edge that started the reset, and held otherwise.
void Detector::arrive(bool reference, double t) {
    if (!resetting_ && !blocking_) {
        set(reference, t);
        return;
    }
    ++(resetting_ ? edges_.in_reset : edges_.after_reset);
    if (block_window_ > 0 && t >= reset_start_ + block_latency_) {
        (reference ? held_ref_ : held_fb_) = true;
        ++edges_.held;
        return;
    }
    ++edges_.lost;
}

void Detector::set(bool reference, double t) {
    if (reference) {
        if (up_)
            return;
        up_ = true;
        up_time_ = t;
    } else {
        if (dn_)
            return;
        dn_ = true;
        dn_time_ = t;
    }
    if (up_ && dn_)
        start_reset(t);
}

void Detector::start_reset(double t) {
    resetting_ = true;
    reset_start_ = t;
}

double Detector::next_event() const {
    if (resetting_)
        return reset_start_ + reset_width_;
    if (blocking_)
        return reset_start_ + reset_width_ + block_window_;
    return infinity;
}

void Detector::handle_event(double t) {
    if (resetting_) {
        resetting_ = false;
        cycle_ = {std::min(up_time_, dn_time_), reset_start_, t, dn_time_ - up_time_};
        ready_ = true;
        up_ = dn_ = false;
        blocking_ = block_window_ > 0;
        if (blocking_)
            return;
    } else if (blocking_) {
        blocking_ = false;
    } else {
        return;
    }

    // Held edges enter their flip-flops as the gates reopen.
    const bool ref = held_ref_;
    const bool fb = held_fb_;
    held_ref_ = held_fb_ = false;
    if (ref)
        set(true, t);
    if (fb)
        set(false, t);
}
