#include "loopmeas.hpp"
#include "check.hpp"
#include "waveform.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;
const double ps = 1e-12;
const double ns = 1e-9;
const double fc = 1e-15;

std::string folder;
std::string cli_path;

struct Check : BasicCheck {
    void throws(const std::string& what, const std::function<void()>& body) { raises<MeasureError>(what, body); }
};

Suite<Check> suite;

// SIGNALS

struct Pwl {
    std::vector<double> t, v;

    void add(double time, double value) {
        t.push_back(time);
        v.push_back(value);
    }

    double operator()(double time) const {
        if (t.empty() || time <= t.front())
            return t.empty() ? 0.0 : v.front();
        if (time >= t.back())
            return v.back();
        const std::size_t upper = std::upper_bound(t.begin(), t.end(), time) - t.begin();
        const std::size_t lower = upper - 1;
        return v[lower] + (time - t[lower]) / (t[upper] - t[lower]) * (v[upper] - v[lower]);
    }
};

// pulses given by the midpoints of their rising edges
Pwl pulse_train(const std::vector<double>& rising, double high_time, double edge = 50 * ps, double high = 1.8) {
    Pwl wave;
    wave.add(0.0, 0.0);
    for (double middle : rising) {
        wave.add(middle - edge / 2, 0.0);
        wave.add(middle + edge / 2, high);
        wave.add(middle + high_time - edge / 2, high);
        wave.add(middle + high_time + edge / 2, 0.0);
    }
    return wave;
}

// trapezoids of amplitude * width charge
Pwl current_pulses(const std::vector<double>& starts, const std::vector<double>& amplitudes, double width) {
    const double edge = 20 * ps;
    Pwl wave;
    wave.add(0.0, 0.0);
    for (std::size_t i = 0; i < starts.size(); ++i) {
        wave.add(starts[i], 0.0);
        wave.add(starts[i] + edge, amplitudes[i]);
        wave.add(starts[i] + width, amplitudes[i]);
        wave.add(starts[i] + width + edge, 0.0);
    }
    return wave;
}

std::vector<double> edge_train(double first, double period, int count) {
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(first + k * period);
    return edges;
}

std::vector<double> shifted(const std::vector<double>& edges, const std::vector<double>& offsets) {
    std::vector<double> result(edges);
    for (std::size_t k = 0; k < result.size(); ++k)
        result[k] += offsets[k];
    return result;
}

// WRDATA FILES

struct Column {
    std::string name;
    std::function<double(double)> value;
};

// A uniform grid merged with every breakpoint of the PWL signals, as a
// simulator would place its time points.
std::vector<double> grid(double stop, double step, const std::vector<const Pwl*>& signals) {
    std::vector<double> times;
    for (double t = 0.0; t < stop; t += step)
        times.push_back(t);
    times.push_back(stop);
    for (const Pwl* signal : signals) {
        for (double t : signal->t) {
            if (t > 0.0 && t < stop)
                times.push_back(t);
        }
    }
    std::sort(times.begin(), times.end());

    std::vector<double> unique;
    for (double t : times) {
        if (unique.empty() || t - unique.back() > 1e-16)
            unique.push_back(t);
    }
    return unique;
}

std::string write_table(const std::string& name, const std::vector<double>& times, const std::vector<Column>& columns) {
    const std::string path = folder + "/" + name;
    std::ofstream file(path);
    file << " time                  ";
    for (const Column& column : columns)
        file << " " << column.name << std::string(column.name.size() < 22 ? 22 - column.name.size() : 1, ' ');
    file << "\n";

    char text[40];
    for (double t : times) {
        std::snprintf(text, sizeof text, " %.15e ", t);
        file << text;
        for (const Column& column : columns) {
            std::snprintf(text, sizeof text, " %.15e ", column.value(t));
            file << text;
        }
        file << "\n";
    }
    return path;
}

