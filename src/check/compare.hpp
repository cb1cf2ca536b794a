// Liberty table comparison
#pragma once

#include "liberty/model.hpp"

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

}  // namespace kept::check
