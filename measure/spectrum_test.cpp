#include "spectrum.hpp"
#include "check.hpp"
#include "waveform.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;
const double ns = 1e-9;
const double mv = 1e-3;
const double fref = 250e6;
const double tref = 1.0 / fref;

std::string folder;
std::string cli_path;

struct Check : BasicCheck {
    void throws(const std::string& what, const std::function<void()>& body) { raises<MeasureError>(what, body); }
};

Suite<Check> suite;

// SIGNALS

struct Sine {
    double amplitude;
    double frequency;
    double phase;
};

// Time points with steps drawn between 1/400 and 1/40 of a reference period unless given, as
// uneven as a simulator's, from a fixed seed
std::vector<double> uneven_times(double stop, unsigned seed = 7, double shortest = tref / 400,
                                 double longest = tref / 40) {
    std::mt19937 generator(seed);
    std::uniform_real_distribution<double> step(shortest, longest);
    std::vector<double> times{0.0};
    while (times.back() < stop)
        times.push_back(times.back() + step(generator));
    return times;
}

std::vector<double> tones(const std::vector<double>& times, double offset, const std::vector<Sine>& parts,
                          double slope = 0.0) {
    std::vector<double> values;
    for (double t : times) {
        double value = offset + slope * t;
        for (const Sine& part : parts)
            value += part.amplitude * std::cos(2 * pi * part.frequency * t + part.phase);
        values.push_back(value);
    }
    return values;
}

