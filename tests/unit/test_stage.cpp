// Driver stage tests
#include "common/strings.hpp"
#include "stage/baselines.hpp"
#include "stage/stage_run.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace kept::stage;
namespace liberty = kept::liberty;

namespace {

constexpr double femto = 1e-15;
constexpr double pico = 1e-12;
const double ln2 = std::log(2.0);

const std::vector<double> test_levels = {0.001, 0.002, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1,  0.15, 0.2,   0.3,  0.4,
                                         0.5,   0.6,   0.7,   0.8,  0.85, 0.9,  0.93, 0.96, 0.98, 0.99, 0.995, 0.999};

// Sky130's thresholds
const Levels thresholds{0.5, 0.2, 0.8, 1};

// Steps a stage may take, far more than any load here needs
constexpr int steps = kept::stage::default_steps;

// A crossing time of a pin as a function of its level and the load
using Crossing = std::function<double(double level, double load)>;

// 22 loads, geometric from 0.5 fF to 300 fF
std::vector<double> table_loads() {
    std::vector<double> loads;
    for (int j = 0; j < 22; ++j) loads.push_back(0.5 * femto * std::pow(600.0, j / 21.0));
    return loads;
}

DriveCurves make_curves(double transition, const Crossing& crossing) {
    DriveCurves curves;
    curves.transition = transition;
    curves.loads = table_loads();
    curves.levels = test_levels;
    for (double load : curves.loads) {
        std::vector<double> times;
        for (double level : test_levels) times.push_back(crossing(level, load));
        curves.times.push_back(times);
    }
    return curves;
}

// An ideal resistor to the far rail that switches on at `start`
Crossing resistor(double resistance, double c_out, double start) {
    return [=](double level, double load) { return start - resistance * (load + c_out) * std::log1p(-level); };
}

// A conductance that ramps from 0 to 1 / resistance over `ramp` from `start`. The pin's charge
// -C ln(1 - x) is then the conductance's integral, a parabola and then a line in time.
Crossing switching_resistor(double resistance, double ramp, double c_out, double start) {
    return [=](double level, double load) {
        double charge = -(load + c_out) * std::log1p(-level);
        if (charge <= ramp / (2 * resistance)) return start + std::sqrt(2 * resistance * ramp * charge);
        return start + ramp + resistance * charge - ramp / 2;
    };
}

// The pin of an ideal resistor stepped at `start` into C_pin, R and C2, in closed form
struct PiResponse {
    double resistance;
    double pin;
    double r;
    double c2;
    double start;

    double level(double time) const {
        // Take the fast pole from the trace and the slow one from the determinant, to avoid cancellation
        double a11 = -(1 / resistance + 1 / r) / pin;
        double a22 = -1 / (r * c2);
        double trace = a11 + a22;
        double determinant = 1 / (resistance * r * pin * c2);
        double fast = (trace - std::sqrt(trace * trace - 4 * determinant)) / 2;
        double slow = determinant / fast;
        double row_sum = -1 / (resistance * pin);
        double elapsed = time - start;

        // Apply exp(A t) to the initial (1, 1) by Sylvester's formula
        double remaining =
            (std::exp(slow * elapsed) * (row_sum - fast) - std::exp(fast * elapsed) * (row_sum - slow)) / (slow - fast);
        return 1 - remaining;
    }

