// File helpers
#pragma once

#include <string>

namespace kept::files {

// Whole file as text; a missing file is an error naming it
std::string read_text(const std::string& path);

// Write through a temporary file and a rename, so that no partial file is ever left
void write_atomically(const std::string& path, const std::string& text);

}  // namespace kept::files
