#include "params.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace {

struct Scalar {
    double low;
    double high;
    bool integer;
    std::function<void(Parameters&, double)> store;
};

const std::map<std::string, Scalar>& scalars() {
    static const std::map<std::string, Scalar> table = {
        {"vdd", {1.0, 2.5, false, [](Parameters& p, double v) { p.vdd = v; }}},
        {"temperature", {-60, 175, false, [](Parameters& p, double v) { p.temperature = v; }}},
        {"fref", {1e6, 1e9, false, [](Parameters& p, double v) { p.fref = v; }}},
        {"ratio", {1, 1024, true, [](Parameters& p, double v) { p.ratio = static_cast<int>(v); }}},
        {"reset_width", {0, 2e-9, false, [](Parameters& p, double v) { p.reset_width = v; }}},
        {"block_window", {0, 1e-9, false, [](Parameters& p, double v) { p.block_window = v; }}},
        {"block_latency", {0, 1e-9, false, [](Parameters& p, double v) { p.block_latency = v; }}},
        {"sampling_delay", {0, 1e-7, false, [](Parameters& p, double v) { p.sampling_delay = v; }}},
        {"div_delay", {0, 4e-9, false, [](Parameters& p, double v) { p.div_delay = v; }}},
        {"lock_window", {1e-12, 2e-9, false, [](Parameters& p, double v) { p.lock_window = v; }}},
        {"preset_tau", {1e-9, 1e-4, false, [](Parameters& p, double v) { p.preset_tau = v; }}},
        {"r_filter", {100, 1e6, false, [](Parameters& p, double v) { p.r_filter = v; }}},
        {"c1", {1e-13, 1e-9, false, [](Parameters& p, double v) { p.c1 = v; }}},
        {"c2", {1e-15, 1e-10, false, [](Parameters& p, double v) { p.c2 = v; }}},
        {"c_vctrl", {0, 1e-10, false, [](Parameters& p, double v) { p.c_vctrl = v; }}},
        {"pump_leakage", {-1e-6, 1e-6, false, [](Parameters& p, double v) { p.pump_leakage = v; }}},
        {"vco_bias_sensitivity", {0, 1e15, false, [](Parameters& p, double v) { p.vco_bias_sensitivity = v; }}},
    };
    return table;
}

const std::map<std::string, int>& table_columns() {
    static const std::map<std::string, int> columns = {
        {"pump_dc", 3}, {"pump_charge", 3}, {"vco_freq", 3},
        {"pump_noise", 2}, {"bias_noise", 2}, {"vco_noise", 2},
    };
    return columns;
}

struct Row {
    int line;
    std::vector<double> values;
};

class Reader {
public:
    explicit Reader(std::string name) : name_(std::move(name)) {}

    [[noreturn]] void fail(int line, const std::string& why) const {
        throw ParameterError(name_ + ":" + std::to_string(line) + ": " + why);
    }

    [[noreturn]] void fail(const std::string& why) const { throw ParameterError(name_ + ": " + why); }

    double number(int line, const std::string& text) const {
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            fail(line, "'" + text + "' is not a number");
        }
        if (used != text.size())
            fail(line, "'" + text + "' is not a plain number (SI units, no suffix)");
        if (!std::isfinite(value))
            fail(line, "'" + text + "' is not finite");
        return value;
    }

private:
    std::string name_;
};

