// LEF cell sizes
#pragma once

#include <string>

namespace kept::kit {

// Width times height from the MACRO's SIZE statement, in um^2.
double cell_area(const std::string& lef_path, const std::string& cell);

}  // namespace kept::kit
