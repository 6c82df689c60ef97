#include "analog.hpp"
#include "figures.hpp"
#include "params.hpp"
#include "runs.hpp"
#include "session.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <string>

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const double targets[] = {3.90e9, 4.00e9, 4.10e9};
const double lock_span = 8e-6;
const int lock_phases = 8;  // feedback phases at close, a reference period apart over their count
const double settle_tolerance = 10e-12;
const double settle_window = 0.5e-6;

void figure(const char* name, double value) {
    std::printf("%s = %.6g\n", name, value);
}

struct Options {
    std::string file;
    bool calibrate = false;
    bool step = false;
    bool cases = false;
    bool plain = false;
    std::string plots;
    std::map<std::string, double> values;
};

Options parse(int argc, char** argv) {
    Options options;
    const std::set<std::string> valued = {"--band", "--trim", "--vctrl", "--error", "--span", "--slope-scale"};
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word == "--calibrate") {
            options.calibrate = true;
        } else if (word == "--step") {
            options.step = true;
        } else if (word == "--detector-cases") {
            options.cases = true;
        } else if (word == "--plain-detector") {
            if (options.plain)
                throw UsageError("--plain-detector given twice");
            options.plain = true;
        } else if (word == "--plots") {
            if (i + 1 >= argc)
                throw UsageError("--plots needs a folder");
            if (!options.plots.empty())
                throw UsageError("--plots given twice");
            options.plots = argv[++i];
        } else if (valued.count(word)) {
            if (i + 1 >= argc)
                throw UsageError(word + " needs a value");
            if (options.values.count(word))
                throw UsageError(word + " given twice");
            char* end = nullptr;
            const double value = std::strtod(argv[++i], &end);
            if (*end || !std::isfinite(value))
                throw UsageError(word + " needs a number, got '" + argv[i] + "'");
            options.values[word] = value;
        } else if (word.rfind("--", 0) == 0) {
            throw UsageError("unknown option " + word);
        } else if (options.file.empty()) {
            options.file = word;
        } else {
            throw UsageError("more than one parameter file");
        }
    }
    if (options.file.empty())
        throw UsageError("usage: mica_model FILE [--calibrate | --step --band B --trim T --vctrl V | --plots FOLDER | "
                         "--slope-scale X | --detector-cases] [--plain-detector]");
    const bool scaled = options.values.count("--slope-scale") > 0;
    if (options.calibrate + options.step + !options.plots.empty() + scaled + options.cases > 1)
        throw UsageError("--calibrate, --step, --plots, --slope-scale and --detector-cases exclude each other");
    if (!options.plots.empty() && !std::filesystem::is_directory(options.plots))
        throw UsageError("--plots folder '" + options.plots + "' does not exist");
    if (!options.step && options.values.size() > (scaled ? 1u : 0u))
        throw UsageError("--band, --trim, --vctrl, --error and --span belong to --step");
    if (scaled && !(options.values.at("--slope-scale") >= 0.1 && options.values.at("--slope-scale") <= 10))
        throw UsageError("--slope-scale must lie within 0.1 to 10");
    return options;
}

