#include "loopmeas.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* const usage =
    "usage:\n"
    "  pllmeas settle FILE --ref COL --fb COL [--vth V] [--fref HZ] [--window S] [--tol S] [--ppm X]\n"
    "  pllmeas cycles FILE --ref COL --fb COL --oscp COL --oscn COL --icp COL [--vth V] [--ratio N]\n"
    "                 [--from S] [--min-error S] [--sign +1|-1]\n"
    "  pllmeas freq FILE --col COL [--col2 COL] [--vth V] [--from S]\n"
    "  pllmeas edges FILE --col COL [--vth V]\n";

struct UsageError : MeasureError {
    using MeasureError::MeasureError;
};

using Figures = std::vector<std::pair<std::string, double>>;

// OPTIONS

class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known) {
        for (int i = 2; i < argc; ++i) {
            const std::string word = argv[i];
            if (word.rfind("--", 0) != 0) {
                if (!file.empty())
                    throw UsageError("unexpected argument '" + word + "'");
                file = word;
                continue;
            }
            const std::string name = word.substr(2);
            bool is_known = false;
            for (const std::string& option : known)
                is_known = is_known || option == name;
            if (!is_known)
                throw UsageError("unknown option " + word);
            if (values_.count(name))
                throw UsageError("option " + word + " given twice");
            if (i + 1 >= argc)
                throw UsageError("option " + word + " needs a value");
            values_[name] = argv[++i];
        }
        if (file.empty())
            throw UsageError("no waveform file given");
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const {
        if (!has(name))
            throw UsageError("option --" + name + " is required");
        return values_.at(name);
    }

    double number(const std::string& name) const {
        const std::string field = text(name);
        char* stop = nullptr;
        const double value = std::strtod(field.c_str(), &stop);
        if (stop == field.c_str() || *stop != '\0' || !std::isfinite(value))
            throw UsageError("option --" + name + " takes a number, not '" + field + "'");
        return value;
    }

    double number(const std::string& name, double fallback) const {
        return has(name) ? number(name) : fallback;
    }

    double positive(const std::string& name, double fallback) const {
        const double value = number(name, fallback);
        if (!(value > 0.0))
            throw UsageError("option --" + name + " must be positive");
        return value;
    }

    double non_negative(const std::string& name, double fallback) const {
        const double value = number(name, fallback);
        if (value < 0.0)
            throw UsageError("option --" + name + " must not be negative");
        return value;
    }

    std::string file;

private:
    std::map<std::string, std::string> values_;
};

std::vector<double> edges_of(const Waveform& wave, const Options& options, const std::string& name) {
    const std::vector<double>& signal = wave.column(options.text(name));
    const double threshold = options.has("vth") ? options.number("vth") : 0.5 * maximum(signal);
    return rising_crossings(wave.time(), signal, threshold);
}

// COMMANDS

Figures settle(int argc, char** argv) {
    const Options options(argc, argv, {"ref", "fb", "vth", "fref", "window", "tol", "ppm"});
    SettleLimits limits;
    limits.fref = options.positive("fref", limits.fref);
    limits.window = options.positive("window", limits.window);
    limits.tolerance = options.non_negative("tol", limits.tolerance);
    limits.ppm = options.non_negative("ppm", limits.ppm);

    const Waveform wave = Waveform::read(options.file);
    const std::vector<double> ref_edges = edges_of(wave, options, "ref");
    const std::vector<double> fb_edges = edges_of(wave, options, "fb");
    const std::vector<PhaseError> errors = phase_errors(ref_edges, fb_edges, wave.start(), wave.end());
    const Settling result = settling(errors, fb_edges, wave.start(), wave.end(), limits);

    for (const PhaseError& cycle : errors)
        std::fprintf(stderr, "ref %.4f ns error %.3f ps\n", cycle.ref_time * 1e9, cycle.error * 1e12);

    return {{"settled", result.settled ? 1 : 0},
            {"settle_us", result.settle_time * 1e6},
            {"final_error_ps", result.final_error * 1e12},
            {"fb_ppm", result.fb_ppm},
            {"window_worst_ps", result.window_worst * 1e12},
            {"cycles", result.cycles}};
}

