#include "analog.hpp"
#include "figures.hpp"
#include "linear.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "runs.hpp"

#include "../measure/check.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;
const double ps = 1e-12;
const double ns = 1e-9;

std::string model_path;  // mica_model, built beside this test

// CHECKS

struct Check : BasicCheck {
    void rejects(const std::string& what, const std::string& text, const std::string& expected) {
        try {
            parse_parameters(text, "case");
        } catch (const ParameterError& error) {
            if (std::string(error.what()).find(expected) == std::string::npos)
                fail(what + " failed with '" + error.what() + "', expected a message with '" + expected + "'");
            return;
        }
        fail(what + " was accepted");
    }
};

Suite<Check> suite;

void run(const std::string& name, void (*test)(Check&)) {
    suite.run(name, test);
}

// PARAMETER TEXT
// A complete set with a linear oscillator (4 GHz at 0.9 V, 100 MHz/V) and a linear pump curve
// equal to its DC current, so that table and fallback agree.

struct Text {
    std::map<std::string, std::string> scalars = {
        {"vdd", "1.8"}, {"temperature", "27"}, {"fref", "250e6"}, {"ratio", "16"},
        {"reset_width", "300e-12"}, {"block_window", "0"}, {"block_latency", "0"},
        {"sampling_delay", "2e-9"}, {"div_delay", "0"}, {"lock_window", "100e-12"},
        {"preset_tau", "0.74e-6"}, {"r_filter", "15e3"}, {"c1", "20e-12"}, {"c2", "0.75e-12"},
        {"c_vctrl", "0.442e-12"}, {"pump_leakage", "0"}, {"vco_bias_sensitivity", "0"},
    };
    double iup = 150e-6;
    double idn = 150e-6;
    double slope = 150e-6;
    double kvco = 100e6;
    std::string pump_noise = "1e3 0\n1e9 0\n";
    std::string bias_noise = "1e3 0\n1e9 0\n";
    std::string vco_noise = "1e3 -120\n1e9 -120\n";
    std::string extra;
    std::string skip_table;

    std::string str() const {
        std::ostringstream out;
        out << "# test set\n";
        for (const auto& [key, value] : scalars)
            out << key << " = " << value << "\n";
        if (skip_table != "pump_dc") {
            out << "table pump_dc\n";
            for (int trim = 0; trim < 16; ++trim)
                out << trim << " " << iup << " " << idn << "\n";
            out << "end\n";
        }
        if (skip_table != "pump_charge") {
            out << "table pump_charge\n";
            for (int trim = 0; trim < 16; ++trim)
                for (double t : {-2e-9, 0.0, 2e-9})
                    out << trim << " " << t << " " << slope * t << "\n";
            out << "end\n";
        }
        if (skip_table != "vco_freq") {
            out << "table vco_freq\n";
            for (int band = 0; band < 16; ++band)
                for (double v : {0.0, 1.8})
                    out << band << " " << v << " " << 4e9 + kvco * (v - 0.9) - 40e6 * (band - 8) << "\n";
            out << "end\n";
        }
        out << "table pump_noise\n" << pump_noise << "end\n";
        out << "table bias_noise\n" << bias_noise << "end\n";
        out << "table vco_noise\n" << vco_noise << "end\n";
        out << extra;
        return out.str();
    }
};

Parameters parameters(const Text& text) {
    return parse_parameters(text.str(), "test");
}

// PARAMETER FILE

void test_parameters_valid(Check& check) {
    const Parameters p = parameters(Text());
    check.near("fref", p.fref, 250e6, 0);
    check.near("C2 with varactor", p.c2_total(), 1.192e-12, 1e-18);
    check.near("Icp of trim 7", p.icp(7), 150e-6, 1e-12);
    check.near("band 8 at 0.9 V", vco_frequency(p, 8, 0.9), 4e9, 1);
}

void test_parameters_garbled(Check& check) {
    Text text;
    text.scalars["vdd"] = "1.8x";
    check.rejects("a number with a suffix", text.str(), "not a plain number");
    text.scalars["vdd"] = "abc";
    check.rejects("a word for a number", text.str(), "not a number");
    text.scalars["vdd"] = "nan";
    check.rejects("nan", text.str(), "not finite");
    check.rejects("a line without '='", Text().str() + "vdd 1.8\n", "expected 'key = value'");
    check.rejects("a table without end", Text().str() + "table pump_noise\n1e3 0\n", "");
    std::string short_row = Text().str();
    short_row.replace(short_row.find("table bias_noise\n1e3 0"), 22, "table bias_noise\n1e3");
    check.rejects("a short row", short_row, "row has 1 fields");
    check.rejects("an empty file", "", "missing key");
}

void test_parameters_missing(Check& check) {
    Text text;
    text.scalars.erase("c1");
    check.rejects("a missing scalar", text.str(), "missing key 'c1'");
    Text table;
    table.skip_table = "pump_dc";
    check.rejects("a missing table", table.str(), "missing table 'pump_dc'");
    const std::string dropped = [] {
        std::string full = Text().str();
        const auto at = full.find("\n11 ");
        const auto end = full.find('\n', at + 1);
        return full.erase(at, end - at);
    }();
    check.rejects("pump_dc without trim 11", dropped, "needs all 16");
}

void test_parameters_repeated_unknown_range(Check& check) {
    check.rejects("a repeated key", Text().str() + "c1 = 20e-12\n", "given twice");
    check.rejects("a repeated table", Text().str() + "table vco_noise\n1e3 -120\n1e9 -120\nend\n", "given twice");
    check.rejects("an unknown key", Text().str() + "icp = 150e-6\n", "unknown key 'icp'");
    check.rejects("an unknown table", Text().str() + "table vco_gain\nend\n", "unknown table");
    Text range;
    range.scalars["r_filter"] = "15";
    check.rejects("R below range", range.str(), "r_filter 15 is outside");
    Text ratio;
    ratio.scalars["ratio"] = "16.5";
    check.rejects("a fractional ratio", ratio.str(), "whole number");
    Text sign;
    sign.slope = -150e-6;
    check.rejects("a pump curve of the wrong sign", sign.str(), "wrong sign");
    check.rejects("noise tables short of 100 MHz",
                  [] {
                      std::string full = Text().str();
                      const auto at = full.find("table vco_noise\n1e3 -120\n1e9 -120");
                      return full.replace(at, 33, "table vco_noise\n1e3 -120\n1e7 -120");
                  }(),
                  "must cover 10 kHz to 100 MHz");
}

