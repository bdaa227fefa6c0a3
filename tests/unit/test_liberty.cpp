#include <gtest/gtest.h>

#include <chrono>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>

#include <toml++/toml.hpp>

#include "kit/kit.h"
#include "kit/liberty.h"

using namespace pinch::kit;

namespace {

std::filesystem::path case_file(const std::string& name) {
    return std::filesystem::path(PINCH_ROOT) / "tests/cases" / name;
}

std::string failure_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return {};
}

bool mentions(const std::string& message, const std::string& part) {
    return message.find(part) != std::string::npos;
}

struct Expected {
    std::string library;
    std::string corner;
    double voltage;
    double temperature;
    double derate;
};

const std::vector<Expected> shipped = {
    {"hd", "tt_025C_1v80", 1.8, 25, 1.0},    {"hd", "ss_n40C_1v44", 1.44, -40, 1.0},
    {"hd", "ff_100C_1v95", 1.95, 100, 1.0},  {"hdll", "tt_025C_1v80", 1.8, 25, 0.75},
    {"hdll", "ss_n40C_1v44", 1.44, -40, 0.75}, {"hdll", "ff_100C_1v95", 1.95, 100, 0.75},
};

}

TEST(Liberty, ShippedHeaders) {
    for (const Expected& expected : shipped) {
        SCOPED_TRACE(expected.library + " " + expected.corner);
        Header header = read_header(shipped_liberty(expected.library, expected.corner));
        EXPECT_EQ(header.library, "sky130_fd_sc_" + expected.library + "__" + expected.corner);
        EXPECT_EQ(header.corner, expected.corner);
        EXPECT_DOUBLE_EQ(header.voltage, expected.voltage);
        EXPECT_DOUBLE_EQ(header.temperature, expected.temperature);
        EXPECT_DOUBLE_EQ(header.slew_derate, expected.derate);
        EXPECT_DOUBLE_EQ(header.process, 1.0);

        const Thresholds& thresholds = header.thresholds;
        EXPECT_DOUBLE_EQ(thresholds.input_rise, 0.5);
        EXPECT_DOUBLE_EQ(thresholds.input_fall, 0.5);
        EXPECT_DOUBLE_EQ(thresholds.output_rise, 0.5);
        EXPECT_DOUBLE_EQ(thresholds.output_fall, 0.5);
        EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 0.2);
        EXPECT_DOUBLE_EQ(thresholds.slew_lower_fall, 0.2);
        EXPECT_DOUBLE_EQ(thresholds.slew_upper_rise, 0.8);
        EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 0.8);

        EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
        EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
        EXPECT_DOUBLE_EQ(header.resistance_unit, 1e3);
        EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
        EXPECT_DOUBLE_EQ(header.current_unit, 1e-3);
        EXPECT_DOUBLE_EQ(header.leakage_power_unit, 1e-9);
        EXPECT_EQ(header.units_text.at("time_unit"), "1ns");
        EXPECT_EQ(header.units_text.at("capacitive_load_unit"), "1.0000000000, \"pf\"");

        bool found = false;
        for (const auto& [name, value] : header.voltage_map) {
            if (name != "VPWR") continue;
            found = true;
            EXPECT_DOUBLE_EQ(value, expected.voltage);
        }
        EXPECT_TRUE(found);
    }
}

TEST(Liberty, SignoffCornersMatchHeaders) {
    for (const std::string& library : library_names) {
        SCOPED_TRACE(library);
        auto path = std::filesystem::path(PINCH_ROOT) / "signoff" / (library + ".limits.toml");
        toml::table limits = toml::parse_file(path.string());
        const toml::array* corners = limits["corner"].as_array();
        ASSERT_NE(corners, nullptr);
        ASSERT_EQ(corners->size(), corner_names.size());

        for (const toml::node& node : *corners) {
            const toml::table& corner = *node.as_table();
            std::string name = corner["name"].value<std::string>().value();
            SCOPED_TRACE(name);
            Header header = read_header(shipped_liberty(library, name));
            EXPECT_EQ(header.corner, name);
            EXPECT_DOUBLE_EQ(corner["vdd"].value<double>().value(), header.voltage);
            EXPECT_DOUBLE_EQ(corner["temp"].value<double>().value(), header.temperature);
        }
    }
}

