#include "linear.hpp"

#include <cmath>
#include <stdexcept>

namespace {

const double pi = 3.14159265358979323846;

double series_capacitance(const LinearLoop& loop) {
    return loop.c1 * loop.c2 / (loop.c1 + loop.c2);
}

}  // namespace

// G(s) = Kpd Z(s) 2 pi Kvco / (s N) exp(-s T) with Kpd = slope / 2 pi, so
// G(s) = slope Kvco / (N Ctotal) (1 + s R C1) / (s^2 (1 + s R Cs)) exp(-s T).
std::complex<double> open_loop(const LinearLoop& loop, double f) {
    const std::complex<double> s(0, 2 * pi * f);
    const double gain = loop.slope * loop.kvco / (loop.ratio * (loop.c1 + loop.c2));
    const std::complex<double> zero = 1.0 + s * loop.r * loop.c1;
    const std::complex<double> pole = 1.0 + s * loop.r * series_capacitance(loop);
    return gain * zero / (s * s * pole) * std::exp(-s * loop.delay);
}

std::complex<double> closed_loop(const LinearLoop& loop, double f) {
    const auto g = open_loop(loop, f);
    return g / (1.0 + g);
}

std::complex<double> error_transfer(const LinearLoop& loop, double f) {
    return 1.0 / (1.0 + open_loop(loop, f));
}

// Written out so that the phase does not wrap.
double open_loop_phase_deg(const LinearLoop& loop, double f) {
    const double w = 2 * pi * f;
    const double phase = -pi + std::atan(w * loop.r * loop.c1) - std::atan(w * loop.r * series_capacitance(loop)) -
                         w * loop.delay;
    return phase * 180 / pi;
}

LoopFigures loop_figures(const LinearLoop& loop) {
    if (!(loop.slope > 0 && loop.kvco > 0 && loop.c1 > 0 && loop.c2 > 0 && loop.r > 0))
        throw std::invalid_argument("linear loop needs positive pump slope, Kvco, R, C1 and C2");

    LoopFigures out;
    const double f_start = 1e3;
    const double ratio = std::pow(10.0, 1.0 / 200);

    // CROSSOVER
    double low = f_start;
    if (std::abs(open_loop(loop, low)) < 1)
        throw std::runtime_error("open-loop gain below 1 at 1 kHz");
    double high = low;
    while (std::abs(open_loop(loop, high)) >= 1) {
        low = high;
        high *= ratio;
        if (high > 1e11)
            throw std::runtime_error("no gain crossover below 100 GHz");
    }
    for (int i = 0; i < 80; ++i) {
        const double mid = std::sqrt(low * high);
        (std::abs(open_loop(loop, mid)) >= 1 ? low : high) = mid;
    }
    out.crossover_hz = std::sqrt(low * high);
    out.phase_margin_deg = 180 + open_loop_phase_deg(loop, out.crossover_hz);

    // -3 DB BANDWIDTH AND PEAKING
    const double half_power = 1 / std::sqrt(2.0);
    double peak = 1;
    low = f_start;
    high = low;
    while (std::abs(closed_loop(loop, high)) >= half_power) {
        peak = std::max(peak, std::abs(closed_loop(loop, high)));
        low = high;
        high *= ratio;
        if (high > 1e11)
            throw std::runtime_error("closed loop does not fall 3 dB below 100 GHz");
    }
    for (int i = 0; i < 80; ++i) {
        const double mid = std::sqrt(low * high);
        (std::abs(closed_loop(loop, mid)) >= half_power ? low : high) = mid;
    }
    out.bandwidth_hz = std::sqrt(low * high);
    out.peaking_db = 20 * std::log10(peak);
    return out;
}

// Simpson's rule in ln f, so that a spectrum over decades is sampled evenly.
double integrate_spectrum(const std::function<double(double)>& spectrum, double f_low, double f_high,
                          int points_per_decade) {
    if (!(f_low > 0 && f_high > f_low))
        throw std::invalid_argument("integration band must be positive and rising");
    int steps = std::max(2, static_cast<int>(std::ceil(std::log10(f_high / f_low) * points_per_decade)));
    steps += steps % 2;
    const double step = std::log(f_high / f_low) / steps;
    double sum = 0;
    for (int i = 0; i <= steps; ++i) {
        const double f = f_low * std::exp(i * step);
        const double weight = (i == 0 || i == steps) ? 1 : (i % 2 ? 4 : 2);
        sum += weight * spectrum(f) * f;
    }
    return sum * step / 3;
}