    double crossing(double target) const {
        double low = start;
        double high = start + 1e-9;
        while (level(high) < target) high *= 2;
        for (int n = 0; n < 200; ++n) {
            double middle = (low + high) / 2;
            (level(middle) < target ? low : high) = middle;
        }
        return (low + high) / 2;
    }
};

double relative(double actual, double expected) { return std::abs(actual - expected) / std::abs(expected); }

// Largest relative miss of the stage's crossings against the expected crossing of each level
double worst_miss(const StageResult& result, const std::function<double(double)>& expected, double from = 0) {
    double worst = 0;
    for (std::size_t k = 0; k < result.levels.size(); ++k)
        if (result.levels[k] >= from)
            worst = std::max(worst, relative(result.times[k], expected(result.levels[k])));
    return worst;
}

double crossing_between(const std::vector<double>& levels, const std::vector<double>& times, double level) {
    std::size_t above = std::upper_bound(levels.begin(), levels.end(), level) - levels.begin();
    double fraction = (level - levels[above - 1]) / (levels[above] - levels[above - 1]);
    return times[above - 1] + fraction * (times[above] - times[above - 1]);
}

// A hand-worked table: u = -ln(1 - x) steps by ln 2 from level to level
DriveCurves small_curves() {
    DriveCurves curves;
    curves.transition = 20 * pico;
    curves.loads = {1 * femto, 3 * femto, 7 * femto};
    curves.levels = {0.5, 0.75, 0.875};
    curves.times = {{10 * pico, 14 * pico, 20 * pico}, {12 * pico, 19 * pico, 29 * pico}, {15 * pico, 25 * pico, 41 * pico}};
    return curves;
}

// Expect a call to throw an error that names every part
template <typename Error, typename Call>
void expect_error(Call call, const std::vector<std::string>& parts) {
    try {
        call();
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::cout << "[ stage    ]   " << error.what() << std::endl;
        for (const std::string& part : parts)
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

liberty::Table small_table(std::vector<double> values) {
    liberty::Table table;
    table.index_1 = {10 * pico, 110 * pico};
    table.index_2 = {10 * femto, 60 * femto};
    table.values = std::move(values);
    return table;
}

}  // namespace

TEST(StageCurrent, CurveCurrentAtAndBetweenLevels) {
    DriveCurves curves = small_curves();
    const double c_out = 1 * femto;
    const double unit = ln2 * femto / pico;

    // Check the centred and one-sided slopes at recorded levels
    EXPECT_NEAR(curve_current(curves, c_out, 0, 0.5), 0.25 * unit, 1e-12 * unit);
    EXPECT_NEAR(curve_current(curves, c_out, 1, 0.75), 2.0 / 17 * unit, 1e-12 * unit);
    EXPECT_NEAR(curve_current(curves, c_out, 2, 0.875), 1.0 / 16 * unit, 1e-12 * unit);

    // Check between levels, in the last interval and beyond the ends
    EXPECT_NEAR(curve_current(curves, c_out, 1, 0.625), (2.0 / 7 + 2.0 / 17) / 2 * unit, 1e-12 * unit);
    EXPECT_NEAR(curve_current(curves, c_out, 2, 0.8125), (2.0 / 13 + 1.0 / 16) / 2 * unit, 1e-12 * unit);
    EXPECT_NEAR(curve_current(curves, c_out, 2, 0.95), 1.0 / 16 * unit, 1e-12 * unit);
    EXPECT_NEAR(curve_current(curves, c_out, 0, 0.2), 0.25 * unit, 1e-12 * unit);
    std::cout << "[ stage    ] curve currents of the 3 x 3 table match the hand-worked slopes" << std::endl;
}

TEST(StageCurrent, PinCurrentOffTheGrid) {
    DriveCurves curves = small_curves();
    const double c_out = 1 * femto;
    const double unit = ln2 * femto / pico;

    // Level 0.625 is crossed at 12, 15.5 and 20 ps; 13 ps lies 2/7 of the way from load 0 to load 1
    double light = (0.25 + 0.1) / 2;
    double middle = (2.0 / 7 + 2.0 / 17) / 2;
    EXPECT_NEAR(pin_current(curves, c_out, 13 * pico, 0.625), (light + 2.0 / 7 * (middle - light)) * unit, 1e-12 * unit);

    // Level 0.8125 is crossed at 17, 24 and 33 ps; 30 ps lies 2/3 of the way from load 1 to load 2
    double second = (2.0 / 17 + 0.05) / 2;
    double heaviest = (2.0 / 13 + 1.0 / 16) / 2;
    EXPECT_NEAR(pin_current(curves, c_out, 30 * pico, 0.8125), (second + 2.0 / 3 * (heaviest - second)) * unit,
                1e-12 * unit);

    // Extrapolate from the two nearest curves outside their crossings: 5 ps lies 2 spans before load 0 and
    // 50 ps 26/9 spans past load 1, and far before load 0 the current stops at 0
    EXPECT_NEAR(pin_current(curves, c_out, 5 * pico, 0.625), (light - 2 * (middle - light)) * unit, 1e-12 * unit);
    EXPECT_NEAR(pin_current(curves, c_out, 50 * pico, 0.8125), (second + 26.0 / 9 * (heaviest - second)) * unit,
                1e-12 * unit);
    EXPECT_EQ(pin_current(curves, c_out, -100 * pico, 0.625), 0.0);

    // Land exactly on a curve
    EXPECT_NEAR(pin_current(curves, c_out, 24 * pico, 0.8125), second * unit, 1e-12 * unit);
    std::cout << "[ stage    ] pin currents between loads and levels match the hand-worked values" << std::endl;
}

TEST(StageRun, LumpedTableLoadFollowsItsCurve) {
    const double resistance = 2000;
    const double c_out = 3 * femto;
    DriveCurves curves = make_curves(50 * pico, resistor(resistance, c_out, 5 * pico));

    for (std::size_t j : {std::size_t{0}, std::size_t{10}, std::size_t{21}}) {
        StageResult result = run_stage(curves, c_out, {curves.loads[j], 0, 0}, thresholds, steps, "table load");
        double worst = 0;
        for (std::size_t k = 0; k < result.times.size(); ++k)
            worst = std::max(worst, relative(result.times[k], curves.times[j][k]));
        std::cout << "[ stage    ] load " << j << " (" << curves.loads[j] / femto << " fF): worst crossing "
                  << worst * 100 << "% off its curve" << std::endl;
        EXPECT_LT(worst, 1e-3);
    }
}

TEST(StageRun, LumpedLoadBetweenTableLoads) {
    const double resistance = 2000;
    const double c_out = 3 * femto;
    Crossing exact = resistor(resistance, c_out, 5 * pico);
    DriveCurves curves = make_curves(50 * pico, exact);
    const double load = std::sqrt(curves.loads[12] * curves.loads[13]);

    StageResult result = run_stage(curves, c_out, {load, 0, 0}, thresholds, steps, "between loads");
    double worst = worst_miss(result, [&](double level) { return exact(level, load); });
    std::cout << "[ stage    ] resistor driver into " << load / femto << " fF: worst crossing " << worst * 100
              << "% off" << std::endl;
    EXPECT_LT(worst, 1e-4);

    // Switch the resistor on over 50 ps, so that the current depends on time as well as on the level
    Crossing switching = switching_resistor(resistance, 50 * pico, c_out, 5 * pico);
    DriveCurves ramped = make_curves(50 * pico, switching);
    StageResult own = run_stage(ramped, c_out, {ramped.loads[13], 0, 0}, thresholds, steps, "switching table load");
    StageResult between = run_stage(ramped, c_out, {load, 0, 0}, thresholds, steps, "switching between loads");
    double own_worst = worst_miss(own, [&](double level) { return switching(level, ramped.loads[13]); });
    double between_worst = worst_miss(between, [&](double level) { return switching(level, load); });
    double delay_miss = relative(between.delay, switching(0.5, load));
    double transition_miss = relative(between.transition, switching(0.8, load) - switching(0.2, load));
    std::cout << "[ stage    ] switching driver: worst crossing " << own_worst * 100 << "% off at table load 13, "
              << between_worst * 100 << "% between loads 12 and 13, where the delay is " << delay_miss * 100
              << "% and the transition " << transition_miss * 100 << "% off" << std::endl;
    EXPECT_LT(own_worst, 2.5e-2);
    EXPECT_LT(between_worst, 2.5e-2);
    EXPECT_LT(delay_miss, 4e-3);
    EXPECT_LT(transition_miss, 8e-3);
}

TEST(StageRun, PiLoadMatchesTwoPoleResponse) {
    const double resistance = 2000;
    const double c_out = 3 * femto;
    const double start = 5 * pico;
    DriveCurves curves = make_curves(50 * pico, resistor(resistance, c_out, start));

    // Run a slow wire, a moderate one and a stiff one whose R C2 is far below the step. The far node starts
    // at the rail, so only the first levels of the stiff wire, where C2 follows the pin at once, are off.
    for (double r : {5000.0, 500.0, 1e-3}) {
        PiLoad load{20 * femto, r, 80 * femto};
        PiResponse exact{resistance, load.c1 + c_out, load.r, load.c2, start};
        StageResult result = run_stage(curves, c_out, load, thresholds, steps, "pi load");
        auto expected = [&](double level) { return exact.crossing(level); };
        double worst = worst_miss(result, expected);
        double upper_worst = worst_miss(result, expected, 0.1);
        double delay_miss = relative(result.delay, exact.crossing(0.5));
        double transition_miss = relative(result.transition, exact.crossing(0.8) - exact.crossing(0.2));
        std::cout << "[ stage    ] pi load with R = " << r << " ohm: worst crossing " << worst * 100 << "% off, "
                  << upper_worst * 100 << "% from level 0.1, delay " << delay_miss * 100 << "%, transition "
                  << transition_miss * 100 << "%" << std::endl;
        EXPECT_LT(worst, 3.5e-2);
        EXPECT_LT(upper_worst, 1e-3);
        EXPECT_LT(delay_miss, 1e-4);
        EXPECT_LT(transition_miss, 1e-4);
    }
}

TEST(StageTransition, InterpolatesBetweenIndexTransitions) {
    const double c_out = 3 * femto;
    DriveTable table;
    table.cell = "test_cell";
    table.c_out = c_out;
    table.transitions = {make_curves(10 * pico, resistor(2000, c_out, 5 * pico)),
                         make_curves(100 * pico, resistor(2500, c_out, 30 * pico)),
                         make_curves(1000 * pico, resistor(3000, c_out, 200 * pico))};
    const PiLoad load{40 * femto, 0, 0};

    std::vector<StageResult> runs;
    for (const DriveCurves& curves : table.transitions)
        runs.push_back(run_stage(curves, c_out, load, thresholds, steps, "index"));

    // Take an index transition as it is
    StageResult index = stage(table, 100 * pico, load, thresholds, steps, "index");
    EXPECT_EQ(index.times, runs[1].times);
    EXPECT_EQ(index.delay, runs[1].delay);

    // Land halfway in the first interval and three quarters into the last
    struct Case {
        double transition;
        std::size_t lower;
        double fraction;
    };
    for (Case item : {Case{55 * pico, 0, 0.5}, Case{775 * pico, 1, 0.75}}) {
        StageResult result = stage(table, item.transition, load, thresholds, steps, "between");
        const StageResult& low = runs[item.lower];
        const StageResult& high = runs[item.lower + 1];
        for (std::size_t k = 0; k < result.times.size(); ++k) {
            double expected = (1 - item.fraction) * low.times[k] + item.fraction * high.times[k];
            EXPECT_NEAR(result.times[k], expected, 1e-12 * std::abs(expected));
        }
        double low_delay = crossing_between(low.levels, low.times, 0.5);
        double high_delay = crossing_between(high.levels, high.times, 0.5);
        EXPECT_NEAR(result.delay, (1 - item.fraction) * low_delay + item.fraction * high_delay, 1e-12 * result.delay);

        // Check against the closed-form crossings at 40 fF
        auto closed = [&](std::size_t i, double level) {
            double resistances[] = {2000, 2500, 3000};
            double starts[] = {5 * pico, 30 * pico, 200 * pico};
            return resistor(resistances[i], c_out, starts[i])(level, load.c1);
        };
        double expected_delay = (1 - item.fraction) * closed(item.lower, 0.5) + item.fraction * closed(item.lower + 1, 0.5);
        std::cout << "[ stage    ] transition " << item.transition / pico << " ps: delay " << result.delay / pico
                  << " ps, hand-worked " << expected_delay / pico << " ps" << std::endl;
        EXPECT_NEAR(result.delay, expected_delay, 1e-5 * expected_delay);
    }

    // Refuse transitions outside the table
    for (double transition : {5 * pico, 2000 * pico})
        expect_error<std::invalid_argument>([&] { stage(table, transition, load, thresholds, steps, "outside"); },
                                            {"stage outside", "transition"});
}

TEST(StageErrors, PinThatCannotReachTheLastLevel) {
    const double c_out = 3 * femto;
    DriveCurves curves = make_curves(50 * pico, resistor(2000, c_out, 5 * pico));

    // Load the pin far beyond the heaviest curve, lumped and through a wire
    expect_error<std::runtime_error>([&] { run_stage(curves, c_out, {3000 * femto, 0, 0}, thresholds, 500, "heavy"); },
                                     {"stage heavy", "not level"});
    expect_error<std::runtime_error>(
        [&] { run_stage(curves, c_out, {20 * femto, 1000, 3000 * femto}, thresholds, 500, "far heavy"); },
        {"stage far heavy", "not level"});

    // Cut a wire that slows the tail short with too few steps
    PiLoad slow{100 * femto, 5000, 200 * femto};
    EXPECT_NO_THROW(run_stage(curves, c_out, slow, thresholds, 100000, "slow tail"));
    expect_error<std::runtime_error>([&] { run_stage(curves, c_out, slow, thresholds, 3000, "slow tail"); },
                                     {"stage slow tail", "not level", "3000 steps"});
}

TEST(StageErrors, TooFewStepsNameTheEndOfTheirRun) {
    // A lumped load at the lightest drive load starts at that curve's first crossing, and each step is a 10,000th of
    // its swing, so 10 steps end at the first crossing plus a thousandth of the swing
    const double c_out = 3 * femto;
    DriveCurves curves = make_curves(50 * pico, resistor(2000, c_out, 5 * pico));
    const std::vector<double>& lightest = curves.times.front();
    const int count = 10;
    const double step = (lightest.back() - lightest.front()) / kept::stage::steps_per_swing;
    const double end = lightest.front() + count * step;
    std::cout << "  10 steps of " << step / pico << " ps from " << lightest.front() / pico << " ps end at " << end / pico
              << " ps" << std::endl;
    expect_error<std::runtime_error>(
        [&] { run_stage(curves, c_out, {curves.loads.front(), 0, 0}, thresholds, count, "short"); },
        {"stage short", "by " + kept::strings::shortest(end) + " s, the end of its 10 steps"});
}

TEST(StageErrors, BadInputNamesTheStage) {
    const double c_out = 3 * femto;
    DriveCurves curves = make_curves(50 * pico, resistor(2000, c_out, 5 * pico));
    const PiLoad load{20 * femto, 100, 10 * femto};

    // Refuse bad curves
    DriveCurves single = curves;
    single.loads.resize(1);
    single.times.resize(1);
    expect_error<std::invalid_argument>([&] { run_stage(single, c_out, load, thresholds, 100, "one load"); },
                                        {"stage one load", "2 loads"});
    DriveCurves backwards = curves;
    std::swap(backwards.times[4][7], backwards.times[4][8]);
    expect_error<std::invalid_argument>([&] { run_stage(backwards, c_out, load, thresholds, 100, "backwards"); },
                                        {"stage backwards", "times of load 4"});
    DriveCurves crossed = curves;
    crossed.times[6][3] = crossed.times[5][3];
    expect_error<std::invalid_argument>([&] { run_stage(crossed, c_out, load, thresholds, 100, "crossed"); },
                                        {"stage crossed", "load 6"});

    // Refuse a bad pi load
    expect_error<std::invalid_argument>(
        [&] { run_stage(curves, c_out, {-1 * femto, 100, 10 * femto}, thresholds, 100, "negative"); },
        {"stage negative", "C1"});
    expect_error<std::invalid_argument>(
        [&] { run_stage(curves, c_out, {20 * femto, std::nan(""), 10 * femto}, thresholds, 100, "no resistance"); },
        {"stage no resistance", "R"});
    expect_error<std::invalid_argument>(
        [&] { run_stage(curves, c_out, {20 * femto, 100, -10 * femto}, thresholds, 100, "far"); }, {"stage far", "C2"});

    // Refuse too few steps and thresholds outside the recorded levels
    expect_error<std::invalid_argument>([&] { run_stage(curves, c_out, load, thresholds, 9, "few"); },
                                        {"stage few", "10 steps"});
    expect_error<std::invalid_argument>(
        [&] { run_stage(curves, c_out, load, Levels{0.9995, 0.2, 0.8, 1}, 100, "high"); }, {"stage high", "delay"});
    expect_error<std::invalid_argument>(
        [&] { run_stage(curves, c_out, load, Levels{0.5, 0.001, 0.8, 1}, 100, "low"); }, {"stage low", "first slew"});
}

TEST(StageBaseline, LumpedIsBilinearAtTotalCapacitance) {
    liberty::Table delay = small_table({20 * pico, 40 * pico, 30 * pico, 60 * pico});
    liberty::Table transition = small_table({15 * pico, 55 * pico, 35 * pico, 95 * pico});

    // 25 fF is 0.3 of the way along index_2, 35 ps a quarter along index_1
    TableFigures figures = lumped_baseline(delay, transition, 35 * pico, {15 * femto, 300, 10 * femto}, "lumped");
    std::cout << "[ stage    ] lumped baseline: " << figures.delay / pico << " ps, " << figures.transition / pico
              << " ps" << std::endl;
    EXPECT_NEAR(figures.capacitance, 25 * femto, 1e-12 * femto);
    EXPECT_NEAR(figures.delay, 29.25 * pico, 1e-9 * pico);
    EXPECT_NEAR(figures.transition, 33.5 * pico, 1e-9 * pico);
}

TEST(StageBaseline, EffectiveCapacitance) {
    liberty::Table delay = small_table({20 * pico, 40 * pico, 30 * pico, 60 * pico});
    liberty::Table transition = small_table({15 * pico, 55 * pico, 35 * pico, 95 * pico});

    // Take the whole load without a resistor
    TableFigures lumped = effective_capacitance(delay, transition, 35 * pico, {15 * femto, 0, 10 * femto}, thresholds,
                                                "no wire");
    EXPECT_NEAR(lumped.capacitance, 25 * femto, 1e-12 * femto);
    EXPECT_NEAR(lumped.delay, 29.25 * pico, 1e-9 * pico);

    // Shield part of C2 behind the wire, and check the fixed point
    PiLoad load{15 * femto, 2000, 30 * femto};
    TableFigures figures = effective_capacitance(delay, transition, 35 * pico, load, thresholds, "wire");
    double rise = figures.transition / 0.6;
    double z = 0.5 * rise / (load.r * load.c2);
    std::cout << "[ stage    ] effective capacitance " << figures.capacitance / femto << " fF of 15 to 45 fF" << std::endl;
    EXPECT_GT(figures.capacitance, load.c1);
    EXPECT_LT(figures.capacitance, load.c1 + load.c2);
    EXPECT_NEAR(figures.capacitance, load.c1 + load.c2 * (1 - (1 - std::exp(-z)) / z), 1e-5 * figures.capacitance);
    EXPECT_NEAR(figures.delay, delay.lookup(35 * pico, figures.capacitance), 1e-9 * pico);

    // A flat 60 ps transition ramps the pin over 100 ps, so it reaches 0.5 after R C2 = 50 ps and C2 has charged to 0.5/e
    liberty::Table flat_delay = small_table({40 * pico, 40 * pico, 40 * pico, 40 * pico});
    liberty::Table flat_transition = small_table({60 * pico, 60 * pico, 60 * pico, 60 * pico});
    PiLoad pi{20 * femto, 1000, 50 * femto};
    TableFigures flat = effective_capacitance(flat_delay, flat_transition, 35 * pico, pi, thresholds, "flat");
    std::cout << "[ stage    ] flat table: effective capacitance " << flat.capacitance / femto << " fF" << std::endl;
    EXPECT_NEAR(flat.capacitance, (20 + 50 / std::exp(1.0)) * femto, 1e-9 * femto);
    EXPECT_NEAR(flat.delay, 40 * pico, 1e-9 * pico);
    EXPECT_NEAR(flat.transition, 60 * pico, 1e-9 * pico);

    // Refuse a table whose transition falls so steeply with load that the iteration swings between two values
    liberty::Table steep;
    steep.index_1 = {10 * pico, 110 * pico};
    steep.index_2 = {0, 100 * femto};
    steep.values = {1200 * pico, 1 * pico, 1200 * pico, 1 * pico};
    expect_error<std::runtime_error>(
        [&] { effective_capacitance(flat_delay, steep, 35 * pico, {0, 500, 100 * femto}, thresholds, "steep"); },
        {"stage steep", "after 30 iterations"});
}
