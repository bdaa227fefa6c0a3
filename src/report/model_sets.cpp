#include "report/model_sets.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <future>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cli/outputs.h"
#include "drive/holding.h"
#include "kit/function.h"
#include "kit/kit.h"
#include "kit/kit_stage.h"
#include "spice/render.h"

namespace fs = std::filesystem;

namespace pinch::report {

namespace {

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::stringstream stream(text);
    std::string part;
    while (std::getline(stream, part, separator))
        parts.push_back(part);
    if (!text.empty() && text.back() == separator)
        parts.emplace_back();
    return parts;
}

bool read_number(std::string text, double& value) {
    text.erase(0, text.find_first_not_of(" \t"));
    text.erase(text.find_last_not_of(" \t") + 1);
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

std::vector<double> numbers(const kit::Group& table, const std::string& key, const std::string& where) {
    const auto* arguments = table.arguments(key);
    if (!arguments || arguments->empty())
        throw std::runtime_error(where + ": line " + std::to_string(table.line) + ": " + table.kind + " without " +
                                 key);
    std::vector<double> values;
    for (const auto& argument : *arguments)
        for (const auto& item : split(argument, ',')) {
            double value;
            if (!read_number(item, value))
                throw std::runtime_error(where + ": line " + std::to_string(table.line) + ": " + table.kind + " " +
                                         key + " value is not a number: \"" + item + "\"");
            values.push_back(value);
        }
    return values;
}

// a kit table by slew and load, in the header's units
struct KitTable {
    std::vector<double> slews, loads;
    std::vector<std::vector<double>> values;
    std::string kind;
    int line = 0;
};

KitTable read_table(const kit::Group& library, const kit::Group& timing, const std::string& kind,
                    const std::string& cell, const std::string& where) {
    auto tables = timing.all(kind);
    if (tables.size() != 1)
        throw std::runtime_error(where + ": " + cell + " has " + std::to_string(tables.size()) + " " + kind +
                                 " tables on its arc, one is needed");
    const kit::Group& group = *tables[0];
    std::string template_name = group.names.empty() ? "" : group.names.front();
    const kit::Group* layout = library.find("lu_table_template", template_name);
    const std::string* first = layout ? layout->attribute("variable_1") : nullptr;
    const std::string* second = layout ? layout->attribute("variable_2") : nullptr;
    if (!first || !second || *first != "input_net_transition" || *second != "total_output_net_capacitance")
        throw std::runtime_error(where + ": " + cell + ": table template '" + template_name + "' is not slew by load");

    KitTable table;
    table.kind = kind;
    table.line = group.line;
    table.slews = numbers(group, "index_1", where);
    table.loads = numbers(group, "index_2", where);
    auto flat = numbers(group, "values", where);
    if (flat.size() != table.slews.size() * table.loads.size())
        throw std::runtime_error(where + ": line " + std::to_string(group.line) + ": " + cell + " " + kind + " holds " +
                                 std::to_string(flat.size()) + " values for " + std::to_string(table.slews.size()) +
                                 " by " + std::to_string(table.loads.size()) + " index points");
    for (size_t i = 0; i < table.slews.size(); ++i)
        table.values.emplace_back(flat.begin() + i * table.loads.size(), flat.begin() + (i + 1) * table.loads.size());
    return table;
}

// the kit prints an index to ten digits; one part in a million tells its points apart
size_t position(const std::vector<double>& axis, double value) {
    for (size_t i = 0; i < axis.size(); ++i)
        if (std::abs(axis[i] - value) <= 1e-6 * std::max(std::abs(value), 1e-12))
            return i;
    return axis.size();
}

std::vector<size_t> chosen(size_t count) {
    std::vector<size_t> positions = {0, count / 2, count - 1};
    positions.erase(std::unique(positions.begin(), positions.end()), positions.end());
    return positions;
}

std::string percent(double share) {
    std::ostringstream text;
    text << std::showpos << std::fixed << std::setprecision(1) << 100 * share << "%";
    return text.str();
}

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string supply_text(double voltage) {
    return fixed(voltage, 2);
}

std::string pin_name(const kit::Group& pin) {
    return pin.names.empty() ? "" : pin.names.front();
}

std::vector<const kit::Group*> combinational_groups(const kit::Group& output, const std::string& related) {
    std::vector<const kit::Group*> groups;
    for (const kit::Group* timing : output.all("timing")) {
        const std::string* from = timing->attribute("related_pin");
        const std::string* type = timing->attribute("timing_type");
        if (from && *from == related && (!type || *type == "combinational"))
            groups.push_back(timing);
    }
    return groups;
}

const kit::Group& arc_timing(const kit::Group& library, const std::string& cell, const KitArc& arc,
                             const std::string& where) {
    const kit::Group* group = library.find("cell", cell);
    if (!group)
        throw std::runtime_error(where + ": no cell " + cell);
    const kit::Group* pin = group->find("pin", arc.pin);
    if (!pin)
        throw std::runtime_error(where + ": " + cell + " has no pin " + arc.pin);
    auto timings = combinational_groups(*pin, arc.related);
    if (timings.empty())
        throw std::runtime_error(where + ": " + cell + " has no arc from " + arc.related + " to " + arc.pin);
    if (timings.size() > 1)
        throw std::runtime_error(where + ": " + cell + " has " + std::to_string(timings.size()) +
                                 " combinational groups from " + arc.related + " to " + arc.pin + ", one is needed");
    return *timings.front();
}

std::string side_text(const drive::Levels& side) {
    return side.empty() ? "none" : drive::levels_name(side);
}

}

KitArc kit_arc(const kit::Group& library, const std::string& cell, const std::string& where) {
    const kit::Group* group = library.find("cell", cell);
    if (!group)
        throw std::runtime_error(where + ": no cell " + cell);
    std::vector<std::string> inputs;
    std::vector<const kit::Group*> outputs;
    for (const kit::Group* pin : group->all("pin")) {
        const std::string* direction = pin->attribute("direction");
        if (direction && *direction == "input")
            inputs.push_back(pin_name(*pin));
        else if (direction && *direction == "output")
            outputs.push_back(pin);
    }
    if (inputs.empty() || outputs.size() != 1)
        throw std::runtime_error(where + ": " + cell + " has " + std::to_string(inputs.size()) + " inputs and " +
                                 std::to_string(outputs.size()) + " outputs, one output and an input are needed");
    const kit::Group& output = *outputs[0];
    KitArc arc;
    arc.pin = pin_name(output);

    // the first input in the kit's order with a combinational group
    const kit::Group* timing = nullptr;
    for (const auto& input : inputs) {
        auto groups = combinational_groups(output, input);
        if (groups.empty())
            continue;
        if (groups.size() > 1)
            throw std::runtime_error(where + ": " + cell + " has " + std::to_string(groups.size()) +
                                     " combinational groups from " + input + " to " + arc.pin + ", one is needed");
        arc.related = input;
        timing = groups.front();
        break;
    }
    if (!timing)
        throw std::runtime_error(where + ": " + cell + " has no combinational arc to " + arc.pin);
    const std::string* sense = timing->attribute("timing_sense");
    if (!sense || (*sense != "positive_unate" && *sense != "negative_unate"))
        throw std::runtime_error(where + ": " + cell + ": the arc has no positive or negative sense");
    arc.sense = *sense;
    if (const std::string* when = timing->attribute("when"))
        arc.when = *when;

    const std::string* function = output.attribute("function");
    if (!function)
        throw std::runtime_error(where + ": " + cell + ": output " + arc.pin + " has no function");
    const std::string* three_state = output.attribute("three_state");
    arc.three_state = three_state && three_state->find_first_not_of(" \t") != std::string::npos;
    try {
        auto plans = drive::timing_groups(cell, *function, inputs, three_state ? *three_state : "");
        auto plan = std::find_if(plans.begin(), plans.end(), [&](const drive::ArcPlan& candidate) {
            return candidate.related == arc.related && candidate.type == "combinational" &&
                   candidate.sense == arc.sense;
        });
        if (plan == plans.end())
            throw std::runtime_error(cell + ": the function gives no " + arc.sense + " arc from " + arc.related);

        // the when names the side inputs only, so it must hold at either level of the related pin
        for (const auto& state : plan->states) {
            bool met = true;
            for (int level : {0, 1}) {
                drive::Levels levels = state;
                levels.emplace_back(arc.related, level);
                met = met && (arc.when.empty() || kit::evaluate_function(arc.when, levels));
            }
            if (met)
                arc.sides.push_back(state);
        }
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + ": " + error.what());
    }
    if (arc.sides.empty())
        throw std::runtime_error(where + ": " + cell + ": no state of the other inputs that gives " + arc.related +
                                 "->" + arc.pin + " its sense meets when \"" + arc.when + "\"");
    return arc;
}

