#include <gtest/gtest.h>

#include <fcntl.h>
#include <stdlib.h>
#include <sys/file.h>
#include <unistd.h>

#include <array>
#include <chrono>
#include <cstdio>
#include <fstream>
#include <future>
#include <string>
#include <vector>

#include "cli/outputs.h"
#include "couple/linear_bench.h"
#include "helpers.h"
#include "kit/liberty.h"

namespace fs = std::filesystem;
using namespace pinch;

namespace {

using pinch::test_support::PinchOutcome;
using pinch::test_support::run_pinch;

fs::path fresh_folder() {
    std::string name = (fs::temp_directory_path() / "pinch_outputs_XXXXXX").string();
    std::vector<char> buffer(name.begin(), name.end());
    buffer.push_back('\0');
    if (!::mkdtemp(buffer.data()))
        throw std::runtime_error("cannot make a folder from " + name);
    return fs::path(buffer.data());
}

// a folder with a regular file in it, under which no folder can be made, even by root
struct Scratch {
    fs::path folder = fresh_folder();
    fs::path file = folder / "plain_file";
    Scratch() { std::ofstream(file) << "in the way\n"; }
    ~Scratch() { fs::remove_all(folder); }
};

// ngspice and magic stand-ins that note every call and fail
struct Stubs {
    Scratch scratch;
    fs::path bin = scratch.folder / "bin";
    fs::path calls = scratch.folder / "calls";
    Stubs() {
        fs::create_directories(bin);
        for (const char* tool : {"ngspice", "magic"}) {
            fs::path path = bin / tool;
            std::ofstream(path) << "#!/bin/sh\necho \"" << tool << " $*\" >> '" << calls.string() << "'\nexit 1\n";
            fs::permissions(path, fs::perms::owner_all);
        }
    }
    bool called() const { return fs::exists(calls); }
};

std::vector<fs::path> entries(const fs::path& folder) {
    std::vector<fs::path> found;
    for (const auto& entry : fs::directory_iterator(folder))
        found.push_back(entry.path());
    return found;
}

}

TEST(OutputCheck, WritableFileLeavesNothingBehind) {
    Scratch scratch;
    fs::path out = scratch.folder / "made" / "deeper" / "table.csv";
    EXPECT_NO_THROW(cli::check_output(out));
    EXPECT_TRUE(fs::is_directory(out.parent_path()));
    EXPECT_TRUE(entries(out.parent_path()).empty());
    EXPECT_NO_THROW(cli::check_output_folder(scratch.folder / "kit"));
    EXPECT_TRUE(entries(scratch.folder / "kit").empty());
}

TEST(OutputCheck, ExistingFileIsLeftAsItIs) {
    Scratch scratch;
    EXPECT_NO_THROW(cli::check_output(scratch.file));
    EXPECT_EQ(kit::read_text(scratch.file), "in the way\n");
    EXPECT_EQ(entries(scratch.folder).size(), 1u);
}

TEST(OutputCheck, UnwritablePathsFailNamingThem) {
    Scratch scratch;
    for (const fs::path& out : {scratch.file / "table.csv", scratch.file / "sub" / "table.csv"}) {
        std::string message = test_support::message_of([&] { cli::check_output(out); });
        EXPECT_NE(message.find(out.string()), std::string::npos) << message;
    }
    std::string folder = test_support::message_of([&] { cli::check_output_folder(scratch.file); });
    EXPECT_NE(folder.find(scratch.file.string()), std::string::npos) << folder;
    std::string below = test_support::message_of([&] { cli::check_output_folder(scratch.file / "kit"); });
    EXPECT_NE(below.find((scratch.file / "kit").string()), std::string::npos) << below;
    std::string taken = test_support::message_of([&] { cli::check_output(scratch.folder); });
    EXPECT_NE(taken.find("is a folder"), std::string::npos) << taken;
    EXPECT_FALSE(test_support::message_of([&] { cli::check_output(scratch.folder / "sub" / ""); }).empty());
}

// the stubs must be what pinch starts, or the tests below would prove nothing
TEST(OutputCheck, StubNgspiceIsWhatPinchStarts) {
    Stubs stubs;
    PinchOutcome outcome = run_pinch("drive --kit " + (stubs.scratch.folder / "no_kit").string() + " --out " +
                                    (stubs.scratch.folder / "drive" / "hd.lib").string(),
                                stubs.bin);
    EXPECT_NE(outcome.status, 0);
    EXPECT_TRUE(stubs.called()) << outcome.text;
}

