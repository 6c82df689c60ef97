#pragma once

#include <complex>
#include <functional>

struct LinearLoop {
    double slope = 0;  // pump net charge per second of phase error (A)
    double r = 0;
    double c1 = 0;
    double c2 = 0;     // with the varactor and pump
    double kvco = 0;   // Hz/V
    int ratio = 16;
    double delay = 0;  // detector to pump, as exp(-s T)
};

struct LoopFigures {
    double crossover_hz = 0;
    double phase_margin_deg = 0;
    double bandwidth_hz = 0;
    double peaking_db = 0;
};

std::complex<double> open_loop(const LinearLoop& loop, double f);
std::complex<double> closed_loop(const LinearLoop& loop, double f);
std::complex<double> error_transfer(const LinearLoop& loop, double f);
double open_loop_phase_deg(const LinearLoop& loop, double f);
LoopFigures loop_figures(const LinearLoop& loop);

double integrate_spectrum(const std::function<double(double)>& spectrum, double f_low, double f_high,
                          int points_per_decade = 400);
