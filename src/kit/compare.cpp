// ---------------------------------------------------------------------------
// compare.cpp  discovered arcs against the shipped Liberty cell
// ---------------------------------------------------------------------------
#include "kit/compare.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "base/error.h"
#include "base/text.h"
#include "kit/expression.h"

namespace epoch {

const std::vector<std::string>& difference_kinds() {
    static const std::vector<std::string> kinds = {
        "pins",  "function",    "arc-not-in-kit", "arc-not-discovered", "group-not-in-kit", "group-not-discovered",
        "sense", "group-twice", "timing-type",
    };
    return kinds;
}

namespace {

// ---------------------------------------------------------------------------
// Cell comparison
// ---------------------------------------------------------------------------

const std::set<std::string> arc_types = {"combinational", "combinational_rise", "combinational_fall"};

struct KitGroup {
    std::string related;
    std::string output;
    std::string type;
    std::string when_text;    // empty for the default group
    std::vector<bool> when;
    std::string sense;        // empty when the kit gives none
    int line = 0;

    bool rises() const { return type != "combinational_fall"; }
    bool falls() const { return type != "combinational_rise"; }
    std::string group() const { return when_text.empty() ? "default" : when_text; }
};

struct FoundGroup {
    std::string when_text;  // empty for the default group
    std::vector<bool> when;
    Sense sense = Sense::negative_unate;

    std::string group() const { return when_text.empty() ? "default" : when_text; }
};

std::string arc_name(const std::string& related, const std::string& output) { return related + "->" + output; }

std::string listing(std::vector<std::string> names, const std::string& separator = " ") {
    std::sort(names.begin(), names.end());
    std::string text;
    for (const std::string& name : names) text += (text.empty() ? "" : separator) + name;
    return text.empty() ? "none" : text;
}

// discovery's groups: one per state and a default, or one default for an arc of one state
std::vector<FoundGroup> found_groups(const Discovery& found, const Arc& arc) {
    std::vector<FoundGroup> groups;
    if (arc.states.size() > 1) {
        for (const ArcState& state : arc.states) {
            FoundGroup group;
            group.when_text = when_text(found, arc, state);
            group.when = expression_table(group.when_text, found.inputs, found.cell + " arc " + arc_name(arc.related, arc.output) + " when");
            group.sense = state.sense;
            groups.push_back(group);
        }
    }
    FoundGroup fallback;
    fallback.sense = arc.sense;
    groups.push_back(fallback);
    return groups;
}

bool same_condition(const std::vector<bool>& one, const std::vector<bool>& other, bool one_default, bool other_default) {
    if (one_default || other_default) return one_default && other_default;
    return one == other;
}

class CellComparison {
public:
    CellComparison(const Discovery& found, const LibertyGroup& kit) : found_(found), kit_(kit) {}

    std::vector<Difference> run() {
        if (kit_.name() != found_.cell) throw Error("discovery of " + found_.cell + " was given the kit cell " + kit_.name());
        if (!pins()) return differences_;
        functions();
        read_timing();
        arcs();
        return differences_;
    }

private:
    const Discovery& found_;
    const LibertyGroup& kit_;
    std::vector<Difference> differences_;
    std::map<std::string, const LibertyGroup*> kit_outputs_;
    std::vector<std::string> kit_arc_order_;
    std::map<std::string, std::vector<KitGroup>> kit_arcs_;

    void add(const std::string& kind, const std::string& arc, const std::string& group, const std::vector<bool>& when,
             const std::string& detail) {
        differences_.push_back(Difference{kind, found_.cell, arc, group, when, detail, -1});
    }

    // false when the inputs differ, so no truth table can be compared
    bool pins() {
        std::vector<std::string> inputs, outputs, others;
        for (const LibertyGroup* pin : kit_.children("pin")) {
            const std::string* direction = pin->attribute("direction");
            for (const std::string& name : pin->args) {
                if (direction && *direction == "input") inputs.push_back(name);
                else if (direction && *direction == "output") {
                    outputs.push_back(name);
                    kit_outputs_[name] = pin;
                } else others.push_back(name + " (" + (direction ? *direction : "no direction") + ")");
            }
        }
        bool inputs_agree = listing(inputs) == listing(found_.inputs);
        if (inputs_agree && listing(outputs) == listing(found_.outputs) && others.empty()) return true;
        std::string detail = "epoch-arcs inputs " + listing(found_.inputs) + ", outputs " + listing(found_.outputs) + "; kit inputs " +
                             listing(inputs) + ", outputs " + listing(outputs);
        if (!others.empty()) detail += ", other pins " + listing(others);
        if (!inputs_agree) detail += "; functions and arcs are not compared while the inputs differ";
        add("pins", "", "", {}, detail);
        return inputs_agree;
    }

