#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>

#include "couple/wire.h"

using namespace pinch::couple;

static std::string paper_text() {
    std::ifstream stream(std::string(PINCH_ROOT) + "/tests/fixtures/coupled_rc_noise_and_delay_paper.txt");
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

TEST(WireCases, FourCasesFromThePaperText) {
    auto cases = read_wire_cases(std::string(PINCH_ROOT) + "/tests/fixtures/coupled_rc_noise_and_delay_paper.txt");
    ASSERT_EQ(cases.size(), 4u);
    // case 2's last value and case 3's number run together in the text, as do case 3's and case 4's
    EXPECT_DOUBLE_EQ(cases[0].resistance, 122.9);
    EXPECT_DOUBLE_EQ(cases[0].ground, 63.2e-15);
    EXPECT_DOUBLE_EQ(cases[0].coupling, 115.02e-15);
    EXPECT_DOUBLE_EQ(cases[1].length, 5000);
    EXPECT_DOUBLE_EQ(cases[1].coupling, 575.03e-15);
    EXPECT_DOUBLE_EQ(cases[2].width, 1.00);
    EXPECT_DOUBLE_EQ(cases[2].resistance, 605.63);
    EXPECT_DOUBLE_EQ(cases[2].ground, 983.97e-15);
    EXPECT_DOUBLE_EQ(cases[2].coupling, 1187.03e-15);
    EXPECT_DOUBLE_EQ(cases[3].spacing, 1.30);
    EXPECT_DOUBLE_EQ(cases[3].ground, 109.3e-15);
    EXPECT_DOUBLE_EQ(cases[3].coupling, 46.2e-15);
}

TEST(WireCases, TruncatedTableFails) {
    std::string text = paper_text();
    size_t cut = text.find("983.97");
    ASSERT_NE(cut, std::string::npos);
    EXPECT_THROW(parse_wire_cases(text.substr(0, cut + 6), "truncated"), std::runtime_error);
}

TEST(WireCases, MissingRowFails) {
    std::string text = paper_text();
    size_t row = text.find("\n2 0.49");
    size_t next = text.find("575.03", row);
    ASSERT_NE(row, std::string::npos);
    ASSERT_NE(next, std::string::npos);
    // drop case 2, keeping the glued 3 that starts case 3
    text.erase(row + 1, next + 6 - row - 1);
    EXPECT_THROW(parse_wire_cases(text, "missing row"), std::runtime_error);
    EXPECT_THROW(parse_wire_cases("no table here", "empty"), std::runtime_error);
    EXPECT_THROW(read_wire_cases("/nonexistent/paper.txt"), std::runtime_error);
}

TEST(WireCases, RatioSplitKeepsResistanceAndTotal) {
    WireCase wire;
    wire.resistance = 122.9;
    wire.ground = 63.2e-15;
    wire.coupling = 115.02e-15;
    double total = wire.ground + wire.coupling;
    for (double ratio : {0.25, 4.00}) {
        WireCase split = split_by_ratio(wire, ratio);
        EXPECT_DOUBLE_EQ(split.resistance, wire.resistance);
        EXPECT_NEAR(split.ground + split.coupling, total, 1e-27);
        EXPECT_NEAR(split.coupling / split.ground, ratio, 1e-12);
    }
    // below 1 ground is the larger part, above 1 coupling is
    EXPECT_GT(split_by_ratio(wire, 0.25).ground, split_by_ratio(wire, 0.25).coupling);
    EXPECT_LT(split_by_ratio(wire, 4.00).ground, split_by_ratio(wire, 4.00).coupling);
    EXPECT_THROW(split_by_ratio(wire, 0.0), std::runtime_error);
}
