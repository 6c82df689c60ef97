#pragma once

#include <vector>

struct PhaseError {
    double ref_time;
    double error;  // t_fb - t_ref, positive when fb is late
};

double mean_period(const std::vector<double>& edges);
double mean_frequency(const std::vector<double>& edges);
double nearest_edge(const std::vector<double>& edges, double t);

std::vector<PhaseError> phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                     double start, double end);

// SETTLING RUN

struct SettleLimits {
    double window = 0.5e-6;
    double tolerance = 10e-12;
    double fref = 250e6;
    double ppm = 10.0;
};

struct Settling {
    bool settled = false;
    double settle_time = 0.0;  // from the start of the record
    double final_error = 0.0;
    double fb_ppm = 0.0;
    double window_worst = 0.0;
    int cycles = 0;
};

Settling settling(const std::vector<PhaseError>& errors, const std::vector<double>& fb_edges, double start,
                  double end, const SettleLimits& limits);

// TEN-CYCLE RUN

struct CycleLimits {
    int ratio = 16;
    double from = 0.0;
    double min_error = 5e-12;
    int sign = +1;  // sign of the pump column that charges vctrl
};

struct Cycle {
    double ref_time;
    double fb_time;
    int count;      // oscillator cycles in the feedback period that starts at fb_time
    int ref_count;  // oscillator cycles between this reference edge and the next
    double error;
    double charge;
    bool judged;
    bool wrong_sign;
};

struct CycleJudgement {
    std::vector<Cycle> cycles;
    int count_errors = 0;
    int wrong_sign = 0;
    int corrections = 0;
};

CycleJudgement judge_cycles(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                            const std::vector<double>& osc_edges, const std::vector<double>& time,
                            const std::vector<double>& pump_current, const CycleLimits& limits);