TEST(OutputCheck, EveryStageFailsBeforeItsWork) {
    Stubs stubs;
    fs::path under = stubs.scratch.file;
    const std::vector<std::pair<std::string, fs::path>> runs = {
        {"kit --out ", under / "kit"},
        {"drive --library hd --corner ss_n40C_1v44 --cells buf_8 --out ", under / "hd.lib"},
        {"drive --leave-out signoff/pending --out ", under / "sub" / "hd.lib"},
        {"study --out ", under / "results.csv"},
        {"study --export ", under / "jobs.txt"},
        {"report --out ", under / "driver_resistance.md"},
        {"report --paper --out ", under / "paper_tables.md"},
        {"model-sets --out ", under / "ss_model_sets.md"},
        {"model-sets --slopes --cells buf_8 --out ", under / "ff_slew_slopes.md"},
        {"bench linear --out ", under / "linear.csv"}};
    for (const auto& [command, out] : runs) {
        PinchOutcome outcome = run_pinch(command + out.string(), stubs.bin);
        EXPECT_NE(outcome.status, 0) << command;
        EXPECT_NE(outcome.text.find(out.string()), std::string::npos) << command << " gave: " << outcome.text;
        EXPECT_FALSE(stubs.called()) << command << " started a tool: " << kit::read_text(stubs.calls);
    }
}

TEST(OutputCheck, MistypedLeaveOutFailsBeforeNgspice) {
    Stubs stubs;
    const std::vector<std::pair<std::string, std::vector<std::string>>> lists = {
        {"tests/cases/pending_mistyped_cell", {"line 3", "sky130_fd_sc_hd__o21ai2/ff_100C_1v95/present"}},
        {"tests/cases/pending_junk_line", {"line 2", "tables, median, bound 10%"}}};
    for (const auto& [list, named] : lists) {
        fs::path out = stubs.scratch.folder / "drive" / "hd.lib";
        PinchOutcome outcome = run_pinch("drive --library hd --corner ff_100C_1v95 --cells nand2_2 --leave-out " + list +
                                        " --out " + out.string(),
                                    stubs.bin);
        EXPECT_NE(outcome.status, 0) << list;
        EXPECT_NE(outcome.text.find(list), std::string::npos) << outcome.text;
        for (const auto& name : named)
            EXPECT_NE(outcome.text.find(name), std::string::npos) << list << " gave: " << outcome.text;
        EXPECT_FALSE(stubs.called()) << list << " started a tool: " << kit::read_text(stubs.calls);
        EXPECT_FALSE(fs::exists(out));
    }
}

TEST(LinearBenchLock, FailedBenchLeavesNothingBesideItsOutput) {
    Stubs stubs;
    fs::path empty = stubs.scratch.folder / "no_liberty";
    fs::create_directories(empty);
    fs::path out = stubs.scratch.folder / "bench" / "linear.csv";
    PinchOutcome outcome = run_pinch("bench linear --liberty " + empty.string() + " --out " + out.string(), stubs.bin);
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.text.find("holds no Liberty file"), std::string::npos) << outcome.text;
    ASSERT_TRUE(fs::is_directory(out.parent_path()));
    EXPECT_TRUE(entries(out.parent_path()).empty());
    EXPECT_TRUE(fs::exists(couple::linear_bench_lock));
}

TEST(LinearBenchLock, BenchWaitsWhileAnotherHoldsTheLock) {
    Stubs stubs;
    fs::path empty = stubs.scratch.folder / "no_liberty";
    fs::create_directories(empty);
    fs::create_directories(couple::linear_bench_lock.parent_path());
    int descriptor = ::open(couple::linear_bench_lock.c_str(), O_RDWR | O_CREAT, 0644);
    ASSERT_GE(descriptor, 0);
    ASSERT_EQ(::flock(descriptor, LOCK_EX), 0);

    std::string arguments = "bench linear --liberty " + empty.string() + " --out " +
                            (stubs.scratch.folder / "bench" / "linear.csv").string();
    auto bench = std::async(std::launch::async, [&] { return run_pinch(arguments, stubs.bin); });
    bool waited = bench.wait_for(std::chrono::seconds(2)) == std::future_status::timeout;
    ::flock(descriptor, LOCK_UN);
    ::close(descriptor);
    PinchOutcome outcome = bench.get();
    EXPECT_TRUE(waited) << "the bench ran while the lock was held: " << outcome.text;
    EXPECT_NE(outcome.text.find("holds no Liberty file"), std::string::npos) << outcome.text;
}
