// ---------------------------------------------------------------------------
// derate_flow.cpp  derate fit at write time and its check at unseen points
// ---------------------------------------------------------------------------
#include "flow/derate_flow.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include <nlohmann/json.hpp>

#include "base/error.h"
#include "base/text.h"
#include "kit/reader.h"
#include "liberty/read.h"

namespace epoch {

namespace {

std::string dropped_path(const Paths& paths, const std::string& corner) { return paths.build + "/derates/" + corner + "/dropped.json"; }

std::string without_spaces(std::string text) {
    text.erase(std::remove(text.begin(), text.end(), ' '), text.end());
    return text;
}


}  // namespace

bool read_edge_derate(const LibertyGroup& timing, const std::string& edge, EdgeDerate& out, const std::string& where) {
    DerateNames names = derate_names(edge);
    const std::string* factor = timing.attribute(names.factor);
    const std::string* slew_term = timing.attribute(names.slew_term);
    const std::string* scalar = timing.attribute(names.scalar);
    if (!factor && !slew_term && !scalar) return false;
    if (!factor || !slew_term || !scalar) throw Error(where + ": the " + edge + " derate lacks one of its three attributes");
    for (auto [text, value] : {std::pair{factor, &out.k}, std::pair{slew_term, &out.c}, std::pair{scalar, &out.scalar}})
        if (!parse_number(trim(*text), *value)) throw Error(where + ": the " + edge + " derate '" + *text + "' is not a number");
    return true;
}

std::string fresh_twin(const Config& config, const std::string& aged_corner) {
    const Corner& aged = config.corner(aged_corner);
    if (aged.age != "aged") throw Error("corner " + aged_corner + " is not aged");
    for (const Corner& corner : config.corners)
        if (corner.age == "fresh" && corner.process == aged.process && corner.supply == aged.supply &&
            corner.supply_from_header == aged.supply_from_header && corner.temperature == aged.temperature)
            return corner.name;
    throw Error("no fresh corner at the process, supply and temperature of " + aged_corner);
}

std::string derate_key(const std::string& cell, const std::string& related, const std::string& output, const std::string& group,
                       const std::string& edge) {
    return cell + "/" + related + "-" + output + (group.empty() ? "" : "@" + group) + "/" + edge;
}

std::set<std::string> read_dropped(const Paths& paths, const std::string& corner) {
    std::string path = dropped_path(paths, corner);
    if (!std::filesystem::exists(path)) return {};
    try {
        return nlohmann::json::parse(read_file(path)).at("dropped").get<std::set<std::string>>();
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + ": " + error.what());
    }
}

void write_dropped(const Paths& paths, const std::string& corner, const std::set<std::string>& keys) {
    std::string path = dropped_path(paths, corner);
    if (keys.empty()) {
        std::filesystem::remove(path);
        return;
    }
    write_file_atomic(path, nlohmann::json{{"dropped", keys}}.dump(1) + "\n");
}

std::vector<GroupPlan> group_plans(const Discovery& found, const Arc& arc) {
    std::vector<GroupPlan> out;
    if (arc.states.size() == 1) return {GroupPlan{"", "", 0}};
    for (size_t s = 0; s < arc.states.size(); ++s) {
        std::string when = when_text(found, arc, arc.states[s]);
        out.push_back(GroupPlan{when, without_spaces(when), static_cast<int>(s)});
    }
    out.push_back(GroupPlan{"", "default", -1});
    return out;
}

std::string derates_csv_header() { return "cell,related,output,group,edge,k,c_ps_per_ps,scalar,grid_worst_pair,grid_worst_scalar,written"; }

