#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

Loop::Loop(const Parameters& p)
    : p_(p), detector_(p.reset_width, p.block_window, p.block_latency) {
    fref_ = p.fref;
    preset_.resistance = preset_resistance(p);
    const double series = p.c1 * p.c2_total() / (p.c1 + p.c2_total());
    const double with_preset = p.r_filter * preset_.resistance * p.c1 * p.c2_total() / p.preset_tau;
    const double fast = std::min(p.r_filter * series, with_preset);
    panel_ = std::min(0.25e-9, fast / 8);
    coarse_panel_ = std::max(panel_, fast / 8);
}

// SETUP

void Loop::set_reference(double fref, double first_edge) {
    fref_ = fref;
    ref_origin_ = first_edge - ref_index_ / fref;
}

void Loop::shift_reference(double delay) {
    ref_origin_ += delay;
}

// The next reference edge keeps its time and the period changes from there.
void Loop::change_reference(double fref) {
    const double next = ref_origin_ + ref_index_ / fref_;
    fref_ = fref;
    ref_origin_ = next - ref_index_ / fref;
}

void Loop::set_controls(const Controls& controls) {
    apply_controls(controls);
}

// Phase in oscillator cycles; the next feedback edge comes at the next multiple of the ratio.
void Loop::set_phase(double cycles) {
    theta_ = cycles;
    fb_crossings_ = static_cast<long>(std::floor(cycles / p_.ratio));
    count_crossings_ = static_cast<long>(std::floor(cycles / (2.0 * p_.ratio)));
    pending_.clear();
}

// The detector's up (reference) or dn flip-flop set now, outside its inputs.
void Loop::set_flip_flop(bool reference) {
    if (!controls_.en_cp)
        throw std::logic_error("the detector runs only with the pump enabled");
    detector_.set_flip_flop(reference, time_);
    detector_changed();
}

// OSCILLATOR

double Loop::frequency_at(const FilterState& x) const {
    switch (mode_) {
    case Oscillator::stopped:
        return 0;
    case Oscillator::free_running:
        return controls_.en_bias || controls_.en_vco ? free_frequency_ : 0;
    case Oscillator::normal:
        break;
    }
    if (!controls_.en_vco)
        return 0;
    return vco_frequency(p_, controls_.band, x.vctrl);
}

double Loop::frequency() const {
    return frequency_at(filter_);
}

// Simpson's rule on the closed-form vctrl, in panels of an eighth of the filter's fast time
// constant, and of at most 0.25 ns while the pump runs.
double Loop::phase_after(const FilterState& x, double current, double dt) const {
    if (dt <= 0)
        return 0;
    if (mode_ != Oscillator::normal || !controls_.en_vco)
        return frequency_at(x) * dt;
    const double panel = controls_.en_cp ? panel_ : coarse_panel_;
    const int panels = std::max(2, 2 * static_cast<int>(std::ceil(dt / (2 * panel))));
    const double h = dt / panels;
    double sum = 0;
    for (int i = 0; i <= panels; ++i) {
        const double weight = (i == 0 || i == panels) ? 1 : (i % 2 ? 4 : 2);
        sum += weight * frequency_at(advance_pumped(p_, x, current, preset_, i * h));
    }
    return sum * h / 3;
}

double Loop::crossing_time(const FilterState& x, double current, double dt, double target) const {
    const double total = phase_after(x, current, dt);
    double tau = dt * std::clamp(target / total, 0.0, 1.0);
    for (int i = 0; i < 4; ++i) {
        const double f = frequency_at(advance_pumped(p_, x, current, preset_, tau));
        if (f <= 0)
            break;
        tau = std::clamp(tau - (phase_after(x, current, tau) - target) / f, 0.0, dt);
    }
    return tau;
}

// STEP
// The step ends early at a delayed divider edge that a crossing inside it schedules.

void Loop::step_to(double t1) {
    const double dt = t1 - time_;
    if (dt <= 0)
        return;
    const double current = pump_current_;
    const double advance = phase_after(filter_, current, dt);
    const double fb_ratio = p_.ratio;
    const double count_ratio = 2.0 * p_.ratio;

    std::vector<Pending>& found = crossings_;
    found.clear();
    double end = t1;
    for (long n = fb_crossings_ + 1; n * fb_ratio <= theta_ + advance; ++n) {
        const double tc = time_ + crossing_time(filter_, current, dt, n * fb_ratio - theta_);
        found.push_back({tc, true});
        end = std::min(end, tc + p_.div_delay);
    }
    for (long n = count_crossings_ + 1; n * count_ratio <= theta_ + advance; ++n) {
        const double tc = time_ + crossing_time(filter_, current, dt, n * count_ratio - theta_);
        found.push_back({tc, false});
        end = std::min(end, tc + p_.div_delay);
    }

    for (const Pending& crossing : found) {
        if (crossing.time > end)
            continue;
        if (crossing.feedback)
            ++fb_crossings_;
        else
            ++count_crossings_;
        const Pending event{crossing.time + p_.div_delay, crossing.feedback};
        pending_.insert(std::upper_bound(pending_.begin(), pending_.end(), event,
                                         [](const Pending& a, const Pending& b) { return a.time < b.time; }),
                        event);
    }

    const double taken = end - time_;
    theta_ += end < t1 ? phase_after(filter_, current, taken) : advance;
    filter_ = advance_pumped(p_, filter_, current, preset_, taken);
    time_ = end;
}

// RUN