std::vector<KitPoint> kit_points(const kit::Group& library, const kit::Header& header, const std::string& cell,
                                 const KitArc& arc, const std::string& where) {
    const kit::Group* timing = &arc_timing(library, cell, arc, where);
    std::vector<KitPoint> points;
    for (const std::string edge : {"rise", "fall"}) {
        KitTable delay = read_table(library, *timing, "cell_" + edge, cell, where);
        KitTable transition = read_table(library, *timing, edge + "_transition", cell, where);
        for (size_t i : chosen(delay.slews.size()))
            for (size_t j : chosen(delay.loads.size())) {
                size_t ti = position(transition.slews, delay.slews[i]);
                size_t tj = position(transition.loads, delay.loads[j]);
                if (ti == transition.slews.size() || tj == transition.loads.size())
                    throw std::runtime_error(where + ": line " + std::to_string(transition.line) + ": " + cell + " " +
                                             transition.kind + " has no index point at slew " +
                                             spice::format_number(delay.slews[i]) + ", load " +
                                             spice::format_number(delay.loads[j]));
                KitPoint point;
                point.edge = edge;
                point.slew = delay.slews[i] * header.time_unit;
                point.load = delay.loads[j] * header.capacitance_unit;
                point.delay = delay.values[i][j] * header.time_unit;
                point.transition = transition.values[ti][tj] * header.time_unit;
                points.push_back(point);
            }
    }
    return points;
}

