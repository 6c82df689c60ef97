#pragma once

#include <stdexcept>
#include <string>
#include <vector>

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Waveform {
public:
    static Waveform read(const std::string& path);

    const std::vector<std::string>& names() const { return names_; }
    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    double start() const { return time().front(); }
    double end() const { return time().back(); }

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

double maximum(const std::vector<double>& values);
std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b);
std::vector<double> after(const std::vector<double>& times, double from);

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& signal,
                                     double threshold);
double value_at(const std::vector<double>& time, const std::vector<double>& signal, double t);
double integral(const std::vector<double>& time, const std::vector<double>& signal, double from, double to);
