// KEPT Liberty writer
#pragma once

#include <string>

#include "liberty/model.hpp"

namespace kept::liberty {

// Liberty text for the library, in the units its header names. Throws
// std::invalid_argument when the model cannot be written as valid Liberty.
std::string write(const Library& library);

// Write the library to a file; throws std::runtime_error when that fails.
void write_file(const Library& library, const std::string& path);

}  // namespace kept::liberty
