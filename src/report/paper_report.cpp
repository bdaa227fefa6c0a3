#include "report/paper_report.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "cli/outputs.h"
#include "couple/linear.h"
#include "couple/linear_bench.h"
#include "couple/paper.h"
#include "couple/roots.h"
#include "couple/study.h"
#include "kit/kit.h"
#include "spice/render.h"
#include "spice/runner.h"

namespace fs = std::filesystem;

namespace pinch::report {

using couple::Form;
using couple::Input;
using couple::Point;

double share_within(const std::vector<double>& model, const std::vector<double>& reference, double bound,
                    const std::string& where) {
    if (model.size() != reference.size())
        throw std::runtime_error(where + ": " + std::to_string(model.size()) + " figures against " +
                                 std::to_string(reference.size()) + " references");
    if (model.empty())
        throw std::runtime_error(where + ": no figure to compare");
    size_t within = 0;
    for (size_t i = 0; i < model.size(); ++i) {
        if (!std::isfinite(model[i]) || !std::isfinite(reference[i]))
            throw std::runtime_error(where + ": a figure is not a number");
        if (reference[i] == 0)
            throw std::runtime_error(where + ": a reference is zero");
        if (std::abs(model[i] - reference[i]) <= bound * std::abs(reference[i]))
            ++within;
    }
    return static_cast<double>(within) / static_cast<double>(model.size());
}

Point paper_point(const std::string& key, const kit::Header& header, const couple::WireCase& wire, Form form,
                  double victim_ohms, double aggressor_ohms, Input victim, Input aggressor, double slew) {
    Point point;
    point.key = key;
    point.header = header;
    point.wire = couple::Wire{wire.resistance, wire.ground, wire.coupling};
    point.form = form;
    point.segments = form == Form::distributed ? couple::default_segments : 1;
    point.victim = couple::linear_driver(victim_ohms);
    point.aggressor = couple::linear_driver(aggressor_ohms);
    point.victim_input = victim;
    point.aggressor_input = aggressor;
    point.slew = slew;
    point.reltol = couple::linear_reltol;
    return point;
}

BestWorst exact_pi_best_worst(const kit::Header& header, const couple::WireCase& wire, double victim_ohms,
                             double aggressor_ohms, double slew) {
    Point point = paper_point("paper_fit", header, wire, Form::pi, victim_ohms, aggressor_ohms, Input::rise,
                              Input::low, slew);
    auto result = couple::linear_uncertainty(point, true, couple::Solver::modal);
    return {result.best, result.worst};
}

namespace {

// the root of residual in ohms between 1 ohm and 1 Mohm, bracketed between the first two neighbours of a
// geometric scan that both give a figure and differ in sign
std::optional<double> scan_root(const std::function<double(double)>& residual, const std::string& where) {
    const int count = 31;
    std::vector<std::optional<double>> values(count);
    auto ohms = [](double step) { return std::pow(10.0, 6.0 * step / (count - 1)); };
    for (int i = 0; i < count; ++i) {
        try {
            values[static_cast<size_t>(i)] = residual(ohms(i));
        } catch (const std::runtime_error&) {
        }
    }
    for (int i = 0; i + 1 < count; ++i) {
        const auto& low = values[static_cast<size_t>(i)];
        const auto& high = values[static_cast<size_t>(i + 1)];
        if (!low || !high || (*low > 0) == (*high > 0))
            continue;
        double root = couple::find_root([&](double logarithm) { return residual(std::exp(logarithm)); },
                                        std::log(ohms(i)), std::log(ohms(i + 1)), couple::root_iteration_limit,
                                        where);
        return std::exp(root);
    }
    return std::nullopt;
}

}

PaperDrivers fit_paper_drivers(const kit::Header& header, const couple::WireCase& wire, double slew, double best,
                               double worst) {
    std::string where = "the driver fit on case " + std::to_string(wire.number);
    auto aggressor_for = [&](double victim) {
        return scan_root(
            [&](double aggressor) { return exact_pi_best_worst(header, wire, victim, aggressor, slew).best - best; },
            where);
    };
    auto victim = scan_root(
        [&](double victim) {
            auto aggressor = aggressor_for(victim);
            if (!aggressor)
                throw std::runtime_error(where + ": no aggressor resistance gives the best delay");
            return exact_pi_best_worst(header, wire, victim, *aggressor, slew).worst - worst;
        },
        where);
    if (!victim)
        throw std::runtime_error(where + ": no pair of driver resistances gives best " +
                                 spice::format_number(best * 1e12) + " ps and worst " +
                                 spice::format_number(worst * 1e12) + " ps on the pi network");
    return {*victim, *aggressor_for(*victim)};
}

double coupling_table_slew(const couple::PaperTables& tables, const std::vector<couple::WireCase>& cases,
                           std::string& match) {
    std::vector<double> slews;
    for (const auto& row : tables.delay)
        if (std::find(slews.begin(), slews.end(), row.slew) == slews.end())
            slews.push_back(row.slew);
    std::vector<double> found;
    for (double slew : slews) {
        std::string text;
        int matched = 0, compared = 0;
        for (const auto& wire : cases) {
            const couple::PaperCouplingRow* own = nullptr;
            for (const auto& row : tables.coupling)
                if (row.wire_case == wire.number &&
                    std::abs(row.ratio - wire.coupling / wire.ground) <= 0.01 * wire.coupling / wire.ground)
                    own = &row;
            if (!own)
                continue;
            ++compared;
            for (const auto& row : tables.delay)
                if (row.wire_case == wire.number && row.slew == slew && row.ours_worst == own->ours) {
                    ++matched;
                    text += (text.empty() ? "" : " and ") + spice::format_number(own->ours * 1e12) + " ps";
                }
        }
        if (compared == 0)
            throw std::runtime_error("the paper's coupling table has no row at a case's own ratio");
        if (matched == compared) {
            found.push_back(slew);
            match = text;
        }
    }
    if (found.size() != 1)
        throw std::runtime_error("the paper's coupling table repeats the worst delays of " +
                                 std::to_string(found.size()) + " slews, so its slew is not known");
    return found.front();
}

std::string row_run(const std::string& version, const std::string& fixture_hash, const std::vector<Point>& points) {
    static const std::string deck_template =
        spice::sha256_hex(kit::read_text(fs::path(PINCH_ROOT) / "templates" / "pair.sp"));
    std::ostringstream data;
    data << std::setprecision(17) << version << "\n" << deck_template << "\n" << fixture_hash << "\n";
    for (const auto& point : points)
        data << couple::form_name(point.form) << " " << point.segments << " " << point.wire.resistance << " "
             << point.wire.ground << " " << point.wire.coupling << " " << point.victim.resistance << " "
             << point.aggressor.resistance << " " << point.victim_load << " " << point.aggressor_load << " "
             << point.slew << " " << static_cast<int>(point.victim_input) << " "
             << static_cast<int>(point.aggressor_input) << " " << point.reltol << " " << point.header.voltage << " "
             << point.header.thresholds.input_rise << " " << point.header.thresholds.output_rise << "\n";
    return spice::sha256_hex(data.str()).substr(0, 8);
}

namespace {

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string signed_percent(double model, double reference) {
    double error = 100 * (model - reference) / reference;
    return (error >= 0 ? "+" : "") + fixed(error, 1) + "%";
}

std::string noise_cell(const Figure& figure) {
    return figure.value ? fixed(*figure.value, 3) : "none";
}

std::string delay_pair(const Figure& best, const Figure& worst) {
    auto one = [](const Figure& figure) { return figure.value ? fixed(*figure.value * 1e12, 1) : "none"; };
    return one(best) + "/" + one(worst);
}

std::string error_cell(const Figure& figure, double reference) {
    return figure.value ? signed_percent(*figure.value, reference) : "none";
}

std::string run_cell(const std::string& run, const std::string& where) {
    if (run.size() != 8)
        throw std::runtime_error("paper tables report: " + where + " names no run");
    return run;
}

}

std::string paper_tables_markdown(const PaperReport& report) {
    std::ostringstream text;
    const auto& t = report.header.thresholds;
    text << "# The paper's tables recomputed\n\n"
         << "Generated by `" << report.command << "` (pinch-couple). Do not edit.\n\n"
         << "The tables of Noise and Delay Uncertainty Studies for Coupled RC Interconnects (sections Peak Noise "
            "Results, Victim Delay Results (Best/Worst Case) and Victim Delay Variation W.R.T. Coupling) are "
            "parsed from the project's copy of its text. Each is set beside the project's recomputation on the "
            "paper's wire cases (Simulation Configuration) with linear drivers: a straight ramp of Ts behind a "
            "resistance on each line and no load, since the paper gives neither its drivers nor its loads. The "
            "paper's SPICE column was run with inverters, so the project's ngspice runs of the same wire with "
            "linear drivers are the nearest column and not the same circuit.\n\n"
         << "Every figure is the project's. The pi form is the paper's pi model as the project codes it (two of "
            "the pi network's four natural frequencies, tpeak in closed form and the delay function by root "
            "finding on the two-pole voltage function), the "
            "L model is the paper's L model (at 0 ps, Vittal's step form), charge sharing is the paper's charge "
            "sharing model, and exact pi is the modal solution of the same pi network. ngspice pi runs the pi "
            "network and ngspice line the wire as "
         << couple::default_segments
         << " pi segments, each at reltol " << spice::format_number(couple::linear_reltol) << ". VDD is "
         << spice::format_number(report.header.voltage) << " V and the thresholds are "
         << spice::format_number(100 * t.input_rise) << "% of it (the " << report.header.library
         << " Liberty header at " << report.header.corner
         << "), and the paper's delays are at 50% too. A delay runs from the victim's input crossing to its far "
            "end's crossing. Best and worst are the least and greatest of the quiet, same and opposite delays, "
            "found by comparison, on a rising victim. The run of a row is a short hash of the ngspice version, "
            "the pair deck template, the paper's text and every point that the row runs (none for the rows that "
            "compare the paper's own figures).\n\n";

    std::string fit_run = run_cell(report.fit_run, "the driver fit");
    text << "## Driver resistances\n\n"
         << "| driver | resistance (ohm) | found by | run |\n|---|---|---|---|\n"
         << "| victim (switching and holding) | " << fixed(report.drivers.victim, 1) << " | " << report.fit_entry
         << " | " << fit_run << " |\n"
         << "| aggressor | " << fixed(report.drivers.aggressor, 1) << " | the same fit | " << fit_run << " |\n\n"
         << "Both are held for every other row of every table.\n\n";

    text << "## Peak noise results\n\n"
         << "Peak noise as a fraction of VDD on a victim held low under a rising aggressor. The charge-sharing "
            "form takes no slew and stands in the 0 ps rows only.\n\n"
         << "| case | Ts (ps) | paper SPICE | paper L (Vittal) | paper KS | paper pi | pi form | pi form against "
            "paper pi | L model | charge sharing | exact pi | ngspice pi | ngspice line | line against paper "
            "SPICE | run |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : report.noise) {
        const auto& paper = row.paper;
        auto printed = [](const std::optional<double>& value) { return value ? fixed(*value, 3) : ""; };
        text << "| " << paper.wire_case << " | " << fixed(paper.slew * 1e12, 0) << " | " << fixed(paper.spice, 3)
             << " | " << printed(paper.vittal) << " | " << printed(paper.ks) << " | " << fixed(paper.ours, 3) << " | "
             << noise_cell(row.pi_form) << " | " << error_cell(row.pi_form, paper.ours) << " | "
             << noise_cell(row.l_model) << " | " << (row.charge_sharing.value ? noise_cell(row.charge_sharing) : "")
             << " | " << noise_cell(row.exact_pi) << " | " << noise_cell(row.ngspice_pi) << " | "
             << noise_cell(row.ngspice_line) << " | " << error_cell(row.ngspice_line, paper.spice) << " | "
             << run_cell(row.run, "a peak noise row") << " |\n";
    }

