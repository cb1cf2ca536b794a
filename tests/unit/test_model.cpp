// Delay model tests
#include "check/pending.hpp"
#include "common/files.hpp"
#include "fit/table.hpp"
#include "moments/line.hpp"
#include "poles/model.hpp"
#include "poles/poles.hpp"

#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <unistd.h>
#include <vector>

using namespace kept::poles;
using kept::fit::Table;
namespace fs = std::filesystem;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

const std::string models_folder = std::string(kept::test::source_dir) + "/models";

using kept::test::scratch;

double relative(double actual, double expected) { return std::abs(actual - expected) / std::abs(expected); }

// A path of a given damping with no inductance, flight time or lumping
Path path_at(double zeta, double b1 = 10 * pico) {
    Path path;
    path.b1 = b1;
    path.b2 = std::pow(b1 / (2 * zeta), 2);
    return path;
}

// A transition that lands a net of damping zeta and b1 at a point of the slew axis
double transition_at(double slew, double zeta, double b1) {
    double scale = std::max(b1, pi * b1 / zeta);
    return slew * scale / (1 - slew);
}

double bilinear(double x0, double x1, double y0, double y1, double f00, double f01, double f10, double f11, double x,
                double y) {
    double u = (x - x0) / (x1 - x0), v = (y - y0) / (y1 - y0);
    return (1 - u) * (1 - v) * f00 + (1 - u) * v * f01 + u * (1 - v) * f10 + u * v * f11;
}

// Node values that are not bilinear, so a wrong cell shows
double node_value(double x, double y) { return 0.01 * (1 + 3 * x * x + 5 * y * y * y + 7 * x * y); }

Table hand_table(const std::vector<double>& zeta_axis, const std::vector<double>& slew_axis, double offset) {
    std::vector<double> values;
    for (double x : zeta_axis)
        for (double y : slew_axis) values.push_back(node_value(x, y) + offset);
    return Table({"log10_zeta", "slew"}, {zeta_axis, slew_axis}, values);
}

// Two 3-by-3 tables that meet at log10 zeta = 0 with different values
DelayModel hand_model() {
    std::map<std::string, Table> tables;
    tables.emplace(table_name(true, Output::delay), hand_table({-1, -0.5, 0}, {0, 0.5, 1}, 0));
    tables.emplace(table_name(false, Output::delay), hand_table({0, 1, 2}, {0, 0.5, 1}, 0.02));
    return DelayModel(tables, {});
}

void expect_inside(const Path& path, double transition, Output output, const std::string& what) {
    Levels levels;
    auto result = domain(path, transition, levels, output);
    std::cout << "[ model    ] " << what << ": " << (result.inside ? "inside" : "outside, " + result.reason)
              << std::endl;
    EXPECT_TRUE(result.inside) << what << ": " << result.reason;
}

void expect_outside(const Path& path, double transition, Output output, const std::string& what) {
    Levels levels;
    auto result = domain(path, transition, levels, output);
    std::cout << "[ model    ] " << what << ": " << (result.inside ? "inside" : "outside, " + result.reason)
              << std::endl;
    EXPECT_FALSE(result.inside) << what;
    EXPECT_FALSE(result.reason.empty()) << what;
}

}  // namespace

