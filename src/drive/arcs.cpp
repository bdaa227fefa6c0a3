#include "drive/arcs.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "drive/holding.h"
#include "kit/function.h"

namespace pinch::drive {

std::string levels_name(const Levels& levels) {
    std::string text;
    for (const auto& [pin, level] : levels)
        text += (text.empty() ? "" : " ") + pin + "=" + std::to_string(level);
    return text;
}

const std::vector<Levels>& edge_states(const ArcPlan& plan, bool output_rising) {
    if (plan.type == "combinational")
        return plan.states;
    return output_rising ? plan.rise_states : plan.fall_states;
}

static Levels with_level(Levels levels, const std::string& pin, int level) {
    levels.emplace_back(pin, level);
    return levels;
}

static bool has_text(const std::string& text) {
    return text.find_first_not_of(" \t") != std::string::npos;
}

std::vector<ArcPlan> timing_groups(const std::string& cell, const std::string& function,
                                   const std::vector<std::string>& inputs, const std::string& three_state) {
    if (inputs.empty())
        throw std::runtime_error(cell + ": no input to time");
    if (inputs.size() > static_cast<size_t>(most_holding_inputs))
        throw std::runtime_error(cell + ": " + std::to_string(inputs.size()) + " inputs, more than " +
                                 std::to_string(most_holding_inputs));
    bool has_enable = has_text(three_state);
    std::vector<ArcPlan> groups;
    for (const auto& related : inputs) {
        std::vector<std::string> others;
        for (const auto& pin : inputs)
            if (pin != related)
                others.push_back(pin);

        std::vector<ArcPlan> found;
        ArcPlan enable{related, "", {}, "three_state_enable"}, disable{related, "", {}, "three_state_disable"};
        for (unsigned long vector = 0; vector < (1ul << others.size()); ++vector) {
            Levels side;
            for (size_t i = 0; i < others.size(); ++i)
                side.emplace_back(others[i], (vector >> (others.size() - 1 - i)) & 1);
            Levels low = with_level(side, related, 0), high = with_level(side, related, 1);
            int off_low = has_enable ? kit::evaluate_function(three_state, low) : 0;
            int off_high = has_enable ? kit::evaluate_function(three_state, high) : 0;

            // the input turns the output on or off
            if (off_low != off_high) {
                int on_level = off_low ? 1 : 0;
                int driven = kit::evaluate_function(function, on_level ? high : low);
                std::string sense = on_level ? "positive_unate" : "negative_unate";
                std::string opposite = on_level ? "negative_unate" : "positive_unate";
                if (!enable.sense.empty() && enable.sense != sense)
                    throw std::runtime_error(cell + ": pin " + related +
                                             " turns the output on at either level, by the other inputs");
                enable.sense = sense;
                disable.sense = opposite;
                (driven ? enable.rise_states : enable.fall_states).push_back(side);
                (driven ? disable.fall_states : disable.rise_states).push_back(side);
                continue;
            }
            if (off_low)
                continue;

            int out_low = kit::evaluate_function(function, low);
            int out_high = kit::evaluate_function(function, high);
            if (out_low == out_high)
                continue;
            std::string sense = out_high ? "positive_unate" : "negative_unate";
            auto group = std::find_if(found.begin(), found.end(), [&](const ArcPlan& p) { return p.sense == sense; });
            if (group == found.end())
                found.push_back({related, sense, {side}});
            else
                group->states.push_back(side);
        }
        if (!enable.sense.empty()) {
            if (enable.rise_states.empty() || enable.fall_states.empty())
                throw std::runtime_error(cell + ": no state lets pin " + related + " enable the output " +
                                         (enable.rise_states.empty() ? "high" : "low"));
            found.push_back(enable);
            found.push_back(disable);
        }
        if (found.empty())
            throw std::runtime_error(cell + ": no state of the other inputs lets pin " + related +
                                     " reach the output of '" + function + "'");
        groups.insert(groups.end(), found.begin(), found.end());
    }
    return groups;
}

std::string three_state_text(const std::string& three_state, const std::vector<std::string>& inputs) {
    if (inputs.size() > static_cast<size_t>(most_holding_inputs))
        throw std::runtime_error("three_state '" + three_state + "' over more than " +
                                 std::to_string(most_holding_inputs) + " inputs");
    auto levels_of = [&](unsigned long vector) {
        Levels levels;
        for (size_t i = 0; i < inputs.size(); ++i)
            levels.emplace_back(inputs[i], (vector >> (inputs.size() - 1 - i)) & 1);
        return levels;
    };
    size_t count = inputs.size();
    std::vector<int> truth;
    for (unsigned long vector = 0; vector < (1ul << count); ++vector)
        truth.push_back(kit::evaluate_function(three_state, levels_of(vector)));

    // the pins whose level changes the value somewhere
    std::vector<size_t> support;
    for (size_t i = 0; i < count; ++i) {
        unsigned long bit = 1ul << (count - 1 - i);
        for (unsigned long vector = 0; vector < truth.size(); ++vector)
            if (truth[vector] != truth[vector ^ bit]) {
                support.push_back(i);
                break;
            }
    }
    std::vector<std::string> products;
    std::vector<unsigned long> seen;
    for (unsigned long vector = 0; vector < truth.size(); ++vector) {
        if (!truth[vector])
            continue;
        unsigned long key = 0;
        std::string product;
        for (size_t i : support) {
            int level = (vector >> (count - 1 - i)) & 1;
            key = key << 1 | level;
            product += (product.empty() ? "" : "&") + std::string(level ? "" : "!") + inputs[i];
        }
        if (std::find(seen.begin(), seen.end(), key) != seen.end())
            continue;
        seen.push_back(key);
        products.push_back(product);
    }
    if (products.empty())
        return "0";
    if (support.empty())
        return "1";
    std::string text;
    for (const auto& product : products)
        text += (text.empty() ? "" : " | ") +
                (products.size() > 1 && product.find('&') != std::string::npos ? "(" + product + ")" : product);
    return text;
}

static void check_delays(const std::vector<std::vector<double>>& delays) {
    if (delays.empty() || delays.front().empty())
        throw std::runtime_error("no side state delays to compare");
    for (const auto& row : delays) {
        if (row.size() != delays.front().size())
            throw std::runtime_error("side states were run at different probe counts");
        for (double delay : row)
            if (!std::isfinite(delay))
                throw std::runtime_error("a side state delay is not finite");
    }
}

size_t slowest_state(const std::vector<std::vector<double>>& delays) {
    check_delays(delays);
    size_t slowest = 0;
    double largest = 0;
    for (size_t i = 0; i < delays.size(); ++i) {
        double sum = 0;
        for (double delay : delays[i])
            sum += delay;
        if (i == 0 || sum > largest) {
            largest = sum;
            slowest = i;
        }
    }
    return slowest;
}

Spread state_spread(const std::vector<std::vector<double>>& delays) {
    check_delays(delays);
    Spread spread;
    for (size_t probe = 0; probe < delays.front().size(); ++probe) {
        double most = delays.front()[probe], least = most;
        for (const auto& row : delays) {
            most = std::max(most, row[probe]);
            least = std::min(least, row[probe]);
        }
        // a delay near or below zero at a slow input on a light load makes a share of the slowest meaningless,
        // so the share is of the larger magnitude
        double scale = std::max(std::abs(most), std::abs(least));
        if (most - least > spread.seconds) {
            spread.seconds = most - least;
            spread.share = scale > 0 ? (most - least) / scale : 0;
        }
    }
    return spread;
}

double state_shortfall(const std::vector<std::vector<double>>& delays, size_t chosen) {
    check_delays(delays);
    if (chosen >= delays.size())
        throw std::runtime_error("the chosen side state is not among those run");
    double shortfall = 0;
    for (size_t probe = 0; probe < delays.front().size(); ++probe)
        for (const auto& row : delays)
            shortfall = std::max(shortfall, row[probe] - delays[chosen][probe]);
    return shortfall;
}

std::vector<std::pair<double, double>> state_probes(double largest_slew, double smallest_load, double largest_load) {
    if (!(largest_slew > 0) || !(smallest_load > 0) || !(largest_load > smallest_load))
        throw std::runtime_error("side state probes need a slew above zero and a load range");
    double middle_load = std::sqrt(smallest_load * largest_load);
    return {{0.0, smallest_load},
            {0.0, largest_load},
            {0.5 * largest_slew, middle_load},
            {largest_slew, smallest_load},
            {largest_slew, largest_load}};
}

StatePick pick_side_state(spice::Runner& runner, const Setup& setup, const ArcPlan& plan, const std::string& output,
                          bool output_rising, const std::vector<std::pair<double, double>>& probes,
                          double calibration_load, const Limits& limits) {
    const auto& states = edge_states(plan, output_rising);
    if (states.empty())
        throw std::runtime_error(setup.cell + ": arc from " + plan.related + " has no side state");
    StatePick pick;
    pick.states = states.size();
    if (states.size() == 1) {
        pick.side = states.front();
        return pick;
    }
    std::vector<std::vector<double>> delays;
    for (const auto& state : states) {
        Arc arc;
        arc.related = plan.related;
        arc.pin = output;
        arc.sense = plan.sense;
        arc.type = plan.type;
        arc.side = state;
        std::vector<double> row;
        for (const auto& [delay, transition] : run_points(runner, setup, arc, output_rising, probes, calibration_load, limits))
            row.push_back(delay);
        delays.push_back(row);
    }
    size_t slowest = slowest_state(delays);
    pick.side = states[slowest];
    pick.spread = state_spread(delays);
    pick.shortfall = state_shortfall(delays, slowest);
    return pick;
}

}

