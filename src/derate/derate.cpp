// ---------------------------------------------------------------------------
// derate.cpp  aged derate pair per timing group and edge
// ---------------------------------------------------------------------------
#include "derate/derate.h"

#include <algorithm>
#include <cmath>

#include <Eigen/Dense>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

double derate_bound(double aged) { return std::max(derate_share * std::abs(aged), derate_floor); }

EdgeDerate fit_derate(const Table& fresh, const Table& aged, const std::string& label) {
    if (fresh.slews != aged.slews || fresh.loads != aged.loads) throw Error(label + ": fresh and aged tables of other axes");
    size_t n = aged.values.size();
    if (n < 2 || fresh.values.size() != n) throw Error(label + ": too few points to fit a derate");

    Eigen::MatrixXd pair(n, 2);
    Eigen::VectorXd scalar(n), target(n);
    for (size_t i = 0; i < aged.slews.size(); ++i) {
        for (size_t j = 0; j < aged.loads.size(); ++j) {
            size_t row = i * aged.loads.size() + j;
            double weight = 1 / derate_bound(aged.at(i, j));
            pair(row, 0) = weight * fresh.at(i, j);
            pair(row, 1) = weight * aged.slews[i];
            scalar(row) = weight * fresh.at(i, j);
            target(row) = weight * aged.at(i, j);
        }
    }
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(pair);
    if (solver.rank() < 2) throw Error(label + ": the derate fit is singular");
    Eigen::VectorXd solution = solver.solve(target);
    double norm = scalar.squaredNorm();
    if (!(norm > 0)) throw Error(label + ": the fresh table is zero");

    EdgeDerate out;
    out.k = solution(0);
    out.c = solution(1);
    out.scalar = scalar.dot(target) / norm;
    if (!std::isfinite(out.k) || !std::isfinite(out.c) || !std::isfinite(out.scalar)) throw Error(label + ": the derate fit is not finite");
    return out;
}

FlatFit fit_flat_factor(const std::vector<TablePair>& pairs) {
    if (pairs.empty()) throw Error("no table to fit one flat factor to");
    double cross = 0, norm = 0;
    FlatFit out;
    for (const TablePair& pair : pairs) {
        const Table& fresh = pair.fresh;
        const Table& aged = pair.aged;
        if (fresh.slews != aged.slews || fresh.loads != aged.loads) throw Error(pair.label + ": fresh and aged tables of other axes");
        if (aged.values.empty() || fresh.values.size() != aged.values.size()) throw Error(pair.label + ": a table with no points");
        for (size_t i = 0; i < aged.slews.size(); ++i) {
            for (size_t j = 0; j < aged.loads.size(); ++j) {
                double weight = 1 / derate_bound(aged.at(i, j));
                cross += weight * weight * aged.at(i, j) * fresh.at(i, j);
                norm += weight * weight * fresh.at(i, j) * fresh.at(i, j);
                ++out.points;
            }
        }
        ++out.tables;
    }
    if (!(norm > 0)) throw Error("the fresh tables of the flat factor are zero");
    out.k = cross / norm;
    if (!std::isfinite(out.k)) throw Error("the flat factor is not finite");
    return out;
}

double predict(const EdgeDerate& derate, double fresh, double slew) { return derate.k * fresh + derate.c * slew; }

double predict_scalar(const EdgeDerate& derate, double fresh) { return derate.scalar * fresh; }

FitResidual fit_residual(const EdgeDerate& derate, const Table& fresh, const Table& aged) {
    FitResidual out;
    for (size_t i = 0; i < aged.slews.size(); ++i) {
        for (size_t j = 0; j < aged.loads.size(); ++j) {
            double bound = derate_bound(aged.at(i, j));
            out.pair = std::max(out.pair, std::abs(predict(derate, fresh.at(i, j), aged.slews[i]) - aged.at(i, j)) / bound);
            out.scalar = std::max(out.scalar, std::abs(predict_scalar(derate, fresh.at(i, j)) - aged.at(i, j)) / bound);
        }
    }
    return out;
}

std::vector<double> interval_middles(const std::vector<double>& axis) {
    if (axis.size() < 2) throw Error("an axis of fewer than two points has no interval");
    std::vector<double> out;
    for (size_t k = 0; k + 1 < axis.size(); ++k) {
        if (!(axis[k] > 0 && axis[k + 1] > axis[k])) throw Error("an axis must rise from above 0 for geometric middles");
        // six significant digits, as ngspice prints the point back
        double middle = 0;
        parse_number(general(std::sqrt(axis[k] * axis[k + 1]), 6), middle);
        out.push_back(middle);
    }
    return out;
}

namespace {

// the interval of an axis that holds value, and the share of the way
// across; beyond the axis, the first or last interval, the share below 0 or
// above 1 (as OpenSTA reads a table off its index), or else a failure
std::pair<size_t, double> locate(const std::vector<double>& axis, double value, const char* what, bool beyond) {
    if (axis.size() < 2) throw Error(std::string("a table needs two points in ") + what);
    double tolerance = 1e-9 * (axis.back() - axis.front());
    if (!beyond && (value < axis.front() - tolerance || value > axis.back() + tolerance))
        throw Error(std::string("bilinear: ") + what + " " + general(value, 6) + " lies outside the table");
    size_t k = 0;
    while (k + 2 < axis.size() && value > axis[k + 1]) ++k;
    return {k, (value - axis[k]) / (axis[k + 1] - axis[k])};
}

double bilinear_read(const Table& table, double slew, double load, bool beyond) {
    auto [i, u] = locate(table.slews, slew, "slew", beyond);
    auto [j, v] = locate(table.loads, load, "load", beyond);
    return (1 - u) * (1 - v) * table.at(i, j) + (1 - u) * v * table.at(i, j + 1) + u * (1 - v) * table.at(i + 1, j) + u * v * table.at(i + 1, j + 1);
}

}  // namespace

double bilinear_extrapolated(const Table& table, double slew, double load) { return bilinear_read(table, slew, load, true); }

double bilinear(const Table& table, double slew, double load) { return bilinear_read(table, slew, load, false); }

double DeratePoint::error() const { return (predicted - simulated) / simulated; }

double DeratePoint::scalar_error() const { return (scalar - simulated) / simulated; }

double DeratePoint::excess() const { return std::abs(predicted - simulated) / derate_bound(simulated); }

double DeratePoint::scalar_excess() const { return std::abs(scalar - simulated) / derate_bound(simulated); }

bool DeratePoint::pass() const { return excess() <= 1; }

const DeratePoint& worst_point(const std::vector<DeratePoint>& points) {
    if (points.empty()) throw Error("no derate check point to take the worst of");
    const DeratePoint* worst = &points.front();
    for (const DeratePoint& point : points)
        if (point.excess() > worst->excess()) worst = &point;
    return *worst;
}

const DeratePoint& worst_scalar_point(const std::vector<DeratePoint>& points) {
    if (points.empty()) throw Error("no derate check point to take the worst of");
    const DeratePoint* worst = &points.front();
    for (const DeratePoint& point : points)
        if (point.scalar_excess() > worst->scalar_excess()) worst = &point;
    return *worst;
}

}  // namespace epoch
