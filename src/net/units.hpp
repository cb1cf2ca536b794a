// Values with SI prefixes and unit words
#pragma once

#include <string>

namespace kept::units {

// A parsed value: SI number, and the text that ngspice gets for it
struct Value {
    double si = 0;
    std::string spice;   // number and SPICE scale suffix, unit word dropped
};

// Parse "2.46pH", "0.176f", "10", "1kohm", "1meg" or, with per_length, "0.015ohm/um".
// The unit word is optional and must match unit (ohm, H, F, s, m, V), case aside.
// With per_length the value is per metre in `si`, and `spice` holds it per um,
// the length unit of the net files (a value without a length word is per um).
// Anything else is an error that names the field.
Value parse(const std::string& text, const std::string& unit, const std::string& field, bool per_length = false);

// Format an SI value with an engineering prefix, e.g. 1.23e-12 s as "1.23 ps"
std::string format(double si, const std::string& unit, int digits = 4);

}  // namespace kept::units