TEST(ModelContinuity, NoJumpAcrossTheDoublePoleBand) {
    auto model = DelayModel::load(models_folder);
    Levels levels;
    const double b1 = 10 * pico;
    struct Case {
        Output output;
        double ratio;
    };
    std::vector<Case> cases;
    for (Output output : {Output::delay, Output::delay90, Output::transition})
        for (double ratio : {0.0, 1.0, 3.0, 10.0})
            if (!(output == Output::transition && ratio == 0)) cases.push_back({output, ratio});

    std::vector<kept::check::Verdict> verdicts;
    for (const auto& item : cases) {
        // Sweep zeta from 0.95 to 1.05 in steps of 1e-3
        double transition = item.ratio * b1;
        std::vector<double> zetas, values;
        std::vector<Figure> figures;
        for (int step = 0; step <= 100; ++step) {
            double zeta = 0.95 + step * 1e-3;
            zetas.push_back(zeta);
            figures.push_back(model.figure(item.output, path_at(zeta, b1), transition, levels));
            values.push_back(figures.back().value);
        }
        auto state = [&](std::size_t index) {
            const auto& figure = figures[index];
            return figure.corrected ? std::string("corrected") : "core alone (" + figure.domain.reason + ")";
        };

        // Find the largest step between neighbours
        double worst = 0;
        std::size_t at = 1;
        for (std::size_t index = 1; index < values.size(); ++index) {
            double jump = std::abs(values[index] / values[index - 1] - 1);
            if (jump > 0.01)
                std::cout << "[ model    ] " << output_name(item.output) << " S/b1 = " << item.ratio << ": zeta "
                          << zetas[index - 1] << " to " << zetas[index] << " moves " << 100 * jump << "%, from "
                          << state(index - 1) << " to " << state(index) << std::endl;
            if (jump > worst) {
                worst = jump;
                at = index;
            }
        }
        std::cout << "[ model    ] " << output_name(item.output) << " S/b1 = " << item.ratio << ": largest step "
                  << 100 * worst << "% at zeta " << zetas[at - 1] << " to " << zetas[at] << std::endl;
        char id[64];
        std::snprintf(id, sizeof id, "%s-%g", output_name(item.output).c_str(), item.ratio);
        verdicts.push_back({id, worst <= 0.01});
        if (worst > 0.01)
            std::cout << "[ model    ] miss " << id << ": " << values[at - 1] << " s to " << values[at] << " s"
                      << std::endl;
    }

    // Hold every miss to a row of the pending list, and every listed case to a miss
    std::string path = std::string(kept::test::source_dir) + "/signoff/pending";
    auto rows = kept::check::read_pending(kept::files::read_text(path), path);
    auto messages = kept::check::unlisted_misses(verdicts, rows, "kept:test:continuity:", path);
    for (const auto& message : messages) ADD_FAILURE() << message;
}

// Read the model's correction at one point of the slew axis and log10 zeta, against a hand value
void expect_correction(const DelayModel& model, double x, double y, double expected) {
    const double b1 = 10 * pico;
    double zeta = std::pow(10, x);
    double got = model.correction(Output::delay, b1, std::pow(b1 / (2 * zeta), 2), transition_at(y, zeta, b1));
    std::cout << "[ model    ] log10 zeta " << x << ", slew " << y << ": q = " << got << ", by hand " << expected
              << std::endl;
    EXPECT_NEAR(got, expected, 1e-9);
}

TEST(ModelCorrection, InterpolatesOffTheGridInBothAxes) {
    auto model = hand_model();

    // Read the first cell of each table
    expect_correction(model, -0.8, 0.3,
                      bilinear(-1, -0.5, 0, 0.5, node_value(-1, 0), node_value(-1, 0.5), node_value(-0.5, 0),
                               node_value(-0.5, 0.5), -0.8, 0.3));
    expect_correction(model, 0.4, 0.2,
                      0.02 + bilinear(0, 1, 0, 0.5, node_value(0, 0), node_value(0, 0.5), node_value(1, 0),
                                      node_value(1, 0.5), 0.4, 0.2));
}

TEST(ModelCorrection, InterpolatesInTheLastIntervalOfEachAxis) {
    auto model = hand_model();

    // Read the last cell of each table
    expect_correction(model, -0.2, 0.8,
                      bilinear(-0.5, 0, 0.5, 1, node_value(-0.5, 0.5), node_value(-0.5, 1), node_value(0, 0.5),
                               node_value(0, 1), -0.2, 0.8));
    expect_correction(model, 1.7, 0.9,
                      0.02 + bilinear(1, 2, 0.5, 1, node_value(1, 0.5), node_value(1, 1), node_value(2, 0.5),
                                      node_value(2, 1), 1.7, 0.9));
}

TEST(ModelCorrection, PastTheZetaAxisFailsAtTheTable) {
    auto model = hand_model();
    const double b1 = 10 * pico;

    // Ask past both ends of the zeta axis
    for (double x : {2.2, -1.2}) {
        double zeta = std::pow(10, x);
        std::cout << "[ model    ] expecting a table failure at log10 zeta " << x << std::endl;
        EXPECT_THROW(model.correction(Output::delay, b1, std::pow(b1 / (2 * zeta), 2), transition_at(0.5, zeta, b1)),
                     std::out_of_range);
    }
}

TEST(ModelCorrection, DoublePoleBandAveragesBothTables) {
    auto model = hand_model();
    const double b1 = 10 * pico;

    // Read both tables at log10 zeta = 0
    for (double y : {0.25, 0.75}) {
        double low = y < 0.5 ? 0 : 0.5;
        double under = node_value(0, low) + (y - low) / 0.5 * (node_value(0, low + 0.5) - node_value(0, low));
        double over = under + 0.02;
        double got = model.correction(Output::delay, b1, b1 * b1 / 4, transition_at(y, 1, b1));
        std::cout << "[ model    ] zeta 1, slew " << y << ": q = " << got << ", tables " << under << " and " << over
                  << std::endl;
        EXPECT_NEAR(got, 0.5 * (under + over), 1e-9);
    }
}

