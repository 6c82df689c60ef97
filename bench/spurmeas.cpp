#include "spectrum.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;

struct Options {
    std::string command;
    std::string path;
    std::map<std::string, std::string> values;

    bool has(const std::string& name) const { return values.count(name) > 0; }

    const std::string& text(const std::string& name) const {
        const auto found = values.find(name);
        if (found == values.end())
            throw MeasureError("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const {
        const std::string& field = text(name);
        char* stop = nullptr;
        const double value = std::strtod(field.c_str(), &stop);
        if (stop == field.c_str() || *stop != '\0' || !std::isfinite(value))
            throw MeasureError("--" + name + " '" + field + "' is not a number");
        return value;
    }

    int count(const std::string& name) const {
        const double value = number(name);
        if (value != std::floor(value) || value < 1 || value > 1e6)
            throw MeasureError("--" + name + " must be a whole number from 1");
        return static_cast<int>(value);
    }
};

Options parse(int argc, char** argv, const std::map<std::string, std::set<std::string>>& allowed) {
    if (argc < 3)
        throw MeasureError("usage: spurmeas tone|freq FILE --option value ...");
    Options options;
    options.command = argv[1];
    options.path = argv[2];
    const auto known = allowed.find(options.command);
    if (known == allowed.end())
        throw MeasureError("unknown command '" + options.command + "'");
    for (int i = 3; i < argc; i += 2) {
        const std::string flag = argv[i];
        if (flag.rfind("--", 0) != 0 || !known->second.count(flag.substr(2)))
            throw MeasureError("unknown option '" + flag + "' for " + options.command);
        if (i + 1 >= argc)
            throw MeasureError(flag + " lacks its value");
        if (!options.values.emplace(flag.substr(2), argv[i + 1]).second)
            throw MeasureError(flag + " is given twice");
    }
    return options;
}

void print(const char* name, double value) {
    std::printf("%s = %.9g\n", name, value);
}

// COMMANDS

void tone_command(const Options& options) {
    const Waveform table = Waveform::read(options.path);
    const std::vector<double>& signal = table.column(options.text("col"));
    const double frequency = options.number("freq");
    if (!(frequency > 0.0))
        throw MeasureError("--freq must be above zero");
    const int periods = options.count("periods");
    if (periods < 2)
        throw MeasureError("--periods must be at least 2, so that both halves can be compared");
    Taper taper = Taper::rectangular;
    if (options.has("taper")) {
        if (options.text("taper") == "hann")
            taper = Taper::hann;
        else if (options.text("taper") != "rectangular")
            throw MeasureError("--taper is hann or rectangular");
    }
    const double period = 1.0 / frequency;
    const double to = options.has("to") ? options.number("to") : table.end();

    const Window whole = last_periods(table.time(), period, periods, to);
    const int half = periods / 2;
    const Window early{whole.from, whole.from + half * period};
    const Window late{whole.to - half * period, whole.to};

    const std::complex<double> value = tone(table.time(), signal, frequency, whole, taper);
    const double early_amplitude = std::abs(tone(table.time(), signal, frequency, early, taper));
    const double late_amplitude = std::abs(tone(table.time(), signal, frequency, late, taper));
    const double early_mean = tone(table.time(), signal, 0.0, early).real();
    const double late_mean = tone(table.time(), signal, 0.0, late).real();

    print("amplitude", std::abs(value));
    print("phase_deg", std::arg(value) * 180.0 / pi);
    print("real", value.real());
    print("imag", value.imag());
    print("mean", tone(table.time(), signal, 0.0, whole).real());
    print("early_amplitude", early_amplitude);
    print("late_amplitude", late_amplitude);
    print("drift_per_period", (late_mean - early_mean) / (periods - half));
    print("from", whole.from);
}

void freq_command(const Options& options) {
    const Waveform table = Waveform::read(options.path);
    std::vector<double> signal = table.column(options.text("col"));
    if (options.has("col2"))
        signal = difference(signal, table.column(options.text("col2")));
    const Window window{options.number("from"), options.has("to") ? options.number("to") : table.end()};
    if (!(window.to > window.from))
        throw MeasureError("--from must lie before the end of the window");
    const double frequency = crossing_frequency(table.time(), signal, window);
    print("freq_hz", frequency);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options = parse(argc, argv,
                                      {{"tone", {"col", "freq", "periods", "to", "taper"}},
                                       {"freq", {"col", "col2", "from", "to"}}});
        if (options.command == "tone")
            tone_command(options);
        else
            freq_command(options);
    } catch (const MeasureError& error) {
        std::fprintf(stderr, "spurmeas: %s\n", error.what());
        return 2;
    }
    return 0;
}
