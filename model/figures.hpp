#pragma once

#include "linear.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <iosfwd>
#include <vector>

// LINEARISED LOOP AT A LOCK POINT

struct LockPoint {
    int band = 0;
    int trim = 0;
    double fout = 0;
    double vlock = 0;
    bool inside = false;   // the band reaches fout
    double kvco = 0;       // Hz/V at vlock
    double rest_error = 0; // phase error where the net charge cancels leakage
    double slope = 0;      // A, charge per second of phase error there
    double icp = 0;
};

LockPoint lock_point(const Parameters& p, int band, int trim, double fout);
// slope_scale multiplies the pump slope, for a die whose pump gain differs from the data's.
LinearLoop linear_loop(const Parameters& p, const LockPoint& lock, double slope_scale = 1);

// PHASE NOISE BY SOURCE
// One-sided output phase noise in rad^2/Hz, each source alone, through the linearised loop.

class PhaseNoise {
public:
    PhaseNoise(const Parameters& p, const LinearLoop& loop);
    double pump(double f) const;
    double bias(double f) const;
    double oscillator(double f) const;
    double resistor(double f) const;

private:
    const Parameters& p_;
    LinearLoop loop_;
    double kt4r_;
    double cs_;
    std::vector<Point> log_axis_;
};

// Tab-separated, a header line and then 1 kHz to 100 MHz at ten offsets a decade, in dBc/Hz.
void write_phase_noise(std::ostream& out, const Parameters& p, const LinearLoop& loop);

// JITTER ESTIMATE

struct Jitter {
    double pump = 0;      // s rms, each source alone
    double bias = 0;
    double oscillator = 0;
    double resistor = 0;
    double total = 0;
};

Jitter jitter_estimate(const Parameters& p, const LinearLoop& loop, double fout, double f_low = 10e3,
                       double f_high = 100e6);

// SETTLING
// The time from which every later error stays within the tolerance of the final error, the
// final error being the mean over the last window.

struct Settle {
    bool settled = false;
    double time = 0;
    double final_error = 0;
};

Settle settle_time(const std::vector<PhaseSample>& samples, double tolerance, double window);

// Lock is the later of the lock flag and the settling of the phase error.
double lock_time(double flag, double settle);
