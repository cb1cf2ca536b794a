// Denominator coefficients of a sink in an RLC tree
#pragma once

#include "moments/line.hpp"
#include "net/net.hpp"

#include <string>
#include <unordered_map>
#include <vector>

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

// The main path to a node and what the delay model's domain needs of it
struct PathMoments {
    Coefficients coefficients;
    double resistive_b2 = 0;   // b2 with every inductance taken out
    double lumped_b2 = 0;      // what lumping adds to b2, as lumping_b2 gives it
    double flight_time = 0;    // sum of sqrt(L C) over the path's edges
};

// The main paths to several nodes, from one walk of the tree
std::vector<PathMoments> main_paths(const net::Net& net, const std::vector<std::string>& nodes, Segment model,
                                    int segments);

// What lumping the off-path subtrees adds to the sink's b2, for distributed edges: the sum over
// the path nodes k of the resistance from the source to k times, over every edge e of the
// subtrees that leave the path at k, R_e (C_d^2 + C_d C_e + C_e^2 / 3), with C_d the capacitance
// below e. Off-path inductance first reaches the admittance at s^3, so it adds nothing here.
double lumping_b2(const net::Net& net, const std::string& sink_node);

// The whole network with every edge cut into its ladder. Circuit node 0 is the source node, and each node k is fed
// by one series branch r[k] + s l[k] from node feeder[k], which is -1 for the branch R_S + s L_S from the ideal
// source. Every feeder has a lower number than the node it feeds, so the nodes run source first.
struct Circuit {
    std::vector<int> feeder;
    std::vector<double> r;
    std::vector<double> l;
    std::vector<double> c;                        // shunt capacitance at the node, sink loads included
    std::unordered_map<std::string, int> node;    // circuit node of each node of the net
};

// Cut every edge of the net into its ladder, the sink loads at their nodes
Circuit whole_circuit(const net::Net& net, Segment model, int segments);

// Whole network, off-path R and L kept, at every sink of the net in its order. Two walks give the downstream
// capacitance and the first moments, and two more with the first moments as weights give the second.
std::vector<Coefficients> whole_network(const net::Net& net, Segment model, int segments);

// The same at one node of the net
Coefficients whole_network(const net::Net& net, const std::string& node, Segment model, int segments);

}  // namespace kept::moments
