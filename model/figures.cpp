#include "figures.hpp"

#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <stdexcept>

namespace {

const double pi = 3.14159265358979323846;
const double boltzmann = 1.380649e-23;

}  // namespace

LockPoint lock_point(const Parameters& p, int band, int trim, double fout) {
    LockPoint lock;
    lock.band = band;
    lock.trim = trim;
    lock.fout = fout;
    lock.vlock = lock_voltage(p, band, fout, &lock.inside);
    lock.kvco = vco_gain(p, band, lock.vlock);
    lock.rest_error = pump_rest_error(p, trim);
    lock.slope = pump_slope(p, trim, lock.rest_error);
    lock.icp = p.icp(trim);
    return lock;
}

LinearLoop linear_loop(const Parameters& p, const LockPoint& lock, double slope_scale) {
    LinearLoop loop;
    loop.slope = lock.slope * slope_scale;
    loop.r = p.r_filter;
    loop.c1 = p.c1;
    loop.c2 = p.c2_total();
    loop.kvco = lock.kvco;
    loop.ratio = p.ratio;
    loop.delay = p.sampling_delay;
    return loop;
}

// Output phase noise, one-sided in rad^2/Hz, from each source through its own transfer:
//   pump current   (2 pi N / slope)^2 S_i |H|^2
//   tail current   (k_bias / f)^2 S_i |E|^2
//   oscillator     2 10^(L/10) |E|^2
//   resistor       (Kvco / f)^2 4 k T R |C1 / (C1 + C2) / (1 + s R Cs)|^2 |E|^2
PhaseNoise::PhaseNoise(const Parameters& p, const LinearLoop& loop)
    : p_(p), loop_(loop), kt4r_(4 * boltzmann * (p.temperature + 273.15) * loop.r),
      cs_(loop.c1 * loop.c2 / (loop.c1 + loop.c2)) {
    // vco_noise is in dB already, so only its frequency axis is logarithmic.
    for (const Point& point : p.vco_noise)
        log_axis_.push_back({std::log10(point.x), point.y});
}

double PhaseNoise::pump(double f) const {
    const double h = std::norm(closed_loop(loop_, f));
    const double scale = 2 * pi * loop_.ratio / loop_.slope;
    return scale * scale * interpolate_log(p_.pump_noise, f) * h;
}

double PhaseNoise::bias(double f) const {
    const double e = std::norm(error_transfer(loop_, f));
    const double k = p_.vco_bias_sensitivity / f;
    return k * k * interpolate_log(p_.bias_noise, f) * e;
}

double PhaseNoise::oscillator(double f) const {
    const double e = std::norm(error_transfer(loop_, f));
    return 2 * std::pow(10.0, interpolate(log_axis_, std::log10(f)) / 10) * e;
}

double PhaseNoise::resistor(double f) const {
    const std::complex<double> s(0, 2 * pi * f);
    const double divider = std::norm(loop_.c1 / (loop_.c1 + loop_.c2) / (1.0 + s * loop_.r * cs_));
    const double e = std::norm(error_transfer(loop_, f));
    const double k = loop_.kvco / f;
    return k * k * kt4r_ * divider * e;
}

Jitter jitter_estimate(const Parameters& p, const LinearLoop& loop, double fout, double f_low, double f_high) {
    const PhaseNoise noise(p, loop);
    const double to_seconds = 1 / (2 * pi * fout);
    Jitter out;
    const double vp = integrate_spectrum([&](double f) { return noise.pump(f); }, f_low, f_high);
    const double vb = integrate_spectrum([&](double f) { return noise.bias(f); }, f_low, f_high);
    const double vo = integrate_spectrum([&](double f) { return noise.oscillator(f); }, f_low, f_high);
    const double vr = integrate_spectrum([&](double f) { return noise.resistor(f); }, f_low, f_high);
    out.pump = std::sqrt(vp) * to_seconds;
    out.bias = std::sqrt(vb) * to_seconds;
    out.oscillator = std::sqrt(vo) * to_seconds;
    out.resistor = std::sqrt(vr) * to_seconds;
    out.total = std::sqrt(vp + vb + vo + vr) * to_seconds;
    return out;
}

// The table gives L(f) = S(f) / 2 in dBc/Hz, the single-sideband form of the oscillator's own
// vco_noise table, so 2 10^(L/10) integrates back to the rms phase.
void write_phase_noise(std::ostream& out, const Parameters& p, const LinearLoop& loop) {
    const PhaseNoise noise(p, loop);
    auto dbc = [](double s) { return 10 * std::log10(s / 2); };
    char line[200];
    out << "offset_hz\tpump_dbc_hz\tbias_dbc_hz\toscillator_dbc_hz\tresistor_dbc_hz\ttotal_dbc_hz\n";
    for (int k = 0; k <= 50; ++k) {
        const double f = std::pow(10.0, 3 + k / 10.0);
        const double pump = noise.pump(f);
        const double bias = noise.bias(f);
        const double oscillator = noise.oscillator(f);
        const double resistor = noise.resistor(f);
        std::snprintf(line, sizeof line, "%.6g\t%.4f\t%.4f\t%.4f\t%.4f\t%.4f\n", f, dbc(pump), dbc(bias),
                      dbc(oscillator), dbc(resistor), dbc(pump + bias + oscillator + resistor));
        out << line;
    }
}

Settle settle_time(const std::vector<PhaseSample>& samples, double tolerance, double window) {
    Settle out;
    if (samples.empty())
        return out;
    const double end = samples.back().time;
    double sum = 0;
    int count = 0;
    for (const auto& sample : samples)
        if (sample.time >= end - window) {
            sum += sample.error;
            ++count;
        }
    out.final_error = sum / count;

    std::size_t first = samples.size();
    for (std::size_t i = samples.size(); i-- > 0;) {
        if (std::fabs(samples[i].error - out.final_error) > tolerance)
            break;
        first = i;
    }
    if (first == samples.size())
        return out;
    out.time = samples[first].time;
    out.settled = samples[first].time <= end - window;
    return out;
}

double lock_time(double flag, double settle) {
    return std::max(flag, settle);
}
