// Side-input states for timing arcs
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/verilog.hpp"

namespace kept::kit {

struct SideState {
    std::map<std::string, bool> values;
    std::vector<std::string> order;   // pins in port order; empty means name order
};

struct ArcStates {
    std::string input;
    std::string output;
    std::string sense;                // positive_unate, negative_unate or non_unate
    std::vector<SideState> states;
};

// Arcs by output, then input, in port order. Only pairs whose output
// depends on the input are listed. States count up in binary over the
// other inputs, the first in port order being the most significant bit.
std::vector<ArcStates> sensitize(const CellView& cell);

// Liberty when condition (!B1&B2), empty when there are no side inputs
std::string when_text(const SideState& state);

// SDF COND text for the same state, written like the kit's specify
// conditions (!B1&B2), empty when there are no side inputs
std::string sdf_cond_text(const SideState& state);

}  // namespace kept::kit
