// Index refinement tests
#include "characterize/refine.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace kept::characterize;

namespace {

// Values in plain numbers: the bound is 5% or 2, whichever is larger
Rule plain_rule(int splits) {
    Rule rule;
    rule.absolute = 2;
    rule.splits = splits;
    return rule;
}

using Surface = std::function<Entry(double transition, double load)>;

// A grid of the given index values, filled from a surface
Grid grid_of(const std::vector<double>& transitions, const std::vector<double>& loads, const Surface& surface) {
    Grid grid{transitions, loads, {}};
    for (double t : transitions)
        for (double c : loads) grid.entries[{t, c}] = surface(t, c);
    return grid;
}

std::vector<double> axis(int count) {
    std::vector<double> values;
    for (int index = 0; index < count; ++index) values.push_back(index + 1);
    return values;
}

// A simulator that reads the surface and records every stage
struct Recorder {
    Surface surface;
    std::vector<std::string> stages;
    std::vector<std::vector<Query>> queries;

    Simulate simulate() {
        return [this](const std::string& stage, const std::vector<Query>& asked, std::vector<Entry>& entries) {
            stages.push_back(stage);
            queries.push_back(asked);
            entries.clear();
            for (const auto& query : asked) entries.push_back(surface(query.transition, query.load));
            return true;
        };
    }
};

// Flat at 10 with a bump of the given height at one point
Surface bump_at(double transition, double load, Entry height) {
    return [=](double t, double c) {
        Entry value{10, 10};
        if (t == transition && c == load) value = {10 + height.delay, 10 + height.transition};
        return value;
    };
}

}  // namespace

TEST(Refine, BilinearSurfaceNeedsNoPoint) {
    std::printf("a plane with a twist is exact between points, so no index value is added\n");
    Surface surface = [](double t, double c) { return Entry{1 + 2 * t + 3 * c + 0.5 * t * c, 4 + t * c}; };
    std::vector<Grid> grids{grid_of(axis(8), axis(8), surface)};
    Recorder recorder{surface, {}, {}};
    auto result = refine(grids, recorder.simulate(), plain_rule(2));
    EXPECT_TRUE(result.ok);
    EXPECT_EQ(result.centres, 49u);
    EXPECT_EQ(result.added_points, 0u);
    EXPECT_EQ(result.added_transitions + result.added_loads, 0u);
    ASSERT_EQ(recorder.stages, std::vector<std::string>{"centre-1"});
    EXPECT_EQ(grids[0].transitions.size(), 8u);
    EXPECT_NEAR(result.worst[0].share, 0, 1e-12);
}

TEST(Refine, SplitsOnlyJustPastHalfTheBound) {
    std::printf("a centre 1.0 off a bound of 2 stays, 1.000001 off splits its cell in both axes\n");
    for (double height : {1.0, 1.000001}) {
        Surface surface = bump_at(3.5, 5.5, {height, 0});
        std::vector<Grid> grids{grid_of(axis(8), axis(8), surface)};
        Recorder recorder{surface, {}, {}};
        auto result = refine(grids, recorder.simulate(), plain_rule(2));
        ASSERT_TRUE(result.ok);
        bool split = height > 1.0;
        EXPECT_EQ(result.added_transitions, split ? 1u : 0u) << height;
        EXPECT_EQ(result.added_loads, split ? 1u : 0u) << height;
        if (!split) {
            EXPECT_DOUBLE_EQ(result.worst[0].share, 0.5);
            continue;
        }

        // A 9 by 9 grid: 16 new points, the centre itself kept from its check
        EXPECT_EQ(grids[0].transitions, (std::vector<double>{1, 2, 3, 3.5, 4, 5, 6, 7, 8}));
        EXPECT_EQ(grids[0].loads, (std::vector<double>{1, 2, 3, 4, 5, 5.5, 6, 7, 8}));
        EXPECT_EQ(result.added_points, 16u);
        EXPECT_DOUBLE_EQ(grids[0].at(3.5, 5.5).delay, 10 + height);

        // 13 cells were split, so 28 new cells are checked in the second round
        ASSERT_EQ(recorder.stages, (std::vector<std::string>{"centre-1", "grid-2", "centre-2"}));
        EXPECT_EQ(recorder.queries[1].size(), 16u);
        EXPECT_EQ(recorder.queries[2].size(), 28u);
        EXPECT_EQ(result.centres, 77u);

        // The bump now lies on a corner of four cells, a quarter of it in their means
        EXPECT_NEAR(result.worst[0].share, height / 4 / 2, 1e-12);
        EXPECT_TRUE(result.worst[0].delay_worse);
    }
}