double Loop::next_ref_time() const {
    long index = ref_index_;
    if (!controls_.en_cp && index % 2)
        ++index;  // only the clk_logic edges matter while the pump is off
    return ref_origin_ + index / fref_;
}

void Loop::run_until(double t_end) {
    while (time_ < t_end) {
        const double step = controls_.en_cp ? fine_step : coarse_step;
        const double ref = next_ref_time();
        const double pending = pending_.empty() ? infinity : pending_.front().time;
        const double detector = detector_.next_event();
        const double target = std::min({t_end, ref, pending, detector, time_ + step});
        step_to(std::max(target, time_));

        if (detector_.next_event() <= time_) {
            detector_.handle_event(time_);
            detector_changed();
        }
        while (!pending_.empty() && pending_.front().time <= time_) {
            const Pending event = pending_.front();
            pending_.pop_front();
            if (event.feedback) {
                fb_edge(time_);
            } else {
                clk_count_ = !clk_count_;
                if (clk_count_)
                    ++count_edges_;
                if (logic_)
                    logic_->clock_count(time_, clk_count_);
            }
        }
        if (next_ref_time() <= time_)
            ref_edge(time_);
    }
}

void Loop::ref_edge(double t) {
    long index = ref_index_;
    if (!controls_.en_cp && index % 2)
        ++index;
    ref_index_ = index + 1;

    if (controls_.en_cp) {
        if (recording_) {
            ref_edges_.push_back(t);
            ref_vctrl_.push_back(filter_.vctrl);
        }
        detector_.ref_edge(t);
        detector_changed();
    }
    if (index % 2 == 0) {
        clk_logic_ = index % 4 == 0;
        if (logic_) {
            logic_->clock_logic(t, clk_logic_, lk_);
            apply_controls(logic_->controls());
        }
    }
}

void Loop::fb_edge(double t) {
    if (!controls_.en_cp)
        return;
    if (recording_)
        fb_edges_.push_back(t);
    detector_.fb_edge(t);
    detector_changed();
}

// PUMP

void Loop::update_pump() {
    double current = p_.pump_leakage;
    if (controls_.en_cp) {
        const double up = p_.iup.at(controls_.trim);
        const double dn = p_.idn.at(controls_.trim);
        if (detector_.in_reset())
            current += up - dn;
        else if (detector_.up())
            current += up;
        else if (detector_.dn())
            current -= dn;
    }
    pump_current_ = current;
}

void Loop::detector_changed() {
    if (detector_.cycle_ready())
        finish_cycle(detector_.take_cycle());
    if (!pulse_open_ && (detector_.up() || detector_.dn())) {
        pulse_open_ = true;
        pulse_clean_ = !preset_.on;
        pulse_start_ = filter_;
    }
    update_pump();
}

// The pulse ran on the DC currents. Where the phase error lies inside the measured curve, the
// pulse is advanced again from its start with the curve's charge spread evenly over it.
void Loop::finish_cycle(const DetectorCycle& cycle) {
    const int trim = controls_.trim;
    const double span = cycle.reset_end - cycle.first;
    if (pulse_open_ && pulse_clean_ && span > 0 && charge_in_table(p_, trim, cycle.phase_error)) {
        const double charge = pump_charge(p_, trim, cycle.phase_error);
        filter_ = advance_pumped(p_, pulse_start_, charge / span + p_.pump_leakage, preset_, span);
    }
    pulse_open_ = false;
    lk_ = std::fabs(cycle.phase_error) < p_.lock_window;
    if (recording_)
        cycles_.push_back(cycle);
}

// CONTROLS

void Loop::apply_controls(const Controls& next) {
    const Controls before = controls_;
    controls_ = next;

    preset_.on = next.sel_lo || next.sel_mid || next.sel_hi;
    if (next.sel_lo)
        preset_.voltage = p_.vdd / 3;
    else if (next.sel_mid)
        preset_.voltage = p_.vdd / 2;
    else if (next.sel_hi)
        preset_.voltage = 2 * p_.vdd / 3;

    if (next.en_cp != before.en_cp) {
        detector_.clear();
        pulse_open_ = false;
        lk_ = false;
    }
    if (pulse_open_ && (next.trim != before.trim || next.band != before.band || preset_.on))
        pulse_clean_ = false;
    update_pump();

    const bool changed = before.band != next.band || before.trim != next.trim || before.en_bias != next.en_bias ||
                         before.en_vco != next.en_vco || before.en_cp != next.en_cp || before.sel_lo != next.sel_lo ||
                         before.sel_mid != next.sel_mid || before.sel_hi != next.sel_hi;
    if (changed && on_controls)
        on_controls(*this, before);
}

// RESULTS

// Each reference edge is paired with the nearest feedback edge, as in the loop bench's measurement.
std::vector<PhaseSample> Loop::phase_errors() const {
    std::vector<PhaseSample> out;
    if (fb_edges_.empty())
        return out;
    const double half = 0.5 / fref_;
    for (double ref : ref_edges_) {
        if (ref - half < ref_edges_.front() - half || ref + half > time_)
            continue;
        const auto later = std::lower_bound(fb_edges_.begin(), fb_edges_.end(), ref);
        double nearest;
        if (later == fb_edges_.begin())
            nearest = *later;
        else if (later == fb_edges_.end())
            nearest = *(later - 1);
        else
            nearest = ref - *(later - 1) < *later - ref ? *(later - 1) : *later;
        out.push_back({ref, nearest - ref});
    }
    return out;
}
