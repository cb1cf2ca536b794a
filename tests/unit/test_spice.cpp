// ngspice runner tests
#include "fit/reference.hpp"
#include "net/units.hpp"
#include "spice/runner.hpp"

#include "support.hpp"

#include <gtest/gtest.h>

#include <cstdio>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace kept::spice;

namespace {

using kept::test::scratch;

using kept::test::read_text;

// RC step points: capacitance and the output level to time
Sweep rc_sweep(const std::vector<std::pair<std::string, std::string>>& points) {
    Sweep sweep;
    sweep.name = "rc";
    sweep.deck_template = read_text(fs::path(kept::test::source_dir) / "tests/cases/spice/rc_step.sp.in");
    sweep.fields = {{"tau", "1n"}};
    sweep.columns = {"cap", "step", "stop", "level"};
    sweep.measures = {"rise"};
    sweep.shard_points = 100;
    int index = 0;
    for (const auto& [cap, level] : points)
        sweep.points.push_back({"point" + std::to_string(index++), {cap, "5p", "10n", level}});
    return sweep;
}

}  // namespace

TEST(SpiceTemplate, FillsFieldsAndRejectsUnknownOnes) {
    EXPECT_EQ(fill("a {{x}} b {{y}}", {{"x", "1"}, {"y", "two"}}), "a 1 b two");
    EXPECT_THROW(fill("a {{z}}", {{"x", "1"}}), std::runtime_error);
    EXPECT_THROW(fill("a {{x", {{"x", "1"}}), std::runtime_error);
}

TEST(SpiceShards, AreCutByCountAlone) {
    auto two = shard_plan(250, 100);
    ASSERT_EQ(two.size(), 2u);
    EXPECT_EQ(two[0].size(), 125u);
    EXPECT_EQ(two[1].size(), 125u);
    EXPECT_EQ(shard_plan(99, 100).size(), 1u);
    EXPECT_EQ(shard_plan(1000, 100).size(), 10u);
    EXPECT_TRUE(shard_plan(0, 100).empty());
}

TEST(SpiceShards, KeepEachGroupWholeAndInOrder) {
    std::printf("22 points a transient: 19 transients into shards of about 9, never split\n");
    auto shards = shard_plan(19 * 22, 9 * 22, 22);
    ASSERT_EQ(shards.size(), 2u);
    EXPECT_EQ(shards[0].size(), 10u * 22);
    EXPECT_EQ(shards[1].size(), 9u * 22);
    for (const auto& shard : shards)
        for (std::size_t index = 0; index < shard.size(); ++index) {
            if (index % 22 == 0) {
                EXPECT_EQ(shard[index] % 22, 0u);
            } else {
                EXPECT_EQ(shard[index], shard[index - 1] + 1);
            }
        }
    EXPECT_EQ(shards[1].front(), 22u);

    // A group smaller than a shard, and counts that do not divide
    EXPECT_EQ(shard_plan(44, 10, 22).size(), 2u);
    EXPECT_THROW(shard_plan(45, 44, 22), std::runtime_error);
    EXPECT_THROW(shard_plan(44, 44, 0), std::runtime_error);
}

TEST(SpiceShards, RejectValuesThatNgspiceWouldSplit) {
    auto sweep = rc_sweep({{"1p", "0.5"}});
    sweep.points[0].values[3] = "0.5 1";
    EXPECT_THROW(shard_deck(sweep, {0}), std::runtime_error);
    sweep.points[0].values.pop_back();
    EXPECT_THROW(shard_deck(sweep, {0}), std::runtime_error);
}

TEST(SpiceShards, HoldNoMoreValuesThanNgspiceSetTakes) {
    std::vector<std::pair<std::string, std::string>> values(max_shard_points + 1, {"1p", "0.5"});
    auto sweep = rc_sweep(values);
    std::vector<std::size_t> members(max_shard_points);
    for (std::size_t index = 0; index < members.size(); ++index) members[index] = index;
    EXPECT_NO_THROW(shard_deck(sweep, members));
    members.push_back(max_shard_points);
    EXPECT_THROW(shard_deck(sweep, members), std::runtime_error);
}