std::vector<std::pair<double, double>> kit_probes(const kit::Group& library, const kit::Header& header,
                                                  const std::string& cell, const KitArc& arc,
                                                  const std::string& where) {
    KitTable table = read_table(library, arc_timing(library, cell, arc, where), "cell_rise", cell, where);
    const auto& slews = table.slews;
    const auto& loads = table.loads;
    std::vector<std::pair<double, double>> probes = {{slews.front(), loads.front()},
                                                     {slews.front(), loads.back()},
                                                     {slews[slews.size() / 2], loads[loads.size() / 2]},
                                                     {slews.back(), loads.front()},
                                                     {slews.back(), loads.back()}};
    for (auto& [slew, load] : probes) {
        slew *= header.time_unit;
        load *= header.capacitance_unit;
    }
    return probes;
}

double KitSlope::slope() const {
    return (high - low) / (high_load - low_load);
}

double slope_slew(const kit::Group& library, const kit::Header& header, const std::string& cell, const KitArc& arc,
                  const std::string& where) {
    KitTable table = read_table(library, arc_timing(library, cell, arc, where), "rise_transition", cell, where);
    return table.slews[table.slews.size() / 2] * header.time_unit;
}

KitSlope kit_slope(const kit::Group& library, const kit::Header& header, const std::string& cell, const KitArc& arc,
                   const std::string& edge, double slew, const std::string& where) {
    KitTable table = read_table(library, arc_timing(library, cell, arc, where), edge + "_transition", cell, where);
    std::string line = where + ": line " + std::to_string(table.line) + ": " + cell + " " + table.kind;
    size_t row = position(table.slews, slew / header.time_unit);
    if (row == table.slews.size())
        throw std::runtime_error(line + " has no index point at slew " + spice::format_number(slew / header.time_unit));
    size_t last = table.loads.size() - 1;
    if (table.loads.size() < 2 || !(table.loads[last] > table.loads[last - 1]))
        throw std::runtime_error(line + " has no two rising loads at its end to take a slope between");
    KitSlope slope;
    slope.edge = edge;
    slope.slew = table.slews[row] * header.time_unit;
    slope.low_load = table.loads[last - 1] * header.capacitance_unit;
    slope.high_load = table.loads[last] * header.capacitance_unit;
    slope.low = table.values[row][last - 1] * header.time_unit;
    slope.high = table.values[row][last] * header.time_unit;
    return slope;
}

double kit_error(double kit, double run) {
    if (!(std::abs(kit) > 0) || !std::isfinite(run))
        throw std::runtime_error("no relative error against a kit value of " + spice::format_number(kit));
    return (kit - run) / kit;
}