TEST(Liberty, SmallHeader) {
    Header header = read_header(case_file("liberty_header.lib"));
    EXPECT_EQ(header.library, "small_tt");
    EXPECT_EQ(header.corner, "tt");
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-15);
    EXPECT_DOUBLE_EQ(header.current_unit, 1e-6);
    EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);
    EXPECT_DOUBLE_EQ(header.thresholds.output_fall, 0.4);
    EXPECT_DOUBLE_EQ(header.thresholds.output_rise, 0.6);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_fall, 0.1);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_upper_fall, 0.9);
    ASSERT_EQ(header.voltage_map.size(), 2u);
    EXPECT_EQ(header.voltage_map[1].first, "VGND");
    EXPECT_EQ(header.units_text.at("capacitive_load_unit"), "1.0000000000, \"ff\"");
}

TEST(Liberty, WholeSmallLibrary) {
    Group library = read_liberty(case_file("liberty_header.lib"));
    EXPECT_EQ(library.kind, "library");
    ASSERT_NE(library.attribute("default_wire_load_mode"), nullptr);
    EXPECT_EQ(*library.attribute("default_wire_load_mode"), "top");

    const Group* cell = library.find("cell", "small_inv");
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(cell->number("area"), 3.75);
    ASSERT_EQ(cell->all("pin").size(), 2u);

    const Group* output = cell->find("pin", "Y");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(*output->attribute("function"), "(!A)");
    const Group* timing = output->all("timing").front();
    EXPECT_TRUE(timing->names.empty());
    const Group* rise = timing->find("cell_rise", "del_1_2_2");
    ASSERT_NE(rise, nullptr);
    const std::vector<std::string>* values = rise->arguments("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->size(), 2u);
    EXPECT_EQ((*values)[1], "0.05, 0.41");
    EXPECT_EQ(rise->line, 45);
}

TEST(Liberty, MissingFileFails) {
    std::string message = failure_of([] { read_header(case_file("no_such.lib")); });
    EXPECT_TRUE(mentions(message, "no_such.lib")) << message;
    message = failure_of([] { read_header(case_file("no_such.lib.gz")); });
    EXPECT_TRUE(mentions(message, "no_such.lib.gz")) << message;
}

TEST(Liberty, TruncatedGroupFails) {
    std::string message = failure_of([] { read_header(case_file("liberty_truncated.lib")); });
    EXPECT_TRUE(mentions(message, "liberty_truncated.lib")) << message;
    EXPECT_TRUE(mentions(message, "end of file")) << message;

    message = failure_of([] { read_header(case_file("liberty_unbalanced.lib")); });
    EXPECT_TRUE(mentions(message, "liberty_unbalanced.lib")) << message;
    EXPECT_TRUE(mentions(message, "end of file")) << message;

    message = failure_of([] { parse_liberty("library (x) { a : 1; } }", "inline"); });
    EXPECT_TRUE(mentions(message, "inline")) << message;
}

TEST(Liberty, NonNumericVoltageFails) {
    std::string message = failure_of([] { read_header(case_file("liberty_bad_voltage.lib")); });
    EXPECT_TRUE(mentions(message, "liberty_bad_voltage.lib")) << message;
    EXPECT_TRUE(mentions(message, "nom_voltage")) << message;
}

TEST(Liberty, MissingAttributeFails) {
    std::string message = failure_of([] { read_header(case_file("liberty_no_derate.lib")); });
    EXPECT_TRUE(mentions(message, "liberty_no_derate.lib")) << message;
    EXPECT_TRUE(mentions(message, "slew_derate_from_library")) << message;
}

TEST(Liberty, LargestFileParsesQuickly) {
    auto start = std::chrono::steady_clock::now();
    Group library = read_liberty(shipped_liberty("hdll", "ff_100C_1v95"));
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_GT(library.all("cell").size(), 100u);
    EXPECT_LT(seconds, 5.0);
    RecordProperty("parse_seconds", std::to_string(seconds));
    std::printf("hdll ff_100C_1v95 read and parsed in %.2f s\n", seconds);
}