std::string write_text(const std::string& name, const std::string& text) {
    const std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// LOOP SIGNALS

const double ref_period = 4 * ns;

struct SettleRecord {
    std::vector<double> errors;  // one per reference edge, ref edges at 3 ns + k * 4 ns
    double scale = 1.0;          // period multiplier of both clocks
    double tail = 3.5 * ns;      // record kept after the last ref edge
};

std::string write_settle(const std::string& name, const SettleRecord& record) {
    const double period = ref_period * record.scale;
    const std::vector<double> ref = edge_train(3 * ns, period, static_cast<int>(record.errors.size()));
    const Pwl ref_wave = pulse_train(ref, period / 2);
    const Pwl fb_wave = pulse_train(shifted(ref, record.errors), period / 2);
    const double stop = ref.back() + record.tail;
    return write_table(name, grid(stop, 37 * ps, {&ref_wave, &fb_wave}),
                       {{"v(xdut.ref)", ref_wave}, {"v(xdut.fb)", fb_wave}});
}

std::vector<double> decaying_errors(int count) {
    std::vector<double> errors;
    for (int k = 0; k < count; ++k)
        errors.push_back((3.0 + 600.0 * std::pow(0.8, k)) * ps);
    return errors;
}

Settling measure_settle(const std::string& path, const SettleLimits& limits = SettleLimits()) {
    const Waveform wave = Waveform::read(path);
    const std::vector<double> ref = rising_crossings(wave.time(), wave.column("v(xdut.ref)"), 0.9);
    const std::vector<double> fb = rising_crossings(wave.time(), wave.column("v(xdut.fb)"), 0.9);
    return settling(phase_errors(ref, fb, wave.start(), wave.end()), fb, wave.start(), wave.end(), limits);
}

// Ref edges sit at 3 ns + k * 4 ns, moved by ref_shift, and the oscillator
// crosses zero 0.1 ns after each unmoved edge. The cycle odd_cycle holds
// 16 + extra periods.
struct CycleRecord {
    std::vector<double> ref_shift = std::vector<double>(11, 0.0);
    std::vector<double> errors = std::vector<double>(11, 30 * ps);
    std::vector<double> pump = std::vector<double>(11, 100e-6);
    int odd_cycle = -1;
    int extra = 0;
    bool oscillator = true;
};

const double cycle_start = 3 * ns;

std::string write_cycles(const std::string& name, const CycleRecord& record) {
    const std::vector<double> ref = shifted(edge_train(cycle_start, ref_period, 11), record.ref_shift);
    const Pwl ref_wave = pulse_train(ref, ref_period / 2);
    const Pwl fb_wave = pulse_train(shifted(ref, record.errors), ref_period / 2);
    const Pwl pump_wave = current_pulses(shifted(ref, std::vector<double>(11, 50 * ps)), record.pump, 300 * ps);

    const double odd_start = cycle_start + record.odd_cycle * ref_period;
    const int extra = record.extra;
    const bool running = record.oscillator;
    auto phase = [=](double t) {
        const double inside = std::clamp((t - odd_start) / ref_period, 0.0, 1.0);
        return 4e9 * (t - cycle_start) - 0.4 + extra * inside;
    };
    auto outp = [=](double t) { return 0.9 + (running ? 0.3 * std::sin(2 * pi * phase(t)) : 0.0); };
    auto outn = [=](double t) { return 0.9 - (running ? 0.3 * std::sin(2 * pi * phase(t)) : 0.0); };

    return write_table(name, grid(46 * ns, 5 * ps, {&ref_wave, &fb_wave, &pump_wave}),
                       {{"v(xdut.ref)", ref_wave},
                        {"v(xdut.fb)", fb_wave},
                        {"v(outp)", outp},
                        {"v(outn)", outn},
                        {"i(vsense)", pump_wave}});
}

CycleJudgement measure_cycles(const std::string& path, CycleLimits limits = CycleLimits()) {
    const Waveform wave = Waveform::read(path);
    const std::vector<double> ref = rising_crossings(wave.time(), wave.column("v(xdut.ref)"), 0.9);
    const std::vector<double> fb = rising_crossings(wave.time(), wave.column("v(xdut.fb)"), 0.9);
    const std::vector<double> osc =
        rising_crossings(wave.time(), difference(wave.column("v(outp)"), wave.column("v(outn)")), 0.0);
    return judge_cycles(ref, fb, osc, wave.time(), wave.column("i(vsense)"), limits);
}

// COMMAND LINE

struct Outcome {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<std::string> names;
    std::string stdout_text;

    double figure(const std::string& name) const {
        const auto found = figures.find(name);
        return found == figures.end() ? std::nan("") : found->second;
    }
};

std::string shell_quoted(const std::string& word) {
    std::string result = "'";
    for (char c : word)
        result += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return result + "'";
}

Outcome run_cli(const std::vector<std::string>& arguments) {
    if (access(cli_path.c_str(), X_OK) != 0)
        throw std::runtime_error("no executable " + cli_path);

    const std::string out = folder + "/cli.out";
    std::string command = shell_quoted(cli_path);
    for (const std::string& word : arguments)
        command += " " + shell_quoted(word);
    command += " > " + shell_quoted(out) + " 2> " + shell_quoted(folder + "/cli.err");

    Outcome outcome;
    const int status = std::system(command.c_str());
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::ifstream file(out);
    std::stringstream text;
    text << file.rdbuf();
    outcome.stdout_text = text.str();

    std::istringstream lines(outcome.stdout_text);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value) {
        outcome.names.push_back(name);
        outcome.figures[name] = value;
    }
    return outcome;
}

// TESTS: READING

void read_ngspice_layout(Check& check) {
    const std::string path = write_text("layout.txt",
                                        " time            v(a)            i(vs)          \n"
                                        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
                                        " 1.00000000e-13  1.25000000e-01 -2.50000000e-06 \n"
                                        " 2.00000000e-13  1.80000000e+00  1.79820180e-06 \n");
    const Waveform wave = Waveform::read(path);
    check.equal("columns", wave.names().size(), 3);
    check.equal("rows", wave.time().size(), 3);
    check.near("time[1]", wave.time()[1], 1e-13, 1e-25);
    check.near("v(a)[1]", wave.column("v(a)")[1], 0.125, 1e-12);
    check.near("i(vs)[1]", wave.column("i(vs)")[1], -2.5e-6, 1e-18);
}

