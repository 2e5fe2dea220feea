// ---------------------------------------------------------------------------
// support.h  shared helpers for the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <cstdlib>
#include <filesystem>
#include <string>

#include "base/text.h"

namespace epoch::support {

inline std::string source_dir() { return EPOCH_SOURCE_DIR; }

inline std::string kit_netlist(const std::string& flavour) { return expand_environment("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_" + flavour + ".sp"); }

inline std::string kit_models() { return expand_environment("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"); }

inline std::string kit_osdi() { return expand_environment("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"); }

inline std::string kit_liberty(const std::string& family, const std::string& vt, const std::string& date) {
    return expand_environment("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_" + family + "_" + vt + "_TT_nldm_" + date + ".lib.gz");
}

// an empty folder of its own under the temporary directory
inline std::string scratch(const std::string& name) {
    std::filesystem::path folder = std::filesystem::temp_directory_path() / ("epoch-arcs-test-" + name);
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

}  // namespace epoch::support
