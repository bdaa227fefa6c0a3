#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <string>
#include <vector>

#include "cli/options.h"
#include "helpers.h"

namespace {

using pinch::test_support::PinchOutcome;
using pinch::test_support::run_pinch;

void expect_failure_naming(const std::string& arguments, const std::vector<std::string>& names) {
    PinchOutcome outcome = run_pinch(arguments);
    EXPECT_NE(outcome.status, 0) << arguments;
    for (const auto& name : names)
        EXPECT_NE(outcome.text.find(name), std::string::npos) << arguments << " gave: " << outcome.text;
}

}

TEST(CommandLine, HelpListsEveryOption) {
    const std::vector<std::pair<std::string, std::vector<std::string>>> commands = {
        {"kit", {"--out", "--libraries", "--corners", "--cells", "--hd-plain", "--no-hd-plain"}},
        {"drive", {"--library", "--corner", "--kit", "--out", "--workers", "--cells", "--flavour", "--leave-out"}},
        {"stages", {"--library", "--flavour", "--cells", "--kit"}},
        {"study", {"--libraries", "--corners", "--cells", "--cases", "--ratios", "--slews", "--modes", "--forms",
                   "--segments", "--kit", "--fixture", "--out", "--workers", "--hd-flavour", "--cached-only",
                   "--export"}},
        {"report", {"--folders", "--out"}},
        {"model-sets", {"--libraries", "--cell", "--cells", "--slopes", "--setups", "--kit", "--out", "--workers"}},
        {"bench", {"--liberty", "--fixture", "--out", "--workers", "linear"}}};
    for (const auto& [command, options] : commands) {
        PinchOutcome outcome = run_pinch(command + " --help");
        EXPECT_EQ(outcome.status, 0) << command;
        for (const auto& option : options)
            EXPECT_NE(outcome.text.find(option), std::string::npos) << command << " --help lacks " << option;
    }
    PinchOutcome top = run_pinch("--help");
    EXPECT_EQ(top.status, 0);
    for (const char* command : {"kit", "drive", "stages", "study", "report", "model-sets", "bench"})
        EXPECT_NE(top.text.find(command), std::string::npos) << command;
}

TEST(CommandLine, HelpGivesDefaultsAndUnits) {
    PinchOutcome outcome = run_pinch("study --help");
    EXPECT_NE(outcome.text.find("[0,100,200,400]"), std::string::npos);
    EXPECT_NE(outcome.text.find("(ps)"), std::string::npos);
    EXPECT_NE(outcome.text.find("[0.25,0.55,1,1.82,4]"), std::string::npos);
    EXPECT_NE(outcome.text.find("[20]"), std::string::npos);
}

TEST(CommandLine, UnknownOptionIsNamed) {
    expect_failure_naming("drive --cels nand2_2", {"--cels"});
    expect_failure_naming("study --slew 100", {"--slew"});
}

TEST(CommandLine, MissingValueIsNamed) {
    expect_failure_naming("drive --workers", {"--workers"});
    expect_failure_naming("study --cells", {"--cells"});
}

TEST(CommandLine, NonNumericValueIsNamed) {
    expect_failure_naming("drive --workers four", {"--workers", "four"});
    expect_failure_naming("study --slews 100,fast", {"--slews", "fast"});
    expect_failure_naming("study --cases x", {"--cases", "'x'"});
    expect_failure_naming("study --segments 1.5", {"--segments", "1.5"});
}

TEST(CommandLine, ValuesJustPastTheirLimitsFail) {
    expect_failure_naming("drive --workers 0", {"--workers", "0"});
    expect_failure_naming("study --segments 0", {"--segments"});
    expect_failure_naming("study --slews -1", {"--slews", "-1"});
    expect_failure_naming("study --ratios 0", {"--ratios"});
    expect_failure_naming("study --cases 5", {"--cases", "5"});
    expect_failure_naming("study --cases 0", {"--cases", "0"});
    expect_failure_naming("bench linear --workers 0", {"--workers", "0"});
}

