// Liberty header reader
#pragma once

#include <string>

#include "liberty/model.hpp"
#include "liberty/parser.hpp"

namespace kept::liberty {

// Every header attribute is required; a missing or malformed one throws
// std::runtime_error naming the attribute and the source.
Header read_header(const Group& library, const std::string& source);

// Read the header of a kit Liberty file without parsing any of its cells.
Header read_kit_header(const std::string& path);

// Seconds per unit for a time_unit text such as "1ns" or "10ps"; throws otherwise.
double time_unit_seconds(const std::string& text);

// Farads per unit for a capacitive_load_unit word (ff or pf); throws otherwise.
double capacitance_unit_farads(double value, const std::string& unit);

}  // namespace kept::liberty