void missing_file(Check& check) {
    check.throws("missing file", [] { Waveform::read(folder + "/no_such_file.txt"); });
    const std::string empty = write_text("empty.txt", "");
    check.throws("empty file", [&] { Waveform::read(empty); });
    const std::string blank = write_text("blank.txt", "\n  \n");
    check.throws("blank file", [&] { Waveform::read(blank); });
    const std::string header_only = write_text("header_only.txt", " time v(a)\n");
    check.throws("header without rows", [&] { Waveform::read(header_only); });
    const std::string single = write_text("single.txt", " time\n 0\n 1\n");
    check.throws("header of one name", [&] { Waveform::read(single); });
}

void garbled_row(Check& check) {
    const std::string good = " time v(a)\n 0 0\n 1e-9 1.8\n";
    check.throws("word in a field", [&] { Waveform::read(write_text("g1.txt", good + " 2e-9 abc\n")); });
    check.throws("short row", [&] { Waveform::read(write_text("g2.txt", good + " 2e-9\n")); });
    check.throws("long row", [&] { Waveform::read(write_text("g3.txt", good + " 2e-9 1 2\n")); });
    check.throws("nan field", [&] { Waveform::read(write_text("g4.txt", good + " 2e-9 nan\n")); });
    check.throws("inf field", [&] { Waveform::read(write_text("g5.txt", good + " 2e-9 -inf\n")); });
    check.throws("truncated number", [&] { Waveform::read(write_text("g6.txt", good + " 2e-9 1.8e\n")); });
    check.throws("trailing letters", [&] { Waveform::read(write_text("g7.txt", good + " 2e-9 1.8v\n")); });
    Waveform::read(write_text("g8.txt", good + " 2e-9 0.9\n"));
}

void missing_column(Check& check) {
    const Waveform wave = Waveform::read(write_text("columns.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1 0\n"));
    check.throws("absent column", [&] { wave.column("v(c)"); });
    check.throws("column in capitals", [&] { wave.column("V(A)"); });
    check.near("present column", wave.column("v(b)")[0], 1.0, 0.0);
}

void time_not_rising(Check& check) {
    const Waveform repeated = Waveform::read(write_text("t1.txt", " time v(a)\n 0 0\n 1e-9 1\n 1e-9 0\n 2e-9 0.5\n"));
    check.equal("repeated time dropped", repeated.column("time").size(), 3);
    check.near("first of a repeated time kept", repeated.column("v(a)")[1], 1.0, 1e-12);
    check.throws("falling time",
                 [] { Waveform::read(write_text("t2.txt", " time v(a)\n 0 0\n 2e-9 1\n 1e-9 0\n")); });
    check.throws("first column not time",
                 [] { Waveform::read(write_text("t3.txt", " v(a) time\n 0 0\n 1 1e-9\n")); });
    check.throws("two time columns",
                 [] { Waveform::read(write_text("t4.txt", " time v(a) time v(b)\n 0 0 0 0\n 1e-9 1 1e-9 1\n")); });
}

// TESTS: CROSSINGS

void crossing_interpolation(Check& check) {
    const std::vector<double> time = {0, 1, 2, 3, 4};
    const std::vector<double> signal = {0, 1, 0, 0.5, 1.5};
    const std::vector<double> crossings = rising_crossings(time, signal, 0.25);
    check.equal("crossings", crossings.size(), 2);
    if (crossings.size() == 2) {
        check.near("first", crossings[0], 0.25, 1e-12);
        check.near("second", crossings[1], 2.5, 1e-12);
    }
}

void crossing_on_sample(Check& check) {
    const std::vector<double> time = {0, 1, 2, 3, 4, 5, 6, 7};
    const std::vector<double> signal = {0, 0.5, 0.5, 1, 0.5, 1, 0, 1};
    const std::vector<double> crossings = rising_crossings(time, signal, 0.5);
    check.equal("crossings", crossings.size(), 2);
    if (crossings.size() == 2) {
        check.near("first", crossings[0], 1.0, 1e-12);
        check.near("second", crossings[1], 6.5, 1e-12);
    }

    const std::vector<double> starts_high = rising_crossings({0, 1, 2, 3}, {1, 1, 0, 1}, 0.5);
    check.equal("starting high", starts_high.size(), 1);
}

void square_250mhz(Check& check) {
    const std::vector<double> midpoints = edge_train(1 * ns, 4 * ns, 250);
    const Pwl wave = pulse_train(midpoints, 2 * ns);
    const Waveform table =
        Waveform::read(write_table("square250.txt", grid(1001 * ns, 37 * ps, {&wave}), {{"v(clk)", wave}}));
    const std::vector<double>& clock = table.column("v(clk)");

    const std::vector<double> edges = rising_crossings(table.time(), clock, 0.5 * maximum(clock));
    check.equal("edges", edges.size(), 250);
    double worst = 0.0;
    for (std::size_t k = 0; k < edges.size() && k < midpoints.size(); ++k)
        worst = std::max(worst, std::fabs(edges[k] - midpoints[k]));
    check.near("worst crossing error", worst, 0.0, 0.1 * ps);
    check.near("frequency", mean_frequency(edges), 250e6, 250.0);

    // A quarter of the swing is crossed a quarter of the 50 ps ramp early.
    const std::vector<double> low = rising_crossings(table.time(), clock, 0.45);
    check.near("crossing at 0.45 V", low.at(10), midpoints[10] - 12.5 * ps, 0.1 * ps);
}