// FILTER

FilterState direct(const Parameters& p, FilterState x, double current, const Preset& preset, double span) {
    const int steps = 200000;
    const double h = span / steps;
    auto slope = [&](const FilterState& s) {
        const double through_r = (s.vctrl - s.vc1) / p.r_filter;
        const double from_preset = preset.on ? (preset.voltage - s.vctrl) / preset.resistance : 0;
        return FilterState{(current + from_preset - through_r) / p.c2_total(), through_r / p.c1};
    };
    for (int i = 0; i < steps; ++i) {
        auto add = [](const FilterState& a, const FilterState& b, double k) {
            return FilterState{a.vctrl + k * b.vctrl, a.vc1 + k * b.vc1};
        };
        const FilterState k1 = slope(x);
        const FilterState k2 = slope(add(x, k1, h / 2));
        const FilterState k3 = slope(add(x, k2, h / 2));
        const FilterState k4 = slope(add(x, k3, h));
        x.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
        x.vc1 += h / 6 * (k1.vc1 + 2 * k2.vc1 + 2 * k3.vc1 + k4.vc1);
    }
    return x;
}

void test_filter_pump(Check& check) {
    const Parameters p = parameters(Text());
    const FilterState start{0.9, 0.8};
    for (double current : {150e-6, -90e-6}) {
        const FilterState closed = advance_filter(p, start, current, 2 * ns);
        const FilterState steps = direct(p, start, current, Preset(), 2 * ns);
        check.near("vctrl after a pulse", closed.vctrl, steps.vctrl, 1e-7);
        check.near("C1 after a pulse", closed.vc1, steps.vc1, 1e-7);
    }
    // Charge conservation: 150 uA for 2 ns into C1 + C2 once the difference has relaxed.
    const FilterState later = advance_filter(p, advance_filter(p, {0.9, 0.9}, 150e-6, 2 * ns), 0, 1e-6);
    check.near("settled step", later.vctrl, 0.9 + 300e-15 / (20e-12 + 1.192e-12), 1e-9);
}

void test_filter_rails(Check& check) {
    const Parameters p = parameters(Text());
    const Preset off;
    const FilterState middle{0.9, 0.8};
    for (double current : {150e-6, -90e-6}) {
        const FilterState free = advance_filter(p, middle, current, 2 * ns);
        check.near("vctrl inside the rails", advance_pumped(p, middle, current, off, 2 * ns).vctrl, free.vctrl, 1e-12);
    }

    // 200 uA for 4 ns moves C2 by about 0.67 V, so from 50 mV the pump meets the rail early in the pulse.
    const FilterState low{0.05, 0.3};
    const FilterState held = advance_pumped(p, low, -200e-6, off, 4 * ns);
    check.near("vctrl held at 0 V", held.vctrl, 0.0, 1e-12);
    check.truth("C1 discharging into the held rail", held.vc1 < 0.3 && held.vc1 > 0.3 * std::exp(-4 * ns / (p.r_filter * p.c1)));
    const FilterState away = advance_pumped(p, low, 200e-6, off, 4 * ns);
    check.near("up current from the low rail", away.vctrl, advance_filter(p, low, 200e-6, 4 * ns).vctrl, 1e-12);

    const FilterState high{p.vdd - 0.05, p.vdd - 0.3};
    check.near("vctrl held at VDD", advance_pumped(p, high, 200e-6, off, 4 * ns).vctrl, p.vdd, 1e-12);
}

void test_filter_preset(Check& check) {
    const Parameters p = parameters(Text());
    Preset preset;
    preset.on = true;
    preset.voltage = 0.6;
    preset.resistance = preset_resistance(p);
    const FilterState start{1.2, 1.3};
    const FilterState closed = advance_filter(p, start, 20e-6, preset, 0.3e-6);
    const FilterState steps = direct(p, start, 20e-6, preset, 0.3e-6);
    check.near("vctrl on the preset", closed.vctrl, steps.vctrl, 1e-7);
    check.near("C1 on the preset", closed.vc1, steps.vc1, 1e-7);

    // Well past the fast pole the distance to the preset falls by e in one preset_tau.
    const FilterState a = advance_filter(p, {0, 0}, 0, preset, 2e-6);
    const FilterState b = advance_filter(p, a, 0, preset, 0.74e-6);
    check.relative("decay over preset_tau", (b.vctrl - 0.6) / (a.vctrl - 0.6), std::exp(-1.0), 1e-4);
}

// OSCILLATOR, PUMP AND DETECTOR

void test_oscillator(Check& check) {
    const Parameters p = parameters(Text());
    check.near("band 3 at 1.2 V", vco_frequency(p, 3, 1.2), 4e9 + 30e6 + 200e6, 1);
    check.near("clamped below the table", vco_frequency(p, 3, -0.5), vco_frequency(p, 3, 0), 0);
    check.near("Kvco", vco_gain(p, 3, 0.9), 100e6, 1);
    bool inside = false;
    check.near("lock voltage of band 10 at 4.00 GHz", lock_voltage(p, 10, 4e9, &inside), 1.7, 1e-9);
    check.truth("band 10 reaches 4.00 GHz", inside);
    lock_voltage(p, 15, 4e9, &inside);
    check.truth("band 15 does not reach 4.00 GHz", !inside);
}

void test_pump_fallback(Check& check) {
    Text text;
    text.iup = 160e-6;
    text.idn = 140e-6;
    const Parameters p = parameters(text);
    check.truth("3 ns lies outside the table", !charge_in_table(p, 5, 3e-9));
    // Up first: Iup (t + Treset) - Idn Treset; dn first: Iup Treset - Idn (Treset + |t|).
    check.near("fb 3 ns late", pump_charge(p, 5, 3e-9), 160e-6 * 3.3e-9 - 140e-6 * 0.3e-9, 1e-20);
    check.near("fb 3 ns early", pump_charge(p, 5, -3e-9), 160e-6 * 0.3e-9 - 140e-6 * 3.3e-9, 1e-20);
    check.near("in the table", pump_charge(p, 5, 1e-9), 150e-6 * 1e-9, 1e-20);
}

void test_pump_rest(Check& check) {
    Text text;
    text.extra = "";
    text.scalars["pump_leakage"] = "50e-9";
    const Parameters p = parameters(text);
    // 50 nA for 4 ns is 0.2 fC, which 150 uA cancels at -1.333 ps.
    check.near("rest error", pump_rest_error(p, 0), -0.2e-15 / 150e-6, 1e-16);
    check.near("slope", pump_slope(p, 0, 0), 150e-6, 1e-12);
}

