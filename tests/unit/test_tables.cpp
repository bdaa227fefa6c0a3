#include <gtest/gtest.h>

#include "helpers.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "couple/engine_modes.h"
#include "couple/tables.h"
#include "couple/wire.h"
#include "drive/arcs.h"
#include "drive/holding.h"
#include "drive/stage_table.h"

using namespace pinch;
using namespace pinch::couple;
using pinch::test_support::message_of;
namespace fs = std::filesystem;

namespace {

const TableName test_name{"hd", "tt_025C_1v80", "sky130_fd_sc_hd__buf_8", 2};

size_t column_index(TableColumn column) {
    return static_cast<size_t>(column);
}

// every column at one value
TableFigures flat(double peak, double delay) {
    TableFigures figures;
    for (TableColumn column : table_columns)
        figures[column_index(column)] = {is_peak(column) ? peak : delay, "A->X positive_unate rise"};
    return figures;
}

// slews 0, 100 and 400 ps by ratios 0.25, 1 and 4, delay_same set from values[slew][ratio] in ps; no two
// corners of a cell are equal and the grid is not bilinear as a whole
CouplingTable lookup_table() {
    const double values[3][3] = {{100, 130, 190}, {160, 175, 260}, {310, 340, 600}};
    CouplingTable table;
    table.name = test_name;
    table.slews = {0, 100e-12, 400e-12};
    table.ratios = {0.25, 1.0, 4.0};
    for (int i = 0; i < 3; ++i) {
        table.figures.emplace_back();
        for (int j = 0; j < 3; ++j) {
            TableFigures figures = flat(0.1, 1e-10);
            figures[column_index(TableColumn::delay_same)].value = values[i][j] * 1e-12;
            table.figures.back().push_back(figures);
        }
    }
    return table;
}

double bilinear(double f00, double f10, double f01, double f11, double u, double v) {
    return (1 - u) * (1 - v) * f00 + u * (1 - v) * f10 + (1 - u) * v * f01 + u * v * f11;
}

// a triangle of height peak over the line between two neighbours, centred on their midpoint
double triangle(double at, double first, double second, double peak) {
    double middle = 0.5 * (first + second), half = 0.5 * (second - first);
    return peak * std::max(0.0, 1 - std::abs(at - middle) / half);
}

// 0 at left and right, 1 at top, straight between
double hat(double at, double left, double top, double right) {
    if (at <= left || at >= right)
        return 0;
    return at < top ? (at - left) / (top - left) : (right - at) / (right - top);
}

PointOutcome outcome(const std::string& arc, const std::string& mode, const std::string& edge,
                     const std::string& state, double value) {
    return {arc, "negative_unate", mode, edge, state, value};
}

// the outcomes of a two-arc cell with every column, arc B setting each worst
std::vector<PointOutcome> two_arc_outcomes() {
    return {outcome("A->Y", "glitch_low", "low", "A=1 B=1", 0.31),
            outcome("B->Y", "glitch_low", "low", "A=1 B=1", 0.35),
            outcome("A->Y", "glitch_high", "high", "A=0 B=1", 0.22),
            outcome("B->Y", "glitch_high", "high", "A=1 B=0", 0.27),
            outcome("A->Y", "quiet", "rise", "B=1; aggressor high A=0 B=0", 300e-12),
            outcome("A->Y", "same", "rise", "B=1", 250e-12),
            outcome("A->Y", "opposite", "rise", "B=1", 360e-12),
            outcome("B->Y", "quiet", "fall", "A=1; aggressor high A=0 B=0", 310e-12),
            outcome("B->Y", "same", "fall", "A=1", 380e-12),
            outcome("B->Y", "opposite", "fall", "A=1", 250e-12)};
}

}