void square_500mhz(Check& check) {
    const Pwl wave = pulse_train(edge_train(1 * ns, 2 * ns, 500), 1 * ns);
    const Waveform table =
        Waveform::read(write_table("square500.txt", grid(1001 * ns, 37 * ps, {&wave}), {{"v(clk)", wave}}));
    const std::vector<double> edges = rising_crossings(table.time(), table.column("v(clk)"), 0.9);
    check.near("frequency", mean_frequency(edges), 500e6, 500.0);
    check.near("from 100 ns", mean_frequency(after(edges, 100 * ns)), 500e6, 500.0);
    check.equal("edges from 100 ns", after(edges, 100 * ns).size(), 450);
}

void differential_4ghz(Check& check) {
    auto outp = [](double t) { return 0.9 + 0.3 * std::sin(2 * pi * (4e9 * t - 0.4)); };
    auto outn = [](double t) { return 0.9 - 0.3 * std::sin(2 * pi * (4e9 * t - 0.4)); };
    const Waveform table =
        Waveform::read(write_table("diff4g.txt", grid(40 * ns, 5 * ps, {}), {{"v(outp)", outp}, {"v(outn)", outn}}));

    const std::vector<double> edges =
        rising_crossings(table.time(), difference(table.column("v(outp)"), table.column("v(outn)")), 0.0);
    check.equal("edges", edges.size(), 160);
    check.near("first crossing", edges.at(0), 0.1 * ns, 0.1 * ps);
    check.near("last crossing", edges.back(), 0.1 * ns + 159 * 0.25 * ns, 0.1 * ps);
    check.near("frequency", mean_frequency(edges), 4e9, 4e3);

    const std::vector<double> inverted =
        rising_crossings(table.time(), difference(table.column("v(outn)"), table.column("v(outp)")), 0.0);
    check.near("inverted pair", inverted.at(0), 0.225 * ns, 0.1 * ps);
}

void integral_trapezoid(Check& check) {
    const std::vector<double> time = {0, 1, 2, 3};
    const std::vector<double> signal = {0, 2, 2, 0};
    check.near("whole record", integral(time, signal, 0, 3), 4.0, 1e-12);
    check.near("interpolated ends", integral(time, signal, 0.5, 2.5), 3.5, 1e-12);
    check.near("inside one step", integral(time, signal, 0.25, 0.75), 0.5, 1e-12);
    check.near("empty span", integral(time, signal, 1.5, 1.5), 0.0, 0.0);
    check.throws("span before the record", [&] { integral(time, signal, -0.5, 1); });
    check.throws("span after the record", [&] { integral(time, signal, 2, 3.5); });
    check.throws("reversed span", [&] { integral(time, signal, 2, 1); });
}

// TESTS: PHASE ERROR AND SETTLING

void phase_error_sign(Check& check) {
    const std::vector<double> ref = edge_train(3 * ns, 4 * ns, 20);
    const Pwl ref_wave = pulse_train(ref, 2 * ns);
    const Pwl fb_wave = pulse_train(shifted(ref, std::vector<double>(ref.size(), 30 * ps)), 2 * ns);
    const Waveform table = Waveform::read(
        write_table("lag30.txt", grid(82 * ns, 37 * ps, {&ref_wave, &fb_wave}), {{"v(ref)", ref_wave}, {"v(fb)", fb_wave}}));
    const std::vector<double> ref_edges = rising_crossings(table.time(), table.column("v(ref)"), 0.9);
    const std::vector<double> fb_edges = rising_crossings(table.time(), table.column("v(fb)"), 0.9);

    const std::vector<PhaseError> late = phase_errors(ref_edges, fb_edges, table.start(), table.end());
    check.equal("paired edges", late.size(), 20);
    for (const PhaseError& edge : late)
        check.near("feedback late", edge.error, 30 * ps, 0.1 * ps);

    const std::vector<PhaseError> early = phase_errors(fb_edges, ref_edges, table.start(), table.end());
    for (const PhaseError& edge : early)
        check.near("swapped", edge.error, -30 * ps, 0.1 * ps);
}

void phase_error_nearest(Check& check) {
    const std::vector<double> ref = {10 * ns, 14 * ns, 18 * ns};
    const std::vector<PhaseError> after_nearer =
        phase_errors(ref, {9.96 * ns, 10.03 * ns, 14.03 * ns, 18.03 * ns}, 0, 30 * ns);
    check.near("-40 ps or +30 ps", after_nearer.at(0).error, 30 * ps, 1e-3 * ps);
    const std::vector<PhaseError> before_nearer =
        phase_errors(ref, {9.97 * ns, 10.04 * ns, 14.03 * ns, 18.03 * ns}, 0, 30 * ns);
    check.near("-30 ps or +40 ps", before_nearer.at(0).error, -30 * ps, 1e-3 * ps);

    // the edge at 10 ns lies within half a period of the record start
    check.equal("edge near the start skipped", phase_errors(ref, {10 * ns, 14 * ns}, 9 * ns, 30 * ns).size(), 2);
    check.throws("no feedback edge", [&] { phase_errors(ref, {}, 0, 30 * ns); });
    check.throws("one reference edge", [&] { phase_errors({10 * ns}, {10 * ns}, 0, 30 * ns); });
}

