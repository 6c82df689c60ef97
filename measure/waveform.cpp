#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>

namespace {

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> fields;
    std::size_t position = 0;
    while (true) {
        position = line.find_first_not_of(" \t\r", position);
        if (position == std::string::npos)
            break;
        std::size_t stop = line.find_first_of(" \t\r", position);
        if (stop == std::string::npos)
            stop = line.size();
        fields.push_back(line.substr(position, stop - position));
        position = stop;
    }
    return fields;
}

bool parse_number(const std::string& field, double& value) {
    char* stop = nullptr;
    errno = 0;
    value = std::strtod(field.c_str(), &stop);
    return stop != field.c_str() && *stop == '\0' && errno != ERANGE && std::isfinite(value);
}

std::string where(const std::string& path, std::size_t line) {
    return path + ":" + std::to_string(line) + ": ";
}

std::string seconds(double t) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", t);
    return text;
}

}  // namespace

// READING

Waveform Waveform::read(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    Waveform table;
    table.path_ = path;
    std::string line;
    std::size_t line_number = 0;

    // header
    while (table.names_.empty() && std::getline(file, line)) {
        ++line_number;
        table.names_ = split(line);
    }
    if (table.names_.empty())
        throw MeasureError(path + ": empty file");
    if (table.names_.size() < 2)
        throw MeasureError(where(path, line_number) + "header names fewer than two columns");
    if (table.names_.front() != "time")
        throw MeasureError(where(path, line_number) + "first column is '" + table.names_.front() +
                           "', not 'time'");
    for (std::size_t i = 1; i < table.names_.size(); ++i) {
        // A repeated 'time' usually means wrdata ran without wr_singlescale.
        if (std::find(table.names_.begin(), table.names_.begin() + i, table.names_[i]) !=
            table.names_.begin() + i)
            throw MeasureError(where(path, line_number) + "column '" + table.names_[i] + "' appears twice");
    }
    table.columns_.resize(table.names_.size());

    // rows
    while (std::getline(file, line)) {
        ++line_number;
        const std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        if (fields.size() != table.names_.size())
            throw MeasureError(where(path, line_number) + std::to_string(fields.size()) + " fields, header has " +
                               std::to_string(table.names_.size()));

        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!parse_number(fields[i], value))
                throw MeasureError(where(path, line_number) + "'" + fields[i] + "' is not a finite number");
            table.columns_[i].push_back(value);
        }

        // wrdata prints nine digits, so two close time points of a long run can print equal;
        // the second one is dropped. A time that falls is still an error.
        const std::vector<double>& time = table.columns_.front();
        if (time.size() > 1 && time.back() == time[time.size() - 2]) {
            for (std::vector<double>& column : table.columns_)
                column.pop_back();
        } else if (time.size() > 1 && !(time.back() > time[time.size() - 2])) {
            throw MeasureError(where(path, line_number) + "time does not rise");
        }
    }
    if (table.columns_.front().size() < 2)
        throw MeasureError(path + ": fewer than two time points");

    return table;
}

const std::vector<double>& Waveform::column(const std::string& name) const {
    const auto found = std::find(names_.begin(), names_.end(), name);
    if (found == names_.end())
        throw MeasureError(path_ + ": no column '" + name + "'");
    return columns_[found - names_.begin()];
}

// VECTORS

double maximum(const std::vector<double>& values) {
    if (values.empty())
        throw MeasureError("maximum of an empty column");
    return *std::max_element(values.begin(), values.end());
}

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size())
        throw MeasureError("difference of columns of unequal length");
    std::vector<double> result(a.size());
    for (std::size_t i = 0; i < a.size(); ++i)
        result[i] = a[i] - b[i];
    return result;
}

std::vector<double> after(const std::vector<double>& times, double from) {
    return std::vector<double>(std::lower_bound(times.begin(), times.end(), from), times.end());
}

// CROSSINGS AND INTEGRALS

// The crossing is armed only by a sample strictly below the threshold, so a
// sample that sits exactly on it is counted once, on the way up.
std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& signal,
                                     double threshold) {
    if (time.size() != signal.size())
        throw MeasureError("time and signal of unequal length");

    std::vector<double> crossings;
    bool armed = false;
    for (std::size_t i = 0; i < signal.size(); ++i) {
        if (signal[i] < threshold) {
            armed = true;
        } else if (armed) {
            const double fraction = (threshold - signal[i - 1]) / (signal[i] - signal[i - 1]);
            crossings.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
            armed = false;
        }
    }
    return crossings;
}

double value_at(const std::vector<double>& time, const std::vector<double>& signal, double t) {
    if (time.empty() || t < time.front() || t > time.back())
        throw MeasureError("time " + seconds(t) + " lies outside the record");

    const std::size_t upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (upper == time.size())
        return signal.back();
    const std::size_t lower = upper - 1;
    const double fraction = (t - time[lower]) / (time[upper] - time[lower]);
    return signal[lower] + fraction * (signal[upper] - signal[lower]);
}

double integral(const std::vector<double>& time, const std::vector<double>& signal, double from, double to) {
    if (time.size() != signal.size())
        throw MeasureError("time and signal of unequal length");
    if (!(from <= to))
        throw MeasureError("integral limits out of order");

    double previous_time = from;
    double previous_value = value_at(time, signal, from);
    const double last_value = value_at(time, signal, to);

    double sum = 0.0;
    for (std::size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
         i < time.size() && time[i] < to; ++i) {
        sum += 0.5 * (signal[i] + previous_value) * (time[i] - previous_time);
        previous_time = time[i];
        previous_value = signal[i];
    }
    sum += 0.5 * (last_value + previous_value) * (to - previous_time);
    return sum;
}
