// ---------------------------------------------------------------------------
// release_configs.cpp  signoff's configurations against [release], [sample] and [candidates]
// ---------------------------------------------------------------------------
#include "flow/release_configs.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <mutex>
#include <optional>
#include <regex>
#include <set>

#include "base/error.h"
#include "base/text.h"
#include "base/toml_read.h"
#include "kit/kit.h"

namespace epoch {

namespace {

struct SignoffCorner {
    std::string name;
    std::vector<std::string> lib;
    std::optional<std::string> unlike_kit;
    std::optional<std::string> process;
    std::optional<double> vdd, temp;
};

struct SignoffConfiguration {
    std::string source;
    bool flavoured = false;  // [vars] flavour, so that make release can run it for each flavour
    std::string default_flavour;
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

SignoffConfiguration read_configuration(const SignoffText& file, bool needs_flavour) {
    toml::table root;
    try {
        root = toml::parse(file.text, file.source);
    } catch (const toml::parse_error& error) {
        throw Error(file.source + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }

    // An include is refused, because its corners and cells would go unchecked.
    if (root.contains("include")) throw Error(file.source + ": include is not followed by release-configs");
    SignoffConfiguration read;
    read.source = file.source;
    read.flavoured = root["vars"]["flavour"].is_string();
    if (read.flavoured) read.default_flavour = *root["vars"]["flavour"].value<std::string>();
    if (needs_flavour && !read.flavoured) throw Error(file.source + ": no [vars] flavour");
    const toml::array* corners = root["corner"].as_array();
    if (!corners || corners->empty()) throw Error(file.source + ": no [[corner]]");
    for (const auto& entry : *corners) {
        const toml::table* table = entry.as_table();
        if (!table) throw Error(file.source + ": [[corner]] must be a table");
        auto name = (*table)["name"].value<std::string>();
        if (!name) throw Error(file.source + ": a [[corner]] has no name");
        std::string where = file.source + " corner " + *name;
        SignoffCorner corner{*name, need_strings(*table, "lib", where), optional_string(*table, "unlike_kit", where), optional_string(*table, "process", where),
                             std::nullopt, std::nullopt};
        for (auto [key, value] : {std::pair{"vdd", &corner.vdd}, std::pair{"temp", &corner.temp}}) {
            if (!table->contains(key)) continue;
            auto number = (*table)[key].value<double>();
            if (!number) throw Error(where + ": " + key + " must be a number");
            *value = *number;
        }
        read.corners.push_back(corner);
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

std::string stem(const std::string& source) { return std::filesystem::path(source).stem().string(); }

// an aged corner simulates the aged netlists and says why it differs from
// the kit; a fresh one simulates the kit's netlists and has no reason
void netlist_rules(const Config& config, const Paths& paths, const SignoffConfiguration& signoff, const std::string& prefix,
                   std::vector<std::string>& disagree) {
    std::string aged_netlists = aged_netlist_path(paths.build + "/netlists", "{corner}", "{cell}");
    bool any_aged = false, any_fresh = false;
    for (const SignoffCorner& corner : signoff.corners) {
        auto known = std::find_if(config.corners.begin(), config.corners.end(), [&](const Corner& each) { return each.name == corner.name; });
        if (known == config.corners.end()) continue;
        bool aged = known->age == "aged";
        (aged ? any_aged : any_fresh) = true;
        if (aged && (!corner.unlike_kit || trim(*corner.unlike_kit).empty()))
            disagree.push_back(prefix + "corner " + corner.name + ": no unlike_kit");
        if (!aged && corner.unlike_kit) disagree.push_back(prefix + "corner " + corner.name + ": unlike_kit given at a fresh corner");
    }
    if (any_aged) {
        if (!signoff.netlist)
            disagree.push_back(prefix + "no [library] netlist, must be " + aged_netlists);
        else if (*signoff.netlist != aged_netlists)
            disagree.push_back(prefix + "[library] netlist is " + *signoff.netlist + ", not " + aged_netlists);
    }
    if (any_fresh && signoff.netlist) disagree.push_back(prefix + "[library] netlist given, but fresh corners simulate the kit's netlists");
}

// Headers are kept for the life of the process, because a run holds many
// configurations to the same kit headers and each takes about 0.4 s to parse.
double header_supply(const std::vector<std::string>& files, const std::string& process) {
    static std::mutex guard;
    static std::map<std::string, double> supplies;
    std::string key = process;
    for (const std::string& file : files) key += "\n" + file;
    std::lock_guard<std::mutex> lock(guard);
    auto found = supplies.find(key);
    if (found != supplies.end()) return found->second;
    double supply = KitLibrary::load(files, {}, process).header().nom_voltage;
    supplies[key] = supply;
    return supply;
}

// the process, supply and temperature that signoff is told, against the
// corner's; a supply from the header is that of the corner's own process
void condition_rules(const Config& config, const SignoffCorner& given, const std::string& flavour, std::vector<std::string>& disagree) {
    auto known = std::find_if(config.corners.begin(), config.corners.end(), [&](const Corner& each) { return each.name == given.name; });
    if (known == config.corners.end()) return;
    std::string prefix = "corner " + given.name + ": ";
    if (!given.process || !given.vdd || !given.temp) {
        disagree.push_back(prefix + "process, vdd and temp must all be given");
        return;
    }
    if (*given.process != known->process) disagree.push_back(prefix + "process is " + *given.process + ", not " + known->process);
    if (*given.temp != known->temperature)
        disagree.push_back(prefix + "temp is " + general(*given.temp, 6) + ", not " + general(known->temperature, 6));
    double supply = known->supply;
    if (known->supply_from_header) supply = header_supply(config.liberty(flavour, known->process), known->process);
    if (std::abs(*given.vdd - supply) > 1e-9)
        disagree.push_back(prefix + "vdd is " + general(*given.vdd, 6) + ", not " + general(supply, 6) +
                           (known->supply_from_header ? " (nom_voltage of the kit's " + known->process + " header)" : ""));
}

// Corners of the given age that the configuration holds. With one
// configuration of that age it holds them all; with several, each holds
// those it names and the corners of none are reported apart.
ConfigurationAgreement agreement(const Config& config, const Paths& paths, const CellSet& set, const SignoffConfiguration& read,
                                 const std::string& flavour, const std::string& age, bool alone) {
    SignoffConfiguration signoff = put_flavour(read, flavour);
    ConfigurationAgreement out;
    out.configuration = stem(read.source);
    out.flavour = flavour;
    out.corners = signoff.corners.size();
    out.cells = signoff.cells.size();
    std::vector<std::string>& disagree = out.disagreements;

    // corners
    std::vector<std::string> expected, named;
    for (const SignoffCorner& corner : signoff.corners) named.push_back(corner.name);
    for (const std::string& corner : set.corners_of_flavour(flavour))
        if (config.corner(corner).age == age && (alone || has(named, corner))) expected.push_back(corner);
    for (const std::string& corner : expected)
        if (!has(named, corner)) disagree.push_back("corner " + corner + " missing");
    for (const std::string& corner : named)
        if (!has(expected, corner))
            disagree.push_back("corner " + corner + " is not " + (age == "aged" ? "an " : "a ") + age + " " + set.name + " corner of " + flavour);
    twice(named, "corner", disagree);
    for (const SignoffCorner& corner : signoff.corners) condition_rules(config, corner, flavour, disagree);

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
        for (const std::string& cell : set.cells_of(corner)) {
            std::string name = config.full_name(cell, flavour);
            released.insert(name);
            if (!listed.count(name)) disagree.push_back(name + " missing at " + corner);
        }
    }
    for (const std::string& cell : listed)
        if (!released.count(cell)) disagree.push_back(cell + " is not a " + set.name + " cell of these corners");
    twice(signoff.cells, "cell", disagree);
    for (const std::string& corner : expected) {
        const std::vector<std::string>& first = set.cells_of(expected.front());
        const std::vector<std::string>& cells = set.cells_of(corner);
        if (std::set<std::string>(first.begin(), first.end()) != std::set<std::string>(cells.begin(), cells.end()))
            disagree.push_back("the " + set.name + " builds other cells at " + corner + " than at " + expected.front() +
                               ", but signoff judges every cell of a configuration at each of its corners");
    }

    // netlists and the reason to differ from the kit
    netlist_rules(config, paths, signoff, "", disagree);
    return out;
}

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

std::vector<std::string> candidate_names(const Config& config, const std::string& flavour) {
    std::vector<std::string> names;
    for (const std::string& cell : config.candidates.cells) names.push_back(config.full_name(cell, flavour));
    return names;
}

// a configuration with [vars] flavour serves every flavour; one without
// serves the flavour whose candidate cells it lists
bool serves(const Config& config, const SignoffConfiguration& read, const std::string& flavour) {
    if (read.flavoured) return true;
    std::vector<std::string> names = candidate_names(config, flavour);
    return std::set<std::string>(read.cells.begin(), read.cells.end()) == std::set<std::string>(names.begin(), names.end());
}

ConfigurationAgreement candidate_agreement(const Config& config, const Paths& paths, const std::vector<SignoffConfiguration>& reads,
                                           const std::string& flavour) {
    ConfigurationAgreement out;
    out.flavour = flavour;
    std::vector<std::string>& disagree = out.disagreements;
    std::vector<std::string> expected = candidate_corners(config, config.release, flavour);
    std::vector<std::string> names = candidate_names(config, flavour);
    out.cells = names.size();

    std::vector<std::string> named, stems;
    for (const SignoffConfiguration& read : reads) {
        if (!serves(config, read, flavour)) continue;
        SignoffConfiguration signoff = put_flavour(read, flavour);
        std::string prefix = stem(read.source) + ": ";
        stems.push_back(stem(read.source));

        // corners and their libraries
        for (const SignoffCorner& corner : signoff.corners) {
            named.push_back(corner.name);
            if (!has(expected, corner.name)) {
                disagree.push_back(prefix + "corner " + corner.name + " is not a candidate corner of " + flavour + " in the release");
                continue;
            }
            std::set<std::string> libraries;
            for (const std::string& name : names) libraries.insert(candidate_target(paths, name, flavour, corner.name).path);
            if (std::set<std::string>(corner.lib.begin(), corner.lib.end()) != libraries || corner.lib.size() != libraries.size()) {
                std::string given, wanted;
                for (const std::string& path : corner.lib) given += (given.empty() ? "" : ", ") + path;
                for (const std::string& path : libraries) wanted += (wanted.empty() ? "" : ", ") + path;
                disagree.push_back(prefix + "corner " + corner.name + ": lib is " + given + ", not " + wanted);
            }
        }

        // cells
        for (const std::string& name : names)
            if (!has(signoff.cells, name)) disagree.push_back(prefix + name + " missing");
        for (const std::string& cell : signoff.cells)
            if (!has(names, cell)) disagree.push_back(prefix + cell + " is not a candidate cell");
        twice(signoff.cells, prefix + "cell", disagree);

        netlist_rules(config, paths, signoff, prefix, disagree);
    }
    out.corners = named.size();
    out.configuration = "candidates";
    for (size_t i = 0; i < stems.size(); ++i) out.configuration += (i ? ", " : " (") + stems[i] + (i + 1 == stems.size() ? ")" : "");

    for (const std::string& corner : expected)
        if (!has(named, corner)) disagree.push_back("corner " + corner + " missing");
    twice(named, "corner", disagree);
    return out;
}

// every corner of the set and age in exactly one configuration of that age
ConfigurationAgreement spread(const Config& config, const CellSet& set, const std::vector<SignoffConfiguration>& reads, const std::string& flavour,
                              const std::string& age) {
    ConfigurationAgreement out;
    out.configuration = age + " corners (";
    for (size_t k = 0; k < reads.size(); ++k) out.configuration += (k ? ", " : "") + stem(reads[k].source);
    out.configuration += ")";
    out.flavour = flavour;
    std::set<std::string> cells;
    for (const std::string& corner : set.corners_of_flavour(flavour)) {
        if (config.corner(corner).age != age) continue;
        ++out.corners;
        cells.insert(set.cells_of(corner).begin(), set.cells_of(corner).end());
        std::vector<std::string> holders;
        for (const SignoffConfiguration& read : reads) {
            SignoffConfiguration signoff = put_flavour(read, flavour);
            for (const SignoffCorner& each : signoff.corners)
                if (each.name == corner) holders.push_back(stem(read.source));
        }
        if (holders.empty()) out.disagreements.push_back("corner " + corner + " stands in no " + age + " configuration");
        if (holders.size() > 1) {
            std::string list;
            for (size_t k = 0; k < holders.size(); ++k) list += (k ? " and " : "") + holders[k];
            out.disagreements.push_back("corner " + corner + " stands in " + list);
        }
    }
    out.cells = cells.size();
    return out;
}

// The configurations of each age against the set, a flavour at a time. A
// configuration without [vars] flavour names one flavour's libraries and
// cells outright, so it can stand only for a set of one flavour.
std::vector<ConfigurationAgreement> check_set_configs(const Config& config, const Paths& paths, const CellSet& set,
                                                      const std::vector<SignoffText>& fresh, const std::vector<SignoffText>& aged,
                                                      bool needs_flavour) {
    if (set.flavours.empty()) throw Error(config.path + ": [" + set.name + "] names no flavour");
    if (fresh.empty()) throw Error("no signoff configuration of the fresh " + set.name + " corners");
    if (aged.empty()) throw Error("no signoff configuration of the aged " + set.name + " corners");
    std::vector<SignoffConfiguration> fresh_reads, aged_reads;
    for (const SignoffText& file : fresh) fresh_reads.push_back(read_configuration(file, needs_flavour));
    for (const SignoffText& file : aged) aged_reads.push_back(read_configuration(file, needs_flavour));
    for (const auto* reads : {&fresh_reads, &aged_reads})
        for (const SignoffConfiguration& read : *reads)
            if (!read.flavoured && set.flavours.size() > 1)
                throw Error(read.source + ": no [vars] flavour, but the " + set.name + " builds " + std::to_string(set.flavours.size()) + " flavours");

    // CI runs the sample's configurations without -D, so signoff takes their default flavour
    if (!needs_flavour)
        for (const auto* reads : {&fresh_reads, &aged_reads})
            for (const SignoffConfiguration& read : *reads)
                if (read.flavoured && (set.flavours.size() != 1 || read.default_flavour != set.flavours.front()))
                    throw Error(read.source + ": [vars] flavour is " + read.default_flavour + ", but it is run without -D for the " + set.name +
                                "'s flavour " + set.flavours.front());

    std::vector<ConfigurationAgreement> out;
    for (const std::string& flavour : set.flavours) {
        for (const auto& [age, reads] : {std::pair{std::string("fresh"), &fresh_reads}, std::pair{std::string("aged"), &aged_reads}}) {
            bool alone = reads->size() == 1;
            for (const SignoffConfiguration& read : *reads) out.push_back(agreement(config, paths, set, read, flavour, age, alone));
            if (!alone) out.push_back(spread(config, set, *reads, flavour, age));
        }
    }
    return out;
}

std::vector<SignoffText> texts_of(const std::vector<std::string>& files) {
    std::vector<SignoffText> texts;
    for (const std::string& path : files) texts.push_back({path, read_file(path)});
    return texts;
}

}  // namespace

std::vector<ConfigurationAgreement> check_release_configs(const Config& config, const Paths& paths, const std::vector<SignoffText>& fresh,
                                                          const std::vector<SignoffText>& aged) {
    return check_set_configs(config, paths, config.release, fresh, aged, true);
}

std::vector<ConfigurationAgreement> check_release_configs(const Config& config, const Paths& paths, const std::vector<SignoffText>& fresh,
                                                          const SignoffText& aged) {
    return check_release_configs(config, paths, fresh, std::vector<SignoffText>{aged});
}

std::vector<ConfigurationAgreement> check_release_configs(const Config& config, const Paths& paths, const SignoffText& fresh,
                                                          const SignoffText& aged) {
    return check_release_configs(config, paths, std::vector<SignoffText>{fresh}, std::vector<SignoffText>{aged});
}

std::vector<ConfigurationAgreement> check_release_config_files(const Config& config, const Paths& paths, const std::vector<std::string>& fresh_paths,
                                                               const std::vector<std::string>& aged_paths) {
    return check_release_configs(config, paths, texts_of(fresh_paths), texts_of(aged_paths));
}

std::vector<ConfigurationAgreement> check_sample_configs(const Config& config, const Paths& paths, const std::vector<SignoffText>& fresh,
                                                         const std::vector<SignoffText>& aged) {
    return check_set_configs(config, paths, config.sample, fresh, aged, false);
}

std::vector<ConfigurationAgreement> check_sample_config_files(const Config& config, const Paths& paths, const std::vector<std::string>& fresh_paths,
                                                              const std::vector<std::string>& aged_paths) {
    return check_sample_configs(config, paths, texts_of(fresh_paths), texts_of(aged_paths));
}

std::vector<ConfigurationAgreement> check_candidate_configs(const Config& config, const Paths& paths, const std::vector<SignoffText>& files) {
    if (config.release.flavours.empty()) throw Error(config.path + ": [release] names no flavour");
    std::vector<SignoffConfiguration> reads;
    for (const SignoffText& file : files) reads.push_back(read_configuration(file, false));
    std::vector<ConfigurationAgreement> out;
    for (const std::string& flavour : config.release.flavours) out.push_back(candidate_agreement(config, paths, reads, flavour));

    // a configuration that serves no flavour would never be held to anything
    for (const SignoffConfiguration& read : reads) {
        bool used = false;
        for (const std::string& flavour : config.release.flavours) used = used || serves(config, read, flavour);
        if (used) continue;
        ConfigurationAgreement orphan;
        orphan.configuration = stem(read.source);
        orphan.corners = read.corners.size();
        orphan.cells = read.cells.size();
        orphan.disagreements.push_back("no [vars] flavour, and its cells are the candidate cells of no flavour of the release");
        out.push_back(orphan);
    }
    return out;
}

std::vector<ConfigurationAgreement> check_candidate_config_files(const Config& config, const Paths& paths, const std::vector<std::string>& files) {
    return check_candidate_configs(config, paths, texts_of(files));
}

std::string format_release_configs(const std::vector<ConfigurationAgreement>& agreements) {
    std::string text;
    for (const ConfigurationAgreement& each : agreements) {
        text += each.configuration + (each.flavour.empty() ? "" : " " + each.flavour) + ": " + counted(each.corners, "corner") + ", " +
                counted(each.cells, "cell") + ", ";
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
