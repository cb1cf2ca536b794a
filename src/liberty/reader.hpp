// KEPT Liberty reader
#pragma once

#include <string>

#include "liberty/model.hpp"
#include "liberty/parser.hpp"

namespace kept::liberty {

// Read a library with the constructs that write() produces into SI units.
// Errors throw std::runtime_error as SOURCE:LINE: message.
Library read_library(const Group& library, const std::string& source);

// Parse and read a Liberty file in one step.
Library read_library_file(const std::string& path);

}  // namespace kept::liberty
