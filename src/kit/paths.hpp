// Kit file locations
#pragma once

#include <string>

#include "kit/corner.hpp"

namespace kept::kit {

struct Kit {
    std::string root;                          // .../sky130A
    std::string library = "sky130_fd_sc_hd";

    // Throws naming the corner when the kit has no Liberty file for it.
    std::string liberty(const Corner& corner) const;
    std::string spice_netlist() const;
    std::string model_library() const;
    std::string lef() const;
    std::string verilog() const;
    std::string primitives() const;
};

// Pass getenv("PDK_ROOT"). Throws when the variable is unset or empty, or
// when the kit folder or any of the files above is missing.
Kit locate(const char* pdk_root, const std::string& kit_name = "sky130A");

// Prefixes a short cell name (inv_1) with the library name; a name that
// already carries a library prefix (two underscores) is returned unchanged.
std::string full_name(const std::string& short_or_full);

}  // namespace kept::kit
