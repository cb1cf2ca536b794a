// Table baselines for a pi load
#include "stage/baselines.hpp"

#include "common/strings.hpp"
#include "stage/stage_run.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

namespace kept::stage {

namespace {

std::string text(double value) { return strings::shortest(value); }

TableFigures look_up(const liberty::Table& delay_table, const liberty::Table& transition_table, double transition,
                     double capacitance) {
    return {capacitance, delay_table.lookup(transition, capacitance), transition_table.lookup(transition, capacitance)};
}

}  // namespace

TableFigures lumped_baseline(const liberty::Table& delay_table, const liberty::Table& transition_table,
                             double transition, const PiLoad& load, const std::string& stage_name) {
    check_load(load, stage_name);
    return look_up(delay_table, transition_table, transition, load.c1 + load.c2);
}

TableFigures effective_capacitance(const liberty::Table& delay_table, const liberty::Table& transition_table,
                                   double transition, const PiLoad& load, const Levels& levels,
                                   const std::string& stage_name) {
    const std::string context = "stage " + stage_name;
    check_load(load, stage_name);
    check_levels(levels, 0, 1, stage_name);
    const double total = load.c1 + load.c2;
    const double time_constant = load.r * load.c2;
    if (!(time_constant > 0)) return look_up(delay_table, transition_table, transition, total);

    double capacitance = total;
    double change = 0;
    for (int iteration = 0; iteration < effective_capacitance_iterations; ++iteration) {
        // Time the ramp from its start to the delay threshold
        double slew = transition_table.lookup(transition, capacitance);
        if (!(std::isfinite(slew) && slew > 0))
            throw std::runtime_error(context + ": table transition " + text(slew) + " s at " + text(capacitance) +
                                     " F is not positive");
        double rise = slew * levels.derate / (levels.second - levels.first);
        double z = levels.delay * rise / time_constant;

        // Charge C1 to the threshold and C2 through R by the ramp's closed-form response
        double shielding = -std::expm1(-z) / z;
        double next = load.c1 + load.c2 * (1 - shielding);
        change = std::abs(next - capacitance);
        capacitance = next;
    }
    if (change > effective_capacitance_tolerance * capacitance)
        throw std::runtime_error(context + ": effective capacitance still moved by " + text(change) + " F after " +
                                 std::to_string(effective_capacitance_iterations) + " iterations");
    return look_up(delay_table, transition_table, transition, capacitance);
}

}  // namespace kept::stage
