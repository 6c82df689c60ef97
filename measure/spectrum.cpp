#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace {

const double pi = 3.14159265358979323846;
const double period_tolerance = 1e-6;

using Complex = std::complex<double>;

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// E1 = integral of exp(z u) and E2 = integral of u exp(z u), both for u from 0 to 1
void moments(Complex z, Complex& first, Complex& second) {
    if (std::abs(z) < 0.25) {
        Complex power = 1.0;
        double factorial = 1.0;
        first = 0.0;
        second = 0.0;
        for (int n = 0; n < 12; ++n) {
            first += power / (factorial * (n + 1));
            second += power / (factorial * (n + 2));
            power *= z;
            factorial *= n + 1;
        }
        return;
    }
    const Complex grow = std::exp(z);
    first = (grow - 1.0) / z;
    second = (grow * (z - 1.0) + 1.0) / (z * z);
}

// Integral of x(t) exp(-j omega (t - from)) over the window, x linear between samples
Complex transform(const std::vector<double>& time, const std::vector<double>& signal, double omega, Window window) {
    std::vector<double> t{window.from};
    std::vector<double> x{value_at(time, signal, window.from)};
    for (std::size_t i = std::upper_bound(time.begin(), time.end(), window.from) - time.begin();
         i < time.size() && time[i] < window.to; ++i) {
        t.push_back(time[i]);
        x.push_back(signal[i]);
    }
    t.push_back(window.to);
    x.push_back(value_at(time, signal, window.to));

    Complex sum = 0.0;
    for (std::size_t i = 1; i < t.size(); ++i) {
        const double step = t[i] - t[i - 1];
        if (step <= 0.0)
            continue;
        Complex first, second;
        moments(Complex(0.0, -omega * step), first, second);
        const Complex start = std::polar(1.0, -omega * (t[i - 1] - window.from));
        sum += step * start * (x[i - 1] * first + (x[i] - x[i - 1]) * second);
    }
    return sum;
}

}  // namespace

// WINDOWS

Window last_periods(const std::vector<double>& time, double period, int periods, double to) {
    if (time.size() < 2)
        throw MeasureError("record has fewer than two time points");
    if (!(period > 0.0) || periods < 1)
        throw MeasureError("a window needs a positive period and at least one of them");
    if (to < 0.0)
        to = time.back();
    const Window window{to - periods * period, to};
    if (window.from < time.front() || window.to > time.back())
        throw MeasureError("record from " + number(time.front()) + " to " + number(time.back()) + " s holds no " +
                           std::to_string(periods) + " periods of " + number(period) + " s ending at " +
                           number(to) + " s");
    return window;
}

// TONES

Complex tone(const std::vector<double>& time, const std::vector<double>& signal, double frequency, Window window,
             Taper taper) {
    if (time.size() != signal.size())
        throw MeasureError("time and signal of unequal length");
    if (time.size() < 2)
        throw MeasureError("record has fewer than two time points");
    if (!(frequency >= 0.0) || !std::isfinite(frequency))
        throw MeasureError("frequency " + number(frequency) + " Hz is not a number of zero or more");
    if (!(window.to > window.from))
        throw MeasureError("window is empty");
    if (window.from < time.front() || window.to > time.back())
        throw MeasureError("window " + number(window.from) + " to " + number(window.to) +
                           " s lies outside the record");

    const double span = window.to - window.from;
    const double cycles = frequency * span;
    if (frequency > 0.0) {
        const double least = taper == Taper::hann ? 2.0 : 1.0;
        if (cycles < least - period_tolerance)
            throw MeasureError("window of " + number(span) + " s is shorter than " + number(least) +
                               " periods of " + number(frequency) + " Hz");
        if (std::fabs(cycles - std::round(cycles)) > period_tolerance * std::max(1.0, cycles))
            throw MeasureError("window holds " + number(cycles) + " periods of " + number(frequency) +
                               " Hz, not a whole number");
    }

    const double omega = 2.0 * pi * frequency;
    Complex sum;
    double gain;
    if (taper == Taper::hann) {
        // The Hann weight is three exponentials, so it costs two more transforms
        // at one bin either side.
        const double bin = 2.0 * pi / span;
        sum = 0.5 * transform(time, signal, omega, window) - 0.25 * transform(time, signal, omega - bin, window) -
              0.25 * transform(time, signal, omega + bin, window);
        gain = 0.5;
    } else {
        sum = transform(time, signal, omega, window);
        gain = 1.0;
    }
    const double scale = (frequency > 0.0 ? 2.0 : 1.0) / (gain * span);
    return scale * sum * std::polar(1.0, -omega * window.from);
}

Complex tone(const Waveform& table, const std::string& column, double frequency, Window window, Taper taper) {
    return tone(table.time(), table.column(column), frequency, window, taper);
}

// FREQUENCY

double crossing_frequency(const std::vector<double>& time, const std::vector<double>& signal, Window window) {
    std::vector<double> inside;
    for (double t : rising_crossings(time, signal, 0.0))
        if (t >= window.from && t <= window.to)
            inside.push_back(t);
    if (inside.size() < 2)
        throw MeasureError("fewer than two rising crossings between " + number(window.from) + " and " +
                           number(window.to) + " s");
    return (inside.size() - 1) / (inside.back() - inside.front());
}
