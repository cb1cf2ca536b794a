// Process corner names
#pragma once

#include <string>

namespace kept::kit {

struct Corner {
    std::string name;         // as in the Liberty file name, e.g. tt_025C_1v80
    std::string process;      // tt, ss, ff, sf or fs
    double temperature = 0;   // degrees C
    double voltage = 0;       // V
};

Corner parse_corner(const std::string& name);

}  // namespace kept::kit