struct EdgeRun {
    int lost = 0;
    int held = 0;
    std::vector<double> errors;
};

EdgeRun drive(Detector& detector, double fb_offset, double ref_offset, int cycles) {
    EdgeRun run;
    std::vector<std::pair<double, bool>> edges;
    for (int k = 0; k < cycles; ++k) {
        edges.push_back({k * 4 * ns + fb_offset, false});
        edges.push_back({k * 4 * ns + ref_offset, true});
    }
    std::sort(edges.begin(), edges.end());
    for (const auto& [t, reference] : edges) {
        while (detector.next_event() <= t) {
            detector.handle_event(detector.next_event());
            if (detector.cycle_ready())
                run.errors.push_back(detector.take_cycle().phase_error);
        }
        reference ? detector.ref_edge(t) : detector.fb_edge(t);
    }
    while (detector.next_event() < 1) {
        detector.handle_event(detector.next_event());
        if (detector.cycle_ready())
            run.errors.push_back(detector.take_cycle().phase_error);
    }
    run.lost = detector.lost_edges();
    run.held = detector.held_edges();
    return run;
}

// Feedback leads by 3.8 ns of 4 ns, inside the missing-edge region 2 pi - Delta to 2 pi with
// Delta = 2 pi 0.3 / 4. The plain detector loses the feedback edge that lands in reset and turns
// to up pulses; the blocking detector holds it and keeps the dn sign. The mirror case swaps sides.
void test_detector_missing_edge(Check& check) {
    for (int mirror = 0; mirror < 2; ++mirror) {
        const double lead = mirror ? 0.0 : 3.8 * ns;
        const double lag = mirror ? 3.8 * ns : 0.0;
        const double sign = mirror ? 1 : -1;
        const std::string side = mirror ? "ref leading, " : "fb leading, ";

        Detector plain(300 * ps, 0);
        const EdgeRun lost = drive(plain, lag, lead, 6);
        check.truth(side + "plain detector loses edges", lost.lost > 0);
        check.truth(side + "plain detector turns to the wrong sign", lost.errors.back() * sign < 0);

        Detector blocking(300 * ps, 80 * ps);
        const EdgeRun held = drive(blocking, lag, lead, 6);
        check.truth(side + "blocking detector loses no edge", held.lost == 0 && held.held > 0);
        for (double error : held.errors)
            check.truth(side + "blocking detector keeps the sign", error * sign > 0);
    }

    // At 3.5 ns the next edge comes after reset, so both detectors agree and nothing is held.
    Detector plain(300 * ps, 0);
    Detector blocking(300 * ps, 80 * ps);
    const EdgeRun a = drive(plain, 0, 3.5 * ns, 6);
    const EdgeRun b = drive(blocking, 0, 3.5 * ns, 6);
    check.truth("outside the region nothing is lost", a.lost == 0 && b.lost == 0 && b.held == 0);
    check.near("outside the region the error is -3.5 ns", a.errors.back(), -3.5 * ns, 1e-15);
}

// EDGES IN RESET
// The feedback runs 100 ps a period faster than the reference (3.9 against 4 ns), 2.05 ns after
// it at the start, with a 300 ps reset. The detector reads up pulses that shrink by 100 ps a
// period, then dn pulses that grow, so the feedback edge that follows each reference edge comes
// 0.35, 0.25, 0.15 and 0.05 ns after it in four periods out of every 39. Over 100 reference periods
// that happens twice:
// - plain: the edge at 0.25 ns lands in the reset and is lost, and the next two cycles read up
//   (the wrong sign, 0.15 and 0.05 ns) before the dn pulses come back
// - blocking (80 ps window): the edges at 0.25, 0.15 and 0.05 ns are held in the reset and the one
//   at 0.35 ns behind the block after it, and every cycle from the first dn on reads dn
// - blocking with a 100 ps latency: as above, but the edge at 0.05 ns is lost

struct CountRun {
    EdgeCounts edges;
    int up_cycles = 0;
};

CountRun offset_run(Detector& detector) {
    std::vector<std::pair<double, bool>> edges;
    for (int k = 0; k < 100; ++k)
        edges.push_back({k * 4 * ns, true});
    for (int n = 0; 2.05 * ns + n * 3.9 * ns < 400 * ns; ++n)
        edges.push_back({2.05 * ns + n * 3.9 * ns, false});
    std::sort(edges.begin(), edges.end());
    CountRun run;
    const auto settle = [&](double t) {
        while (detector.next_event() <= t) {
            detector.handle_event(detector.next_event());
            if (detector.cycle_ready())
                run.up_cycles += detector.take_cycle().phase_error > 0;
        }
    };
    for (const auto& [t, reference] : edges) {
        settle(t);
        reference ? detector.ref_edge(t) : detector.fb_edge(t);
    }
    settle(1);
    run.edges = detector.edges();
    return run;
}

void test_detector_edge_counts(Check& check) {
    Detector plain(300 * ps, 0);
    const CountRun a = offset_run(plain);
    check.equal("plain: edges in reset", a.edges.in_reset, 2);
    check.equal("plain: edges after reset", a.edges.after_reset, 0);
    check.equal("plain: held", a.edges.held, 0);
    check.equal("plain: lost", a.edges.lost, 2);
    check.equal("plain: up cycles", a.up_cycles, 21 + 2 * 2);

    Detector blocking(300 * ps, 80 * ps, 40 * ps);
    const CountRun b = offset_run(blocking);
    check.equal("blocking: edges in reset", b.edges.in_reset, 6);
    check.equal("blocking: edges after reset", b.edges.after_reset, 2);
    check.equal("blocking: held", b.edges.held, 8);
    check.equal("blocking: lost", b.edges.lost, 0);
    check.equal("blocking: up cycles", b.up_cycles, 21);

    Detector late(300 * ps, 80 * ps, 100 * ps);
    const CountRun c = offset_run(late);
    check.equal("100 ps latency: edges in reset", c.edges.in_reset, 6);
    check.equal("100 ps latency: edges after reset", c.edges.after_reset, 2);
    check.equal("100 ps latency: held", c.edges.held, 6);
    check.equal("100 ps latency: lost", c.edges.lost, 2);
    check.equal("100 ps latency: up cycles", c.up_cycles, 21);
}

// WHOLE-CYCLE STATE
// The up flip-flop set at 0.5 ns by a glitch on ref, then reference edges at k 4 ns and feedback
// edges `lead` earlier, each feedback period `gain` shorter than the reference's.

