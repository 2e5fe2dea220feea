// ---------------------------------------------------------------------------
// process.cpp  one external program run in a folder of its own
// ---------------------------------------------------------------------------
#include "base/process.h"

#include <sys/resource.h>
#include <sys/wait.h>
#include <fcntl.h>
#include <unistd.h>

#include <cstdlib>

#include "base/error.h"

namespace epoch {

int run_logged(const std::vector<std::string>& argv, const std::string& folder, const std::string& log,
               const std::vector<std::pair<std::string, std::string>>& environment, const std::string& what, double* cpu_seconds) {
    if (argv.empty()) throw Error(what + ": no program to run");
    pid_t child = fork();
    if (child < 0) throw Error("fork failed for " + what);
    if (child == 0) {
        if (chdir(folder.c_str()) != 0) _exit(126);
        int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0) _exit(126);
        dup2(out, 1);
        dup2(out, 2);
        for (const auto& [name, value] : environment) setenv(name.c_str(), value.c_str(), 1);
        std::vector<char*> words;
        for (const std::string& word : argv) words.push_back(const_cast<char*>(word.c_str()));
        words.push_back(nullptr);
        execvp(words.front(), words.data());
        _exit(127);
    }
    int status = 0;
    struct rusage usage {};
    if (wait4(child, &status, 0, &usage) < 0) throw Error("wait4 failed for " + what);
    if (cpu_seconds)
        *cpu_seconds += usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    if (!WIFEXITED(status)) throw Error(what + ": " + argv.front() + " ended on a signal; see " + folder + "/" + log);
    if (WEXITSTATUS(status) == 127) throw Error(what + ": " + argv.front() + " could not be started");
    if (WEXITSTATUS(status) == 126) throw Error(what + ": " + folder + " or its log could not be opened");
    return WEXITSTATUS(status);
}

}  // namespace epoch
