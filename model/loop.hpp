#pragma once

#include "analog.hpp"
#include "params.hpp"

#include <deque>
#include <functional>
#include <vector>

struct Controls {
    int band = 8;
    int trim = 8;
    bool en_bias = false;
    bool en_vco = false;
    bool en_cp = false;
    bool sel_lo = false;
    bool sel_mid = false;
    bool sel_hi = false;
};

enum class Oscillator { normal, stopped, free_running };

class LogicPort {
public:
    virtual ~LogicPort() = default;
    virtual void clock_logic(double t, bool level, bool lk) = 0;
    virtual void clock_count(double t, bool level) = 0;
    virtual Controls controls() const = 0;
};

struct PhaseSample {
    double time;
    double error;  // t_fb - t_ref, positive when the feedback is late
};

class Loop {
public:
    explicit Loop(const Parameters& p);

    // SETUP
    void set_reference(double fref, double first_edge);
    void shift_reference(double delay);
    void change_reference(double fref);
    void set_controls(const Controls& controls);
    void attach(LogicPort* logic) { logic_ = logic; }
    void set_vctrl(double v) { filter_ = {v, v}; }
    void set_phase(double cycles);
    void set_oscillator(Oscillator mode, double free_frequency = 0) {
        mode_ = mode;
        free_frequency_ = free_frequency;
    }
    void record(bool on) { recording_ = on; }
    void set_flip_flop(bool reference);
    void set_block_latency(double latency) { detector_.set_block_latency(latency); }

    // RUN
    void run_until(double t_end);

    // STATE
    double time() const { return time_; }
    double vctrl() const { return filter_.vctrl; }
    const FilterState& filter() const { return filter_; }
    double phase() const { return theta_; }
    double frequency() const;
    bool lk() const { return lk_; }
    const Controls& controls() const { return controls_; }
    const Detector& detector() const { return detector_; }
    const std::vector<double>& ref_edges() const { return ref_edges_; }
    const std::vector<double>& ref_vctrl() const { return ref_vctrl_; }  // vctrl at each recorded reference edge
    const std::vector<double>& fb_edges() const { return fb_edges_; }
    const std::vector<DetectorCycle>& cycles() const { return cycles_; }
    long count_edges() const { return count_edges_; }
    std::vector<PhaseSample> phase_errors() const;

    std::function<void(Loop&, const Controls& before)> on_controls;

    // Longest integration step while the pump runs and while it is off.
    double fine_step = 0.5e-9;
    double coarse_step = 4e-9;

private:
    struct Pending {
        double time;
        bool feedback;  // else a clk_count toggle
    };

    double next_ref_time() const;
    double frequency_at(const FilterState& x) const;
    double phase_after(const FilterState& x, double current, double dt) const;
    double crossing_time(const FilterState& x, double current, double dt, double target) const;
    void step_to(double t1);
    void ref_edge(double t);
    void fb_edge(double t);
    void detector_changed();
    void finish_cycle(const DetectorCycle& cycle);
    void apply_controls(const Controls& next);
    void update_pump();

    const Parameters& p_;
    double panel_ = 0.25e-9;
    double coarse_panel_ = 0.25e-9;
    LogicPort* logic_ = nullptr;
    Controls controls_;
    Preset preset_;
    Oscillator mode_ = Oscillator::normal;
    double free_frequency_ = 0;

    double time_ = 0;
    FilterState filter_;
    double theta_ = 0;
    long fb_crossings_ = 0;
    long count_crossings_ = 0;
    std::deque<Pending> pending_;
    std::vector<Pending> crossings_;

    double fref_ = 0;
    double ref_origin_ = 0;
    long ref_index_ = 0;
    bool clk_logic_ = false;
    bool clk_count_ = false;
    long count_edges_ = 0;

    Detector detector_;
    double pump_current_ = 0;
    bool pulse_open_ = false;
    bool pulse_clean_ = false;
    FilterState pulse_start_;
    bool lk_ = false;

    bool recording_ = false;
    std::vector<double> ref_edges_;
    std::vector<double> ref_vctrl_;
    std::vector<double> fb_edges_;
    std::vector<DetectorCycle> cycles_;
};