    void functions() {
        for (std::size_t o = 0; o < found_.outputs.size(); ++o) {
            const std::string& output = found_.outputs[o];
            auto pin = kit_outputs_.find(output);
            if (pin == kit_outputs_.end()) continue;  // a pins difference already
            const std::string* text = pin->second->attribute("function");
            if (!text) {
                add("function", output, "", {}, "epoch-arcs " + found_.functions[o] + ", kit gives no function");
                continue;
            }
            std::vector<bool> table = expression_table(*text, found_.inputs, found_.cell + " pin " + output + " function");
            std::int64_t row = first_difference(found_.truth[o], table);
            if (row < 0) continue;
            add("function", output, "", {},
                "epoch-arcs " + found_.functions[o] + ", kit " + *text + ", first apart at " +
                    vector_label(found_, static_cast<std::uint32_t>(row)) + " (epoch-arcs " +
                    (found_.truth[o][static_cast<std::size_t>(row)] ? "1" : "0") + ", kit " +
                    (table[static_cast<std::size_t>(row)] ? "1" : "0") + ")");
        }
    }

    void read_timing() {
        for (const LibertyGroup* pin : kit_.children("pin")) {
            for (const std::string& output : pin->args) {
                for (const LibertyGroup* timing : pin->children("timing")) {
                    std::string where = found_.cell + " pin " + output + " timing group at line " + std::to_string(timing->line);
                    const std::string* related = timing->attribute("related_pin");
                    if (!related || split_words(*related).empty()) throw Error(where + ": no related_pin");
                    const std::string* type = timing->attribute("timing_type");
                    const std::string* when = timing->attribute("when");
                    const std::string* sense = timing->attribute("timing_sense");
                    for (const std::string& from : split_words(*related)) {
                        KitGroup group;
                        group.related = from;
                        group.output = output;
                        group.type = type ? *type : "combinational";
                        group.sense = sense ? *sense : "";
                        group.line = timing->line;
                        if (when) {
                            group.when_text = trim(*when);
                            group.when = expression_table(group.when_text, found_.inputs, where + " when");
                        }
                        std::string arc = arc_name(from, output);
                        if (!arc_types.count(group.type)) {
                            add("timing-type", arc, "", {},
                                "kit " + group.type + " group (" + group.group() + "), which epoch-arcs never writes");
                            continue;
                        }
                        if (!kit_arcs_.count(arc)) kit_arc_order_.push_back(arc);
                        kit_arcs_[arc].push_back(group);
                    }
                }
            }
        }
    }

    void arcs() {
        std::set<std::string> discovered;
        for (const Arc& arc : found_.arcs) {
            std::string name = arc_name(arc.related, arc.output);
            discovered.insert(name);
            auto kit = kit_arcs_.find(name);
            if (kit == kit_arcs_.end()) {
                add("arc-not-in-kit", name, "", {},
                    "epoch-arcs " + sense_name(arc.sense) + " with " + std::to_string(arc.states.size()) +
                        (arc.states.size() == 1 ? " state" : " states") + ", kit has no timing group from " + arc.related + " to " +
                        arc.output);
                continue;
            }
            groups(name, found_groups(found_, arc), kit->second);
        }
        for (const std::string& name : kit_arc_order_) {
            if (discovered.count(name)) continue;
            std::set<std::string> types;
            for (const KitGroup& group : kit_arcs_[name]) types.insert(group.type);
            add("arc-not-discovered", name, "", {},
                "kit has " + std::to_string(kit_arcs_[name].size()) + " timing groups (" +
                    listing(std::vector<std::string>(types.begin(), types.end()), ", ") + "), epoch-arcs finds no arc");
        }
    }