void settle_decay(Check& check) {
    SettleRecord record;
    record.errors = decaying_errors(250);
    const Settling result = measure_settle(write_settle("decay.txt", record));

    check.equal("settled", result.settled, 1);
    check.near("settle_us", result.settle_time * 1e6, (3 + 4 * 19) * 1e-3, 1e-6);
    check.near("final error", result.final_error, 3 * ps, 0.1 * ps);
    check.near("window worst", result.window_worst, 0.0, 0.1 * ps);
    check.near("fb ppm", result.fb_ppm, 0.0, 0.5);
    check.equal("cycles", result.cycles, 250);
}

void settle_excursion(Check& check) {
    const std::vector<int> positions = {140, 240};
    const std::vector<double> swings = {12 * ps, -7 * ps};

    for (int order = 0; order < 2; ++order) {
        SettleRecord record;
        record.errors = decaying_errors(250);
        record.errors[positions[0]] += swings[order];
        record.errors[positions[1]] += swings[1 - order];
        const Settling result = measure_settle(write_settle("excursion.txt", record));

        const std::string label = order == 0 ? "12 ps early: " : "12 ps late: ";
        const int after_excursion = positions[order] + 1;
        check.equal(label + "settled", result.settled, 0);
        check.near(label + "window worst", result.window_worst, 12 * ps, 0.1 * ps);
        check.near(label + "settle_us", result.settle_time * 1e6, (3 + 4 * after_excursion) * 1e-3, 1e-6);
    }

    SettleRecord inside;
    inside.errors = decaying_errors(250);
    inside.errors[200] += 9 * ps;
    check.equal("9 ps excursion settled", measure_settle(write_settle("inside.txt", inside)).settled, 1);
}

void settle_frequency(Check& check) {
    for (double offset : {20.0, -20.0}) {
        SettleRecord record;
        record.errors = std::vector<double>(250, 5 * ps);
        record.scale = 1.0 / (1.0 + offset * 1e-6);
        const std::string path = write_settle("offset.txt", record);

        const Settling result = measure_settle(path);
        const std::string label = offset > 0 ? "+20 ppm: " : "-20 ppm: ";
        check.equal(label + "settled", result.settled, 0);
        check.near(label + "fb ppm", result.fb_ppm, offset, 0.5);
        check.near(label + "window worst", result.window_worst, 0.0, 0.1 * ps);

        SettleLimits wide;
        wide.ppm = 25.0;
        check.equal(label + "settled at 25 ppm", measure_settle(path, wide).settled, 1);
    }
}

// The record stops 10 ps after a ref edge whose feedback edge comes 30 ps
// late, so that edge must not be paired with the previous feedback edge.
void settle_record_end(Check& check) {
    SettleRecord record;
    record.errors = std::vector<double>(250, 30 * ps);
    record.tail = 10 * ps;
    const Settling result = measure_settle(write_settle("cut.txt", record));
    check.equal("settled", result.settled, 1);
    check.near("final error", result.final_error, 30 * ps, 0.1 * ps);
    check.equal("cycles", result.cycles, 249);
}

void settle_too_short(Check& check) {
    SettleRecord record;
    record.errors = decaying_errors(250);
    const std::string path = write_settle("short.txt", record);
    SettleLimits narrow;
    narrow.window = 3 * ns;
    check.throws("window of one edge", [&] { measure_settle(path, narrow); });

    const Waveform flat = Waveform::read(write_text("flat.txt", " time v(ref) v(fb)\n 0 0 0\n 1e-9 1.8 0\n 2e-9 0 0\n"));
    check.throws("no feedback edge", [&] {
        phase_errors(rising_crossings(flat.time(), flat.column("v(ref)"), 0.9),
                     rising_crossings(flat.time(), flat.column("v(fb)"), 0.9), flat.start(), flat.end());
    });
}

// TESTS: TEN-CYCLE JUDGEMENT

void ten_cycles_good(Check& check) {
    const CycleJudgement result = measure_cycles(write_cycles("good.txt", CycleRecord()));
    check.equal("cycles", result.cycles.size(), 10);
    check.equal("count errors", result.count_errors, 0);
    check.equal("wrong sign", result.wrong_sign, 0);
    check.equal("corrections", result.corrections, 10);
    for (const Cycle& cycle : result.cycles) {
        check.equal("count", cycle.count, 16);
        check.equal("reference count", cycle.ref_count, 16);
        check.near("error", cycle.error, 30 * ps, 0.1 * ps);
        check.near("charge", cycle.charge, 30 * fc, 0.01 * fc);
    }
}

