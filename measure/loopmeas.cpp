#include "loopmeas.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>

// EDGES

double mean_period(const std::vector<double>& edges) {
    if (edges.size() < 2)
        throw MeasureError("fewer than two edges");
    return (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
}

double mean_frequency(const std::vector<double>& edges) {
    return 1.0 / mean_period(edges);
}

double nearest_edge(const std::vector<double>& edges, double t) {
    if (edges.empty())
        throw MeasureError("no edge to pair with");
    const auto later = std::lower_bound(edges.begin(), edges.end(), t);
    if (later == edges.begin())
        return *later;
    if (later == edges.end())
        return *(later - 1);
    return t - *(later - 1) < *later - t ? *(later - 1) : *later;
}

// Reference edges within half a period of either end of the record are
// skipped, because their nearest feedback edge may lie outside it.
std::vector<PhaseError> phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                     double start, double end) {
    if (ref_edges.size() < 2)
        throw MeasureError("fewer than two reference edges");
    if (fb_edges.empty())
        throw MeasureError("no feedback edge");

    const double half_period = 0.5 * mean_period(ref_edges);
    std::vector<PhaseError> errors;
    for (double ref_time : ref_edges) {
        if (ref_time - half_period < start || ref_time + half_period > end)
            continue;
        errors.push_back({ref_time, nearest_edge(fb_edges, ref_time) - ref_time});
    }
    return errors;
}

// SETTLING RUN

Settling settling(const std::vector<PhaseError>& errors, const std::vector<double>& fb_edges, double start,
                  double end, const SettleLimits& limits) {
    if (errors.empty())
        throw MeasureError("no reference edge paired with a feedback edge");

    Settling result;
    result.cycles = static_cast<int>(errors.size());
    result.final_error = errors.back().error;

    // window
    const double window_start = end - limits.window;
    int window_edges = 0;
    for (const PhaseError& cycle : errors) {
        if (cycle.ref_time < window_start)
            continue;
        ++window_edges;
        result.window_worst = std::max(result.window_worst, std::fabs(cycle.error - result.final_error));
    }
    if (window_edges < 2)
        throw MeasureError("fewer than two reference edges in the settling window");

    const std::vector<double> window_fb = after(fb_edges, window_start);
    if (window_fb.size() < 2)
        throw MeasureError("fewer than two feedback edges in the settling window");
    result.fb_ppm = (mean_frequency(window_fb) / limits.fref - 1.0) * 1e6;

    // settling edge
    std::size_t first_inside = 0;
    for (std::size_t i = 0; i < errors.size(); ++i) {
        if (std::fabs(errors[i].error - result.final_error) > limits.tolerance)
            first_inside = i + 1;
    }
    result.settle_time = errors[first_inside].ref_time - start;

    result.settled = result.window_worst <= limits.tolerance && std::fabs(result.fb_ppm) <= limits.ppm;
    return result;
}

// TEN-CYCLE RUN

namespace {

int crossings_between(const std::vector<double>& edges, double from, double to) {
    return static_cast<int>(std::lower_bound(edges.begin(), edges.end(), to) -
                            std::lower_bound(edges.begin(), edges.end(), from));
}

}  // namespace

CycleJudgement judge_cycles(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                            const std::vector<double>& osc_edges, const std::vector<double>& time,
                            const std::vector<double>& pump_current, const CycleLimits& limits) {
    const double half_period = 0.5 * mean_period(ref_edges);
    const std::vector<PhaseError> errors = phase_errors(ref_edges, fb_edges, time.front(), time.back());

    CycleJudgement judgement;
    for (const PhaseError& edge : errors) {
        if (edge.ref_time < limits.from)
            continue;
        const auto next = std::upper_bound(ref_edges.begin(), ref_edges.end(), edge.ref_time);
        if (next == ref_edges.end())
            continue;

        Cycle cycle;
        cycle.ref_time = edge.ref_time;
        cycle.fb_time = nearest_edge(fb_edges, edge.ref_time);
        cycle.error = edge.error;
        cycle.ref_count = crossings_between(osc_edges, edge.ref_time, *next);
        if (cycle.ref_count == 0)
            throw MeasureError("no oscillator edge in the reference cycle at " + std::to_string(edge.ref_time * 1e9) +
                               " ns");

        // The divider's count runs from the cycle's feedback edge to the next
        // one. The count between reference edges moves by one whenever an
        // oscillator crossing drifts past a reference edge.
        const auto fb_next = std::upper_bound(fb_edges.begin(), fb_edges.end(), cycle.fb_time);
        if (fb_next == fb_edges.end())
            throw MeasureError("no feedback edge after the one at " + std::to_string(cycle.fb_time * 1e9) + " ns");
        cycle.count = crossings_between(osc_edges, cycle.fb_time, *fb_next);
        cycle.charge = limits.sign * integral(time, pump_current, edge.ref_time - half_period,
                                              edge.ref_time + half_period);

        // A judged cycle with no net charge makes no correction, so it is
        // counted with the wrong sign.
        cycle.judged = std::fabs(cycle.error) >= limits.min_error;
        cycle.wrong_sign = cycle.judged && !(cycle.charge * cycle.error > 0.0);

        judgement.count_errors += cycle.count != limits.ratio;
        judgement.corrections += cycle.judged;
        judgement.wrong_sign += cycle.wrong_sign;
        judgement.cycles.push_back(cycle);
    }
    if (judgement.cycles.empty())
        throw MeasureError("fewer than two reference edges after the start time");
    return judgement;
}
