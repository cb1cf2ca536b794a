// The stage model against transistor-level decks of the tests' own
#include "liberty/reader.hpp"
#include "stage/drive_file.hpp"
#include "stage/evaluate.hpp"
#include "stage/stage_run.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>

namespace {

using kept::test::read_text;
using kept::test::run_deck;
using kept::test::source;

const double femto = 1e-15, pico = 1e-12;

// 5% or 2 ps, whichever is larger
double bound(double reference) { return std::max(0.05 * std::abs(reference), 2 * pico); }

}  // namespace

// buf_8 A rising into a table load and a load between them at an index transition, and into case R2's pi load
TEST(StageSpice, Buf8LumpedLoadsAndThePiLoadOfCaseR2) {
    auto library = kept::liberty::read_library_file(source("build/lib/kept_hd__tt_025C_1v80.lib"));
    std::string drive_path = source("build/drive/kept_hd__tt_025C_1v80.drive");
    auto tables = kept::stage::read_drive(read_text(drive_path), drive_path);
    ASSERT_EQ(library.header.slew_lower_threshold_pct_rise, 20);
    ASSERT_EQ(library.header.slew_upper_threshold_pct_rise, 80);
    ASSERT_EQ(library.header.output_threshold_pct_rise, 50);
    ASSERT_EQ(library.header.slew_derate_from_library, 1);
    const auto& table = kept::stage::find_drive(tables, "sky130_fd_sc_hd__buf_8", "A", "", true);

    // Take the index transition near 86 ps, a drive load, and a load between two of them
    std::size_t index = 0;
    for (std::size_t run = 0; run < table.transitions.size(); ++run)
        if (std::abs(table.transitions[run].transition - 86 * pico) < std::abs(table.transitions[index].transition - 86 * pico))
            index = run;
    const auto& curves = table.transitions[index];
    ASSERT_GE(curves.loads.size(), 14u);
    double index_transition = curves.transition, table_load = curves.loads[12];
    double between_load = std::sqrt(curves.loads[13] * curves.loads[14]);
    ASSERT_TRUE(std::none_of(curves.loads.begin(), curves.loads.end(),
                             [&](double load) { return std::abs(load / between_load - 1) < 1e-3; }));

    // Run the deck of the test: ramps of 20% to 80% over 0.6 of the swing
    std::cout << "  running ngspice at " << index_transition / pico << " ps into " << table_load / femto << " and "
              << between_load / femto << " fF, and at 86 ps into C1 30 fF, R 447 ohm, C2 150 fF" << std::endl;
    auto measures = run_deck("buf_8_stage", {{"RAMP_INDEX", index_transition / 0.6},
                                             {"RAMP_PI", 86 * pico / 0.6},
                                             {"TABLE_LOAD", table_load},
                                             {"BETWEEN_LOAD", between_load},
                                             {"STOP", 3e-9}});
    for (const char* name : {"delay_table", "slew_table", "delay_between", "slew_between", "delay_pi", "slew_pi"})
        ASSERT_EQ(measures.count(name), 1u) << name;

    // Hold the lumped stages to 0.5% and the pi load to 5% or 2 ps
    struct Case {
        const char* name;
        double transition;
        kept::stage::PiLoad load;
        double bound_share;
    };
    const Case cases[] = {{"table", index_transition, {table_load, 0, 0}, 0.005},
                          {"between", index_transition, {between_load, 0, 0}, 0.005},
                          {"pi", 86 * pico, {30 * femto, 447, 150 * femto}, 0}};
    for (const auto& item : cases) {
        kept::stage::StageQuery query{"buf_8", "A", "", true, item.transition, item.load, kept::stage::default_steps};
        auto figures = kept::stage::evaluate(library, tables, query);
        double delay = measures[std::string("delay_") + item.name], slew = measures[std::string("slew_") + item.name];
        std::cout << "  " << item.name << ": stage delay " << figures.model.delay / pico << " ps against " << delay / pico
                  << " ps, pin transition " << figures.model.transition / pico << " ps against " << slew / pico
                  << " ps; total capacitance " << figures.lumped.delay / pico << " and "
                  << figures.lumped.transition / pico << " ps, effective capacitance " << figures.effective.delay / pico
                  << " and " << figures.effective.transition / pico << " ps" << std::endl;
        if (item.bound_share > 0) {
            EXPECT_NEAR(figures.model.delay, delay, item.bound_share * delay) << item.name;
            EXPECT_NEAR(figures.model.transition, slew, item.bound_share * slew) << item.name;
        } else {
            EXPECT_NEAR(figures.model.delay, delay, bound(delay)) << item.name;
            EXPECT_NEAR(figures.model.transition, slew, bound(slew)) << item.name;
        }
    }
}

// Every table against its own curves: a lumped load at a drive load follows that load's run
TEST(StageSelf, EveryTableFollowsItsOwnCurves) {
    auto library = kept::liberty::read_library_file(source("build/lib/kept_hd__tt_025C_1v80.lib"));
    std::string drive_path = source("build/drive/kept_hd__tt_025C_1v80.drive");
    auto tables = kept::stage::read_drive(read_text(drive_path), drive_path);
    ASSERT_EQ(tables.size(), 46u);
    auto crossing = [](const kept::stage::DriveCurves& curves, std::size_t load, double level) {
        const auto& levels = curves.levels;
        std::size_t above = std::upper_bound(levels.begin(), levels.end(), level) - levels.begin();
        double fraction = (level - levels[above - 1]) / (levels[above] - levels[above - 1]);
        return curves.times[load][above - 1] + fraction * (curves.times[load][above] - curves.times[load][above - 1]);
    };
    double worst_delay = 0, worst_transition = 0;
    std::string worst_delay_where, worst_transition_where;
    std::size_t runs = 0;
    for (const auto& table : tables) {
        auto levels = kept::stage::output_levels(library.header, table.output_rises);
        for (const auto& curves : table.transitions)
            for (std::size_t load : {0u, 1u, 9u, 15u, 21u}) {
                auto result = kept::stage::stage(table, curves.transition, {curves.loads[load], 0, 0}, levels,
                                                 kept::stage::default_steps, "self");
                double delay = crossing(curves, load, levels.delay);
                double transition = crossing(curves, load, levels.second) - crossing(curves, load, levels.first);
                double delay_miss = std::abs(result.delay - delay) / std::max(0.005 * std::abs(delay), 0.5 * pico);
                double transition_miss = std::abs(result.transition - transition) / std::max(0.005 * transition, 0.5 * pico);
                std::string where = table.cell + " " + table.related_pin + " " + table.when + " " +
                                    (table.output_rises ? "rise" : "fall") + " at " +
                                    std::to_string(curves.transition / pico) + " ps into load " + std::to_string(load);
                if (delay_miss > worst_delay) worst_delay = delay_miss, worst_delay_where = where;
                if (transition_miss > worst_transition) worst_transition = transition_miss, worst_transition_where = where;
                ++runs;
            }
    }
    std::cout << "  " << runs << " stages: worst delay " << worst_delay << " of 0.5% or 0.5 ps (" << worst_delay_where
              << "), worst transition " << worst_transition << " (" << worst_transition_where << ")" << std::endl;
    EXPECT_LE(worst_delay, 1.0);
    EXPECT_LE(worst_transition, 1.0);
}