// ngspice's set refuses a list one value longer than a shard may hold
TEST(SpiceShards, NgspiceSetTakesTheLongestList) {
    auto folder = scratch("set-limit");
    for (std::size_t count : {max_shard_points, max_shard_points + 1}) {
        std::string list;
        for (std::size_t index = 0; index < count; ++index) list += " 7";
        std::ofstream(folder / "deck.sp") << "* set limit\n.control\nset values = (" << list
                                           << " )\necho \"last $values[" << count << "]\"\nquit\n.endc\n.end\n";
        std::ofstream(folder / ".spiceinit") << spiceinit_text;
        auto run = kept::test::run_shell("cd '" + folder.string() + "' && HOME='" + folder.string() +
                                         "' ngspice -b deck.sp");
        bool read = run.output.find("last 7") != std::string::npos;
        std::cout << "  a list of " << count << " values: " << (read ? "read" : "refused") << std::endl;
        EXPECT_EQ(read, count == max_shard_points) << run.output;
    }
}

TEST(SpiceCache, SameDeckInTwoFoldersGivesTheSameKey) {
    auto sweep = rc_sweep({{"1p", "0.5"}, {"2p", "0.5"}});
    std::string deck = shard_deck(sweep, {0, 1});
    fs::path first = scratch("cache-a"), second = scratch("cache-b");
    std::ofstream(first / "deck.sp") << deck;
    std::ofstream(second / "deck.sp") << deck;
    std::string version = "ngspice-45 test";
    EXPECT_EQ(cache_key(read_text(first / "deck.sp"), version), cache_key(read_text(second / "deck.sp"), version));

    sweep.points[1].values[0] = "3p";
    EXPECT_NE(cache_key(shard_deck(sweep, {0, 1}), version), cache_key(deck, version));
    EXPECT_NE(cache_key(deck, "ngspice-44 test"), cache_key(deck, version));
}

TEST(SpiceCache, ChangedIncludeChangesTheKey) {
    fs::path folder = scratch("cache-include");
    fs::path model = folder / "model.lib";
    std::ofstream(model) << "* model\n.lib tt\n.endl tt\n";
    std::string deck = "* deck\n.lib \"" + model.string() + "\" tt\n.end\n";
    ASSERT_EQ(included_files(deck).size(), 1u);
    std::string before = cache_key(deck, "v");
    fs::last_write_time(model, fs::last_write_time(model) + std::chrono::seconds(5));
    EXPECT_NE(cache_key(deck, "v"), before);
    fs::remove(model);
    EXPECT_THROW(cache_key(deck, "v"), std::runtime_error);
}

TEST(SpiceOutput, FailedMeasureGivesAFailedPointAndNoNumber) {
    auto sweep = rc_sweep({{"1p", "0.5"}, {"1p", "1.5"}, {"1p", "0.5"}, {"1p", "0.5"}, {"1p", "0.5"}});
    std::string output =
        "KEPT_POINT 1 rise=6.9e-10\n"
        "Error: measure rise failed\n"
        "KEPT_POINT 2 rise=\n"
        "KEPT_POINT 3 rise=7e-10\n"
        "KEPT_POINT 4 rise=nan\n";
    auto results = parse_output(output, sweep, {0, 1, 2, 3, 4});
    EXPECT_TRUE(results[0].ok);
    EXPECT_DOUBLE_EQ(results[0].values.at("rise"), 6.9e-10);
    EXPECT_FALSE(results[1].ok);
    EXPECT_TRUE(results[1].values.empty());
    EXPECT_TRUE(results[2].ok);
    EXPECT_FALSE(results[3].ok);
    EXPECT_FALSE(results[4].ok);
    EXPECT_EQ(results[4].reason, "no result line");
}

TEST(SpiceOutput, GarbledOrRepeatedLinesAreErrors) {
    auto sweep = rc_sweep({{"1p", "0.5"}, {"1p", "0.5"}});
    EXPECT_THROW(parse_output("KEPT_POINT x rise=1\n", sweep, {0, 1}), std::runtime_error);
    EXPECT_THROW(parse_output("KEPT_POINT 3 rise=1\n", sweep, {0, 1}), std::runtime_error);
    EXPECT_THROW(parse_output("KEPT_POINT 1 rise=1\nKEPT_POINT 1 rise=2\n", sweep, {0, 1}), std::runtime_error);
    EXPECT_THROW(parse_output("KEPT_POINT 1 rise\n", sweep, {0, 1}), std::runtime_error);
}

