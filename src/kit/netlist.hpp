// SPICE subcircuit ports
#pragma once

#include <string>
#include <vector>

namespace kept::kit {

// Ports of the cell's .subckt statement in the order written, with +
// continuation lines joined and parameters left out.
std::vector<std::string> subckt_ports(const std::string& spice_path, const std::string& cell);

}  // namespace kept::kit
