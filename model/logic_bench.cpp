#include "analog.hpp"
#include "params.hpp"
#include "session.hpp"

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const char* const corners[] = {"tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89"};
const double fout_nominal = 4.0e9;
const double lock_limit = 20e-6;  // from close to the lock flag

int failures = 0;
int cases = 0;

void report(const std::string& name, bool pass, const std::string& detail) {
    ++cases;
    if (!pass)
        ++failures;
    std::printf("%s %s: %s\n", pass ? "pass" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

// EXPECTATIONS FROM THE BAND TABLE
// The logic counts each band at VDD/3 and 2 VDD/3 over 8192 cycles of fref / 4, so a band's mean
// count follows its frequency at the two presets and its gain is (f_hi - f_lo) 512 / fref.

double mean_frequency(const Parameters& p, int band) {
    return 0.5 * (vco_frequency(p, band, p.vdd / 3) + vco_frequency(p, band, 2 * p.vdd / 3));
}

int nearest_band(const Parameters& p, double fout) {
    int best = 0;
    for (int band = 1; band < 16; ++band)
        if (std::fabs(mean_frequency(p, band) - fout) < std::fabs(mean_frequency(p, best) - fout))
            best = band;
    return best;
}

double expected_gain(const Parameters& p, int band, double fref) {
    return (vco_frequency(p, band, 2 * p.vdd / 3) - vco_frequency(p, band, p.vdd / 3)) * 512 / fref;
}

// The trim that brings g Icp Kvco nearest 13,500 uA MHz/V, with Icp = 8 uA (12 + trim) scaled by
// VDD as the pump's reference is, which makes it 2073.6 / g / gain - 12 in counts.
const double detector_pump_gain = 1.25;  // written by rtl/trim_table.py

int expected_trim(double gain) {
    const double target = 2073.6 / detector_pump_gain;
    int best = 0;
    for (int trim = 1; trim < 16; ++trim)
        if (std::fabs(std::log(gain * (12 + trim) / target)) < std::fabs(std::log(gain * (12 + best) / target)))
            best = trim;
    return best;
}

int read_register(Session& session, int address) {
    int value = -1;
    session.logic.read(address, [&](int data) { value = data; });
    session.run_until([&] { return value >= 0; }, session.loop.time() + 200e-9);
    return value;
}

void write_register(Session& session, int address, int data) {
    session.logic.write(address, data);
    session.run_until([&] { return session.logic.port_idle(); }, session.loop.time() + 200e-9);
}

// CASES

void calibration_case(const std::string& corner, const Parameters& p) {
    const std::string name = "calibrate_" + corner;
    const double fref = fout_nominal / p.ratio;
    Session session(p, fref);
    const Calibration calibration = calibrate(session);
    if (!calibration.done) {
        report(name, false, calibration.failed ? "calibration ended in FAIL" : "calibration did not finish");
        return;
    }
    session.run_until([&] { return session.locked_time >= 0; }, session.close_time + lock_limit);

    const int band = nearest_band(p, fout_nominal);
    const double gain = expected_gain(p, band, fref);
    const int trim = expected_trim(gain);
    const double flag = session.locked_time - session.close_time;
    std::string why;
    if (calibration.band != band)
        why += format("band %d, table says %d; ", calibration.band, band);
    if (std::abs(calibration.trim - trim) > 1)
        why += format("trim %d, table says %d; ", calibration.trim, trim);
    if (std::fabs(calibration.gain - gain) > 3)
        why += format("gain %d counts, table says %.1f; ", calibration.gain, gain);
    if (session.locked_time < 0)
        why += format("no lock flag within %.0f us of close; ", lock_limit * 1e6);
    const std::string facts = format("band %d, trim %d, gain %d (table %d, %d, %.1f), lock flag %.2f us after close",
                                     calibration.band, calibration.trim, calibration.gain, band, trim, gain,
                                     flag * 1e6);
    report(name, why.empty(), why.empty() ? facts : why + facts);
}

void fail_case(const std::string& name, const Parameters& p, double fout, Oscillator oscillator,
               const std::string& setting, double free_frequency = 3.7e9) {
    Session session(p, fout / p.ratio, oscillator, free_frequency);
    const Calibration calibration = calibrate(session);
    const int status = read_register(session, STATUS);
    const int state = status >> 4;
    if (calibration.failed && (status & 0x4) && state == 9 && !session.loop.controls().en_vco)
        report(name, true, setting + format(": FAIL after %.1f us, STATUS 0x%02x, oscillator off",
                                            session.loop.time() * 1e6, status));
    else
        report(name, false, setting + format(": expected FAIL, got %s with band %d, STATUS 0x%02x",
                                             calibration.done ? "a closed loop" : "no verdict", calibration.band,
                                             status));
}

// Lock at 4.00 GHz with relock on, then move the reference two bands up, beyond the band's
// control range. The loss flag must rise and stay, the logic must search again and lock in the
// band that the table gives, and clear-loss must drop the flag.
void relock_case(const Parameters& p) {
    const std::string name = "loss_and_relock";
    Session session(p, fout_nominal / p.ratio);
    session.logic.write(CTRL, CTRL_ENABLE | CTRL_RELOCK);
    session.run_until([&] { return session.locked_time >= 0 || session.logic.status().cal_fail; }, 2e-3);
    if (session.locked_time < 0)
        return report(name, false, "no first lock");
    const int first_band = session.loop.controls().band;
    session.run_for(2e-6);

    const double fout = mean_frequency(p, std::max(first_band - 2, 0));
    const int band = nearest_band(p, fout);
    const double moved = session.loop.time();
    session.loop.change_reference(fout / p.ratio);
    const int closes = session.closes;
    session.run_until([&] { return session.lost_time >= 0; }, moved + 50e-6);
    if (session.lost_time < 0)
        return report(name, false, format("no loss flag within 50 us of the step to %.4f GHz", fout / 1e9));
    const double lost = session.lost_time - moved;

    session.run_until([&] { return session.closes > closes && session.locked_time >= 0; }, moved + 2e-3);
    const bool relocked = session.closes > closes && session.locked_time >= 0;
    const int new_band = session.loop.controls().band;
    const bool sticky = session.logic.status().lock_lost;
    write_register(session, CTRL, CTRL_ENABLE | CTRL_RELOCK | CTRL_CLEAR_LOSS);
    session.run_for(100e-9);
    const bool cleared = !session.logic.status().lock_lost;

    std::string why;
    if (!relocked)
        why += "no relock within 2 ms; ";
    if (relocked && new_band != band)
        why += format("relocked in band %d, table says %d; ", new_band, band);
    if (!sticky)
        why += "loss flag did not stay; ";
    if (!cleared)
        why += "clear-loss left the flag set; ";
    const std::string facts = format("band %d at 4.0000 GHz, step to %.4f GHz, loss flag %.2f us later, relocked "
                                     "in band %d %.0f us after the step",
                                     first_band, fout / 1e9, lost * 1e6, new_band,
                                     (session.locked_time - moved) * 1e6);
    report(name, why.empty(), why.empty() ? facts : why + facts);
}

// Manual band and trim through the registers: the settings reach the outputs and read back, the
// loop locks on them, and a new band setting takes effect while in MANUAL.
void manual_case(const Parameters& p) {
    const std::string name = "registers_manual";
    Session session(p, fout_nominal / p.ratio);
    const int band = nearest_band(p, fout_nominal);
    const int trim = 9;
    session.logic.write(BAND_SET, band);
    session.logic.write(TRIM_SET, trim);
    session.logic.write(CTRL, CTRL_ENABLE | CTRL_MANUAL);
    session.run_until([&] { return session.locked_time >= 0; }, 100e-6);

    std::string why;
    const Controls controls = session.loop.controls();
    if (controls.band != band || controls.trim != trim)
        why += format("outputs band %d trim %d, set %d %d; ", controls.band, controls.trim, band, trim);
    const int ctrl = read_register(session, CTRL);
    const int band_set = read_register(session, BAND_SET);
    const int trim_set = read_register(session, TRIM_SET);
    const int band_read = read_register(session, BAND);
    const int trim_read = read_register(session, TRIM);
    const int status = read_register(session, STATUS);
    if ((ctrl & 0x0f) != (CTRL_ENABLE | CTRL_MANUAL))
        why += format("CTRL reads 0x%02x; ", ctrl);
    if (band_set != band || trim_set != trim || band_read != band || trim_read != trim)
        why += format("BAND_SET %d TRIM_SET %d BAND %d TRIM %d; ", band_set, trim_set, band_read, trim_read);
    if ((status >> 4) != 8)
        why += format("STATUS 0x%02x is not MANUAL; ", status);
    if (session.locked_time < 0)
        why += "no lock in manual mode; ";

    write_register(session, BAND_SET, band + 1);
    session.run_for(100e-9);
    if (session.loop.controls().band != band + 1)
        why += format("band %d after BAND_SET %d; ", session.loop.controls().band, band + 1);
    const std::string facts = format("band %d trim %d by register, STATUS 0x%02x, locked %.2f us after enable, "
                                     "band follows BAND_SET",
                                     band, trim, status, session.locked_time * 1e6);
    report(name, why.empty(), why.empty() ? facts : why + facts);
}

}  // namespace

int main(int argc, char** argv) {
    const std::string folder = argc > 1 ? argv[1] : "tests/cases";
    if (argc > 2) {
        std::fprintf(stderr, "usage: logic_bench [FOLDER]\n");
        return 2;
    }
    std::vector<Parameters> sets;
    try {
        for (const char* corner : corners)
            sets.push_back(read_parameters(folder + "/model_" + corner + ".params"));
    } catch (const ParameterError& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }

    try {
        for (std::size_t i = 0; i < sets.size(); ++i)
            calibration_case(corners[i], sets[i]);

        const Parameters& tt = sets[0];
        const double above = vco_frequency(tt, 0, 2 * tt.vdd / 3) * 1.01;
        const double below = vco_frequency(tt, 15, tt.vdd / 3) * 0.99;
        fail_case("target_above_range", tt, above, Oscillator::normal,
                  format("16 fref %.4f GHz, 1 %% above band 0 at 2 VDD/3", above / 1e9));
        fail_case("target_below_range", tt, below, Oscillator::normal,
                  format("16 fref %.4f GHz, 1 %% below band 15 at VDD/3", below / 1e9));
        fail_case("stopped_oscillator", tt, fout_nominal, Oscillator::stopped, "no oscillator edge");
        fail_case("free_running_divider", tt, fout_nominal, Oscillator::free_running,
                  "divider free-running at 3.7 GHz whatever band and preset");

        // The transistor divider free-runs with the tank held still at a rate that a tank at 7.58, 6.40
        // and 9.31 GHz would give (bench/div2_free_run.sp at tt, ss and ff), about twice the target.
        const double measured[] = {7.58e9, 6.40e9, 9.31e9};
        for (std::size_t i = 0; i < sets.size(); ++i)
            fail_case(std::string("free_running_divider_") + corners[i], sets[i], fout_nominal,
                      Oscillator::free_running,
                      format("divider free-running as from a %.2f GHz tank whatever band and preset",
                             measured[i] / 1e9),
                      measured[i]);
        relock_case(tt);
        manual_case(tt);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }

    std::printf("failures = %d\ncases = %d\n", failures, cases);
    return failures ? 1 : 0;
}