TEST(SpiceRun, NgspiceFailedMeasureIsRecordedAndNotCached) {
    fs::path build = scratch("run");
    Options options;
    options.build_dir = build.string();
    options.jobs = 1;
    options.progress = [](const std::string& line) { std::cout << "  " << line << std::endl; };

    // The second point asks for a level above the step, so its measure must fail
    auto sweep = rc_sweep({{"1p", "0.5"}, {"1p", "1.5"}, {"2p", "0.5"}});
    auto outcome = run(sweep, options);
    ASSERT_EQ(outcome.results.size(), 3u);
    EXPECT_TRUE(outcome.results[0].ok);
    EXPECT_FALSE(outcome.results[1].ok);
    EXPECT_TRUE(outcome.results[1].values.empty());
    EXPECT_TRUE(outcome.results[2].ok);
    EXPECT_EQ(outcome.failed, 1u);

    // RC = 1 ns and 2 ns give t50 = RC ln 2, so a stale value would show
    EXPECT_NEAR(outcome.results[0].values.at("rise"), 1e-9 * std::log(2.0), 0.01e-9);
    EXPECT_NEAR(outcome.results[2].values.at("rise"), 2e-9 * std::log(2.0), 0.02e-9);
    EXPECT_FALSE(fs::exists(build / "cache" / "rc") && !fs::is_empty(build / "cache" / "rc"));

    // A clean sweep is cached and found again
    auto clean = rc_sweep({{"1p", "0.5"}, {"2p", "0.5"}});
    auto first = run(clean, options);
    EXPECT_EQ(first.simulated, 2u);
    auto second = run(clean, options);
    EXPECT_EQ(second.simulated, 0u);
    EXPECT_EQ(second.cached_shards, 1u);
    EXPECT_DOUBLE_EQ(second.results[1].values.at("rise"), first.results[1].values.at("rise"));
    EXPECT_TRUE(fs::exists(build / "results" / "rc.csv"));
}

TEST(SpiceRun, MissingNgspiceFails) {
    Options options;
    options.build_dir = scratch("missing").string();
    options.ngspice = "ngspice-that-is-not-here";
    EXPECT_THROW(run(rc_sweep({{"1p", "0.5"}}), options), std::runtime_error);
}

