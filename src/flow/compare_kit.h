// ---------------------------------------------------------------------------
// compare_kit.h  the compare-kit subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "base/config.h"

namespace epoch {

// Compares discovery with the shipped TT Liberty for every cell and flavour
// and prints the outcome; 0 when every difference is listed and no entry of
// the differences file is stale, 1 otherwise.
int compare_kit(const Config& config, const std::vector<std::string>& cells, const std::vector<std::string>& flavours,
                const std::string& differences_path, std::ostream& out);

}  // namespace epoch