EdgeRun glitch_run(Detector& detector, double lead, double gain, int cycles) {
    std::vector<std::pair<double, bool>> edges;
    for (int k = 1; k <= cycles; ++k) {
        edges.push_back({k * 4 * ns, true});
        edges.push_back({k * 4 * ns - lead - (k - 1) * gain, false});
    }
    std::sort(edges.begin(), edges.end());
    EdgeRun run;
    const auto settle = [&](double t) {
        while (detector.next_event() <= t) {
            detector.handle_event(detector.next_event());
            if (detector.cycle_ready())
                run.errors.push_back(detector.take_cycle().phase_error);
        }
    };
    detector.set_flip_flop(true, 0.5 * ns);
    for (const auto& [t, reference] : edges) {
        settle(t);
        reference ? detector.ref_edge(t) : detector.fb_edge(t);
    }
    settle(1);
    run.lost = detector.lost_edges();
    run.held = detector.held_edges();
    return run;
}

// With the feedback 100 ps ahead, each reference edge lands in the reset that the feedback edge
// starts. The blocking detector holds it and replays it 380 ps after the feedback edge, so every
// cycle pumps up for 4 - 0.38 ns, the way of the set flip-flop, whatever the true error. The plain
// detector loses that edge and reads the true -100 ps from the second cycle on. An edge within
// the gate's latency (20 ps after the feedback edge) is lost even with blocking.
void test_detector_whole_cycle(Check& check) {
    Detector blocking(300 * ps, 80 * ps, 40 * ps);
    const EdgeRun held = glitch_run(blocking, 100 * ps, 0, 8);
    check.equal("cycles with blocking", static_cast<long>(held.errors.size()), 8);
    check.truth("no edge lost with blocking", held.lost == 0 && held.held == 8);
    check.near("first cycle, glitch to feedback edge", held.errors.front(), 3.4 * ns, 1e-15);
    for (std::size_t k = 1; k < held.errors.size(); ++k)
        check.near("whole-cycle error of cycle " + std::to_string(k + 1), held.errors[k], 3.62 * ns, 1e-15);

    Detector plain(300 * ps, 0);
    const EdgeRun dropped = glitch_run(plain, 100 * ps, 0, 8);
    check.truth("plain detector loses one edge", plain.lost_edges() == 1);
    check.near("plain detector from the second cycle", dropped.errors.back(), -100 * ps, 1e-15);

    Detector late(300 * ps, 80 * ps, 40 * ps);
    const EdgeRun gap = glitch_run(late, 20 * ps, 0, 8);
    check.truth("edge inside the latency lost", gap.lost == 1 && gap.held == 0);
    check.near("true error after the lost edge", gap.errors.back(), -20 * ps, 1e-15);

    // Mirror: dn set with the reference 100 ps ahead pumps down every cycle.
    Detector mirror(300 * ps, 80 * ps, 40 * ps);
    mirror.set_flip_flop(false, 0.5 * ns);
    for (int k = 1; k <= 4; ++k) {
        const double ref = k * 4 * ns - 100 * ps;
        while (mirror.next_event() <= ref)
            mirror.handle_event(mirror.next_event());
        mirror.ref_edge(ref);
        while (mirror.next_event() <= k * 4 * ns)
            mirror.handle_event(mirror.next_event());
        mirror.fb_edge(k * 4 * ns);
    }
    while (mirror.next_event() < 1) {
        mirror.handle_event(mirror.next_event());
        if (mirror.cycle_ready())
            check.near("dn cycle", mirror.take_cycle().phase_error, -3.62 * ns, 1e-15);
    }
    check.equal("held feedback edges", mirror.held_edges(), 4);
}

// The feedback gains 90 ps a period. The detector pumps up while it pairs each reference edge
// with the next feedback edge, which holds until the feedback has gained a whole period less its
// 100 ps lead: 3.9 ns / 90 ps = 43.3, so 43 such cycles after the glitch's own. The next feedback
// edge comes 3.9 ns - 44 x 90 ps = 60 ps ahead of its reference edge, and from then on the detector
// pairs edges of the same period and pumps down.
void test_detector_slip(Check& check) {
    Detector detector(300 * ps, 80 * ps, 40 * ps);
    const EdgeRun run = glitch_run(detector, 100 * ps, 90 * ps, 60);
    check.truth("no edge lost", run.lost == 0);
    const auto turn = std::find_if(run.errors.begin(), run.errors.end(), [](double e) { return e < 0; });
    check.equal("up cycles until the slip", turn - run.errors.begin(), 44);
    check.truth("down from the slip on", std::all_of(turn, run.errors.end(), [](double e) { return e < 0; }));
    if (turn != run.errors.end())
        check.near("first error after the slip", *turn, 4 * ns - 100 * ps - 44 * 90 * ps, 1e-15);
}

// LOOP

// One reference cycle with the feedback 200 ps late must add exactly the curve's charge to the
// filter, and 200 ps early must take it away.
void test_loop_pump_charge(Check& check) {
    Text text;
    text.slope = 120e-6;  // below the DC current, so that the curve and not the fallback counts
    const Parameters p = parameters(text);
    for (double error : {200 * ps, -200 * ps}) {
        Loop loop(p);
        Controls controls;
        controls.band = 8;
        controls.trim = 3;
        controls.en_bias = controls.en_vco = controls.en_cp = true;
        loop.set_controls(controls);
        loop.set_vctrl(0.9);
        loop.set_reference(250e6, 1 * ns);
        loop.set_phase(16 - 4e9 * (1 * ns + error));
        loop.record(true);
        loop.run_until(3 * ns);
        const FilterState x = loop.filter();
        const double charge = p.c1 * (x.vc1 - 0.9) + p.c2_total() * (x.vctrl - 0.9);
        if (loop.cycles().size() != 1)
            return check.fail("expected one detector cycle");
        // The pulse itself speeds the oscillator, so the late edge comes a little early.
        const double measured = loop.cycles().front().phase_error;
        check.near("phase error of the cycle", measured, error, 1 * ps);
        check.near("net charge of one cycle", charge, 120e-6 * measured, 1e-20);
    }
}