namespace {

// First crossing of a rising function, by bisection on a bracket
double crossing(const std::function<double(double)>& wave, double level, double low, double high) {
    for (int step = 0; step < 200; ++step) {
        double middle = 0.5 * (low + high);
        (wave(middle) < level ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

std::string text(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

// The fit's ladder deck on a nearly lumped RC: a 1 um line of negligible R and C, R_S = 1k, C_T = 1p
constexpr double rc_tau = 1e-9, rc_ramp = 10e-9, rc_start = 1e-15;
constexpr double rc_stop = rc_start + rc_ramp + 10 * rc_tau;

Sweep lumped_rc_sweep(const std::string& name, const std::vector<std::string>& line_capacitances) {
    kept::fit::ReferenceSettings settings;
    std::ostringstream ladder;
    for (int segment = 0; segment < settings.segments; ++segment)
        ladder << "x" << segment + 1 << " n" << segment << " n" << segment + 1 << " segment r={rpu*length/"
               << settings.segments << "} l={lpu*length/" << settings.segments << "} c={cpu*length/"
               << settings.segments << "}\n";
    Sweep sweep;
    sweep.name = name;
    sweep.deck_template = read_text(fs::path(kept::test::source_dir) / "spice/ideal_ladder.sp.in");
    sweep.fields = {{"segments", std::to_string(settings.segments)},
                    {"options", ""},
                    {"ladder", ladder.str()},
                    {"far", "n" + std::to_string(settings.segments)},
                    {"t0", text(rc_start)},
                    {"vin", "0.5"},
                    {"vlow", "0.2"},
                    {"vdelay", "0.5"},
                    {"vhigh", "0.8"}};
    sweep.columns = {"rpu", "lpu", "cpu", "length", "rs", "ls", "ct", "ramp", "step", "stop"};
    sweep.measures = {"low", "delay", "high", "d90"};
    for (const auto& cpu : line_capacitances)
        sweep.points.push_back({"cpu=" + cpu,
                                {"1e-6", "0", cpu, "1", "1k", "0", "1p", text(rc_ramp),
                                 text(rc_stop / settings.steps), text(rc_stop)}});
    return sweep;
}

Options private_run(const std::string& name) {
    Options options;
    options.build_dir = scratch(name).string();
    options.jobs = 1;
    options.progress = [](const std::string& line) { std::cout << "  " << line << std::endl; };
    return options;
}

}  // namespace

TEST(SpiceCrossings, NamesFollowTheNodes) {
    Crossings levels;

    // Name one node's crossings bare
    EXPECT_EQ(crossing_names(1), (std::vector<std::string>{"low", "delay", "high", "d90"}));
    std::string one = crossing_block({"far"}, levels);
    std::cout << one << std::endl;
    EXPECT_NE(one.find("meas tran low trig v(in) val=0.5 cross=1 targ v(far) val=0.2 cross=1"), std::string::npos);
    EXPECT_NE(one.find("meas tran d90 trig v(in) val=0.5 cross=1 targ v(far) val=0.9 cross=1"), std::string::npos);
    EXPECT_NE(one.find("KEPT_POINT $i low=$&low delay=$&delay high=$&high d90=$&d90\""), std::string::npos);

    // Number two nodes' crossings in node order
    EXPECT_EQ(crossing_names(2), (std::vector<std::string>{"low_1", "delay_1", "high_1", "d90_1", "low_2", "delay_2",
                                                           "high_2", "d90_2"}));
    std::string two = crossing_block({"n7", "n3"}, levels);
    std::cout << two << std::endl;
    EXPECT_NE(two.find("meas tran delay_1 trig v(in) val=0.5 cross=1 targ v(n7) val=0.5"), std::string::npos);
    EXPECT_NE(two.find("meas tran high_2 trig v(in) val=0.5 cross=1 targ v(n3) val=0.8"), std::string::npos);
    EXPECT_LT(two.find("low_1"), two.find("low_2"));

    // Refuse an empty node list
    EXPECT_THROW(crossing_block({}, levels), std::invalid_argument);
}

TEST(SpiceRun, LadderReferenceMatchesTheFirstOrderRamp) {
    // Simulate in a private build folder
    auto outcome = run(lumped_rc_sweep("lumped-rc", {"0.000001f"}), private_run("lumped-rc"));
    ASSERT_EQ(outcome.results.size(), 1u);
    ASSERT_TRUE(outcome.results[0].ok) << outcome.results[0].reason;
    const auto& values = outcome.results[0].values;

    // Solve the first-order response to the ramp
    auto charged = [](double time) { return time <= 0 ? 0.0 : time - rc_tau * (1 - std::exp(-time / rc_tau)); };
    auto wave = [&](double time) { return (charged(time) - charged(time - rc_ramp)) / rc_ramp; };
    double delay = crossing(wave, 0.5, 0, rc_stop) - rc_ramp / 2;
    double transition = crossing(wave, 0.8, 0, rc_stop) - crossing(wave, 0.2, 0, rc_stop);
    double measured_transition = values.at("high") - values.at("low");
    std::cout << "[ spice    ] delay " << values.at("delay") * 1e12 << " ps against " << delay * 1e12
              << " ps, transition " << measured_transition * 1e12 << " ps against " << transition * 1e12 << " ps"
              << std::endl;
    EXPECT_NEAR(values.at("delay"), delay, 5e-3 * delay);
    EXPECT_NEAR(measured_transition, transition, 5e-3 * transition);
}

TEST(SpiceRun, ExponentWithAScaleLetterKeepsItsValue) {
    // Write the same capacitance per um twice, once with an exponent. ngspice reads "1e-6f" in a set
    // list as 1e-6, so the units module must hand the deck a text that keeps the value.
    auto plain = kept::units::parse("0.000001fF/um", "F", "cpu", true);
    auto exponent = kept::units::parse("1e-6fF/um", "F", "cpu", true);
    std::cout << "[ spice    ] cpu texts " << plain.spice << " and " << exponent.spice << std::endl;
    EXPECT_EQ(exponent.spice.find("e-6f"), std::string::npos);
    EXPECT_DOUBLE_EQ(exponent.si, plain.si);

    // Simulate both and compare the delays
    auto outcome = run(lumped_rc_sweep("rc-exponent", {plain.spice, exponent.spice}), private_run("rc-exponent"));
    ASSERT_EQ(outcome.results.size(), 2u);
    ASSERT_TRUE(outcome.results[0].ok) << outcome.results[0].reason;
    ASSERT_TRUE(outcome.results[1].ok) << "cpu = " << exponent.spice << ": " << outcome.results[1].reason;
    double first = outcome.results[0].values.at("delay"), second = outcome.results[1].values.at("delay");
    std::cout << "[ spice    ] delay " << first << " s and " << second << " s" << std::endl;
    EXPECT_NEAR(second, first, 1e-6 * first);
}
