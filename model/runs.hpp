#pragma once

#include "loop.hpp"
#include "params.hpp"

#include <vector>

struct StepRun {
    std::vector<PhaseSample> errors;
    int lost_edges = 0;
    int held_edges = 0;
    double final_vctrl = 0;
};

// The loop closed at the first reference edge (1 ns), with the feedback edge `error` late.
StepRun phase_step(const Parameters& p, int band, int trim, double vctrl, double error, double span);
