#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <limits>

#include "spice/render.h"

using namespace pinch::spice;

TEST(Render, FillsPlaceholders) {
    EXPECT_EQ(render("v1 {{node}} 0 {{volts}}", {{"node", "a"}, {"volts", "1.8"}}, "deck"), "v1 a 0 1.8");
}

TEST(Render, UnfilledPlaceholderFails) {
    EXPECT_THROW(render("v1 {{node}} 0 {{volts}}", {{"node", "a"}}, "deck"), std::runtime_error);
}

TEST(Render, UnclosedPlaceholderFails) {
    EXPECT_THROW(render("v1 {{node 0", {{"node", "a"}}, "deck"), std::runtime_error);
}

TEST(Render, NotFiniteValueFails) {
    EXPECT_THROW(render("c1 a 0 {{c}}", {{"c", "nan"}}, "deck"), std::runtime_error);
    EXPECT_THROW(render("c1 a 0 {{c}}", {{"c", "inf"}}, "deck"), std::runtime_error);
    EXPECT_THROW(format_number(std::numeric_limits<double>::quiet_NaN()), std::runtime_error);
}

TEST(Render, NamesThatHoldNanStillRender) {
    EXPECT_EQ(render("x1 {{cell}}", {{"cell", "sky130_fd_sc_hd__nand2_2"}}, "deck"), "x1 sky130_fd_sc_hd__nand2_2");
}

TEST(Render, FullPrecisionReadsBackExactly) {
    // a wire segment, 605.63 ohm over 20, and a value that nine digits would round
    for (double value : {605.63 / 20, 1187.03e-15 / 40, 0.1 + 0.2, -1.0 / 3}) {
        std::string text = format_full(value);
        EXPECT_EQ(std::strtod(text.c_str(), nullptr), value) << text;
    }
    EXPECT_NE(std::strtod(format_number(0.1 + 0.2).c_str(), nullptr), 0.1 + 0.2);
    EXPECT_EQ(format_full(1.8), "1.8");
    EXPECT_THROW(format_full(std::numeric_limits<double>::infinity()), std::runtime_error);
}
