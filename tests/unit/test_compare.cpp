// Liberty comparison tests
#include "check/compare.hpp"

#include <gtest/gtest.h>

using namespace kept;

namespace {

liberty::Library library(double corner_delay, double corner_transition) {
    liberty::Table delay{{1e-11, 1e-10}, {1e-15, 1e-14}, {1e-11, 2e-11, 3e-11, corner_delay}};
    liberty::Table transition{{1e-11, 1e-10}, {1e-15, 1e-14}, {5e-12, 6e-12, 7e-12, corner_transition}};
    liberty::TimingArc arc{"A", "negative_unate", "", "", delay, delay, transition, transition};
    liberty::Pin output;
    output.name = "Y";
    output.direction = "output";
    output.timing = {arc};
    liberty::Cell cell;
    cell.name = "inv";
    cell.pins = {output};
    liberty::Library result;
    result.name = "lib";
    result.cells = {cell};
    return result;
}

}  // namespace

TEST(Compare, FindsTheLargestDifferenceInEitherOrder) {
    auto base = library(4e-11, 8e-12);
    auto moved = library(4.1e-11, 8e-12);
    auto forward = check::compare(base, moved);
    EXPECT_EQ(forward.entries, 16u);
    EXPECT_NEAR(forward.delay.relative, 0.025, 1e-12);
    EXPECT_NE(forward.delay.where.find("[1,1]"), std::string::npos);
    EXPECT_NEAR(forward.transition.relative, 0, 1e-15);
    auto backward = check::compare(moved, base);
    EXPECT_NEAR(backward.delay.relative, 0.1e-11 / 4.1e-11, 1e-12);

    auto slew = check::compare(base, library(4e-11, 8.8e-12));
    EXPECT_NEAR(slew.transition.relative, 0.1, 1e-12);
    EXPECT_NEAR(slew.delay.relative, 0, 1e-15);
}

TEST(Compare, MismatchedLibrariesFail) {
    auto base = library(4e-11, 8e-12);
    auto other = base;
    other.cells[0].pins[0].timing[0].cell_rise.index_2[1] = 2e-14;
    EXPECT_THROW(check::compare(base, other), std::runtime_error);
    other = base;
    other.cells[0].name = "buf";
    EXPECT_THROW(check::compare(base, other), std::runtime_error);
    other = base;
    other.cells[0].pins[0].timing[0].cell_fall.values[0] = 0;
    EXPECT_THROW(check::compare(other, base), std::runtime_error);
}