// Calibration reads a set without pump_charge and closes the loop on whatever trim it picks. One
// cycle with the feedback 200 ps late must then add the DC charge Iup (t + Treset) - Idn Treset,
// and 200 ps early Iup Treset - Idn (Treset + |t|). A trim with a curve keeps it, and the
// linearised loop still needs the curve of the trim it is given.
void test_loop_pump_dc_only(Check& check) {
    Text text;
    text.iup = 160e-6;
    text.idn = 140e-6;
    text.skip_table = "pump_charge";
    ReadOptions calibrating;
    calibrating.pump_charge_optional = true;
    const Parameters dc_only = parse_parameters(text.str(), "dc only", calibrating);
    check.truth("no curve read", dc_only.pump_charge.empty());

    text.skip_table.clear();
    text.slope = 120e-6;
    Parameters mixed = parameters(text);
    for (auto trim = mixed.pump_charge.begin(); trim != mixed.pump_charge.end();)
        trim = trim->first == 5 ? std::next(trim) : mixed.pump_charge.erase(trim);

    struct Case {
        const Parameters* p;
        int trim;
        bool curve;
    };
    for (const Case& run : {Case{&dc_only, 3, false}, Case{&mixed, 3, false}, Case{&mixed, 5, true}}) {
        const Parameters& p = *run.p;
        for (double error : {200 * ps, -200 * ps}) {
            Loop loop(p);
            Controls controls;
            controls.band = 8;
            controls.trim = run.trim;
            controls.en_bias = controls.en_vco = controls.en_cp = true;
            loop.set_controls(controls);
            loop.set_vctrl(0.9);
            loop.set_reference(250e6, 1 * ns);
            loop.set_phase(16 - 4e9 * (1 * ns + error));
            loop.record(true);
            loop.run_until(3 * ns);
            const FilterState x = loop.filter();
            const double charge = p.c1 * (x.vc1 - 0.9) + p.c2_total() * (x.vctrl - 0.9);
            const std::string which = "trim " + std::to_string(run.trim) + (run.curve ? " (curve)" : " (DC)") +
                                      " at " + show(error / ps) + " ps";
            if (loop.cycles().size() != 1)
                return check.fail(which + ": expected one detector cycle");
            const double t = loop.cycles().front().phase_error;
            const double reset = 300 * ps;
            const double dc = t > 0 ? 160e-6 * (t + reset) - 140e-6 * reset : 160e-6 * reset - 140e-6 * (reset - t);
            check.near(which + ": net charge", charge, run.curve ? 120e-6 * t : dc, 1e-20);
        }
    }

    bool refused = false;
    try {
        pump_rest_error(dc_only, 3);
    } catch (const ParameterError&) {
        refused = true;
    }
    check.truth("the linearised loop refuses a trim without a curve", refused);
}

// A type-II loop with C2 near zero, wn = 2 pi 1 MHz and zeta = 1, has the phase error
// e(t) = -D (1 - wn t) exp(-wn t) after the reference moves D later. With N = 16, C1 = 20 pF
// and Kvco = 1 GHz/V, wn^2 = slope Kvco / (N C1) gives slope = 12.633 uA, and zeta = R C1 wn / 2
// gives R = 15.915 kOhm. At wn T = 0.025 the sampled loop runs up to 2.6 % of D ahead of it.
void test_loop_phase_step(Check& check) {
    const double wn = 2 * pi * 1e6;
    const double slope = wn * wn * 16 * 20e-12 / 1e9;
    Text text;
    text.iup = text.idn = text.slope = slope;
    text.kvco = 1e9;
    text.scalars["r_filter"] = show(2 / (wn * 20e-12));
    text.scalars["c2"] = "1e-15";
    text.scalars["c_vctrl"] = "0";
    const Parameters p = parameters(text);

    Loop loop(p);
    Controls controls;
    controls.band = 8;
    controls.en_bias = controls.en_vco = controls.en_cp = true;
    loop.set_controls(controls);
    loop.set_vctrl(0.9);
    loop.set_reference(250e6, 1 * ns);
    loop.set_phase(16 - 4e9 * 1 * ns);
    loop.run_until(20 * ns);

    const double step = 100 * ps;
    loop.shift_reference(step);
    loop.record(true);
    loop.run_until(1.5e-6);
    const auto errors = loop.phase_errors();
    if (errors.size() < 300)
        return check.fail("too few phase samples");
    const double start = errors.front().time;
    check.near("first error", errors.front().error, -step, 0.5 * ps);
    for (const PhaseSample& sample : errors) {
        const double t = sample.time - start;
        const double expected = -step * (1 - wn * t) * std::exp(-wn * t);
        check.near("phase error at " + show(t * 1e9) + " ns", sample.error, expected, 3 * ps);
    }
}

// The loop of the frequency plan, locked at 4 GHz, takes a glitch on ref just after a detector
// cycle. With the gate latency of 40 ps the next reference edge comes about 10 ps after the
// feedback edge, inside the latency, so it is lost and no cycle slips. With the gates shut at
// once it is held, and the loop slips exactly one feedback cycle and locks again.
void test_loop_slip(Check& check) {
    Text text;
    text.scalars["block_window"] = "80e-12";
    text.scalars["block_latency"] = "40e-12";
    const Parameters p = parameters(text);
    for (bool shut : {false, true}) {
        Loop loop(p);
        Controls controls;
        controls.band = 8;
        controls.trim = 3;
        controls.en_bias = controls.en_vco = controls.en_cp = true;
        loop.set_controls(controls);
        loop.set_vctrl(0.9);
        loop.set_reference(250e6, 1 * ns);
        loop.set_phase(16 - 4e9 * (1 * ns + 5 * ps));
        loop.record(true);
        loop.run_until(200 * ns);
        const std::size_t locked = loop.cycles().size();
        while (loop.cycles().size() == locked || !loop.detector().idle())
            loop.run_until(loop.time() + 10 * ps);
        const double glitch = loop.time();
        const std::size_t before = loop.cycles().size();
        const long fb_before = static_cast<long>(loop.fb_edges().size());
        const long ref_before = static_cast<long>(loop.ref_edges().size());
        if (shut)
            loop.set_block_latency(0);
        loop.set_flip_flop(true);
        loop.run_until(glitch + 4e-6);

        const std::string how = shut ? "gates shut at once: " : "40 ps latency: ";
        const long slipped = (static_cast<long>(loop.fb_edges().size()) - fb_before) -
                             (static_cast<long>(loop.ref_edges().size()) - ref_before);
        check.equal(how + "feedback cycles slipped", slipped, shut ? 1 : 0);
        int whole = 0;
        for (std::size_t k = before; k < loop.cycles().size(); ++k)
            whole += loop.cycles()[k].phase_error > 2 * ns;
        check.truth(how + "up for most of a period until the slip", shut ? whole > 10 : whole == 1);
        check.near(how + "locked again", loop.cycles().back().phase_error, 0, 1 * ps);
    }
}

