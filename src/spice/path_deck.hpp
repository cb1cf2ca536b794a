// Timed paths at transistor level
#pragma once

#include "design/design.hpp"
#include "kit/corner.hpp"
#include "kit/paths.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

#include <string>
#include <vector>

namespace kept::spice {

struct PathSpec {
    std::string name;
    std::string from;                    // input port
    std::string to;                      // output port
    std::vector<std::string> through;    // every instance pin along the path, in order
};

struct PathSettings {
    std::string deck_template = "spice/path.sp.in";
    int segments = 32;                   // pi segments an edge, as in the driven-net deck
    int steps = 2000;                    // most steps over the run, from the convergence run
    double stop = 0;                     // end of the run, s
    Options run;
};

// What the transistor run of one path and start edge measured, times from the start's input threshold
struct PathMeasures {
    bool ok = false;
    std::string reason;
    double delay = 0;                    // to the end port's threshold
    std::vector<double> arrivals;        // at every through pin
};

struct PathRun {
    std::vector<PathMeasures> paths;     // path by path, each rise then fall
    Outcome outcome;
};

// The whole design with every path start rising, and again falling, in two circuits that run side by side, the
// constants on their rails, every net a ladder of pi segments with R, L and C and every output port loaded
PathRun run_paths(const std::string& name, const design::Design& design, const std::vector<PathSpec>& paths,
                  const liberty::Library& library, const kit::Kit& kit, const kit::Corner& corner,
                  const PathSettings& settings);

}  // namespace kept::spice
