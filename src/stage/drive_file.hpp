// Driver current table files
#pragma once

#include "stage/stage.hpp"

#include <string>
#include <vector>

namespace kept::stage {

// Text of the tables, with the comment lines first
std::string write_drive(const std::vector<DriveTable>& tables, const std::vector<std::string>& comments);

// Tables from a file's text; errors throw std::runtime_error as SOURCE:LINE: message
std::vector<DriveTable> read_drive(const std::string& text, const std::string& source);

// The table of one timing group and output edge, or an error that names what is missing
const DriveTable& find_drive(const std::vector<DriveTable>& tables, const std::string& cell,
                             const std::string& related_pin, const std::string& when, bool output_rises);

}  // namespace kept::stage
