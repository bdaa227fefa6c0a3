#include "couple/study_stage.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "cli/outputs.h"
#include "couple/engine.h"
#include "couple/engine_modes.h"
#include "couple/modes.h"
#include "couple/pair.h"
#include "couple/study.h"
#include "couple/summary_model.h"
#include "couple/wire.h"
#include "drive/stages.h"
#include "drive/arcs.h"
#include "drive/drive.h"
#include "drive/driver_table.h"
#include "drive/holding.h"
#include "drive/playback.h"
#include "drive/resistance_check.h"
#include "drive/stage_table.h"
#include "kit/kit.h"
#include "kit/kit_stage.h"
#include "kit/liberty.h"
#include "spice/runner.h"

namespace fs = std::filesystem;

namespace pinch::couple {

namespace {

// a cell's figures in a driver table; a missing or garbled table fails naming the cell
std::vector<drive::DriverFigure> cell_figures(const fs::path& path, const std::string& cell) {
    std::vector<drive::DriverFigure> figures;
    try {
        for (const auto& figure : drive::read_driver_table(path))
            if (figure.cell == cell)
                figures.push_back(figure);
    } catch (const std::exception& error) {
        throw std::runtime_error(cell + ": " + error.what());
    }
    return figures;
}

// the largest switching resistance of a cell in the driver table beside the Liberty, to size time windows
double driver_resistance_estimate(const std::string& library, const std::string& corner, const std::string& cell) {
    fs::path path = "liberty/pinch_couple_" + library + "__" + corner + ".driver.csv";
    double largest = 0;
    for (const auto& figure : cell_figures(path, cell))
        if (figure.figure == "switching")
            largest = std::max(largest, figure.ohms);
    if (largest <= 0)
        throw std::runtime_error(path.string() + " holds no switching resistance of " + cell);
    return largest;
}

std::string key_word(std::string text) {
    for (char& c : text)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            c = '_';
    return text;
}

// one cell of the study at one library and corner
struct StudyCell {
    std::string library, corner, root, name, flavour;
    kit::Header header;
    std::string process;
    drive::Setup setup;
    std::string output;
    double resistance = 0;
    double load = 0;
    std::string function, three_state;
    std::vector<std::string> inputs;
    std::vector<drive::SummaryArc> arcs;
    drive::HoldingState quiet_holder;  // set when the study runs quiet points
    CellModel model;                   // the engine's
};

// models/ holds the full model of the release flavours; hd plain's is beside its Liberty under build/models
fs::path model_path(const std::string& library, const std::string& corner, const std::string& flavour,
                    const std::string& extension) {
    if (flavour == "hd_plain")
        return "build/models/hd_plain/pinch_couple_hd_plain__" + corner + extension;
    return "models/pinch_couple_" + library + "__" + corner + extension;
}

const ModelFiles& model_files(ModelCache& cache, const std::string& library, const std::string& corner,
                              const std::string& flavour, double vdd) {
    std::string key = model_key(library, corner, flavour);
    auto found = cache.find(key);
    if (found != cache.end())
        return found->second;
    ModelFiles files;
    fs::path stages = model_path(library, corner, flavour, ".stages.csv.gz");
    fs::path holding = model_path(library, corner, flavour, ".holding.csv");
    for (const auto& path : {stages, holding})
        if (!fs::exists(path))
            throw std::runtime_error("the engine's model " + path.string() + " is missing");
    files.stages = drive::read_stage_table(stages);
    files.curves = drive::read_holding_table(holding, vdd);
    return cache.emplace(key, std::move(files)).first->second;
}

// the engine beside every new row: its own mode table gives the points, matched to the rows by name
void add_engine(const StudyCell& cell, const StudyCell& aggressor, const WireCase& wire, double slew, Mode mode,
                Form form, int segments, std::vector<StudyRow>& rows, size_t first, double tolerance) {
    auto points = engine_rows(cell.model, aggressor.model, mode, cell.header,
                              {wire.resistance, wire.ground, wire.coupling}, form, segments, slew, cell.load,
                              aggressor.load, aggressor.quiet_holder.name());
    std::map<std::string, const EngineRow*> by_key;
    for (const auto& point : points)
        by_key[point.point.key] = &point;
    if (by_key.size() != rows.size() - first)
        throw std::runtime_error(cell.name + " " + mode_name(mode) + ": the engine's mode table gives " +
                                 std::to_string(by_key.size()) + " points where the catalogue gives " +
                                 std::to_string(rows.size() - first));
    for (size_t k = first; k < rows.size(); ++k) {
        StudyRow& row = rows[k];
        auto found = by_key.find(engine_row_key(row.arc, row.sense, row.mode, row.victim_edge, row.state));
        if (found == by_key.end())
            throw std::runtime_error("the engine's mode table gives no point for study row " + row.key);
        const EnginePoint& point = found->second->point;
        EngineLimits limits;
        limits.tolerance = tolerance;
        EngineRun run = run_engine(point, limits);
        Figures figures = engine_figures(point, run);
        if (row.noise != figures.noise.has_value())
            throw std::runtime_error("the engine gives " + std::string(figures.noise ? "a glitch" : "a delay") +
                                     " for study row " + row.key);
        if (figures.noise)
            row.engine_peak = figures.noise->peak;
        else
            row.engine_delay = figures.delay->total;
        row.engine_steps = run.steps;
    }
}

// the summary model beside every new row, from the full model's Liberty
void add_summary(const drive::LibertyDriver& liberty, const drive::LibertyDriver& aggressor,
                 const std::vector<Point>& points, std::vector<StudyRow>& rows, size_t first) {
    for (size_t k = first; k < rows.size(); ++k) {
        StudyRow& row = rows[k];
        if (points[k].key != row.key)
            throw std::runtime_error("study row " + row.key + " stands beside point " + points[k].key);
        LinearFigure figure = summary_figure(points[k], summary_lines(points[k], liberty, aggressor));
        if (row.noise != figure.noise)
            throw std::runtime_error("the summary model gives " + std::string(figure.noise ? "a glitch" : "a delay") +
                                     " for study row " + row.key);
        if (figure.noise)
            row.summary_peak = figure.value;
        else
            row.summary_delay = figure.value;
    }
}

// the summary that pinch drive wrote beside the flavour's Liberty
fs::path summary_path(const std::string& library, const std::string& corner, const std::string& flavour) {
    if (flavour == "hd_plain")
        return "build/models/hd_plain/pinch_couple_hd_plain__" + corner + ".summary";
    return "liberty/pinch_couple_" + library + "__" + corner + ".summary";
}

// the driver table that pinch drive wrote beside the summary
fs::path driver_table_path(const std::string& library, const std::string& corner, const std::string& flavour) {
    fs::path path = summary_path(library, corner, flavour);
    path.replace_extension(".driver.csv");
    return path;
}

// the driver of one line: the arc's related pin moves or sits at its level, every other input is held
Driver line_driver(const StudyCell& cell, const std::string& related, const LineInput& line, Input& input) {
    drive::Levels side;
    int related_level = -1;
    for (const auto& [pin, level] : line.held)
        if (pin == related)
            related_level = level;
        else
            side.emplace_back(pin, level);
    bool inverting;
    if (line.switching) {
        input = line.input_rising ? Input::rise : Input::fall;
        inverting = line.input_rising != line.wire_rising;
    } else {
        if (related_level < 0)
            throw std::runtime_error(cell.name + ": holding state " + line.state + " sets no level on " + related);
        input = related_level ? Input::high : Input::low;
        inverting = (related_level == 1) != (line.level == "high");
    }
    return cell_driver(cell.setup, related, cell.output, side, inverting, cell.resistance);
}

// the points of one wire, slew, mode and form for every arc of the victim's cell: both victim edges of a
// switching mode, or every holding state of a glitch mode. The aggressor is the same cell, or its twin of the
// other library, switching on the group of the same pin and sense in its own side state (in a glitch mode in
// every side state of the group, each a point), held in its own holding state, and loaded by its own receiver;
// the point takes the victim's header
void add_points(const StudyCell& cell, const StudyCell& aggressor, const WireCase& wire, double ratio, double slew,
                Mode mode, Form form, int segments, std::vector<Point>& points, std::vector<StudyRow>& rows) {
    bool glitch = mode == Mode::glitch_low || mode == Mode::glitch_high;
    bool twins = aggressor.library != cell.library;
    if (aggressor.function != cell.function || aggressor.inputs != cell.inputs || aggressor.output != cell.output)
        throw std::runtime_error(aggressor.name + " is not the twin of " + cell.name + ": the function or pins differ");
    for (const auto& arc : cell.arcs) {
        auto twin = std::find_if(aggressor.arcs.begin(), aggressor.arcs.end(), [&](const drive::SummaryArc& other) {
            return other.related == arc.related && other.sense == arc.sense;
        });
        if (twin == aggressor.arcs.end())
            throw std::runtime_error(aggressor.name + " has no " + arc.related + " " + arc.sense + " group beside " +
                                     cell.name);
        for (bool victim_rising : {true, false}) {
            if (glitch && !victim_rising)
                continue;
            auto victim_lines = mode_lines(mode, cell.function, cell.three_state, cell.inputs, arc.related,
                                           arc.rise_side, arc.fall_side, victim_rising, aggressor.quiet_holder.name());
            auto aggressor_lines =
                mode_lines(mode, aggressor.function, aggressor.three_state, aggressor.inputs, twin->related,
                           twin->rise_side, twin->fall_side, victim_rising, aggressor.quiet_holder.name());
            if (victim_lines.size() != aggressor_lines.size())
                throw std::runtime_error(cell.name + " and " + aggressor.name + " give " + mode_name(mode) +
                                         " different points");
            for (size_t k = 0; k < victim_lines.size(); ++k) {
                ModeLines lines{victim_lines[k].victim, aggressor_lines[k].aggressor};
                Point point;
                point.header = cell.header;
                point.process = cell.process;
                point.wire = {wire.resistance, wire.ground, wire.coupling};
                point.form = form;
                point.segments = segments;
                point.victim = line_driver(cell, arc.related, lines.victim, point.victim_input);
                point.aggressor = line_driver(aggressor, arc.related, lines.aggressor, point.aggressor_input);
                point.slew = slew;
                point.victim_load = cell.load;
                point.aggressor_load = aggressor.load;

                StudyRow row;
                row.library = cell.library;
                row.aggressor_library = aggressor.library;
                row.corner = cell.corner;
                row.cell = cell.name;
                row.flavour = cell.flavour;
                row.arc = arc.related + "->" + cell.output;
                row.sense = arc.sense;
                row.wire_case = wire.number;
                row.ratio = ratio;
                row.slew = slew;
                row.mode = mode_name(mode);
                row.victim_edge = glitch ? lines.victim.level : (victim_rising ? "rise" : "fall");
                row.state = lines.victim.switching ? drive::levels_name(lines.victim.held) : lines.victim.state;
                if (!lines.aggressor.switching)
                    row.state += (row.state.empty() ? "" : "; ") + std::string("aggressor ") + lines.aggressor.level +
                                 " " + lines.aggressor.state;
                else if (glitch && !lines.aggressor.held.empty())
                    row.state += (row.state.empty() ? "" : "; ") + std::string("aggressor switching ") +
                                 drive::levels_name(lines.aggressor.held);
                row.form = form_name(form);
                row.segments = form == Form::distributed ? segments : 1;
                row.noise = glitch;
                std::ostringstream key;
                key << cell.library << (twins ? "-" + aggressor.library : "") << "_" << cell.corner.substr(0, 2) << "_"
                    << cell.root << "_";
                if (cell.arcs.size() > 1)
                    key << arc.related << (arc.sense == "positive_unate" ? "p" : "n") << "_";
                key << "c" << wire.number << "_r" << ratio << "_s" << slew * 1e12 << "_" << row.mode << "_"
                    << row.victim_edge << "_" << key_word(row.state) << "_" << row.form << row.segments;
                point.key = key.str();
                row.key = point.key;
                points.push_back(point);
                rows.push_back(row);
            }
        }
    }
}

StudyCell study_cell(spice::Runner& runner, const StudyOptions& options, const std::string& library,
                     const std::string& corner, const std::string& root, ModelCache& cache) {
    kit::Header header = kit::read_header(kit::shipped_liberty(library, corner));
    auto catalogue = kit::read_catalogue(library, corner);
    std::string flavour = library == "hd" ? options.hd_flavour : kit::default_flavour(library);
    if (flavour != kit::default_flavour(library) && flavour != "hd_plain")
        throw std::runtime_error("unknown flavour " + flavour + " for " + library);

    std::string name = kit::cell_name(library, root);
    drive::CellPins pins = drive::cell_pins(kit::catalogue_cell(catalogue, name));
    const std::vector<std::string>& inputs = pins.inputs;
    const kit::Pin* output = pins.output;
    if (inputs.empty())
        throw std::runtime_error(name + ": no input in the catalogue");
    auto netlist = kit::find_netlist(options.kit, name, flavour);

    StudyCell cell;
    cell.library = library;
    cell.corner = corner;
    cell.root = root;
    cell.name = name;
    cell.flavour = flavour;
    cell.header = header;
    cell.process = corner.substr(0, 2);
    cell.setup = drive::Setup{library, corner, cell.process, header, name, netlist.path, netlist.ports};
    cell.setup.three_state = !output->three_state.empty();
    cell.output = output->name;
    cell.function = output->function;
    cell.three_state = output->three_state;
    cell.inputs = inputs;
    fs::path summary = summary_path(library, corner, flavour);
    // a three-state cell is studied enabled, so its enable and disable groups are not run on a wire
    for (const auto& arc : drive::summary_arcs(drive::read_summary(summary), name, summary.string()))
        if (arc.type == "combinational")
            cell.arcs.push_back(arc);
    cell.resistance = driver_resistance_estimate(library, corner, name);
    if (std::find(options.modes.begin(), options.modes.end(), mode_name(Mode::quiet)) != options.modes.end())
        cell.quiet_holder = quiet_holder(driver_table_path(library, corner, flavour), library, corner, flavour, name,
                                         drive::holding_states(cell.function, cell.three_state, inputs));

    // the receiver is the cell's own first input, each edge in the state that pinch drive measures it in
    auto rise_side = drive::capacitance_side(cell.arcs, inputs[0], true);
    auto fall_side = drive::capacitance_side(cell.arcs, inputs[0], false);
    cell.load = 0.5 * (drive::input_capacitance(runner, cell.setup, inputs[0], rise_side, true, 100e-12, 5e-15) +
                       drive::input_capacitance(runner, cell.setup, inputs[0], fall_side, false, 100e-12, 5e-15));

    const ModelFiles& files = model_files(cache, library, corner, flavour, header.voltage);
    cell.model = cell_model(name, cell.output, cell.arcs, files.stages, files.curves);
    return cell;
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

drive::HoldingState quiet_holder(const fs::path& table, const std::string& library, const std::string& corner,
                                 const std::string& flavour, const std::string& cell,
                                 const std::vector<drive::HoldingState>& states) {
    std::vector<drive::DriverFigure> figures;
    for (const auto& figure : cell_figures(table, cell))
        if (figure.library == library && figure.corner == corner && figure.flavour == flavour)
            figures.push_back(figure);
    return weakest_holder(cell, states, figures, table.string());
}

CellPoints cell_points(spice::Runner& runner, const StudyOptions& options, const std::string& library,
                       const std::string& corner, const std::string& root, int wire_case, double ratio, double slew,
                       Mode mode, Form form) {
    auto wire_cases = read_wire_cases(options.fixture);
    auto found = std::find_if(wire_cases.begin(), wire_cases.end(),
                              [&](const WireCase& w) { return w.number == wire_case; });
    if (found == wire_cases.end())
        throw std::runtime_error("no wire case " + std::to_string(wire_case));
    ModelCache cache;
    StudyCell cell = study_cell(runner, options, library, corner, root, cache);
    CellPoints out;
    WireCase wire = split_by_ratio(*found, ratio);
    add_points(cell, cell, wire, ratio, slew, mode, form, options.segments, out.points, out.rows);
    add_engine(cell, cell, wire, slew, mode, form, options.segments, out.rows, 0, options.engine_tolerance);
    return out;
}

std::string model_key(const std::string& library, const std::string& corner, const std::string& flavour) {
    return library + " " + corner + " " + flavour;
}

CellPoints wire_points(spice::Runner& runner, const StudyOptions& options, const std::string& library,
                       const std::string& aggressor_library, const std::string& corner, const std::string& root,
                       const WireCase& wire, double ratio, double slew, const std::vector<Mode>& modes, Form form,
                       ModelCache& cache) {
    StudyCell cell = study_cell(runner, options, library, corner, root, cache);
    StudyCell twin = aggressor_library == library ? cell
                                                   : study_cell(runner, options, aggressor_library, corner, root, cache);
    CellPoints out;
    for (Mode mode : modes) {
        size_t first = out.rows.size();
        add_points(cell, twin, wire, ratio, slew, mode, form, options.segments, out.points, out.rows);
        add_engine(cell, twin, wire, slew, mode, form, options.segments, out.rows, first, options.engine_tolerance);
    }
    return out;
}

void run_study(const StudyOptions& options) {
    if (options.export_list.empty()) {
        fs::path uncertainty = options.out;
        uncertainty.replace_extension(".uncertainty.csv");
        cli::check_output(options.out);
        cli::check_output(uncertainty);
    } else {
        cli::check_output(options.export_list);
        cli::check_output_folder("build/export");
    }

    std::vector<double> ratios = options.ratios.empty() ? coupling_ratios : options.ratios;
    std::vector<double> slews = options.slews.empty() ? input_slews : options.slews;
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
    ModelCache cache;
    std::map<std::string, kit::Group> liberties;

    // victim and aggressor libraries: each library beside itself, and for mixed pairs each cell beside its twin
    // of the other library in both roles
    std::vector<std::pair<std::string, std::string>> pairs;
    for (const auto& pairing : options.pairings) {
        if (pairing == "same") {
            for (const auto& library : options.libraries)
                pairs.emplace_back(library, library);
        } else if (pairing == "mixed") {
            for (const auto& library : kit::library_names)
                if (std::find(options.libraries.begin(), options.libraries.end(), library) == options.libraries.end())
                    throw std::runtime_error("mixed pairs need both libraries, and --libraries lacks " + library);
            pairs.emplace_back("hd", "hdll");
            pairs.emplace_back("hdll", "hd");
        } else {
            throw std::runtime_error("no pairing '" + pairing + "' (same or mixed)");
        }
    }

    struct Prepared {
        StudyCell cell;
        drive::LibertyDriver liberty;
    };
    std::map<std::string, Prepared> prepared;
    auto prepare = [&](const std::string& library, const std::string& corner, const std::string& root) -> const Prepared& {
        std::string key = library + " " + corner + " " + root;
        auto found = prepared.find(key);
        if (found != prepared.end())
            return found->second;
        Prepared item;
        item.cell = study_cell(runner, options, library, corner, root, cache);
        if (options.export_list.empty()) {
            // the full model's Liberty is gzip; hd plain's is written plain
            fs::path path = model_path(library, corner, item.cell.flavour,
                                       item.cell.flavour == "hd_plain" ? ".lib" : ".lib.gz");
            auto read = liberties.find(path.string());
            if (read == liberties.end()) {
                try {
                    read = liberties.emplace(path.string(), kit::read_liberty(path)).first;
                } catch (const std::exception& error) {
                    throw std::runtime_error("the summary model's Liberty: " + std::string(error.what()));
                }
            }
            item.liberty = drive::liberty_driver(read->second, item.cell.name);
        }
        return prepared.emplace(key, std::move(item)).first->second;
    };

    for (const auto& [victim_library, aggressor_library] : pairs)
        for (const auto& corner : options.corners)
            for (const auto& root : options.cells) {
                const Prepared& victim = prepare(victim_library, corner, root);
                const Prepared& aggressor = prepare(aggressor_library, corner, root);
                for (int number : options.cases) {
                    auto wire_case = std::find_if(wire_cases.begin(), wire_cases.end(),
                                                  [&](const WireCase& w) { return w.number == number; });
                    if (wire_case == wire_cases.end())
                        throw std::runtime_error("no wire case " + std::to_string(number));
                    for (double ratio : ratios)
                        for (double slew : slews)
                            for (Mode mode : modes)
                                for (Form form : forms) {
                                    WireCase wire = split_by_ratio(*wire_case, ratio);
                                    size_t first = rows.size();
                                    add_points(victim.cell, aggressor.cell, wire, ratio, slew, mode, form,
                                               options.segments, points, rows);
                                    if (options.export_list.empty()) {
                                        add_engine(victim.cell, aggressor.cell, wire, slew, mode, form,
                                                   options.segments, rows, first, options.engine_tolerance);
                                        add_summary(victim.liberty, aggressor.liberty, points, rows, first);
                                    }
                                }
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

    if (options.engine_only) {
        for (auto& row : rows)
            row.measured = false;
    } else {
        auto results = runner.run(decks);
        auto figures = pair_figures(points, results);
        std::map<std::string, const Figures*> by_key;
        for (const auto& figure : figures)
            by_key[figure.key] = &figure;
        for (auto& row : rows)
            fill_row(row, by_key);
    }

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
    bool written = write_uncertainty(uncertainty, rows, options.engine_only ? std::vector<std::string>{} : options.modes);
    std::cerr << "pinch study: wrote " << out.string() << (written ? " and " + uncertainty.string() : "") << ", "
              << rows.size() << " points, " << runner.started() << " ngspice runs\n";
    if (!options.engine_only)
        for (const auto& shares : worst_shares(rows))
            std::cerr << "pinch study: worst share of the bound in " << shares.mode << " over " << shares.rows
                      << " rows: engine " << shares.engine << " (" << shares.engine_key << "), summary model "
                      << shares.summary << " (" << shares.summary_key << ")\n";
    if (options.engine_only)
        std::cerr << "pinch study: the engine alone ran, so the transistor columns are empty and no uncertainty "
                     "table is written\n";
    else if (!written)
        std::cerr << "pinch study: the delay uncertainty is left out of this run, because it needs the quiet, same "
                     "and opposite delays\n";
}

}
