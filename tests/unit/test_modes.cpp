#include <gtest/gtest.h>

#include "helpers.h"

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "couple/modes.h"
#include "couple/study_stage.h"
#include "drive/driver_table.h"
#include "drive/holding.h"

using namespace pinch::couple;
using pinch::test_support::message_of;

TEST(Modes, EdgeOfInvertingAndNonInvertingCells) {
    // buf_8 follows its input; an inverter and nand2 with B=1 invert it
    EXPECT_TRUE(input_edge("(A)", "A", {}, true));
    EXPECT_FALSE(input_edge("(A)", "A", {}, false));
    EXPECT_FALSE(input_edge("(!A)", "A", {}, true));
    EXPECT_TRUE(input_edge("(!A)", "A", {}, false));
    EXPECT_FALSE(input_edge("(!A) | (!B)", "A", {{"B", 1}}, true));
    EXPECT_TRUE(input_edge("(!A) | (!B)", "A", {{"B", 1}}, false));
    EXPECT_THROW(input_edge("(!A) | (!B)", "A", {{"B", 0}}, true), std::runtime_error);
}

TEST(Modes, WiresMoveAsTheModeSays) {
    for (const char* function : {"(A)", "(!A)"}) {
        for (bool rising : {true, false}) {
            auto same = mode_lines(Mode::same, function, "", {"A"}, "A", {}, {}, rising, "").front();
            EXPECT_EQ(same.victim.wire_rising, rising);
            EXPECT_EQ(same.aggressor.wire_rising, rising);
            auto opposite = mode_lines(Mode::opposite, function, "", {"A"}, "A", {}, {}, rising, "").front();
            EXPECT_EQ(opposite.aggressor.wire_rising, !rising);
            EXPECT_NE(opposite.victim.input_rising, opposite.aggressor.input_rising);
            auto quiet = mode_lines(Mode::quiet, function, "", {"A"}, "A", {}, {}, rising, "A=1").front();
            EXPECT_FALSE(quiet.aggressor.switching);
            EXPECT_EQ(quiet.aggressor.level, std::string(function) == "(A)" ? "high" : "low");
            EXPECT_EQ(quiet.aggressor.state, "A=1");
        }
    }
    auto low = mode_lines(Mode::glitch_low, "(!A)", "", {"A"}, "A", {}, {}, true, "").front();
    EXPECT_EQ(low.victim.state, "A=1");
    EXPECT_TRUE(low.aggressor.wire_rising);
    EXPECT_FALSE(low.aggressor.input_rising);
}

TEST(Modes, EveryHoldingStateOfTheVictimRuns) {
    // nand2 is held high by three vectors and low by one
    Levels side = {{"B", 1}};
    EXPECT_EQ(mode_lines(Mode::glitch_high, "(!A) | (!B)", "", {"A", "B"}, "A", side, side, true, "").size(), 3u);
    EXPECT_EQ(mode_lines(Mode::glitch_low, "(!A) | (!B)", "", {"A", "B"}, "A", side, side, true, "").size(), 1u);
}

TEST(Modes, EachWireEdgeTakesItsOwnSideState) {
    // o21ai_2's B1 characterised with A1=0 A2=1 for a rising output and A1=1 A2=0 for a falling one
    const char* function = "(!A1&!A2) | (!B1)";
    std::vector<std::string> inputs = {"A1", "A2", "B1"};
    Levels rise_side = {{"A1", 0}, {"A2", 1}}, fall_side = {{"A1", 1}, {"A2", 0}};
    for (bool rising : {true, false}) {
        auto opposite =
            mode_lines(Mode::opposite, function, "", inputs, "B1", rise_side, fall_side, rising, "").front();
        EXPECT_EQ(opposite.victim.held, rising ? rise_side : fall_side);
        EXPECT_EQ(opposite.aggressor.held, rising ? fall_side : rise_side);
        EXPECT_EQ(opposite.victim.input_rising, !rising);
    }
}