// With the first reference edge at 1 ns and no divider delay, a feedback edge 2.9 ns late is the
// first edge of the run, about 12 ps early because the up pulse speeds the oscillator until it
// comes. At 3.9 ns late the oscillator would cross once before the first reference edge, so the run
// would start 100 ps early instead, and the step is refused.
void test_phase_step_range(Check& check) {
    const Parameters p = parameters(Text());
    const StepRun run = phase_step(p, 8, 5, 0.9, 2.9 * ns, 20 * ns);
    if (run.errors.empty())
        return check.fail("no phase samples");
    check.near("first error of a 2.9 ns step", run.errors.front().error, 2.9 * ns, 30 * ps);
    check.raises<std::invalid_argument>("3.9 ns step", [&] { phase_step(p, 8, 5, 0.9, 3.9 * ns, 20 * ns); });
}

// LINEARISED LOOP

LinearLoop textbook() {
    LinearLoop loop;
    const double wn = 2 * pi * 1e6;
    loop.c1 = 20e-12;
    loop.c2 = 1e-22;
    loop.kvco = 100e6;
    loop.ratio = 16;
    loop.slope = wn * wn * 16 * 20e-12 / 100e6;
    loop.r = 2 / (wn * 20e-12);
    return loop;
}

// With zeta = 1: w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = wn sqrt(3 + sqrt(10))
// = 2.48239 wn; |G| = 1 at wc^2 = wn^2 (2 zeta^2 + sqrt(4 zeta^4 + 1)) = 4.23607 wn^2, so
// wc = 2.05817 wn and the phase margin is atan(wc 2 zeta / wn) = atan(4.11634) = 76.345 deg.
void test_linear_textbook(Check& check) {
    const LoopFigures figures = loop_figures(textbook());
    check.relative("bandwidth", figures.bandwidth_hz, 2.48239e6, 1e-4);
    check.relative("crossover", figures.crossover_hz, 2.05817e6, 1e-4);
    check.near("phase margin", figures.phase_margin_deg, 76.345, 0.01);
}

// exp(-s T) leaves |G| alone and takes 360 fc T degrees at the crossover.
void test_linear_delay(Check& check) {
    LinearLoop loop = textbook();
    const LoopFigures plain = loop_figures(loop);
    loop.delay = 2 * ns;
    const LoopFigures delayed = loop_figures(loop);
    check.relative("crossover with delay", delayed.crossover_hz, plain.crossover_hz, 1e-6);
    check.near("phase margin with delay", delayed.phase_margin_deg,
               plain.phase_margin_deg - 360 * plain.crossover_hz * 2 * ns, 1e-3);
    check.truth("the delay widens the bandwidth", delayed.bandwidth_hz > plain.bandwidth_hz);
}

// Icp 150 uA, Kvco 90 MHz/V, R 15 kOhm, C1 20 pF and C2 1.1 pF give a crossover near 2.0 MHz and a
// margin near 62 deg with the 2 ns delay (the frequency plan).
LinearLoop plan_loop() {
    LinearLoop loop;
    loop.slope = 150e-6;
    loop.kvco = 90e6;
    loop.r = 15e3;
    loop.c1 = 20e-12;
    loop.c2 = 1.1e-12;
    loop.delay = 2 * ns;
    return loop;
}

void test_linear_plan(Check& check) {
    const LinearLoop loop = plan_loop();
    const LoopFigures figures = loop_figures(loop);
    check.near("crossover of the plan", figures.crossover_hz, 2.0e6, 0.1e6);
    check.near("margin of the plan", figures.phase_margin_deg, 62, 1.5);
    check.near("bandwidth of the plan", figures.bandwidth_hz, 2.95e6, 0.1e6);
}

// SCALED PUMP SLOPE
// The textbook loop of test_linear_textbook built from a parameter set: C2 at the 1 fF floor, no
// sampling delay, a straight pump curve of 126.33 uA and Kvco = 100 MHz/V give wn = 2 pi 1 MHz and
// zeta = 1. Scaling the slope by s scales wn and zeta by sqrt(s). With zeta = 2 (s = 4) the
// bandwidth is wn sqrt(9 + sqrt(82)) = 4.24917 wn and |G| = 1 at wc = sqrt(8 + sqrt(65)) wn
// = 4.00779 wn, a margin of atan(4 wc / wn) = 86.432 deg. With zeta = 0.5 (s = 0.25) they are
// sqrt(1.5 + sqrt(3.25)) = 1.81735 and atan(sqrt(0.5 + sqrt(1.25))) = 51.827 deg. The 1 fF of C2
// puts a pole at 1 / (2 pi R Cs) = 10 GHz, which takes atan(wc R Cs) from each margin, 0.046 deg
// at zeta = 2.
void test_linear_slope_scale(Check& check) {
    const double wn = 2 * pi * 1e6;
    Text text;
    text.iup = text.idn = text.slope = wn * wn * 16 * 20e-12 / 100e6;
    text.scalars["r_filter"] = show(2 / (wn * 20e-12));
    text.scalars["c2"] = "1e-15";
    text.scalars["c_vctrl"] = "0";
    text.scalars["sampling_delay"] = "0";
    const Parameters p = parameters(text);
    const LockPoint lock = lock_point(p, 8, 5, 4e9);
    const double rcs = p.r_filter * p.c1 * p.c2_total() / (p.c1 + p.c2_total());
    struct Case {
        double scale;
        double wn;
        double bandwidth;
        double crossover;
        double margin;
    };
    for (const Case& known : {Case{1, wn, 2.48239, 2.05817, 76.345}, Case{4, 2 * wn, 4.24917, 4.00779, 86.432},
                              Case{0.25, wn / 2, 1.81735, 1.27202, 51.827}}) {
        const LoopFigures figures = loop_figures(linear_loop(p, lock, known.scale));
        const std::string which = "slope x " + show(known.scale) + ": ";
        const double pole = std::atan(known.crossover * known.wn * rcs) * 180 / pi;
        check.relative(which + "bandwidth", figures.bandwidth_hz, known.bandwidth * known.wn / (2 * pi), 1e-3);
        check.relative(which + "crossover", figures.crossover_hz, known.crossover * known.wn / (2 * pi), 1e-3);
        check.near(which + "phase margin", figures.phase_margin_deg, known.margin - pole, 0.005);
    }
}

