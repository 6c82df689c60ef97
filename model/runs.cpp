#include "runs.hpp"

#include "analog.hpp"

#include <stdexcept>

StepRun phase_step(const Parameters& p, int band, int trim, double vctrl, double error, double span) {
    const double first_ref = 1e-9;
    Loop loop(p);
    Controls controls;
    controls.band = band;
    controls.trim = trim;
    controls.en_bias = controls.en_vco = controls.en_cp = true;
    loop.set_controls(controls);
    loop.set_vctrl(vctrl);
    loop.set_reference(p.fref, first_ref);

    // The oscillator reaches its next feedback crossing one divider delay ahead of the late edge.
    const double f = vco_frequency(p, band, vctrl);
    const double crossing = first_ref + error - p.div_delay;
    if (crossing <= 0)
        throw std::invalid_argument("phase step earlier than the divider delay allows");
    // A later crossing would leave a whole feedback period before it, and that edge would come first.
    if (f * crossing > p.ratio)
        throw std::invalid_argument("phase step later than one feedback period after the first reference edge allows");
    loop.set_phase(p.ratio - f * crossing);
    loop.record(true);
    loop.run_until(first_ref + span + 0.5 / p.fref);

    StepRun run;
    run.errors = loop.phase_errors();
    run.lost_edges = loop.detector().lost_edges();
    run.held_edges = loop.detector().held_edges();
    run.final_vctrl = loop.vctrl();
    return run;
}