TEST(Modes, GlitchAggressorSwitchesInEverySideStateOfItsGroup) {
    // o21ai_2's B1 reaches Y at A1=0 A2=1, A1=1 A2=0 and A1=1 A2=1; Y is held low by three states, and within
    // each the aggressor switches in all three
    const char* function = "(!A1&!A2) | (!B1)";
    std::vector<std::string> inputs = {"A1", "A2", "B1"};
    Levels rise_side = {{"A1", 0}, {"A2", 1}}, fall_side = {{"A1", 1}, {"A2", 0}};
    std::vector<Levels> sides = {{{"A1", 0}, {"A2", 1}}, {{"A1", 1}, {"A2", 0}}, {{"A1", 1}, {"A2", 1}}};
    auto low = mode_lines(Mode::glitch_low, function, "", inputs, "B1", rise_side, fall_side, true, "");
    ASSERT_EQ(low.size(), 9u);
    for (size_t k = 0; k < low.size(); ++k) {
        EXPECT_EQ(low[k].victim.state, low[k - k % 3].victim.state);
        EXPECT_EQ(low[k].aggressor.held, sides[k % 3]);
        EXPECT_TRUE(low[k].aggressor.wire_rising);
        EXPECT_FALSE(low[k].aggressor.input_rising);
    }
    EXPECT_EQ(low.front().victim.state, "A1=0 A2=1 B1=1");
    EXPECT_EQ(low.back().victim.state, "A1=1 A2=1 B1=1");
    // held high by five states, the aggressor's wire falls
    auto high = mode_lines(Mode::glitch_high, function, "", inputs, "B1", rise_side, fall_side, true, "");
    ASSERT_EQ(high.size(), 15u);
    EXPECT_FALSE(high.front().aggressor.wire_rising);
    EXPECT_TRUE(high.front().aggressor.input_rising);
    // A1 has one state, so its glitch lines are the victim's holding states alone
    EXPECT_EQ(mode_lines(Mode::glitch_low, function, "", inputs, "A1", {{"A2", 0}, {"B1", 1}}, {{"A2", 0}, {"B1", 1}},
                         true, "")
                  .size(),
              3u);
    // the delay modes keep the characterised state
    auto same = mode_lines(Mode::same, function, "", inputs, "B1", rise_side, fall_side, false, "");
    ASSERT_EQ(same.size(), 1u);
    EXPECT_EQ(same.front().aggressor.held, fall_side);
    // a side state that is not written as the group's states are fails
    std::string message = message_of(
        [&] { mode_lines(Mode::glitch_low, function, "", inputs, "B1", {{"A2", 1}, {"A1", 0}}, fall_side, true, ""); });
    EXPECT_NE(message.find("the side state A2=1 A1=0 of B1 is no state of its negative_unate group"),
              std::string::npos)
        << message;
}

TEST(Modes, NamesReadBack) {
    for (Mode mode : all_modes)
        EXPECT_EQ(mode_from_name(mode_name(mode)), mode);
    EXPECT_THROW(mode_from_name("sideways"), std::runtime_error);
}

namespace {

const std::string o21ai = "sky130_fd_sc_hd__o21ai_2";
const std::string o21ai_function = "(!A1&!A2) | (!B1)";

std::vector<pinch::drive::HoldingState> o21ai_states() {
    return pinch::drive::holding_states(o21ai_function, "", {"A1", "A2", "B1"});
}

// every holding state of o21ai_2 at 1 kOhm but the ones given
std::vector<pinch::drive::DriverFigure> holding_figures(const std::map<std::string, double>& set) {
    std::vector<pinch::drive::DriverFigure> figures;
    figures.push_back({"hd", "tt_025C_1v80", "hd_extracted", o21ai, "switching", "A1->Y rise A2=0 B1=1", 9e3, "t"});
    for (const auto& state : o21ai_states()) {
        std::string item = state.level + " " + state.name();
        double ohms = set.count(item) ? set.at(item) : 1e3;
        figures.push_back({"hd", "tt_025C_1v80", "hd_extracted", o21ai, "holding", item, ohms, "t"});
    }
    return figures;
}

std::string case_path(const std::string& name) { return std::string(PINCH_ROOT) + "/tests/cases/" + name; }

}

TEST(QuietHolder, LargestResistanceInEitherOrder) {
    // the earlier state the weaker, then the later one
    auto earlier = weakest_holder(o21ai, o21ai_states(),
                                  holding_figures({{"high A1=0 A2=1 B1=0", 3e3}, {"low A1=1 A2=1 B1=1", 2e3}}), "t");
    EXPECT_EQ(earlier.level, "high");
    EXPECT_EQ(earlier.name(), "A1=0 A2=1 B1=0");
    auto later = weakest_holder(o21ai, o21ai_states(),
                                holding_figures({{"high A1=0 A2=1 B1=0", 2e3}, {"low A1=1 A2=1 B1=1", 3e3}}), "t");
    EXPECT_EQ(later.level, "low");
    EXPECT_EQ(later.name(), "A1=1 A2=1 B1=1");
}

