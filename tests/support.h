// ---------------------------------------------------------------------------
// support.h  shared helpers for the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"

namespace epoch::support {

inline std::string source_dir() { return EPOCH_SOURCE_DIR; }

inline std::string kit_netlist(const std::string& flavour) { return expand_environment("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_" + flavour + ".sp"); }

inline std::string kit_models() { return expand_environment("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"); }

inline std::string kit_osdi() { return expand_environment("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"); }

inline std::string kit_liberty(const std::string& family, const std::string& vt, const std::string& date) {
    return expand_environment("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_" + family + "_" + vt + "_TT_nldm_" + date + ".lib.gz");
}

// an empty folder of its own under this build tree, so that two checkouts
// testing on one machine never share run folders
inline std::string scratch(const std::string& name) {
    std::filesystem::path folder = std::filesystem::path(EPOCH_BINARY_DIR) / "test-scratch" / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

inline std::string join_lines(const std::vector<std::string>& rows) {
    std::string text;
    for (const std::string& row : rows) text += row + "\n";
    return text;
}

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// how often part stands in text, overlaps counted
inline size_t count_of(const std::string& text, const std::string& part) {
    size_t count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

// the project's configuration with texts replaced, each of text it holds,
// loaded from the scratch folder named
inline Config load_project_edited(const std::string& folder, const std::vector<std::pair<std::string, std::string>>& edits) {
    std::string text = read_file(source_dir() + "/config/asap7.toml");
    for (const auto& [from, to] : edits) {
        size_t at = text.find(from);
        if (at == std::string::npos) throw std::runtime_error("the configuration has no '" + from + "'");
        text.replace(at, from.size(), to);
    }
    std::string path = scratch(folder) + "/asap7.toml";
    write_file_atomic(path, text);
    return Config::load(path);
}

// the message of the epoch::Error that body throws
template <typename Body>
std::string failure_of(Body&& body) {
    try {
        body();
    } catch (const epoch::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no epoch::Error was thrown";
    return {};
}

}  // namespace epoch::support