std::string strip(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> fields(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> out;
    for (std::string field; stream >> field;)
        out.push_back(field);
    return out;
}

int whole(const Reader& reader, const Row& row, double value, int low, int high, const std::string& what) {
    if (value != std::floor(value) || value < low || value > high)
        reader.fail(row.line, what + " " + std::to_string(value) + " is not a whole number from " +
                                  std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

void check_range(const Reader& reader, int line, double value, double low, double high, const std::string& what) {
    if (value < low || value > high) {
        std::ostringstream text;
        text << what << " " << value << " is outside " << low << " to " << high;
        reader.fail(line, text.str());
    }
}

// TABLES

void store_pump_dc(const Reader& reader, const std::vector<Row>& rows, Parameters& p) {
    std::set<int> seen;
    for (const Row& row : rows) {
        const int trim = whole(reader, row, row.values[0], 0, 15, "pump_dc trim");
        if (!seen.insert(trim).second)
            reader.fail(row.line, "pump_dc trim " + std::to_string(trim) + " given twice");
        check_range(reader, row.line, row.values[1], 1e-6, 1e-3, "pump_dc Iup");
        check_range(reader, row.line, row.values[2], 1e-6, 1e-3, "pump_dc Idn");
        p.iup[trim] = row.values[1];
        p.idn[trim] = row.values[2];
    }
    if (seen.size() != 16)
        reader.fail("pump_dc has " + std::to_string(seen.size()) + " trims, needs all 16");
}

void store_pump_charge(const Reader& reader, const std::vector<Row>& rows, Parameters& p) {
    std::map<int, int> first_line;
    for (const Row& row : rows) {
        const int trim = whole(reader, row, row.values[0], 0, 15, "pump_charge trim");
        auto& curve = p.pump_charge[trim];
        first_line.emplace(trim, row.line);
        const double limit = 2.0 / p.fref;
        check_range(reader, row.line, row.values[1], -limit, limit, "pump_charge phase error");
        check_range(reader, row.line, row.values[2], -1e-11, 1e-11, "pump_charge charge");
        if (!curve.empty() && row.values[1] <= curve.back().x)
            reader.fail(row.line, "pump_charge phase errors of trim " + std::to_string(trim) + " must rise");
        curve.push_back({row.values[1], row.values[2]});
    }
    for (const auto& [trim, curve] : p.pump_charge) {
        const int line = first_line[trim];
        const std::string which = "pump_charge trim " + std::to_string(trim);
        if (curve.size() < 3)
            reader.fail(line, which + " has fewer than 3 rows");
        if (!(curve.front().x < 0 && curve.back().x > 0))
            reader.fail(line, which + " does not span zero phase error");
        if (!(curve.front().y < 0 && curve.back().y > 0))
            reader.fail(line, which + " has the wrong sign at an end (charge must follow the phase error)");
    }
}

void store_vco_freq(const Reader& reader, const std::vector<Row>& rows, Parameters& p) {
    for (const Row& row : rows) {
        const int band = whole(reader, row, row.values[0], 0, 15, "vco_freq band");
        check_range(reader, row.line, row.values[1], 0, p.vdd, "vco_freq vctrl");
        check_range(reader, row.line, row.values[2], 1e8, 2e10, "vco_freq frequency");
        auto& curve = p.vco_freq[band];
        if (!curve.empty() && row.values[1] <= curve.back().x)
            reader.fail(row.line, "vco_freq vctrl of band " + std::to_string(band) + " must rise");
        curve.push_back({row.values[1], row.values[2]});
    }
    for (int band = 0; band < 16; ++band)
        if (p.vco_freq[band].size() < 2)
            reader.fail("vco_freq band " + std::to_string(band) + " has fewer than 2 rows");
}

void store_spectrum(const Reader& reader, const std::string& name, const std::vector<Row>& rows,
                    std::vector<Point>& out, bool decibels) {
    for (const Row& row : rows) {
        check_range(reader, row.line, row.values[0], 1.0, 1e11, name + " frequency");
        if (decibels)
            check_range(reader, row.line, row.values[1], -250, 0, name + " phase noise");
        else
            check_range(reader, row.line, row.values[1], 0, 1e-12, name + " current noise");
        if (!out.empty() && row.values[0] <= out.back().x)
            reader.fail(row.line, name + " frequencies must rise");
        out.push_back({row.values[0], row.values[1]});
    }
    if (out.empty() || out.front().x > 10e3 || out.back().x < 100e6)
        reader.fail(name + " must cover 10 kHz to 100 MHz");
}

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& name, const ReadOptions& options) {
    Reader reader(name);
    Parameters p;
    std::set<std::string> seen_scalars;
    std::map<std::string, std::vector<Row>> tables;
    std::map<std::string, int> table_lines;

    std::istringstream stream(text);
    std::string table;
    int line_number = 0;
    for (std::string raw; std::getline(stream, raw);) {
        ++line_number;
        const std::string line = strip(raw.substr(0, raw.find('#')));
        if (line.empty())
            continue;
        const auto words = fields(line);

        if (!table.empty()) {
            if (words.size() == 1 && words[0] == "end") {
                table.clear();
                continue;
            }
            const int columns = table_columns().at(table);
            if (static_cast<int>(words.size()) != columns)
                reader.fail(line_number, "table " + table + " row has " + std::to_string(words.size()) +
                                             " fields, needs " + std::to_string(columns));
            Row row{line_number, {}};
            for (const auto& word : words)
                row.values.push_back(reader.number(line_number, word));
            tables[table].push_back(row);
            continue;
        }

        if (words[0] == "table") {
            if (words.size() != 2)
                reader.fail(line_number, "a table line is 'table NAME'");
            if (!table_columns().count(words[1]))
                reader.fail(line_number, "unknown table '" + words[1] + "'");
            if (table_lines.count(words[1]))
                reader.fail(line_number, "table " + words[1] + " given twice (first at line " +
                                             std::to_string(table_lines[words[1]]) + ")");
            table = words[1];
            table_lines[table] = line_number;
            tables[table];
            continue;
        }
        if (words[0] == "end")
            reader.fail(line_number, "'end' outside a table");

        const auto equals = line.find('=');
        if (equals == std::string::npos)
            reader.fail(line_number, "expected 'key = value' or 'table NAME', got '" + line + "'");
        const std::string key = strip(line.substr(0, equals));
        const std::string value = strip(line.substr(equals + 1));
        const auto known = scalars().find(key);
        if (known == scalars().end())
            reader.fail(line_number, "unknown key '" + key + "'");
        if (!seen_scalars.insert(key).second)
            reader.fail(line_number, "key '" + key + "' given twice");
        if (value.empty() || fields(value).size() != 1)
            reader.fail(line_number, "key '" + key + "' needs one number");
        const double number = reader.number(line_number, value);
        check_range(reader, line_number, number, known->second.low, known->second.high, key);
        if (known->second.integer && number != std::floor(number))
            reader.fail(line_number, key + " must be a whole number");
        known->second.store(p, number);
    }
    if (!table.empty())
        reader.fail("table " + table + " (line " + std::to_string(table_lines[table]) + ") has no 'end'");

    for (const auto& [key, scalar] : scalars())
        if (!seen_scalars.count(key))
            reader.fail("missing key '" + key + "'");
    for (const auto& [key, columns] : table_columns()) {
        if (tables.count(key))
            continue;
        if (key == "pump_charge" && options.pump_charge_optional)
            continue;
        reader.fail("missing table '" + key + "'");
    }

    store_pump_dc(reader, tables["pump_dc"], p);
    store_pump_charge(reader, tables["pump_charge"], p);
    store_vco_freq(reader, tables["vco_freq"], p);
    store_spectrum(reader, "pump_noise", tables["pump_noise"], p.pump_noise, false);
    store_spectrum(reader, "bias_noise", tables["bias_noise"], p.bias_noise, false);
    store_spectrum(reader, "vco_noise", tables["vco_noise"], p.vco_noise, true);
    if (tables.count("pump_charge") && p.pump_charge.empty() && !options.pump_charge_optional)
        reader.fail(table_lines["pump_charge"], "table pump_charge is empty");
    return p;
}

Parameters read_parameters(const std::string& path, const ReadOptions& options) {
    std::ifstream file(path);
    if (!file)
        throw ParameterError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    if (text.str().find_first_not_of(" \t\r\n") == std::string::npos)
        throw ParameterError(path + ": file is empty");
    return parse_parameters(text.str(), path, options);
}