TEST(QuietHolder, TieGoesToTheFirstHoldingState) {
    auto figures = holding_figures({{"high A1=0 A2=1 B1=0", 3e3}, {"low A1=1 A2=1 B1=1", 3e3}});
    // the table's own order must not decide
    std::reverse(figures.begin(), figures.end());
    EXPECT_EQ(weakest_holder(o21ai, o21ai_states(), figures, "t").name(), "A1=0 A2=1 B1=0");
}

TEST(QuietHolder, StateOutsideTheFunctionFails) {
    for (const char* item : {"low A1=0 A2=0 B1=0", "low A1=1 A2=1", "middle A1=1 A2=1 B1=1"}) {
        auto figures = holding_figures({});
        figures.push_back({"hd", "tt_025C_1v80", "hd_extracted", o21ai, "holding", item, 5e3, "t"});
        std::string message = message_of([&] { weakest_holder(o21ai, o21ai_states(), figures, "table.csv"); });
        EXPECT_NE(message.find(o21ai), std::string::npos) << message;
        EXPECT_NE(message.find(item), std::string::npos) << message;
    }
}

TEST(QuietHolder, CellWithoutHoldingFiguresFails) {
    auto figures = holding_figures({});
    std::vector<pinch::drive::DriverFigure> switching_only = {figures.front()};
    std::string message = message_of([&] { weakest_holder(o21ai, o21ai_states(), switching_only, "table.csv"); });
    EXPECT_NE(message.find(o21ai), std::string::npos) << message;
    EXPECT_NE(message.find("table.csv"), std::string::npos) << message;
    // another cell's figures are not the cell's
    std::string other = message_of([&] {
        weakest_holder("sky130_fd_sc_hd__o21ai_1", o21ai_states(), figures, "table.csv");
    });
    EXPECT_NE(other.find("sky130_fd_sc_hd__o21ai_1"), std::string::npos) << other;
}

TEST(QuietHolder, MissingOrRepeatedStateFails) {
    auto figures = holding_figures({});
    auto missing = figures;
    missing.pop_back();
    std::string message = message_of([&] { weakest_holder(o21ai, o21ai_states(), missing, "table.csv"); });
    EXPECT_NE(message.find("low A1=1 A2=1 B1=1"), std::string::npos) << message;
    auto repeated = figures;
    repeated.push_back(figures.back());
    EXPECT_THROW(weakest_holder(o21ai, o21ai_states(), repeated, "table.csv"), std::runtime_error);
}

TEST(QuietHolder, ReadFromTheDriverTableOfTheFlavour) {
    auto path = case_path("driver_holding.csv");
    auto held = quiet_holder(path, "hd", "tt_025C_1v80", "hd_extracted", o21ai, o21ai_states());
    EXPECT_EQ(held.level, "high");
    EXPECT_EQ(held.name(), "A1=0 A2=0 B1=1");

    // the table holds no hd_plain figures, and a missing table has none at all
    std::string plain =
        message_of([&] { quiet_holder(path, "hd", "tt_025C_1v80", "hd_plain", o21ai, o21ai_states()); });
    EXPECT_NE(plain.find(o21ai), std::string::npos) << plain;
    EXPECT_NE(plain.find("driver_holding.csv"), std::string::npos) << plain;
    std::string absent = message_of([&] {
        quiet_holder(case_path("no_such_table.csv"), "hd", "tt_025C_1v80", "hd_extracted", o21ai, o21ai_states());
    });
    EXPECT_NE(absent.find(o21ai), std::string::npos) << absent;
    EXPECT_NE(absent.find("no_such_table.csv"), std::string::npos) << absent;
}

TEST(Modes, QuietAggressorOutsideTheHoldingStatesFails) {
    EXPECT_THROW(mode_lines(Mode::quiet, o21ai_function, "", {"A1", "A2", "B1"}, "B1", {}, {}, true, ""),
                 std::runtime_error);
    EXPECT_THROW(mode_lines(Mode::quiet, o21ai_function, "", {"A1", "A2", "B1"}, "B1", {}, {}, true, "A1=0 A2=0"),
                 std::runtime_error);
    auto quiet = mode_lines(Mode::quiet, o21ai_function, "", {"A1", "A2", "B1"}, "B1", {{"A1", 1}, {"A2", 0}},
                            {{"A1", 1}, {"A2", 0}}, false, "A1=0 A2=0 B1=1");
    ASSERT_EQ(quiet.size(), 1u);
    EXPECT_EQ(quiet.front().aggressor.level, "high");
    EXPECT_EQ(quiet.front().aggressor.held, (Levels{{"A1", 0}, {"A2", 0}, {"B1", 1}}));
}