TEST(TableLookup, OffTheGridInBothAxesAndInTheLastInterval) {
    CouplingTable table = lookup_table();
    auto same = [&](double slew, double ratio) {
        return table_lookup(table, 2, TableColumn::delay_same, slew, ratio) * 1e12;
    };

    // first cell, off the grid on both axes: slew 50 ps is u = 0.5, ratio 0.5 is v = ln 2 / ln 4 = 0.5
    EXPECT_NEAR(same(50e-12, 0.5), bilinear(100, 160, 130, 175, 0.5, 0.5), 1e-9);
    // last cell, off the grid on both axes: 175 ps is u = 0.25 of 100 to 400, ratio 2^0.5 is v = 0.25 of 1 to 4
    EXPECT_NEAR(same(175e-12, std::sqrt(2.0)), bilinear(175, 340, 260, 600, 0.25, 0.25), 1e-9);
    EXPECT_NEAR(same(175e-12, std::sqrt(2.0)), 0.5625 * 175 + 0.1875 * 340 + 0.1875 * 260 + 0.0625 * 600, 1e-9);
    // last interval of one axis, on a line of the other, and the last corner itself
    EXPECT_NEAR(same(325e-12, 1.0), 0.25 * 175 + 0.75 * 340, 1e-9);
    EXPECT_NEAR(same(100e-12, 2.0), 0.5 * 175 + 0.5 * 260, 1e-9);
    EXPECT_NEAR(same(400e-12, 4.0), 600, 1e-9);
    EXPECT_NEAR(same(0, 0.25), 100, 1e-9);
    // the ratio axis is logarithmic: ratio 2.5 lies at ln 2.5 / ln 4 of 1 to 4, not at its linear share
    EXPECT_NEAR(same(100e-12, 2.5), 175 + std::log(2.5) / std::log(4.0) * (260 - 175), 1e-9);
}

TEST(TableLookup, JustOutsideEachEdgeFailsNamingTheTableAndThePoint) {
    CouplingTable table = lookup_table();
    auto lookup = [&](double slew, double ratio) {
        return message_of([&] { table_lookup(table, 2, TableColumn::peak_low, slew, ratio); });
    };
    for (auto [slew, ratio] : std::vector<std::pair<double, double>>{
             {-1e-15, 1.0}, {400.001e-12, 1.0}, {100e-12, 0.25 * (1 - 1e-9)}, {100e-12, 4.0 * (1 + 1e-9)}}) {
        std::string message = lookup(slew, ratio);
        EXPECT_NE(message.find("hd tt_025C_1v80 sky130_fd_sc_hd__buf_8 case 2"), std::string::npos) << message;
        EXPECT_NE(message.find("outside the table"), std::string::npos) << message;
    }
    EXPECT_NE(lookup(400.001e-12, 1.0).find("slew 400.001 ps"), std::string::npos);
    EXPECT_EQ(lookup(400e-12, 4.0), "");
    EXPECT_EQ(lookup(0, 0.25), "");
}

