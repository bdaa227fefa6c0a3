#include <gtest/gtest.h>

#include "helpers.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "couple/linear.h"
#include "couple/modal.h"
#include "couple/network.h"
#include "couple/paper.h"
#include "couple/roots.h"

using namespace pinch;

namespace {

using pinch::test_support::linear_point;
using pinch::test_support::message_of;

// equal lines of 1 kohm driver and wire with 100 fF at each end and 50 fF of coupling at each end
couple::PairValues symmetric_pi() {
    couple::PairValues values;
    values.wire = couple::Wire{1000, 200e-15, 100e-15};
    values.form = couple::Form::pi;
    values.victim_resistance = values.aggressor_resistance = 1000;
    return values;
}

// a pi pair whose two lines differ in every value
couple::PairValues uneven_pi() {
    couple::PairValues values;
    values.wire = couple::Wire{600, 300e-15, 550e-15};
    values.form = couple::Form::pi;
    values.victim_resistance = 2500;
    values.aggressor_resistance = 350;
    values.victim_load = 3e-15;
    values.aggressor_load = 9e-15;
    return values;
}

// a pair whose glitch levels off during a 382.89 ps ramp, so that its peak is the ramp's end
couple::PairValues levelled_pi() {
    couple::PairValues values;
    values.wire = couple::Wire{298.76, 9.994e-15, 2.884e-15};
    values.form = couple::Form::pi;
    values.victim_resistance = 225.15;
    values.aggressor_resistance = 305.01;
    values.victim_load = 14.07e-15;
    values.aggressor_load = 10.13e-15;
    return values;
}
const double levelled_slew = 382.89e-12;

// the four nodal equations of a pi pair stepped by the trapezoidal rule at 0.01 ps to stop, the victim's
// source held at rail and the aggressor's on its ramp: the victim far end's greatest departure from rail
double stepped_glitch(const couple::PairValues& values, double rail, const couple::Ramp& aggressor, double stop) {
    double g = values.wire.ground / 2, c = values.wire.coupling / 2, r = values.wire.resistance;
    double rv = values.victim_resistance, ra = values.aggressor_resistance;
    // nodes: victim near, victim far, aggressor near, aggressor far
    Eigen::Matrix4d cap;
    cap << g + c, 0, -c, 0, 0, g + c + values.victim_load, 0, -c, -c, 0, g + c, 0, 0, -c, 0,
        g + c + values.aggressor_load;
    Eigen::Matrix4d con;
    con << 1 / rv + 1 / r, -1 / r, 0, 0, -1 / r, 1 / r, 0, 0, 0, 0, 1 / ra + 1 / r, -1 / r, 0, 0, -1 / r, 1 / r;
    auto drive = [&](double t) {
        double share = std::clamp((t - aggressor.start) / aggressor.duration, 0.0, 1.0);
        return Eigen::Vector4d(rail / rv, 0, (aggressor.from + share * (aggressor.to - aggressor.from)) / ra, 0);
    };
    const double h = 0.01e-12;
    Eigen::Matrix4d left = cap / h + con / 2, right = cap / h - con / 2;
    auto solver = left.partialPivLu();
    Eigen::Vector4d x = con.partialPivLu().solve(drive(0));
    double greatest = 0;
    long steps = std::lround(stop / h);
    for (long step = 0; step < steps; ++step) {
        x = solver.solve(right * x + (drive(step * h) + drive((step + 1) * h)) / 2);
        greatest = std::max(greatest, std::abs(x(1) - rail));
    }
    return greatest;
}

}

