#include "couple/study_stage.h"

#include <algorithm>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "couple/modes.h"
#include "couple/pair.h"
#include "couple/study.h"
#include "couple/wire.h"
#include "drive/drive.h"
#include "kit/kit.h"
#include "kit/kit_stage.h"
#include "kit/liberty.h"
#include "report/driver_report.h"
#include "spice/runner.h"

namespace fs = std::filesystem;

namespace pinch::couple {

namespace {

// the largest switching resistance of a cell in the driver table beside the Liberty, to size time windows
double driver_resistance_estimate(const std::string& library, const std::string& corner, const std::string& cell) {
    fs::path path = "liberty/pinch_couple_" + library + "__" + corner + ".driver.csv";
    double largest = 0;
    for (const auto& figure : report::read_driver_table(path))
        if (figure.cell == cell && figure.figure == "switching")
            largest = std::max(largest, figure.ohms);
    if (largest <= 0)
        throw std::runtime_error(path.string() + " holds no switching resistance of " + cell);
    return largest;
}

std::string key_word(std::string text) {
    for (char& c : text)
        if (c == ' ' || c == '=' || c == ',')
            c = '_';
    return text;
}

// one cell of the study at one library and corner
struct StudyCell {
    std::string library, corner, root, name, flavour;
    kit::Header header;
    std::string process;
    Driver driver;
    double load = 0;
    std::string function, three_state;
    std::vector<std::string> inputs;
};

// the points of one wire, slew, mode and form: both victim edges of a switching mode, or every holding
// state of a glitch mode
void add_points(const StudyCell& cell, const WireCase& wire, double ratio, double slew, Mode mode, Form form,
                int segments, std::vector<Point>& points, std::vector<StudyRow>& rows) {
    bool glitch = mode == Mode::glitch_low || mode == Mode::glitch_high;
    auto input_of = [](const LineInput& line, const std::string& pin) {
        if (line.switching)
            return line.input_rising ? Input::rise : Input::fall;
        for (const auto& [held_pin, level] : line.held)
            if (held_pin == pin)
                return level ? Input::high : Input::low;
        throw std::runtime_error("input " + pin + " has no level");
    };
    for (bool victim_rising : {true, false}) {
        if (glitch && !victim_rising)
            continue;
        for (const auto& lines :
             mode_lines(mode, cell.function, cell.three_state, cell.inputs, cell.inputs[0], {}, victim_rising)) {
            Point point;
            point.header = cell.header;
            point.process = cell.process;
            point.wire = {wire.resistance, wire.ground, wire.coupling};
            point.form = form;
            point.segments = segments;
            point.victim = cell.driver;
            point.aggressor = cell.driver;
            point.victim_input = input_of(lines.victim, cell.inputs[0]);
            point.aggressor_input = input_of(lines.aggressor, cell.inputs[0]);
            point.slew = slew;
            point.victim_load = cell.load;
            point.aggressor_load = cell.load;

            StudyRow row;
            row.library = cell.library;
            row.corner = cell.corner;
            row.cell = cell.name;
            row.flavour = cell.flavour;
            row.wire_case = wire.number;
            row.ratio = ratio;
            row.slew = slew;
            row.mode = mode_name(mode);
            row.victim_edge = glitch ? lines.victim.level : (victim_rising ? "rise" : "fall");
            row.state = lines.victim.state;
            row.form = form_name(form);
            row.segments = form == Form::distributed ? segments : 1;
            row.noise = glitch;
            std::ostringstream key;
            key << cell.library << "_" << cell.corner.substr(0, 2) << "_" << cell.root << "_c" << wire.number << "_r"
                << ratio << "_s" << slew * 1e12 << "_" << row.mode << "_" << row.victim_edge << "_"
                << key_word(row.state) << "_" << row.form << row.segments;
            point.key = key.str();
            row.key = point.key;
            points.push_back(point);
            rows.push_back(row);
        }
    }
}

StudyCell study_cell(spice::Runner& runner, const StudyOptions& options, const std::string& library,
                     const std::string& corner, const std::string& root) {
    kit::Header header = kit::read_header(kit::shipped_liberty(library, corner));
    auto catalogue = kit::read_catalogue(library, corner);
    std::string flavour = library == "hd" ? options.hd_flavour : kit::default_flavour(library);
    if (flavour != kit::default_flavour(library) && flavour != "hd_plain")
        throw std::runtime_error("unknown flavour " + flavour + " for " + library);

    std::string name = kit::cell_name(library, root);
    auto found = std::find_if(catalogue.begin(), catalogue.end(), [&](const kit::Cell& c) { return c.name == name; });
    if (found == catalogue.end())
        throw std::runtime_error("no " + name + " in the catalogue");
    std::vector<std::string> inputs;
    const kit::Pin* output = nullptr;
    for (const auto& pin : found->pins)
        if (pin.direction == "input")
            inputs.push_back(pin.name);
        else
            output = &pin;
    if (inputs.size() != 1 || !output || !output->three_state.empty())
        throw std::runtime_error(name + ": only single-input cells are studied so far");
    auto netlist = kit::find_netlist(options.kit, name, flavour);
    drive::Setup setup{library, corner, corner.substr(0, 2), header, name, netlist.path, netlist.ports};

    // the receiver is the cell's own input capacitance, as pinch drive measures it
    double load = 0.5 * (drive::input_capacitance(runner, setup, inputs[0], {}, true, 100e-12, 5e-15) +
                         drive::input_capacitance(runner, setup, inputs[0], {}, false, 100e-12, 5e-15));
    double ohms = driver_resistance_estimate(library, corner, name);
    bool inverting = input_edge(output->function, inputs[0], {}, true) == false;
    Driver driver = cell_driver(setup, inputs[0], output->name, {}, inverting, ohms);
    return {library, corner, root,   name,    flavour,          header,
            setup.process, driver, load, output->function, output->three_state, inputs};
}

void fill_row(StudyRow& row, const std::map<std::string, const Figures*>& by_key) {
    auto found = by_key.find(row.key);
    if (found == by_key.end())
        throw std::runtime_error("no figures for point " + row.key);
    const Figures& figure = *found->second;
    if (row.noise) {
        if (!figure.noise)
            throw std::runtime_error("point " + row.key + " gave no peak noise");
        row.peak = figure.noise->peak;
        row.peak_time = figure.noise->time;
    } else {
        if (!figure.delay)
            throw std::runtime_error("point " + row.key + " gave no victim delay");
        row.cell_delay = figure.delay->cell;
        row.wire_delay = figure.delay->wire;
        row.delay = figure.delay->total;
        row.far_slew = figure.delay->slew;
    }
}

}

void run_study(const StudyOptions& options) {
    std::vector<double> ratios = options.ratios.empty() ? coupling_ratios : options.ratios;
    std::vector<double> slews = options.slews.empty() ? aggressor_slews : options.slews;
    std::vector<Mode> modes;
    for (const auto& name : options.modes)
        modes.push_back(mode_from_name(name));
    std::vector<Form> forms;
    for (const auto& name : options.forms)
        forms.push_back(form_from_name(name));

    auto wire_cases = read_wire_cases(options.fixture);
    spice::Runner runner("build", options.workers);
    runner.set_cached_only(options.cached_only);
    std::vector<Point> points;
    std::vector<StudyRow> rows;
    for (const auto& library : options.libraries)
        for (const auto& corner : options.corners)
            for (const auto& root : options.cells) {
                StudyCell cell = study_cell(runner, options, library, corner, root);
                for (int number : options.cases) {
                    auto wire_case = std::find_if(wire_cases.begin(), wire_cases.end(),
                                                  [&](const WireCase& w) { return w.number == number; });
                    if (wire_case == wire_cases.end())
                        throw std::runtime_error("no wire case " + std::to_string(number));
                    for (double ratio : ratios)
                        for (double slew : slews)
                            for (Mode mode : modes)
                                for (Form form : forms)
                                    add_points(cell, split_by_ratio(*wire_case, ratio), ratio, slew, mode, form,
                                               options.segments, points, rows);
                }
            }

    auto decks = pair_decks(points, 40);
    if (!options.export_list.empty()) {
        std::ofstream stream(options.export_list);
        int count = 0;
        for (const auto& deck : decks) {
            std::string line = runner.export_deck(deck);
            if (!line.empty()) {
                stream << line << "\n";
                ++count;
            }
        }
        std::cerr << "pinch study: wrote " << count << " of " << decks.size() << " decks to the job list "
                  << options.export_list.string() << "; the rest are cached\n";
        return;
    }

    auto results = runner.run(decks);
    auto figures = pair_figures(points, results);
    std::map<std::string, const Figures*> by_key;
    for (const auto& figure : figures)
        by_key[figure.key] = &figure;
    for (auto& row : rows)
        fill_row(row, by_key);

    const fs::path& out = options.out;
    fs::create_directories(out.parent_path());
    {
        std::ofstream stream(out);
        stream << "# generated by pinch study (pinch-couple); do not edit\n" << results_header() << "\n";
        for (const auto& row : rows)
            stream << results_line(row) << "\n";
    }
    fs::path uncertainty = out;
    uncertainty.replace_extension(".uncertainty.csv");
    std::ofstream(uncertainty) << "# generated by pinch study (pinch-couple); do not edit\n"
                               << uncertainty_table(rows);
    std::cerr << "pinch study: wrote " << out.string() << " and " << uncertainty.string() << ", " << rows.size()
              << " points, " << runner.started() << " ngspice runs\n";
}

}
