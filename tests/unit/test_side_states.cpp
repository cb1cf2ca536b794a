// Side-state groups of the written library against a deck of the test's own
#include "kit/paths.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>


namespace {

using kept::test::run_deck;
using kept::test::source;

const kept::liberty::TimingArc& group(const kept::liberty::Cell& cell, const std::string& related,
                                      const std::string& when) {
    for (const auto& pin : cell.pins)
        for (const auto& arc : pin.timing)
            if (arc.related_pin == related && arc.when == when) return arc;
    throw std::runtime_error(cell.name + " has no group of " + related + " when " + when);
}

// The position of an index value written by the first grid, which refinement keeps
std::size_t position(const std::vector<double>& axis, double value) {
    for (std::size_t index = 0; index < axis.size(); ++index)
        if (std::abs(axis[index] / value - 1) < 1e-6) return index;
    throw std::runtime_error("no index value lies at " + std::to_string(value));
}


const kept::liberty::Cell& library_cell(const kept::liberty::Library& library, const std::string& name) {
    for (const auto& entry : library.cells)
        if (entry.name == name) return entry;
    throw std::runtime_error("the committed library has no " + name);
}

}  // namespace

// inv_1 at a 975.3 ps input into 2.418 fF, where the delay bends between index points
TEST(BetweenPoints, Inv1SlowInputIntoASmallLoad) {
    auto library = kept::liberty::read_library_file(source("lib/kept_hd__tt_025C_1v80.lib"));
    const auto& cell = library_cell(library, "sky130_fd_sc_hd__inv_1");
    ASSERT_EQ(library.header.slew_lower_threshold_pct_rise, 20);
    ASSERT_EQ(library.header.slew_upper_threshold_pct_rise, 80);
    ASSERT_EQ(library.header.slew_derate_from_library, 1);
    const auto& arc = group(cell, "A", "");

    // Run the deck of the test at the point
    const double transition = 975.3e-12, load = 2.418e-15, ramp = transition / 0.6;
    std::cout << "  running ngspice at " << transition * 1e12 << " ps and " << load * 1e15 << " fF" << std::endl;
    auto measures = run_deck("inv_1_slow_input", {{"RAMP", ramp}, {"LOAD", load}, {"STOP", 100e-12 + ramp + 1e-9}});
    ASSERT_EQ(measures.count("delay"), 1u);
    ASSERT_EQ(measures.count("slew"), 1u);

    // Hold both tables to 5% or 2 ps between their points
    double delay = arc.cell_fall.lookup(transition, load);
    double slew = arc.fall_transition.lookup(transition, load);
    std::cout << "  delay: deck " << measures["delay"] * 1e12 << " ps, library " << delay * 1e12
              << " ps; transition: deck " << measures["slew"] * 1e12 << " ps, library " << slew * 1e12 << " ps"
              << std::endl;
    EXPECT_NEAR(delay, measures["delay"], std::max(0.05 * std::abs(measures["delay"]), 2e-12));
    EXPECT_NEAR(slew, measures["slew"], std::max(0.05 * measures["slew"], 2e-12));
}

// a22o_1 A1 falling at one grid point: B1 = 1, B2 = 0 is the slow state, B1 = B2 = 0 the fast one
TEST(SideStates, A22oA1FallingMatchesADeckOfItsOwn) {
    auto library = kept::liberty::read_library_file(source("lib/kept_hd__tt_025C_1v80.lib"));
    const kept::liberty::Cell* cell = nullptr;
    for (const auto& entry : library.cells)
        if (entry.name == "sky130_fd_sc_hd__a22o_1") cell = &entry;
    ASSERT_NE(cell, nullptr) << "the committed library has no a22o_1";

    // The ramp below is 20% to 80% over 0.6 of the full swing
    ASSERT_EQ(library.header.slew_lower_threshold_pct_fall, 20);
    ASSERT_EQ(library.header.slew_upper_threshold_pct_fall, 80);
    ASSERT_EQ(library.header.slew_derate_from_library, 1);
    ASSERT_EQ(library.header.input_threshold_pct_fall, 50);
    ASSERT_EQ(library.header.output_threshold_pct_fall, 50);

    // The fourth transition and the fifth load of the first grid, which both groups keep
    const auto& slow = group(*cell, "A1", "A2&B1&!B2").cell_fall;
    const auto& fast = group(*cell, "A1", "A2&!B1&!B2").cell_fall;
    double transition = 10e-12 * std::pow(150.0, 3.0 / 7.0);
    double load = 0.5e-15 * std::pow(cell->pins.back().max_capacitance / 0.5e-15, 4.0 / 7.0);
    ASSERT_NO_THROW(position(slow.index_1, transition));
    ASSERT_NO_THROW(position(slow.index_2, load));
    const std::size_t row = position(slow.index_1, transition), column = position(slow.index_2, load);
    const std::size_t fast_row = position(fast.index_1, transition), fast_column = position(fast.index_2, load);
    double ramp = transition / 0.6;

    // Fill the deck and run it
    std::cout << "  running ngspice at " << transition * 1e12 << " ps and " << load * 1e15 << " fF" << std::endl;
    auto delays = run_deck("a22o_1_side_states", {{"RAMP", ramp}, {"LOAD", load}, {"STOP", 100e-12 + ramp + 2e-9}});
    ASSERT_EQ(delays.count("delay_b1high"), 1u);
    ASSERT_EQ(delays.count("delay_blow"), 1u);

    // Each group must give its own state's delay
    double table_slow = slow.at(row, column), table_fast = fast.at(fast_row, fast_column);
    std::cout << "  B1=1 B2=0: deck " << delays["delay_b1high"] * 1e12 << " ps, library " << table_slow * 1e12
              << " ps; B1=B2=0: deck " << delays["delay_blow"] * 1e12 << " ps, library " << table_fast * 1e12 << " ps"
              << std::endl;
    EXPECT_NEAR(table_slow, delays["delay_b1high"], 0.01 * delays["delay_b1high"]);
    EXPECT_NEAR(table_fast, delays["delay_blow"], 0.01 * delays["delay_blow"]);
    EXPECT_GT(delays["delay_b1high"], 1.05 * delays["delay_blow"]);
}
