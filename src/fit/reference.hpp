// ngspice references of the grid and the draw
#pragma once

#include "fit/grid.hpp"
#include "net/net.hpp"
#include "poles/model.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace kept::fit {

struct ReferenceSettings {
    std::string ladder_template = "spice/ideal_ladder.sp.in";
    std::string tree_template = "spice/tree_ladder.sp.in";
    int segments = 200;        // pi segments of a line
    int tree_segments = 50;    // pi segments an edge of a drawn tree
    int steps = 2000;          // transient steps a ramp
    int step_steps = 32000;    // transient steps a step input, whose far end climbs in stairs
    std::string options;       // .option line of the ladder decks, empty for ngspice's defaults
    spice::Options run;
};

// A sample with its ngspice figures; a failed point keeps its reason and no figure
struct Measured {
    Sample sample;
    bool ok = false;
    std::string reason;
    std::map<poles::Output, double> reference;
};

// The thresholds that the decks measure
spice::Crossings crossings(const poles::Levels& levels);

// A sweep of spice/ideal_ladder.sp.in: a line of pi segments whose deck takes rpu, lpu, cpu, length, rs, ls, ct,
// ramp, step and stop a point, measured at the library's thresholds and at 90%
spice::Sweep ladder_sweep(const std::string& name, const std::string& deck_template, int segments,
                          const std::string& options, double start_time, const poles::Levels& levels);

// The run window: the ramp, then ten b1 and four ringing periods
double window(const Sample& sample, const poles::Levels& levels);

// Lines (grid and drawn) on one ladder sweep, each drawn tree on a sweep of its own
std::vector<Measured> measure(const std::vector<Sample>& samples, const std::vector<net::Net>& draw,
                              const ReferenceSettings& settings, const poles::Levels& levels);

}  // namespace kept::fit