Figures cycles(int argc, char** argv) {
    const Options options(argc, argv, {"ref", "fb", "oscp", "oscn", "icp", "vth", "ratio", "from", "min-error", "sign"});
    CycleLimits limits;
    const double ratio = options.number("ratio", limits.ratio);
    if (ratio < 1.0 || ratio != std::floor(ratio) || ratio > 1e6)
        throw UsageError("option --ratio takes a positive whole number");
    limits.ratio = static_cast<int>(ratio);
    limits.from = options.number("from", limits.from);
    limits.min_error = options.non_negative("min-error", limits.min_error);
    if (options.has("sign")) {
        const std::string sign = options.text("sign");
        if (sign == "+1" || sign == "1")
            limits.sign = +1;
        else if (sign == "-1")
            limits.sign = -1;
        else
            throw UsageError("option --sign takes +1 or -1");
    }

    const Waveform wave = Waveform::read(options.file);
    const std::vector<double> ref_edges = edges_of(wave, options, "ref");
    const std::vector<double> fb_edges = edges_of(wave, options, "fb");
    const std::vector<double> osc_edges = rising_crossings(
        wave.time(), difference(wave.column(options.text("oscp")), wave.column(options.text("oscn"))), 0.0);
    const CycleJudgement judgement =
        judge_cycles(ref_edges, fb_edges, osc_edges, wave.time(), wave.column(options.text("icp")), limits);

    for (const Cycle& cycle : judgement.cycles)
        std::fprintf(stderr, "cycle at %.4f ns error %.3f ps charge %.4f fC fb count %d ref count %d%s\n",
                     cycle.ref_time * 1e9, cycle.error * 1e12, cycle.charge * 1e15, cycle.count, cycle.ref_count,
                     !cycle.judged ? " not judged" : cycle.wrong_sign ? " wrong sign" : "");

    return {{"count_errors", judgement.count_errors},
            {"wrong_sign", judgement.wrong_sign},
            {"corrections", judgement.corrections},
            {"cycles", static_cast<double>(judgement.cycles.size())}};
}

Figures freq(int argc, char** argv) {
    const Options options(argc, argv, {"col", "col2", "vth", "from"});
    const Waveform wave = Waveform::read(options.file);

    std::vector<double> signal = wave.column(options.text("col"));
    double threshold = 0.0;
    if (options.has("col2"))
        signal = difference(signal, wave.column(options.text("col2")));
    else
        threshold = 0.5 * maximum(signal);
    threshold = options.number("vth", threshold);

    const std::vector<double> edges =
        after(rising_crossings(wave.time(), signal, threshold), options.number("from", wave.start()));
    if (edges.size() < 2)
        throw MeasureError("fewer than two rising crossings to measure a period");

    return {{"freq_hz", mean_frequency(edges)}, {"periods", static_cast<double>(edges.size() - 1)}};
}

Figures edges(int argc, char** argv) {
    const Options options(argc, argv, {"col", "vth"});
    const Waveform wave = Waveform::read(options.file);
    const std::vector<double> crossings = edges_of(wave, options, "col");

    for (double t : crossings)
        std::fprintf(stderr, "%.12e\n", t);

    return {{"edges", static_cast<double>(crossings.size())}};
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, Figures (*)(int, char**)> commands = {
        {"settle", settle}, {"cycles", cycles}, {"freq", freq}, {"edges", edges}};

    // Every figure is computed before the first is printed, so a failed
    // measurement leaves standard output empty.
    try {
        if (argc < 2 || !commands.count(argv[1]))
            throw UsageError(argc < 2 ? "no command given" : "unknown command '" + std::string(argv[1]) + "'");

        const Figures figures = commands.at(argv[1])(argc, argv);
        for (const auto& figure : figures) {
            if (!std::isfinite(figure.second))
                throw MeasureError(figure.first + " is not finite");
        }
        for (const auto& figure : figures)
            std::printf("%s = %.10g\n", figure.first.c_str(), figure.second);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "pllmeas: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllmeas: %s\n", error.what());
        return 2;
    }
}
