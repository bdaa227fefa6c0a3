#include <gtest/gtest.h>

#include <cmath>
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