std::string run_model(const std::string& arguments, int& status) {
    const std::string output = suite.folder + "/model.out";
    const std::string command = "'" + model_path + "' " + arguments + " > '" + output + "' 2>&1";
    const int raw = std::system(command.c_str());
    status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    std::ifstream file(output);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// On the plan's set every band has the same Kvco and every trim the same slope, so the command
// line must give the in-process figures at slope x 4 at all three targets. A missing, garbled or
// out-of-range factor is a usage error.
void test_slope_scale_command(Check& check) {
    if (access(model_path.c_str(), X_OK) != 0)
        return check.fail("no executable " + model_path);
    const std::string set = suite.folder + "/plan.par";
    std::ofstream(set) << Text().str();
    const Parameters p = parameters(Text());
    const LoopFigures known = loop_figures(linear_loop(p, lock_point(p, 8, 5, 4e9), 4));
    const LoopFigures plain = loop_figures(linear_loop(p, lock_point(p, 8, 5, 4e9), 1));
    check.truth("x 4 moves the bandwidth", known.bandwidth_hz > 1.5 * plain.bandwidth_hz);

    int status = 0;
    const std::string text = run_model("'" + set + "' --slope-scale 4", status);
    check.equal("exit status", status, 0);
    std::vector<double> bandwidths, margins;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        double value = 0;
        if (std::sscanf(line.c_str(), "bandwidth_mhz = %lf", &value) == 1)
            bandwidths.push_back(value);
        if (std::sscanf(line.c_str(), "phase_margin_deg = %lf", &value) == 1)
            margins.push_back(value);
    }
    check.equal("bandwidth figures", static_cast<long>(bandwidths.size()), 3);
    check.equal("phase margin figures", static_cast<long>(margins.size()), 3);
    for (double bandwidth : bandwidths)
        check.relative("bandwidth at slope x 4", bandwidth, known.bandwidth_hz / 1e6, 1e-5);
    for (double margin : margins)
        check.near("phase margin at slope x 4", margin, known.phase_margin_deg, 1e-4);

    for (const char* bad : {"--slope-scale", "--slope-scale 0", "--slope-scale 12", "--slope-scale 1.2x",
                            "--slope-scale 2 --calibrate"}) {
        run_model("'" + set + "' " + bad, status);
        check.equal(std::string("exit status of '") + bad + "'", status, 2);
    }
}

// Band 15 from vctrl at VDD runs at 3.81 GHz, out of reach of 4 GHz, so the feedback slips about
// 2.4 periods in 0.2 us and reference edges land in the reset. The blocking set holds them and
// loses none. With --plain-detector the same file loses them and holds none, and the window is
// named as replaced.
void test_plain_detector_command(Check& check) {
    if (access(model_path.c_str(), X_OK) != 0)
        return check.fail("no executable " + model_path);
    Text text;
    text.scalars["block_window"] = "80e-12";
    text.scalars["block_latency"] = "40e-12";
    const std::string set = suite.folder + "/blocking.par";
    std::ofstream(set) << text.str();

    const auto counts = [&](const std::string& output, int& lost, int& held) {
        lost = held = -1;
        std::istringstream lines(output);
        std::string line;
        while (std::getline(lines, line)) {
            const std::size_t at = line.find("; ");
            if (line.rfind("note: phase step", 0) == 0 && at != std::string::npos)
                std::sscanf(line.c_str() + at, "; %d edges lost, %d held", &lost, &held);
        }
    };
    const std::string step = "'" + set + "' --step --band 15 --trim 5 --vctrl 1.8 --error 0.5e-9 --span 0.2e-6";
    int status = 0, lost = 0, held = 0;
    counts(run_model(step, status), lost, held);
    check.equal("blocking exit status", status, 0);
    check.equal("blocking: lost", lost, 0);
    check.truth("blocking: held " + std::to_string(held), held >= 1);

    const std::string output = run_model(step + " --plain-detector", status);
    counts(output, lost, held);
    check.equal("plain exit status", status, 0);
    check.truth("plain: lost " + std::to_string(lost), lost >= 1);
    check.equal("plain: held", held, 0);
    check.truth("plain: window named", output.find("block_window 0 in place of the file's 80.0 ps") != std::string::npos);

    run_model(step + " --plain-detector --plain-detector", status);
    check.equal("exit status of --plain-detector twice", status, 2);
}

// NOISE

void test_noise_integral(Check& check) {
    check.relative("flat spectrum", integrate_spectrum([](double) { return 3e-12; }, 10e3, 100e6),
                   3e-12 * (100e6 - 10e3), 1e-6);
    check.relative("1/f^2 spectrum", integrate_spectrum([](double f) { return 1e-2 / (f * f); }, 10e3, 100e6),
                   1e-2 * (1 / 10e3 - 1 / 100e6), 1e-5);
}

// With a loop far below 10 kHz, -120 dBc/Hz flat gives 2e-12 rad^2/Hz over 99.99 MHz:
// sqrt(1.9998e-4) rad over 2 pi 4 GHz is 0.56270 ps. The filter resistor, seen through Kvco / f
// alone, gives Kvco^2 4 k T R (1/10 kHz - 1/100 MHz).
void test_jitter_known(Check& check) {
    Parameters p = parameters(Text());
    LinearLoop loop;
    loop.slope = 1e-15;
    loop.kvco = 100e6;
    loop.r = 15e3;
    loop.c1 = 20e-12;
    loop.c2 = 1e-22;
    const Jitter jitter = jitter_estimate(p, loop, 4e9);
    check.relative("oscillator jitter", jitter.oscillator, 0.56270e-12, 1e-3);
    const double kt4r = 4 * 1.380649e-23 * 300.15 * 15e3;
    const double resistor = std::sqrt(1e16 * kt4r * (1 / 10e3 - 1 / 100e6)) / (2 * pi * 4e9);
    check.relative("resistor jitter", jitter.resistor, resistor, 1e-3);
    check.near("silent pump", jitter.pump, 0, 1e-18);
    check.relative("total", jitter.total,
                   std::sqrt(std::pow(jitter.oscillator, 2) + std::pow(jitter.resistor, 2)), 1e-9);
}

// SETTLING
// Two excursions of unequal size and sign, in both orders: the settling time is set by the later.

