#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "drive/drive.h"
#include "drive/model_sets.h"
#include "helpers.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "report/model_sets.h"
#include "spice/render.h"
#include "spice/runner.h"

using namespace pinch;
using test_support::message_of;
namespace fs = std::filesystem;

static fs::path case_file(const std::string& name) {
    return fs::path(PINCH_ROOT) / "tests/cases" / name;
}

static fs::path scratch(const std::string& name) {
    fs::path path = fs::temp_directory_path() / "pinch_model_sets_test" / name;
    fs::remove_all(path);
    fs::create_directories(path);
    return path;
}

static bool holds(const std::vector<fs::path>& files, const std::string& end) {
    return std::any_of(files.begin(), files.end(), [&](const fs::path& path) {
        std::string text = path.generic_string();
        return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
    });
}

// a 4 by 3 index takes slews 1, 3 and 4 (the middle of an even count is the upper one) and every load
TEST(ModelSetsKit, PointsAtFirstMiddleAndLastIndex) {
    fs::path path = case_file("model_sets_table.lib");
    kit::Group library = kit::read_liberty(path);
    kit::Header header = kit::read_header(path);
    auto arc = report::kit_arc(library, "small_buf", path.string());
    EXPECT_EQ(arc.related, "A");
    EXPECT_EQ(arc.pin, "X");
    EXPECT_EQ(arc.sense, "positive_unate");

    auto points = report::kit_points(library, header, "small_buf", arc, path.string());
    ASSERT_EQ(points.size(), 18u);
    EXPECT_EQ(points[0].edge, "rise");
    EXPECT_DOUBLE_EQ(points[0].slew, 10e-12);
    EXPECT_DOUBLE_EQ(points[0].load, 1e-15);
    EXPECT_DOUBLE_EQ(points[0].delay, 101e-12);
    EXPECT_DOUBLE_EQ(points[0].transition, 201e-12);

    // rise transition has a load index of its own, so load 10 is its third column
    EXPECT_DOUBLE_EQ(points[4].slew, 500e-12);
    EXPECT_DOUBLE_EQ(points[4].load, 10e-15);
    EXPECT_DOUBLE_EQ(points[4].delay, 122e-12);
    EXPECT_DOUBLE_EQ(points[4].transition, 223e-12);
    EXPECT_DOUBLE_EQ(points[8].delay, 133e-12);
    EXPECT_DOUBLE_EQ(points[8].transition, 234e-12);

    EXPECT_EQ(points[9].edge, "fall");
    EXPECT_DOUBLE_EQ(points[12].slew, 500e-12);
    EXPECT_DOUBLE_EQ(points[12].load, 1e-15);
    EXPECT_DOUBLE_EQ(points[12].delay, 321e-12);
    EXPECT_DOUBLE_EQ(points[12].transition, 421e-12);
    EXPECT_DOUBLE_EQ(points[17].delay, 333e-12);
    EXPECT_DOUBLE_EQ(points[17].transition, 433e-12);
}

