// KEPT's figures at every sink of a net
#pragma once

#include "moments/line.hpp"
#include "moments/tree.hpp"
#include "net/net.hpp"
#include "poles/model.hpp"

#include <optional>
#include <vector>

namespace kept::poles {

// The output whose table serves an output threshold, if any
std::optional<Output> output_at(double level, const Levels& levels);

struct SinkFigures {
    Path path;                       // main path, the off-path subtrees lumped
    double core = 0;                 // exact two-pole delay to the threshold
    std::optional<Figure> delay;     // KEPT's delay, where a table serves the threshold
    Figure transition;               // KEPT's transition
    moments::Coefficients whole;     // whole network, off-path R and L kept
    double whole_delay = 0;          // exact two-pole delay of the whole network, NaN where its b2 is not positive
};

// Every sink in file order, each edge cut into the given segments of the model, for the net's own ramp
std::vector<SinkFigures> net_figures(const net::Net& net, moments::Segment model, int segments, double level,
                                     const DelayModel& delay_model, const Levels& levels);

}  // namespace kept::poles
