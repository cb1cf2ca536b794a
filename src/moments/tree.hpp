// Denominator coefficients of a sink in an RLC tree
#pragma once

#include "moments/line.hpp"
#include "net/net.hpp"

#include <string>

namespace kept::moments {

// Lumped model of one of the n pieces of an edge
//   l:  series R/n + L/n, then C/n at the far node
//   t:  R/2n + L/2n, C/n at the middle, R/2n + L/2n
//   pi: C/2n, series R/n + L/n, C/2n
enum class Segment { l, t, pi };

// "L", "T" or "pi" in any case
Segment parse_segment(const std::string& name);

// Ladder along the path from the source to sink_node, each off-path subtree
// lumped as its total capacitance at the node where it leaves the path
Coefficients main_path(const net::Net& net, const std::string& sink_node, Segment model, int segments);

// What lumping the off-path subtrees adds to the sink's b2, for distributed edges: the sum over
// the path nodes k of the resistance from the source to k times, over every edge e of the
// subtrees that leave the path at k, R_e (C_d^2 + C_d C_e + C_e^2 / 3), with C_d the capacitance
// below e. Off-path inductance first reaches the admittance at s^3, so it adds nothing here.
double lumping_b2(const net::Net& net, const std::string& sink_node);

// Whole network, every edge as a ladder, off-path R and L kept; moments from
// the dense MNA matrices, so meant for small trees
Coefficients state_space(const net::Net& net, const std::string& sink_node, Segment model, int segments);

}  // namespace kept::moments