double median(std::vector<double> values) {
    if (values.empty())
        throw std::runtime_error("the median of no values");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

std::vector<ModelSetup> parse_setups(const std::string& text) {
    std::vector<ModelSetup> setups;
    for (const auto& item : split(text, ',')) {
        auto parts = split(item, ':');
        if (parts.size() < 2 || parts.size() > 3)
            throw std::runtime_error("model setup '" + item + "' is not CORNER:SET or CORNER:SET:VOLTAGE");
        if (std::find(kit::corner_names.begin(), kit::corner_names.end(), parts[0]) == kit::corner_names.end())
            throw std::runtime_error("model setup '" + item + "': unknown corner '" + parts[0] + "'");
        ModelSetup setup;
        setup.corner = parts[0];
        setup.models = drive::model_set_from_name(parts[1]);
        if (parts.size() == 3 && (!read_number(parts[2], setup.voltage) || !(setup.voltage > 0)))
            throw std::runtime_error("model setup '" + item + "': supply '" + parts[2] + "' is not a voltage");
        setups.push_back(setup);
    }
    if (setups.empty())
        throw std::runtime_error("no model setup given");
    return setups;
}

std::string setups_text(const std::vector<ModelSetup>& setups) {
    std::string text;
    for (const auto& setup : setups) {
        text += (text.empty() ? "" : ",") + setup.corner + ":" + drive::model_set_name(setup.models);
        if (setup.voltage > 0)
            text += ":" + supply_text(setup.voltage);
    }
    return text;
}

Medians medians(const Comparison& comparison) {
    std::vector<double> all, absolute, delays, slews;
    for (const auto& point : comparison.points) {
        double delay = kit_error(point.kit.delay, point.delay);
        double slew = kit_error(point.kit.transition, point.transition);
        delays.push_back(delay);
        slews.push_back(slew);
        all.insert(all.end(), {delay, slew});
        absolute.insert(absolute.end(), {std::abs(delay), std::abs(slew)});
    }
    return {median(absolute), median(all), median(delays), median(slews)};
}

std::string setup_run_id(const spice::Runner& runner, const drive::Setup& setup, const fs::path& kit_liberty) {
    std::string data = drive::run_id(runner, setup) + "\nmodels " + drive::model_set_name(setup.models) + "\n";
    data += "vdd " + spice::format_number(setup.header.voltage) + "\ntemperature " +
            spice::format_number(setup.header.temperature) + "\nkit " + spice::sha256_hex(kit::read_text(kit_liberty)) +
            "\n";
    return spice::sha256_hex(data).substr(0, 8);
}

std::string model_sets_report(const std::vector<Comparison>& comparisons, const std::string& command) {
    if (comparisons.empty())
        throw std::runtime_error("no comparison to report");
    std::ostringstream out;
    std::string cells;
    for (const auto& comparison : comparisons)
        if (cells.find(comparison.cell) == std::string::npos)
            cells += (cells.empty() ? "" : " and ") + comparison.cell;
    out << "# Device model sets against the kit's tables\n\n"
        << "Generated by `" << command << "` (pinch-couple). Do not edit.\n\n"
        << "The NLDM bench of pinch drive (its deck templates, measures, thresholds and derate) was run on " << cells
        << " at exact index points of the kit's own delay and transition tables: the first, middle and last input "
        << "slew and load, on both output edges, so no kit value is interpolated. Each window is sized by one run at "
        << "the smallest slew into the largest load of pinch drive, and lasts at least that run's delay after the "
        << "input ramp. Each setup names a corner, "
        << "a device model set and the supply. The combined set is the kit's continuous models, which the project "
        << "characterises with and signoff simulates. The discrete set is the kit's older binned models, read "
        << "through the process section of the ngspice model library. The thresholds are fractions of the supply, "
        << "and the temperature is the header's. In hd the netlist is the capacitance-only Magic extraction that the "
        << "hd Liberty is built from (hd_extracted), and in hdll the kit's netlist (hdll_plain).\n\n"
        << "An error is (kit - run) / kit, so a positive error means that the kit's table is slower than the run. "
        << "The median absolute error is taken over the delays and slews together, as signoff's reference check "
        << "takes it, but over these points only. The run id is a short hash of the netlist, every device model "
        << "file that the deck reaches, the start-up file, the deck templates, the ngspice version, the supply, "
        << "the temperature and the kit Liberty.\n\n";

    // a multi-input cell's side inputs get a column of their own
    bool sides = std::any_of(comparisons.begin(), comparisons.end(), [](const Comparison& comparison) {
        return !comparison.rise_side.empty() || !comparison.fall_side.empty();
    });
    out << "## Medians\n\n"
        << "| library | corner | models | supply (V) | run |"
        << (sides ? " side inputs, rise | side inputs, fall |" : "")
        << " median absolute error | median signed error | delays, signed | slews, signed |\n"
        << "|---|---|---|---|---|" << (sides ? "---|---|" : "") << "---|---|---|---|\n";
    for (const auto& comparison : comparisons) {
        Medians m = medians(comparison);
        std::string absolute = percent(m.absolute);
        absolute.erase(0, 1);
        out << "| " << comparison.library << " | " << comparison.setup.corner << " | "
            << drive::model_set_name(comparison.setup.models) << " | " << supply_text(comparison.voltage) << " | "
            << comparison.run << " |";
        if (sides)
            out << " " << side_text(comparison.rise_side) << " | " << side_text(comparison.fall_side) << " |";
        out << " " << absolute << " | " << percent(m.signed_error) << " | " << percent(m.delays) << " | "
            << percent(m.slews) << " |\n";
    }

    // one table per corner, with a delay and a slew column for each setup there
    std::vector<std::string> corners;
    for (const auto& comparison : comparisons)
        if (std::find(corners.begin(), corners.end(), comparison.setup.corner) == corners.end())
            corners.push_back(comparison.setup.corner);
    for (const auto& corner : corners) {
        std::vector<std::string> libraries;
        std::vector<const Comparison*> at_corner;
        for (const auto& comparison : comparisons)
            if (comparison.setup.corner == corner) {
                at_corner.push_back(&comparison);
                if (std::find(libraries.begin(), libraries.end(), comparison.library) == libraries.end())
                    libraries.push_back(comparison.library);
            }
        out << "\n## Points at " << corner << "\n\n"
            << "The input slew, load, delay and output slew are the kit's. Each error column is one setup, whose run id "
            << "stands in the medians.\n\n"
            << "| library | edge | slew (ps) | load (fF) | kit delay (ps) |";
        std::string rule = "|---|---|---|---|---|";
        std::vector<const Comparison*> first;
        for (const auto* comparison : at_corner)
            if (comparison->library == libraries.front())
                first.push_back(comparison);
        for (const auto* comparison : first) {
            out << " " << drive::model_set_name(comparison->setup.models) << " " << supply_text(comparison->voltage)
                << " V |";
            rule += "---|";
        }
        out << " kit slew (ps) |";
        rule += "---|";
        for (const auto* comparison : first) {
            out << " " << drive::model_set_name(comparison->setup.models) << " " << supply_text(comparison->voltage)
                << " V |";
            rule += "---|";
        }
        out << "\n" << rule << "\n";
        for (const auto& library : libraries) {
            std::vector<const Comparison*> runs;
            for (const auto* comparison : at_corner)
                if (comparison->library == library)
                    runs.push_back(comparison);
            if (runs.size() != first.size())
                throw std::runtime_error(library + " at " + corner + " has " + std::to_string(runs.size()) +
                                         " setups, " + std::to_string(first.size()) + " are needed for one table");
            for (size_t k = 0; k < runs.front()->points.size(); ++k) {
                const KitPoint& kit = runs.front()->points[k].kit;
                out << "| " << library << " | " << kit.edge << " | " << fixed(kit.slew * 1e12, 1) << " | "
                    << fixed(kit.load * 1e15, 2) << " | " << fixed(kit.delay * 1e12, 1) << " |";
                for (const auto* run : runs)
                    out << " " << percent(kit_error(kit.delay, run->points.at(k).delay)) << " |";
                out << " " << fixed(kit.transition * 1e12, 1) << " |";
                for (const auto* run : runs)
                    out << " " << percent(kit_error(kit.transition, run->points.at(k).transition)) << " |";
                out << "\n";
            }
        }
    }

    out << "\n## Scope\n\n"
        << "Only the points above were run. Other index points, other cells and the other netlist flavours were not "
        << "run here, and no extraction with resistance was made.\n";
    return out.str();
}

double SlopeRun::slope() const {
    return (high - low) / (kit.high_load - kit.low_load);
}

void check_slope_setups(const std::vector<ModelSetup>& setups) {
    if (setups.empty())
        throw std::runtime_error("no model setup given");
    for (const auto& setup : setups) {
        std::string name = setups_text({setup});
        if (setup.corner != slope_typical_corner && setup.corner != slope_fast_corner)
            throw std::runtime_error("slope setup " + name + " is at neither " + slope_typical_corner + " nor " +
                                     slope_fast_corner);
        if (setup.voltage > 0)
            throw std::runtime_error("slope setup " + name + " sets a supply; slopes are taken at the header's");
    }
    for (const auto& setup : setups)
        for (const auto& corner : {slope_typical_corner, slope_fast_corner}) {
            auto same = std::count_if(setups.begin(), setups.end(), [&](const ModelSetup& other) {
                return other.models == setup.models && other.corner == corner;
            });
            if (same != 1)
                throw std::runtime_error("the " + drive::model_set_name(setup.models) + " models are given " +
                                         std::to_string(same) + " times at " + corner + ", once is needed");
        }
}

SlopeRatio slope_ratio(const std::vector<SlopeRun>& rows, const SlopeRun& row) {
    auto partner = [&](const std::string& corner) {
        const SlopeRun* found = nullptr;
        for (const auto& other : rows)
            if (other.library == row.library && other.cell == row.cell && other.arc == row.arc &&
                other.kit.edge == row.kit.edge && other.setup.models == row.setup.models &&
                other.setup.corner == corner) {
                if (found)
                    throw std::runtime_error(row.library + " " + row.cell + " " + row.kit.edge + " " +
                                             drive::model_set_name(row.setup.models) + " is given twice at " + corner);
                found = &other;
            }
        if (!found)
            throw std::runtime_error(row.library + " " + row.cell + " " + row.kit.edge + " " +
                                     drive::model_set_name(row.setup.models) + " has no row at " + corner);
        return found;
    };
    const SlopeRun* typical = partner(slope_typical_corner);
    const SlopeRun* fast = partner(slope_fast_corner);
    auto ratio = [&](double over, double under) {
        if (!(over > 0) || !(under > 0) || !std::isfinite(over) || !std::isfinite(under))
            throw std::runtime_error(row.library + " " + row.cell + " " + row.kit.edge + " " +
                                     drive::model_set_name(row.setup.models) + ": no ratio of slopes " +
                                     spice::format_number(over) + " and " + spice::format_number(under) +
                                     " s/F, both must be above zero");
        return over / under;
    };
    return {ratio(typical->kit.slope(), fast->kit.slope()), ratio(typical->slope(), fast->slope())};
}

std::string slopes_report(const std::vector<SlopeRun>& rows, const std::string& command) {
    if (rows.empty())
        throw std::runtime_error("no slope to report");
    std::vector<std::string> sets;
    for (const auto& row : rows)
        if (std::find(sets.begin(), sets.end(), drive::model_set_name(row.setup.models)) == sets.end())
            sets.push_back(drive::model_set_name(row.setup.models));
    auto per_femtofarad = [](double slope) { return fixed(slope * 1e-3, 3); };

    std::ostringstream out;
    out << "# Output slew per unit load, tt against ff\n\n"
        << "Generated by `" << command << "` (pinch-couple). Do not edit.\n\n"
        << "At a large load the output slew of a cell grows in proportion to the load, at a rate set by its drive "
           "strength, so the fall of that rate from "
        << slope_typical_corner << " to " << slope_fast_corner
        << " shows how much faster the device models make the cell. Each row takes the slope of the kit's own "
           "transition table between its two largest load index points, at the middle input slew index and with no "
           "interpolation, and the slope of the NLDM bench of pinch drive (its deck templates, measures, thresholds "
           "and derate) run at the same slew and loads with one device model set. The loads are each corner's own "
           "index points, and the slew is an index point of every corner's table. The combined set is the kit's "
           "continuous models, which the project characterises with and signoff simulates, and the discrete set is "
           "the kit's older binned models. The supply and temperature are the header's. In hd the netlist is the "
           "capacitance-only Magic extraction that the hd Liberty is built from (hd_extracted), and in hdll the "
           "kit's netlist (hdll_plain).\n\n"
        << "Each arc is the cell's first input with a combinational group in the kit's Liberty. The side inputs "
           "are held in the state that the group's when names, or, where the group has none, in the state that "
           "sensitises the arc. Where several states do, each is run at five index points of the kit's cell_rise "
           "table (each pair of its first and last slew and load, and the middle of both), and the state whose "
           "delays sum largest is taken, as pinch drive takes it. The run id is a short hash of the netlist, every "
           "device model file that the deck reaches, the start-up file, the deck templates, the ngspice version, the "
           "supply, the temperature and the kit Liberty.\n\n";

    out << "## Ratios\n\n"
        << "Each figure is the slope at " << slope_typical_corner << " over the slope at " << slope_fast_corner
        << ", so a larger figure means that the output edge gains more speed from one corner to the other.\n\n"
        << "| library | cell | arc | edge | kit |";
    std::string rule = "|---|---|---|---|---|";
    for (const auto& set : sets) {
        out << " " << set << " |";
        rule += "---|";
    }
    out << "\n" << rule << "\n";
    std::vector<std::string> seen;
    for (const auto& row : rows) {
        std::string key = row.library + " " + row.cell + " " + row.arc + " " + row.kit.edge;
        if (std::find(seen.begin(), seen.end(), key) != seen.end())
            continue;
        seen.push_back(key);
        const SlopeRun* first = nullptr;
        std::vector<std::string> figures;
        for (const auto& set : sets) {
            auto found = std::find_if(rows.begin(), rows.end(), [&](const SlopeRun& other) {
                return other.library == row.library && other.cell == row.cell && other.arc == row.arc &&
                       other.kit.edge == row.kit.edge && drive::model_set_name(other.setup.models) == set;
            });
            if (found == rows.end())
                throw std::runtime_error(key + " has no " + set + " row");
            if (!first)
                first = &*found;
            figures.push_back(fixed(slope_ratio(rows, *found).run, 2));
        }
        out << "| " << row.library << " | " << row.cell << " | " << row.arc << " | " << row.kit.edge << " | "
            << fixed(slope_ratio(rows, *first).kit, 2) << " |";
        for (const auto& figure : figures)
            out << " " << figure << " |";
        out << "\n";
    }

    out << "\n## Slopes\n\n"
        << "The slew and loads are the kit's index points, and each tt/ff figure is the one of the Ratios table "
           "for the row's cell, edge and model set.\n\n"
        << "| library | cell | arc | edge | corner | models | run | side inputs | slew (ps) | loads (fF) | "
           "kit slope (ps/fF) | run slope (ps/fF) | kit tt/ff | run tt/ff |\n"
        << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows) {
        SlopeRatio ratio = slope_ratio(rows, row);
        out << "| " << row.library << " | " << row.cell << " | " << row.arc << " | " << row.kit.edge << " | "
            << row.setup.corner << " | " << drive::model_set_name(row.setup.models) << " | " << row.run << " | "
            << side_text(row.side) << " | " << fixed(row.kit.slew * 1e12, 1) << " | "
            << fixed(row.kit.low_load * 1e15, 2) << " to " << fixed(row.kit.high_load * 1e15, 2) << " | "
            << per_femtofarad(row.kit.slope()) << " | " << per_femtofarad(row.slope()) << " | "
            << fixed(ratio.kit, 2) << " | " << fixed(ratio.run, 2) << " |\n";
    }

    out << "\n## Scope\n\n"
        << "Only the slews and loads above were run, two points of each row's transition table. Delays, other "
           "index points, other arcs of the cells and the other netlist flavours were not run here.\n";
    return out.str();
}

