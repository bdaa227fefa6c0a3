#include "kit/netlist.h"

#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "kit/kit.h"
#include "spice/render.h"

namespace pinch::kit {

namespace fs = std::filesystem;

namespace {

const std::string device_prefix = "sky130_fd_pr__";

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool starts_with(const std::string& text, const std::string& start) {
    return text.compare(0, start.size(), start) == 0;
}

std::string read_file(const fs::path& path) {
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream stream(path, std::ios::binary);
    stream << text;
    if (!stream)
        throw std::runtime_error("cannot write " + path.string());
}

std::string format_g(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string trim(const std::string& text) {
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// whole lines, without comments and with continuations joined
std::vector<std::string> card_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        for (size_t at = line.find('$'); at != std::string::npos; at = line.find('$', at + 1)) {
            bool spaced_before = at > 0 && std::isspace(static_cast<unsigned char>(line[at - 1]));
            bool spaced_after = at + 1 == line.size() || std::isspace(static_cast<unsigned char>(line[at + 1]));
            if (spaced_before && spaced_after) {
                line.erase(at);
                break;
            }
        }
        if (size_t at = line.find(';'); at != std::string::npos)
            line.erase(at);
        line = trim(line);
        if (line.empty() || line[0] == '*')
            continue;
        if (line[0] == '+' && !lines.empty())
            lines.back() += " " + trim(line.substr(1));
        else
            lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> words_of(const std::string& line) {
    static const std::regex spaced_equals(R"(\s*=\s*)");
    std::istringstream stream(std::regex_replace(line, spaced_equals, "="));
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) {
        std::string key = lower(word);
        if (key != "params:" && key != "/")
            words.push_back(word);
    }
    return words;
}

bool has_equals(const std::string& word) {
    return word.find('=') != std::string::npos;
}

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::string> defaults;
    std::vector<std::vector<std::string>> elements;
};

std::map<std::string, Subcircuit> read_subcircuits(const std::string& text) {
    std::map<std::string, Subcircuit> found;
    std::optional<Subcircuit> inside;
    for (const std::string& line : card_lines(text)) {
        std::vector<std::string> words = words_of(line);
        std::string first = lower(words[0]);
        if (first == ".subckt" && words.size() > 1) {
            inside = Subcircuit{words[1], {}, {}, {}};
            for (size_t i = 2; i < words.size(); ++i)
                (has_equals(words[i]) ? inside->defaults : inside->ports).push_back(words[i]);
        } else if (first == ".ends" && inside) {
            found.emplace(lower(inside->name), *inside);
            inside.reset();
        } else if (inside && first[0] != '.') {
            inside->elements.push_back(words);
        }
    }
    return found;
}

// a SPICE number with its scale suffix
std::optional<double> number(std::string word) {
    word = lower(word);
    if (!word.empty() && (word.front() == '\'' || word.front() == '"' || word.front() == '{'))
        word.erase(0, 1);
    const char* start = word.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (end == start)
        return std::nullopt;
    std::string suffix(end);
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3}, {"u", 1e-6},
        {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    for (const auto& [name, scale] : scales)
        if (starts_with(suffix, name))
            return value * scale;
    return value;
}

bool bare_number(const std::string& word) {
    const char* start = word.c_str();
    char* end = nullptr;
    std::strtod(start, &end);
    return end != start && *end == '\0';
}

// the kit's models take w and l in um
std::string in_microns(const std::string& word) {
    std::optional<double> value = number(word);
    if (!value)
        return word;
    if (*value > 0 && *value < 1e-3)
        return format_g(*value * 1e6);
    return bare_number(word) ? word : format_g(*value);
}

struct Element {
    std::string name;
    std::vector<std::string> nodes;
    std::string model;
    std::vector<std::pair<std::string, std::string>> values;

