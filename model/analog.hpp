#pragma once

#include "params.hpp"

#include <limits>
#include <vector>

constexpr double infinity = std::numeric_limits<double>::infinity();

double interpolate(const std::vector<Point>& points, double x);
double interpolate_log(const std::vector<Point>& points, double x);

// FILTER
// vctrl sits on C2 (with the varactor and pump), R in series with C1 hangs from it.

struct FilterState {
    double vctrl = 0;
    double vc1 = 0;
};

struct Preset {
    bool on = false;
    double voltage = 0;
    double resistance = infinity;
};

double preset_resistance(const Parameters& p);
FilterState advance_filter(const Parameters& p, const FilterState& x, double current, double dt);
FilterState advance_filter(const Parameters& p, const FilterState& x, double current, const Preset& preset,
                           double dt);
FilterState advance_pumped(const Parameters& p, const FilterState& x, double current, const Preset& preset,
                           double dt);

// OSCILLATOR

double vco_frequency(const Parameters& p, int band, double vctrl);
double vco_gain(const Parameters& p, int band, double vctrl);
double lock_voltage(const Parameters& p, int band, double frequency, bool* inside = nullptr);

// PUMP

bool charge_in_table(const Parameters& p, int trim, double phase_error);
double pump_charge(const Parameters& p, int trim, double phase_error);
double pump_rest_error(const Parameters& p, int trim);
double pump_slope(const Parameters& p, int trim, double phase_error);

// DETECTOR
// Three-state detector with optional edge blocking. Each completed cycle reports the time of its
// first edge, its phase error (t_fb - t_ref) and the end of reset.

struct DetectorCycle {
    double first = 0;
    double reset_start = 0;
    double reset_end = 0;
    double phase_error = 0;
};

// Edges that reached a detector input while its flip-flops were in reset, or behind the gates'
// block after it. Each is either held and replayed as the gate passes, or lost.
struct EdgeCounts {
    int in_reset = 0;
    int after_reset = 0;  // inside the block that follows the reset
    int held = 0;
    int lost = 0;
};

class Detector {
public:
    Detector(double reset_width, double block_window, double block_latency = 0)
        : reset_width_(reset_width), block_window_(block_window), block_latency_(block_latency) {}

    void clear();
    void ref_edge(double t);
    void fb_edge(double t);
    void set_flip_flop(bool reference, double t);
    void set_block_latency(double latency) { block_latency_ = latency; }

    double next_event() const;
    void handle_event(double t);

    bool up() const { return up_; }
    bool dn() const { return dn_; }
    bool in_reset() const { return resetting_; }
    bool idle() const { return !up_ && !dn_ && !resetting_ && !blocking_; }
    int lost_edges() const { return edges_.lost; }
    int held_edges() const { return edges_.held; }
    const EdgeCounts& edges() const { return edges_; }

    bool cycle_ready() const { return ready_; }
    DetectorCycle take_cycle() {
        ready_ = false;
        return cycle_;
    }

private:
    void set(bool reference, double t);
    void start_reset(double t);
    void arrive(bool reference, double t);

    double reset_width_;
    double block_window_;
    double block_latency_;
    bool up_ = false;
    bool dn_ = false;
    double up_time_ = 0;
    double dn_time_ = 0;
    bool resetting_ = false;
    double reset_start_ = 0;
    bool blocking_ = false;
    bool held_ref_ = false;
    bool held_fb_ = false;
    EdgeCounts edges_;
    bool ready_ = false;
    DetectorCycle cycle_;
};