std::vector<ModelSetup> default_setups(bool slopes) {
    if (slopes)
        return parse_setups("tt_025C_1v80:combined,tt_025C_1v80:discrete,ff_100C_1v95:combined,ff_100C_1v95:discrete");
    return ModelSetsRequest().setups;
}

fs::path default_out(bool slopes) {
    return slopes ? "reports/ff_slew_slopes.md" : "reports/ss_model_sets.md";
}

std::string model_sets_command(const ModelSetsRequest& request) {
    auto joined = [](const std::vector<std::string>& names) {
        std::string text;
        for (const auto& name : names)
            text += (text.empty() ? "" : ",") + name;
        return text;
    };
    fs::path out = request.out.empty() ? default_out(request.slopes) : request.out;
    return std::string("pinch model-sets") + (request.slopes ? " --slopes" : "") + " --libraries " +
           joined(request.libraries) + (request.slopes ? " --cells " : " --cell ") + joined(request.cells) +
           " --setups " + setups_text(request.setups) + " --out " + out.string();
}

namespace {

// one cell at one setup, every input read
struct Job {
    std::string library;
    ModelSetup request;
    drive::Setup setup;
    KitArc kit;
    drive::Arc arc;
    double calibration_load = 0;
    std::vector<std::pair<double, double>> probes;  // where the kit leaves a choice of side state
    fs::path liberty;
    std::string run;
    std::vector<KitPoint> points;
    KitSlope rise_slope, fall_slope;
};

// the one side state, or the slowest at the probes where the kit leaves a choice
drive::Levels edge_side(spice::Runner& runner, const Job& job, bool rising, const drive::Limits& limits) {
    if (job.kit.sides.size() == 1)
        return job.kit.sides.front();
    drive::ArcPlan plan{job.arc.related, job.arc.sense, job.kit.sides};
    return drive::pick_side_state(runner, job.setup, plan, job.arc.pin, rising, job.probes, job.calibration_load,
                                  limits)
        .side;
}

std::vector<Job> read_jobs(const ModelSetsRequest& request) {
    std::map<fs::path, kit::Group> kits;
    auto kit_library = [&](const fs::path& path) -> const kit::Group& {
        auto found = kits.find(path);
        if (found == kits.end())
            found = kits.emplace(path, kit::read_liberty(path)).first;
        return found->second;
    };

    std::vector<Job> jobs;
    for (const auto& library : request.libraries)
        for (const auto& root : request.cells) {
            std::string cell = kit::cell_name(library, root);
            kit::NetlistEntry netlist = kit::find_netlist(request.kit, cell, kit::default_flavour(library));
            double slew = 0;
            for (const auto& setup : request.setups) {
                Job job;
                job.library = library;
                job.request = setup;
                job.liberty = kit::shipped_liberty(library, setup.corner);
                std::string where = job.liberty.string();
                const kit::Group& kit_group = kit_library(job.liberty);
                kit::Header header = kit::read_header(job.liberty);
                job.kit = kit_arc(kit_group, cell, where);
                const kit::Group* cell_group = kit_group.find("cell", cell);
                kit::IndexRange range = kit::index_range(kit_group, *cell_group, header, where);
                job.calibration_load = drive::largest_load(range.largest_load);
                if (job.kit.sides.size() > 1)
                    job.probes = kit_probes(kit_group, header, cell, job.kit, where);
                job.arc.related = job.kit.related;
                job.arc.pin = job.kit.pin;
                job.arc.sense = job.kit.sense;

                job.setup = {library, setup.corner, setup.corner.substr(0, 2), header, cell, netlist.path,
                             netlist.ports, setup.models};
                job.setup.three_state = job.kit.three_state;
                if (setup.voltage > 0)
                    job.setup.header.voltage = setup.voltage;
                if (request.slopes) {
                    // one input slew for every corner, so that the corners differ only in their loads
                    if (slew == 0)
                        slew = slope_slew(kit_group, header, cell, job.kit, where);
                    job.rise_slope = kit_slope(kit_group, header, cell, job.kit, "rise", slew, where);
                    job.fall_slope = kit_slope(kit_group, header, cell, job.kit, "fall", slew, where);
                } else {
                    job.points = kit_points(kit_group, header, cell, job.kit, where);
                }
                jobs.push_back(std::move(job));
            }
        }
    return jobs;
}

void write_report(const fs::path& out, const std::string& text) {
    if (out.has_parent_path())
        fs::create_directories(out.parent_path());
    std::ofstream stream(out);
    stream << text;
    if (!stream)
        throw std::runtime_error("cannot write " + out.string());
    std::cerr << "pinch model-sets: wrote " << out.string() << "\n";
}

}