TEST(ModelSetsKit, MissingGarbledAndNokitFailWithTheName) {
    std::string message = message_of([] { kit::read_liberty(case_file("model_sets_absent.lib")); });
    EXPECT_NE(message.find("model_sets_absent.lib"), std::string::npos) << message;

    fs::path garbled = case_file("model_sets_garbled.lib");
    kit::Group library = kit::read_liberty(garbled);
    kit::Header header = kit::read_header(garbled);
    auto arc = report::kit_arc(library, "small_buf", garbled.string());
    message = message_of([&] { report::kit_points(library, header, "small_buf", arc, garbled.string()); });
    EXPECT_NE(message.find("model_sets_garbled.lib"), std::string::npos) << message;
    EXPECT_NE(message.find("3l2.0"), std::string::npos) << message;

    message = message_of([&] { report::kit_arc(library, "small_inv", garbled.string()); });
    EXPECT_NE(message.find("no cell small_inv"), std::string::npos) << message;

    // a transition table without the delay table's point
    fs::path path = case_file("model_sets_table.lib");
    std::string text = kit::read_text(path);
    std::string own_index = "index_2(\"1.0, 5.0, 10.0, 100.0\")";
    text.replace(text.find(own_index), own_index.size(), "index_2(\"1.0, 5.0, 20.0, 100.0\")");
    kit::Group shifted = kit::parse_liberty(text, "shifted.lib");
    message = message_of([&] { report::kit_points(shifted, kit::read_header(path), "small_buf", arc, "shifted.lib"); });
    EXPECT_NE(message.find("shifted.lib"), std::string::npos) << message;
    EXPECT_NE(message.find("rise_transition has no index point"), std::string::npos) << message;

    // an index point is matched to one part in a million, as the kit prints ten digits
    auto moved = [&](const std::string& load) {
        std::string moved_text = kit::read_text(path);
        moved_text.replace(moved_text.find(own_index), own_index.size(), "index_2(\"1.0, 5.0, " + load + ", 100.0\")");
        return kit::parse_liberty(moved_text, "moved.lib");
    };
    kit::Group near = moved("10.000009");
    EXPECT_DOUBLE_EQ(report::kit_points(near, kit::read_header(path), "small_buf", arc, "near.lib")[1].transition,
                     203e-12);
    kit::Group past = moved("10.000011");
    EXPECT_THROW(report::kit_points(past, kit::read_header(path), "small_buf", arc, "past.lib"), std::runtime_error);

    message = message_of([] { kit::shipped_liberty("nokit", "ss_n40C_1v44"); });
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;
    report::ModelSetsRequest request;
    request.libraries = {"nokit"};
    message = message_of([&] { report::run_model_sets(request); });
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;

    request.libraries = {"hdll"};
    request.kit = case_file("model_sets_no_kit");
    message = message_of([&] { report::run_model_sets(request); });
    EXPECT_NE(message.find("model_sets_no_kit/netlists.csv"), std::string::npos) << message;
}

TEST(ModelSetsMedian, UnequalValuesInBothOrdersAndAnEvenCount) {
    EXPECT_DOUBLE_EQ(report::median({0.1, 0.3, 0.2}), 0.2);
    EXPECT_DOUBLE_EQ(report::median({0.3, 0.2, 0.1}), 0.2);
    EXPECT_DOUBLE_EQ(report::median({0.4, 0.1, 0.3, 0.2}), 0.25);
    EXPECT_DOUBLE_EQ(report::median({0.2, 0.3, 0.1, 0.4}), 0.25);
    EXPECT_DOUBLE_EQ(report::median({-0.5}), -0.5);
    EXPECT_THROW(report::median({}), std::runtime_error);
}

TEST(ModelSetsMedian, ErrorIsPositiveWhereTheKitIsSlower) {
    EXPECT_DOUBLE_EQ(report::kit_error(125e-12, 100e-12), 0.2);
    EXPECT_DOUBLE_EQ(report::kit_error(100e-12, 125e-12), -0.25);
    EXPECT_THROW(report::kit_error(0.0, 100e-12), std::runtime_error);

    // absolute median 0.2 over 0.1, 0.2, 0.2, 0.3; signed over -0.3, -0.2, 0.1, 0.2
    report::Comparison comparison;
    comparison.points.push_back({{"rise", 1e-12, 1e-15, 100e-12, 100e-12}, 90e-12, 130e-12});
    comparison.points.push_back({{"fall", 1e-12, 1e-15, 100e-12, 100e-12}, 120e-12, 80e-12});
    auto medians = report::medians(comparison);
    EXPECT_NEAR(medians.absolute, 0.2, 1e-12);
    EXPECT_NEAR(medians.signed_error, -0.05, 1e-12);
    EXPECT_NEAR(medians.delays, -0.05, 1e-12);
    EXPECT_NEAR(medians.slews, -0.05, 1e-12);
}

