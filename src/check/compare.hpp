// Liberty table comparison
#pragma once

#include "liberty/model.hpp"
#include "stage/stage.hpp"

#include <string>

namespace kept::check {

struct Difference {
    std::string where;       // cell, arc, table and entry
    double reference = 0;
    double value = 0;
    double relative = 0;     // |value - reference| / |reference|
};

struct Comparison {
    std::size_t entries = 0;
    Difference delay;        // largest relative difference of cell_rise and cell_fall
    Difference transition;   // of rise_transition and fall_transition
};

// Both libraries must hold the same cells, arcs and indices
Comparison compare(const liberty::Library& reference, const liberty::Library& other);

// Driver current tables with the same groups, transitions, loads and levels: each curve's crossing of the delay
// level and its time between the slew levels, and each group's fitted C_out
struct DriveComparison {
    std::size_t curves = 0;
    Difference delay;
    Difference transition;
    Difference c_out;
    double delay_absolute = 0;        // largest change of a delay, s
    double transition_absolute = 0;   // and of a transition
};
DriveComparison compare_drive(const std::vector<stage::DriveTable>& reference, const std::vector<stage::DriveTable>& other,
                              const stage::Levels& rising, const stage::Levels& falling);

}  // namespace kept::check
