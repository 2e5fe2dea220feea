// ---------------------------------------------------------------------------
// test_process.cpp  one external program run in a folder of its own
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "base/error.h"
#include "base/process.h"
#include "base/text.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

TEST(Process, StatusLogAndEnvironmentReachTheCaller) {
    std::string folder = support::scratch("process");
    int status = run_logged({"sh", "-c", "echo out $EPOCH_TEST_WORD; echo err >&2; exit 3"}, folder, "run.log", {{"EPOCH_TEST_WORD", "seen"}},
                            "shell");
    EXPECT_EQ(status, 3);
    std::string log = read_file(folder + "/run.log");
    EXPECT_TRUE(contains(log, "out seen")) << log;
    EXPECT_TRUE(contains(log, "err")) << log;
    EXPECT_EQ(run_logged({"sh", "-c", "exit 0"}, folder, "run.log", {}, "shell"), 0);
}

TEST(Process, MissingProgramFolderOrSignalFails) {
    std::string folder = support::scratch("process-missing");
    EXPECT_TRUE(contains(failure_of([&] { run_logged({"epoch-no-such-program"}, folder, "run.log", {}, "missing"); }), "could not be started"));
    EXPECT_TRUE(contains(failure_of([&] { run_logged({"sh", "-c", "true"}, folder + "/nowhere", "run.log", {}, "folder"); }),
                         "could not be opened"));
    EXPECT_TRUE(contains(failure_of([&] { run_logged({"sh", "-c", "kill -9 $$"}, folder, "run.log", {}, "signal"); }), "ended on a signal"));
    EXPECT_THROW(run_logged({}, folder, "run.log", {}, "empty"), Error);
}