std::vector<std::vector<GroupDerate>> fit_cell_derates(const Config& config, const Paths& paths, const CellView& aged,
                                                        const std::string& corner, const std::set<std::string>& dropped,
                                                        std::vector<std::string>& csv_rows) {
    std::string twin = fresh_twin(config, corner);
    std::string fresh_path = paths.build + "/tables/" + twin + "/" + aged.found.cell + ".json";
    CellTables fresh;
    try {
        fresh = cell_tables_from_json(nlohmann::json::parse(read_file(fresh_path)), fresh_path);
    } catch (const nlohmann::json::exception& error) {
        throw Error(fresh_path + ": " + error.what());
    }
    if (fresh.arcs.size() != aged.tables.arcs.size()) throw Error(fresh_path + ": another set of arcs than the aged tables");

    std::vector<std::vector<GroupDerate>> out;
    std::set<std::string> keys;
    for (size_t a = 0; a < aged.tables.arcs.size(); ++a) {
        const ArcTables& aged_arc = aged.tables.arcs[a];
        const ArcTables& fresh_arc = fresh.arcs[a];
        if (fresh_arc.related != aged_arc.related || fresh_arc.output != aged_arc.output || fresh_arc.states.size() != aged_arc.states.size())
            throw Error(fresh_path + ": arc " + fresh_arc.related + "->" + fresh_arc.output + " differs from the aged tables");
        const Arc& arc = aged.found.arc(aged_arc.related, aged_arc.output);
        std::vector<GroupDerate> groups;
        for (const GroupPlan& plan : group_plans(aged.found, arc)) {
            StateTables fresh_state = plan.state < 0 ? slowest_state(fresh_arc.states) : fresh_arc.states[static_cast<size_t>(plan.state)];
            StateTables aged_state = plan.state < 0 ? slowest_state(aged_arc.states) : aged_arc.states[static_cast<size_t>(plan.state)];
            GroupDerate group;
            for (const char* edge : {"rise", "fall"}) {
                bool rise = std::string(edge) == "rise";
                const Table& fresh_table = rise ? fresh_state.cell_rise : fresh_state.cell_fall;
                const Table& aged_table = rise ? aged_state.cell_rise : aged_state.cell_fall;
                std::string key = derate_key(aged.found.cell, arc.related, arc.output, plan.group, edge);
                keys.insert(key);
                EdgeDerate derate = fit_derate(fresh_table, aged_table, key);
                FitResidual residual = fit_residual(derate, fresh_table, aged_table);
                bool kept = !dropped.count(key);
                (rise ? group.rise : group.fall) = derate;
                (rise ? group.has_rise : group.has_fall) = kept;
                csv_rows.push_back(aged.found.cell + "," + arc.related + "," + arc.output + "," + (plan.group.empty() ? "-" : plan.group) + "," +
                                   edge + "," + general(derate.k, 7) + "," + general(derate.c, 7) + "," + general(derate.scalar, 7) + "," +
                                   fixed(residual.pair, 4) + "," + fixed(residual.scalar, 4) + "," + (kept ? "yes" : "dropped"));
            }
            groups.push_back(group);
        }
        out.push_back(groups);
    }
    for (const std::string& key : dropped)
        if (key.rfind(aged.found.cell + "/", 0) == 0 && !keys.count(key))
            throw Error(dropped_path(paths, corner) + ": " + key + " names no timing group");
    return out;
}

bool EdgeCheck::pass() const {
    for (const DeratePoint& point : points)
        if (!point.pass()) return false;
    return !points.empty();
}

bool DerateReport::pass() const {
    if (edges.empty()) return false;
    for (const EdgeCheck& edge : edges)
        if (edge.written && !edge.pass()) return false;
    return true;
}

