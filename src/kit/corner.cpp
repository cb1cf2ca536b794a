// Process corner names
#include "kit/corner.hpp"

#include <regex>
#include <stdexcept>

namespace kept::kit {

Corner parse_corner(const std::string& name)
{
    // The temperature carries an n for minus, the voltage a v for the point.
    static const std::regex pattern(R"(^(tt|ss|ff|sf|fs)_(n?)([0-9]{1,3})C_([0-9])v([0-9]{2})$)");
    std::smatch match;
    if (!std::regex_match(name, match, pattern))
        throw std::runtime_error("corner name '" + name +
                                 "' is not of the form tt_025C_1v80 (process, temperature, voltage)");

    Corner corner;
    corner.name = name;
    corner.process = match[1].str();
    corner.temperature = std::stod(match[3].str());
    if (match[2].length() > 0)
        corner.temperature = -corner.temperature;
    corner.voltage = std::stod(match[4].str() + "." + match[5].str());
    return corner;
}

}  // namespace kept::kit
