// ngspice runner tests
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace kept::spice;

namespace {

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("kept-test-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// RC step points: capacitance and the output level to time
Sweep rc_sweep(const std::vector<std::pair<std::string, std::string>>& points) {
    Sweep sweep;
    sweep.name = "rc";
    sweep.deck_template = read_text(fs::path(KEPT_SOURCE_DIR) / "tests/cases/spice/rc_step.sp.in");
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

TEST(SpiceShards, RejectValuesThatNgspiceWouldSplit) {
    auto sweep = rc_sweep({{"1p", "0.5"}});
    sweep.points[0].values[3] = "0.5 1";
    EXPECT_THROW(shard_deck(sweep, {0}), std::runtime_error);
    sweep.points[0].values.pop_back();
    EXPECT_THROW(shard_deck(sweep, {0}), std::runtime_error);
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