int code(const Options& options, const std::string& key, int low, int high) {
    if (!options.values.count(key))
        throw UsageError("--step needs " + key);
    const double value = options.values.at(key);
    if (value != std::floor(value) || value < low || value > high)
        throw UsageError(key + " must be a whole number from " + std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

// PHASE STEP

int phase_step_mode(const Parameters& p, const Options& options) {
    const int band = code(options, "--band", 0, 15);
    const int trim = code(options, "--trim", 0, 15);
    if (!options.values.count("--vctrl"))
        throw UsageError("--step needs --vctrl");
    const double vctrl = options.values.at("--vctrl");
    if (vctrl < 0 || vctrl > p.vdd)
        throw UsageError("--vctrl must lie within 0 to vdd");
    const double error = options.values.count("--error") ? options.values.at("--error") : 1e-9;
    const double span = options.values.count("--span") ? options.values.at("--span") : 2e-6;
    if (std::fabs(error) >= 1 / p.fref || span <= 0 || span > 1e-3)
        throw UsageError("--error must be under one reference period and --span 0 to 1 ms");

    StepRun run;
    try {
        run = phase_step(p, band, trim, vctrl, error, span);
    } catch (const std::invalid_argument& why) {
        throw UsageError(why.what());
    }
    for (const PhaseSample& sample : run.errors)
        std::printf("step %.6e %.6e\n", sample.time, sample.error);
    const Settle settle = settle_time(run.errors, settle_tolerance, std::min(settle_window, span / 4));
    std::printf("note: phase step of %.0f ps from band %d, trim %d, vctrl %.3f V; %d edges lost, %d held\n",
                error * 1e12, band, trim, vctrl, run.lost_edges, run.held_edges);
    figure("step_settled", settle.settled);
    figure("step_settle_us", settle.settled ? settle.time * 1e6 : 1e9);
    figure("step_final_error_ps", settle.final_error * 1e12);
    return 0;
}

// CALIBRATION

bool calibrate_target(const Parameters& p, double fout, Calibration& out) {
    Session session(p, fout / p.ratio);
    out = calibrate(session);
    if (!out.done) {
        std::printf("note: %.2f GHz: calibration %s, band %d, trim %d\n", fout / 1e9,
                    out.failed ? "ended in FAIL" : "did not finish within 2 ms", out.band, out.trim);
        return false;
    }
    std::printf("note: %.2f GHz: calibration closed at %.1f us, band %d, trim %d, gain %d counts\n", fout / 1e9,
                out.close_time * 1e6, out.band, out.trim, out.gain);
    return true;
}

int calibrate_mode(const Parameters& p) {
    int status = 0;
    for (double fout : targets) {
        Calibration calibration;
        if (!calibrate_target(p, fout, calibration)) {
            status = 1;
            continue;
        }
        bool inside = false;
        const double vlock = lock_voltage(p, calibration.band, fout, &inside);
        figure("fout_ghz", fout / 1e9);
        figure("band", calibration.band);
        figure("trim", calibration.trim);
        figure("gain_counts", calibration.gain);
        figure("vlock_v", vlock);
        if (!inside)
            std::printf("note: band %d does not reach %.2f GHz within its table\n", calibration.band, fout / 1e9);
    }
    return status;
}

// LOCK TIME

struct LockRun {
    bool locked = false;
    bool settled = false;
    double flag = 0;
    double settle = 0;
    double final_error = 0;
};

struct Trace {
    std::vector<PhaseSample> errors;
    std::vector<double> edges;
    std::vector<double> vctrl;
    double close_time = 0;
    int band = 0;
};

LockRun lock_run(const Parameters& p, double fout, double vstart, double phase, Trace* trace = nullptr) {
    Session session(p, fout / p.ratio);
    session.vctrl_at_close = vstart;
    session.phase_at_close = phase;
    session.record_from_close = true;
    const Calibration calibration = calibrate(session);
    LockRun out;
    if (!calibration.done)
        return out;
    session.run_until([&] { return false; }, session.close_time + lock_span);
    if (trace) {
        trace->errors = session.loop.phase_errors();
        trace->edges = session.loop.ref_edges();
        trace->vctrl = session.loop.ref_vctrl();
        trace->close_time = session.close_time;
        trace->band = calibration.band;
    }

    const Settle settle = settle_time(session.loop.phase_errors(), settle_tolerance, settle_window);
    out.locked = session.locked_time >= 0;
    out.settled = settle.settled;
    out.flag = session.locked_time - session.close_time;
    out.settle = settle.time - session.close_time;
    out.final_error = settle.final_error;
    return out;
}

// CYCLE SLIP
// The loop locks from band-search completion as in the lock runs. Just after a detector cycle has
// ended, one flip-flop is set with no edge of the other input to match it, up as by a glitch on
// ref or dn as by a glitch on fb. While the held-edge detector keeps that state, it pumps the way
// of the set flip-flop for most of each period until the loop has slipped one feedback cycle.
// The state lasts only while the set side's own edge comes after the other's and outside the
// gate's latency, so each side runs with the measured latency and with the gates shut at once.

struct SlipRun {
    bool locked_before = false;
    int whole_cycles = 0;       // detector cycles of more than half a period after the glitch
    double slip_end = 0;        // end of the last of them, from the glitch
    long slipped = 0;           // feedback edges over reference edges after the glitch
    LockRun lock;               // times from the glitch
    EdgeCounts edges;           // edges that met a reset after the glitch
    double peak_error = 0;      // largest detector-cycle error after the glitch
};

EdgeCounts edges_since(const EdgeCounts& now, const EdgeCounts& before) {
    return {now.in_reset - before.in_reset, now.after_reset - before.after_reset, now.held - before.held,
            now.lost - before.lost};
}

double peak_error(const std::vector<DetectorCycle>& cycles, double from) {
    double peak = 0;
    for (const DetectorCycle& cycle : cycles)
        if (cycle.first >= from)
            peak = std::max(peak, std::fabs(cycle.phase_error));
    return peak;
}

SlipRun slip_run(const Parameters& p, double fout, bool reference, bool shut_at_once) {
    Session session(p, fout / p.ratio);
    session.record_from_close = true;
    const Calibration calibration = calibrate(session);
    SlipRun out;
    if (!calibration.done)
        return out;
    session.run_until([&] { return false; }, session.close_time + lock_span);
    Loop& loop = session.loop;
    out.locked_before = session.locked_time >= 0 && session.logic.status().locked &&
                        settle_time(loop.phase_errors(), settle_tolerance, settle_window).settled;
    if (!out.locked_before)
        return out;

    const std::size_t done = loop.cycles().size();
    while (loop.cycles().size() == done || !loop.detector().idle())
        loop.run_until(loop.time() + 10e-12);
    const double glitch = loop.time();

    // The flag time is the start of the last run of the lock flag.
    bool flag_high = true;
    double flag = glitch;
    session.logic.on_cycle = [&](double t) {
        const bool locked = session.logic.status().locked;
        if (locked && !flag_high)
            flag = t;
        flag_high = locked;
    };
    if (shut_at_once)
        loop.set_block_latency(0);
    const EdgeCounts before = loop.detector().edges();
    loop.set_flip_flop(reference);
    session.run_for(lock_span);
    out.edges = edges_since(loop.detector().edges(), before);

    for (const DetectorCycle& cycle : loop.cycles())
        if (cycle.first >= glitch && std::fabs(cycle.phase_error) > 0.5 / p.fref) {
            ++out.whole_cycles;
            out.slip_end = cycle.reset_end - glitch;
        }
    out.peak_error = peak_error(loop.cycles(), glitch);
    const auto after = [glitch](const std::vector<double>& edges) {
        return static_cast<long>(edges.end() - std::upper_bound(edges.begin(), edges.end(), glitch));
    };
    out.slipped = after(loop.fb_edges()) - after(loop.ref_edges());
    std::vector<PhaseSample> errors;
    for (const PhaseSample& sample : loop.phase_errors())
        if (sample.time > glitch)
            errors.push_back(sample);
    const Settle settle = settle_time(errors, settle_tolerance, settle_window);
    out.lock.locked = flag_high;
    out.lock.settled = settle.settled;
    out.lock.flag = flag - glitch;
    out.lock.settle = settle.time - glitch;
    out.lock.final_error = settle.final_error;
    return out;
}

// The figure is the slowest lock of the runs that slipped a cycle, and 1e9 when none did or one of
// them did not lock again.
void report_slip(const Parameters& p, double fout) {
    double slowest = -1;
    bool failed = false;
    for (bool reference : {true, false}) {
        for (bool shut_at_once : {false, true}) {
            const SlipRun slip = slip_run(p, fout, reference, shut_at_once);
            const std::string how = std::string(reference ? "up set by a glitch on ref" : "dn set by a glitch on fb") +
                                    (shut_at_once ? ", gates shut at once" : ", measured gate latency");
            const bool good = slip.locked_before && slip.lock.locked && slip.lock.settled;
            if (!slip.locked_before) {
                std::printf("note: %.2f GHz, %s: no lock within %.0f us of band-search completion to start from\n",
                            fout / 1e9, how.c_str(), lock_span * 1e6);
                failed = true;
                continue;
            }
            if (!good) {
                std::printf("note: %.2f GHz, %s: %d whole-cycle detector cycles, %ld feedback cycles slipped, lock "
                            "flag %s, phase error %s within %.0f us\n",
                            fout / 1e9, how.c_str(), slip.whole_cycles, slip.slipped,
                            slip.lock.locked ? "back" : "not back", slip.lock.settled ? "settled" : "not settled",
                            lock_span * 1e6);
                failed = true;
                continue;
            }
            const double time = lock_time(slip.lock.flag, slip.lock.settle);
            std::printf("note: %.2f GHz, %s: %d whole-cycle detector cycles, the last ending %.3f us after the "
                        "glitch, %ld feedback cycles slipped; lock %.3f us after the glitch (flag %.3f us, settling "
                        "%.3f us), final phase error %.1f ps\n",
                        fout / 1e9, how.c_str(), slip.whole_cycles, slip.slip_end * 1e6, slip.slipped, time * 1e6,
                        slip.lock.flag * 1e6, slip.lock.settle * 1e6, slip.lock.final_error * 1e12);
            if (std::labs(slip.slipped) == 1)
                slowest = std::max(slowest, time);
            else if (slip.slipped != 0)
                failed = true;
        }
    }
    figure("slip_lock_time_us", failed || slowest < 0 ? 1e9 : slowest * 1e6);
}

// FULL RUN

// The linearised loop at each target, in the band and trim that calibration picks there.
int linear_figures(const Parameters& p, double slope_scale, std::map<double, LockPoint>& locks) {
    int status = 0;
    for (double fout : targets) {
        Calibration calibration;
        if (!calibrate_target(p, fout, calibration)) {
            status = 1;
            continue;
        }
        const LockPoint lock = lock_point(p, calibration.band, calibration.trim, fout);
        const LinearLoop linear = linear_loop(p, lock, slope_scale);
        const LoopFigures loop = loop_figures(linear);
        std::printf("note: %.2f GHz: lock at %.3f V%s, Kvco %.1f MHz/V, pump slope %.1f uA at %.1f ps (Icp %.1f uA), "
                    "crossover %.3f MHz, peaking %.2f dB, sampling delay %.2f ns as exp(-sT)\n",
                    fout / 1e9, lock.vlock, lock.inside ? "" : " (band end, out of reach)", lock.kvco / 1e6,
                    linear.slope * 1e6, lock.rest_error * 1e12, lock.icp * 1e6, loop.crossover_hz / 1e6,
                    loop.peaking_db, p.sampling_delay * 1e9);
        figure("fout_ghz", fout / 1e9);
        figure("band", lock.band);
        figure("trim", lock.trim);
        figure("vlock_v", lock.vlock);
        figure("kvco_mhz_per_v", lock.kvco / 1e6);
        figure("pump_gain_ratio", linear.slope / lock.icp);
        figure("bandwidth_mhz", loop.bandwidth_hz / 1e6);
        figure("phase_margin_deg", loop.phase_margin_deg);
        if (!lock.inside)
            status = 1;
        locks[fout] = lock;
    }
    return status;
}

// The pump slope of the data multiplied by X in the linearised loop alone. Calibration does not
// see the slope, so band and trim stay those of the data.
int slope_scale_mode(const Parameters& p, double slope_scale) {
    std::printf("note: linearised loop with the pump slope of the parameter file times %g\n", slope_scale);
    figure("slope_scale", slope_scale);
    std::map<double, LockPoint> locks;
    return linear_figures(p, slope_scale, locks);
}

int full_mode(const Parameters& p) {
    std::map<double, LockPoint> locks;
    int status = linear_figures(p, 1, locks);

    const double fout = targets[1];
    // The phase at close is whatever calibration leaves, so each start is run at eight feedback
    // phases and the slowest counts.
    for (double vstart : {0.0, p.vdd}) {
        LockRun worst;
        bool first = true;
        double fastest = 1e9;
        int failed_runs = 0;
        for (int k = 0; k < lock_phases; ++k) {
            const LockRun run = lock_run(p, fout, vstart, k * p.ratio / static_cast<double>(lock_phases));
            if (!run.locked || !run.settled) {
                ++failed_runs;
                continue;
            }
            const double time = lock_time(run.flag, run.settle);
            fastest = std::min(fastest, time);
            if (first || time > lock_time(worst.flag, worst.settle))
                worst = run;
            first = false;
        }
        if (failed_runs) {
            std::printf("note: lock from vctrl %.2f V: %d of %d feedback phases give no lock flag or no settling "
                        "within %.0f us of band-search completion\n",
                        vstart, failed_runs, lock_phases, lock_span * 1e6);
            figure("lock_time_us", 1e9);
            figure("lock_flag_us", 1e9);
            figure("settle_us", 1e9);
            continue;
        }
        std::printf("note: lock from vctrl %.2f V at band-search completion over %d feedback phases: %.3f to %.3f "
                    "us, final phase error %.1f ps\n",
                    vstart, lock_phases, fastest * 1e6, lock_time(worst.flag, worst.settle) * 1e6,
                    worst.final_error * 1e12);
        figure("lock_time_us", lock_time(worst.flag, worst.settle) * 1e6);
        figure("lock_flag_us", worst.flag * 1e6);
        figure("settle_us", worst.settle * 1e6);
    }

    report_slip(p, fout);

    if (locks.count(fout)) {
        const Jitter jitter = jitter_estimate(p, linear_loop(p, locks.at(fout)), fout);
        std::printf("note: rj_estimate_ps is an estimate from the noise inputs of the parameter file through the "
                    "linearised loop, 10 kHz to 100 MHz: pump %.3f, bias %.3f, oscillator %.3f, filter resistor "
                    "%.3f ps\n",
                    jitter.pump * 1e12, jitter.bias * 1e12, jitter.oscillator * 1e12, jitter.resistor * 1e12);
        figure("rj_estimate_ps", jitter.total * 1e12);
    } else {
        status = 1;
    }
    return status;
}


// DETECTOR CASES
// Acquisition at 4.00 GHz in cases that bring edges into the reset, for comparing the edge-blocking
// detector with the plain one (--plain-detector). Each case prints one line with its lock time and
// the edges that met a reset, held or lost.

struct CaseRun {
    bool started = false;  // calibration closed, and for events in lock the loop was locked first
    LockRun lock;
    EdgeCounts edges;
    double peak_error = 0;  // largest detector-cycle error, t_fb - t_ref either way
};

double case_time(const CaseRun& run) {
    return run.started && run.lock.locked && run.lock.settled ? lock_time(run.lock.flag, run.lock.settle) : 1e9;
}

// From close with vctrl forced to a rail. A band offset other than 0 sets band and trim by hand
// (CTRL manual), the band that many codes from the calibrated one, so the loop closes at the end
// of START without a search.
CaseRun close_run(const Parameters& p, double fout, const Calibration& calibrated, int band_offset, double vstart,
                  int flip_flop, double phase) {
    Session session(p, fout / p.ratio);
    session.vctrl_at_close = vstart;
    session.phase_at_close = phase;
    session.record_from_close = true;
    if (flip_flop)
        session.at_close = [flip_flop](Loop& loop) { loop.set_flip_flop(flip_flop > 0); };
    CaseRun out;
    if (band_offset) {
        session.logic.write(BAND_SET, calibrated.band + band_offset);
        session.logic.write(TRIM_SET, calibrated.trim);
        session.logic.write(CTRL, CTRL_ENABLE | CTRL_MANUAL);
        session.run_until([&] { return session.close_time >= 0; }, 100e-6);
        out.started = session.close_time >= 0 && session.loop.controls().band == calibrated.band + band_offset;
    } else {
        out.started = calibrate(session).done;
    }
    if (!out.started)
        return out;
    session.run_until([&] { return false; }, session.close_time + lock_span);

    const Settle settle = settle_time(session.loop.phase_errors(), settle_tolerance, settle_window);
    out.lock.locked = session.locked_time >= 0 && session.logic.status().locked;
    out.lock.settled = settle.settled;
    out.lock.flag = session.locked_time - session.close_time;
    out.lock.settle = settle.time - session.close_time;
    out.lock.final_error = settle.final_error;
    out.edges = session.loop.detector().edges();
    out.peak_error = peak_error(session.loop.cycles(), session.close_time);
    return out;
}

// The reference moves by `step` (a fraction) at a reference edge, lock_span after close, with the
// loop locked by then. Times run from that edge, the flag time being the start of the flag's last run.
CaseRun step_run(const Parameters& p, double fout, double step) {
    Session session(p, fout / p.ratio);
    session.record_from_close = true;
    CaseRun out;
    if (!calibrate(session).done)
        return out;
    session.run_until([&] { return false; }, session.close_time + lock_span);
    Loop& loop = session.loop;
    out.started = session.locked_time >= 0 && session.logic.status().locked &&
                  settle_time(loop.phase_errors(), settle_tolerance, settle_window).settled;
    if (!out.started)
        return out;

    const double from = loop.time();
    bool flag_high = true;
    double flag = from;
    session.logic.on_cycle = [&](double t) {
        const bool locked = session.logic.status().locked;
        if (locked && !flag_high)
            flag = t;
        flag_high = locked;
    };
    const EdgeCounts before = loop.detector().edges();
    loop.change_reference(fout / p.ratio * (1 + step));
    session.run_for(lock_span);
    session.logic.on_cycle = nullptr;

    std::vector<PhaseSample> errors;
    for (const PhaseSample& sample : loop.phase_errors())
        if (sample.time > from)
            errors.push_back(sample);
    const Settle settle = settle_time(errors, settle_tolerance, settle_window);
    out.lock.locked = flag_high;
    out.lock.settled = settle.settled;
    out.lock.flag = flag - from;
    out.lock.settle = settle.time - from;
    out.lock.final_error = settle.final_error;
    out.edges = edges_since(loop.detector().edges(), before);
    out.peak_error = peak_error(loop.cycles(), from);
    return out;
}

void print_case(const std::string& name, const std::vector<CaseRun>& runs) {
    const CaseRun* worst = nullptr;
    double total = 0;
    int locked = 0;
    EdgeCounts all;
    double peak = 0;
    for (const CaseRun& run : runs) {
        peak = std::max(peak, run.peak_error);
        const double time = case_time(run);
        if (time < 1e9) {
            ++locked;
            total += time;
        }
        if (!worst || time > case_time(*worst))
            worst = &run;
        all.in_reset += run.edges.in_reset;
        all.after_reset += run.edges.after_reset;
        all.held += run.edges.held;
        all.lost += run.edges.lost;
    }
    const double slowest = case_time(*worst);
    if (slowest >= 1e9)
        std::printf("note: case %s: %s\n", name.c_str(),
                    !worst->started ? "its start was never reached"
                                    : (std::string("lock flag ") + (worst->lock.locked ? "up" : "not up") +
                                       " and phase error " + (worst->lock.settled ? "settled" : "not settled") +
                                       " at the end of the run, final error " +
                                       std::to_string(static_cast<int>(std::lround(worst->lock.final_error * 1e12))) +
                                       " ps")
                                          .c_str());
    std::printf("case %s lock_us %.4g mean_us %.4g locked %d runs %zu in_reset %d after_reset %d held %d lost %d "
                "all_in_reset %d all_after_reset %d all_held %d all_lost %d peak_error_ns %.3f\n",
                name.c_str(), slowest < 1e9 ? slowest * 1e6 : 1e9,
                locked == static_cast<int>(runs.size()) ? total / locked * 1e6 : 1e9, locked, runs.size(),
                worst->edges.in_reset, worst->edges.after_reset, worst->edges.held, worst->edges.lost, all.in_reset,
                all.after_reset, all.held, all.lost, peak * 1e9);
}

int detector_cases_mode(const Parameters& p) {
    const double fout = targets[1];
    Calibration calibrated;
    if (!calibrate_target(p, fout, calibrated))
        return 1;
    std::printf("note: detector with block_window %.1f ps and block_latency %.1f ps, reset_width %.1f ps; each case "
                "runs %.0f us, and a case that does not lock in that span prints 1e9\n",
                p.block_window * 1e12, p.block_latency * 1e12, p.reset_width * 1e12, lock_span * 1e6);

    // FROM THE RAILS
    // The calibrated band, then a band one code off on the side that puts the rail far from its
    // lock point: one code up (lower frequency) from 0 V, one code down from VDD.
    struct Rail {
        const char* name;
        int band_offset;
        double vstart;
    };
    const Rail rails[] = {
        {"calibrated_band_from_0v", 0, 0.0},
        {"calibrated_band_from_vdd", 0, p.vdd},
        {"band_up_one_from_0v", 1, 0.0},
        {"band_down_one_from_vdd", -1, p.vdd},
    };
    for (const Rail& rail : rails) {
        const int band = calibrated.band + rail.band_offset;
        if (band < 0 || band > 15) {
            std::printf("note: case %s: band %d does not exist\n", rail.name, band);
            print_case(rail.name, {CaseRun()});
            continue;
        }
        bool inside = false;
        const double vlock = lock_voltage(p, band, fout, &inside);
        std::printf("note: case %s: band %d, trim %d, vctrl %.2f V at close, lock point %.3f V%s, %d feedback "
                    "phases\n",
                    rail.name, band, calibrated.trim, rail.vstart, vlock, inside ? "" : " (out of the band's reach)",
                    lock_phases);
        std::vector<CaseRun> runs;
        for (int k = 0; k < lock_phases; ++k)
            runs.push_back(close_run(p, fout, calibrated, rail.band_offset, rail.vstart, 0,
                                     k * p.ratio / static_cast<double>(lock_phases)));
        print_case(rail.name, runs);
    }

    // REFERENCE STEPS IN LOCK
    for (double step : {0.01, -0.01, 0.02, -0.02}) {
        char name[40];
        std::snprintf(name, sizeof name, "reference_step_%s%.0fpct", step > 0 ? "plus" : "minus", std::fabs(step) * 100);
        bool inside = false;
        const double vlock = lock_voltage(p, calibrated.band, fout * (1 + step), &inside);
        std::printf("note: case %s: reference %+.0f %% in lock, band %d, new lock point %.3f V%s\n", name,
                    step * 100, calibrated.band, vlock, inside ? "" : " (out of the band's reach)");
        print_case(name, {step_run(p, fout, step)});
    }

    // WHOLE-CYCLE STATE
    // One flip-flop set at close, as a start without the clear would leave it, with vctrl where
    // calibration leaves it; then the same state in lock (the slip runs of slip_lock_time_us).
    for (int flip_flop : {1, -1}) {
        const std::string name = flip_flop > 0 ? "whole_cycle_up_at_close" : "whole_cycle_dn_at_close";
        std::printf("note: case %s: %s set at band-search completion, %d feedback phases\n", name.c_str(),
                    flip_flop > 0 ? "up" : "dn", lock_phases);
        std::vector<CaseRun> runs;
        for (int k = 0; k < lock_phases; ++k)
            runs.push_back(
                close_run(p, fout, calibrated, 0, -1, flip_flop, k * p.ratio / static_cast<double>(lock_phases)));
        print_case(name, runs);
    }
    for (bool reference : {true, false}) {
        for (bool shut_at_once : {false, true}) {
            const std::string name = std::string(reference ? "whole_cycle_up_in_lock" : "whole_cycle_dn_in_lock") +
                                     (shut_at_once ? "_shut_at_once" : "");
            const SlipRun slip = slip_run(p, fout, reference, shut_at_once);
            std::printf("note: case %s: %s set in lock%s; %d whole-cycle detector cycles, %ld feedback cycles "
                        "slipped\n",
                        name.c_str(), reference ? "up" : "dn", shut_at_once ? ", gate latency 0 from then on" : "",
                        slip.whole_cycles, slip.slipped);
            CaseRun run;
            run.started = slip.locked_before;
            run.lock = slip.lock;
            run.edges = slip.edges;
            run.peak_error = slip.peak_error;
            print_case(name, {run});
        }
    }
    return 0;
}

// PLOT TABLES

std::ofstream open_table(const std::string& folder, const std::string& name) {
    const std::string path = folder + "/" + name;
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    return out;
}

// The run named on the parameter file's first line, when it has one.
std::string source_of(const std::string& file) {
    std::ifstream in(file);
    std::string first;
    std::getline(in, first);
    if (first.rfind("#", 0) != 0)
        return file;
    const std::size_t start = first.find_first_not_of("# ");
    return start == std::string::npos ? file : file + " (" + first.substr(start) + ")";
}

int plots_mode(const Parameters& p, const Options& options) {
    const double fout = targets[1];
    const std::string heading = "# model estimate from the parameter file " + source_of(options.file) + "\n";
    Calibration calibration;
    if (!calibrate_target(p, fout, calibration))
        return 1;
    const LockPoint lock = lock_point(p, calibration.band, calibration.trim, fout);

    // NOISE TABLE
    std::ofstream noise = open_table(options.plots, "phase_noise.tsv");
    noise << heading;
    char note[300];
    std::snprintf(note, sizeof note,
                  "# %.2f GHz, band %d, trim %d, vlock %.3f V: L(f) single sideband through the linearised loop, "
                  "as integrated for rj_estimate_ps\n",
                  fout / 1e9, lock.band, lock.trim, lock.vlock);
    noise << note;
    write_phase_noise(noise, p, linear_loop(p, lock));
    if (!noise)
        throw std::runtime_error("cannot write phase_noise.tsv");
    if (!lock.inside)
        std::printf("note: band %d does not reach %.2f GHz within its table\n", lock.band, fout / 1e9);

    // LOCK TRANSIENT
    // The run behind lock_time_us from 0 V is the slowest of the eight feedback phases. A run that never
    // locks counts as the slowest.
    const double never = std::numeric_limits<double>::infinity();
    Trace slowest;
    LockRun worst;
    double worst_time = -1;
    int worst_phase = 0;
    for (int k = 0; k < lock_phases; ++k) {
        Trace trace;
        const LockRun run = lock_run(p, fout, 0.0, k * p.ratio / static_cast<double>(lock_phases), &trace);
        const double time = run.locked && run.settled ? lock_time(run.flag, run.settle) : never;
        if (time > worst_time) {
            worst_time = time;
            worst = run;
            worst_phase = k;
            slowest = std::move(trace);
        }
    }

    std::ofstream transient = open_table(options.plots, "lock_transient.tsv");
    transient << heading;
    char summary[400];
    if (worst_time < never)
        std::snprintf(summary, sizeof summary,
                      "%.2f GHz from vctrl 0 V at band-search completion, %.0f oscillator cycles added at close "
                      "(slowest of %d feedback phases): lock %.3f us (flag %.3f us, settling %.3f us), final phase "
                      "error %.1f ps\n",
                      fout / 1e9, worst_phase * p.ratio / static_cast<double>(lock_phases), lock_phases,
                      worst_time * 1e6, worst.flag * 1e6, worst.settle * 1e6, worst.final_error * 1e12);
    else
        std::snprintf(summary, sizeof summary,
                      "%.2f GHz from vctrl 0 V at band-search completion, %.0f oscillator cycles added at close: no "
                      "lock flag or no settling within %.0f us\n",
                      fout / 1e9, worst_phase * p.ratio / static_cast<double>(lock_phases), lock_span * 1e6);
    transient << "# " << summary;
    transient << "# vctrl and the feedback frequency against the reference as each reference edge arrives\n";
    transient << "time_us\tvctrl_v\tphase_error_ps\tfeedback_error_ppm\n";
    char line[200];
    for (const PhaseSample& sample : slowest.errors) {
        const auto edge = std::lower_bound(slowest.edges.begin(), slowest.edges.end(), sample.time);
        const double vctrl = slowest.vctrl.at(edge - slowest.edges.begin());
        const double frequency = vco_frequency(p, slowest.band, vctrl);
        std::snprintf(line, sizeof line, "%.4f\t%.6f\t%.3f\t%.2f\n", (sample.time - slowest.close_time) * 1e6,
                      vctrl, sample.error * 1e12, (frequency / fout - 1) * 1e6);
        transient << line;
    }
    if (!transient)
        throw std::runtime_error("cannot write lock_transient.tsv");

    std::printf("note: wrote phase_noise.tsv and lock_transient.tsv into %s\n", options.plots.c_str());
    std::printf("note: lock transient at %s", summary);
    return worst_time < never ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options = parse(argc, argv);
        ReadOptions read;
        read.pump_charge_optional = options.calibrate;
        Parameters p = read_parameters(options.file, read);
        if (options.plain) {
            std::printf("note: plain three-state detector, block_window 0 in place of the file's %.1f ps\n",
                        p.block_window * 1e12);
            p.block_window = 0;
        }
        if (options.step)
            return phase_step_mode(p, options);
        if (options.calibrate)
            return calibrate_mode(p);
        if (!options.plots.empty())
            return plots_mode(p, options);
        if (options.values.count("--slope-scale"))
            return slope_scale_mode(p, options.values.at("--slope-scale"));
        if (options.cases)
            return detector_cases_mode(p);
        return full_mode(p);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "mica_model: %s\n", error.what());
        return 2;
    } catch (const ParameterError& error) {
        std::fprintf(stderr, "mica_model: %s\n", error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "mica_model: %s\n", error.what());
        return 1;
    }
}