    std::string text() const {
        std::string line = name;
        for (const std::string& node : nodes)
            line += " " + node;
        line += " " + model;
        for (const auto& [key, value] : values)
            line += " " + key + "=" + value;
        return line;
    }
};

Element element_of(const std::vector<std::string>& words) {
    Element element{words[0], {}, "", {}};
    std::vector<std::string> plain;
    for (size_t i = 1; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (has_equals(word)) {
            size_t at = word.find('=');
            element.values.emplace_back(lower(word.substr(0, at)), word.substr(at + 1));
        } else if (starts_with(word, "$[") && word.back() == ']') {
            plain.push_back(word.substr(2, word.size() - 3));
        } else {
            plain.push_back(word);
        }
    }
    if (!plain.empty()) {
        element.model = plain.back();
        plain.pop_back();
    }
    element.nodes = plain;
    return element;
}

bool is_device(const std::string& model) {
    return starts_with(lower(model), device_prefix);
}

Element for_ngspice(Element element) {
    char letter = static_cast<char>(std::toupper(static_cast<unsigned char>(element.name[0])));
    if ((letter == 'M' || letter == 'D') && !element.model.empty() && !is_device(element.model))
        element.model = device_prefix + element.model;
    if (!is_device(element.model))
        return element;

    if (letter != 'X') {
        if (letter == 'M') {
            auto layout_only = [](const auto& value) {
                return value.first == "topography" || value.first == "area" || value.first == "perim";
            };
            element.values.erase(std::remove_if(element.values.begin(), element.values.end(), layout_only),
                                 element.values.end());
        }
        element.name = "X" + element.name;
    }
    for (auto& [key, value] : element.values)
        if (key == "w" || key == "l")
            value = in_microns(value);
    return element;
}

struct Converted {
    std::string text;
    std::vector<std::string> ports;
    int devices = 0;
};

Converted convert(const std::string& text, const std::string& cell, const std::string& where) {
    std::map<std::string, Subcircuit> library = read_subcircuits(text);
    std::vector<std::string> order;
    std::set<std::string> placed;

    // children go ahead of their users
    std::function<void(const std::string&, std::vector<std::string>)> add = [&](const std::string& name,
                                                                                 std::vector<std::string> above) {
        std::string key = lower(name);
        if (std::find(above.begin(), above.end(), key) != above.end())
            throw std::runtime_error(where + ": " + name + " holds itself");
        if (placed.count(key))
            return;
        auto found = library.find(key);
        if (found == library.end())
            throw std::runtime_error(where + ": no .subckt " + name +
                                     (above.empty() ? "" : ", which " + above.back() + " uses"));
        above.push_back(key);
        for (const auto& words : found->second.elements) {
            Element element = element_of(words);
            char letter = static_cast<char>(std::toupper(static_cast<unsigned char>(element.name[0])));
            if (letter == 'X' && !element.model.empty() && !is_device(element.model))
                add(element.model, above);
        }
        placed.insert(key);
        order.push_back(key);
    };
    add(cell, {});

    Converted result;
    result.ports = library.at(lower(cell)).ports;
    result.text = "* " + library.at(lower(cell)).name;
    for (const std::string& key : order) {
        const Subcircuit& part = library.at(key);
        std::string head = ".subckt " + part.name;
        for (const std::string& word : part.ports)
            head += " " + word;
        for (const std::string& word : part.defaults)
            head += " " + word;
        result.text += "\n" + head + "\n";
        for (const auto& words : part.elements) {
            Element element = for_ngspice(element_of(words));
            result.devices += is_device(element.model);
            result.text += element.text() + "\n";
        }
        result.text += ".ends " + part.name + "\n";
    }
    return result;
}

std::string shell_quote(const std::string& text) {
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

// a GDS STRNAME record naming the cell
bool gds_holds(const fs::path& gds, const std::string& cell) {
    std::string name = cell;
    if (name.size() % 2)
        name += '\0';
    size_t length = name.size() + 4;
    std::string record;
    record += static_cast<char>((length >> 8) & 0xff);
    record += static_cast<char>(length & 0xff);
    record += '\x06';
    record += '\x06';
    record += name;
    return read_file(gds).find(record) != std::string::npos;
}

std::string fill_template(std::string text, const std::map<std::string, std::string>& values) {
    for (const auto& [key, value] : values) {
        std::string mark = "{{" + key + "}}";
        for (size_t at = text.find(mark); at != std::string::npos; at = text.find(mark, at + value.size()))
            text.replace(at, mark.size(), value);
    }
    if (size_t at = text.find("{{"); at != std::string::npos)
        throw std::runtime_error("templates/magic_extract.tcl: placeholder left unfilled at " + text.substr(at, 20));
    return text;
}

std::string without_hash(std::string node) {
    node.erase(std::remove(node.begin(), node.end(), '#'), node.end());
    return node;
}

}

std::string convert_netlist(const std::string& text, const std::string& cell, const std::string& where) {
    return convert(text, cell, where).text;
}

std::string convert_cdl(const std::string& cdl_text, const std::string& cell) {
    return convert(cdl_text, cell, "CDL text").text;
}

fs::path kit_netlist(const std::string& library) {
    if (library == "hdll")
        return pdk_root() / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl";
    if (library == "hd")
        return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    throw std::runtime_error("unknown library " + library + " (hd or hdll)");
}

std::vector<std::string> schematic_ports(const std::string& text, const std::string& cell, const std::string& where) {
    for (const std::string& line : card_lines(text)) {
        std::vector<std::string> words = words_of(line);
        if (words.size() > 1 && lower(words[0]) == ".subckt" && lower(words[1]) == lower(cell)) {
            std::vector<std::string> ports;
            for (size_t i = 2; i < words.size(); ++i)
                if (!has_equals(words[i]))
                    ports.push_back(words[i]);
            return ports;
        }
    }
    throw std::runtime_error(where + ": no .subckt " + cell);
}

Prepared prepare_plain(const std::string& library, const std::string& cell, const fs::path& folder) {
    fs::path source = kit_netlist(library);
    Converted converted = convert(read_file(source), cell, source.string());

    fs::create_directories(folder);
    fs::path path = folder / (cell + ".spice");
    write_file(path, converted.text);
    return Prepared{cell, converted.ports, path, converted.devices, 0.0};
}

Prepared extract_with_magic(const std::string& cell, const fs::path& folder) {
    fs::path root = pdk_root();
    fs::path gds = root / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds";
    fs::path rcfile = root / "sky130A/libs.tech/magic/sky130A.magicrc";
    if (!fs::exists(gds) || !gds_holds(gds, cell))
        throw std::runtime_error("no layout of " + cell + " in " + gds.string());

    fs::path source = kit_netlist("hd");
    std::vector<std::string> ports = schematic_ports(read_file(source), cell, source.string());

    // run magic
    fs::create_directories(folder);
    fs::path output = folder / (cell + ".ext.spice");
    fs::remove(output);
    fs::remove(folder / (cell + ".ext"));
    std::string script = fill_template(spice::read_template("magic_extract.tcl"),
                                       {{"gds", gds.string()}, {"cell", cell}});
    write_file(folder / "extract.tcl", script);
    // the kit's magicrc finds its technology through PDK_ROOT and falls back to a folder under HOME, so the
    // root that this program reads is handed on, also where the variable is unset
    std::string command = "cd " + shell_quote(folder.string()) + " && PDK_ROOT=" + shell_quote(root.string()) +
                          " magic -dnull -noconsole -rcfile " + shell_quote(rcfile.string()) +
                          " extract.tcl > extract.log 2>&1 < /dev/null";
    std::system(command.c_str());
    if (!fs::exists(output))
        throw std::runtime_error("Magic gave no netlist for " + cell + ": " + output.string() + " is missing, see " +
                                 (folder / "extract.log").string());

    // read its devices and capacitors
    std::set<std::string> magic_ports, device_nodes, all_nodes;
    std::vector<Element> devices;
    std::vector<std::tuple<std::string, std::string, double>> capacitors;
    bool inside = false;
    for (const std::string& line : card_lines(read_file(output))) {
        std::vector<std::string> words = words_of(line);
        std::string first = lower(words[0]);
        if (first == ".subckt") {
            inside = true;
            for (size_t i = 2; i < words.size(); ++i)
                if (!has_equals(words[i]))
                    magic_ports.insert(without_hash(words[i]));
            continue;
        }
        if (first == ".ends")
            break;
        if (!inside || first[0] == '.')
            continue;

        if (first[0] == 'c') {
            std::optional<double> farads = words.size() > 3 ? number(words[3]) : std::nullopt;
            if (!farads)
                throw std::runtime_error(output.string() + ": cannot read the value in '" + line + "'");
            std::string a = without_hash(words[1]), b = without_hash(words[2]);
            all_nodes.insert(a);
            all_nodes.insert(b);
            if (a != b && *farads > 0)
                capacitors.emplace_back(std::min(a, b), std::max(a, b), *farads);
            continue;
        }
        Element element = for_ngspice(element_of(words));
        for (std::string& node : element.nodes) {
            node = without_hash(node);
            device_nodes.insert(node);
            all_nodes.insert(node);
        }
        devices.push_back(element);
    }
    for (const std::string& port : ports)
        if (!magic_ports.count(port) && !all_nodes.count(port))
            throw std::runtime_error("the port " + port + " of " + cell + " is missing from " + output.string());

    // write one flat subcircuit
    std::sort(capacitors.begin(), capacitors.end());
    std::string text = "* " + cell + ", extracted by Magic\n.subckt " + cell;
    for (const std::string& port : ports)
        text += " " + port;
    text += "\n";
    for (size_t n = 0; n < devices.size(); ++n) {
        Element element = devices[n];
        element.name = std::string(1, element.name[0]) + std::to_string(n);
        text += element.text() + "\n";
    }
    double total = 0;
    for (size_t n = 0; n < capacitors.size(); ++n) {
        const auto& [a, b, farads] = capacitors[n];
        text += "Cw" + std::to_string(n) + " " + a + " " + b + " " + format_g(farads) + "\n";
        total += farads;
    }

    // ngspice needs a DC path from floating metal
    std::set<std::string> loose;
    for (const auto& [a, b, farads] : capacitors)
        for (const std::string& node : {a, b})
            if (!device_nodes.count(node) && node != "0" &&
                std::find(ports.begin(), ports.end(), node) == ports.end())
                loose.insert(node);
    int n = 0;
    for (const std::string& node : loose)
        text += "Rfloat" + std::to_string(n++) + " " + node + " 0 1e15\n";
    text += ".ends " + cell + "\n";

    fs::path path = folder / (cell + ".spice");
    write_file(path, text);
    return Prepared{cell, ports, path, static_cast<int>(devices.size()), total};
}

}