DerateReport derate_check_stage(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour, const std::string& corner) {
    std::string twin = fresh_twin(config, corner);
    const std::vector<std::string>& cells = set.cells_of(corner);
    std::vector<std::string> names;
    for (const std::string& cell : cells) names.push_back(cell_name(config, cell, flavour));

    // the aged library as the writer makes it, and its fresh twin as written
    std::string aged_path = write_stage(config, paths, flavour, corner, cells, library_target(paths, flavour, corner));
    std::string fresh_path = library_target(paths, flavour, twin).path;
    LibertyGroup aged_library = parse_liberty(read_file(aged_path), aged_path);
    LibertyGroup fresh_library = parse_liberty(read_file(fresh_path), fresh_path);
    std::set<std::string> dropped = read_dropped(paths, corner);

    KitLibrary kit = corner_kit(config, flavour, corner, std::set<std::string>(names.begin(), names.end()));
    DeckContext context = deck_context(config, paths, corner, kit);
    const LibraryHeader& header = context.header;

    // every arc state at the middles of its table's intervals, aged netlist,
    // in decks split by slew rows at the pool's point limit as tables are
    std::vector<CellContext> contexts;
    contexts.reserve(names.size());
    std::vector<StateWork> work;
    for (size_t c = 0; c < names.size(); ++c) {
        contexts.push_back(cell_context(paths, flavour, names[c], simulated_netlist_path(config, paths, flavour, corner, names[c])));
        for (const Arc& arc : contexts.back().found.arcs) {
            const LibertyGroup& first = timing_of(fresh_library, names[c], arc.related, arc.output,
                                                  group_plans(contexts.back().found, arc).front().when, fresh_path);
            std::vector<const LibertyGroup*> rise = first.children("cell_rise");
            if (rise.empty()) throw Error(fresh_path + ": " + names[c] + " " + arc.related + "->" + arc.output + " has no cell_rise");
            Table axes = table_of(*rise.front(), header, fresh_path);
            std::vector<double> slews = interval_middles(axes.slews), loads = interval_middles(axes.loads);
            for (const ArcState& state : arc.states) {
                StateWork item{&contexts.back(), &arc, {}};
                item.tables.state = state;
                item.tables.label = state_label(contexts.back().found, arc, state);
                for (Table* table : {&item.tables.cell_rise, &item.tables.cell_fall, &item.tables.rise_transition, &item.tables.fall_transition})
                    *table = Table{slews, loads, std::vector<double>(slews.size() * loads.size(), 0.0)};
                work.push_back(item);
            }
        }
    }
    Pool pool(pool_settings(config, paths, context));
    measure_rows(context, work, 0, pool);

    DerateReport report;
    report.corner = corner;
    report.library = aged_path;
    size_t next = 0;
    for (size_t c = 0; c < names.size(); ++c) {
        const Discovery& found = contexts[c].found;
        std::string tables_path = paths.build + "/tables/" + corner + "/" + names[c] + ".json";
        CellView view;
        view.found = found;
        try {
            view.tables = cell_tables_from_json(nlohmann::json::parse(read_file(tables_path)), tables_path);
        } catch (const nlohmann::json::exception& error) {
            throw Error(tables_path + ": " + error.what());
        }
        std::vector<std::string> rows;
        std::vector<std::vector<GroupDerate>> fits = fit_cell_derates(config, paths, view, corner, {}, rows);
        for (const Arc& arc : found.arcs) {
            // the aged delays of every state at the middles
            std::vector<StateTables> simulated;
            for (size_t s = 0; s < arc.states.size(); ++s, ++next) {
                const StateWork& item = work.at(next);
                if (item.arc != &arc || item.tables.state.side != arc.states[s].side) throw Error("derate check: runs out of order");
                simulated.push_back(item.tables);
            }
            for (const GroupPlan& plan : group_plans(found, arc)) {
                std::string where = aged_path + ": " + names[c] + " " + arc.related + "->" + arc.output;
                const LibertyGroup& aged_group = timing_of(aged_library, names[c], arc.related, arc.output, plan.when, aged_path);
                const LibertyGroup& fresh_group = timing_of(fresh_library, names[c], arc.related, arc.output, plan.when, fresh_path);
                StateTables actual = plan.state < 0 ? slowest_state(simulated) : simulated[static_cast<size_t>(plan.state)];
                for (const char* edge : {"rise", "fall"}) {
                    bool rise = std::string(edge) == "rise";
                    EdgeCheck check;
                    check.key = derate_key(names[c], arc.related, arc.output, plan.group, edge);
                    check.written = read_edge_derate(aged_group, edge, check.derate, where);
                    if (!check.written) {
                        // a dropped derate is judged by its fit, so that its row can go once it passes
                        if (!dropped.count(check.key)) throw Error(where + ": the " + std::string(edge) + " derate of " + check.key + " is missing");
                        size_t index = plan.state < 0 ? arc.states.size() : static_cast<size_t>(plan.state);
                        const GroupDerate& fit = fits[static_cast<size_t>(&arc - found.arcs.data())].at(index);
                        check.derate = rise ? fit.rise : fit.fall;
                    }
                    std::vector<const LibertyGroup*> fresh_tables = fresh_group.children(rise ? "cell_rise" : "cell_fall");
                    if (fresh_tables.size() != 1) throw Error(fresh_path + ": " + check.key + " needs one fresh table");
                    Table fresh = table_of(*fresh_tables.front(), header, fresh_path);
                    const Table& direct = rise ? actual.cell_rise : actual.cell_fall;
                    for (size_t i = 0; i < direct.slews.size(); ++i) {
                        for (size_t j = 0; j < direct.loads.size(); ++j) {
                            DeratePoint point;
                            point.slew = direct.slews[i];
                            point.load = direct.loads[j];
                            point.fresh = bilinear(fresh, point.slew, point.load);
                            point.predicted = predict(check.derate, point.fresh, point.slew);
                            point.scalar = predict_scalar(check.derate, point.fresh);
                            point.simulated = direct.at(i, j);
                            check.points.push_back(point);
                        }
                    }
                    report.edges.push_back(check);
                }
            }
        }
    }
    return report;
}