TEST(ModelSetsSetups, ReadBackAndFailOnAnUnknownName) {
    auto setups = report::parse_setups("ss_n40C_1v44:combined,ss_n40C_1v44:discrete:1.40");
    ASSERT_EQ(setups.size(), 2u);
    EXPECT_EQ(setups[0].models, drive::ModelSet::combined);
    EXPECT_EQ(setups[0].voltage, 0.0);
    EXPECT_EQ(setups[1].models, drive::ModelSet::discrete);
    EXPECT_DOUBLE_EQ(setups[1].voltage, 1.40);
    EXPECT_EQ(report::setups_text(setups), "ss_n40C_1v44:combined,ss_n40C_1v44:discrete:1.40");

    std::string message = message_of([] { report::parse_setups("ss_n40C_1v44:nomodels"); });
    EXPECT_NE(message.find("nomodels"), std::string::npos) << message;
    message = message_of([] { report::parse_setups("nocorner:combined"); });
    EXPECT_NE(message.find("nocorner"), std::string::npos) << message;
    message = message_of([] { report::parse_setups("ss_n40C_1v44:discrete:1.4x"); });
    EXPECT_NE(message.find("1.4x"), std::string::npos) << message;
    EXPECT_THROW(report::parse_setups("ss_n40C_1v44"), std::runtime_error);
    EXPECT_THROW(report::parse_setups("ss_n40C_1v44:discrete:0"), std::runtime_error);
    EXPECT_DOUBLE_EQ(report::parse_setups("ss_n40C_1v44:discrete:0.01")[0].voltage, 0.01);
}

TEST(ModelSetsDiscrete, IncludeLinesAndReachedFiles) {
    fs::path library = kit::pdk_root() / "sky130A/libs.tech/ngspice/sky130.lib.spice";
    EXPECT_EQ(drive::model_includes("ss", drive::ModelSet::discrete), ".lib \"" + library.string() + "\" ss\n");
    EXPECT_EQ(drive::model_init(drive::ModelSet::discrete), kit::pdk_root() / "sky130A/libs.tech/ngspice/spinit");
    EXPECT_THROW(drive::model_includes("xx", drive::ModelSet::discrete), std::runtime_error);

    auto files = drive::model_files("ss", drive::ModelSet::discrete);
    ASSERT_FALSE(files.empty());
    EXPECT_EQ(files.front(), library);
    for (const char* end : {"ngspice/corners/ss.spice", "ngspice/corners/ss/specialized_cells.spice",
                            "ngspice/r+c/res_typical__cap_typical.spice", "ngspice/all.spice",
                            "sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__ss.pm3.spice"})
        EXPECT_TRUE(holds(files, end)) << end;
    EXPECT_FALSE(holds(files, "ngspice/corners/tt.spice"));
    for (const auto& path : files)
        EXPECT_TRUE(fs::exists(path)) << path;

    // the combined set's own include lines, and the files that they reach in turn for the cache key
    auto combined = drive::model_files("ss");
    ASSERT_FALSE(combined.empty());
    EXPECT_TRUE(holds({combined.front()}, "combined/continuous/parameters_fet_ss.spice"));
    for (const char* end : {"combined/corners/ss.spice", "combined/corners/all.spice",
                            "sky130_fd_pr__special_nfet_01v8__ss.pm3.spice", "sky130_fd_pr__model__res.model.spice"})
        EXPECT_TRUE(holds(combined, end)) << end;
    EXPECT_FALSE(holds(combined, "combined/corners/tt.spice"));
    std::string includes = drive::model_includes("ss");
    EXPECT_NE(includes.find("corners/ss.spice"), std::string::npos);
    EXPECT_EQ(includes.find("corners/all.spice"), std::string::npos);
    EXPECT_EQ(includes.find("sky130_fd_pr__model__res.model.spice"), std::string::npos);
}