std::string write_table(const std::string& name, const std::string& text) {
    const std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::string table_text(const std::vector<double>& times, const std::vector<double>& values) {
    std::ostringstream text;
    text << "time v(vctrl) i(vsense)\n";
    text.precision(12);
    for (std::size_t i = 0; i < times.size(); ++i)
        text << times[i] << " " << values[i] << " " << 1e-6 * values[i] << "\n";
    return text.str();
}

// TESTS

void uneven_sine(Check& check) {
    const std::vector<double> t = uneven_times(40 * ns);
    const std::vector<double> v = tones(t, 0.85, {{3 * mv, fref, 0.7}});
    const Window window = last_periods(t, tref, 8);
    const std::complex<double> c = tone(t, v, fref, window);
    check.near("amplitude", std::abs(c), 3 * mv, 0.01 * 3 * mv);
    check.near("phase", std::arg(c), 0.7, 0.01);
    check.near("mean", tone(t, v, 0.0, window).real(), 0.85, 1e-6);
}

// One-sided scaling: a tone of 2a reads 2a, and the mean is not doubled.
void factor_of_two(Check& check) {
    const std::vector<double> t = uneven_times(20 * ns, 11);
    const Window one = last_periods(t, tref, 1);
    const double small = std::abs(tone(t, tones(t, 0.4, {{1 * mv, fref, -2.0}}), fref, one));
    const double large = std::abs(tone(t, tones(t, 0.4, {{2 * mv, fref, -2.0}}), fref, one));
    check.near("1 mV over one period", small, 1 * mv, 0.01 * mv);
    check.near("2 mV over one period", large, 2 * mv, 0.02 * mv);
    check.near("mean", tone(t, tones(t, 0.4, {{2 * mv, fref, -2.0}}), 0.0, one).real(), 0.4, 1e-6);
}

// Two tones of unequal size, then the same two with their sizes swapped
void two_tones_both_orders(Check& check) {
    const std::vector<double> t = uneven_times(40 * ns, 3);
    const Window window = last_periods(t, tref, 8);
    const std::vector<std::pair<double, double>> orders{{5 * mv, 2 * mv}, {2 * mv, 5 * mv}};
    for (const auto& [first, second] : orders) {
        const std::vector<double> v = tones(t, 0.9, {{first, fref, 0.3}, {second, 2 * fref, 1.9}});
        const std::string label = show(first / mv) + " and " + show(second / mv) + " mV: ";
        check.near(label + "250 MHz", std::abs(tone(t, v, fref, window)), first, 0.01 * first);
        check.near(label + "500 MHz", std::abs(tone(t, v, 2 * fref, window)), second, 0.01 * second);
        check.near(label + "750 MHz", std::abs(tone(t, v, 3 * fref, window)), 0.0, 0.01 * mv);
        for (Taper taper : {Taper::rectangular, Taper::hann}) {
            check.near(label + "250 MHz tapered", std::abs(tone(t, v, fref, window, taper)), first, 0.01 * first);
            check.near(label + "500 MHz tapered", std::abs(tone(t, v, 2 * fref, window, taper)), second,
                       0.01 * second);
        }
    }
}

// A drift of 0.1 mV a period leaks about slope x period / pi into a plain window, which the
// Hann taper removes.
void drift_under_taper(Check& check) {
    const std::vector<double> t = uneven_times(40 * ns, 5);
    const double slope = 0.1 * mv / tref;
    const std::vector<double> v = tones(t, 0.85, {{1 * mv, fref, 0.0}}, slope);
    const Window window = last_periods(t, tref, 8);
    const std::complex<double> expected(1 * mv, 0.0);
    const double plain = std::abs(tone(t, v, fref, window) - expected);
    const double tapered = std::abs(tone(t, v, fref, window, Taper::hann) - expected);
    check.near("error under the taper", tapered, 0.0, 0.002 * mv);
    if (!(plain > 0.02 * mv))
        check.fail("the plain window shows no leakage from the drift (error " + show(plain) + ")");
}

void short_windows(Check& check) {
    const std::vector<double> t = uneven_times(3 * ns);
    const std::vector<double> v = tones(t, 0.85, {{3 * mv, fref, 0.7}});
    check.throws("record shorter than one period", [&] { last_periods(t, tref, 1); });
    check.throws("tone over 3 ns at 250 MHz", [&] { tone(t, v, fref, Window{0.0, 3 * ns}); });

    const std::vector<double> longer = uneven_times(20 * ns);
    const std::vector<double> w = tones(longer, 0.85, {{3 * mv, fref, 0.7}});
    check.throws("1.5 periods", [&] { tone(longer, w, fref, Window{0.0, 1.5 * tref}); });
    check.throws("one period under the Hann taper", [&] { tone(longer, w, fref, Window{0.0, tref}, Taper::hann); });
    check.throws("window past the record", [&] { tone(longer, w, fref, Window{longer.back() - tref, longer.back() + tref}); });
    check.throws("negative frequency", [&] { tone(longer, w, -fref, Window{0.0, 2 * tref}); });
    check.throws("six periods of 4 ns in 20 ns", [&] { last_periods(longer, 4 * ns, 6); });
}

void oscillator_frequency(Check& check) {
    const std::vector<double> t = uneven_times(12 * ns, 9, 1e-12, 6e-12);
    const std::vector<double> v = tones(t, 0.0, {{0.5, 3.987e9, 0.2}});
    check.near("3.987 GHz", crossing_frequency(t, v, Window{2 * ns, 12 * ns}), 3.987e9, 1e5);
    check.throws("one crossing", [&] { crossing_frequency(t, v, Window{2 * ns, 2.2 * ns}); });
}

void missing_and_garbled(Check& check) {
    const std::vector<double> t = uneven_times(20 * ns);
    const std::string good = write_table("good.txt", table_text(t, tones(t, 0.85, {{3 * mv, fref, 0.0}})));
    const Waveform table = Waveform::read(good);
    const Window window = last_periods(table.time(), tref, 4);
    check.near("read back", std::abs(tone(table, "v(vctrl)", fref, window)), 3 * mv, 0.03 * mv);
    check.throws("missing column", [&] { tone(table, "v(ctrl)", fref, window); });

    std::string text = table_text(t, tones(t, 0.85, {{3 * mv, fref, 0.0}}));
    text.replace(text.find('\n', text.size() / 2) + 1, 3, "x.5");
    const std::string garbled = write_table("garbled.txt", text);
    check.throws("garbled row", [&] { Waveform::read(garbled); });
    const std::string header = write_table("header.txt", "time v(vctrl)\n");
    check.throws("header only", [&] { Waveform::read(header); });
    check.throws("missing file", [&] { Waveform::read(folder + "/absent.txt"); });
}

// COMMAND LINE

struct Outcome {
    int status;
    std::string output;
};

Outcome command(const std::vector<std::string>& arguments) {
    std::string line = cli_path;
    for (const std::string& word : arguments)
        line += " '" + word + "'";
    line += " 2>/dev/null";
    FILE* pipe = popen(line.c_str(), "r");
    if (!pipe)
        return {-1, ""};
    std::string output;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    const int status = pclose(pipe);
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

std::map<std::string, double> figures(const std::string& output) {
    std::map<std::string, double> values;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        const std::size_t equal = line.find(" = ");
        if (equal != std::string::npos)
            values[line.substr(0, equal)] = std::strtod(line.c_str() + equal + 3, nullptr);
    }
    return values;
}

void cli_tone(Check& check) {
    const std::vector<double> t = uneven_times(40 * ns, 13);
    const double slope = 0.02 * mv / tref;
    const std::string path =
        write_table("cli.txt", table_text(t, tones(t, 0.85, {{2 * mv, fref, 1.0}, {0.5 * mv, 2 * fref, 0.0}}, slope)));
    const Outcome outcome = command({"tone", path, "--col", "v(vctrl)", "--freq", "250e6", "--periods", "8",
                                     "--taper", "hann"});
    if (outcome.status != 0) {
        check.fail("exit status " + std::to_string(outcome.status));
        return;
    }
    std::map<std::string, double> values = figures(outcome.output);
    for (const char* name : {"amplitude", "phase_deg", "mean", "early_amplitude", "late_amplitude", "drift_per_period"})
        if (!values.count(name))
            check.fail(std::string("no ") + name);
    check.near("amplitude", values["amplitude"], 2 * mv, 0.02 * mv);
    check.near("early amplitude", values["early_amplitude"], 2 * mv, 0.02 * mv);
    check.near("late amplitude", values["late_amplitude"], 2 * mv, 0.02 * mv);
    check.near("drift", values["drift_per_period"], 0.02 * mv, 0.002 * mv);
}

void cli_errors(Check& check) {
    const std::vector<double> t = uneven_times(20 * ns);
    const std::string good = write_table("cli_good.txt", table_text(t, tones(t, 0.85, {{3 * mv, fref, 0.0}})));
    std::string text = table_text(t, tones(t, 0.85, {{3 * mv, fref, 0.0}}));
    text.replace(text.find('\n', text.size() / 2) + 1, 1, "#");
    const std::string garbled = write_table("cli_garbled.txt", text);
    const std::vector<std::vector<std::string>> cases{
        {"tone", good, "--col", "v(ctrl)", "--freq", "250e6", "--periods", "4"},
        {"tone", garbled, "--col", "v(vctrl)", "--freq", "250e6", "--periods", "4"},
        {"tone", folder + "/absent.txt", "--col", "v(vctrl)", "--freq", "250e6", "--periods", "4"},
        {"tone", good, "--col", "v(vctrl)", "--freq", "250e6", "--periods", "6"},
        {"tone", good, "--col", "v(vctrl)", "--freq", "250e6", "--periods", "1"},
        {"tone", good, "--col", "v(vctrl)", "--freq", "250e6"},
        {"tone", good, "--col", "v(vctrl)", "--freq", "250 MHz", "--periods", "4"},
        {"tone", good, "--col", "v(vctrl)", "--freq", "250e6", "--periods", "4", "--taper", "flat"},
        {"tone", good, "--col", "v(vctrl)", "--freq", "250e6", "--periods", "4", "--periods", "2"},
        {"freq", good, "--col", "v(vctrl)"},
        {"spectrum", good, "--col", "v(vctrl)"},
    };
    for (const std::vector<std::string>& arguments : cases) {
        const Outcome outcome = command(arguments);
        std::string label;
        for (const std::string& word : arguments)
            label += " " + word;
        if (outcome.status != 2)
            check.fail(label + ": exit status " + std::to_string(outcome.status));
        if (!outcome.output.empty())
            check.fail(label + ": printed " + outcome.output);
    }
}

}  // namespace

int main(int, char** argv) {
    if (!suite.open("spectrum_test"))
        return 1;
    folder = suite.folder;

    // The command-line tests run the spurmeas binary built beside this one.
    cli_path = beside(argv[0], "spurmeas");

    suite.run("uneven_sine", uneven_sine);
    suite.run("factor_of_two", factor_of_two);
    suite.run("two_tones_both_orders", two_tones_both_orders);
    suite.run("drift_under_taper", drift_under_taper);
    suite.run("short_windows", short_windows);
    suite.run("oscillator_frequency", oscillator_frequency);
    suite.run("missing_and_garbled", missing_and_garbled);
    suite.run("cli_tone", cli_tone);
    suite.run("cli_errors", cli_errors);

    return suite.finish();
}