TEST(PiForm, SymmetricPairAgainstAHandCalculation) {
    // each line is a ladder of two 1 kohm resistors and two nodes, so D(x) = 1 + 3x + x^2 with x = s R c and
    // roots a = 0.381966 and b = 2.618034 over R c; c is 100 fF in the even mode and 200 fF in the odd.
    // A unit step on one line's source gives that line's far end 1 - b/(b-a) e^(-a t/Rc) + a/(b-a) e^(-b t/Rc)
    // per mode, and the victim half the difference of even and odd. The slowest two are a/200ps (odd) and
    // a/100ps (even), each with b/(2(b-a)) = 0.5854102; tpeak = 200 ps ln 2 / a, where the glitch is
    // 0.5854102 (1/2 - 1/4) per volt
    couple::PiModel model(symmetric_pi(), "symmetric");
    const double a = (3 - std::sqrt(5.0)) / 2, b = (3 + std::sqrt(5.0)) / 2;
    const double even = 100e-12, odd = 200e-12;
    EXPECT_NEAR(model.frequencies[0], -a / odd, 1e-9 * a / odd);
    EXPECT_NEAR(model.frequencies[1], -a / even, 1e-9 * a / even);
    EXPECT_NEAR(model.frequencies[2], -b / odd, 1e-9 * b / odd);
    EXPECT_NEAR(model.frequencies[3], -b / even, 1e-9 * b / even);
    const double k = b / (2 * (b - a)), fast = a / (2 * (b - a));
    const std::vector<double> aggressor = {k, -k, -fast, fast}, victim = {-k, -k, fast, fast};
    EXPECT_NEAR(model.aggressor_step.dc, 0, 1e-12);
    EXPECT_NEAR(model.victim_step.dc, 1, 1e-12);
    for (size_t i = 0; i < 4; ++i) {
        EXPECT_NEAR(model.aggressor_step.k[i], aggressor[i], 1e-9) << i;
        EXPECT_NEAR(model.victim_step.k[i], victim[i], 1e-9) << i;
    }
    // the glitch keeps the two slow modes, whose k/s are 40 and 20 times the fast ones'
    auto glitch = model.reduction(0, 1);
    EXPECT_EQ(glitch.first, 0);
    EXPECT_EQ(glitch.second, 1);
    // a victim and aggressor rising together excite the even modes alone
    auto same = model.reduction(1, 1);
    EXPECT_EQ(same.first, 1);
    EXPECT_EQ(same.second, 3);

    const double v = 1.8;
    EXPECT_NEAR(model.peak_time(0), odd * std::log(2.0) / a, 1e-9 * odd);
    EXPECT_NEAR(model.glitch(v, 0, model.peak_time(0)), v * k / 4, 1e-9);

    // after a 300 ps ramp the slope's zero moves to ln[(1 - e^(-s2 T)) / (1 - e^(-s1 T))] / (s1 - s2)
    const double ramp = 300e-12, s1 = -a / odd, s2 = -a / even;
    double hand = std::log(std::expm1(-s2 * ramp) / std::expm1(-s1 * ramp)) / (s1 - s2);
    EXPECT_NEAR(model.peak_time(ramp), hand, 1e-9 * hand);

    // a rising victim alone, a step: with s2 = 2 s1 the far end is 1 - k x - k x^2 with x = e^(s1 t), so it
    // crosses 1/2 at x = (sqrt(1 + 2/k) - 1) / 2
    couple::Ramp rising{0, v, 0, 0}, quiet{0, 0, 0, 0};
    double x = (std::sqrt(1 + 2 / k) - 1) / 2;
    EXPECT_NEAR(model.crossing_time(rising, quiet, v / 2), std::log(x) / s1, 1e-6 * odd);
}