void ten_cycles_count(Check& check) {
    for (int extra : {-1, +1}) {
        CycleRecord record;
        record.odd_cycle = 5;
        record.extra = extra;
        const CycleJudgement result = measure_cycles(write_cycles("count.txt", record));
        const std::string label = extra < 0 ? "15 periods: " : "17 periods: ";
        check.equal(label + "count errors", result.count_errors, 1);
        check.equal(label + "odd cycle", result.cycles.at(5).count, 16 + extra);
        check.equal(label + "next cycle", result.cycles.at(6).count, 16);
    }

    CycleRecord stopped;
    stopped.oscillator = false;
    const std::string path = write_cycles("stopped.txt", stopped);
    check.throws("stopped oscillator", [&] { measure_cycles(path); });
}

// Ref edge 6 comes 150 ps late while the feedback edges stay 16 periods
// apart, so the crossing 100 ps after the unmoved edge falls into cycle 5.
void ten_cycles_divider_count(Check& check) {
    CycleRecord drift;
    drift.ref_shift[6] = 150 * ps;
    drift.errors[6] = 30 * ps - 150 * ps;
    drift.pump[6] = -100e-6;
    const CycleJudgement result = measure_cycles(write_cycles("drift.txt", drift));
    check.equal("drift: count errors", result.count_errors, 0);
    check.equal("drift: reference count of cycle 5", result.cycles.at(5).ref_count, 17);
    check.equal("drift: reference count of cycle 6", result.cycles.at(6).ref_count, 15);
    check.equal("drift: divider count of cycle 5", result.cycles.at(5).count, 16);
    check.equal("drift: divider count of cycle 6", result.cycles.at(6).count, 16);
    check.near("drift: feedback edge of cycle 6", result.cycles.at(6).fb_time, cycle_start + 6 * ref_period + 30 * ps,
               0.1 * ps);
    check.equal("drift: wrong sign", result.wrong_sign, 0);

    CycleRecord short_period;
    short_period.odd_cycle = 2;
    short_period.extra = -1;
    short_period.ref_shift[6] = 150 * ps;
    short_period.errors[6] = 30 * ps - 150 * ps;
    short_period.pump[6] = -100e-6;
    const CycleJudgement both = measure_cycles(write_cycles("short_period.txt", short_period));
    check.equal("15 periods and drift: count errors", both.count_errors, 1);
    check.equal("15 periods and drift: divider count of cycle 2", both.cycles.at(2).count, 15);
    check.equal("15 periods and drift: reference count of cycle 5", both.cycles.at(5).ref_count, 17);

    CycleRecord cut;
    cut.errors[10] = 3.5 * ns;
    const std::string path = write_cycles("no_next_fb.txt", cut);
    check.throws("no feedback edge after the last judged one", [&] { measure_cycles(path); });
}

void ten_cycles_sign(Check& check) {
    CycleRecord late;
    late.pump[3] = -100e-6;
    const CycleJudgement one_wrong = measure_cycles(write_cycles("sign1.txt", late));
    check.equal("late, one pulse down", one_wrong.wrong_sign, 1);
    check.equal("flagged cycle", one_wrong.cycles.at(3).wrong_sign, 1);

    CycleRecord early;
    early.errors = std::vector<double>(11, -30 * ps);
    early.pump = std::vector<double>(11, -100e-6);
    check.equal("early, pulses down", measure_cycles(write_cycles("sign2.txt", early)).wrong_sign, 0);
    early.pump[7] = 100e-6;
    const CycleJudgement early_wrong = measure_cycles(write_cycles("sign3.txt", early));
    check.equal("early, one pulse up", early_wrong.wrong_sign, 1);
    check.equal("flagged cycle", early_wrong.cycles.at(7).wrong_sign, 1);

    CycleRecord inverted;
    inverted.pump = std::vector<double>(11, -100e-6);
    const std::string path = write_cycles("sign4.txt", inverted);
    CycleLimits sink;
    sink.sign = -1;
    check.equal("late, column counted as sink", measure_cycles(path, sink).wrong_sign, 0);
    check.equal("late, column counted as source", measure_cycles(path).wrong_sign, 10);
}

void ten_cycles_minimum(Check& check) {
    CycleRecord small;
    small.errors = std::vector<double>(11, 3 * ps);
    small.pump = std::vector<double>(11, -100e-6);
    const CycleJudgement under = measure_cycles(write_cycles("min1.txt", small));
    check.equal("3 ps corrections", under.corrections, 0);
    check.equal("3 ps wrong sign", under.wrong_sign, 0);

    small.errors = std::vector<double>(11, 6 * ps);
    const CycleJudgement over = measure_cycles(write_cycles("min2.txt", small));
    check.equal("6 ps corrections", over.corrections, 10);
    check.equal("6 ps wrong sign", over.wrong_sign, 10);
}

