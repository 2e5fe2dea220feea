// ---------------------------------------------------------------------------
// step_library.cpp  one library's tables at the rule against half of it
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>
#include <tuple>
#include <vector>

#include <nlohmann/json.hpp>

#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"

using namespace epoch;

namespace {

// the halving rule
const double allowed_share = 0.002;
const double allowed_floor = 0.1e-12;

double allowed(double reference) { return std::max(allowed_share * std::abs(reference), allowed_floor); }

struct Tally {
    int compared = 0, past = 0;
    double worst = -1;  // of the allowed change
    double rule = 0, half = 0;
    std::string where;
};

void add(Tally& tally, double rule, double half, const std::string& where) {
    double share = std::abs(rule - half) / allowed(half);
    ++tally.compared;
    if (share > 1) ++tally.past;
    if (share > tally.worst) {
        tally.worst = share;
        tally.rule = rule;
        tally.half = half;
        tally.where = where;
    }
}

void print(const std::string& what, const Tally& tally) {
    std::cout << what << ": " << tally.compared << " compared, " << tally.past << " past 0.2% or 0.1 ps; the largest change "
              << fixed((tally.rule - tally.half) * 1e12, 4) << " ps (" << signed_percent((tally.rule - tally.half) / tally.half) << ", "
              << fixed(100 * tally.worst, 1) << "% of the allowed change) at " << tally.where << std::endl;
}

CellTables read_tables(const std::string& path) {
    try {
        return cell_tables_from_json(nlohmann::json::parse(read_file(path)), path);
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + ": " + error.what());
    }
}

int compare(const std::string& rule_folder, const std::string& half_folder) {
    std::vector<std::string> names;
    for (const auto& entry : std::filesystem::directory_iterator(rule_folder))
        if (entry.path().extension() == ".json") names.push_back(entry.path().filename().string());
    std::sort(names.begin(), names.end());
    if (names.empty()) throw Error(rule_folder + " holds no tables");
    for (const auto& entry : std::filesystem::directory_iterator(half_folder))
        if (entry.path().extension() == ".json" && std::find(names.begin(), names.end(), entry.path().filename().string()) == names.end())
            throw Error(half_folder + " holds " + entry.path().filename().string() + ", which " + rule_folder + " lacks");

    Tally delays, slews;
    for (const std::string& name : names) {
        CellTables rule = read_tables(rule_folder + "/" + name);
        CellTables half = read_tables(half_folder + "/" + name);
        if (rule.arcs.size() != half.arcs.size()) throw Error(name + ": the two runs hold different arcs");
        for (size_t a = 0; a < rule.arcs.size(); ++a) {
            const ArcTables& x = rule.arcs[a];
            const ArcTables& y = half.arcs[a];
            if (x.related != y.related || x.output != y.output || x.states.size() != y.states.size())
                throw Error(name + ": the two runs hold different arcs");
            for (size_t s = 0; s < x.states.size(); ++s) {
                const StateTables& p = x.states[s];
                const StateTables& q = y.states[s];
                for (auto [table, other, kind, edge] : {std::tuple{&p.cell_rise, &q.cell_rise, &delays, "cell_rise"},
                                                        std::tuple{&p.cell_fall, &q.cell_fall, &delays, "cell_fall"},
                                                        std::tuple{&p.rise_transition, &q.rise_transition, &slews, "rise_transition"},
                                                        std::tuple{&p.fall_transition, &q.fall_transition, &slews, "fall_transition"}}) {
                    if (table->slews != other->slews || table->loads != other->loads)
                        throw Error(name + " " + x.related + "->" + x.output + ": the two runs ran different grids");
                    for (size_t i = 0; i < table->slews.size(); ++i)
                        for (size_t j = 0; j < table->loads.size(); ++j)
                            add(*kind, table->at(i, j), other->at(i, j),
                                rule.cell + " " + x.related + "->" + x.output + " " + p.label + " " + edge + " at " +
                                    general(table->slews[i] * 1e12, 6) + " ps, " + general(table->loads[j] * 1e15, 6) + " fF");
                }
            }
        }
    }
    print("delays", delays);
    print("slews", slews);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc == 4 && std::string(argv[1]) == "compare") return compare(argv[2], argv[3]);
    } catch (const std::exception& error) {
        std::cerr << "step_library: " << error.what() << std::endl;
        return 1;
    }
    std::cerr << "usage: step_library compare RULE_TABLES HALF_TABLES\n";
    return 2;
}