    text << "\n## Victim delay results\n\n"
         << "Best/worst victim delay in ps, with the same slew on both lines.\n\n"
         << "| case | Ts (ps) | paper SPICE | paper pi | pi form | pi form against paper pi | exact pi | L model | "
            "ngspice line | line against paper SPICE | run |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : report.delay) {
        const auto& paper = row.paper;
        text << "| " << paper.wire_case << " | " << fixed(paper.slew * 1e12, 0) << " | "
             << fixed(paper.spice_best * 1e12, 0) << "/" << fixed(paper.spice_worst * 1e12, 0) << " | "
             << fixed(paper.ours_best * 1e12, 0) << "/" << fixed(paper.ours_worst * 1e12, 0) << " | "
             << delay_pair(row.pi_form_best, row.pi_form_worst) << " | "
             << error_cell(row.pi_form_best, paper.ours_best) << "/" << error_cell(row.pi_form_worst, paper.ours_worst)
             << " | " << delay_pair(row.exact_pi_best, row.exact_pi_worst) << " | " << delay_pair(row.l_best, row.l_worst)
             << " | " << delay_pair(row.line_best, row.line_worst) << " | "
             << error_cell(row.line_best, paper.spice_best) << "/" << error_cell(row.line_worst, paper.spice_worst)
             << " | " << run_cell(row.run, "a victim delay row") << " |\n";
    }

    text << "\n## Victim delay variation with coupling\n\n"
         << "Worst victim delay in ps at Ts = " << fixed(report.coupling_slew * 1e12, 0) << " ps, with the case's Rint and total capacitance kept and split by "
            "the ratio Ccoup/Cgnd. The paper's table does not name its slew. Its rows at the cases' own ratios "
            "repeat its worst delays at "
         << fixed(report.coupling_slew * 1e12, 0) << " ps in Victim Delay Results for the paper's pi column ("
         << report.coupling_match << "), and at no other slew, so the recomputation is run at "
         << fixed(report.coupling_slew * 1e12, 0) << " ps.\n\n"
         << "| ratio | case | paper pi | paper SPICE | pi form | pi form against paper pi | exact pi | L model | "
            "ngspice line | line against paper SPICE | run |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    auto delay_cell = [](const Figure& figure) { return figure.value ? fixed(*figure.value * 1e12, 1) : "none"; };
    for (const auto& row : report.coupling) {
        const auto& paper = row.paper;
        text << "| " << fixed(paper.ratio, 2) << " | " << paper.wire_case << " | " << fixed(paper.ours * 1e12, 0)
             << " | " << fixed(paper.spice * 1e12, 0) << " | " << delay_cell(row.pi_form) << " | "
             << error_cell(row.pi_form, paper.ours) << " | " << delay_cell(row.exact_pi) << " | "
             << delay_cell(row.l_model) << " | " << delay_cell(row.ngspice_line) << " | "
             << error_cell(row.ngspice_line, paper.spice) << " | " << run_cell(row.run, "a coupling row") << " |\n";
    }

    std::vector<std::string> reasons;
    auto note = [&](const std::string& where, const Figure& figure) {
        if (!figure.value && !figure.reason.empty())
            reasons.push_back(where + ": " + figure.reason);
    };
    for (const auto& row : report.noise) {
        std::string where = "peak noise, case " + std::to_string(row.paper.wire_case) + " at " +
                            fixed(row.paper.slew * 1e12, 0) + " ps";
        note(where + ", pi form", row.pi_form);
        note(where + ", L model", row.l_model);
        note(where + ", exact pi", row.exact_pi);
    }
    for (const auto& row : report.delay) {
        std::string where =
            "victim delay, case " + std::to_string(row.paper.wire_case) + " at " + fixed(row.paper.slew * 1e12, 0) + " ps";
        note(where + ", pi form", row.pi_form_best);
        note(where + ", exact pi", row.exact_pi_best);
        note(where + ", L model", row.l_best);
    }
    for (const auto& row : report.coupling) {
        std::string where =
            "coupling, case " + std::to_string(row.paper.wire_case) + " at ratio " + fixed(row.paper.ratio, 2);
        note(where + ", pi form", row.pi_form);
        note(where + ", exact pi", row.exact_pi);
        note(where + ", L model", row.l_model);
    }
    if (!reasons.empty()) {
        text << "\nA cell that reads none has no figure from its form:\n\n";
        for (const auto& reason : reasons)
            text << "- " << reason << "\n";
    }

    auto claim_table = [&](const std::vector<ClaimRow>& rows, const std::string& where) {
        text << "| evaluator | figure | against | points | no figure | within 15% | share | run |\n"
             << "|---|---|---|---|---|---|---|---|\n";
        for (const auto& row : rows)
            text << "| " << row.evaluator << " | " << row.figure << " | " << row.reference << " | " << row.points
                 << " | " << row.without_figure << " | " << row.within << " | "
                 << fixed(100.0 * row.within / std::max(row.points, 1), 1) << "% | " << run_cell(row.run, where)
                 << " |\n";
        std::set<std::string> listed;
        for (const auto& row : rows)
            for (const auto& [reason, count] : row.reasons) {
                std::string line = row.evaluator + ", " + row.figure + ", " + std::to_string(count) + " points: " + reason;
                if (listed.empty())
                    text << "\nNo figure:\n\n";
                if (listed.insert(line).second)
                    text << "- " << line << "\n";
            }
    };
    text << "\n## The 15% claim\n\n"
         << "The paper states that its figures are within 15% of SPICE. Here a figure is within 15% when its "
            "difference from the reference is at most 15% of the reference. A point where a form gives no figure "
            "counts as not within. This comparison gates nothing.\n\n"
         << "### The paper's figures against its SPICE column\n\n";
    claim_table(report.paper_claim, "a row of the paper's own comparison");
    text << "\n### The recomputation against the paper's figures\n\n"
         << "The project's pi form against the paper's pi column, and ngspice on the 20-segment line against the "
            "paper's SPICE column, over the rows of the three tables above. The two entries of the driver fit "
            "are among them.\n\n";
    claim_table(report.recomputation_claim, "a row of the recomputation's comparison");
    text << "\n### The evaluators on the linear circuits\n\n"
         << "Every point of the linear check (`pinch bench linear`): " << report.bench_range
         << ". Each evaluator is held to ngspice on its own network (the L or the pi form) and on the same wire "
            "as 20 pi segments. The charge-sharing form is taken at the 0 ps points only.\n\n";
    claim_table(report.evaluator_claim, "a row of the evaluators' comparison");
    return text.str();
}

