#include "report/model_sets.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <future>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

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

}

KitArc kit_arc(const kit::Group& library, const std::string& cell, const std::string& where) {
    const kit::Group* group = library.find("cell", cell);
    if (!group)
        throw std::runtime_error(where + ": no cell " + cell);
    std::vector<const kit::Group*> inputs, outputs;
    for (const kit::Group* pin : group->all("pin")) {
        const std::string* direction = pin->attribute("direction");
        if (direction && *direction == "input")
            inputs.push_back(pin);
        else if (direction && *direction == "output")
            outputs.push_back(pin);
    }
    if (inputs.size() != 1 || outputs.size() != 1)
        throw std::runtime_error(where + ": " + cell + " is not a single-input, single-output cell");
    KitArc arc;
    arc.related = inputs[0]->names.empty() ? "" : inputs[0]->names.front();
    arc.pin = outputs[0]->names.empty() ? "" : outputs[0]->names.front();
    auto timings = outputs[0]->all("timing");
    if (timings.size() != 1)
        throw std::runtime_error(where + ": " + cell + " has " + std::to_string(timings.size()) +
                                 " timing arcs on its output, one is needed");
    const std::string* related = timings[0]->attribute("related_pin");
    const std::string* sense = timings[0]->attribute("timing_sense");
    if (!related || *related != arc.related)
        throw std::runtime_error(where + ": " + cell + ": the output's arc is not related to " + arc.related);
    if (!sense || (*sense != "positive_unate" && *sense != "negative_unate"))
        throw std::runtime_error(where + ": " + cell + ": the arc has no positive or negative sense");
    arc.sense = *sense;
    return arc;
}

std::vector<KitPoint> kit_points(const kit::Group& library, const kit::Header& header, const std::string& cell,
                                 const KitArc& arc, const std::string& where) {
    const kit::Group* group = library.find("cell", cell);
    if (!group)
        throw std::runtime_error(where + ": no cell " + cell);
    const kit::Group* pin = group->find("pin", arc.pin);
    if (!pin)
        throw std::runtime_error(where + ": " + cell + " has no pin " + arc.pin);
    const kit::Group* timing = nullptr;
    for (const kit::Group* candidate : pin->all("timing")) {
        const std::string* related = candidate->attribute("related_pin");
        if (related && *related == arc.related)
            timing = candidate;
    }
    if (!timing)
        throw std::runtime_error(where + ": " + cell + " has no arc from " + arc.related + " to " + arc.pin);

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

    out << "## Medians\n\n"
        << "| library | corner | models | supply (V) | run | median absolute error | median signed error | "
           "delays, signed | slews, signed |\n"
        << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& comparison : comparisons) {
        Medians m = medians(comparison);
        std::string absolute = percent(m.absolute);
        absolute.erase(0, 1);
        out << "| " << comparison.library << " | " << comparison.setup.corner << " | "
            << drive::model_set_name(comparison.setup.models) << " | " << supply_text(comparison.voltage) << " | "
            << comparison.run << " | " << absolute << " | " << percent(m.signed_error) << " | " << percent(m.delays)
            << " | " << percent(m.slews) << " |\n";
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

std::string model_sets_command(const ModelSetsRequest& request) {
    std::string libraries;
    for (const auto& library : request.libraries)
        libraries += (libraries.empty() ? "" : ",") + library;
    return "pinch model-sets --libraries " + libraries + " --cell " + request.cell + " --setups " +
           setups_text(request.setups) + " --out " + request.out.string();
}

int run_model_sets(const ModelSetsRequest& request) {
    struct Job {
        Comparison comparison;
        drive::Setup setup;
        drive::Arc arc;
        double calibration_load = 0;
        fs::path liberty;
    };

    // every input is read before the first ngspice run
    std::vector<Job> jobs;
    for (const auto& library : request.libraries) {
        std::string cell = kit::cell_name(library, request.cell);
        kit::NetlistEntry netlist = kit::find_netlist(request.kit, cell, kit::default_flavour(library));
        for (const auto& setup : request.setups) {
            Job job;
            job.liberty = kit::shipped_liberty(library, setup.corner);
            std::string where = job.liberty.string();
            kit::Group kit_library = kit::read_liberty(job.liberty);
            kit::Header header = kit::read_header(job.liberty);
            KitArc arc = kit_arc(kit_library, cell, where);
            const kit::Group* cell_group = kit_library.find("cell", cell);
            job.calibration_load =
                drive::largest_load(kit::index_range(kit_library, *cell_group, header, where).largest_load);
            job.arc.related = arc.related;
            job.arc.pin = arc.pin;
            job.arc.sense = arc.sense;

            job.setup = {library, setup.corner, setup.corner.substr(0, 2), header, cell, netlist.path, netlist.ports,
                         setup.models};
            if (setup.voltage > 0)
                job.setup.header.voltage = setup.voltage;
            job.comparison.library = library;
            job.comparison.cell = cell;
            job.comparison.flavour = kit::default_flavour(library);
            job.comparison.setup = setup;
            job.comparison.voltage = job.setup.header.voltage;
            for (const auto& point : kit_points(kit_library, header, cell, arc, where))
                job.comparison.points.push_back({point, 0, 0});
            jobs.push_back(std::move(job));
        }
    }

    spice::Runner runner(request.build, request.workers);
    drive::Limits limits;
    std::vector<Comparison> comparisons;
    for (auto& job : jobs) {
        job.comparison.run = setup_run_id(runner, job.setup, job.liberty);
        auto edge_runs = [&](bool rising) {
            std::vector<std::pair<double, double>> points;
            for (const auto& point : job.comparison.points)
                if ((point.kit.edge == "rise") == rising)
                    points.emplace_back(point.kit.slew, point.kit.load);
            return drive::run_points(runner, job.setup, job.arc, rising, points, job.calibration_load, limits);
        };
        auto rise = std::async(std::launch::async, edge_runs, true);
        auto fall = edge_runs(false);
        auto rises = rise.get();
        size_t next_rise = 0, next_fall = 0;
        for (auto& point : job.comparison.points) {
            auto [delay, transition] = point.kit.edge == "rise" ? rises.at(next_rise++) : fall.at(next_fall++);
            point.delay = delay;
            point.transition = transition;
        }
        Medians m = medians(job.comparison);
        std::cerr << "pinch model-sets: " << job.comparison.library << " " << job.comparison.setup.corner << " "
                  << drive::model_set_name(job.setup.models) << " " << supply_text(job.comparison.voltage)
                  << " V, run " << job.comparison.run << ": median absolute error " << fixed(100 * m.absolute, 1)
                  << "%, median error " << percent(m.signed_error) << "\n";
        comparisons.push_back(job.comparison);
    }

    if (request.out.has_parent_path())
        fs::create_directories(request.out.parent_path());
    std::ofstream stream(request.out);
    stream << model_sets_report(comparisons, model_sets_command(request));
    if (!stream)
        throw std::runtime_error("cannot write " + request.out.string());
    std::cerr << "pinch model-sets: wrote " << request.out.string() << "\n";
    return 0;
}

}