TEST(PiForm, TwoPoleReductionMatchesTheModalReduction) {
    // the same network's modal solution keeping its two slowest modes, the other two settling at once
    auto values = uneven_pi();
    couple::PiModel model(values, "uneven");
    couple::Network network = couple::pair_network(values, "uneven");
    int far = network.node(couple::far_node(values, "victim"));
    const double v = 1.8;
    for (double slew : {0.0, 150e-12}) {
        couple::Ramp victim{0, v, 0, slew}, aggressor{v, 0, 0, slew}, quiet{0, 0, 0, 0};
        for (const auto& [vs2, vs1] : {std::make_pair(quiet, aggressor), std::make_pair(victim, aggressor),
                                       std::make_pair(victim, quiet)}) {
            auto pair = model.reduction(vs2.to - vs2.from, vs1.to - vs1.from);
            couple::ModalSolution reduced(network, {vs2, vs1}, {pair.first, pair.second});
            for (double t : {1e-12, 40e-12, 149e-12, 151e-12, 400e-12, 2e-9}) {
                EXPECT_NEAR(model.victim(vs2, vs1, t), reduced.value(far, t), 1e-6 * v) << slew << " " << t;
                EXPECT_NEAR(model.victim_slope(vs2, vs1, t), reduced.slope(far, t), 1e-6 * v / 100e-12);
            }
        }
        couple::Ramp rise{0, v, 0, slew}, held{0, 0, 0, 0};
        auto pair = model.reduction(0, v);
        couple::ModalSolution reduced(network, {held, rise}, {pair.first, pair.second});
        double tpeak = model.peak_time(slew);
        EXPECT_NEAR(reduced.slope(far, tpeak), 0, 1e-6 * v / 100e-12);
        EXPECT_NEAR(model.glitch(v, slew, tpeak), reduced.value(far, tpeak), 1e-6 * v);
    }

    // the four natural frequencies are the network's rates
    couple::ModalSolution full(network, {couple::Ramp{}, couple::Ramp{}});
    for (int i = 0; i < 4; ++i)
        EXPECT_NEAR(-model.frequencies[static_cast<size_t>(i)], full.rates()(i), 1e-9 * full.rates()(i));
}

TEST(PiForm, KeepingEveryModeIsTheFullSolution) {
    auto values = uneven_pi();
    couple::Network network = couple::pair_network(values, "uneven");
    couple::Ramp rise{0, 1.8, 0, 80e-12}, fall{1.8, 0, 0, 80e-12};
    couple::ModalSolution full(network, {rise, fall}), kept(network, {rise, fall}, {3, 0, 2, 1});
    for (double t : {10e-12, 90e-12, 1e-9})
        EXPECT_DOUBLE_EQ(full.value(1, t), kept.value(1, t));
    EXPECT_NE(message_of([&] { couple::ModalSolution(network, {rise, fall}, {-1}); }).find("cannot keep mode -1 of 4"),
              std::string::npos);
    EXPECT_NE(message_of([&] { couple::ModalSolution(network, {rise, fall}, {4}); }).find("cannot keep mode 4 of 4"),
              std::string::npos);
    EXPECT_NE(message_of([&] { couple::ModalSolution(network, {rise, fall}, {1, 1}); }).find("cannot keep mode 1"),
              std::string::npos);
    EXPECT_NE(message_of([&] { couple::ModalSolution(network, {rise, fall}, {}); }).find("no mode kept"),
              std::string::npos);
}

TEST(PiForm, TakesThePiFormOnly) {
    auto values = uneven_pi();
    values.form = couple::Form::l;
    EXPECT_NE(message_of([&] { couple::PiModel(values, "wrong form"); }).find("takes the pi form"), std::string::npos);
    values.form = couple::Form::pi;
    values.victim_resistance = 0;
    EXPECT_NE(message_of([&] { couple::PiModel(values, "no holder"); }).find("victim driver resistance"),
              std::string::npos);
}

TEST(PiForm, DelayFunctionIsTheLastCrossing) {
    auto values = uneven_pi();
    couple::PiModel model(values, "uneven");
    const double v = 1.8;
    for (double ramp : {0.0, 300e-12}) {
        couple::Ramp victim{v, 0, 0, ramp}, aggressor{0, v, 0, ramp};
        double time = model.crossing_time(victim, aggressor, v / 2);
        EXPECT_NEAR(model.victim(victim, aggressor, time), v / 2, 1e-9);
        EXPECT_LT(model.victim_slope(victim, aggressor, time), 0);
        // no later crossing
        for (double later : {1.01 * time, 2 * time, 10 * time})
            EXPECT_LT(model.victim(victim, aggressor, later), v / 2);
    }
    couple::Ramp rising{0, v, 0, 0}, quiet{0, 0, 0, 0};
    EXPECT_NE(message_of([&] { model.crossing_time(rising, quiet, 1.1 * v); }).find("not between"),
              std::string::npos);
}