std::string pending_derate_key(const std::string& corner, const std::string& key) { return "epoch-arcs:derates:" + corner + "/" + key; }

DropVerdict settle_dropped(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour, const DerateReport& report,
                           const std::vector<PendingRow>& rows, bool with_rows, bool as_written) {
    if (as_written) return judge_dropped(report, rows, with_rows, true);
    std::set<std::string> dropped = read_dropped(paths, report.corner);
    std::set<std::string> missed, passing;
    for (const EdgeCheck& edge : report.edges) (edge.pass() ? passing : missed).insert(edge.key);

    // every written miss leaves the library
    bool changed = false;
    for (const std::string& key : missed) changed = dropped.insert(key).second || changed;
    if (changed) {
        write_dropped(paths, report.corner, dropped);
        write_stage(config, paths, flavour, report.corner, set.cells_of(report.corner), library_target(paths, flavour, report.corner));
    }
    return judge_dropped(report, rows, with_rows);
}

std::vector<std::string> leave_out_missed_derates(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour,
                                                  const std::string& corner) {
    DerateReport report = derate_check_stage(config, set, paths, flavour, corner);
    settle_dropped(config, set, paths, flavour, report, {}, false);
    std::vector<std::string> missed;
    for (const EdgeCheck& edge : report.edges)
        if (!edge.pass()) missed.push_back(edge.key);
    return missed;
}

DropVerdict judge_dropped(const DerateReport& report, const std::vector<PendingRow>& rows, bool with_rows, bool as_written) {
    DropVerdict verdict;
    std::set<std::string> missed, passing;
    for (const EdgeCheck& edge : report.edges) (edge.pass() ? passing : missed).insert(edge.key);

    // rows of cells that this run did not check (the release's, in the sample) stand aside
    std::set<std::string> checked_cells;
    for (const EdgeCheck& edge : report.edges) checked_cells.insert(edge.key.substr(0, edge.key.find('/')));
    std::set<std::string> listed;
    std::string prefix = "epoch-arcs:derates:" + report.corner + "/";
    for (const PendingRow& row : rows) {
        if (row.key.rfind(prefix, 0) != 0) continue;
        std::string key = row.key.substr(prefix.size());
        if (checked_cells.count(key.substr(0, key.find('/')))) listed.insert(key);
    }

    std::ostringstream out;
    verdict.pass = true;
    std::set<std::string> carried;
    for (const EdgeCheck& edge : report.edges)
        if (as_written && edge.written && missed.count(edge.key)) carried.insert(edge.key);
    for (const std::string& key : missed) {
        bool stands = listed.count(key) > 0;
        if (carried.count(key)) {
            out << "  " << key << ": missed, and the library as written carries it\n";
            verdict.pass = false;
            continue;
        }
        out << "  " << key << ": missed, dropped from the library" << (with_rows ? (stands ? ", listed" : ", NOT listed as " + pending_derate_key(report.corner, key)) : "")
            << "\n";
        verdict.pass = verdict.pass && with_rows && stands;
    }
    for (const std::string& key : listed) {
        if (missed.count(key)) continue;
        out << "  " << pending_derate_key(report.corner, key) << " stands, but " << (passing.count(key) ? "the derate passes" : "names no timing group")
            << "\n";
        verdict.pass = false;
    }
    out << "derates at " << report.corner << ": " << (verdict.pass ? "PASS" : "FAIL") << ", " << missed.size() << (as_written ? " missed" : " dropped")
        << " of " << report.edges.size() << "\n";
    verdict.message = out.str();
    return verdict;
}

std::string derate_verdict(const EdgeCheck& edge) { return edge.pass() ? "pass" : (edge.written ? "MISS" : "dropped, misses"); }

std::string derate_table_header() {
    return "| group and edge | k | c (ps/ps) | points | worst | predicted, aged run (ps) | at slew (ps), load (fF) | scalar | scalar worst | verdict |";
}

std::string derate_table_rule() { return "| --- | ---: | ---: | ---: | ---: | ---: | --- | ---: | ---: | --- |"; }

