// Cell functions from the Verilog models
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/expression.hpp"

namespace kept::kit {

struct CellView {
    std::string name;
    std::vector<std::string> inputs;                 // port order, no supply pins
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;    // output -> Liberty expression
};

// Reads the functional model without power pins (FUNCTIONAL defined,
// USE_POWER_PINS not) and derives each output's function from its gate
// primitives and combinational UDPs.
CellView read_cell(const std::string& verilog_path, const std::string& primitives_path,
                   const std::string& cell);

}  // namespace kept::kit
