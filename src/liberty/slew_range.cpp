// ---------------------------------------------------------------------------
// slew_range.cpp  output slews at max_capacitance against max_transition
// ---------------------------------------------------------------------------
#include "liberty/slew_range.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "base/error.h"
#include "base/text.h"
#include "kit/kit.h"
#include "kit/reader.h"

namespace epoch {

namespace {

const std::string slew_variable = "input_net_transition";
const std::string load_variable = "total_output_net_capacitance";
const double same_load          = 1e-6;

// greatest slew of one table at one load
struct Peak {
    double slew = 0;
    double input_slew = 0;
};

std::vector<double> index_of(const LibertyGroup& group, const std::string& name, const std::string& where) {
    const std::vector<std::string>* list = group.complex_attribute(name);
    if (!list) return {};
    std::string joined;
    for (const std::string& piece : *list) joined += (joined.empty() ? "" : ", ") + piece;
    return liberty_numbers(joined, where + " " + name);
}

double number_of(const std::string& text, const std::string& where) {
    double value = 0;
    if (!parse_number(trim(text), value)) throw Error(where + ": '" + text + "' is not a number");
    return value;
}

Peak peak_at_load(const LibertyGroup& table, const LibertyGroup& library, double load, const std::string& where) {
    // axes from the template
    const std::string template_name = table.name();
    const LibertyGroup* pattern = library.child("lu_table_template", template_name);
    if (!pattern) throw Error(where + ": template '" + template_name + "' is not in the library");
    const std::string* variable_1 = pattern->attribute("variable_1");
    const std::string* variable_2 = pattern->attribute("variable_2");
    bool slew_first = variable_1 && variable_2 && *variable_1 == slew_variable && *variable_2 == load_variable;
    bool load_first = variable_1 && variable_2 && *variable_1 == load_variable && *variable_2 == slew_variable;
    if (!slew_first && !load_first)
        throw Error(where + ": template '" + template_name + "' is not a table of " + slew_variable + " and " + load_variable);

    // own index, else the template's
    std::vector<double> index_1 = index_of(table, "index_1", where);
    std::vector<double> index_2 = index_of(table, "index_2", where);
    if (index_1.empty()) index_1 = index_of(*pattern, "index_1", where + " template " + template_name);
    if (index_2.empty()) index_2 = index_of(*pattern, "index_2", where + " template " + template_name);
    if (index_1.empty() || index_2.empty()) throw Error(where + ": neither the table nor its template has both indices");

    const std::vector<std::string>* rows = table.complex_attribute("values");
    if (!rows) throw Error(where + ": no values");
    std::vector<std::vector<double>> values;
    for (const std::string& row : *rows) values.push_back(liberty_numbers(row, where + " values"));
    bool filled = values.size() == index_1.size();
    for (const std::vector<double>& row : values) filled = filled && row.size() == index_2.size();
    if (!filled)
        throw Error(where + ": the values do not fill the " + std::to_string(index_1.size()) + " x " + std::to_string(index_2.size()) +
                    " index");

    const std::vector<double>& slews = slew_first ? index_1 : index_2;
    const std::vector<double>& loads = slew_first ? index_2 : index_1;
    auto value = [&](size_t slew, size_t load) { return slew_first ? values[slew][load] : values[load][slew]; };

    for (size_t j = 1; j < loads.size(); ++j)
        if (!(loads[j] > loads[j - 1])) throw Error(where + ": the load index does not rise");

    // column at max_capacitance, read or interpolated
    size_t low = loads.size();
    double weight = 0;
    for (size_t j = 0; j < loads.size(); ++j)
        if (std::fabs(load - loads[j]) <= same_load * std::max(std::fabs(load), std::fabs(loads[j]))) low = j;
    if (low == loads.size()) {
        if (load < loads.front() || load > loads.back())
            throw Error(where + ": max_capacitance " + general(load, 6) + " lies outside the load index " + general(loads.front(), 6) +
                        " to " + general(loads.back(), 6));
        low = 0;
        while (loads[low + 1] < load) ++low;
        weight = (load - loads[low]) / (loads[low + 1] - loads[low]);
    }

    Peak peak;
    for (size_t i = 0; i < slews.size(); ++i) {
        double at = value(i, low);
        if (weight > 0) at += weight * (value(i, low + 1) - at);
        if (i == 0 || at > peak.slew) peak = Peak{at, slews[i]};
    }
    return peak;
}

SlewRangeLine judge_output(const LibertyGroup& library, const LibertyGroup& cell, const LibertyGroup& pin) {
    SlewRangeLine line;
    line.cell = cell.name();
    line.pin = pin.name();
    std::string where = line.cell + " pin " + line.pin;

    const std::string* capacitance = pin.attribute("max_capacitance");
    if (!capacitance) throw Error(where + ": no max_capacitance");
    double load = number_of(*capacitance, where + " max_capacitance");

    bool found = false;
    for (const LibertyGroup* timing : pin.children("timing")) {
        const std::string* related = timing->attribute("related_pin");
        const std::string* when = timing->attribute("when");
        for (const std::string kind : {"rise_transition", "fall_transition"}) {
            for (const LibertyGroup* table : timing->children(kind)) {
                std::string name = where + " " + kind + " (line " + std::to_string(table->line) + ")";
                Peak peak = peak_at_load(*table, library, load, name);
                if (found && !(peak.slew > line.slew)) continue;
                found = true;
                line.slew = peak.slew;
                line.input_slew = peak.input_slew;
                line.table = kind;
                line.related = related ? *related : "";
                line.when = when ? *when : "";
            }
        }
    }
    if (!found) throw Error(where + ": no rise_transition or fall_transition table");
    return line;
}


}  // namespace

bool SlewRangeReport::pass() const { return failures() == 0 && !lines.empty(); }

int SlewRangeReport::failures() const {
    int count = static_cast<int>(problems.size());
    for (const SlewRangeLine& line : lines) count += !line.pass;
    return count;
}

SlewRangeReport check_slew_range(const std::string& text, const std::string& source) {
    // power tables are never read, so they are skipped whole
    GroupFilter keep = [](const std::string& kind, const std::vector<std::string>&) {
        return kind != "internal_power" && kind != "leakage_power";
    };
    LibertyGroup library = parse_liberty(text, source, keep);
    if (library.kind != "library") throw Error(source + ": the top group is " + library.kind + ", not library");

    SlewRangeReport report;
    report.library = library.name();
    report.source = source;
    const std::string* time_unit = library.attribute("time_unit");
    if (!time_unit) throw Error(source + ": the library has no time_unit");
    report.picoseconds = unit_scale(*time_unit, source) / 1e-12;

    for (const LibertyGroup& cell : library.groups) {
        if (cell.kind != "cell") continue;
        for (const std::string kind : {"bus", "bundle"})
            if (!cell.children(kind).empty()) report.problems.push_back(cell.name() + ": " + kind + " pins are not read");

        for (const LibertyGroup* pin : cell.children("pin")) {
            std::string where = cell.name() + " pin " + pin->name();
            const std::string* direction = pin->attribute("direction");
            if (!direction) {
                report.problems.push_back(where + ": no direction");
                continue;
            }

            // limit from every input
            if (*direction == "input" || *direction == "inout") {
                const std::string* transition = pin->attribute("max_transition");
                if (!transition) {
                    report.problems.push_back(where + ": no max_transition");
                } else {
                    try {
                        double limit = number_of(*transition, where + " max_transition");
                        if (!report.has_limit || limit < report.limit) {
                            report.limit = limit;
                            report.limit_pin = cell.name() + "/" + pin->name();
                            report.has_limit = true;
                        }
                    } catch (const Error& error) {
                        report.problems.push_back(error.what());
                    }
                }
            }

            // greatest slew of every output
            if (*direction == "output" || *direction == "inout") {
                SlewRangeLine line;
                try {
                    line = judge_output(library, cell, *pin);
                } catch (const Error& error) {
                    line.cell = cell.name();
                    line.pin = pin->name();
                    line.problem = error.what();
                }
                report.lines.push_back(line);
            }
        }
    }

    if (report.lines.empty()) report.problems.push_back("no output pin");
    bool any_table = false;
    for (const SlewRangeLine& line : report.lines) any_table = any_table || !line.table.empty();
    if (!report.lines.empty() && !any_table) report.problems.push_back("no rise_transition or fall_transition table");
    if (!report.has_limit) report.problems.push_back("no input pin with a max_transition, so there is no limit");

    for (SlewRangeLine& line : report.lines) line.pass = line.problem.empty() && report.has_limit && line.slew <= report.limit;
    return report;
}

std::string format_slew_range(const SlewRangeReport& report) {
    auto picoseconds = [&](double value) { return general(value * report.picoseconds, 6) + " ps"; };
    std::string limit = report.has_limit ? picoseconds(report.limit) : "none";

    // columns
    std::vector<std::vector<std::string>> rows;
    for (const SlewRangeLine& line : report.lines) {
        if (!line.problem.empty()) {
            rows.push_back({line.cell, line.pin, "FAIL " + line.problem});
            continue;
        }
        rows.push_back({line.cell, line.pin, picoseconds(line.slew), line.table, "from " + line.related,
                        line.when.empty() ? "" : "when " + line.when, "at input slew " + picoseconds(line.input_slew), "limit " + limit,
                        line.pass ? "pass" : "FAIL"});
    }
    std::vector<size_t> widths;
    for (const auto& row : rows) {
        widths.resize(std::max(widths.size(), row.size() - 1), 0);
        for (size_t k = 0; k + 1 < row.size(); ++k) widths[k] = std::max(widths[k], row[k].size());
    }

    std::ostringstream out;
    for (const auto& row : rows) {
        std::string text;
        for (size_t k = 0; k < row.size(); ++k) {
            bool last = k + 1 == row.size();
            text += last || k >= widths.size() ? row[k] : padded(row[k], widths[k]) + "  ";
        }
        out << "  " << text << "\n";
    }
    for (const std::string& problem : report.problems) out << "  FAIL " << problem << "\n";

    int failures = report.failures();
    out << report.library << " (" << report.source << "): " << report.lines.size() << " outputs, " << failures << " failing, limit " << limit;
    if (report.has_limit) out << " at " << report.limit_pin;
    out << ", " << (report.pass() ? "pass" : "FAIL") << "\n";
    return out.str();
}

}  // namespace epoch