TEST(ModelSetsDiscrete, SectionsAndNestedIncludesAreReached) {
    fs::path top = case_file("model_tree/top.lib");
    auto names = [&](const std::vector<fs::path>& files) {
        std::vector<std::string> out;
        for (const auto& path : files)
            out.push_back(path.lexically_relative(case_file("model_tree")).generic_string());
        return out;
    };
    EXPECT_EQ(names(drive::reached_files(top, "first")),
              (std::vector<std::string>{"top.lib", "one.spice", "deeper/three.spice", "five.spice", "six.spice"}));
    EXPECT_EQ(names(drive::reached_files(top, "SECOND")), (std::vector<std::string>{"top.lib", "two.spice"}));
    EXPECT_EQ(names(drive::reached_files(top)), (std::vector<std::string>{"top.lib"}));

    std::string message = message_of([&] { drive::reached_files(top, "broken"); });
    EXPECT_NE(message.find("top.lib:16"), std::string::npos) << message;
    EXPECT_NE(message.find("absent.spice"), std::string::npos) << message;
    message = message_of([&] { drive::reached_files(top, "third"); });
    EXPECT_NE(message.find("no .lib section third"), std::string::npos) << message;
    message = message_of([&] { drive::reached_files(case_file("model_tree/absent.lib"), "first"); });
    EXPECT_NE(message.find("absent.lib"), std::string::npos) << message;
}

// a file two includes deep changes the deck's cache key once it is among the deck's includes
TEST(ModelSetsDiscrete, CacheKeyFollowsANestedFile) {
    fs::path tree = scratch("tree");
    fs::copy(case_file("model_tree"), tree, fs::copy_options::recursive);
    spice::Deck deck;
    deck.text = "* cache key\n.lib \"" + (tree / "top.lib").string() + "\" first\n.end\n";
    deck.includes = drive::reached_files(tree / "top.lib", "first");
    std::string before = spice::Runner(scratch("cache"), 1, "ngspice-test").cache_key(deck);
    std::ofstream(tree / "five.spice") << "* five\n.param five=6\n";
    std::string after = spice::Runner(scratch("cache"), 1, "ngspice-test").cache_key(deck);
    EXPECT_NE(before, after);
}

TEST(ModelSetsRun, IdFollowsModelSetAndSupply) {
    fs::path path = case_file("model_sets_table.lib");
    drive::Setup setup{"hd", "ss_n40C_1v44", "ss", kit::read_header(path), "capacitor_standin",
                       case_file("capacitor_standin.spice"), {"A", "VGND", "VNB", "VPB", "VPWR", "X"}};
    spice::Runner runner(scratch("run_id"), 1, "ngspice-test");
    std::string combined = report::setup_run_id(runner, setup, path);
    setup.models = drive::ModelSet::discrete;
    std::string discrete = report::setup_run_id(runner, setup, path);
    setup.header.voltage = 1.40;
    std::string lowered = report::setup_run_id(runner, setup, path);
    EXPECT_EQ(combined.size(), 8u);
    EXPECT_NE(combined, discrete);
    EXPECT_NE(discrete, lowered);
    EXPECT_EQ(lowered, report::setup_run_id(runner, setup, path));
}

// the hdll netlist gives device counts as m=; two devices of m=1 must carry what one of m=2 carries
TEST(ModelSetsDiscrete, OneDeckHonoursTheDeviceMultiplier) {
    spice::Runner runner(scratch("ngspice"), 1);
    std::string models = drive::model_includes("ss", drive::ModelSet::discrete);
    spice::Deck deck;
    deck.name = "discrete multiplier";
    deck.points = {"multiplier"};
    deck.measures = {"double", "pair"};
    deck.includes = drive::model_files("ss", drive::ModelSet::discrete);
    deck.init = drive::model_init(drive::ModelSet::discrete);
    deck.text = "* discrete ss multiplier\n" + models +
                ".temp -40\n"
                "xone d1 g 0 0 sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15\n"
                "xtwo_a d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                "xtwo_b d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                "vg g 0 1.44\nvd1 d1 0 1.44\nvd2 d2 0 1.44\n"
                ".control\nop\nlet double = -i(vd1)\nlet pair = -i(vd2)\n"
                "echo \"POINT multiplier double=$&double pair=$&pair\"\nquit\n.endc\n.end\n";
    auto measures = runner.run({deck}).at("multiplier");
    std::cout << "  discrete ss nfet at 1.44 V, -40 C: " << measures.at("double") * 1e6 << " uA for m=2\n";
    EXPECT_GT(measures.at("double"), 50e-6);
    EXPECT_NEAR(measures.at("double"), measures.at("pair"), 1e-6 * measures.at("pair"));
}
