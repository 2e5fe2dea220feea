// ---------------------------------------------------------------------------
// mapping_flow.cpp  the design of [mapping] on each written library of a set
// (architecture 10.4)
// ---------------------------------------------------------------------------
#include "flow/mapping_flow.h"

#include <algorithm>
#include <filesystem>

#include "base/error.h"

namespace epoch {

std::vector<std::pair<std::string, std::string>> mapping_libraries(const CellSet& set) {
    std::vector<std::pair<std::string, std::string>> libraries;
    for (const std::string& flavour : set.flavours)
        for (const std::string& corner : set.corners_of_flavour(flavour)) libraries.emplace_back(flavour, corner);
    return libraries;
}

MappingResult mapping_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner) {
    MappingCase mapping_case;
    mapping_case.label = "mapping onto " + flavour + " at " + corner;
    mapping_case.liberty = library_target(paths, flavour, corner).path;
    mapping_case.rtl = paths.synth + "/" + config.mapping.top + ".v";
    mapping_case.top = config.mapping.top;
    mapping_case.abc_script = config.mapping.abc_script;
    mapping_case.slew = config.mapping.input_slew;
    mapping_case.load = config.mapping.output_load;
    mapping_case.scripts = {paths.synth + "/map.tcl", paths.synth + "/prove.tcl", paths.sta + "/longest_path.tcl"};
    if (!std::filesystem::exists(mapping_case.liberty)) throw Error("the mapping needs the written library " + mapping_case.liberty);

    MappingResult result = run_mapping(mapping_case, paths.build + "/checks/mapping/" + corner + "/" + flavour);
    result.flavour = flavour;
    result.corner = corner;
    return result;
}

MappingVerdict mapping_verdict(const MappingResult& result, const std::vector<PendingRow>& rows) {
    std::string key = mapping_key(result.flavour, result.corner);
    auto row = std::find_if(rows.begin(), rows.end(), [&](const PendingRow& each) { return each.key == key; });
    bool listed = row != rows.end();
    if (!result.mapped()) {
        if (!listed) return {false, "ABC could not map (" + result.log.abc_error + ") and no row " + key + " stands in the open items"};
        if (row->reason.find(result.log.abc_error) == std::string::npos)
            return {false, "ABC could not map, but the reason of " + key + " does not give ABC's message '" + result.log.abc_error + "'"};
        return {true, "ABC could not map, which stands in the open items as " + key};
    }
    if (!result.proof.equal) return {false, "the mapped netlist differs from its RTL"};
    if (listed) return {false, "the mapping is made and proved, so its row " + key + " must go"};
    return {true, "mapped and proved equal"};
}

std::vector<std::string> stray_mapping_rows(const Config& config, const std::vector<PendingRow>& rows) {
    std::vector<std::string> stray;
    for (const PendingRow& row : rows) {
        if (row.name != "epoch-arcs" || row.check != "mapping") continue;
        bool known = false;
        for (const CellSet* set : {&config.sample, &config.release})
            for (const auto& [flavour, corner] : mapping_libraries(*set)) known = known || row.item == flavour + "/" + corner;
        if (!known) stray.push_back(row.key);
    }
    return stray;
}

}  // namespace epoch