TEST(Refine, FullBoundJudgedOnTheLastRound) {
    std::printf("with no split allowed, a centre 2.0 off a bound of 2 meets it and 2.000001 does not\n");
    for (double height : {2.0, 2.000001}) {
        Surface surface = bump_at(1.5, 1.5, {0, height});
        std::vector<Grid> grids{grid_of(axis(3), axis(3), surface)};
        Recorder recorder{surface, {}, {}};
        auto result = refine(grids, recorder.simulate(), plain_rule(0));
        ASSERT_TRUE(result.ok);
        EXPECT_EQ(result.added_points, 0u);
        EXPECT_EQ(meets_bound(result.worst[0]), height == 2.0) << height;
        EXPECT_FALSE(result.worst[0].delay_worse);
        EXPECT_DOUBLE_EQ(result.worst[0].transition_low, 1);
        EXPECT_DOUBLE_EQ(result.worst[0].load_high, 2);
    }
}

TEST(Refine, RelativeBoundAboveFortyAndAbsoluteBelow) {
    std::printf("5%% of 100 is 5, and 5%% of 20 is below the floor of 2\n");
    Rule rule = plain_rule(0);
    EXPECT_DOUBLE_EQ(bound(100, rule), 5);
    EXPECT_DOUBLE_EQ(bound(-100, rule), 5);
    EXPECT_DOUBLE_EQ(bound(20, rule), 2);
    EXPECT_DOUBLE_EQ(miss_share({100, 20}, {105, 20}, rule), 1);
    EXPECT_DOUBLE_EQ(miss_share({100, 20}, {100, 21}, rule), 0.5);
}

TEST(Refine, WorstCellAndWorstFigureInEitherOrder) {
    std::printf("two bumps of 3 and 6 in either cell, and in either figure\n");
    for (bool larger_first : {true, false}) {
        double first = larger_first ? 6 : 3, second = larger_first ? 3 : 6;
        Surface surface = [=](double t, double c) {
            if (t == 1.5 && c == 1.5) return Entry{10 + first, 10};
            if (t == 2.5 && c == 2.5) return Entry{10, 10 + second};
            return Entry{10, 10};
        };
        std::vector<Grid> grids{grid_of(axis(3), axis(3), surface)};
        Recorder recorder{surface, {}, {}};
        auto result = refine(grids, recorder.simulate(), plain_rule(0));
        ASSERT_TRUE(result.ok);
        EXPECT_DOUBLE_EQ(result.worst[0].share, 3);
        EXPECT_DOUBLE_EQ(result.worst[0].transition_low, larger_first ? 1 : 2);
        EXPECT_EQ(result.worst[0].delay_worse, larger_first);
        EXPECT_DOUBLE_EQ(miss_share({10, 10}, {10 + first, 10 + second}, plain_rule(0)), 3);
    }
}