std::string derate_markdown(const std::vector<DerateReport>& reports, const std::string& run) {
    std::ostringstream out;
    out << "# Derates at unseen points\n\n"
        << "Generated by `epoch-arcs derate-check` (" << run << "). Do not edit.\n\n"
        << "Each aged timing group and edge carries k and c, aged = k x fresh + c x slew, fitted over the grid and read back from the "
           "written aged library. At the geometric middle of every interval of every table the fresh table of the written fresh library "
           "is interpolated bilinearly and derated, and compared with a direct aged run. The bound is 5% or 2 ps, whichever is larger. "
           "The single factor (c = 0) is shown beside it and is not gated.\n";
    for (const DerateReport& report : reports) {
        out << "\n## " << report.corner << "\n\n"
            << "Errors are (predicted - aged run) / aged run at the worst point of each group and edge.\n\n"
            << derate_table_header() << "\n"
            << derate_table_rule() << "\n";
        for (const EdgeCheck& edge : report.edges) {
            const DeratePoint& worst = worst_point(edge.points);
            const DeratePoint& scalar = worst_scalar_point(edge.points);
            out << "| " << edge.key << " | " << fixed(edge.derate.k, 4) << " | " << fixed(edge.derate.c, 4) << " | " << edge.points.size() << " | "
                << signed_percent(worst.error()) << " | " << fixed(worst.predicted * 1e12, 2) << ", " << fixed(worst.simulated * 1e12, 2) << " | "
                << fixed(worst.slew * 1e12, 1)
                << ", " << fixed(worst.load * 1e15, 3) << " | " << fixed(edge.derate.scalar, 4) << " | " << signed_percent(scalar.scalar_error()) << " ("
                << fixed((scalar.scalar - scalar.simulated) * 1e12, 2) << " ps) | " << derate_verdict(edge) << " |\n";
        }
    }
    return out.str();
}

SwapCandidate swap_candidate(const std::vector<DerateReport>& reports) {
    SwapCandidate best;
    bool found = false;
    for (const DerateReport& report : reports) {
        for (const EdgeCheck& rise : report.edges) {
            // a derate that misses is dropped from the library, so its group cannot be exchanged there
            if (!rise.written || !rise.pass() || rise.key.size() < 5 || rise.key.compare(rise.key.size() - 5, 5, "/rise") != 0) continue;
            std::string group = rise.key.substr(0, rise.key.size() - 5);
            const EdgeCheck* fall = nullptr;
            for (const EdgeCheck& edge : report.edges)
                if (edge.written && edge.pass() && edge.key == group + "/fall") fall = &edge;
            if (!fall) continue;

            auto worst_residual = [](const EdgeCheck& edge) {
                double worst = 0;
                for (const DeratePoint& point : edge.points) worst = std::max(worst, std::abs(point.predicted - point.simulated));
                return worst;
            };
            double residuals = worst_residual(rise) + worst_residual(*fall);
            double margin = -1;
            bool any = false;
            for (const EdgeCheck* edge : {&rise, fall}) {
                const EdgeDerate& other = edge == &rise ? fall->derate : rise.derate;
                for (const DeratePoint& point : edge->points) {
                    double moved = std::abs(predict(other, point.fresh, point.slew) - point.predicted);
                    double past = moved - derate_bound(point.simulated) - residuals;
                    if (!any || past > margin) margin = past;
                    any = true;
                }
            }
            if (any && margin > 0 && (!found || margin > best.margin)) {
                best = SwapCandidate{report.corner, group, margin};
                found = true;
            }
        }
    }
    if (!found) throw Error("no timing group's rise and fall derates differ by more than the bound and both residuals");
    return best;
}

std::string format_derate_check(const DerateReport& report) {
    std::ostringstream out;
    out << "derate check at " << report.corner << " (" << report.library << "), bound 5% or 2 ps\n";
    for (const EdgeCheck& edge : report.edges) {
        const DeratePoint& worst = worst_point(edge.points);
        const DeratePoint& scalar = worst_scalar_point(edge.points);
        out << "  " << padded(edge.key, 46) << "k " << fixed(edge.derate.k, 4) << " c " << fixed(edge.derate.c, 4) << "  worst "
            << signed_percent(worst.error()) << " (" << fixed((worst.predicted - worst.simulated) * 1e12, 2) << " ps at "
            << fixed(worst.slew * 1e12, 1) << " ps, " << fixed(worst.load * 1e15, 3) << " fF)  scalar " << fixed(edge.derate.scalar, 4)
            << " worst " << signed_percent(scalar.scalar_error()) << " (" << fixed((scalar.scalar - scalar.simulated) * 1e12, 2) << " ps)"
            << (edge.written ? "" : "  dropped") << (edge.pass() ? "" : "  MISS") << "\n";
    }
    size_t within = 0;
    for (const EdgeCheck& edge : report.edges) within += edge.pass();
    out << "derate check at " << report.corner << ": " << within << " of " << report.edges.size() << " within the bound\n";
    return out.str();
}

}  // namespace epoch
