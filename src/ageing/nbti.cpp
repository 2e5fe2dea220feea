// ---------------------------------------------------------------------------
// nbti.cpp  NBTI stress and recovery law
// ---------------------------------------------------------------------------
#include "ageing/nbti.h"

#include <cmath>
#include <sstream>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

double NbtiModel::a() const { return factor * static_shift / std::pow(lifetime, exponent); }

double NbtiModel::b() const { return recovered / std::log10(recovery_time); }

double NbtiModel::stress(double seconds) const {
    if (seconds < 0) throw Error("NBTI stress time below 0 s");
    return a() * std::pow(seconds, exponent);
}

double NbtiModel::relax(double shift, double seconds) const {
    if (seconds < 0) throw Error("NBTI relax time below 0 s");
    if (seconds < 1) return shift;
    return shift * (1 - b() * std::log10(seconds));
}

double NbtiModel::shift(double duty) const { return shift_at(duty, lifetime); }

double NbtiModel::shift_at(double duty, double age) const {
    if (!(duty >= 0 && duty <= 1)) throw Error("stress duty " + general(duty, 6) + " is outside 0 to 1");
    if (!(age > 0)) throw Error("NBTI age " + general(age, 6) + " s is not above 0");
    return relax(stress(duty * age), (1 - duty) * age);
}

StatedFigures recompute_stated(const NbtiModel& model) {
    StatedFigures out;
    out.five_year_static = 100 * model.stress(model.lifetime / 2);
    out.decade_duty_half = 100 * model.shift(0.5);

    // three points of threshold recovered after five years of relax
    double stressed = model.stress(model.lifetime / 2);
    out.b_points = model.recovered / (stressed * std::log10(model.recovery_time));
    out.decade_duty_half_points = 100 * stressed * (1 - out.b_points * std::log10(model.lifetime / 2));
    return out;
}

ModelCheck check_model(const NbtiModel& model) {
    ModelCheck check;
    check.figures = recompute_stated(model);
    const StatedFigures& f = check.figures;
    bool static_ok = fixed(f.five_year_static, 3) == "8.909";
    bool dynamic_ok = fixed(f.decade_duty_half, 3) == "8.642";
    check.pass = static_ok && dynamic_ok;

    std::ostringstream out;
    out << "NBTI model: dVth = A t^n in stress, x (1 - B log10(t - t0)) in relax\n"
        << "  n " << general(model.exponent, 6) << ", A " << general(model.a(), 6) << " x Vth0 per s^n (" << fixed(100 * model.static_shift, 1)
        << "% in " << general(model.lifetime, 6) << " s), B " << general(model.b(), 6) << " (" << fixed(100 * model.recovered, 1)
        << "% of the shift recovered in " << general(model.recovery_time, 6) << " s)\n"
        << "  five years of static stress   " << fixed(f.five_year_static, 3) << "% of Vth0   stated 8.9%   "
        << (static_ok ? "agrees" : "FAIL, expected 8.909%") << "\n"
        << "  duty 0.5 over ten years       " << fixed(f.decade_duty_half, 3) << "% of Vth0   stated 3% (dynamic, Table I)   "
        << (dynamic_ok ? "not reproduced" : "FAIL, expected 8.642%") << "\n"
        << "  the same, B read as points    " << fixed(f.decade_duty_half_points, 3) << "% of Vth0 (B " << general(f.b_points, 4)
        << ")   stated 3%   not reproduced\n"
        << "  The stated dynamic 3% follows from neither reading of B; the libraries use the model's own values.\n";
    check.text = out.str();
    return check;
}

}  // namespace epoch
