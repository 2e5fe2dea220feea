// ---------------------------------------------------------------------------
// nbti.h  NBTI stress and recovery law
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace epoch {

// Stress and relaxation law of "Evaluation of FPGA Design Guardband Caused
// by Inhomogeneous NBTI Degradation Considering Process Variations",
// section III, equations 1 and 2. Shifts are fractions of the fresh
// threshold; multiply by Vth0 for volts.
struct NbtiModel {
    double lifetime = 3.1536e8;        // s, ten years
    double exponent = 1.0 / 6.0;
    double static_shift = 0.10;        // of Vth0, after a lifetime of stress
    double recovered = 0.03;           // of the shift, after recovery_time of relax
    double recovery_time = 1.5768e8;   // s, five years
    // a degradation model's factor on A at one process corner (HDM 1
    // everywhere; IDM 3 at FF, 1 at TT and 0.3 at SS)
    double factor = 1;

    // dVth = A t^n, as a fraction of Vth0 per s^n; A is calibrated at the
    // lifetime whatever age a device is taken to, then scaled by factor
    double a() const;
    double b() const;

    // shift after t seconds of stress
    double stress(double seconds) const;

    // a shift scaled down by seconds of relax; none below 1 s
    double relax(double shift, double seconds) const;

    // shift of a PMOS stressed for duty x lifetime and relaxed for the rest;
    // a duty outside 0 to 1 is an error
    double shift(double duty) const;

    // the same at an age of its own (seconds): stressed duty x age and
    // relaxed for the rest; an age not above 0 is an error
    double shift_at(double duty, double age) const;
};

// the guardband paper's two stated figures, recomputed by the model
struct StatedFigures {
    double five_year_static = 0;    // % of Vth0
    double decade_duty_half = 0;    // % of Vth0, recovery as a share of the shift
    double decade_duty_half_points = 0;  // % of Vth0, recovery as points of threshold
    double b_points = 0;            // B under that reading
};

StatedFigures recompute_stated(const NbtiModel& model);

// the recomputed figures printed beside the stated 8.9% and 3%; pass is
// false unless they are 8.909% and 8.642% to four digits
struct ModelCheck {
    StatedFigures figures;
    bool pass = false;
    std::string text;
};

ModelCheck check_model(const NbtiModel& model);

}  // namespace epoch
