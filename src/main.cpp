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

#include "drive/drive.h"
#include "drive/holding.h"
#include "drive/thevenin.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "kit/netlist.h"
#include "report/driver_report.h"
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
            throw std::runtime_error("usage: pinch kit|drive|report [--name value ...]");
        std::string command = words[1];
        Options options(count, words, 2);
        if (command == "kit")
            return run_kit(options);
        if (command == "drive")
            return run_drive(options);
        if (command == "report")
            return run_report(options);
        throw std::runtime_error("unknown command '" + command + "'");
    } catch (const std::exception& error) {
        std::cerr << "pinch: " << error.what() << "\n";
        return 1;
    }
}
