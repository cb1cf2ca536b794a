// Characterisation tests
#include "characterize/characterize.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace kept::characterize;

namespace {

using kept::test::read_text;
using kept::test::source;

kept::liberty::Header header(double lower, double upper, double derate) {
    kept::liberty::Header value;
    value.input_threshold_pct_rise = value.input_threshold_pct_fall = 50;
    value.output_threshold_pct_rise = value.output_threshold_pct_fall = 50;
    value.slew_lower_threshold_pct_rise = value.slew_lower_threshold_pct_fall = lower;
    value.slew_upper_threshold_pct_rise = value.slew_upper_threshold_pct_fall = upper;
    value.slew_derate_from_library = derate;
    return value;
}

}  // namespace

TEST(Characterize, GeometricIndexEndsExactlyOnItsLimits) {
    auto values = geometric(10e-12, 1.5e-9, 8);
    ASSERT_EQ(values.size(), 8u);
    EXPECT_DOUBLE_EQ(values.front(), 10e-12);
    EXPECT_DOUBLE_EQ(values.back(), 1.5e-9);
    EXPECT_NEAR(values[1] / values[0], std::pow(150.0, 1.0 / 7.0), 1e-12);
    EXPECT_THROW(geometric(1e-12, 1e-12, 8), std::runtime_error);
    EXPECT_THROW(geometric(1e-12, 2e-12, 1), std::runtime_error);
}

TEST(Characterize, RampTimeFollowsThresholdsAndDerate) {
    // 100 ps between 20% and 80% is a 166.7 ps swing
    EXPECT_NEAR(ramp_time(header(20, 80, 1.0), 100e-12, true), 166.6667e-12, 1e-16);
    // 100 ps at a derate of 0.5 is 50 ps between 10% and 90%, so 62.5 ps in all
    EXPECT_NEAR(ramp_time(header(10, 90, 0.5), 100e-12, false), 62.5e-12, 1e-16);
}

TEST(Characterize, CrossingLoadInterpolatesTheFirstCrossing) {
    std::vector<double> loads{1e-15, 2e-15, 4e-15, 8e-15};
    EXPECT_NEAR(crossing_load(loads, {0.2e-9, 0.9e-9, 1.9e-9, 3.0e-9}, 1.5e-9), 2e-15 + 2e-15 * 0.6, 1e-21);
    // Just past the last point the limit is never reached
    EXPECT_TRUE(std::isnan(crossing_load(loads, {0.2e-9, 0.5e-9, 1.0e-9, 1.4999e-9}, 1.5e-9)));
    // Already past it at the first load, so no crossing lies inside
    EXPECT_TRUE(std::isnan(crossing_load(loads, {1.6e-9, 2e-9, 3e-9, 4e-9}, 1.5e-9)));
    EXPECT_THROW(crossing_load(loads, {1e-9}, 1.5e-9), std::runtime_error);
    // A crossing in the last interval
    EXPECT_NEAR(crossing_load(loads, {0.2e-9, 0.5e-9, 1.0e-9, 2.0e-9}, 1.5e-9), 4e-15 + 4e-15 * 0.5, 1e-21);
}

TEST(Characterize, LeastCrossingTakesTheSmallestLoadInEitherOrder) {
    Curve early{{1e-15, 2e-15, 4e-15}, {}, {1e-9, 2e-9, 3e-9}};
    Curve late{{1e-15, 2e-15, 4e-15}, {}, {0.5e-9, 1e-9, 2e-9}};
    Curve never{{1e-15, 2e-15, 4e-15}, {}, {0.1e-9, 0.2e-9, 0.3e-9}};
    EXPECT_NEAR(least_crossing({early, late}, 1.5e-9), 1.5e-15, 1e-24);
    EXPECT_NEAR(least_crossing({late, early}, 1.5e-9), 1.5e-15, 1e-24);
    EXPECT_NEAR(least_crossing({never, late}, 1.5e-9), 3e-15, 1e-24);
    EXPECT_TRUE(std::isnan(least_crossing({never}, 1.5e-9)));
    EXPECT_TRUE(std::isnan(least_crossing({}, 1.5e-9)));
}