// Charge placed 2.5 ns after edge 3 belongs to the window of edge 4, which
// tells a window centred on the edge from one that starts at it.
void charge_window(Check& check) {
    const std::vector<double> ref = edge_train(cycle_start, ref_period, 11);
    const Pwl ref_wave = pulse_train(ref, ref_period / 2);
    const Pwl fb_wave = pulse_train(shifted(ref, std::vector<double>(11, 30 * ps)), ref_period / 2);
    const Pwl pump_wave =
        current_pulses({ref[3] + 50 * ps, ref[3] + 2.5 * ns}, {100e-6, -100e-6 * 4.0 / 3.0}, 300 * ps);
    auto outp = [](double t) { return 0.9 + 0.3 * std::sin(2 * pi * (4e9 * (t - cycle_start) - 0.4)); };
    auto outn = [](double t) { return 0.9 - 0.3 * std::sin(2 * pi * (4e9 * (t - cycle_start) - 0.4)); };
    const std::string path = write_table("window.txt", grid(46 * ns, 5 * ps, {&ref_wave, &fb_wave, &pump_wave}),
                                         {{"v(xdut.ref)", ref_wave},
                                          {"v(xdut.fb)", fb_wave},
                                          {"v(outp)", outp},
                                          {"v(outn)", outn},
                                          {"i(vsense)", pump_wave}});

    const CycleJudgement result = measure_cycles(path);
    check.near("cycle 3 charge", result.cycles.at(3).charge, 30 * fc, 0.01 * fc);
    check.near("cycle 4 charge", result.cycles.at(4).charge, -40 * fc, 0.01 * fc);
    check.near("cycle 2 charge", result.cycles.at(2).charge, 0.0, 0.01 * fc);
    check.equal("cycles without charge counted wrong", result.wrong_sign, 9);
}

void cycles_from(Check& check) {
    const std::string path = write_cycles("from.txt", CycleRecord());
    CycleLimits limits;
    limits.from = cycle_start + 2.5 * ref_period;
    const CycleJudgement result = measure_cycles(path, limits);
    check.equal("cycles after 13 ns", result.cycles.size(), 7);
    check.near("first judged edge", result.cycles.at(0).ref_time, cycle_start + 3 * ref_period, 0.1 * ps);

    limits.from = cycle_start + 9.5 * ref_period;
    check.throws("one edge after the start", [&] { measure_cycles(path, limits); });
}

// TESTS: COMMAND LINE

void cli_settle(Check& check) {
    SettleRecord record;
    record.errors = decaying_errors(250);
    const std::string path = write_settle("cli_decay.txt", record);
    const Outcome outcome = run_cli({"settle", path, "--ref", "v(xdut.ref)", "--fb", "v(xdut.fb)"});

    check.equal("exit status", outcome.status, 0);
    const std::vector<std::string> expected = {"settled", "settle_us", "final_error_ps", "fb_ppm", "window_worst_ps",
                                               "cycles"};
    if (outcome.names != expected)
        check.fail("figures are not exactly " + std::to_string(expected.size()) + " in order: " + outcome.stdout_text);
    check.near("settled", outcome.figure("settled"), 1, 0);
    check.near("settle_us", outcome.figure("settle_us"), 0.079, 1e-6);
    check.near("final_error_ps", outcome.figure("final_error_ps"), 3.0, 0.1);

    // A 0.98 us window reaches back to edge 5, which is still 197 ps out.
    const Outcome wide =
        run_cli({"settle", path, "--ref", "v(xdut.ref)", "--fb", "v(xdut.fb)", "--window", "0.98e-6"});
    check.near("settled in a 0.98 us window", wide.figure("settled"), 0, 0);
    check.near("worst in a 0.98 us window", wide.figure("window_worst_ps"), 600 * std::pow(0.8, 5), 0.1);

    const Outcome offset =
        run_cli({"settle", path, "--ref", "v(xdut.ref)", "--fb", "v(xdut.fb)", "--fref", "250.005e6"});
    check.near("fb_ppm against 250.005 MHz", offset.figure("fb_ppm"), -20.0, 0.5);
    check.near("settled against 250.005 MHz", offset.figure("settled"), 0, 0);
}

void cli_cycles(Check& check) {
    CycleRecord record;
    record.pump[4] = -100e-6;
    const std::string path = write_cycles("cli_cycles.txt", record);
    const std::vector<std::string> columns = {"--ref", "v(xdut.ref)", "--fb", "v(xdut.fb)", "--oscp", "v(outp)",
                                              "--oscn", "v(outn)", "--icp", "i(vsense)"};

    std::vector<std::string> arguments = {"cycles", path};
    arguments.insert(arguments.end(), columns.begin(), columns.end());
    const Outcome source = run_cli(arguments);
    check.equal("exit status", source.status, 0);
    if (source.names != std::vector<std::string>{"count_errors", "wrong_sign", "corrections", "cycles"})
        check.fail("unexpected figures: " + source.stdout_text);
    check.near("count_errors", source.figure("count_errors"), 0, 0);
    check.near("wrong_sign", source.figure("wrong_sign"), 1, 0);
    check.near("corrections", source.figure("corrections"), 10, 0);
    check.near("cycles", source.figure("cycles"), 10, 0);

    arguments.insert(arguments.end(), {"--sign", "-1", "--ratio", "15"});
    const Outcome sink = run_cli(arguments);
    check.near("wrong_sign as sink", sink.figure("wrong_sign"), 9, 0);
    check.near("count_errors at ratio 15", sink.figure("count_errors"), 10, 0);
}