TEST(PiForm, LinearFigureMatchesTheModel) {
    auto values = uneven_pi();
    couple::PiModel model(values, "uneven");
    auto glitch = linear_point("pi_test", values, couple::Input::low, couple::Input::rise, 100e-12);
    auto figure = couple::linear_figure(glitch, couple::Solver::pi_form);
    EXPECT_NEAR(figure.value, model.glitch(1.8, 100e-12, model.peak_time(100e-12)) / 1.8, 1e-12);
    // the held-high victim under a falling aggressor dips by the same share
    auto high = linear_point("pi_test", values, couple::Input::high, couple::Input::fall, 100e-12);
    EXPECT_NEAR(couple::linear_figure(high, couple::Solver::pi_form).value, figure.value, 1e-9);

    // opposite is slower than same on both victim edges
    for (auto [edge, other] : {std::make_pair(couple::Input::rise, couple::Input::fall),
                               std::make_pair(couple::Input::fall, couple::Input::rise)}) {
        double same = couple::linear_figure(linear_point("pi_test", values, edge, edge, 0), couple::Solver::pi_form).value;
        double opposite = couple::linear_figure(linear_point("pi_test", values, edge, other, 0), couple::Solver::pi_form).value;
        EXPECT_GT(opposite, same);
    }
    auto l_point = linear_point("pi_test", values, couple::Input::low, couple::Input::rise, 0);
    l_point.form = couple::Form::l;
    EXPECT_NE(message_of([&] { couple::linear_figure(l_point, couple::Solver::pi_form); }).find("takes the pi form"),
              std::string::npos);
}

TEST(PiForm, GlitchLevelledOffAtTheRampEndAgainstASecondSimulation) {
    // the glitch levels off 0.0028 of VDD above or below the rail long before the 382.89 ps ramp ends, and
    // its slope there is 7e-5 V/s, so the peak is the ramp's end
    auto values = levelled_pi();
    for (auto [victim, aggressor] : {std::make_pair(couple::Input::low, couple::Input::rise),
                                     std::make_pair(couple::Input::high, couple::Input::fall)}) {
        auto point = linear_point("levelled", values, victim, aggressor, levelled_slew);
        const double v = point.header.voltage;
        double rail = victim == couple::Input::high ? v : 0;
        couple::Ramp ramp = couple::input_ramp(point, aggressor);
        auto figure = couple::linear_figure(point, couple::Solver::modal);
        double second = stepped_glitch(values, rail, ramp, 600e-12) / v;
        EXPECT_NEAR(figure.value, second, 1e-4 * second);
        double end = ramp.start + ramp.duration - couple::window(point).crossing;
        EXPECT_GE(figure.time, end);
        EXPECT_LT(figure.time - end, 1e-15);

        auto doubled = values;
        doubled.wire.coupling *= 2;
        EXPECT_GT(std::abs(stepped_glitch(doubled, rail, ramp, 600e-12) / v - second), 0.01 * second);
    }
}

TEST(PiForm, GlitchWellAfterAFastRampAgainstASecondSimulation) {
    // a 20 ps ramp on the same pair peaks 3.5 ps after the ramp's end, at the zero of the slope
    auto values = levelled_pi();
    auto point = linear_point("fast", values, couple::Input::low, couple::Input::rise, 20e-12);
    couple::Ramp ramp = couple::input_ramp(point, couple::Input::rise);
    auto figure = couple::linear_figure(point, couple::Solver::modal);
    double second = stepped_glitch(values, 0, ramp, 300e-12) / point.header.voltage;
    EXPECT_NEAR(figure.value, second, 1e-4 * second);
    double peak = figure.time + couple::window(point).crossing;
    EXPECT_GT(peak - (ramp.start + ramp.duration), 3e-12);

    auto network = couple::pair_network(values, "fast");
    couple::ModalSolution solution(network, {couple::input_ramp(point, couple::Input::low), ramp});
    int far = network.node(couple::far_node(values, "victim"));
    EXPECT_NEAR(solution.slope(far, peak) * 1e-12, 0, 1e-12 * figure.value);
    EXPECT_GT(solution.slope(far, peak - 1e-12), 0);
    EXPECT_LT(solution.slope(far, peak + 1e-12), 0);
}