TEST(Characterize, LogInterpolationOffTheGridAndInTheLastInterval) {
    // Power laws with unequal exponents per interval, so a wrong segment shows
    std::vector<double> loads{1e-15, 4e-15, 16e-15};
    std::vector<double> values{1e-12, 4e-12, 64e-12};
    EXPECT_NEAR(interpolate_log(loads, values, 2e-15), 2e-12, 1e-20);
    EXPECT_NEAR(interpolate_log(loads, values, 8e-15), 16e-12, 1e-19);
    // Past either end the end segment is extended
    EXPECT_NEAR(interpolate_log(loads, values, 32e-15), 256e-12, 1e-18);
    EXPECT_NEAR(interpolate_log(loads, values, 0.5e-15), 0.5e-12, 1e-20);
    EXPECT_THROW(interpolate_log({1e-15}, {1e-12}, 1e-15), std::runtime_error);
}

TEST(Characterize, RoundDownKeepsThreeDigits) {
    EXPECT_NEAR(round_down(141.108917e-15, 3), 141e-15, 1e-24);
    EXPECT_NEAR(round_down(1137.81295e-15, 3), 1130e-15, 1e-24);
    EXPECT_NEAR(round_down(141e-15, 3), 141e-15, 1e-24);
    EXPECT_NEAR(round_down(9.999e-15, 3), 9.99e-15, 1e-24);
    EXPECT_THROW(round_down(0, 3), std::runtime_error);
}

TEST(Characterize, MaxCapacitanceCheckAtTheGridCorner) {
    const double limit = 1.5e-9;
    EXPECT_EQ(check_max_capacitance({1.49e-9, 1.2e-9}, limit), "");
    EXPECT_EQ(check_max_capacitance({1.2e-9, 1.49e-9}, limit), "");
    // Just inside and just past each end of the window
    EXPECT_EQ(check_max_capacitance({limit * 0.9801}, limit), "");
    EXPECT_NE(check_max_capacitance({limit * 0.9799}, limit), "");
    EXPECT_EQ(check_max_capacitance({limit * 1.0009}, limit), "");
    EXPECT_NE(check_max_capacitance({limit * 1.0011}, limit), "");
    // The slowest decides, in either order
    EXPECT_NE(check_max_capacitance({1.49e-9, 1.6e-9}, limit), "");
    EXPECT_NE(check_max_capacitance({1.6e-9, 1.49e-9}, limit), "");
    EXPECT_NE(check_max_capacitance({}, limit), "");
    // A load off by a factor of 2 shows as a transition near half the limit
    EXPECT_NE(check_max_capacitance({0.76e-9}, limit), "");
}

TEST(Characterize, PinCapacitanceTakesTheLargestChargeInEitherOrder) {
    EXPECT_DOUBLE_EQ(pin_capacitance({-3.6e-15, -4.5e-15}, 1.8), 2.5e-15);
    EXPECT_DOUBLE_EQ(pin_capacitance({-4.5e-15, -3.6e-15}, 1.8), 2.5e-15);
    EXPECT_DOUBLE_EQ(pin_capacitance({3.6e-15}, 1.8), 2e-15);
    EXPECT_THROW(pin_capacitance({}, 1.8), std::runtime_error);
    EXPECT_THROW(pin_capacitance({1e-15}, 0), std::runtime_error);
}