namespace {

Figure figure_of(const std::function<double()>& compute) {
    Figure figure;
    try {
        figure.value = compute();
    } catch (const std::runtime_error& error) {
        figure.reason = error.what();
    }
    return figure;
}

// figures of many points on up to workers threads
std::vector<Figure> evaluate(size_t count, const std::function<double(size_t)>& compute, int workers) {
    std::vector<Figure> figures(count);
    std::vector<std::thread> threads;
    size_t lanes = static_cast<size_t>(std::max(1, workers));
    for (size_t lane = 0; lane < lanes; ++lane)
        threads.emplace_back([&, lane] {
            for (size_t i = lane; i < count; i += lanes)
                figures[i] = figure_of([&] { return compute(i); });
        });
    for (auto& thread : threads)
        thread.join();
    return figures;
}

double measured(const couple::Figures& figures, const std::string& key) {
    if (figures.noise)
        return figures.noise->peak;
    if (figures.delay)
        return figures.delay->total;
    throw std::runtime_error("pair point " + key + " gave no figure in ngspice");
}

}

void run_paper_report(const PaperReportOptions& options) {
    cli::check_output(options.out);
    kit::Header header = kit::read_header(kit::shipped_liberty("hd", "tt_025C_1v80"));
    auto tables = couple::read_paper_tables(options.fixture);
    auto cases = couple::read_wire_cases(options.fixture);
    std::string fixture_hash = spice::sha256_hex(kit::read_text(options.fixture));
    const double vdd = header.voltage;
    auto wire_of = [&](int number) -> const couple::WireCase& {
        for (const auto& wire : cases)
            if (wire.number == number)
                return wire;
        throw std::runtime_error("the paper's tables name wire case " + std::to_string(number) + ", which it lacks");
    };

    // drivers: the paper's pi delays of case 2 at 0 ps
    const couple::PaperDelayRow* fit_row = nullptr;
    for (const auto& row : tables.delay)
        if (row.wire_case == 2 && row.slew == 0)
            fit_row = &row;
    if (!fit_row)
        throw std::runtime_error("the paper's delay table has no case 2 row at 0 ps");
    PaperReport report;
    report.header = header;
    report.drivers = fit_paper_drivers(header, wire_of(2), 0, fit_row->ours_best, fit_row->ours_worst);
    report.fit_entry = "fitted so that the exact pi network's best and worst delays on case 2 at 0 ps are the "
                       "paper's pi column there (" +
                       fixed(fit_row->ours_best * 1e12, 0) + "/" + fixed(fit_row->ours_worst * 1e12, 0) + " ps)";
    report.fit_run = row_run(spice::ngspice_version(), fixture_hash,
                             {paper_point("paper_fit", header, wire_of(2), Form::pi, report.drivers.victim,
                                          report.drivers.aggressor, Input::rise, Input::low, 0)});
    report.command = "pinch report --paper --fixture " + options.fixture.string() + " --liberty " +
                     options.liberty.string() + " --out " + options.out.string();
    const double rv = report.drivers.victim, ra = report.drivers.aggressor;
    std::cerr << "pinch report: driver fit gives victim " << rv << " ohm, aggressor " << ra << " ohm\n";

    // the tables' points
    // every point feeds an evaluator; only those of the ngspice columns are simulated
    std::vector<Point> table_points, simulated;
    auto add = [&](const Point& point) {
        table_points.push_back(point);
        if (point.form == Form::distributed || (point.form == Form::pi && couple::held(point.victim_input)))
            simulated.push_back(point);
        return table_points.size() - 1;
    };
    struct Modes {
        size_t quiet, same, opposite;
    };
    auto add_modes = [&](const std::string& key, const couple::WireCase& wire, Form form, double slew) {
        Modes modes;
        modes.quiet = add(paper_point(key + "_quiet", header, wire, form, rv, ra, Input::rise, Input::low, slew));
        modes.same = add(paper_point(key + "_same", header, wire, form, rv, ra, Input::rise, Input::rise, slew));
        modes.opposite =
            add(paper_point(key + "_opposite", header, wire, form, rv, ra, Input::rise, Input::fall, slew));
        return modes;
    };
    auto key_of = [](const std::string& table, int wire_case, double slew, Form form) {
        return "paper_" + table + "_case" + std::to_string(wire_case) + "_slew" +
               std::to_string(static_cast<int>(std::lround(slew * 1e12))) + "_" + couple::form_name(form);
    };

    struct NoisePoints {
        size_t l, pi, line;
    };
    std::vector<NoisePoints> noise_points;
    for (const auto& row : tables.noise) {
        auto glitch = [&](Form form) {
            return add(paper_point(key_of("noise", row.wire_case, row.slew, form), header, wire_of(row.wire_case),
                                   form, rv, ra, Input::low, Input::rise, row.slew));
        };
        noise_points.push_back({glitch(Form::l), glitch(Form::pi), glitch(Form::distributed)});
    }
    struct DelayPoints {
        Modes l, pi, line;
    };
    std::vector<DelayPoints> delay_points;
    for (const auto& row : tables.delay) {
        auto modes = [&](Form form) {
            return add_modes(key_of("delay", row.wire_case, row.slew, form), wire_of(row.wire_case), form, row.slew);
        };
        delay_points.push_back({modes(Form::l), modes(Form::pi), modes(Form::distributed)});
    }
    report.coupling_slew = coupling_table_slew(tables, cases, report.coupling_match);
    const double coupling_slew = report.coupling_slew;
    std::vector<DelayPoints> coupling_points;
    for (const auto& row : tables.coupling) {
        auto wire = couple::split_by_ratio(wire_of(row.wire_case), row.ratio);
        std::string base = "paper_coupling_ratio" + std::to_string(static_cast<int>(std::lround(row.ratio * 100))) +
                           "_case" + std::to_string(row.wire_case) + "_";
        auto modes = [&](Form form) { return add_modes(base + couple::form_name(form), wire, form, coupling_slew); };
        coupling_points.push_back({modes(Form::l), modes(Form::pi), modes(Form::distributed)});
    }

    // the linear check's L and pi points and each one's wire as 20 segments
    couple::DriverRange range = couple::driver_range(options.liberty);
    auto bench = couple::linear_points(cases, range, header);
    std::vector<Point> bench_points, line_points;
    std::map<std::string, size_t> line_of;  // a bench point's key without its form to its line point
    auto stem = [](const std::string& key) { return key.substr(key.find('_', 7) + 1); };
    for (const auto& bench_point : bench) {
        if (bench_point.point.form == Form::distributed)
            continue;
        bench_points.push_back(bench_point.point);
        if (bench_point.point.form != Form::pi)
            continue;
        Point line = bench_point.point;
        line.form = Form::distributed;
        line.segments = couple::default_segments;
        line.key = "paper_line_" + stem(bench_point.point.key);
        line_of[stem(bench_point.point.key)] = line_points.size();
        line_points.push_back(line);
    }

    spice::Runner runner("build", options.workers);
    auto decks = couple::pair_decks(bench_points, 50);
    for (const auto& batch : {line_points, simulated})
        for (auto& deck : couple::pair_decks(batch, 50))
            decks.push_back(deck);
    auto results = runner.run(decks);
    auto bench_measured = couple::pair_figures(bench_points, results);
    auto line_measured = couple::pair_figures(line_points, results);
    std::map<std::string, couple::Figures> table_measured;
    for (const auto& figures : couple::pair_figures(simulated, results))
        table_measured[figures.key] = figures;
    std::cerr << "pinch report: " << bench_points.size() + line_points.size() + simulated.size()
              << " pair points, " << runner.started() << " ngspice runs\n";

    auto spice_figure = [&](size_t index) {
        const std::string& key = table_points[index].key;
        if (!table_measured.count(key))
            throw std::runtime_error("pair point " + key + " was not simulated");
        return Figure{measured(table_measured.at(key), key), ""};
    };
    auto spice_delays = [&](const Modes& modes) {
        std::map<std::string, double> delays = {
            {"quiet", *spice_figure(modes.quiet).value},
            {"same", *spice_figure(modes.same).value},
            {"opposite", *spice_figure(modes.opposite).value}};
        return couple::delay_uncertainty(delays);
    };
    auto solved = [&](const Modes& modes, couple::Solver solver) {
        return couple::linear_uncertainty(table_points[modes.quiet], true, solver);
    };
    auto run_of = [&](std::vector<size_t> indices) {
        std::vector<Point> points;
        for (size_t index : indices)
            points.push_back(table_points[index]);
        return row_run(runner.version(), fixture_hash, points);
    };
    auto mode_indices = [](const DelayPoints& points) {
        return std::vector<size_t>{points.l.quiet,  points.l.same,  points.l.opposite,  points.pi.quiet, points.pi.same,
                                   points.pi.opposite, points.line.quiet, points.line.same, points.line.opposite};
    };

    for (size_t i = 0; i < tables.noise.size(); ++i) {
        const auto& paper = tables.noise[i];
        const auto& points = noise_points[i];
        NoiseRow row;
        row.paper = paper;
        const Point& l_point = table_points[points.l];
        const Point& pi_point = table_points[points.pi];
        row.pi_form = figure_of([&] { return couple::linear_figure(pi_point, couple::Solver::pi_form).value; });
        row.l_model = figure_of([&] {
            if (paper.slew > 0)
                return couple::linear_figure(l_point, couple::Solver::l_model).value;
            couple::LModel model(couple::pair_values(l_point), l_point.key);
            return couple::vittal_step_peak(model, vdd) / vdd;
        });
        if (paper.slew == 0)
            row.charge_sharing = figure_of([&] {
                return couple::charge_sharing_peak(vdd, l_point.wire.coupling, l_point.wire.ground + l_point.victim_load,
                                                   l_point.key) /
                       vdd;
            });
        row.exact_pi = figure_of([&] { return couple::linear_figure(pi_point, couple::Solver::modal).value; });
        row.ngspice_pi = spice_figure(points.pi);
        row.ngspice_line = spice_figure(points.line);
        row.run = run_of({points.l, points.pi, points.line});
        report.noise.push_back(row);
    }
    auto best_worst = [](const std::function<couple::Uncertainty()>& compute, Figure& best, Figure& worst) {
        try {
            auto result = compute();
            best.value = result.best;
            worst.value = result.worst;
        } catch (const std::runtime_error& error) {
            best.reason = worst.reason = error.what();
        }
    };
    for (size_t i = 0; i < tables.delay.size(); ++i) {
        const auto& points = delay_points[i];
        DelayRow row;
        row.paper = tables.delay[i];
        best_worst([&] { return solved(points.pi, couple::Solver::pi_form); }, row.pi_form_best, row.pi_form_worst);
        best_worst([&] { return solved(points.pi, couple::Solver::modal); }, row.exact_pi_best, row.exact_pi_worst);
        best_worst([&] { return solved(points.l, couple::Solver::l_model); }, row.l_best, row.l_worst);
        best_worst([&] { return spice_delays(points.line); }, row.line_best, row.line_worst);
        row.run = run_of(mode_indices(points));
        report.delay.push_back(row);
    }
    for (size_t i = 0; i < tables.coupling.size(); ++i) {
        const auto& points = coupling_points[i];
        CouplingRow row;
        row.paper = tables.coupling[i];
        Figure unused;
        best_worst([&] { return solved(points.pi, couple::Solver::pi_form); }, unused, row.pi_form);
        best_worst([&] { return solved(points.pi, couple::Solver::modal); }, unused, row.exact_pi);
        best_worst([&] { return solved(points.l, couple::Solver::l_model); }, unused, row.l_model);
        best_worst([&] { return spice_delays(points.line); }, unused, row.ngspice_line);
        row.run = run_of(mode_indices(points));
        report.coupling.push_back(row);
    }

    // the 15% comparisons
    auto claim = [&](const std::string& evaluator, const std::string& figure, const std::string& reference,
                     const std::vector<std::pair<Figure, double>>& pairs, const std::string& run) {
        ClaimRow row{evaluator, figure, reference, static_cast<int>(pairs.size()), 0, 0, run, {}};
        std::vector<double> model, against;
        for (const auto& [value, ref] : pairs) {
            if (!value.value) {
                ++row.without_figure;
                // the message less the point's name
                std::string reason = value.reason;
                size_t named = reason.find("): ");
                if (named != std::string::npos)
                    reason = reason.substr(named + 3);
                ++row.reasons[reason];
                continue;
            }
            model.push_back(*value.value);
            against.push_back(ref);
        }
        if (!model.empty())
            row.within = static_cast<int>(std::lround(share_within(model, against, 0.15, evaluator + " " + figure) *
                                                      static_cast<double>(model.size())));
        return row;
    };
    std::string paper_run = row_run(runner.version(), fixture_hash, {});
    auto given = [](double value) { return Figure{value, ""}; };
    {
        std::vector<std::pair<Figure, double>> ours, vittal, ks, best, worst, coupling;
        for (const auto& row : tables.noise) {
            ours.push_back({given(row.ours), row.spice});
            if (row.vittal)
                vittal.push_back({given(*row.vittal), row.spice});
            if (row.ks)
                ks.push_back({given(*row.ks), row.spice});
        }
        for (const auto& row : tables.delay) {
            best.push_back({given(row.ours_best), row.spice_best});
            worst.push_back({given(row.ours_worst), row.spice_worst});
        }
        for (const auto& row : tables.coupling)
            coupling.push_back({given(row.ours), row.spice});
        report.paper_claim = {claim("paper pi", "peak noise", "paper SPICE", ours, paper_run),
                              claim("paper L (Vittal)", "peak noise at 0 ps", "paper SPICE", vittal, paper_run),
                              claim("paper KS", "peak noise at 0 ps", "paper SPICE", ks, paper_run),
                              claim("paper pi", "best delay", "paper SPICE", best, paper_run),
                              claim("paper pi", "worst delay", "paper SPICE", worst, paper_run),
                              claim("paper pi", "worst delay with coupling", "paper SPICE", coupling, paper_run)};
    }
    {
        std::vector<std::pair<Figure, double>> noise, noise_line, best, best_line, worst, worst_line, coupling,
            coupling_line;
        for (const auto& row : report.noise) {
            noise.push_back({row.pi_form, row.paper.ours});
            noise_line.push_back({row.ngspice_line, row.paper.spice});
        }
        for (const auto& row : report.delay) {
            best.push_back({row.pi_form_best, row.paper.ours_best});
            worst.push_back({row.pi_form_worst, row.paper.ours_worst});
            best_line.push_back({row.line_best, row.paper.spice_best});
            worst_line.push_back({row.line_worst, row.paper.spice_worst});
        }
        for (const auto& row : report.coupling) {
            coupling.push_back({row.pi_form, row.paper.ours});
            coupling_line.push_back({row.ngspice_line, row.paper.spice});
        }
        std::vector<size_t> all(table_points.size());
        for (size_t i = 0; i < all.size(); ++i)
            all[i] = i;
        std::string run = run_of(all);
        report.recomputation_claim = {
            claim("pi form", "peak noise", "paper pi", noise, run),
            claim("pi form", "best delay", "paper pi", best, run),
            claim("pi form", "worst delay", "paper pi", worst, run),
            claim("pi form", "worst delay with coupling", "paper pi", coupling, run),
            claim("ngspice line", "peak noise", "paper SPICE", noise_line, run),
            claim("ngspice line", "best delay", "paper SPICE", best_line, run),
            claim("ngspice line", "worst delay", "paper SPICE", worst_line, run),
            claim("ngspice line", "worst delay with coupling", "paper SPICE", coupling_line, run)};
    }
    {
        auto solver_figures = [&](couple::Solver solver, Form form) {
            return evaluate(
                bench_points.size(),
                [&](size_t i) {
                    if (bench_points[i].form != form)
                        throw std::runtime_error("other form");
                    return couple::linear_figure(bench_points[i], solver).value;
                },
                options.workers);
        };
        auto l_model = solver_figures(couple::Solver::l_model, Form::l);
        auto exact_pi = solver_figures(couple::Solver::modal, Form::pi);
        auto pi_form = solver_figures(couple::Solver::pi_form, Form::pi);
        std::string run = row_run(runner.version(), fixture_hash, bench_points);
        std::string line_run = row_run(runner.version(), fixture_hash, line_points);
        for (bool noise : {true, false}) {
            std::string figure = noise ? "peak noise" : "victim delay";
            std::vector<std::pair<Figure, double>> rows[4][2];  // evaluator, own network or line
            for (size_t i = 0; i < bench_points.size(); ++i) {
                const Point& point = bench_points[i];
                if (couple::held(point.victim_input) != noise)
                    continue;
                double own = measured(bench_measured[i], point.key);
                size_t twin = line_of.at(stem(point.key));
                double line = measured(line_measured[twin], line_points[twin].key);
                if (point.form == Form::l) {
                    rows[0][0].push_back({l_model[i], own});
                    rows[0][1].push_back({l_model[i], line});
                    if (noise && point.slew == 0) {
                        Figure shared = figure_of([&] {
                            return couple::charge_sharing_peak(vdd, point.wire.coupling,
                                                               point.wire.ground + point.victim_load, point.key) /
                                   vdd;
                        });
                        rows[3][0].push_back({shared, own});
                        rows[3][1].push_back({shared, line});
                    }
                } else {
                    rows[1][0].push_back({exact_pi[i], own});
                    rows[1][1].push_back({exact_pi[i], line});
                    rows[2][0].push_back({pi_form[i], own});
                    rows[2][1].push_back({pi_form[i], line});
                }
            }
            const std::vector<std::string> names = {"L model", "exact pi", "pi form", "charge sharing"};
            for (size_t evaluator = 0; evaluator < 4; ++evaluator) {
                if (rows[evaluator][0].empty())
                    continue;
                std::string own = evaluator == 0 || evaluator == 3 ? "ngspice L" : "ngspice pi";
                report.evaluator_claim.push_back(claim(names[evaluator], figure, own, rows[evaluator][0], run));
                report.evaluator_claim.push_back(
                    claim(names[evaluator], figure, "ngspice line", rows[evaluator][1], line_run));
            }
        }
    }
    report.bench_range = std::to_string(bench_points.size()) + " L and pi points on the four wire cases, driver "
                         "resistances " + fixed(range.smallest_resistance, 1) + " to " +
                         fixed(range.largest_resistance, 1) + " ohm and loads " +
                         fixed(range.smallest_load * 1e15, 3) + " (victim) and " +
                         fixed(range.largest_load * 1e15, 3) + " fF (aggressor) from the Liberty files in " +
                         options.liberty.string();

    std::string text = paper_tables_markdown(report);
    if (options.out.has_parent_path())
        fs::create_directories(options.out.parent_path());
    std::ofstream stream(options.out);
    stream << text;
    stream.close();
    if (!stream)
        throw std::runtime_error("cannot write " + options.out.string());
    std::cerr << "pinch report: wrote " << options.out.string() << "\n";
}

}
