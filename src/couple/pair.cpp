#include "couple/pair.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

#include "spice/accuracy.h"
#include "spice/render.h"

namespace fs = std::filesystem;

namespace pinch::couple {

using spice::format_full;
using spice::format_number;

std::string form_name(Form form) {
    switch (form) {
    case Form::distributed: return "distributed";
    case Form::l: return "L";
    case Form::pi: return "pi";
    }
    throw std::runtime_error("unknown wire form");
}

Form form_from_name(const std::string& name) {
    for (Form form : {Form::distributed, Form::l, Form::pi})
        if (name == form_name(form))
            return form;
    throw std::runtime_error("no wire form '" + name + "' (distributed, L or pi)");
}

Driver linear_driver(double resistance) {
    Driver driver;
    driver.resistance = resistance;
    return driver;
}

Driver cell_driver(const drive::Setup& setup, const std::string& input, const std::string& output,
                   const std::vector<std::pair<std::string, int>>& side, bool inverting, double resistance) {
    Driver driver;
    driver.cell = setup.cell;
    driver.corner = setup.corner;
    driver.netlist = setup.netlist;
    driver.ports = setup.ports;
    driver.input = input;
    driver.output = output;
    driver.side = side;
    driver.inverting = inverting;
    driver.resistance = resistance;
    return driver;
}

bool held(Input input) {
    return input == Input::low || input == Input::high;
}

static bool input_high_at_end(Input input) {
    return input == Input::rise || input == Input::high;
}

double held_rail(const Point& point) {
    if (!held(point.victim_input))
        throw std::runtime_error(point.key + ": the victim switches and holds no rail");
    bool high = input_high_at_end(point.victim_input) != point.victim.inverting;
    return high ? point.header.voltage : 0.0;
}

bool victim_rising(const Point& point) {
    if (held(point.victim_input))
        throw std::runtime_error(point.key + ": the victim is held and has no edge");
    return (point.victim_input == Input::rise) != point.victim.inverting;
}

static std::string lower(const std::string& text) {
    std::string out;
    for (char c : text)
        out += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return out;
}

// without its last line end, so a template line holds it
static std::string trimmed(std::string text) {
    if (!text.empty() && text.back() == '\n')
        text.pop_back();
    return text;
}

static bool supply(const std::string& port) {
    return port == "VGND" || port == "VNB" || port == "VPB" || port == "VPWR";
}

// checks
static void need(bool condition, const Point& point, const std::string& what) {
    if (!condition)
        throw std::runtime_error("pair point " + point.key + ": " + what);
}

static void check_driver(const Point& point, const Driver& driver, const std::string& line) {
    need(std::isfinite(driver.resistance) && driver.resistance > 0, point,
         line + " driver resistance must be above zero");
    if (driver.linear())
        return;
    need(driver.corner == point.header.corner, point,
         line + " cell " + driver.cell + " is set up at " + driver.corner + ", the point at " + point.header.corner);
    std::set<std::string> connected = {driver.input, driver.output};
    for (const auto& [pin, level] : driver.side) {
        need(level == 0 || level == 1, point, line + " side input " + pin + " must be held at 0 or 1");
        need(connected.insert(pin).second, point, line + " pin " + pin + " is connected twice");
    }
    need(driver.input != driver.output, point, line + " input and output are one pin");
    for (const auto& pin : connected)
        need(std::find(driver.ports.begin(), driver.ports.end(), pin) != driver.ports.end(), point,
             line + " cell " + driver.cell + " has no port " + pin);
    for (const auto& port : driver.ports)
        need(supply(port) || connected.count(port), point,
             line + " port " + port + " of " + driver.cell + " is left open");
}

static void check(const Point& point) {
    need(!point.key.empty() && point.key.find_first_of(" \t\n=") == std::string::npos, point,
         "the key must be one word without '='");
    need(std::isfinite(point.header.voltage) && point.header.voltage > 0, point, "VDD must be above zero");
    const Wire& wire = point.wire;
    need(std::isfinite(wire.resistance) && wire.resistance > 0, point, "wire resistance must be above zero");
    need(std::isfinite(wire.ground) && wire.ground >= 0, point, "ground capacitance must be zero or more");
    need(std::isfinite(wire.coupling) && wire.coupling >= 0, point, "coupling capacitance must be zero or more");
    need(std::isfinite(point.victim_load) && point.victim_load >= 0, point, "victim load must be zero or more");
    need(std::isfinite(point.aggressor_load) && point.aggressor_load >= 0, point,
         "aggressor load must be zero or more");
    need(std::isfinite(point.slew) && point.slew >= 0, point, "slew must be zero or more");
    need(std::isfinite(point.reltol) && point.reltol > 0 && point.reltol < 1, point,
         "the relative tolerance must lie between zero and one");
    need(point.form != Form::distributed || point.segments >= 1, point, "a distributed wire needs a segment or more");
    check_driver(point, point.victim, "victim");
    check_driver(point, point.aggressor, "aggressor");
    if (!point.victim.linear() || !point.aggressor.linear())
        drive::model_files(point.process);
}

double slowest_time_constant(const Point& point) {
    const Wire& wire = point.wire;
    auto line = [&](const Driver& driver, double load) {
        return (driver.resistance + wire.resistance) * (wire.ground + 2 * wire.coupling + load);
    };
    return std::max(line(point.victim, point.victim_load), line(point.aggressor, point.aggressor_load));
}

double threshold_share(const kit::Header& header, Input input) {
    if (input == Input::rise)
        return header.thresholds.input_rise;
    if (input == Input::fall)
        return 1 - header.thresholds.input_fall;
    return 0;
}

Window window(const Point& point) {
    const double start = 20e-12;
    Window result;
    result.ramp = std::max(point.slew, 1e-15);
    double share = std::max(threshold_share(point.header, point.victim_input),
                            threshold_share(point.header, point.aggressor_input));
    double tau = slowest_time_constant(point);
    result.crossing = start + result.ramp * share;
    result.stop = result.crossing + result.ramp + 10 * tau;
    // a glitch peak is flat, so the measured maximum needs steps well below the network's fast response;
    // on the 3.7 ns wire of the segment test 1/400 keeps the peak within 0.01% of a run at 0.5 ps
    result.max_step = std::max((result.ramp + tau) / 400, 10e-15);
    if (point.tight)
        result.max_step = spice::tight_max_step(result.stop);
    result.step = std::min(result.max_step, 1e-12);
    return result;
}

static double deck_reltol(const Point& point) {
    return point.tight ? spice::tight_reltol_below(point.reltol) : point.reltol;
}

static int far_index(const Point& point) {
    return point.form == Form::distributed ? point.segments : 1;
}

static std::string driver_name(const Driver& driver) {
    return driver.linear() ? "linear" + format_number(driver.resistance) : driver.cell;
}

// what the circuit text depends on; points that share it share a deck
static std::string topology(const Point& point) {
    std::string text = form_name(point.form) + "/" + std::to_string(far_index(point)) + "/" +
                       (held(point.victim_input) ? "held" : "switching");
    bool cells = false;
    for (const Driver* driver : {&point.victim, &point.aggressor}) {
        text += "|";
        if (driver->linear())
            continue;
        cells = true;
        text += driver->cell + " " + driver->netlist.string() + " " + driver->input + " " + driver->output;
        for (const auto& port : driver->ports)
            text += " " + port;
        for (const auto& [pin, level] : driver->side)
            text += " side " + pin;
    }
    text += "|" + point.header.corner + " " + format_number(point.header.voltage) + " " +
            format_number(point.header.temperature) + " reltol " + format_number(deck_reltol(point)) +
            (point.tight ? " tight" : "");
    if (cells)
        text += " " + point.process;
    return text;
}

// a resistor, capacitor or dc source whose value each point sets again by alter
struct Element {
    std::string name;
    std::string nodes;
    double value;
};

static std::vector<Element> driver_elements(const Point& point, const Driver& driver, const std::string& line) {
    if (driver.linear())
        return {{"r" + line + "_driver", line + "_in " + line + "_0", driver.resistance}};
    std::vector<Element> out;
    for (const auto& [pin, level] : driver.side) {
        std::string node = line + "_" + lower(pin);
        out.push_back({"v" + node, node + " 0", level * point.header.voltage});
    }
    return out;
}

static std::vector<Element> wire_elements(const Point& point) {
    const Wire& wire = point.wire;
    int count = far_index(point);
    double halves = 2.0 * count;
    std::vector<Element> out;
    for (int k = 1; k <= count; ++k) {
        std::string left = std::to_string(k - 1), right = std::to_string(k);
        for (const std::string line : {"victim", "aggressor"}) {
            std::string name = line + "_" + right;
            out.push_back({"r" + name, line + "_" + left + " " + name, wire.resistance / count});
            if (point.form == Form::l) {
                out.push_back({"c" + name, name + " 0", wire.ground});
                continue;
            }
            out.push_back({"c" + name + "a", line + "_" + left + " 0", wire.ground / halves});
            out.push_back({"c" + name + "b", name + " 0", wire.ground / halves});
        }
        if (point.form == Form::l) {
            out.push_back({"ccouple_" + right, "victim_" + right + " aggressor_" + right, wire.coupling});
            continue;
        }
        out.push_back({"ccouple_" + right + "a", "victim_" + left + " aggressor_" + left, wire.coupling / halves});
        out.push_back({"ccouple_" + right + "b", "victim_" + right + " aggressor_" + right, wire.coupling / halves});
    }
    return out;
}

static std::vector<Element> load_elements(const Point& point) {
    std::string far = std::to_string(far_index(point));
    return {{"cvictim_load", "victim_" + far + " 0", point.victim_load},
            {"caggressor_load", "aggressor_" + far + " 0", point.aggressor_load}};
}

static std::vector<Element> elements(const Point& point) {
    std::vector<Element> out = driver_elements(point, point.victim, "victim");
    for (const auto& part :
         {driver_elements(point, point.aggressor, "aggressor"), wire_elements(point), load_elements(point)})
        out.insert(out.end(), part.begin(), part.end());
    return out;
}

static std::string element_lines(const std::vector<Element>& list) {
    std::string text;
    for (const auto& element : list)
        text += element.name + " " + element.nodes + " " + format_full(element.value) + "\n";
    return text;
}

static std::string instance_line(const Driver& driver, const std::string& line) {
    std::string nodes;
    for (const auto& port : driver.ports) {
        std::string node = supply(port) ? lower(port)
                           : port == driver.input  ? line + "_in"
                           : port == driver.output ? line + "_0"
                                                   : line + "_" + lower(port);
        nodes += node + " ";
    }
    return "x" + line + " " + nodes + driver.cell + "\n";
}

// pwl pairs of one input: a level, a straight ramp, the other level
static std::string input_wave(const Point& point, Input input) {
    const double vdd = point.header.voltage;
    Window times = window(point);
    double first = (input == Input::fall || input == Input::high) ? vdd : 0.0;
    double last = input_high_at_end(input) ? vdd : 0.0;
    double begin = times.crossing - times.ramp * threshold_share(point.header, input);
    std::string v0 = format_full(first), v1 = format_full(last);
    return "0 " + v0 + " " + format_full(begin) + " " + v0 + " " + format_full(begin + times.ramp) + " " + v1;
}

static std::vector<std::string> measure_names(bool victim_held) {
    if (victim_held)
        return {"dmax", "tmax", "dmin", "tmin"};
    return {"tin", "tnear", "tfar", "tlower", "tupper"};
}

static spice::Values point_values(const Point& point) {
    const auto& t = point.header.thresholds;
    const double vdd = point.header.voltage;
    Window times = window(point);
    std::string far = std::to_string(far_index(point));
    bool victim_held = held(point.victim_input);

    spice::Values values;
    values["key"] = point.key;
    values["far"] = far;
    std::string alterations = "alter @vvictim_in[pwl] = [ " + input_wave(point, point.victim_input) + " ]\n" +
                              "alter @vaggressor_in[pwl] = [ " + input_wave(point, point.aggressor_input) + " ]\n";
    for (const auto& element : elements(point))
        alterations += "alter " + element.name + " = " + format_full(element.value) + "\n";
    values["alterations"] = trimmed(alterations);
    values["step"] = format_number(times.step);
    values["stop"] = format_number(times.stop);
    values["max_step"] = format_number(times.max_step);

    // the measures of the other victim kind are written as comments
    values["if_held"] = victim_held ? "" : "* ";
    values["if_switching"] = victim_held ? "* " : "";
    // a glitch is measured as its departure from the held rail, so that microvolts on a 1.8 V rail survive
    values["rail"] = victim_held ? format_full(held_rail(point)) : "0";
    values["saved"] = victim_held ? "v(victim_" + far + ")" : "v(victim_in) v(victim_0) v(victim_" + far + ")";
    bool input_rising = point.victim_input == Input::rise;
    bool output_rising = !victim_held && victim_rising(point);
    values["vin"] = format_number(vdd * (input_rising ? t.input_rise : t.input_fall));
    values["in_edge"] = input_rising ? "rise" : "fall";
    values["vout"] = format_number(vdd * (output_rising ? t.output_rise : t.output_fall));
    values["out_edge"] = output_rising ? "rise" : "fall";
    values["vlower"] = format_number(vdd * (output_rising ? t.slew_lower_rise : t.slew_lower_fall));
    values["vupper"] = format_number(vdd * (output_rising ? t.slew_upper_rise : t.slew_upper_fall));
    return values;
}

static spice::Values deck_values(const Point& point) {
    spice::Values values;
    values["victim"] = driver_name(point.victim);
    values["aggressor"] = driver_name(point.aggressor);
    values["form"] = form_name(point.form) + (point.form == Form::distributed ? " " + std::to_string(point.segments) +
                                                                                   "-segment"
                                                                             : "");
    values["corner"] = point.header.corner;
    values["temperature"] = format_number(point.header.temperature);
    values["reltol"] = format_number(deck_reltol(point));
    values["chgtol"] = format_number(point.tight ? spice::tight_chgtol : spice::own_chgtol);
    values["far"] = std::to_string(far_index(point));

    bool cells = !point.victim.linear() || !point.aggressor.linear();
    values["models"] = cells ? drive::model_includes(point.process) : "";
    std::string netlists;
    std::set<fs::path> included;
    for (const Driver* driver : {&point.victim, &point.aggressor})
        if (!driver->linear() && included.insert(fs::absolute(driver->netlist)).second)
            netlists += ".include \"" + fs::absolute(driver->netlist).string() + "\"\n";
    values["netlists"] = trimmed(netlists);
    std::string vdd = format_number(point.header.voltage);
    values["supplies"] = cells ? "vvgnd vgnd 0 0\nvvnb vnb 0 0\nvvpb vpb 0 " + vdd + "\nvvpwr vpwr 0 " + vdd : "";
    std::string drivers;
    for (const auto& [driver, line] : {std::make_pair(&point.victim, std::string("victim")),
                                       std::make_pair(&point.aggressor, std::string("aggressor"))}) {
        if (!driver->linear())
            drivers += instance_line(*driver, line);
        drivers += element_lines(driver_elements(point, *driver, line));
    }
    values["drivers"] = trimmed(drivers);
    values["wire"] = trimmed(element_lines(wire_elements(point)));
    values["loads"] = trimmed(element_lines(load_elements(point)));
    values["victim_pwl"] = input_wave(point, point.victim_input);
    values["aggressor_pwl"] = input_wave(point, point.aggressor_input);
    return values;
}

std::vector<spice::Deck> pair_decks(const std::vector<Point>& points, int points_per_deck) {
    if (points_per_deck < 1)
        throw std::runtime_error("a pair deck needs room for at least one point");
    std::set<std::string> keys;
    std::vector<std::string> order;
    std::map<std::string, std::vector<const Point*>> groups;
    for (const auto& point : points) {
        check(point);
        if (!keys.insert(point.key).second)
            throw std::runtime_error("pair point " + point.key + " appears twice");
        std::string shape = topology(point);
        if (!groups.count(shape))
            order.push_back(shape);
        groups[shape].push_back(&point);
    }

    std::string deck_text = spice::read_template("pair.sp");
    std::string point_text = spice::read_template("pair_point.sp");
    std::vector<spice::Deck> decks;
    for (size_t g = 0; g < order.size(); ++g) {
        const auto& group = groups[order[g]];
        for (size_t first = 0; first < group.size(); first += points_per_deck) {
            const Point& lead = *group[first];
            spice::Values values = deck_values(lead);
            spice::Deck deck;
            deck.name = "pair/" + values["victim"] + "-" + values["aggressor"] + "/" + form_name(lead.form) +
                        values["far"] + "/" + lead.header.corner + "#" + std::to_string(g) + "." +
                        std::to_string(first / points_per_deck);
            if (!lead.victim.linear() || !lead.aggressor.linear()) {
                deck.includes = drive::model_files(lead.process);
                deck.init = drive::model_init();
            }
            std::set<fs::path> netlists;
            for (const Driver* driver : {&lead.victim, &lead.aggressor})
                if (!driver->linear() && netlists.insert(fs::absolute(driver->netlist)).second)
                    deck.includes.push_back(fs::absolute(driver->netlist));
            deck.measures = measure_names(held(lead.victim_input));
            std::string body;
            for (size_t k = first; k < std::min(group.size(), first + points_per_deck); ++k) {
                body += spice::render(point_text, point_values(*group[k]), deck.name);
                deck.points.push_back(group[k]->key);
            }
            values["points"] = body;
            deck.text = spice::render(deck_text, values, deck.name);
            decks.push_back(std::move(deck));
        }
    }
    return decks;
}

std::vector<Figures> pair_figures(const std::vector<Point>& points, const spice::Results& results) {
    std::vector<Figures> out;
    for (const auto& point : points) {
        auto found = results.find(point.key);
        if (found == results.end())
            throw std::runtime_error("pair point " + point.key + " has no results");
        const auto& m = found->second;
        auto at = [&](const std::string& name) {
            auto value = m.find(name);
            if (value == m.end())
                throw std::runtime_error("pair point " + point.key + ": measure " + name + " missing");
            return value->second;
        };
        Window times = window(point);
        Figures figures;
        figures.key = point.key;
        if (held(point.victim_input)) {
            double rail = held_rail(point);
            Waveform extremes = {{at("tmax"), at("dmax")}, {at("tmin"), at("dmin")}};
            std::sort(extremes.begin(), extremes.end(),
                      [](const Sample& a, const Sample& b) { return a.time < b.time; });
            Sample peak = greatest_departure(extremes, 0, "pair point " + point.key);
            double toward = rail > 0 ? -1.0 : 1.0;
            figures.noise = Noise{toward * peak.value / point.header.voltage, peak.time - times.crossing};
        } else {
            double cell = at("tnear") - at("tin");
            double wire = at("tfar") - at("tnear");
            figures.delay = Delay{cell, wire, cell + wire, std::abs(at("tupper") - at("tlower"))};
        }
        out.push_back(figures);
    }
    return out;
}

Sample greatest_departure(const Waveform& wave, double rail, const std::string& where) {
    if (wave.empty())
        throw std::runtime_error(where + ": no samples to find a peak in");
    Sample best = wave.front();
    for (const auto& sample : wave) {
        if (!std::isfinite(sample.value) || !std::isfinite(sample.time))
            throw std::runtime_error(where + ": a sample is not finite");
        if (std::abs(sample.value - rail) > std::abs(best.value - rail))
            best = sample;
    }
    return best;
}

double crossing_time(const Waveform& wave, double level, bool rising, const std::string& where) {
    for (size_t i = wave.size(); i-- > 1;) {
        const Sample& before = wave[i - 1];
        const Sample& after = wave[i];
        bool crosses = rising ? before.value < level && after.value >= level
                              : before.value > level && after.value <= level;
        if (crosses)
            return before.time + (level - before.value) / (after.value - before.value) * (after.time - before.time);
    }
    throw std::runtime_error(where + ": never crosses " + format_number(level) + " V " +
                             (rising ? "rising" : "falling"));
}

}
