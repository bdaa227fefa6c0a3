#include <gtest/gtest.h>

#include <string>

#include "drive/driver_table.h"
#include "report/driver_report.h"

using namespace pinch::report;
using pinch::drive::read_driver_table;

static std::string case_path(const std::string& name) { return std::string(PINCH_ROOT) + "/tests/cases/" + name; }

TEST(DriverReport, PlainBesideExtractedInCornerOrder) {
    std::string text = driver_report(read_driver_table(case_path("driver_table.csv")), "a test");
    auto extracted = text.find("tt_025C_1v80 hd_extracted");
    auto plain = text.find("tt_025C_1v80 hd_plain");
    auto slow = text.find("ss_n40C_1v44 hd_plain");
    ASSERT_NE(extracted, std::string::npos);
    EXPECT_LT(extracted, plain);
    EXPECT_LT(plain, slow);
    EXPECT_NE(text.find("320 Ohm (run cccc)"), std::string::npos);
    EXPECT_NE(text.find("2.50 kOhm (run cccc)"), std::string::npos);
    EXPECT_NE(text.find("not run"), std::string::npos);
    EXPECT_NE(text.find("None. Every table"), std::string::npos);
    std::string missed = driver_report(read_driver_table(case_path("driver_table.csv")), "a test", {"a.misses: buf_8"});
    EXPECT_NE(missed.find("- a.misses: buf_8"), std::string::npos);
}

TEST(DriverReport, TwoFiguresForOneCellFail) {
    auto figures = read_driver_table(case_path("driver_table.csv"));
    figures.push_back(figures[2]);
    EXPECT_THROW(driver_report(figures, "a test"), std::runtime_error);
    EXPECT_THROW(driver_report({}, "a test"), std::runtime_error);
}
