// ---------------------------------------------------------------------------
// derate.h  aged derate pair per timing group and edge
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterise/tables.h"

namespace epoch {

// aged = k x fresh + c x slew; scalar is the best k with c = 0
struct EdgeDerate {
    double k = 0;
    double c = 0;         // seconds of delay per second of input slew
    double scalar = 0;
};

// the check's own measure: a miss is past max(5% of the aged delay, 2 ps)
constexpr double derate_share = 0.05;
constexpr double derate_floor = 2e-12;
double derate_bound(double aged);

// Eigen weighted least squares over every grid point, each weighted by
// 1 / derate_bound(aged); tables of other axes or a singular fit fail
EdgeDerate fit_derate(const Table& fresh, const Table& aged, const std::string& label);

// one timing table of the fresh library and the same table of the aged one
struct TablePair {
    std::string label;
    Table fresh, aged;
};

// One factor for every table given, as a user puts on every instance with
// set_timing_derate: the weighted least-squares k of aged = k x fresh over
// every grid point of every table, each point weighted by
// 1 / derate_bound(aged) as in fit_derate, so that k = sum(w^2 a f) /
// sum(w^2 f^2). No table, tables of other axes or a zero fresh table fail.
struct FlatFit {
    double k = 0;
    int tables = 0, points = 0;
};
FlatFit fit_flat_factor(const std::vector<TablePair>& pairs);

double predict(const EdgeDerate& derate, double fresh, double slew);
double predict_scalar(const EdgeDerate& derate, double fresh);

// greatest |residual| / bound over the grid, for the pair and the scalar
struct FitResidual {
    double pair = 0, scalar = 0;
};
FitResidual fit_residual(const EdgeDerate& derate, const Table& fresh, const Table& aged);

// geometric middle of every interval of an axis, to six significant digits
std::vector<double> interval_middles(const std::vector<double>& axis);

// bilinear in slew and load inside the table's axes; a point outside fails
double bilinear(const Table& table, double slew, double load);
// the same, and off the axes along the first or last interval, as OpenSTA
// reads a table beyond its index
double bilinear_extrapolated(const Table& table, double slew, double load);

// one unseen point: the fresh table interpolated and derated, against a
// direct aged run
struct DeratePoint {
    double slew = 0, load = 0;
    double fresh = 0, predicted = 0, simulated = 0, scalar = 0;
    double error() const;          // (predicted - simulated) / simulated
    double scalar_error() const;
    double excess() const;         // |predicted - simulated| / bound; past 1 misses
    double scalar_excess() const;  // the same for the single factor's prediction
    bool pass() const;
};

// the point whose excess is greatest, the first of equals; none fails
const DeratePoint& worst_point(const std::vector<DeratePoint>& points);
// the point whose single-factor prediction lies furthest past the bound, so
// that a near-zero delay at a slow ramp does not stand as a huge percentage
const DeratePoint& worst_scalar_point(const std::vector<DeratePoint>& points);

}  // namespace epoch