TEST(ModelSlowRamp, DelayIsB1AndTransitionIsS) {
    auto model = DelayModel::load(models_folder);
    Levels levels;
    const double b1 = 10 * pico;
    auto path = path_at(2, b1);
    double transition = 1e4 * b1;

    // Take both figures far out on the slew axis
    auto delay = model.figure(Output::delay, path, transition, levels);
    auto slew = model.figure(Output::transition, path, transition, levels);
    std::cout << "[ model    ] S/b1 = 1e4, zeta 2: delay " << delay.value / pico << " ps against b1 " << b1 / pico
              << " ps, transition " << slew.value / pico << " ps against S " << transition / pico << " ps" << std::endl;
    EXPECT_TRUE(delay.domain.inside) << delay.domain.reason;
    EXPECT_TRUE(slew.domain.inside) << slew.domain.reason;
    EXPECT_LE(relative(delay.value, b1), 1e-3);
    EXPECT_LE(relative(slew.value, transition), 1e-3);
}

TEST(ModelLevels, DerateWidensTheRampAndScalesTheTransition) {
    Levels levels;
    levels.low = 0.1;
    levels.high = 0.9;
    levels.derate = 0.5;
    double transition = 100 * pico;

    // Check the full ramp by hand
    double ramp = full_ramp(transition, levels);
    std::cout << "[ model    ] 10-90% with derate 0.5: full ramp " << ramp / pico << " ps" << std::endl;
    EXPECT_NEAR(ramp, 62.5 * pico, 1e-9 * pico);

    // Drive a net far faster than the ramp
    double b1 = 1e-3 * ramp;
    double got = core_figure(Output::transition, b1, std::pow(b1 / 4, 2), transition, levels);
    std::cout << "[ model    ] fast net: transition " << got / pico << " ps against S " << transition / pico << " ps"
              << std::endl;
    EXPECT_LE(relative(got, transition), 5e-3);
}

TEST(ModelCore, SinglePoleStepDelayIsLn2B1) {
    kept::moments::Line line{100, 0, 200 * femto, 100e3, 0, 10 * femto};
    auto coefficients = kept::moments::line_coefficients(line);
    double zeta = damping(coefficients.b1, coefficients.b2);

    // Time the step to 50% on a nearly single-pole RC line
    double got = core_figure(Output::delay, coefficients.b1, coefficients.b2, 0, Levels{});
    std::cout << "[ model    ] RC line, zeta " << zeta << ": step delay " << got / pico << " ps, ln 2 b1 "
              << std::log(2.0) * coefficients.b1 / pico << " ps" << std::endl;
    ASSERT_GT(zeta, 20);
    EXPECT_LE(relative(got, std::log(2.0) * coefficients.b1), 0.01);
}