namespace pinch::drive {

std::string summary_header(const std::string& generator) {
    return "# generated by " + generator + "; do not edit\n"
           "# library corner cell arc sense type edge rounds slews loads worst_midpoint_share side_states spread_ps "
           "spread_pct shortfall_ps side\n";
}

// a side state as one word, "-" for none
static std::string side_word(const Levels& side) {
    std::string word;
    for (const auto& [pin, level] : side)
        word += (word.empty() ? "" : ",") + pin + "=" + std::to_string(level);
    return word.empty() ? "-" : word;
}

std::string summary_lines(const std::string& library, const std::string& corner, const CellModel& model) {
    std::ostringstream text;
    for (const auto& arc : model.arcs)
        for (const Table* table : {&arc.rise, &arc.fall})
            text << library << " " << corner << " " << model.name << " " << arc.related << "->" << arc.pin << " "
                 << arc.sense << " " << arc.type << " " << (table == &arc.rise ? "rise" : "fall") << " " << table->rounds << " "
                 << table->slews.size() << " " << table->loads.size() << " " << table->worst_midpoint_share << " "
                 << table->states << " " << table->spread_seconds * 1e12 << " " << 100 * table->spread_share << " "
                 << table->shortfall_seconds * 1e12 << " " << side_word(table->side) << "\n";
    return text.str();
}

std::vector<SummaryRow> read_summary(const std::filesystem::path& path) {
    std::ifstream stream(path);
    if (!stream)
        throw std::runtime_error("cannot read the summary " + path.string());
    std::vector<SummaryRow> rows;
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        auto fail = [&](const std::string& what) {
            return std::runtime_error(path.string() + " line " + std::to_string(number) + ": " + what);
        };
        std::istringstream words(line);
        SummaryRow row;
        std::string arc, side, extra;
        if (!(words >> row.library >> row.corner >> row.cell >> arc >> row.sense >> row.type >> row.edge >> row.rounds >>
              row.slews >> row.loads >> row.worst_midpoint_share >> row.side_states >> row.spread_ps >>
              row.spread_pct >> row.shortfall_ps >> side) ||
            (words >> extra))
            throw fail("not 16 fields of the summary");
        size_t arrow = arc.find("->");
        if (arrow == std::string::npos || arrow == 0 || arrow + 2 == arc.size())
            throw fail("arc '" + arc + "' is not PIN->PIN");
        row.related = arc.substr(0, arrow);
        row.pin = arc.substr(arrow + 2);
        if (row.sense != "positive_unate" && row.sense != "negative_unate")
            throw fail("sense '" + row.sense + "'");
        if (row.type != "combinational" && row.type != "three_state_enable" && row.type != "three_state_disable")
            throw fail("timing type '" + row.type + "'");
        if (row.edge != "rise" && row.edge != "fall")
            throw fail("edge '" + row.edge + "'");
        if (side != "-") {
            // a trailing comma leaves an empty last item, which getline would drop
            std::istringstream items(side + ",");
            std::string item;
            while (std::getline(items, item, ',')) {
                size_t equals = item.find('=');
                if (equals == std::string::npos || equals == 0 || item.size() != equals + 2 ||
                    (item[equals + 1] != '0' && item[equals + 1] != '1'))
                    throw fail("side state '" + side + "' is not PIN=0 or PIN=1 joined by commas");
                row.side.emplace_back(item.substr(0, equals), item[equals + 1] - '0');
            }
        }
        rows.push_back(row);
    }
    return rows;
}

