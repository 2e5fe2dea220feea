// ---------------------------------------------------------------------------
// process.h  one external program run in a folder of its own
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace epoch {

// Runs argv in folder, its standard output and error both into the file
// log there, with the given variables added to its environment, and
// returns its exit status. A program that cannot be started or that ends
// on a signal is an error naming what. The child's user and system time
// (seconds) is added to cpu_seconds when it is given.
int run_logged(const std::vector<std::string>& argv, const std::string& folder, const std::string& log,
               const std::vector<std::pair<std::string, std::string>>& environment, const std::string& what,
               double* cpu_seconds = nullptr);

}  // namespace epoch
