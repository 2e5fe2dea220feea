// ---------------------------------------------------------------------------
// signoff_report.cpp  Markdown summary of a signoff out folder
// ---------------------------------------------------------------------------
#include "flow/signoff_report.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

#include <nlohmann/json.hpp>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

namespace {

const std::vector<std::string> reference_columns = {"cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"};
const std::vector<std::string> flavour_order     = {"R", "L", "SL"};

// line of the first occurrence of a text, or 0
int line_of(const std::string& text, const std::string& needle) {
    size_t at = text.find(needle);
    if (at == std::string::npos) return 0;
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(at), '\n'));
}

std::string signed_fixed(double value, int decimals) {
    std::string text = fixed(value, decimals);
    return text[0] == '-' ? text : "+" + text;
}

}  // namespace

std::string point_of(const ArcError& error) {
    std::string where = error.point.empty() ? "grid point" : error.point == "between" ? "between points" : "sharp bend " + error.point.substr(4);
    return error.arc + " " + error.edge + ", " + where;
}

// ===========================================================================
// Reference table
// ===========================================================================

// half a unit of a printed number's last digit: 24.2281 -> 0.00005
double half_last_digit(const std::string& text) {
    std::string digits = text.substr(0, text.find_first_of("eE"));
    size_t point = digits.find('.');
    int decimals = point == std::string::npos ? 0 : static_cast<int>(digits.size() - point - 1);
    double exponent = 0;
    if (digits.size() < text.size()) parse_number(text.substr(digits.size() + 1), exponent);
    return 0.5 * std::pow(10.0, exponent - decimals);
}

std::string flavour_of(const std::string& cell) {
    size_t cut = cell.rfind('_');
    std::string suffix = cut == std::string::npos ? "" : cell.substr(cut + 1);
    for (const std::string& flavour : flavour_order)
        if (suffix == flavour) return flavour;
    throw Error("the cell " + cell + " ends in no flavour suffix (_R, _L or _SL)");
}