int run_model_sets(const ModelSetsRequest& request) {
    if (request.cells.empty())
        throw std::runtime_error("no cell given");
    if (request.slopes)
        check_slope_setups(request.setups);
    else if (request.cells.size() != 1)
        throw std::runtime_error("the points report takes one cell, " + std::to_string(request.cells.size()) +
                                 " are given");
    fs::path out = request.out.empty() ? default_out(request.slopes) : request.out;
    cli::check_output(out);

    // every input is read before the first ngspice run
    std::vector<Job> jobs = read_jobs(request);
    spice::Runner runner(request.build, request.workers);
    drive::Limits limits;
    for (auto& job : jobs)
        job.run = setup_run_id(runner, job.setup, job.liberty);

    if (request.slopes) {
        std::vector<SlopeRun> rows;
        for (const auto& edge : {"rise", "fall"})
            for (const auto& job : jobs) {
                bool rising = std::string(edge) == "rise";
                SlopeRun row;
                row.library = job.library;
                row.cell = job.setup.cell;
                row.arc = job.arc.related + "->" + job.arc.pin;
                row.setup = job.request;
                row.run = job.run;
                row.kit = rising ? job.rise_slope : job.fall_slope;
                rows.push_back(row);
            }

        // both edges of a job at once
        auto measure = [&](SlopeRun& row, const Job& job) {
            bool rising = row.kit.edge == "rise";
            drive::Arc arc = job.arc;
            arc.side = row.side = edge_side(runner, job, rising, limits);
            auto found = drive::run_points(runner, job.setup, arc, rising,
                                           {{row.kit.slew, row.kit.low_load}, {row.kit.slew, row.kit.high_load}},
                                           job.calibration_load, limits);
            row.low = found.at(0).second;
            row.high = found.at(1).second;
        };
        size_t half = jobs.size();
        for (size_t i = 0; i < half; ++i) {
            auto rise = std::async(std::launch::async, measure, std::ref(rows[i]), std::cref(jobs[i]));
            measure(rows[half + i], jobs[i]);
            rise.get();
            std::cerr << "pinch model-sets: " << rows[i].library << " " << rows[i].cell << " " << rows[i].setup.corner
                      << " " << drive::model_set_name(rows[i].setup.models) << ", run " << rows[i].run
                      << ": rise slope " << fixed(rows[i].slope() * 1e-3, 3) << " ps/fF (kit "
                      << fixed(rows[i].kit.slope() * 1e-3, 3) << "), fall " << fixed(rows[half + i].slope() * 1e-3, 3)
                      << " ps/fF (kit " << fixed(rows[half + i].kit.slope() * 1e-3, 3) << ")\n";
        }

        // rows by cell, edge, corner and model set
        std::vector<SlopeRun> ordered;
        for (const auto& library : request.libraries)
            for (const auto& root : request.cells)
                for (const auto& edge : {"rise", "fall"})
                    for (const auto& corner : {slope_typical_corner, slope_fast_corner})
                        for (const auto& row : rows)
                            if (row.library == library && row.cell == kit::cell_name(library, root) &&
                                row.kit.edge == edge && row.setup.corner == corner)
                                ordered.push_back(row);
        write_report(out, slopes_report(ordered, model_sets_command(request)));
        return 0;
    }

    std::vector<Comparison> comparisons;
    for (auto& job : jobs) {
        Comparison comparison;
        comparison.library = job.library;
        comparison.cell = job.setup.cell;
        comparison.flavour = kit::default_flavour(job.library);
        comparison.setup = job.request;
        comparison.voltage = job.setup.header.voltage;
        comparison.run = job.run;
        for (const auto& point : job.points)
            comparison.points.push_back({point, 0, 0});
        auto edge_runs = [&](bool rising) {
            drive::Arc arc = job.arc;
            arc.side = edge_side(runner, job, rising, limits);
            (rising ? comparison.rise_side : comparison.fall_side) = arc.side;
            std::vector<std::pair<double, double>> points;
            for (const auto& point : comparison.points)
                if ((point.kit.edge == "rise") == rising)
                    points.emplace_back(point.kit.slew, point.kit.load);
            return drive::run_points(runner, job.setup, arc, rising, points, job.calibration_load, limits);
        };
        auto rise = std::async(std::launch::async, edge_runs, true);
        auto fall = edge_runs(false);
        auto rises = rise.get();
        size_t next_rise = 0, next_fall = 0;
        for (auto& point : comparison.points) {
            auto [delay, transition] = point.kit.edge == "rise" ? rises.at(next_rise++) : fall.at(next_fall++);
            point.delay = delay;
            point.transition = transition;
        }
        Medians m = medians(comparison);
        std::cerr << "pinch model-sets: " << comparison.library << " " << comparison.setup.corner << " "
                  << drive::model_set_name(job.setup.models) << " " << supply_text(comparison.voltage) << " V, run "
                  << comparison.run << ": median absolute error " << fixed(100 * m.absolute, 1)
                  << "%, median error " << percent(m.signed_error) << "\n";
        comparisons.push_back(comparison);
    }
    write_report(out, model_sets_report(comparisons, model_sets_command(request)));
    return 0;
}

}