TEST(Characterize, StepSpanFollowsTheShorterFigure) {
    std::printf("the steps span 64 times the shorter of |delay| and transition, from the run down to a sixteenth\n");
    Settings settings;
    auto span = [&](double delay, double transition, double stop) {
        Sample sample;
        sample.delay = delay;
        sample.output_transition = transition;
        return step_span(settings, sample, stop);
    };

    // A delay near zero sets the span, in either order of the two figures and with either sign
    EXPECT_NEAR(span(-3e-12, 120e-12, 2.9e-9), 192e-12, 1e-18);
    EXPECT_NEAR(span(120e-12, 3e-12, 2.9e-9), 192e-12, 1e-18);
    EXPECT_NEAR(span(3e-12, 120e-12, 2.9e-9), 192e-12, 1e-18);

    // Just past the run the whole run stays, just inside it the span shrinks
    EXPECT_DOUBLE_EQ(span(500e-12, 40.0001e-12, 2.56e-9), 2.56e-9);
    EXPECT_LT(span(500e-12, 39.9999e-12, 2.56e-9), 2.56e-9);

    // The finest span is a sixteenth of the run
    EXPECT_DOUBLE_EQ(span(0.1e-12, 20e-12, 3.2e-9), 0.2e-9);
    EXPECT_DOUBLE_EQ(span(0, 20e-12, 3.2e-9), 0.2e-9);

    // A figure that was not measured sets no step
    EXPECT_THROW(span(std::nan(""), 20e-12, 3.2e-9), std::runtime_error);
    EXPECT_THROW(span(1e-12, 0, 3.2e-9), std::runtime_error);
    EXPECT_THROW(span(1e-12, 20e-12, 0), std::runtime_error);
}

TEST(Characterize, ArcStatesOfAnInverterAndAMux) {
    kept::kit::CellView inverter;
    inverter.name = "inv";
    inverter.inputs = {"A"};
    inverter.outputs = {"Y"};
    inverter.functions = {{"Y", "!A"}};
    auto arcs = arc_states(inverter);
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_TRUE(arcs[0].inverting);
    EXPECT_TRUE(arcs[0].side.values.empty());

    kept::kit::CellView mux;
    mux.name = "mux";
    mux.inputs = {"A0", "A1", "S"};
    mux.outputs = {"X"};
    mux.functions = {{"X", "(A0&!S)|(A1&S)"}};
    int select = 0, inverting = 0;
    for (const auto& arc : arc_states(mux)) {
        if (arc.input != "S") continue;
        ++select;
        inverting += arc.inverting;
        EXPECT_NE(arc.side.values.at("A0"), arc.side.values.at("A1"));
    }
    EXPECT_EQ(select, 2);
    EXPECT_EQ(inverting, 1);
}

// The deck on a plain capacitor and an ideal inverter: the charge must give
// 2 fF, the output transition must equal the input's and the delay must be 0
TEST(Characterize, DeckMeasuresAKnownCapacitorAndAnIdealInverter) {
    for (auto thresholds : {header(20, 80, 1.0), header(10, 90, 0.5)}) {
        Settings settings;
        settings.steps = 1000;
        settings.run.build_dir = (fs::temp_directory_path() / ("kept-test-capcell-" + std::to_string(::getpid()))).string();
        settings.run.jobs = 1;
        settings.run.use_cache = false;
        settings.run.progress = [](const std::string& line) { std::cout << "  " << line << std::endl; };
        settings.corner = "tt_025C_1v80";

        kept::kit::CellView view;
        view.name = "capcell";
        view.inputs = {"A"};
        view.outputs = {"Y"};
        view.functions = {{"Y", "!A"}};
        kept::kit::Corner corner{"tt_025C_1v80", "tt", 25, 1.8};
        Bench bench = make_bench(settings, thresholds, corner, "capcell", view,
                                 {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}, source("tests/cases/spice/models.lib"),
                                 source("tests/cases/spice/capcell.spice"), read_text(source("spice/cell_arc.sp.in")));
        std::vector<Sample> samples{{0, true, 100e-12, 1e-15}, {0, false, 300e-12, 1e-15}};
        std::vector<double> stops;
        for (const auto& sample : samples) stops.push_back(20e-12 + ramp_time(thresholds, sample.transition, true) + 200e-12);
        CellReport report;
        ASSERT_TRUE(measure(bench, "capcell", samples, stops, report));
        for (const auto& sample : samples) {
            EXPECT_NEAR(std::abs(sample.charge) / 1.8, 2e-15, 0.005e-15);
            EXPECT_NEAR(sample.output_transition, sample.transition, 0.002 * sample.transition);
            EXPECT_NEAR(sample.delay, 0, 0.1e-12);
        }
    }
}