    void groups(const std::string& arc, const std::vector<FoundGroup>& ours, const std::vector<KitGroup>& theirs) {
        // two kit groups on one condition and one edge
        for (std::size_t i = 0; i < theirs.size(); ++i) {
            for (std::size_t j = i + 1; j < theirs.size(); ++j) {
                const KitGroup& one = theirs[i];
                const KitGroup& other = theirs[j];
                if (!same_condition(one.when, other.when, one.when_text.empty(), other.when_text.empty())) continue;
                if (!((one.rises() && other.rises()) || (one.falls() && other.falls()))) continue;
                add("group-twice", arc, one.group(), one.when,
                    "kit groups at lines " + std::to_string(one.line) + " and " + std::to_string(other.line) + " (" + one.type + ", " +
                        other.type + ") share a condition and an edge");
            }
        }

        std::vector<bool> matched(theirs.size(), false);
        for (const FoundGroup& group : ours) {
            bool any = false, rise = false, fall = false;
            for (std::size_t k = 0; k < theirs.size(); ++k) {
                const KitGroup& kit = theirs[k];
                if (!same_condition(group.when, kit.when, group.when_text.empty(), kit.when_text.empty())) continue;
                any = true;
                rise = rise || kit.rises();
                fall = fall || kit.falls();
                matched[k] = true;
                if (kit.sense == sense_name(group.sense)) continue;
                add("sense", arc, kit.group(), kit.when,
                    "epoch-arcs " + sense_name(group.sense) + ", kit " + (kit.sense.empty() ? "gives no timing_sense" : kit.sense) + " (" +
                        kit.type + ")");
            }
            if (!any)
                add("group-not-in-kit", arc, group.group(), group.when,
                    "epoch-arcs " + sense_name(group.sense) + ", kit has no " +
                        (group.when_text.empty() ? std::string("default group") : "group with this when"));
            else if (!rise || !fall)
                add("group-not-in-kit", arc, group.group(), group.when,
                    "epoch-arcs " + sense_name(group.sense) + " on both edges, kit has the " + (rise ? "rise" : "fall") +
                        " edge alone (" + (rise ? "combinational_rise" : "combinational_fall") + ")");
        }
        for (std::size_t k = 0; k < theirs.size(); ++k) {
            if (matched[k]) continue;
            const KitGroup& kit = theirs[k];
            add("group-not-discovered", arc, kit.group(), kit.when,
                "kit " + (kit.sense.empty() ? std::string("no timing_sense") : kit.sense) + " (" + kit.type +
                    "), epoch-arcs has no " + (kit.when_text.empty() ? std::string("default group") : "state with this when"));
        }
    }
};

// ---------------------------------------------------------------------------
// Differences file
// ---------------------------------------------------------------------------

enum class Field { none, output, arc, arc_and_group };

Field field_of(const std::string& kind) {
    if (kind == "pins") return Field::none;
    if (kind == "function") return Field::output;
    if (kind == "arc-not-in-kit" || kind == "arc-not-discovered" || kind == "timing-type") return Field::arc;
    return Field::arc_and_group;
}

bool has(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

}  // namespace

std::vector<Difference> compare_cell(const Discovery& found, const LibertyGroup& kit_cell) { return CellComparison(found, kit_cell).run(); }

std::vector<ListedDifference> read_differences(const std::string& text, const std::string& source, const CellLookup& lookup) {
    toml::table root;
    try {
        root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw Error(source + ":" + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
    }
    for (auto&& [key, value] : root)
        if (key.str() != "difference") throw Error(source + ": unknown table or key " + std::string(key.str()));

    std::vector<ListedDifference> listed;
    const toml::node* entries = root.get("difference");
    if (!entries) return listed;
    const toml::array* array = entries->as_array();
    if (!array) throw Error(source + ": difference must be an array of tables, [[difference]]");

    std::map<std::string, Discovery> cells;
    std::set<std::string> seen;
    for (const toml::node& node : *array) {
        std::string where = source + ":" + std::to_string(node.source().begin.line);
        const toml::table* table = node.as_table();
        if (!table) throw Error(where + ": a difference must be a table");

        ListedDifference entry;
        entry.where = where;
        std::map<std::string, std::string> fields;
        for (auto&& [key, value] : *table) {
            std::string name(key.str());
            if (name != "cell" && name != "kind" && name != "arc" && name != "group" && name != "reason")
                throw Error(where + ": unknown key " + name);
            auto string = value.value<std::string>();
            if (!string) throw Error(where + ": " + name + " must be a string");
            fields[name] = *string;
        }

        auto field_text = [&](const std::string& name) {
            auto found = fields.find(name);
            return found == fields.end() ? std::string() : trim(found->second);
        };

        // cell, kind and reason
        entry.cell = field_text("cell");
        entry.kind = field_text("kind");
        entry.reason = field_text("reason");
        if (entry.cell.empty()) throw Error(where + ": the difference names no cell");
        if (!has(difference_kinds(), entry.kind)) {
            std::string kinds;
            for (const std::string& kind : difference_kinds()) kinds += (kinds.empty() ? "" : ", ") + kind;
            throw Error(where + ": unknown kind \"" + entry.kind + "\" (kinds: " + kinds + ")");
        }
        if (entry.reason.empty()) throw Error(where + ": " + entry.cell + " " + entry.kind + " has no reason");

        auto known = cells.find(entry.cell);
        if (known == cells.end()) {
            try {
                known = cells.emplace(entry.cell, lookup(entry.cell)).first;
            } catch (const Error& error) {
                throw Error(where + ": cell " + entry.cell + " is not in the kit netlist (" + error.what() + ")");
            }
        }
        const Discovery& found = known->second;
        auto pin_of_cell = [&](const std::string& pin) { return has(found.inputs, pin) || has(found.outputs, pin); };

        // arc or output pin
        Field field = field_of(entry.kind);
        entry.arc = field_text("arc");
        entry.group = field_text("group");
        if (field == Field::none && fields.count("arc")) throw Error(where + ": kind " + entry.kind + " takes no arc");
        if (field == Field::output) {
            if (entry.arc.empty()) throw Error(where + ": kind function needs arc, the output pin");
            if (!has(found.outputs, entry.arc))
                throw Error(where + ": " + entry.cell + " has no output pin " + entry.arc + " (outputs " + listing(found.outputs) + ")");
        }
        if (field == Field::arc || field == Field::arc_and_group) {
            std::size_t arrow = entry.arc.find("->");
            std::string related = arrow == std::string::npos ? "" : trim(entry.arc.substr(0, arrow));
            std::string output = arrow == std::string::npos ? "" : trim(entry.arc.substr(arrow + 2));
            if (related.empty() || output.empty()) throw Error(where + ": arc must read RELATED->OUTPUT, not \"" + entry.arc + "\"");
            if (!pin_of_cell(related)) throw Error(where + ": " + entry.cell + " has no pin " + related);
            if (!has(found.outputs, output)) throw Error(where + ": " + entry.cell + " has no output pin " + output);
            entry.arc = arc_name(related, output);
        }

        // group, as default or a when over the cell's inputs
        if (field != Field::arc_and_group && fields.count("group")) throw Error(where + ": kind " + entry.kind + " takes no group");
        if (field == Field::arc_and_group) {
            if (entry.group.empty()) throw Error(where + ": kind " + entry.kind + " needs group, a when or default");
            if (entry.group != "default") entry.when = expression_table(entry.group, found.inputs, where + ": " + entry.cell + " group");
        }

        std::ostringstream key;
        key << entry.cell << '|' << entry.kind << '|' << entry.arc << '|';
        if (entry.group == "default") key << "default";
        for (bool bit : entry.when) key << bit;
        if (!seen.insert(key.str()).second) throw Error(where + ": " + entry.cell + " " + entry.kind + " " + entry.arc + " is listed twice");
        listed.push_back(entry);
    }
    return listed;
}

KitReview review_differences(std::vector<ComparedCell> cells, const std::vector<ListedDifference>& listed) {
    KitReview review;
    for (ComparedCell& cell : cells) {
        std::vector<bool> used(listed.size(), false);
        for (Difference& difference : cell.differences) {
            ++review.differences;
            for (std::size_t k = 0; k < listed.size(); ++k) {
                const ListedDifference& entry = listed[k];
                if (entry.cell != cell.base || entry.kind != difference.kind || entry.arc != difference.arc) continue;
                bool group = entry.group == "default" ? difference.group == "default"
                                                      : difference.group != "default" && entry.when == difference.when;
                if (!group) continue;
                difference.entry = static_cast<int>(k);
                used[k] = true;
                break;
            }
            if (difference.entry < 0) ++review.unlisted;
        }
        for (std::size_t k = 0; k < listed.size(); ++k)
            if (listed[k].cell == cell.base && !used[k]) review.stale.push_back(StaleEntry{static_cast<int>(k), cell.cell});
    }
    review.cells = std::move(cells);
    return review;
}

}  // namespace epoch
