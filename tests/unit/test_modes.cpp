#include <gtest/gtest.h>

#include "couple/modes.h"

using namespace pinch::couple;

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
            auto same = mode_lines(Mode::same, function, "", {"A"}, "A", {}, {}, rising).front();
            EXPECT_EQ(same.victim.wire_rising, rising);
            EXPECT_EQ(same.aggressor.wire_rising, rising);
            auto opposite = mode_lines(Mode::opposite, function, "", {"A"}, "A", {}, {}, rising).front();
            EXPECT_EQ(opposite.aggressor.wire_rising, !rising);
            EXPECT_NE(opposite.victim.input_rising, opposite.aggressor.input_rising);
            auto quiet = mode_lines(Mode::quiet, function, "", {"A"}, "A", {}, {}, rising).front();
            EXPECT_FALSE(quiet.aggressor.switching);
            EXPECT_EQ(quiet.aggressor.level, "low");
        }
    }
    auto low = mode_lines(Mode::glitch_low, "(!A)", "", {"A"}, "A", {}, {}, true).front();
    EXPECT_EQ(low.victim.state, "A=1");
    EXPECT_TRUE(low.aggressor.wire_rising);
    EXPECT_FALSE(low.aggressor.input_rising);
}

TEST(Modes, EveryHoldingStateOfTheVictimRuns) {
    // nand2 is held high by three vectors and low by one
    Levels side = {{"B", 1}};
    EXPECT_EQ(mode_lines(Mode::glitch_high, "(!A) | (!B)", "", {"A", "B"}, "A", side, side, true).size(), 3u);
    EXPECT_EQ(mode_lines(Mode::glitch_low, "(!A) | (!B)", "", {"A", "B"}, "A", side, side, true).size(), 1u);
}

TEST(Modes, EachWireEdgeTakesItsOwnSideState) {
    // o21ai_2's B1 characterised with A1=0 A2=1 for a rising output and A1=1 A2=0 for a falling one
    const char* function = "(!A1&!A2) | (!B1)";
    std::vector<std::string> inputs = {"A1", "A2", "B1"};
    Levels rise_side = {{"A1", 0}, {"A2", 1}}, fall_side = {{"A1", 1}, {"A2", 0}};
    for (bool rising : {true, false}) {
        auto opposite = mode_lines(Mode::opposite, function, "", inputs, "B1", rise_side, fall_side, rising).front();
        EXPECT_EQ(opposite.victim.held, rising ? rise_side : fall_side);
        EXPECT_EQ(opposite.aggressor.held, rising ? fall_side : rise_side);
        EXPECT_EQ(opposite.victim.input_rising, !rising);
    }
    auto low = mode_lines(Mode::glitch_low, function, "", inputs, "B1", rise_side, fall_side, true);
    ASSERT_EQ(low.size(), 3u);
    EXPECT_EQ(low.front().aggressor.held, rise_side);
    EXPECT_EQ(low.front().victim.state, "A1=0 A2=1 B1=1");
}

TEST(Modes, NamesReadBack) {
    for (Mode mode : all_modes)
        EXPECT_EQ(mode_from_name(mode_name(mode)), mode);
    EXPECT_THROW(mode_from_name("sideways"), std::runtime_error);
}
