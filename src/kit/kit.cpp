// ---------------------------------------------------------------------------
// kit.cpp  header values and index grids of the shipped Liberty
// ---------------------------------------------------------------------------
#include "kit/kit.h"

#include <cctype>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

double unit_scale(const std::string& text, const std::string& where) {
    std::string word = lower(trim(text));
    size_t end = 0;
    while (end < word.size() && (std::isdigit(static_cast<unsigned char>(word[end])) || word[end] == '.')) ++end;
    double count = 1;
    if (end > 0 && !parse_number(word.substr(0, end), count)) throw Error(where + ": unreadable unit " + text);
    std::string rest = word.substr(end);
    static const std::vector<std::pair<std::string, double>> prefixes = {
        {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3}, {"", 1}};
    for (const std::string unit : {"s", "f", "v", "a", "w", "ohm"}) {
        if (!ends_with(rest, unit)) continue;
        std::string prefix = rest.substr(0, rest.size() - unit.size());
        if (unit == "f" && prefix.empty()) continue;  // "ff" is femto-farad, read below
        for (auto& [name, scale] : prefixes)
            if (prefix == name) return count * scale;
    }
    if (rest == "ff") return count * 1e-15;
    if (rest == "pf") return count * 1e-12;
    throw Error(where + ": unreadable unit " + text);
}

namespace {

double number_attribute(const LibertyGroup& group, const std::string& name, const std::string& source) {
    const std::string* text = group.attribute(name);
    if (!text) throw Error(source + ": the header has no " + name);
    double value = 0;
    if (!parse_number(*text, value)) throw Error(source + ": " + name + " is not a number: " + *text);
    return value;
}

std::string string_attribute(const LibertyGroup& group, const std::string& name, const std::string& source) {
    const std::string* text = group.attribute(name);
    if (!text) throw Error(source + ": the header has no " + name);
    return *text;
}

}  // namespace

LibraryHeader read_header(const LibertyGroup& library, const std::string& source) {
    LibraryHeader header;
    header.time_unit = string_attribute(library, "time_unit", source);
    header.voltage_unit = string_attribute(library, "voltage_unit", source);
    header.current_unit = string_attribute(library, "current_unit", source);
    header.pulling_resistance_unit = string_attribute(library, "pulling_resistance_unit", source);
    header.leakage_power_unit = string_attribute(library, "leakage_power_unit", source);
    const auto* load = library.complex_attribute("capacitive_load_unit");
    if (!load || load->size() != 2) throw Error(source + ": the header has no capacitive_load_unit (n, unit)");
    header.capacitive_load_unit = *load;
    header.time_scale = unit_scale(header.time_unit, source);
    double count = 0;
    if (!parse_number((*load)[0], count)) throw Error(source + ": unreadable capacitive_load_unit");
    header.capacitance_scale = count * unit_scale((*load)[1], source);

    header.input_threshold_rise = number_attribute(library, "input_threshold_pct_rise", source);
    header.input_threshold_fall = number_attribute(library, "input_threshold_pct_fall", source);
    header.output_threshold_rise = number_attribute(library, "output_threshold_pct_rise", source);
    header.output_threshold_fall = number_attribute(library, "output_threshold_pct_fall", source);
    header.slew_lower_rise = number_attribute(library, "slew_lower_threshold_pct_rise", source);
    header.slew_lower_fall = number_attribute(library, "slew_lower_threshold_pct_fall", source);
    header.slew_upper_rise = number_attribute(library, "slew_upper_threshold_pct_rise", source);
    header.slew_upper_fall = number_attribute(library, "slew_upper_threshold_pct_fall", source);
    header.slew_derate = number_attribute(library, "slew_derate_from_library", source);
    header.nom_voltage = number_attribute(library, "nom_voltage", source);
    header.nom_temperature = number_attribute(library, "nom_temperature", source);
    header.nom_process = number_attribute(library, "nom_process", source);

    // the delay template: the lu_table_template over input slew and output load
    for (const LibertyGroup* group : library.children("lu_table_template")) {
        const std::string* one = group->attribute("variable_1");
        const std::string* two = group->attribute("variable_2");
        if (!one || !two || *one != "input_net_transition" || *two != "total_output_net_capacitance") continue;
        header.delay_template = group->name();
        header.variable_1 = *one;
        header.variable_2 = *two;
        const auto* index_1 = group->complex_attribute("index_1");
        const auto* index_2 = group->complex_attribute("index_2");
        if (!index_1 || !index_2 || index_1->size() != 1 || index_2->size() != 1)
            throw Error(source + ": template " + group->name() + " has no index_1 and index_2");
        header.template_index_1 = liberty_numbers((*index_1)[0], source);
        header.template_index_2 = liberty_numbers((*index_2)[0], source);
        break;
    }
    if (header.delay_template.empty()) throw Error(source + ": no delay template over input_net_transition and load");
    return header;
}