TEST(TableLookup, OnlyOnTheTablesOwnCase) {
    CouplingTable table = lookup_table();
    std::string message = message_of([&] { table_lookup(table, 3, TableColumn::peak_low, 100e-12, 1.0); });
    EXPECT_NE(message.find("case 3"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130_fd_sc_hd__buf_8 case 2"), std::string::npos) << message;
}

TEST(RefineTable, StopsJustInsideHalfTheBoundAndAddsAPointJustPastIt) {
    // peak_low: half of 0.02 of VDD is 0.01
    for (auto [height, added] : std::vector<std::pair<double, bool>>{{0.0099, false}, {0.0101, true}}) {
        auto figures = [height = height](double slew, double) {
            TableFigures f = flat(0.2, 150e-12);
            f[column_index(TableColumn::peak_low)].value = 0.2 + triangle(slew, 0, 100e-12, height);
            return f;
        };
        Refinement result = refine_table(test_name, {0, 100e-12}, {0.25, 4.0}, point_by_point(figures), 10);
        EXPECT_EQ(result.table.ratios, (std::vector<double>{0.25, 4.0}));
        if (!added) {
            EXPECT_EQ(result.table.slews, (std::vector<double>{0, 100e-12}));
            EXPECT_EQ(result.evaluated, 8);  // the grid, two slew midpoints and two ratio midpoints
            continue;
        }
        // the triangle is straight on either side of 50 ps, so one point ends it
        ASSERT_EQ(result.table.slews, (std::vector<double>{0, 50e-12, 100e-12}));
        EXPECT_NEAR(result.table.figures[1][1][column_index(TableColumn::peak_low)].value, 0.2101, 1e-12);
        EXPECT_EQ(result.named, 4);
    }
}

TEST(RefineTable, RatioMidpointIsInTheLogarithm) {
    // a triangle in ln(ratio) over 0.25 to 4, whose top is at 1
    for (auto [height, added] : std::vector<std::pair<double, bool>>{{0.0099, false}, {0.0101, true}}) {
        auto figures = [height = height](double, double ratio) {
            TableFigures f = flat(0.2, 150e-12);
            f[column_index(TableColumn::peak_high)].value =
                0.2 + triangle(std::log(ratio), std::log(0.25), std::log(4.0), height);
            return f;
        };
        Refinement result = refine_table(test_name, {0, 100e-12}, {0.25, 4.0}, point_by_point(figures), 10);
        EXPECT_EQ(result.table.slews.size(), 2u);
        ASSERT_EQ(result.table.ratios.size(), added ? 3u : 2u);
        if (added)
            EXPECT_NEAR(result.table.ratios[1], 1.0, 1e-12);
    }
}

TEST(RefineTable, DelayBoundIsFivePercentOfTheValueOrTwoPicoseconds) {
    // 5%: at a midpoint of 205.2 ps half the bound is 5.13 ps, at 205.1 ps it is 5.1275 ps
    // 2 ps: at 21.01 ps and 20.99 ps the 5% is below 2 ps, so half the bound is 1 ps
    struct Case {
        double corner, rise;
        bool added;
    };
    for (const Case& c : std::vector<Case>{{200, 5.2, true}, {200, 5.1, false}, {20, 1.01, true}, {20, 0.99, false}}) {
        for (TableColumn column : {TableColumn::delay_quiet, TableColumn::uncertainty}) {
            auto figures = [c, column](double slew, double) {
                TableFigures f = flat(0.2, 150e-12);
                f[column_index(column)].value = (c.corner + triangle(slew, 0, 400e-12, c.rise)) * 1e-12;
                return f;
            };
            Refinement result = refine_table(test_name, {0, 400e-12}, {0.25, 4.0}, point_by_point(figures), 10);
            EXPECT_EQ(result.table.slews.size(), c.added ? 3u : 2u)
                << column_name(column) << " at " << c.corner << " + " << c.rise << " ps";
        }
    }
}

TEST(RefineTable, NewSlewAtEveryRatioAndNewRatioAtEverySlew) {
    // peak_low bends in slew between 100 and 400 ps, by most at ratio 1, and peak_high bends in ratio between 1
    // and 4, by most at 400 ps; each is straight between grid lines along the other axis, so only 250 ps and
    // ratio 2 take a point
    auto figures = [](double slew, double ratio) {
        TableFigures f = flat(0.2, 150e-12);
        double at_one = hat(std::log(ratio), std::log(0.25), 0, std::log(4.0));
        double from_100 = std::max(0.0, (slew - 100e-12) / 300e-12);
        f[column_index(TableColumn::peak_low)].value += 0.05 * hat(slew, 100e-12, 250e-12, 400e-12) * at_one;
        f[column_index(TableColumn::peak_high)].value +=
            0.05 * hat(std::log(ratio), 0, std::log(2.0), std::log(4.0)) * from_100;
        return f;
    };
    Refinement result = refine_table(test_name, {0, 100e-12, 400e-12}, {0.25, 1.0, 4.0}, point_by_point(figures), 10);
    const CouplingTable& table = result.table;
    ASSERT_EQ(table.slews, (std::vector<double>{0, 100e-12, 250e-12, 400e-12}));
    ASSERT_EQ(table.ratios.size(), 4u);
    EXPECT_NEAR(table.ratios[2], 2.0, 1e-12);
    ASSERT_EQ(table.figures.size(), 4u);
    for (const auto& row : table.figures)
        ASSERT_EQ(row.size(), 4u);
    // the new slew at ratio 0.25 and the new ratio at 0 ps hold their own evaluations
    EXPECT_NEAR(table.figures[2][0][column_index(TableColumn::peak_low)].value, 0.2, 1e-12);
    EXPECT_NEAR(table.figures[2][1][column_index(TableColumn::peak_low)].value, 0.25, 1e-12);
    EXPECT_NEAR(table.figures[3][2][column_index(TableColumn::peak_high)].value, 0.25, 1e-12);
    EXPECT_NEAR(table.figures[0][2][column_index(TableColumn::peak_high)].value, 0.2, 1e-12);
    EXPECT_NEAR(table.figures[2][2][column_index(TableColumn::peak_high)].value, 0.225, 1e-12);
    EXPECT_EQ(result.named, 9);
}

TEST(RefineTable, PointLimitOfAnAxisJustPastTheNeed) {
    auto figures = [](double slew, double) {
        TableFigures f = flat(0.2, 150e-12);
        f[column_index(TableColumn::peak_low)].value += triangle(slew, 0, 100e-12, 0.05);
        return f;
    };
    EXPECT_EQ(refine_table(test_name, {0, 100e-12}, {0.25, 4.0}, point_by_point(figures), 3).table.slews.size(), 3u);
    std::string message =
        message_of([&] { refine_table(test_name, {0, 100e-12}, {0.25, 4.0}, point_by_point(figures), 2); });
    EXPECT_NE(message.find("hd tt_025C_1v80 sky130_fd_sc_hd__buf_8 case 2"), std::string::npos) << message;
    EXPECT_NE(message.find("3 slews, more than the limit of 2"), std::string::npos) << message;
    EXPECT_NE(message.find("0 ps to 100 ps"), std::string::npos) << message;
}

TEST(RefineTable, FigureThatIsNotANumberFails) {
    auto figures = [](double slew, double ratio) {
        TableFigures f = flat(0.2, 150e-12);
        if (slew == 100e-12 && ratio == 4.0)
            f[column_index(TableColumn::delay_opposite)].value = NAN;
        return f;
    };
    std::string message =
        message_of([&] { refine_table(test_name, {0, 100e-12}, {0.25, 4.0}, point_by_point(figures), 10); });
    EXPECT_NE(message.find("slew 100 ps, ratio 4: delay_opposite is not a number"), std::string::npos) << message;
}

TEST(WorstFigures, WorstOverArcsAndStatesInEitherOrder) {
    auto forward = two_arc_outcomes();
    auto backward = forward;
    std::reverse(backward.begin(), backward.end());
    for (const auto& outcomes : {forward, backward}) {
        TableFigures worst = worst_figures(outcomes, "test");
        auto figure = [&](TableColumn column) { return worst[column_index(column)]; };
        EXPECT_DOUBLE_EQ(figure(TableColumn::peak_low).value, 0.35);
        EXPECT_EQ(figure(TableColumn::peak_low).source, "B->Y negative_unate low A=1 B=1");
        EXPECT_DOUBLE_EQ(figure(TableColumn::peak_high).value, 0.27);
        EXPECT_EQ(figure(TableColumn::peak_high).source, "B->Y negative_unate high A=1 B=0");
        EXPECT_DOUBLE_EQ(figure(TableColumn::delay_quiet).value, 310e-12);
        EXPECT_EQ(figure(TableColumn::delay_quiet).source, "B->Y negative_unate fall A=1; aggressor high A=0 B=0");
        EXPECT_DOUBLE_EQ(figure(TableColumn::delay_same).value, 380e-12);
        EXPECT_DOUBLE_EQ(figure(TableColumn::delay_opposite).value, 360e-12);
        EXPECT_EQ(figure(TableColumn::delay_opposite).source, "A->Y negative_unate rise B=1");
        // A: 360 - 250 = 110 ps (opposite over same), B: 380 - 250 = 130 ps (same over opposite)
        EXPECT_NEAR(figure(TableColumn::uncertainty).value, 130e-12, 1e-18);
        EXPECT_EQ(figure(TableColumn::uncertainty).source, "B->Y negative_unate fall A=1 (same over opposite)");
    }
}

TEST(WorstFigures, UncertaintyOfTheOtherArcWhenItIsLarger) {
    auto outcomes = two_arc_outcomes();
    for (auto& o : outcomes)
        if (o.arc == "A->Y" && o.mode == "opposite")
            o.value = 400e-12;
    for (bool reversed : {false, true}) {
        if (reversed)
            std::reverse(outcomes.begin(), outcomes.end());
        TableFigure u = worst_figures(outcomes, "test")[column_index(TableColumn::uncertainty)];
        EXPECT_NEAR(u.value, 150e-12, 1e-18);
        EXPECT_EQ(u.source, "A->Y negative_unate rise B=1 (opposite over same)");
    }
}

TEST(WorstFigures, FirstOfEqualValuesIsKept) {
    auto outcomes = two_arc_outcomes();
    outcomes[1].value = outcomes[0].value;
    EXPECT_EQ(worst_figures(outcomes, "test")[column_index(TableColumn::peak_low)].source,
              "A->Y negative_unate low A=1 B=1");
    std::swap(outcomes[0], outcomes[1]);
    EXPECT_EQ(worst_figures(outcomes, "test")[column_index(TableColumn::peak_low)].source,
              "B->Y negative_unate low A=1 B=1");
}

TEST(WorstFigures, MissingDoubledOrGarbledOutcomesFail) {
    auto without = [](const std::string& arc, const std::string& mode) {
        auto outcomes = two_arc_outcomes();
        outcomes.erase(std::remove_if(outcomes.begin(), outcomes.end(),
                                      [&](const PointOutcome& o) { return o.mode == mode && (arc.empty() || o.arc == arc); }),
                       outcomes.end());
        return message_of([&] { worst_figures(outcomes, "point P"); });
    };
    EXPECT_NE(without("B->Y", "quiet").find("point P: B->Y negative_unate fall lacks one of the quiet"),
              std::string::npos);
    EXPECT_NE(without("", "glitch_high").find("point P: no point gives peak_high"), std::string::npos);

    auto doubled = two_arc_outcomes();
    doubled.push_back(doubled[5]);
    EXPECT_NE(message_of([&] { worst_figures(doubled, "point P"); }).find("holds two same delays"),
              std::string::npos);
    auto garbled = two_arc_outcomes();
    garbled[2].value = NAN;
    EXPECT_NE(message_of([&] { worst_figures(garbled, "point P"); }).find("is not a number"), std::string::npos);
}

namespace {

std::string written_text() {
    CouplingTable table = lookup_table();
    return tables_text({table}, "the tables test");
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no " + from + " in the text");
    return text.replace(at, from.size(), to);
}

}

TEST(TablesFile, WrittenAndReadBack) {
    std::string text = written_text();
    EXPECT_EQ(text.rfind("# generated by the tables test (pinch-couple)", 0), 0u) << text;
    auto tables = parse_tables(text, "t.csv");
    ASSERT_EQ(tables.size(), 1u);
    const CouplingTable& read = tables[0];
    CouplingTable table = lookup_table();
    EXPECT_EQ(read.name.text(), table.name.text());
    EXPECT_EQ(read.slews, table.slews);
    EXPECT_EQ(read.ratios, table.ratios);
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j)
            for (TableColumn column : table_columns) {
                size_t c = column_index(column);
                EXPECT_NEAR(read.figures[i][j][c].value, table.figures[i][j][c].value,
                            1e-6 * std::abs(table.figures[i][j][c].value));
                EXPECT_EQ(read.figures[i][j][c].source, table.figures[i][j][c].source);
            }
    // the named edges read back exactly, so a lookup at 400 ps and ratio 4 stays inside
    EXPECT_NEAR(table_lookup(read, 2, TableColumn::delay_same, 400e-12, 4.0), 600e-12, 1e-21);

    fs::path folder = test_support::process_folder("pinch_tables_test");
    fs::remove_all(folder);
    fs::create_directories(folder);
    write_tables(folder / "t.csv.gz", {table}, "the tables test");
    EXPECT_EQ(read_tables(folder / "t.csv.gz")[0].figures[2][2][column_index(TableColumn::delay_same)].source,
              "A->X positive_unate rise");
    fs::remove_all(folder);
}

TEST(TablesFile, ReaderFailsNamingTheFileAndLine) {
    std::string text = written_text();
    auto failure = [](const std::string& edited) { return message_of([&] { parse_tables(edited, "t.csv"); }); };

    EXPECT_NE(failure(replaced(text, "delay_same_ps,", "delay_sane_ps,")).find("t.csv line 2: no column delay_same_ps"),
              std::string::npos);
    std::string garbled = failure(replaced(text, ",100,0.25,", ",1O0,0.25,"));
    EXPECT_NE(garbled.find("t.csv line 6: slew_ps '1O0' is not a number"), std::string::npos) << garbled;
    std::string short_row = failure(replaced(text, ",100,0.25,", ",100,"));
    EXPECT_NE(short_row.find("t.csv line 6:"), std::string::npos) << short_row;

    // a row left out, and a row given twice in place of another
    std::string row = "hd,tt_025C_1v80,sky130_fd_sc_hd__buf_8,sky130_fd_sc_hd__buf_8,2,100,1,";
    size_t at = text.find(row);
    ASSERT_NE(at, std::string::npos);
    std::string without = text;
    without.erase(at, text.find('\n', at) + 1 - at);
    std::string missing = failure(without);
    EXPECT_NE(missing.find("t.csv line 3: hd tt_025C_1v80 sky130_fd_sc_hd__buf_8 case 2 is not a rectangle, it has no "
                           "row at slew 100 ps, ratio 1"),
              std::string::npos)
        << missing;
    std::string twice = failure(replaced(text, row, "hd,tt_025C_1v80,sky130_fd_sc_hd__buf_8,sky130_fd_sc_hd__buf_8,2,100,0.25,"));
    EXPECT_NE(twice.find("t.csv line 7:"), std::string::npos) << twice;
    EXPECT_NE(twice.find("twice"), std::string::npos) << twice;

    EXPECT_NE(failure(replaced(text, ",2,0,0.25,", ",2.5,0,0.25,")).find("t.csv line 3: case '2.5'"),
              std::string::npos);
    EXPECT_NE(failure("# only a comment\n").find("t.csv: no header line"), std::string::npos);
    EXPECT_NE(message_of([] { read_tables("/nonexistent/pinch_tables.csv.gz"); }).find("/nonexistent/pinch_tables.csv.gz"),
              std::string::npos);
}

// the engine's points of one table spread over two threads give the figures of one thread, bit for bit
TEST(EngineTable, TwoThreadsGiveTheFiguresOfOne) {
    fs::path sample = fs::path(PINCH_ROOT) / "liberty/sample";
    auto stages = drive::read_stage_table(sample / "pinch_couple_hd__tt_025C_1v80.stages.csv.gz");
    kit::Header header = test_support::tt_header("hd");
    auto curves = drive::read_holding_table(sample / "pinch_couple_hd__tt_025C_1v80.holding.csv", header.voltage);
    fs::path summary = sample / "pinch_couple_hd__tt_025C_1v80.summary";
    std::string name = "sky130_fd_sc_hd__nand2_2";
    auto arcs = drive::summary_arcs(drive::read_summary(summary), name, summary.string());
    auto cases = read_wire_cases(fs::path(PINCH_ROOT) / "tests/fixtures/coupled_rc_noise_and_delay_paper.txt");

    TableCell cell;
    cell.model = cell_model(name, "Y", arcs, stages, curves);
    cell.header = header;
    cell.wire = cases.at(0);
    cell.load = 5e-15;
    cell.quiet_state = "A=0 B=1";
    std::vector<GridPoint> points = {{100e-12, 1.0}, {0, 4.0}, {270e-12, 0.4}};
    auto one = engine_table_figures(cell, points, 1);
    auto two = engine_table_figures(cell, points, 2);
    ASSERT_EQ(one.size(), 3u);
    ASSERT_EQ(two.size(), 3u);
    for (size_t p = 0; p < points.size(); ++p)
        for (TableColumn column : table_columns) {
            size_t c = column_index(column);
            EXPECT_EQ(one[p][c].value, two[p][c].value) << column_name(column);
            EXPECT_EQ(one[p][c].source, two[p][c].source);
            EXPECT_GT(one[p][c].value, 0) << column_name(column);
        }
    // nand2_2 has two arcs, so the source names the one that set the figure
    EXPECT_NE(one[1][column_index(TableColumn::peak_low)].source.find("->Y negative_unate low A=1 B=1"),
              std::string::npos)
        << one[1][column_index(TableColumn::peak_low)].source;
}

// a mixed pair's table names its aggressor, the cell's twin of the other library, and reads it back
TEST(TablesFile, MixedTableKeepsItsAggressor) {
    CouplingTable table = lookup_table();
    table.name.aggressor = "sky130_fd_sc_hdll__buf_8";
    std::string text = tables_text({table}, "the tables test");
    EXPECT_NE(text.find("\nhd,tt_025C_1v80,sky130_fd_sc_hd__buf_8,sky130_fd_sc_hdll__buf_8,2,0,0.25,"),
              std::string::npos)
        << text;
    auto read = parse_tables(text, "t.csv");
    ASSERT_EQ(read.size(), 1u);
    EXPECT_EQ(read[0].name.aggressor, "sky130_fd_sc_hdll__buf_8");
    EXPECT_EQ(read[0].name.text(), "hd tt_025C_1v80 sky130_fd_sc_hd__buf_8 beside sky130_fd_sc_hdll__buf_8 case 2");
    // the same-cell table and the mixed one of a cell are two tables
    CouplingTable same = lookup_table();
    EXPECT_EQ(parse_tables(tables_text({same, table}, "the tables test"), "t.csv").size(), 2u);
    EXPECT_EQ(parse_tables(tables_text({same}, "the tables test"), "t.csv")[0].name.aggressor, "");

    auto failure = [&](const std::string& aggressor) {
        return message_of([&] { parse_tables(replaced(text, ",sky130_fd_sc_hdll__buf_8,2,0,0.25,", "," + aggressor + ",2,0,0.25,"), "t.csv"); });
    };
    EXPECT_NE(failure("sky130_fd_sc_hdll__nand2_2").find("t.csv line 3: the aggressor sky130_fd_sc_hdll__nand2_2 is "
                                                           "neither sky130_fd_sc_hd__buf_8 nor its twin"),
              std::string::npos);
    EXPECT_NE(failure("sky130_fd_sc_nokit__buf_8").find("t.csv line 3:"), std::string::npos);
    EXPECT_NE(failure("sky130_fd_sc_nokit__buf_8").find("nokit"), std::string::npos);
}

// a pair table run with the cell's own model as its aggressor gives the same-cell figures bit for bit, and with
// the hdll twin as the aggressor other ones
TEST(EngineTable, PairWithItselfGivesTheSameCellFigures) {
    fs::path sample = fs::path(PINCH_ROOT) / "liberty/sample";
    kit::Header header = test_support::tt_header("hd");
    auto cases = read_wire_cases(fs::path(PINCH_ROOT) / "tests/fixtures/coupled_rc_noise_and_delay_paper.txt");
    std::vector<drive::StageTable> stages[2];
    std::vector<drive::HoldingCurve> curves[2];
    CellModel models[2];
    const std::string libraries[2] = {"hd", "hdll"};
    for (int k = 0; k < 2; ++k) {
        std::string stem = "pinch_couple_" + libraries[k] + "__tt_025C_1v80";
        stages[k] = drive::read_stage_table(sample / (stem + ".stages.csv.gz"));
        curves[k] = drive::read_holding_table(sample / (stem + ".holding.csv"), header.voltage);
        fs::path summary = sample / (stem + ".summary");
        std::string name = kit::cell_name(libraries[k], "nand2_2");
        auto arcs = drive::summary_arcs(drive::read_summary(summary), name, summary.string());
        models[k] = cell_model(name, "Y", arcs, stages[k], curves[k]);
    }
    TableCell cell;
    cell.model = models[0];
    cell.header = header;
    cell.wire = cases.at(0);
    cell.load = 5e-15;
    cell.quiet_state = "A=0 B=1";
    std::vector<GridPoint> points = {{100e-12, 1.82}};
    auto alone = engine_table_figures(cell, points, 2);
    cell.aggressor = models[0];
    cell.aggressor_load = 5e-15;
    auto itself = engine_table_figures(cell, points, 2);
    cell.aggressor = models[1];
    auto twin = engine_table_figures(cell, points, 2);
    for (TableColumn column : table_columns) {
        size_t c = column_index(column);
        EXPECT_EQ(alone[0][c].value, itself[0][c].value) << column_name(column);
        EXPECT_EQ(alone[0][c].source, itself[0][c].source) << column_name(column);
    }
    // the twin's own stages drive the aggressor's line: 0.135 of VDD beside the hdll twin against 0.124 beside
    // itself when this test was written
    size_t peak = column_index(TableColumn::peak_low);
    EXPECT_GT(std::abs(twin[0][peak].value - alone[0][peak].value), 0.005);
}

// hd o21ai_2 of the full model on case 1 at ratio 2.70 and a 50 ps ramp: the aggressor's B1 rising with A1=1
// A2=1, two n-channel branches in parallel under B1's device, pulls the victim held high further than in the
// summary's state A1=1 A2=0, and the table's peak names that state
TEST(EngineTable, PeakTakesTheAggressorsStrongestSideState) {
    fs::path models = fs::path(PINCH_ROOT) / "models";
    kit::Header header = test_support::tt_header("hd");
    auto stages = drive::read_stage_table(models / "pinch_couple_hd__tt_025C_1v80.stages.csv.gz");
    auto curves = drive::read_holding_table(models / "pinch_couple_hd__tt_025C_1v80.holding.csv", header.voltage);
    fs::path summary = fs::path(PINCH_ROOT) / "liberty/pinch_couple_hd__tt_025C_1v80.summary";
    std::string name = "sky130_fd_sc_hd__o21ai_2";
    auto arcs = drive::summary_arcs(drive::read_summary(summary), name, summary.string());
    auto cases = read_wire_cases(fs::path(PINCH_ROOT) / "tests/fixtures/coupled_rc_noise_and_delay_paper.txt");
    CellModel model = cell_model(name, "Y", arcs, stages, curves);
    WireCase split = split_by_ratio(cases.at(0), 2.70);

    // B1's rows held high at A1=0 A2=0 B1=1, one for each of the aggressor's three side states
    auto rows = engine_rows(model, Mode::glitch_high, header, {split.resistance, split.ground, split.coupling},
                            Form::distributed, default_segments, 50e-12, 5e-15, "A1=0 A2=0 B1=1");
    std::map<std::string, double> peaks;
    for (const auto& row : rows)
        if (row.arc == "B1->Y" && row.state.rfind("A1=0 A2=0 B1=1; aggressor switching ", 0) == 0) {
            auto noise = engine_figures(row.point, run_engine(row.point, EngineLimits{})).noise;
            ASSERT_TRUE(noise.has_value()) << row.state;
            peaks[row.state.substr(row.state.find("switching ") + 10)] = noise->peak;
        }
    ASSERT_EQ(peaks.size(), 3u);
    ASSERT_EQ(peaks.count("A1=0 A2=1") + peaks.count("A1=1 A2=0") + peaks.count("A1=1 A2=1"), 3u);
    EXPECT_GT(peaks["A1=1 A2=1"] - peaks["A1=1 A2=0"], 0.02);
    EXPECT_GT(peaks["A1=1 A2=1"], peaks["A1=0 A2=1"]);

    TableCell cell;
    cell.model = model;
    cell.header = header;
    cell.wire = cases.at(0);
    cell.load = 5e-15;
    cell.quiet_state = "A1=0 A2=0 B1=1";
    auto figures = engine_table_figures(cell, {{50e-12, 2.70}}, 2);
    const TableFigure& high = figures[0][column_index(TableColumn::peak_high)];
    EXPECT_EQ(high.source, "B1->Y negative_unate high A1=0 A2=0 B1=1; aggressor switching A1=1 A2=1");
    EXPECT_DOUBLE_EQ(high.value, peaks["A1=1 A2=1"]);
}