void test_settle_order(Check& check) {
    for (int order = 0; order < 2; ++order) {
        std::vector<PhaseSample> samples;
        for (int k = 0; k < 400; ++k)
            samples.push_back({k * 4 * ns, 25 * ps});
        samples[50].error = order ? 25 * ps + 40 * ps : 25 * ps - 15 * ps;
        samples[120].error = order ? 25 * ps - 15 * ps : 25 * ps + 40 * ps;
        const Settle settle = settle_time(samples, 10 * ps, 0.5e-6);
        check.truth("settled", settle.settled);
        check.near("settling time", settle.time, 121 * 4 * ns, 1e-15);
        check.near("final error", settle.final_error, 25 * ps, 1e-18);
    }
}

void test_lock_time_order(Check& check) {
    check.near("flag after settling", lock_time(1.3e-6, 0.9e-6), 1.3e-6, 0);
    check.near("settling after flag", lock_time(0.9e-6, 1.3e-6), 1.3e-6, 0);
}


// PLOT TABLES
// The phase noise table, read back as written and integrated in power-law pieces between its
// rows, must give the rms values of the jitter estimate at the same loop.

void test_phase_noise_table(Check& check) {
    Text text;
    text.scalars["vco_bias_sensitivity"] = "5e10";
    text.pump_noise = "1e3 1e-20\n1e5 1e-22\n1e9 1e-22\n";
    text.bias_noise = "1e3 1e-15\n1e6 1e-18\n1e9 1e-18\n";
    text.vco_noise = "1e3 -40\n1e9 -160\n";
    const Parameters p = parameters(text);
    const LinearLoop loop = plan_loop();

    std::ostringstream table;
    write_phase_noise(table, p, loop);
    std::istringstream lines(table.str());
    std::string header;
    std::getline(lines, header);
    check.truth("header names the offset and five columns",
                header == "offset_hz\tpump_dbc_hz\tbias_dbc_hz\toscillator_dbc_hz\tresistor_dbc_hz\ttotal_dbc_hz");

    std::vector<std::array<double, 6>> rows;
    std::array<double, 6> row;
    while (lines >> row[0] >> row[1] >> row[2] >> row[3] >> row[4] >> row[5])
        rows.push_back(row);
    check.equal("rows", static_cast<long>(rows.size()), 51);
    if (rows.size() != 51)
        return;
    check.relative("first offset", rows.front()[0], 1e3, 1e-6);
    check.relative("last offset", rows.back()[0], 100e6, 1e-6);

    std::array<double, 6> variance{};
    for (std::size_t i = 1; i < rows.size(); ++i) {
        const double f1 = rows[i - 1][0];
        const double f2 = rows[i][0];
        if (f1 < 10e3 * (1 - 1e-6))
            continue;
        for (int column = 1; column < 6; ++column) {
            const double s1 = 2 * std::pow(10.0, rows[i - 1][column] / 10);
            const double s2 = 2 * std::pow(10.0, rows[i][column] / 10);
            const double exponent = std::log(s2 / s1) / std::log(f2 / f1);
            variance[column] += std::fabs(exponent + 1) < 1e-9
                                    ? s1 * f1 * std::log(f2 / f1)
                                    : s1 * f1 / (exponent + 1) * (std::pow(f2 / f1, exponent + 1) - 1);
        }
    }
    const Jitter jitter = jitter_estimate(p, loop, 4e9);
    const double to_seconds = 1 / (2 * pi * 4e9);
    check.relative("pump", std::sqrt(variance[1]) * to_seconds, jitter.pump, 0.02);
    check.relative("bias", std::sqrt(variance[2]) * to_seconds, jitter.bias, 0.02);
    check.relative("oscillator", std::sqrt(variance[3]) * to_seconds, jitter.oscillator, 0.02);
    check.relative("filter resistor", std::sqrt(variance[4]) * to_seconds, jitter.resistor, 0.02);
    check.relative("total", std::sqrt(variance[5]) * to_seconds, jitter.total, 0.02);
}

// Fails before any simulation, with the usage status.
void test_plots_missing_folder(Check& check) {
    if (access(model_path.c_str(), X_OK) != 0) {
        check.fail("no executable " + model_path);
        return;
    }
    const std::string set = suite.folder + "/set.par";
    const std::string errors = suite.folder + "/plots.err";
    std::ofstream(set) << Text().str();
    const std::string command =
        "'" + model_path + "' '" + set + "' --plots '" + suite.folder + "/missing' > /dev/null 2> '" + errors + "'";
    const int status = std::system(command.c_str());
    check.equal("exit status", WIFEXITED(status) ? WEXITSTATUS(status) : -1, 2);
    std::ifstream file(errors);
    std::stringstream message;
    message << file.rdbuf();
    check.truth("message names the missing folder, got '" + message.str() + "'",
                message.str().find("missing' does not exist") != std::string::npos);
}

}  // namespace

int main(int, char** argv) {
    if (!suite.open("model_test"))
        return 1;
    model_path = beside(argv[0], "mica_model");

    run("parameters_valid", test_parameters_valid);
    run("parameters_garbled", test_parameters_garbled);
    run("parameters_missing", test_parameters_missing);
    run("parameters_repeated_unknown_range", test_parameters_repeated_unknown_range);
    run("filter_pump", test_filter_pump);
    run("filter_rails", test_filter_rails);
    run("filter_preset", test_filter_preset);
    run("oscillator", test_oscillator);
    run("pump_fallback", test_pump_fallback);
    run("pump_rest", test_pump_rest);
    run("detector_missing_edge", test_detector_missing_edge);
    run("detector_edge_counts", test_detector_edge_counts);
    run("detector_whole_cycle", test_detector_whole_cycle);
    run("detector_slip", test_detector_slip);
    run("loop_pump_charge", test_loop_pump_charge);
    run("loop_pump_dc_only", test_loop_pump_dc_only);
    run("loop_phase_step", test_loop_phase_step);
    run("loop_slip", test_loop_slip);
    run("phase_step_range", test_phase_step_range);
    run("linear_textbook", test_linear_textbook);
    run("linear_delay", test_linear_delay);
    run("linear_plan", test_linear_plan);
    run("linear_slope_scale", test_linear_slope_scale);
    run("slope_scale_command", test_slope_scale_command);
    run("plain_detector_command", test_plain_detector_command);
    run("noise_integral", test_noise_integral);
    run("jitter_known", test_jitter_known);
    run("settle_order", test_settle_order);
    run("lock_time_order", test_lock_time_order);
    run("phase_noise_table", test_phase_noise_table);
    run("plots_missing_folder", test_plots_missing_folder);
    return suite.finish();
}