TEST(CommandLine, UnknownNamesAreNamed) {
    expect_failure_naming("drive --library nokit", {"--library", "nokit"});
    expect_failure_naming("kit --libraries hd,nokit", {"--libraries", "nokit"});
    expect_failure_naming("drive --cells buf_8,nocell", {"--cells", "nocell"});
    expect_failure_naming("drive --library nokit --cells nand2_2,o21ai_2", {"--library", "nokit"});
    expect_failure_naming("study --libraries hd,nokit --cells nand2_2", {"--libraries", "nokit"});
    expect_failure_naming("study --cells nocell", {"--cells", "nocell"});
    // hd ships this corner and hdll does not; the project characterises neither there
    expect_failure_naming("drive --library hdll --corner ff_n40C_1v95", {"--corner", "ff_n40C_1v95"});
    expect_failure_naming("study --corners tt_025C_1v80,tt_100C_1v80", {"--corners", "tt_100C_1v80"});
    expect_failure_naming("study --modes same,crossed", {"--modes", "crossed"});
    expect_failure_naming("study --forms T", {"--forms", "T"});
    expect_failure_naming("drive --flavour hd_flat", {"--flavour", "hd_flat"});
    expect_failure_naming("drive --library hdll --flavour hd_plain", {"hd_plain", "hdll"});
    expect_failure_naming("model-sets --cell nocell", {"--cell", "nocell"});
    expect_failure_naming("model-sets --cells buf_8,nand2_2", {"one cell", "2"});
    expect_failure_naming("model-sets --slopes --setups ss_n40C_1v44:combined", {"ss_n40C_1v44:combined"});
    expect_failure_naming("model-sets --setups ss_n40C_1v44:nomodels", {"--setups", "nomodels"});
    expect_failure_naming("model-sets --setups ss_n40C_1v44:discrete:1.4x", {"--setups", "1.4x"});
    expect_failure_naming("model-sets --corner ss_n40C_1v44", {"--corner"});
    expect_failure_naming("nostage", {"nostage"});
    expect_failure_naming("bench nobench", {"bench", "nobench"});
    expect_failure_naming("bench", {"bench", "required"});
}

TEST(CommandLine, MissingFilesAreNamed) {
    expect_failure_naming("drive --leave-out tests/cases/no_such_pending", {"--leave-out", "no_such_pending"});
    expect_failure_naming("study --fixture tests/fixtures/no_such_paper.txt", {"--fixture", "no_such_paper.txt"});
    expect_failure_naming("drive --kit build/no_such_kit", {"no_such_kit"});
    expect_failure_naming("report --folders build/no_such_folder", {"no_such_folder"});
    expect_failure_naming("bench linear --liberty build/no_such_liberty", {"--liberty", "no_such_liberty"});
    expect_failure_naming("bench linear --fixture tests/fixtures/no_such_paper.txt", {"--fixture", "no_such_paper"});
}

TEST(CommandLine, SubcommandIsRequired) {
    PinchOutcome outcome = run_pinch("");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.text.find("subcommand"), std::string::npos);
}

TEST(CommandLine, BoundsTakeTheirEdgeValue) {
    std::string least = "1", zero = "0", nothing = "", unparsed = "one";
    EXPECT_TRUE(pinch::cli::at_least(1)(least).empty());
    EXPECT_FALSE(pinch::cli::at_least(2)(least).empty());
    EXPECT_TRUE(pinch::cli::at_least(0.0)(zero).empty());
    EXPECT_FALSE(pinch::cli::above(0.0)(zero).empty());
    EXPECT_FALSE(pinch::cli::at_least(0.0)(nothing).empty());
    EXPECT_NE(pinch::cli::at_least(1)(unparsed).find("'one' is not a number"), std::string::npos);
}