TEST(ModelDomain, EachLimitSplitsInsideFromOutside) {
    Levels levels;
    const double b1 = 10 * pico;
    const double share = levels.derate / (levels.high - levels.low);

    // Place zeta at both ends of the tables' axis
    expect_inside(path_at(domain_lowest_zeta * 1.01), 1e4 * b1, Output::delay, "zeta just above the lowest");
    expect_outside(path_at(domain_lowest_zeta * 0.99), 1e4 * b1, Output::delay, "zeta just below the lowest");
    expect_inside(path_at(domain_highest_zeta * 0.99), b1, Output::delay, "zeta just below the highest");
    expect_outside(path_at(domain_highest_zeta * 1.01), b1, Output::delay, "zeta just above the highest");

    // Hold half the ramp against the ringing's decay
    Path ringing = path_at(0.5);
    double decay = 2 * ringing.b2 / ringing.b1;
    double edge = 2 * domain_ringing_times * decay / share;
    expect_inside(ringing, edge * 1.01, Output::delay, "ramp just past the ringing limit");
    expect_outside(ringing, edge * 0.99, Output::delay, "ramp just short of the ringing limit");

    // Hold an inductive overdamped ramp against its flight time
    Path inductive = path_at(2);
    inductive.flight_time = 0.5 * b1;
    inductive.inductive_b2 = 0.5 * inductive.b2;
    edge = domain_flight_times * inductive.flight_time / share;
    expect_inside(inductive, edge * 1.01, Output::delay, "ramp just past the flight limit");
    expect_outside(inductive, edge * 0.99, Output::delay, "ramp just short of the flight limit");

    // Let a short ramp pass while inductance holds little of b2
    inductive.inductive_b2 = domain_inductive_share * 0.99 * inductive.b2;
    expect_inside(inductive, edge * 0.99, Output::delay, "inductive share just below its limit");
    inductive.inductive_b2 = domain_inductive_share * 1.01 * inductive.b2;
    expect_outside(inductive, edge * 0.99, Output::delay, "inductive share just above its limit");

    // Hold the lumped share of b2
    Path lumped = path_at(2);
    lumped.lumped_b2 = domain_lumped_share * 0.99 * lumped.b2;
    expect_inside(lumped, b1, Output::delay, "lumped share just below its limit");
    lumped.lumped_b2 = domain_lumped_share * 1.01 * lumped.b2;
    expect_outside(lumped, b1, Output::delay, "lumped share just above its limit");

    // Hold a step's flight time against b1
    Path step = path_at(2);
    step.flight_time = domain_step_flight * 0.99 * b1;
    expect_inside(step, 0, Output::delay90, "step flight just below its limit");
    step.flight_time = domain_step_flight * 1.01 * b1;
    expect_outside(step, 0, Output::delay90, "step flight just above its limit");

    // Keep a step to the 90% delay of overdamped paths
    expect_outside(path_at(2), 0, Output::delay, "step at the delay threshold");
    expect_outside(path_at(2), 0, Output::transition, "step transition");
    expect_outside(path_at(0.99), 0, Output::delay90, "step 90% at zeta 0.99");
    expect_inside(path_at(1.01), 0, Output::delay90, "step 90% at zeta 1.01");
    Path critical = path_at(1, std::ldexp(1.0, -36));
    ASSERT_EQ(damping(critical.b1, critical.b2), 1.0);
    expect_inside(critical, 0, Output::delay90, "step 90% at zeta 1 exactly");
}

TEST(ModelOutside, FigureIsTheCoreWithTheOutsideError) {
    auto model = DelayModel::load(models_folder);
    Levels levels;
    struct Case {
        double zeta;
        Output output;
    };

    // Take steps that the domain refuses
    for (const auto& item : {Case{0.5, Output::delay}, Case{0.5, Output::delay90}, Case{2, Output::transition}}) {
        auto path = path_at(item.zeta);
        auto figure = model.figure(item.output, path, 0, levels);
        std::string name = table_name(item.zeta < 1, item.output);
        std::cout << "[ model    ] step " << output_name(item.output) << " at zeta " << item.zeta << ": "
                  << figure.value / pico << " ps, outside error " << figure.outside_error << " (" << name << ")"
                  << std::endl;
        EXPECT_FALSE(figure.domain.inside);
        EXPECT_FALSE(figure.corrected);
        EXPECT_EQ(figure.value, figure.core);
        EXPECT_EQ(figure.core, core_figure(item.output, path.b1, path.b2, 0, levels));
        EXPECT_EQ(figure.outside_error, model.outside().at(name));
    }
}

TEST(ModelLoad, BrokenFoldersFail) {
    auto copy = [](const std::string& name) {
        fs::path folder = scratch("models-" + name);
        for (const auto& entry : fs::directory_iterator(models_folder))
            fs::copy(entry.path(), folder / entry.path().filename());
        return folder;
    };
    auto expect_failure = [](const fs::path& folder, const std::string& named) {
        std::cout << "[ model    ] expecting a load failure naming " << named << std::endl;
        try {
            DelayModel::load(folder.string());
            ADD_FAILURE() << "no failure for " << folder;
        } catch (const std::exception& error) {
            std::cout << "[ model    ]   " << error.what() << std::endl;
            EXPECT_NE(std::string(error.what()).find(named), std::string::npos) << error.what();
        }
    };

    // Load an intact copy
    fs::path intact = copy("intact");
    EXPECT_NO_THROW(DelayModel::load(intact.string()));

    // Remove the outside errors
    fs::path no_outside = copy("no-outside");
    fs::remove(no_outside / "outside.txt");
    expect_failure(no_outside, "outside.txt");

    // Garble one line of the outside errors
    fs::path garbled = copy("garbled");
    std::ofstream(garbled / "outside.txt", std::ios::app) << "overdamped_delay lots\n";
    expect_failure(garbled, "outside.txt:");

    // Remove one table
    fs::path no_table = copy("no-table");
    fs::remove(no_table / "underdamped_delay90.table");
    expect_failure(no_table, "underdamped_delay90.table");
}
