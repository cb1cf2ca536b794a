// Table and fit tests
#include "fit/table.hpp"

#include <gtest/gtest.h>

#include <cmath>

using kept::fit::Table;

namespace {

// Eight corners that all differ, with cross terms so that only a trilinear
// interpolation gets the points in between right
double corner_function(double x, double y, double z) {
    return 1 + 2 * x + 3 * y + 5 * z + 7 * x * y + 11 * y * z + 13 * x * z + 17 * x * y * z;
}

Table small_table() {
    std::vector<std::vector<double>> axes{{0, 1, 3}, {0, 2}, {-1, 0, 4}};
    std::vector<double> values;
    for (double x : axes[0])
        for (double y : axes[1])
            for (double z : axes[2]) values.push_back(corner_function(x, y, z));
    return Table({"x", "y", "z"}, axes, values);
}

}  // namespace

TEST(FitTable, InterpolatesOffTheGridInEveryAxis) {
    auto table = small_table();
    // Inside a cell the trilinear form of a function that is linear in each axis is exact
    EXPECT_NEAR(table.lookup({0.25, 0.5, -0.5}), corner_function(0.25, 0.5, -0.5), 1e-12);
    EXPECT_NEAR(table.lookup({0.7, 1.9, -0.1}), corner_function(0.7, 1.9, -0.1), 1e-12);
}

TEST(FitTable, InterpolatesInTheLastIntervalOfEachAxis) {
    auto table = small_table();
    EXPECT_NEAR(table.lookup({2.5, 0.5, -0.5}), corner_function(2.5, 0.5, -0.5), 1e-12);
    EXPECT_NEAR(table.lookup({0.5, 1.5, -0.5}), corner_function(0.5, 1.5, -0.5), 1e-12);
    EXPECT_NEAR(table.lookup({0.5, 0.5, 3.5}), corner_function(0.5, 0.5, 3.5), 1e-12);
    EXPECT_NEAR(table.lookup({3, 2, 4}), corner_function(3, 2, 4), 1e-12);
}

TEST(FitTable, LookupPastAnyAxisFails) {
    auto table = small_table();
    EXPECT_THROW(table.lookup({3.001, 1, 0}), std::out_of_range);
    EXPECT_THROW(table.lookup({-0.001, 1, 0}), std::out_of_range);
    EXPECT_THROW(table.lookup({1, 2.001, 0}), std::out_of_range);
    EXPECT_THROW(table.lookup({1, 1, -1.001}), std::out_of_range);
    EXPECT_THROW(table.lookup({1, 1, 4.001}), std::out_of_range);
    EXPECT_THROW(table.lookup({1, 1, std::nan("")}), std::out_of_range);
    EXPECT_THROW(table.lookup({1, 1}), std::invalid_argument);
}

TEST(FitTable, BadShapesFail) {
    EXPECT_THROW(Table({"x"}, {{0, 1}}, {1, 2, 3}), std::invalid_argument);
    EXPECT_THROW(Table({"x"}, {{1, 0}}, {1, 2}), std::invalid_argument);
    EXPECT_THROW(Table({"x"}, {{0}}, {1}), std::invalid_argument);
}

TEST(FitLeastSquares, RecoversATrilinearFunction) {
    std::vector<std::vector<double>> axes{{0, 2, 4}, {0, 2}, {0, 2, 4, 6}};
    std::vector<std::vector<double>> points;
    std::vector<double> values;
    // Samples at a quarter and three quarters of every interval, all of them
    for (double x = 0.5; x < 4; x += 1)
        for (double y = 0.5; y < 2; y += 1)
            for (double z = 0.5; z < 6; z += 1) {
                points.push_back({x, y, z});
                values.push_back(corner_function(x / 2, y / 2, z / 2));
            }
    auto result = kept::fit::fit_table({"x", "y", "z"}, axes, points, values, 1e6);
    EXPECT_EQ(result.rank, 24u);
    EXPECT_LT(result.worst_residual, 1e-9);
    EXPECT_NEAR(result.table.lookup({4, 2, 6}), corner_function(2, 1, 3), 1e-9);
}

TEST(FitLeastSquares, CheckerboardHalfIsRankDeficient) {
    // Nodes at twice the sample spacing and the parity half of the samples leave null patterns
    std::vector<std::vector<double>> axes{{0, 2, 4, 6}, {0, 2, 4}, {0, 2, 4}};
    std::vector<std::vector<double>> points;
    std::vector<double> values;
    for (int i = 0; i < 6; ++i)
        for (int j = 0; j < 4; ++j)
            for (int k = 0; k < 4; ++k)
                if ((i + j + k) % 2 == 0) {
                    points.push_back({i + 0.5, j + 0.5, k + 0.5});
                    values.push_back(1.0);
                }
    EXPECT_THROW(kept::fit::fit_table({"x", "y", "z"}, axes, points, values, 1e12), std::runtime_error);
}