void cli_freq_edges(Check& check) {
    const Pwl wave = pulse_train(edge_train(1 * ns, 2 * ns, 50), 1 * ns);
    const std::string path = write_table("cli_clock.txt", grid(101 * ns, 37 * ps, {&wave}), {{"v(clk)", wave}});

    const Outcome freq = run_cli({"freq", path, "--col", "v(clk)", "--from", "10e-9"});
    check.equal("freq exit status", freq.status, 0);
    check.near("freq_hz", freq.figure("freq_hz"), 500e6, 500.0);
    check.near("periods", freq.figure("periods"), 44, 0);

    const std::string oscillator = write_cycles("cli_oscillator.txt", CycleRecord());
    const Outcome pair = run_cli({"freq", oscillator, "--col", "v(outp)", "--col2", "v(outn)"});
    check.near("differential freq_hz", pair.figure("freq_hz"), 4e9, 4e3);
    check.near("differential periods", pair.figure("periods"), 183, 0);

    const Outcome edges = run_cli({"edges", path, "--col", "v(clk)"});
    check.equal("edges exit status", edges.status, 0);
    check.near("edges", edges.figure("edges"), 50, 0);
    check.equal("figures", edges.names.size(), 1);
}

void cli_errors(Check& check) {
    const Pwl wave = pulse_train(edge_train(1 * ns, 2 * ns, 50), 1 * ns);
    const std::string good = write_table("cli_good.txt", grid(101 * ns, 37 * ps, {&wave}), {{"v(clk)", wave}});
    const std::string garbled = write_text("cli_garbled.txt", " time v(clk)\n 0 0\n 1e-9 1.8\n 2e-9 0 1\n");
    SettleRecord record;
    record.errors = decaying_errors(250);
    const std::string settle = write_settle("cli_settle_short.txt", record);

    const std::vector<std::vector<std::string>> cases = {
        {},
        {"jitter", good, "--col", "v(clk)"},
        {"freq", good, "--col", "v(clk)", "--vht", "0.9"},
        {"freq", good, "--col"},
        {"freq", good, "--col", "v(clk)", "--col", "v(clk)"},
        {"freq", good, "--col", "v(clk)", "--vth", "0.9V"},
        {"freq", good},
        {"freq", "--col", "v(clk)"},
        {"freq", folder + "/no_such_file.txt", "--col", "v(clk)"},
        {"freq", garbled, "--col", "v(clk)"},
        {"freq", good, "--col", "v(clock)"},
        {"freq", good, "--col", "v(clk)", "--from", "99e-9"},
        {"settle", settle, "--ref", "v(xdut.ref)", "--fb", "v(xdut.fb)", "--window", "3e-9"},
        {"settle", settle, "--ref", "v(xdut.ref)", "--fb", "v(xdut.fb)", "--fref", "0"},
        {"cycles", good, "--ref", "v(clk)", "--fb", "v(clk)", "--oscp", "v(clk)", "--oscn", "v(clk)", "--icp",
         "v(clk)", "--sign", "2"},
    };
    for (const std::vector<std::string>& arguments : cases) {
        const Outcome outcome = run_cli(arguments);
        std::string label = "pllmeas";
        for (const std::string& word : arguments)
            label += " " + word;
        check.equal(label + ": exit status", outcome.status, 2);
        if (!outcome.stdout_text.empty())
            check.fail(label + ": printed " + outcome.stdout_text);
    }
}

}  // namespace

int main(int, char** argv) {
    if (!suite.open("pllmeas_test"))
        return 1;
    folder = suite.folder;

    // The command-line tests run the pllmeas binary built beside this one.
    cli_path = beside(argv[0], "pllmeas");

    suite.run("read_ngspice_layout", read_ngspice_layout);
    suite.run("missing_file", missing_file);
    suite.run("garbled_row", garbled_row);
    suite.run("missing_column", missing_column);
    suite.run("time_not_rising", time_not_rising);
    suite.run("crossing_interpolation", crossing_interpolation);
    suite.run("crossing_on_sample", crossing_on_sample);
    suite.run("square_250mhz", square_250mhz);
    suite.run("square_500mhz", square_500mhz);
    suite.run("differential_4ghz", differential_4ghz);
    suite.run("integral_trapezoid", integral_trapezoid);
    suite.run("phase_error_sign", phase_error_sign);
    suite.run("phase_error_nearest", phase_error_nearest);
    suite.run("settle_decay", settle_decay);
    suite.run("settle_excursion", settle_excursion);
    suite.run("settle_frequency", settle_frequency);
    suite.run("settle_record_end", settle_record_end);
    suite.run("settle_too_short", settle_too_short);
    suite.run("ten_cycles_good", ten_cycles_good);
    suite.run("ten_cycles_count", ten_cycles_count);
    suite.run("ten_cycles_divider_count", ten_cycles_divider_count);
    suite.run("ten_cycles_sign", ten_cycles_sign);
    suite.run("ten_cycles_minimum", ten_cycles_minimum);
    suite.run("charge_window", charge_window);
    suite.run("cycles_from", cycles_from);
    suite.run("cli_settle", cli_settle);
    suite.run("cli_cycles", cli_cycles);
    suite.run("cli_freq_edges", cli_freq_edges);
    suite.run("cli_errors", cli_errors);

    return suite.finish();
}
