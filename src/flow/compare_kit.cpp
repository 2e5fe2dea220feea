// ---------------------------------------------------------------------------
// compare_kit.cpp  the compare-kit subcommand
// ---------------------------------------------------------------------------
#include "flow/compare_kit.h"

#include <algorithm>
#include <map>
#include <set>

#include "base/error.h"
#include "base/text.h"
#include "discover/arcs.h"
#include "kit/compare.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"

namespace epoch {

namespace {

// the kit's TT file of the first TT corner, the reference one, where the
// file names carry a temperature
double typical_temperature(const Config& config) {
    for (const Corner& corner : config.corners)
        if (corner.process == "tt") return corner.temperature;
    throw Error(config.path + ": no tt corner, whose Liberty discovery is compared with");
}

// a column of at least width, always followed by a space
std::string column(const std::string& text, std::size_t width) { return padded(text, width - 1) + " "; }

std::string counted(std::size_t count, const std::string& one, const std::string& many) {
    return std::to_string(count) + " " + (count == 1 ? one : many);
}

std::string difference_line(const Difference& difference, const std::vector<ListedDifference>& listed) {
    std::string line = "  " + column(difference.entry < 0 ? "NOT LISTED" : "listed", 12) + column(difference.kind, 22);
    if (!difference.arc.empty()) line += column(difference.arc, 9);
    if (!difference.group.empty()) line += "[" + difference.group + "]  ";
    line += difference.detail;
    if (difference.entry >= 0) line += "  (reason: " + listed[static_cast<std::size_t>(difference.entry)].reason + ")";
    return line;
}

}  // namespace

int compare_kit(const Config& config, const std::vector<std::string>& cells, const std::vector<std::string>& flavours,
                const std::string& differences_path, std::ostream& out) {
    std::vector<std::string> bases;
    for (const std::string& cell : cells.empty() ? config.cells : cells) {
        std::string base = Config::base_name(cell);
        if (std::find(bases.begin(), bases.end(), base) == bases.end()) bases.push_back(base);
    }
    std::vector<std::string> chosen = flavours.empty() ? config.flavour_names() : flavours;
    std::vector<std::string> known = config.flavour_names();
    for (const std::string& flavour : chosen)
        if (std::find(known.begin(), known.end(), flavour) == known.end()) throw Error(config.path + ": unknown flavour " + flavour);

    // kit netlists, each read once
    std::map<std::string, SpiceLibrary> netlists;
    auto netlist = [&](const std::string& flavour) -> const SpiceLibrary& {
        auto found = netlists.find(flavour);
        if (found == netlists.end()) found = netlists.emplace(flavour, SpiceLibrary::read(config.netlist(flavour))).first;
        return found->second;
    };
    auto discover_in = [&](const std::string& base, const std::string& flavour) {
        return discover(flatten(netlist(flavour), config.full_name(base, flavour), config.netlist_rules));
    };

    // entries are checked against the pins of the first flavour compared
    std::vector<ListedDifference> listed = read_differences(read_file(differences_path), differences_path,
                                                            [&](const std::string& base) { return discover_in(base, chosen.front()); });

    std::vector<ComparedCell> compared;
    for (const std::string& flavour : chosen) {
        std::set<std::string> names;
        for (const std::string& base : bases) names.insert(config.full_name(base, flavour));
        KitLibrary kit = KitLibrary::load(config.liberty(flavour, "tt", typical_temperature(config)), names, "tt");
        for (const std::string& base : bases) {
            ComparedCell cell;
            cell.flavour = flavour;
            cell.base = base;
            cell.cell = config.full_name(base, flavour);
            cell.differences = compare_cell(discover_in(base, flavour), kit.cell(cell.cell));
            compared.push_back(cell);
        }
    }
    KitReview review = review_differences(std::move(compared), listed);

    // report
    int agree = 0;
    for (const ComparedCell& cell : review.cells) {
        std::size_t count = cell.differences.size();
        out << column(cell.cell, 26) << (count == 0 ? "agrees" : counted(count, "difference", "differences")) << "\n";
        agree += count == 0;
        for (const Difference& difference : cell.differences) out << difference_line(difference, listed) << "\n";
    }
    for (const StaleEntry& stale : review.stale) {
        const ListedDifference& entry = listed[static_cast<std::size_t>(stale.entry)];
        out << "stale entry " << entry.where << " (" << entry.cell << " " << entry.kind << (entry.arc.empty() ? "" : " " + entry.arc)
            << (entry.group.empty() ? "" : " [" + entry.group + "]") << ") matches nothing in " << stale.cell << "\n";
    }
    std::size_t differences = static_cast<std::size_t>(review.differences);
    std::size_t unlisted = static_cast<std::size_t>(review.unlisted);
    out << counted(review.cells.size(), "cell", "cells");
    if (!config.flavours.empty()) out << " in " << counted(chosen.size(), "flavour", "flavours");
    out << ": " << agree
        << " agree, " << counted(differences, "difference", "differences") << ", " << differences - unlisted << " listed, " << unlisted
        << " not listed, " << counted(review.stale.size(), "stale entry", "stale entries") << ": " << (review.passes() ? "PASS" : "FAIL")
        << std::endl;
    return review.passes() ? 0 : 1;
}

}  // namespace epoch