TEST(Refine, GridsAreKeptApart) {
    std::printf("a bump in the second grid splits only the second grid\n");
    Surface flat = [](double, double) { return Entry{10, 10}; };
    Surface bumped = bump_at(1.5, 2.5, {3, 0});
    std::vector<Grid> grids{grid_of(axis(3), axis(3), flat), grid_of(axis(3), axis(3), bumped)};
    Simulate simulate = [&](const std::string&, const std::vector<Query>& asked, std::vector<Entry>& entries) {
        entries.clear();
        for (const auto& query : asked)
            entries.push_back((query.grid == 1 ? bumped : flat)(query.transition, query.load));
        return true;
    };
    auto result = refine(grids, simulate, plain_rule(2));
    ASSERT_TRUE(result.ok);
    EXPECT_EQ(grids[0].transitions.size(), 3u);
    EXPECT_EQ(grids[1].transitions, (std::vector<double>{1, 1.5, 2, 3}));
    EXPECT_EQ(grids[1].loads, (std::vector<double>{1, 2, 2.5, 3}));
    EXPECT_DOUBLE_EQ(result.worst[0].share, 0);
}

TEST(Refine, StopsAfterItsSplits) {
    std::printf("a surface curved everywhere is split twice and judged on a third round\n");
    Surface surface = [](double t, double c) { return Entry{10 + 40 * t * t, 10 + c}; };
    std::vector<Grid> grids{grid_of({0, 1}, {0, 1}, surface)};
    Recorder recorder{surface, {}, {}};
    auto result = refine(grids, recorder.simulate(), plain_rule(2));
    ASSERT_TRUE(result.ok);
    EXPECT_EQ(recorder.stages, (std::vector<std::string>{"centre-1", "grid-2", "centre-2", "grid-3", "centre-3"}));
    EXPECT_EQ(grids[0].transitions, (std::vector<double>{0, 0.25, 0.5, 0.75, 1}));
    // Every quarter of the parabola misses 40 * 0.125^2 = 0.625 at its centre; the floor of 2 binds below 40
    EXPECT_DOUBLE_EQ(result.worst[0].share, 0.3125);
    EXPECT_DOUBLE_EQ(result.worst[0].transition_low, 0);
    EXPECT_TRUE(meets_bound(result.worst[0]));
}

TEST(Refine, RefusesBadGridsAndFailedRuns) {
    std::printf("a missing entry, an index out of order, a failed stage, a short stage and a NaN\n");
    Surface flat = [](double, double) { return Entry{10, 10}; };
    Recorder recorder{flat, {}, {}};

    std::vector<Grid> missing{grid_of(axis(3), axis(3), flat)};
    missing[0].entries.erase({2, 2});
    EXPECT_THROW(refine(missing, recorder.simulate(), plain_rule(2)), std::runtime_error);

    std::vector<Grid> unordered{grid_of({1, 3, 2}, axis(3), flat)};
    EXPECT_THROW(refine(unordered, recorder.simulate(), plain_rule(2)), std::runtime_error);

    std::vector<Grid> single{grid_of({1}, axis(3), flat)};
    EXPECT_THROW(refine(single, recorder.simulate(), plain_rule(2)), std::runtime_error);

    std::vector<Grid> grids{grid_of(axis(3), axis(3), flat)};
    Simulate failing = [](const std::string&, const std::vector<Query>&, std::vector<Entry>&) { return false; };
    EXPECT_FALSE(refine(grids, failing, plain_rule(2)).ok);

    Simulate short_stage = [](const std::string&, const std::vector<Query>& asked, std::vector<Entry>& entries) {
        entries.assign(asked.size() - 1, Entry{10, 10});
        return true;
    };
    EXPECT_THROW(refine(grids, short_stage, plain_rule(2)), std::runtime_error);

    Simulate not_a_number = [](const std::string&, const std::vector<Query>& asked, std::vector<Entry>& entries) {
        entries.assign(asked.size(), Entry{std::numeric_limits<double>::quiet_NaN(), 10});
        return true;
    };
    EXPECT_THROW(refine(grids, not_a_number, plain_rule(2)), std::runtime_error);

    Rule no_share = plain_rule(2);
    no_share.split_share = 0;
    EXPECT_THROW(refine(grids, recorder.simulate(), no_share), std::runtime_error);
}