std::vector<ReferenceEntry> read_reference_csv(const std::string& text, const std::string& source, const std::string& kit_library) {
    std::vector<std::string> lines = split(text, '\n');
    size_t first = 0;
    while (first < lines.size() && trim(lines[first]).empty()) ++first;
    if (first == lines.size()) throw Error(source + ": empty, no header");

    // header
    std::vector<std::string> header = split(trim(lines[first]), ',');
    for (std::string& name : header) name = trim(name);
    std::map<std::string, size_t> column;
    for (size_t k = 0; k < header.size(); ++k) column[header[k]] = k;
    for (const std::string& name : reference_columns)
        if (!column.count(name)) throw Error(source + ":" + std::to_string(first + 1) + ": the header has no column " + name);

    // rows
    std::vector<ReferenceEntry> entries;
    for (size_t number = first + 1; number < lines.size(); ++number) {
        std::string line = trim(lines[number]);
        if (line.empty()) continue;
        std::string where = source + ":" + std::to_string(number + 1);
        std::vector<std::string> fields = split(line, ',');
        if (fields.size() != header.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields where the header has " + std::to_string(header.size()));
        for (std::string& field : fields) field = trim(field);

        ReferenceEntry entry;
        entry.line = static_cast<int>(number + 1);
        entry.cell = fields[column["cell"]];
        entry.arc = fields[column["arc"]];
        entry.table = fields[column["table"]];
        entry.index = fields[column["index"]];
        if (entry.cell.empty()) throw Error(where + ": no cell");
        if (!parse_number(fields[column["own_ps"]], entry.own_ps)) throw Error(where + ": own_ps '" + fields[column["own_ps"]] + "' is not a number");
        if (!parse_number(fields[column["kit_ps"]], entry.kit_ps)) throw Error(where + ": kit_ps '" + fields[column["kit_ps"]] + "' is not a number");
        if (entry.kit_ps == 0) throw Error(where + ": kit_ps is zero, so the relative error has no value");
        try {
            entry.flavour = kit_library.empty() ? flavour_of(entry.cell) : kit_library;
        } catch (const Error& error) {
            throw Error(where + ": " + error.what());
        }
        entry.error_pct = std::fabs(entry.own_ps - entry.kit_ps) * 100 / std::fabs(entry.kit_ps);
        double own_step = half_last_digit(fields[column["own_ps"]]), kit_step = half_last_digit(fields[column["kit_ps"]]);
        entry.rounding_pct = 100 * (own_step / std::fabs(entry.kit_ps) + kit_step * std::fabs(entry.own_ps) / (entry.kit_ps * entry.kit_ps));
        entries.push_back(entry);
    }
    if (entries.empty()) throw Error(source + ": a header and no entries");
    return entries;
}

double median(std::vector<double> values) {
    if (values.empty()) throw Error("the median of no values");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

const std::vector<double>& error_bin_edges() {
    static const std::vector<double> edges = {1, 2, 3, 5, 10, 25};
    return edges;
}

size_t error_bin(double error_pct) {
    const std::vector<double>& edges = error_bin_edges();
    return static_cast<size_t>(std::upper_bound(edges.begin(), edges.end(), error_pct) - edges.begin());
}

std::string error_bin_label(size_t bin) {
    const std::vector<double>& edges = error_bin_edges();
    if (bin >= edges.size()) return "over " + general(edges.back(), 6);
    return general(bin == 0 ? 0 : edges[bin - 1], 6) + " to " + general(edges[bin], 6);
}

// ===========================================================================
// Arcs items
// ===========================================================================

double ArcError::error_ps() const {
    if (table_ps > ngspice_greatest_ps) return table_ps - ngspice_greatest_ps;
    if (table_ps < ngspice_least_ps) return table_ps - ngspice_least_ps;
    return 0;
}

double ArcError::error_pct() const {
    double end = table_ps > ngspice_greatest_ps ? ngspice_greatest_ps : ngspice_least_ps;
    return 100 * error_ps() / std::fabs(end);
}

std::vector<CellWorst> worst_per_cell(const std::vector<ArcError>& errors) {
    std::map<std::string, CellWorst> cells;
    for (const ArcError& error : errors) {
        CellWorst& worst = cells[error.cell];
        worst.cell = error.cell;
        std::optional<ArcError>& slot = error.kind == "delay" ? worst.delay : worst.slew;
        if (!slot || std::fabs(error.error_pct()) > std::fabs(slot->error_pct())) slot = error;
    }
    std::vector<CellWorst> out;
    for (auto& [name, worst] : cells) out.push_back(worst);
    return out;
}

namespace {

// the reference check's note that the corner was not compared, or empty
std::string not_compared_note(const nlohmann::json& report, const std::string& corner) {
    if (!report.contains("checks") || !report["checks"].is_object() || !report["checks"].contains("reference")) return "";
    const nlohmann::json& reference = report["checks"]["reference"];
    if (!reference.is_object() || !reference.contains("notes") || !reference["notes"].is_array()) return "";
    std::string prefix = "corner " + corner + " was not compared";
    for (const nlohmann::json& note : reference["notes"])
        if (note.is_string() && starts_with(note.get<std::string>(), prefix)) return note.get<std::string>();
    return "";
}

}  // namespace

SignoffResult read_signoff_json(const std::string& text, const std::string& corner, const std::string& source) {
    nlohmann::json report;
    try {
        report = nlohmann::json::parse(text);
    } catch (const nlohmann::json::exception& error) {
        throw Error(source + ": unreadable JSON, " + error.what());
    }
    if (!report.is_object()) throw Error(source + ":1: the report is no JSON object");

    SignoffResult result;
    for (const char* key : {"name", "verdict"}) {
        if (!report.contains(key) || !report[key].is_string()) throw Error(source + ": no " + key);
    }
    result.name = report["name"].get<std::string>();
    result.verdict = report["verdict"].get<std::string>();

    // signoff's median, a number or a recorded figure with its value
    std::string figure = "kit_median_error_" + corner + "_plain_pct";
    if (!report.contains("figures") || !report["figures"].is_object()) throw Error(source + ": no figures");
    if (!report["figures"].contains(figure)) {
        result.not_compared = not_compared_note(report, corner);
        if (result.not_compared.empty()) throw Error(source + ": the figures hold no " + figure);
    }
    if (result.not_compared.empty()) {
        const nlohmann::json& median_figure = report["figures"][figure];
        int figure_line = line_of(text, "\"" + figure + "\"");
        if (median_figure.is_number()) {
            result.median_pct = median_figure.get<double>();
        } else if (median_figure.is_object() && median_figure.contains("value") && median_figure["value"].is_number()) {
            result.median_pct = median_figure["value"].get<double>();
        } else {
            throw Error(source + ":" + std::to_string(figure_line) + ": " + figure + " is not a number");
        }
    }

    // arcs check
    if (!report.contains("checks") || !report["checks"].is_object() || !report["checks"].contains("arcs"))
        throw Error(source + ": the checks hold no arcs check");
    const nlohmann::json& arcs = report["checks"]["arcs"];
    if (!arcs.is_object() || !arcs.contains("items") || !arcs["items"].is_array())
        throw Error(source + ":" + std::to_string(line_of(text, "\"arcs\"")) + ": the arcs check has no items");

    for (const nlohmann::json& item : arcs["items"]) {
        if (!item.is_object() || !item.contains("name") || !item["name"].is_string())
            throw Error(source + ":" + std::to_string(line_of(text, "\"arcs\"")) + ": an arcs item has no name");
        std::string name = item["name"].get<std::string>();
        std::string where = source + ":" + std::to_string(line_of(text, "\"" + name + "\"")) + ": " + name;

        // CELL/CORNER/KIND/ARC/EDGE[/between or /bendN]
        std::vector<std::string> parts = split(name, '/');
        if (parts.size() < 3 || parts[1] != corner || (parts[2] != "delay" && parts[2] != "slew")) continue;
        std::string point = parts.size() == 6 ? parts[5] : "";
        bool bend = point.size() > 4 && starts_with(point, "bend") &&
                    std::all_of(point.begin() + 4, point.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
        bool known = parts.size() == 5 || (parts.size() == 6 && (point == "between" || bend));
        if (!known || (parts[4] != "rise" && parts[4] != "fall"))
            throw Error(where + ": not CELL/CORNER/KIND/ARC/EDGE with nothing, /between or /bendN after it");

        ArcError error;
        error.item = name;
        error.cell = parts[0];
        error.kind = parts[2];
        error.arc = parts[3];
        error.edge = parts[4];
        error.point = point;
        if (!item.contains("table_ps") || !item["table_ps"].is_number()) throw Error(where + ": no table_ps");
        error.table_ps = item["table_ps"].get<double>();
        if (!item.contains("ngspice_ps") || !item["ngspice_ps"].is_array() || item["ngspice_ps"].empty())
            throw Error(where + ": no ngspice_ps list");
        bool first = true;
        for (const nlohmann::json& value : item["ngspice_ps"]) {
            if (!value.is_number()) throw Error(where + ": ngspice_ps holds " + value.dump() + ", no number");
            double simulated = value.get<double>();
            if (simulated == 0) throw Error(where + ": ngspice_ps is zero, so the relative error has no value");
            error.ngspice_least_ps = first ? simulated : std::min(error.ngspice_least_ps, simulated);
            error.ngspice_greatest_ps = first ? simulated : std::max(error.ngspice_greatest_ps, simulated);
            first = false;
        }
        result.arcs.push_back(error);
    }
    if (result.arcs.empty()) throw Error(source + ": the arcs check holds no delay or slew item at " + corner);
    return result;
}

// ===========================================================================
// Report
// ===========================================================================

namespace {

// sections 1 and 2: the median per flavour against signoff's, and the histogram
void reference_sections(std::ostringstream& out, const std::string& folder, const SignoffResult& result,
                        const std::vector<ReferenceEntry>& entries) {
    std::map<std::string, std::vector<double>> errors;
    std::vector<double> all;
    for (const ReferenceEntry& entry : entries) {
        errors[entry.flavour].push_back(entry.error_pct);
        all.push_back(entry.error_pct);
    }
    std::vector<std::string> flavours;
    for (const std::string& flavour : flavour_order)
        if (errors.count(flavour)) flavours.push_back(flavour);
    for (const auto& [label, values] : errors)
        if (std::find(flavours.begin(), flavours.end(), label) == flavours.end()) flavours.push_back(label);
    double overall = median(all);

    // median
    out << "## 1 Reference median error\n\n";
    out << "The error of a reference entry is |own - kit| / kit, in percent. Its median per flavour is given below.\n\n";
    out << "| flavour | entries | median (%) | signoff (%) |\n";
    out << "| --- | ---: | ---: | ---: |\n";
    for (const std::string& flavour : flavours)
        out << "| " << flavour << " | " << errors[flavour].size() << " | " << fixed(median(errors[flavour]), 4) << " | |\n";
    out << "| all | " << all.size() << " | " << fixed(overall, 4) << " | " << fixed(result.median_pct, 4) << " |\n\n";
    // A median apart from signoff's means this report reads the entries
    // another way. The CSV prints each figure to a fixed number of digits,
    // so signoff's median lies between the medians of every entry moved
    // down and up by its own rounding; its figure is compared to four digits.
    std::vector<double> lowest, highest;
    for (const ReferenceEntry& entry : entries) {
        lowest.push_back(entry.error_pct - entry.rounding_pct);
        highest.push_back(entry.error_pct + entry.rounding_pct);
    }
    double low = median(lowest) - 0.5e-4, high = median(highest) + 0.5e-4;
    if (result.median_pct < low || result.median_pct > high)
        throw Error(folder + ": the median over all entries, " + fixed(overall, 4) + "% (" + fixed(low, 4) + "% to " + fixed(high, 4) +
                    "% within the CSV's rounding), differs from signoff's " + fixed(result.median_pct, 4) +
                    "%, so the errors are not read as signoff reads them");
    out << "The median over all entries agrees with the figure of signoff to four digits, within the " << fixed(low, 4) << "% to "
        << fixed(high, 4) << "% that the CSV's printed digits allow.\n\n";

    // histogram
    out << "## 2 Error histogram\n\n";
    out << "The entries are counted per bin of the error in percent. A value on a bin edge is counted in the upper bin.\n\n";
    size_t bins = error_bin_edges().size() + 1;
    std::map<std::string, std::vector<size_t>> counts;
    for (const std::string& flavour : flavours) {
        counts[flavour].assign(bins, 0);
        for (double error : errors[flavour]) ++counts[flavour][error_bin(error)];
    }
    out << "| error (%) |";
    for (const std::string& flavour : flavours) out << " " << flavour << " |";
    out << "\n| --- |";
    for (size_t k = 0; k < flavours.size(); ++k) out << " ---: |";
    out << "\n";
    for (size_t bin = 0; bin < bins; ++bin) {
        out << "| " << error_bin_label(bin) << " |";
        for (const std::string& flavour : flavours) out << " " << counts[flavour][bin] << " |";
        out << "\n";
    }
    out << "\n";
}

}  // namespace

std::string format_signoff_report(const std::string& folder, const std::string& corner, const std::string& run, const SignoffResult& result,
                                  const std::vector<ReferenceEntry>& entries) {
    std::ostringstream out;
    out << "# Signoff report, " << result.name << "\n\n";
    out << "This report was generated by epoch-arcs (signoff-report) from the signoff out folder `" << folder << "`.\n";
    out << "It describes the run `" << run << "`.\n";
    out << "Configuration " << result.name << " has the verdict " << result.verdict << ". Corner " << corner << " is reported.\n\n";

    int section = 3;
    if (result.not_compared.empty()) {
        reference_sections(out, folder, result, entries);
    } else {
        if (!entries.empty()) throw Error(folder + ": reference entries for a corner that signoff did not compare with the kit");
        out << "signoff did not compare this corner with the kit's tables (its note: " << result.not_compared << ").\n\n";
        section = 1;
    }

    // worst arcs
    out << "## " << section << " Worst arcs errors\n\n";
    out << "The worst delay and slew error of each cell is taken from the arcs items of signoff. Each item holds the least and the greatest "
           "value that signoff's ngspice runs gave over the side states and ways there that it simulated. An error is the table's distance "
           "outside that span, in ps and in percent of the end it passes, and zero inside it.\n\n";
    out << "| cell | delay (%) | delay (ps) | delay point | slew (%) | slew (ps) | slew point |\n";
    out << "| --- | ---: | ---: | --- | ---: | ---: | --- |\n";
    auto columns = [](const std::optional<ArcError>& error) -> std::string {
        if (!error) return " none | | |";
        return " " + signed_fixed(error->error_pct(), 2) + " | " + signed_fixed(error->error_ps(), 2) + " | " + point_of(*error) + " |";
    };
    for (const CellWorst& worst : worst_per_cell(result.arcs)) out << "| " << worst.cell << " |" << columns(worst.delay) << columns(worst.slew) << "\n";
    return out.str();
}

std::string signoff_report(const std::string& folder, const std::string& corner, const std::string& run, const std::string& kit_library) {
    namespace fs = std::filesystem;
    if (!fs::is_directory(folder)) throw Error(folder + ": no signoff out folder");
    std::string json_path = (fs::path(folder) / "report.json").string();
    std::string csv_path = (fs::path(folder) / "models" / ("reference." + corner + ".csv")).string();
    SignoffResult result = read_signoff_json(read_file(json_path), corner, json_path);
    std::vector<ReferenceEntry> entries;
    if (result.not_compared.empty()) entries = read_reference_csv(read_file(csv_path), csv_path, kit_library);
    return format_signoff_report(folder, corner, run, result, entries);
}

}  // namespace epoch
