#pragma once

#include "waveform.hpp"

#include <complex>
#include <vector>

enum class Taper { rectangular, hann };

struct Window {
    double from;
    double to;
};

// Window of the last `periods` whole periods that end at `to` (the record's end when to < 0).
Window last_periods(const std::vector<double>& time, double period, int periods, double to = -1.0);

// Complex amplitude c of the component at `frequency`, so that a cos(2 pi f t + phi) gives
// c = a exp(j phi), with t the simulator's own time. At frequency 0 it is the mean.
// The signal is taken as linear between samples and integrated exactly, so uneven time
// points need no resampling. The window must hold a whole number of periods, at least one
// (two with the Hann taper), and lie inside the record.
std::complex<double> tone(const std::vector<double>& time, const std::vector<double>& signal, double frequency,
                          Window window, Taper taper = Taper::rectangular);

std::complex<double> tone(const Waveform& table, const std::string& column, double frequency, Window window,
                          Taper taper = Taper::rectangular);

// Mean frequency of the rising zero crossings of a signal inside the window
double crossing_frequency(const std::vector<double>& time, const std::vector<double>& signal, Window window);
