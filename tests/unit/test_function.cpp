#include <gtest/gtest.h>

#include "helpers.h"

#include <string>
#include <utility>
#include <vector>

#include "kit/function.h"

using namespace pinch;
using pinch::test_support::message_of;

TEST(LibertyFunction, OperatorsAndPrecedence) {
    std::vector<std::pair<std::string, int>> levels = {{"A", 1}, {"B", 0}, {"C", 1}};
    EXPECT_EQ(kit::evaluate_function("!A", levels), 0);
    EXPECT_EQ(kit::evaluate_function("A'", levels), 0);
    EXPECT_EQ(kit::evaluate_function("B''", levels), 0);
    EXPECT_EQ(kit::evaluate_function("A&B", levels), 0);
    EXPECT_EQ(kit::evaluate_function("A * C", levels), 1);
    EXPECT_EQ(kit::evaluate_function("A^C", levels), 0);
    EXPECT_EQ(kit::evaluate_function("B+C", levels), 1);
    // not before and: !B&C is (!B)&C, not !(B&C)
    EXPECT_EQ(kit::evaluate_function("!A&B", levels), 0);
    EXPECT_EQ(kit::evaluate_function("!(A&B)", levels), 1);
    // and before or, both ways round
    EXPECT_EQ(kit::evaluate_function("C | A & B", levels), 1);
    EXPECT_EQ(kit::evaluate_function("A & B | C", levels), 1);
    EXPECT_EQ(kit::evaluate_function("(C | A) & B", levels), 0);
    // xor before and, as Liberty binds it
    EXPECT_EQ(kit::evaluate_function("B & A ^ C", levels), 0);
    EXPECT_EQ(kit::evaluate_function("A ^ C & B", levels), 0);
    EXPECT_EQ(kit::evaluate_function("(B & A) ^ C", levels), 1);
    EXPECT_EQ(kit::evaluate_function(" ( 1 ) & !0 ", levels), 1);
}

TEST(LibertyFunction, GarbledExpressionsFail) {
    std::vector<std::pair<std::string, int>> levels = {{"A", 1}, {"B", 0}};
    for (const char* text : {"", "  ", "(!A", "A)", "A&", "&A", "A B", "A||B", "A#B", "2", "1A", "()", "!", "A'B"})
        EXPECT_THROW(kit::evaluate_function(text, levels), std::runtime_error) << "'" << text << "'";
}

TEST(LibertyFunction, UnknownPinFails) {
    std::string message = message_of([] { kit::evaluate_function("(!A) | (!C)", {{"A", 0}, {"B", 0}}); });
    EXPECT_NE(message.find("unknown pin C"), std::string::npos) << message;
}

TEST(LibertyFunction, ParsedOnceForEveryVector) {
    kit::Function o21ai("(!A1&!A2) | (!B1)", {"A1", "A2", "B1"});
    EXPECT_EQ(o21ai.value({0, 0, 1}), 1);
    EXPECT_EQ(o21ai.value({0, 1, 1}), 0);
    EXPECT_EQ(o21ai.value({1, 1, 0}), 1);
    EXPECT_THROW(o21ai.value({0, 1}), std::logic_error);
}
