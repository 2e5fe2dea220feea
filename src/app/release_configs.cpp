// ---------------------------------------------------------------------------
// release_configs.cpp  signoff's release configurations against [release]
// ---------------------------------------------------------------------------
#include "app/release_configs.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <filesystem>
#include <optional>
#include <regex>
#include <set>

#include "base/error.h"
#include "base/text.h"
#include "base/toml_read.h"

namespace epoch {

namespace {

struct SignoffCorner {
    std::string name;
    std::vector<std::string> lib;
    std::optional<std::string> unlike_kit;
};

struct SignoffConfiguration {
    std::string source;
    std::vector<SignoffCorner> corners;
    std::vector<std::string> cells;
    std::optional<std::string> netlist;
};

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

std::optional<std::string> optional_string(const toml::table& table, const std::string& key, const std::string& where) {
    const toml::node* node = table.get(key);
    if (!node) return std::nullopt;
    auto value = node->value<std::string>();
    if (!value) throw Error(where + ": " + key + " must be a string");
    return value;
}

SignoffConfiguration read_configuration(const SignoffText& file) {
    toml::table root;
    try {
        root = toml::parse(file.text, file.source);
    } catch (const toml::parse_error& error) {
        throw Error(file.source + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }

    // An include is refused, because its corners and cells would go unchecked.
    if (root.contains("include")) throw Error(file.source + ": include is not followed by release-configs");
    if (!root["vars"]["flavour"].is_string()) throw Error(file.source + ": no [vars] flavour");

    SignoffConfiguration read;
    read.source = file.source;
    const toml::array* corners = root["corner"].as_array();
    if (!corners || corners->empty()) throw Error(file.source + ": no [[corner]]");
    for (const auto& entry : *corners) {
        const toml::table* table = entry.as_table();
        if (!table) throw Error(file.source + ": [[corner]] must be a table");
        auto name = (*table)["name"].value<std::string>();
        if (!name) throw Error(file.source + ": a [[corner]] has no name");
        std::string where = file.source + " corner " + *name;
        read.corners.push_back({*name, need_strings(*table, "lib", where), optional_string(*table, "unlike_kit", where)});
    }

    const toml::table* library = root["library"].as_table();
    if (!library) throw Error(file.source + ": no [library]");
    read.cells = need_strings(*library, "cells", file.source + " [library]");
    read.netlist = optional_string(*library, "netlist", file.source + " [library]");
    return read;
}

// ---------------------------------------------------------------------------
// Flavour
// ---------------------------------------------------------------------------

// signoff reads $flavours as a variable of its own, so a longer name stays
const std::regex flavour_variable(R"(\$\{flavour\}|\$flavour(?!\w))");

std::string put_flavour(const std::string& text, const std::string& flavour) {
    return std::regex_replace(text, flavour_variable, flavour);
}

SignoffConfiguration put_flavour(SignoffConfiguration read, const std::string& flavour) {
    for (SignoffCorner& corner : read.corners) {
        corner.name = put_flavour(corner.name, flavour);
        for (std::string& path : corner.lib) path = put_flavour(path, flavour);
        if (corner.unlike_kit) corner.unlike_kit = put_flavour(*corner.unlike_kit, flavour);
    }
    for (std::string& cell : read.cells) cell = put_flavour(cell, flavour);
    if (read.netlist) read.netlist = put_flavour(*read.netlist, flavour);
    return read;
}

// ---------------------------------------------------------------------------
// Agreement
// ---------------------------------------------------------------------------

std::string counted(size_t count, const std::string& noun) { return std::to_string(count) + " " + noun + (count == 1 ? "" : "s"); }

bool has(const std::vector<std::string>& names, const std::string& name) { return std::find(names.begin(), names.end(), name) != names.end(); }

void twice(const std::vector<std::string>& names, const std::string& what, std::vector<std::string>& disagreements) {
    std::set<std::string> seen;
    for (const std::string& name : names)
        if (!seen.insert(name).second) disagreements.push_back(what + " " + name + " is listed twice");
}

ConfigurationAgreement agreement(const Config& config, const Paths& paths, const SignoffConfiguration& read, const std::string& flavour,
                                 const std::string& age) {
    SignoffConfiguration signoff = put_flavour(read, flavour);
    ConfigurationAgreement out;
    out.configuration = std::filesystem::path(read.source).stem().string();
    out.flavour = flavour;
    out.corners = signoff.corners.size();
    out.cells = signoff.cells.size();
    std::vector<std::string>& disagree = out.disagreements;

    // corners
    std::vector<std::string> expected, named;
    for (const std::string& corner : config.release.corners_of_flavour(flavour))
        if (config.corner(corner).age == age) expected.push_back(corner);
    for (const SignoffCorner& corner : signoff.corners) named.push_back(corner.name);
    for (const std::string& corner : expected)
        if (!has(named, corner)) disagree.push_back("corner " + corner + " missing");
    for (const std::string& corner : named)
        if (!has(expected, corner)) disagree.push_back("corner " + corner + " is not a " + age + " release corner of " + flavour);
    twice(named, "corner", disagree);

    // libraries
    for (const SignoffCorner& corner : signoff.corners) {
        std::string library = library_target(paths, flavour, corner.name).path;
        if (corner.lib.size() != 1)
            disagree.push_back("corner " + corner.name + ": lib holds " + std::to_string(corner.lib.size()) + " paths, not " + library + " alone");
        else if (corner.lib.front() != library)
            disagree.push_back("corner " + corner.name + ": lib is " + corner.lib.front() + ", not " + library);
    }

    // cells
    std::set<std::string> listed(signoff.cells.begin(), signoff.cells.end()), released;
    for (const std::string& corner : expected) {
        for (const std::string& cell : config.release.cells_of(corner)) {
            std::string name = config.full_name(cell, flavour);
            released.insert(name);
            if (!listed.count(name)) disagree.push_back(name + " missing at " + corner);
        }
    }
    for (const std::string& cell : listed)
        if (!released.count(cell)) disagree.push_back(cell + " is not a release cell of these corners");
    twice(signoff.cells, "cell", disagree);
    for (const std::string& corner : expected) {
        const std::vector<std::string>& first = config.release.cells_of(expected.front());
        const std::vector<std::string>& cells = config.release.cells_of(corner);
        if (std::set<std::string>(first.begin(), first.end()) != std::set<std::string>(cells.begin(), cells.end()))
            disagree.push_back("the release builds other cells at " + corner + " than at " + expected.front() +
                               ", but signoff judges every cell of a configuration at each of its corners");
    }

    // netlists and the reason to differ from the kit
    std::string aged_netlists = aged_netlist_path(paths.build + "/netlists", "{corner}", "{cell}");
    if (age == "aged") {
        if (!signoff.netlist)
            disagree.push_back("no [library] netlist, must be " + aged_netlists);
        else if (*signoff.netlist != aged_netlists)
            disagree.push_back("[library] netlist is " + *signoff.netlist + ", not " + aged_netlists);
        for (const SignoffCorner& corner : signoff.corners)
            if (!corner.unlike_kit || trim(*corner.unlike_kit).empty()) disagree.push_back("corner " + corner.name + ": no unlike_kit");
    } else {
        if (signoff.netlist) disagree.push_back("[library] netlist given, but fresh corners simulate the kit's netlists");
        for (const SignoffCorner& corner : signoff.corners)
            if (corner.unlike_kit) disagree.push_back("corner " + corner.name + ": unlike_kit given at a fresh corner");
    }
    return out;
}

}  // namespace

std::vector<ConfigurationAgreement> check_release_configs(const Config& config, const Paths& paths, const SignoffText& fresh,
                                                          const SignoffText& aged) {
    if (config.release.flavours.empty()) throw Error(config.path + ": [release] names no flavour");
    SignoffConfiguration fresh_read = read_configuration(fresh);
    SignoffConfiguration aged_read = read_configuration(aged);
    std::vector<ConfigurationAgreement> out;
    for (const std::string& flavour : config.release.flavours) {
        out.push_back(agreement(config, paths, fresh_read, flavour, "fresh"));
        out.push_back(agreement(config, paths, aged_read, flavour, "aged"));
    }
    return out;
}

std::vector<ConfigurationAgreement> check_release_config_files(const Config& config, const Paths& paths, const std::string& fresh_path,
                                                               const std::string& aged_path) {
    return check_release_configs(config, paths, {fresh_path, read_file(fresh_path)}, {aged_path, read_file(aged_path)});
}

std::string format_release_configs(const std::vector<ConfigurationAgreement>& agreements) {
    std::string text;
    for (const ConfigurationAgreement& each : agreements) {
        text += each.configuration + " " + each.flavour + ": " + counted(each.corners, "corner") + ", " + counted(each.cells, "cell") + ", ";
        if (each.agrees()) {
            text += "agrees\n";
            continue;
        }
        text += "disagrees:";
        for (size_t i = 0; i < each.disagreements.size(); ++i) text += (i ? "; " : " ") + each.disagreements[i];
        text += "\n";
    }
    return text;
}

}  // namespace epoch