TEST(PiForm, GlitchLevelledOffAtTwentySegmentsMatchesNgspice) {
    // ngspice 45 on the pair decks of these two points (reltol 1e-6, as in the linear check) printed a peak of
    // 0.002821033 of VDD held low and 0.002822222 held high, 191.445 ps and 190.793 ps after the crossing
    auto values = levelled_pi();
    values.form = couple::Form::distributed;
    values.segments = 20;
    for (auto [victim, aggressor, ngspice] : {std::make_tuple(couple::Input::low, couple::Input::rise, 0.002821033),
                                              std::make_tuple(couple::Input::high, couple::Input::fall, 0.002822222)}) {
        auto point = linear_point("segments", values, victim, aggressor, levelled_slew);
        auto figure = couple::linear_figure(point, couple::Solver::modal);
        EXPECT_NEAR(figure.value, 0.002821, 0.01 * 0.002821);
        EXPECT_NEAR(figure.value, ngspice, 0.01 * ngspice);
    }
}

TEST(PiForm, TwoPoleGlitchPeaksAtTheRampEnd) {
    // the form's slope jumps at the ramp's end, from away from the rail to toward it, so tpeak is the ramp's
    // end and no zero of the slope lies near it
    auto values = levelled_pi();
    couple::PiModel model(values, "levelled");
    const double v = 1.8, ts = levelled_slew;
    couple::Ramp quiet{0, 0, 0, ts}, rise{0, v, 0, ts};
    EXPECT_EQ(model.peak_time(ts), ts);
    EXPECT_GT(model.victim_slope(quiet, rise, ts), 0);
    EXPECT_LT(model.victim_slope(quiet, rise, std::nextafter(ts, 1.0)), -1e6);
    // level to the last bit just before the ramp's end
    double peak = model.glitch(v, ts, ts);
    for (double offset : {-1e-12, -0.01e-12})
        EXPECT_LE(model.glitch(v, ts, ts + offset), peak) << offset;
    for (double offset : {0.01e-12, 1e-12})
        EXPECT_LT(model.glitch(v, ts, ts + offset), peak) << offset;

    // the modal reduction to the same two modes finds the same peak as a breakpoint, with no root
    couple::Network network = couple::pair_network(values, "levelled");
    int far = network.node(couple::far_node(values, "victim"));
    auto pair = model.reduction(0, v);
    couple::ModalSolution reduced(network, {quiet, rise}, {pair.first, pair.second});
    auto found = couple::peak_departure([&](double t) { return reduced.value(far, t); },
                                        [&](double t) { return reduced.slope(far, t); }, 0,
                                        couple::search_times(0, 1e-9, 1e-12), reduced.breakpoints(), 100, "reduced");
    EXPECT_EQ(found.time, ts);
    EXPECT_NEAR(found.value, peak, 1e-6 * v);

    auto point = linear_point("levelled", values, couple::Input::low, couple::Input::rise, ts);
    auto figure = couple::linear_figure(point, couple::Solver::pi_form);
    EXPECT_NEAR(figure.value, peak / v, 1e-12);
}

TEST(PiForm, TwoPolePeakTimeJustEitherSideOfTheRampEnd) {
    // the ramp at which the slope's zero after the ramp reaches the ramp's end, from the form's own
    // coefficients by bisection; 1% shorter the peak follows the ramp, 1% longer it is the ramp's end
    couple::PiModel model(levelled_pi(), "levelled");
    auto p = model.reduction(0, 1);
    auto after = [&](double ts) {
        return std::log(-p.aggressor_k2 * std::expm1(-p.s2 * ts) / (p.aggressor_k1 * std::expm1(-p.s1 * ts))) /
                   (p.s1 - p.s2) -
               ts;
    };
    double low = 10e-12, high = 380e-12;
    ASSERT_GT(after(low), 0);
    ASSERT_LT(after(high), 0);
    for (int step = 0; step < 60; ++step)
        (after(0.5 * (low + high)) > 0 ? low : high) = 0.5 * (low + high);
    double shorter = 0.99 * low, longer = 1.01 * low;
    EXPECT_GT(model.peak_time(shorter), shorter);
    EXPECT_NEAR(model.peak_time(shorter), after(shorter) + shorter, 1e-9 * shorter);
    EXPECT_EQ(model.peak_time(longer), longer);
}