KitLibrary KitLibrary::load(const std::vector<std::string>& paths, const std::set<std::string>& cells, const std::string& process) {
    KitLibrary kit;
    kit.process_ = process;
    if (paths.empty()) throw Error("no shipped Liberty file was given");
    bool first = true;
    for (const std::string& path : paths) {
        std::string text = ends_with(path, ".gz") ? read_gzip(path) : read_file(path);
        LibertyGroup library = parse_liberty(text, path, [&](const std::string& kind, const std::vector<std::string>& args) {
            return kind != "cell" || (!args.empty() && cells.count(args.front()));
        });
        LibraryHeader header = read_header(library, path);
        if (first) kit.header_ = header;
        else if (header.time_unit != kit.header_.time_unit || header.capacitive_load_unit != kit.header_.capacitive_load_unit ||
                 header.nom_voltage != kit.header_.nom_voltage || header.nom_temperature != kit.header_.nom_temperature)
            throw Error(path + ": its units, nom_voltage or nom_temperature differ from " + paths.front());
        first = false;
        for (LibertyGroup& group : library.groups) {
            if (group.kind != "cell") continue;
            std::string name = group.name();
            if (kit.cells_.count(name)) throw Error(path + ": cell " + name + " is also in " + kit.source_[name]);
            kit.source_[name] = path;
            kit.cells_.emplace(name, std::move(group));
        }
    }
    return kit;
}

const LibertyGroup& KitLibrary::cell(const std::string& name) const {
    auto found = cells_.find(name);
    if (found == cells_.end()) throw Error("the shipped Liberty has no cell " + name);
    return found->second;
}

TableGrid KitLibrary::grid(const std::string& cell_name, const std::string& related, const std::string& output) const {
    const LibertyGroup& group = cell(cell_name);
    const std::string& source = source_.at(cell_name);
    auto from_table = [&](const LibertyGroup& table) {
        TableGrid grid;
        grid.template_name = table.name();
        const auto* index_1 = table.complex_attribute("index_1");
        const auto* index_2 = table.complex_attribute("index_2");
        if (!index_1 || !index_2 || index_1->size() != 1 || index_2->size() != 1)
            throw Error(source + ":" + std::to_string(table.line) + ": " + cell_name + " table without its own index_1 and index_2");
        grid.slews = liberty_numbers((*index_1)[0], source);
        grid.loads = liberty_numbers((*index_2)[0], source);
        return grid;
    };
    const LibertyGroup* first = nullptr;
    for (const LibertyGroup* pin : group.children("pin")) {
        for (const LibertyGroup* timing : pin->children("timing")) {
            for (const LibertyGroup* table : timing->children("cell_rise")) {
                const std::string* pin_of = timing->attribute("related_pin");
                if (!first) first = table;
                if (pin->name() == output && pin_of && *pin_of == related) return from_table(*table);
            }
        }
    }
    if (!first) throw Error(source + ": " + cell_name + " has no cell_rise table");
    return from_table(*first);
}

double lef_area(const std::string& lef_text, const std::string& cell, const std::string& source) {
    std::vector<std::string> words = split_words(lef_text);
    for (size_t k = 0; k + 1 < words.size(); ++k) {
        if (words[k] != "MACRO" || words[k + 1] != cell) continue;
        for (size_t j = k + 2; j + 3 < words.size(); ++j) {
            if (words[j] == "END" && words[j + 1] == cell) break;
            if (words[j] == "SIZE" && words[j + 2] == "BY") {
                double width = 0, height = 0;
                std::string last = words[j + 3];
                if (!last.empty() && last.back() == ';') last.pop_back();
                if (!parse_number(words[j + 1], width) || !parse_number(last, height))
                    throw Error(source + ": unreadable SIZE of " + cell);
                return width * height;
            }
        }
        throw Error(source + ": MACRO " + cell + " has no SIZE");
    }
    throw Error(source + ": no MACRO " + cell);
}

}  // namespace epoch
