// Table baselines for a pi load
#pragma once

#include "liberty/model.hpp"
#include "stage/stage.hpp"

#include <string>

namespace kept::stage {

// Iterations of the effective capacitance, and how closely the last one must agree with the one before
constexpr int effective_capacitance_iterations = 30;
constexpr double effective_capacitance_tolerance = 1e-6;

// The load capacitance a baseline looks up, with the table's delay and transition there
struct TableFigures {
    double capacitance = 0;   // F
    double delay = 0;         // s
    double transition = 0;    // s
};

// Look up the delay and transition tables at the pi load's total capacitance C1 + C2
TableFigures lumped_baseline(const liberty::Table& delay_table, const liberty::Table& transition_table,
                             double transition, const PiLoad& load, const std::string& stage_name);

// Look up the tables at one effective capacitance: the charge that the pi load draws from the table's
// ramp until the delay threshold, over that threshold's share of the swing
TableFigures effective_capacitance(const liberty::Table& delay_table, const liberty::Table& transition_table,
                                   double transition, const PiLoad& load, const Levels& levels,
                                   const std::string& stage_name);

}  // namespace kept::stage
