// Liberty comparison tests
#include "check/compare.hpp"

#include <gtest/gtest.h>

#include <cstdio>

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

namespace {

// One table of two loads whose crossings of the levels 0.1, 0.2, 0.5, 0.8 and 0.9 follow the given times
stage::DriveTable drive_table(double delay_light, double delay_heavy, double c_out) {
    stage::DriveTable table;
    table.cell = "inv";
    table.related_pin = "A";
    table.output_rises = true;
    table.c_out = c_out;
    stage::DriveCurves curves;
    curves.transition = 1e-10;
    curves.loads = {1e-15, 1e-14};
    curves.levels = {0.1, 0.2, 0.5, 0.8, 0.9};
    for (double delay : {delay_light, delay_heavy})
        curves.times.push_back({delay - 20e-12, delay - 10e-12, delay, delay + 10e-12, delay + 20e-12});
    table.transitions = {curves};
    return table;
}

const stage::Levels sky130{0.5, 0.2, 0.8, 1};

}  // namespace

TEST(CompareDrive, FindsTheLargestCurveDifferenceInEitherOrder) {
    std::printf("the heavy curve's delay moves 2%%, the light one's 1%%, and C_out 0.5%%\n");
    std::vector<stage::DriveTable> base{drive_table(50e-12, 100e-12, 2e-15)};
    std::vector<stage::DriveTable> moved{drive_table(50.5e-12, 102e-12, 2.01e-15)};
    for (bool swapped : {false, true}) {
        auto result = swapped ? check::compare_drive(moved, base, sky130, sky130) : check::compare_drive(base, moved, sky130, sky130);
        EXPECT_EQ(result.curves, 2u);
        EXPECT_NEAR(result.delay.relative, swapped ? 2.0 / 102 : 0.02, 1e-12);
        EXPECT_NE(result.delay.where.find("load 2"), std::string::npos) << result.delay.where;
        EXPECT_NEAR(result.transition.relative, 0, 1e-9);
        EXPECT_NEAR(result.c_out.relative, swapped ? 0.01 / 2.01 : 0.005, 1e-9);
    }
}

TEST(CompareDrive, MismatchedTablesFail) {
    std::vector<stage::DriveTable> base{drive_table(50e-12, 100e-12, 2e-15)};
    auto other = base;
    other[0].when = "B";
    EXPECT_THROW(check::compare_drive(base, other, sky130, sky130), std::runtime_error);
    other = base;
    other[0].transitions[0].loads[1] = 2e-14;
    EXPECT_THROW(check::compare_drive(base, other, sky130, sky130), std::runtime_error);
    other = base;
    other.push_back(base[0]);
    EXPECT_THROW(check::compare_drive(base, other, sky130, sky130), std::runtime_error);
    other = base;
    other[0].c_out = 0;
    EXPECT_THROW(check::compare_drive(other, base, sky130, sky130), std::runtime_error);
    stage::Levels beyond{0.95, 0.2, 0.8, 1};
    EXPECT_THROW(check::compare_drive(base, base, beyond, beyond), std::runtime_error);
}
