#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Point {
    double x;
    double y;
};

struct Parameters {
    double vdd = 0;
    double temperature = 0;
    double fref = 0;
    int ratio = 0;
    double reset_width = 0;
    double block_window = 0;
    double block_latency = 0;
    double sampling_delay = 0;
    double div_delay = 0;
    double lock_window = 0;
    double preset_tau = 0;
    double r_filter = 0;
    double c1 = 0;
    double c2 = 0;
    double c_vctrl = 0;
    double pump_leakage = 0;
    double vco_bias_sensitivity = 0;

    std::array<double, 16> iup{};
    std::array<double, 16> idn{};
    std::map<int, std::vector<Point>> pump_charge;       // by trim: phase error (s), charge (C)
    std::array<std::vector<Point>, 16> vco_freq;         // by band: vctrl (V), frequency (Hz)
    std::vector<Point> pump_noise;                       // Hz, A^2/Hz
    std::vector<Point> bias_noise;                       // Hz, A^2/Hz
    std::vector<Point> vco_noise;                        // Hz, dBc/Hz

    double c2_total() const { return c2 + c_vctrl; }
    double icp(int trim) const { return 0.5 * (iup.at(trim) + idn.at(trim)); }
};

struct ReadOptions {
    bool pump_charge_optional = false;
};

Parameters read_parameters(const std::string& path, const ReadOptions& options = {});
Parameters parse_parameters(const std::string& text, const std::string& name, const ReadOptions& options = {});
