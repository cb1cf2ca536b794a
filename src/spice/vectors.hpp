// ngspice vector files
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace kept::spice {

// Columns of a file that `wrdata` writes under wr_singlescale and wr_vecnames
struct Vectors {
    std::string path;
    std::vector<std::string> names;           // header names after time, as written
    std::vector<double> time;
    std::vector<std::vector<double>> values;  // values[column][row], columns in the order of names

    // A column by name, with case ignored because ngspice lowercases what it writes; "time" gives the scale
    const std::vector<double>& column(const std::string& name) const;
};

// Read a vector file strictly. Every fault is a std::runtime_error that begins "PATH:LINE: ".
Vectors read_vectors(const std::string& path);

enum class Direction { rising, falling };
enum class Which { first, last };

// Time at which values cross level, as `meas tran X when v(n)=LEVEL rise=1|last td=AFTER` (or fall=)
// gives it, or nothing where that measure fails.
//
// Samples before `after` are dropped. The side of the level is taken from the second kept sample on, and
// a sample exactly on the level counts as having crossed from the side it came from, so touching the
// level gives a rise and a fall at the same time point. An interval whose two samples both sit on the
// level has no time, and choosing it gives nothing, as ngspice's measure fails there. A rise between the
// first two kept samples counts only for Which::first, and is then interpolated on its own interval,
// where ngspice extrapolates the following one.
std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& values, double level,
                               Direction direction, Which which, double after);

}  // namespace kept::spice
