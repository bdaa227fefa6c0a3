#include <algorithm>
#include <fstream>
#include <future>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "couple/modes.h"
#include "couple/pair.h"
#include "couple/study.h"
#include "couple/wire.h"
#include "drive/drive.h"
#include "drive/holding.h"
#include "drive/thevenin.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "kit/netlist.h"
#include "report/driver_report.h"
#include "report/model_sets.h"
#include "spice/runner.h"
#include "write/liberty_writer.h"

namespace fs = std::filesystem;
using namespace pinch;

namespace {

struct Options {
    std::map<std::string, std::string> values;

    Options(int count, char** words, int first) {
        for (int i = first; i < count; ++i) {
            std::string word = words[i];
            if (word.rfind("--", 0) != 0 || i + 1 >= count)
                throw std::runtime_error("expected --name value, got '" + word + "'");
            values[word.substr(2)] = words[++i];
        }
    }
    std::string get(const std::string& name, const std::string& fallback) const {
        auto found = values.find(name);
        return found == values.end() ? fallback : found->second;
    }
};

std::vector<std::string> split(const std::string& text) {
    std::vector<std::string> parts;
    std::stringstream stream(text);
    std::string part;
    while (std::getline(stream, part, ','))
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

int default_workers() {
    unsigned cores = std::thread::hardware_concurrency();
    return cores ? static_cast<int>(cores) : 2;
}

std::string flavour_of(const std::string& library) {
    return library == "hd" ? "hd_extracted" : "hdll_plain";
}

int run_kit(const Options& options) {
    fs::path out = options.get("out", "build/kit");
    auto libraries = split(options.get("libraries", "hd,hdll"));
    auto corners = split(options.get("corners", "tt_025C_1v80,ss_n40C_1v44,ff_100C_1v95"));
    auto roots = split(options.get("cells", "clkbuf_4,buf_8,nand2_2,o21ai_2,mux2i_1,einvp_2"));
    bool plain_hd = options.get("hd-plain", "yes") == "yes";
    fs::create_directories(out);

    std::ofstream table(out / "corners.csv");
    table << "library,corner,voltage,temperature,slew_derate,input_rise,output_rise,slew_lower_rise,slew_upper_rise\n";
    for (const auto& library : libraries)
        for (const auto& corner : corners) {
            auto header = kit::read_header(kit::shipped_liberty(library, corner));
            const auto& t = header.thresholds;
            table << library << "," << corner << "," << header.voltage << "," << header.temperature << ","
                  << header.slew_derate << "," << t.input_rise << "," << t.output_rise << "," << t.slew_lower_rise
                  << "," << t.slew_upper_rise << "\n";
        }

    std::ofstream catalogue(out / "catalogue.csv");
    catalogue << "library,cell,area,pin,direction,function,three_state\n";
    for (const auto& library : libraries)
        for (const auto& cell : kit::read_catalogue(library, corners.front()))
            for (const auto& pin : cell.pins)
                catalogue << library << "," << cell.name << "," << cell.area << "," << pin.name << "," << pin.direction
                          << ",\"" << pin.function << "\",\"" << pin.three_state << "\"\n";

    std::vector<std::future<kit::Prepared>> jobs;
    for (const auto& library : libraries)
        for (const auto& root : roots) {
            std::string cell = kit::cell_name(library, root);
            if (library == "hdll" || plain_hd)
                jobs.push_back(std::async(std::launch::async, [=] {
                    return kit::prepare_plain(library, cell, out / "netlists" / (library + "_plain"));
                }));
            if (library == "hd")
                jobs.push_back(std::async(std::launch::async, [=] {
                    return kit::extract_with_magic(cell, out / "netlists" / "hd_extracted" / cell);
                }));
        }
    std::ofstream netlists(out / "netlists.csv");
    netlists << "cell,path,ports,devices,capacitance\n";
    for (auto& job : jobs) {
        auto prepared = job.get();
        std::string ports;
        for (const auto& port : prepared.ports)
            ports += (ports.empty() ? "" : " ") + port;
        netlists << prepared.cell << "," << prepared.path.string() << "," << ports << "," << prepared.devices << ","
                 << prepared.capacitance << "\n";
        std::cerr << "pinch kit: " << prepared.path.string() << ", " << prepared.devices << " devices\n";
    }
    return 0;
}

struct NetlistEntry {
    fs::path path;
    std::vector<std::string> ports;
};

NetlistEntry find_netlist(const fs::path& kit_folder, const std::string& cell, const std::string& flavour) {
    std::ifstream stream(kit_folder / "netlists.csv");
    if (!stream)
        throw std::runtime_error("no " + (kit_folder / "netlists.csv").string() + "; run pinch kit first");
    std::string line;
    std::getline(stream, line);
    while (std::getline(stream, line)) {
        auto parts = split(line);
        if (parts.size() < 3 || parts[0] != cell || parts[1].find("/" + flavour + "/") == std::string::npos)
            continue;
        NetlistEntry entry{parts[1], {}};
        std::stringstream ports(parts[2]);
        std::string port;
        while (ports >> port)
            entry.ports.push_back(port);
        return entry;
    }
    throw std::runtime_error("no " + flavour + " netlist of " + cell + " in " + (kit_folder / "netlists.csv").string());
}

struct Characterised {
    drive::CellModel model;
    std::vector<drive::HoldingCurve> holding;
};

Characterised characterise_cell(spice::Runner& runner, const drive::Setup& setup, const kit::Cell& cell,
                                const drive::Limits& limits) {
    drive::CellModel model;
    model.name = cell.name;
    model.area = cell.area;
    std::vector<const kit::Pin*> inputs, outputs;
    for (const auto& pin : cell.pins)
        (pin.direction == "input" ? inputs : outputs).push_back(&pin);
    if (outputs.size() != 1 || inputs.size() != 1 || !outputs[0]->three_state.empty())
        throw std::runtime_error(cell.name + ": only single-input cells are characterised so far");
    const auto& output = *outputs[0];
    std::string function = output.function;
    function.erase(std::remove_if(function.begin(), function.end(), [](char c) { return c == ' ' || c == '(' || c == ')'; }),
                   function.end());
    std::string sense;
    if (function == inputs[0]->name)
        sense = "positive_unate";
    else if (function == "!" + inputs[0]->name)
        sense = "negative_unate";
    else
        throw std::runtime_error(cell.name + ": function " + output.function + " is not built yet");
    model.output = output.name;
    model.function = output.function;

    double largest_slew = cell.largest_slew;
    double smallest_load = cell.smallest_load;
    double largest_load = drive::largest_load(cell.largest_load);
    model.max_capacitance = largest_load;
    model.max_transition = largest_slew;

    drive::Arc arc;
    arc.related = inputs[0]->name;
    arc.pin = output.name;
    arc.sense = sense;
    auto rise = std::async(std::launch::async, [&] {
        return drive::characterise_table(runner, setup, arc, true, largest_slew, smallest_load, largest_load, limits);
    });
    arc.fall = drive::characterise_table(runner, setup, arc, false, largest_slew, smallest_load, largest_load, limits);
    arc.rise = rise.get();
    arc.rise_resistance = drive::switching_resistance(arc.rise, setup.header, true).middle;
    arc.fall_resistance = drive::switching_resistance(arc.fall, setup.header, false).middle;
    model.arcs.push_back(arc);

    drive::InputPin pin;
    pin.name = inputs[0]->name;
    double slew = 100e-12, load = 5e-15;
    pin.rise_capacitance = drive::input_capacitance(runner, setup, pin.name, {}, true, slew, load);
    pin.fall_capacitance = drive::input_capacitance(runner, setup, pin.name, {}, false, slew, load);
    model.inputs.push_back(pin);

    // holding curves, the weakest state of each level on the pin
    double vdd = setup.header.voltage;
    auto states = drive::holding_states(output.function, output.three_state, {inputs[0]->name});
    auto curves = drive::holding_curves(runner, setup, output.name, states, drive::holding_points);
    model.steady_state_low = drive::holding_resistance(drive::weakest_state(curves, "low", vdd), vdd);
    model.steady_state_high = drive::holding_resistance(drive::weakest_state(curves, "high", vdd), vdd);
    return {model, curves};
}

int run_drive(const Options& options) {
    std::string library = options.get("library", "hd");
    std::string corner = options.get("corner", "tt_025C_1v80");
    fs::path kit_folder = options.get("kit", "build/kit");
    fs::path out = options.get("out", "build/drive/" + library + "__" + corner + ".lib");
    int workers = std::stoi(options.get("workers", std::to_string(default_workers())));
    auto roots = split(options.get("cells", "clkbuf_4,buf_8"));
    std::string flavour = options.get("flavour", flavour_of(library));
    if (flavour.rfind(library + "_", 0) != 0)
        throw std::runtime_error("flavour " + flavour + " does not belong to library " + library);

    spice::Runner runner("build", workers);
    kit::Header header = kit::read_header(kit::shipped_liberty(library, corner));
    auto catalogue = kit::read_catalogue(library, corner);
    drive::Limits limits;

    std::vector<std::future<Characterised>> jobs;
    std::vector<drive::Setup> setups;
    for (const auto& root : roots) {
        std::string name = kit::cell_name(library, root);
        auto found = std::find_if(catalogue.begin(), catalogue.end(), [&](const kit::Cell& c) { return c.name == name; });
        if (found == catalogue.end())
            throw std::runtime_error("no " + name + " in the catalogue");
        auto netlist = find_netlist(kit_folder, name, flavour);
        drive::Setup setup{library, corner, corner.substr(0, 2), header, name, netlist.path, netlist.ports};
        setups.push_back(setup);
        const kit::Cell* cell = &*found;
        jobs.push_back(std::async(std::launch::async, [&runner, setup, cell, &limits] {
            return characterise_cell(runner, setup, *cell, limits);
        }));
    }
    // a cell whose table misses the midpoint limit stays out of the Liberty and is named in the misses file
    std::vector<std::string> names;
    for (const auto& root : roots)
        names.push_back(kit::cell_name(library, root));
    std::vector<std::string> left_out;
    std::string pending_path = options.get("leave-out", "");
    if (!pending_path.empty()) {
        std::ifstream pending(pending_path);
        if (!pending)
            throw std::runtime_error("cannot read " + pending_path);
        std::stringstream text;
        text << pending.rdbuf();
        left_out = drive::listed_leave_outs(text.str(), library, corner, names);
    }

    std::vector<drive::CellModel> models;
    std::ostringstream misses, summary;
    summary << "# generated by pinch drive (pinch-couple); do not edit\n"
            << "# library corner cell arc edge rounds slews loads worst_midpoint_share\n";
    std::vector<std::pair<Characterised, std::string>> characterised;
    std::vector<drive::HoldingCurve> written_curves;
    for (size_t index = 0; index < jobs.size(); ++index) {
        Characterised result = jobs[index].get();
        const drive::CellModel& model = result.model;
        characterised.emplace_back(result, drive::run_id(runner, setups[index]));
        for (const auto& arc : model.arcs)
            for (const drive::Table* table : {&arc.rise, &arc.fall})
                summary << library << " " << corner << " " << model.name << " " << arc.related << "->" << arc.pin
                        << " " << (table == &arc.rise ? "rise" : "fall") << " " << table->rounds << " "
                        << table->slews.size() << " " << table->loads.size() << " " << table->worst_midpoint_share
                        << "\n";
        std::string missed = drive::table_misses(model, limits);
        bool listed = std::find(left_out.begin(), left_out.end(), model.name) != left_out.end();
        if (!missed.empty())
            misses << missed;
        else if (listed)
            std::cerr << "pinch drive: " << model.name << " left out, as " << pending_path << " lists it\n";
        else {
            models.push_back(model);
            written_curves.insert(written_curves.end(), result.holding.begin(), result.holding.end());
        }
    }

    fs::create_directories(out.parent_path());
    if (models.empty()) {
        fs::remove(out);
        std::cerr << "pinch drive: no cell is left for " << out.string() << ", so none is written\n";
    } else {
        std::ofstream stream(out);
        stream << write::liberty_text(library, header, models, "pinch drive (pinch-couple)");
    }
    fs::path misses_path = out;
    misses_path.replace_extension(".misses");
    if (misses.str().empty())
        fs::remove(misses_path);
    else
        std::ofstream(misses_path) << misses.str();
    std::vector<report::DriverFigure> figures;
    for (const auto& [result, run] : characterised) {
        for (const auto& arc : result.model.arcs)
            for (bool rising : {true, false})
                figures.push_back({library, corner, flavour, result.model.name, "switching",
                                   arc.related + "->" + arc.pin + (rising ? " rise" : " fall"),
                                   rising ? arc.rise_resistance : arc.fall_resistance, run});
        for (const auto& curve : result.holding)
            figures.push_back({library, corner, flavour, result.model.name, "holding", curve.level + " " + curve.state,
                               drive::holding_resistance(curve, header.voltage), run});
    }
    fs::path driver_path = out;
    driver_path.replace_extension(".driver.csv");
    std::ofstream(driver_path) << report::driver_table_text(figures, "pinch drive (pinch-couple)");

    fs::path holding_path = out;
    holding_path.replace_extension(".holding.csv");
    if (models.empty())
        fs::remove(holding_path);
    else
        drive::write_holding_table(holding_path, written_curves, "pinch drive (pinch-couple)");

    fs::path summary_path = out;
    summary_path.replace_extension(".summary");
    std::ofstream(summary_path) << summary.str();
    std::cerr << misses.str();
    if (!models.empty())
        std::cerr << "pinch drive: wrote " << out.string() << " with " << models.size() << " of " << roots.size()
                  << " cells, " << runner.started() << " ngspice runs\n";
    return 0;
}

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

std::vector<double> numbers(const std::string& text, double scale) {
    std::vector<double> values;
    for (const auto& part : split(text)) {
        size_t used = 0;
        double value = std::stod(part, &used);
        if (used != part.size())
            throw std::runtime_error("not a number: '" + part + "'");
        values.push_back(value * scale);
    }
    return values;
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
    couple::Driver driver;
    double load = 0;
    std::string function, three_state;
    std::vector<std::string> inputs;
};

// the points of one wire, slew, mode and form: both victim edges of a switching mode, or every holding
// state of a glitch mode
void add_points(const StudyCell& cell, const couple::WireCase& wire, double ratio, double slew, couple::Mode mode,
                couple::Form form, int segments, std::vector<couple::Point>& points,
                std::vector<couple::StudyRow>& rows) {
    bool glitch = mode == couple::Mode::glitch_low || mode == couple::Mode::glitch_high;
    auto input_of = [](const couple::LineInput& line, const std::string& pin) {
        if (line.switching)
            return line.input_rising ? couple::Input::rise : couple::Input::fall;
        for (const auto& [held_pin, level] : line.held)
            if (held_pin == pin)
                return level ? couple::Input::high : couple::Input::low;
        throw std::runtime_error("input " + pin + " has no level");
    };
    for (bool victim_rising : {true, false}) {
        if (glitch && !victim_rising)
            continue;
        for (const auto& lines : couple::mode_lines(mode, cell.function, cell.three_state, cell.inputs,
                                                    cell.inputs[0], {}, victim_rising)) {
            couple::Point point;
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

            couple::StudyRow row;
            row.library = cell.library;
            row.corner = cell.corner;
            row.cell = cell.name;
            row.flavour = cell.flavour;
            row.wire_case = wire.number;
            row.ratio = ratio;
            row.slew = slew;
            row.mode = couple::mode_name(mode);
            row.victim_edge = glitch ? lines.victim.level : (victim_rising ? "rise" : "fall");
            row.state = lines.victim.state;
            row.form = couple::form_name(form);
            row.segments = form == couple::Form::distributed ? segments : 1;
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

int run_study(const Options& options) {
    auto libraries = split(options.get("libraries", "hd,hdll"));
    auto corners = split(options.get("corners", "tt_025C_1v80"));
    auto roots = split(options.get("cells", "buf_8"));
    fs::path kit_folder = options.get("kit", "build/kit");
    fs::path fixture = options.get("fixture", "tests/fixtures/coupled_rc_noise_and_delay_paper.txt");
    fs::path out = options.get("out", "build/study/results.csv");
    int workers = std::stoi(options.get("workers", std::to_string(default_workers())));
    std::vector<int> case_numbers;
    for (double number : numbers(options.get("cases", "1,2,3,4"), 1))
        case_numbers.push_back(static_cast<int>(number));
    std::vector<double> ratios = options.values.count("ratios") ? numbers(options.get("ratios", ""), 1)
                                                                 : couple::coupling_ratios;
    std::vector<double> slews = options.values.count("slews") ? numbers(options.get("slews", ""), 1e-12)
                                                              : couple::aggressor_slews;
    std::vector<couple::Mode> modes;
    for (const auto& name : split(options.get("modes", "glitch_low,glitch_high,quiet,same,opposite")))
        modes.push_back(couple::mode_from_name(name));
    std::vector<couple::Form> forms;
    for (const auto& name : split(options.get("forms", "distributed")))
        forms.push_back(couple::form_from_name(name));
    int segments = std::stoi(options.get("segments", std::to_string(couple::default_segments)));

    auto wire_cases = couple::read_wire_cases(fixture);
    spice::Runner runner("build", workers);
    runner.set_cached_only(options.get("cached-only", "no") == "yes");
    std::vector<couple::Point> points;
    std::vector<couple::StudyRow> rows;

    for (const auto& library : libraries)
        for (const auto& corner : corners) {
            kit::Header header = kit::read_header(kit::shipped_liberty(library, corner));
            auto catalogue = kit::read_catalogue(library, corner);
            std::string flavour = library == "hd" ? options.get("hd-flavour", "hd_extracted") : flavour_of(library);
            if (flavour != flavour_of(library) && flavour != "hd_plain")
                throw std::runtime_error("unknown flavour " + flavour + " for " + library);
            for (const auto& root : roots) {
                std::string name = kit::cell_name(library, root);
                auto found = std::find_if(catalogue.begin(), catalogue.end(),
                                          [&](const kit::Cell& c) { return c.name == name; });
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
                auto netlist = find_netlist(kit_folder, name, flavour);
                drive::Setup setup{library, corner, corner.substr(0, 2), header, name, netlist.path, netlist.ports};

                // the receiver is the cell's own input capacitance, as pinch drive measures it
                double load = 0.5 * (drive::input_capacitance(runner, setup, inputs[0], {}, true, 100e-12, 5e-15) +
                                     drive::input_capacitance(runner, setup, inputs[0], {}, false, 100e-12, 5e-15));
                double ohms = driver_resistance_estimate(library, corner, name);
                bool inverting = couple::input_edge(output->function, inputs[0], {}, true) == false;
                couple::Driver driver = couple::cell_driver(setup, inputs[0], output->name, {}, inverting, ohms);

                StudyCell study_cell{library, corner,  root,   name,    flavour,          header,
                                     setup.process, driver, load, output->function, output->three_state, inputs};
                for (int number : case_numbers) {
                    auto wire_case = std::find_if(wire_cases.begin(), wire_cases.end(),
                                                  [&](const couple::WireCase& w) { return w.number == number; });
                    if (wire_case == wire_cases.end())
                        throw std::runtime_error("no wire case " + std::to_string(number));
                    for (double ratio : ratios)
                        for (double slew : slews)
                            for (couple::Mode mode : modes)
                                for (couple::Form form : forms)
                                    add_points(study_cell, couple::split_by_ratio(*wire_case, ratio), ratio, slew,
                                               mode, form, segments, points, rows);
                }
            }
        }

    auto decks = couple::pair_decks(points, 40);
    if (options.values.count("export")) {
        fs::path list = options.get("export", "");
        std::ofstream stream(list);
        int count = 0;
        for (const auto& deck : decks) {
            std::string line = runner.export_deck(deck);
            if (!line.empty()) {
                stream << line << "\n";
                ++count;
            }
        }
        std::cerr << "pinch study: wrote " << count << " of " << decks.size() << " decks to the job list "
                  << list.string() << "; the rest are cached\n";
        return 0;
    }

    auto results = runner.run(decks);
    auto figures = couple::pair_figures(points, results);
    std::map<std::string, const couple::Figures*> by_key;
    for (const auto& figure : figures)
        by_key[figure.key] = &figure;
    for (auto& row : rows) {
        auto found = by_key.find(row.key);
        if (found == by_key.end())
            throw std::runtime_error("no figures for point " + row.key);
        const couple::Figures& figure = *found->second;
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

    fs::create_directories(out.parent_path());
    {
        std::ofstream stream(out);
        stream << "# generated by pinch study (pinch-couple); do not edit\n" << couple::results_header() << "\n";
        for (const auto& row : rows)
            stream << couple::results_line(row) << "\n";
    }
    fs::path uncertainty = out;
    uncertainty.replace_extension(".uncertainty.csv");
    std::ofstream(uncertainty) << "# generated by pinch study (pinch-couple); do not edit\n"
                               << couple::uncertainty_table(rows);
    std::cerr << "pinch study: wrote " << out.string() << " and " << uncertainty.string() << ", " << rows.size()
              << " points, " << runner.started() << " ngspice runs\n";
    return 0;
}

int run_report(const Options& options) {
    auto folders = split(options.get("folders", "liberty"));
    fs::path out = options.get("out", "reports/driver_resistance.md");
    std::vector<fs::path> tables, miss_files;
    auto ends_with = [](const std::string& name, const std::string& end) {
        return name.size() > end.size() && name.compare(name.size() - end.size(), end.size(), end) == 0;
    };
    for (const auto& folder : folders) {
        if (!fs::is_directory(folder))
            throw std::runtime_error("no folder " + folder);
        for (const auto& entry : fs::directory_iterator(folder)) {
            std::string name = entry.path().filename().string();
            if (ends_with(name, ".driver.csv"))
                tables.push_back(entry.path());
            if (ends_with(name, ".misses"))
                miss_files.push_back(entry.path());
        }
    }
    std::sort(miss_files.begin(), miss_files.end());
    std::vector<std::string> misses;
    for (const auto& path : miss_files) {
        std::ifstream stream(path);
        std::string line;
        while (std::getline(stream, line))
            if (!line.empty())
                misses.push_back(path.filename().string() + ": " + line);
    }
    if (tables.empty())
        throw std::runtime_error("no driver table (*.driver.csv) in " + options.get("folders", "liberty"));
    std::sort(tables.begin(), tables.end());
    std::vector<report::DriverFigure> figures;
    for (const auto& table : tables)
        for (const auto& figure : report::read_driver_table(table))
            figures.push_back(figure);
    fs::create_directories(out.parent_path());
    std::ofstream(out) << report::driver_report(
        figures, "pinch report (pinch-couple) from " + std::to_string(tables.size()) + " driver tables", misses);
    std::cerr << "pinch report: wrote " << out.string() << " from " << tables.size() << " driver tables\n";
    return 0;
}

}

int main(int count, char** words) {
    try {
        if (count < 2)
            throw std::runtime_error("usage: pinch kit|drive|study|report|model-sets [--name value ...]");
        std::string command = words[1];
        Options options(count, words, 2);
        if (command == "kit")
            return run_kit(options);
        if (command == "drive")
            return run_drive(options);
        if (command == "report")
            return run_report(options);
        if (command == "study")
            return run_study(options);
        if (command == "model-sets")
            return report::run_model_sets(report::model_sets_request(options.values));
        throw std::runtime_error("unknown command '" + command + "'");
    } catch (const std::exception& error) {
        std::cerr << "pinch: " << error.what() << "\n";
        return 1;
    }
}