std::vector<SummaryArc> summary_arcs(const std::vector<SummaryRow>& rows, const std::string& cell,
                                     const std::string& where) {
    std::vector<SummaryArc> arcs;
    std::vector<std::pair<bool, bool>> edges;
    for (const auto& row : rows) {
        if (row.cell != cell)
            continue;
        auto found = std::find_if(arcs.begin(), arcs.end(), [&](const SummaryArc& arc) {
            return arc.related == row.related && arc.sense == row.sense && arc.type == row.type;
        });
        if (found == arcs.end()) {
            arcs.push_back({row.related, row.sense, row.type, {}, {}});
            edges.emplace_back(false, false);
            found = arcs.end() - 1;
        }
        auto& seen = edges[found - arcs.begin()];
        bool& edge_seen = row.edge == "rise" ? seen.first : seen.second;
        if (edge_seen)
            throw std::runtime_error(where + " gives the " + row.edge + " table of " + cell + " " + row.related +
                                     " " + row.sense + " " + row.type + " twice");
        edge_seen = true;
        (row.edge == "rise" ? found->rise_side : found->fall_side) = row.side;
    }
    if (arcs.empty())
        throw std::runtime_error(where + " holds no arc of " + cell + "; make models writes it");
    for (size_t i = 0; i < arcs.size(); ++i)
        if (!edges[i].first || !edges[i].second)
            throw std::runtime_error(where + " lacks the " + (edges[i].first ? "fall" : "rise") + " table of " + cell +
                                     " " + arcs[i].related + " " + arcs[i].sense + " " + arcs[i].type);
    return arcs;
}

Levels capacitance_side(const std::vector<SummaryArc>& arcs, const std::string& pin, bool input_rising) {
    for (const auto& arc : arcs) {
        if (arc.related != pin)
            continue;
        bool positive = arc.sense == "positive_unate";
        if (!positive && arc.sense != "negative_unate")
            throw std::runtime_error(pin + ": sense '" + arc.sense + "'");
        if (three_state_type(arc.type)) {
            if (positive == input_rising)
                return arc.rise_side;
        } else
            return positive == input_rising ? arc.rise_side : arc.fall_side;
    }
    throw std::runtime_error("no timing group of " + pin + " is timed by its " + (input_rising ? "rise" : "fall"));
}

}
