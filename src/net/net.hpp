// Nets: trees of distributed RLC lines
#pragma once

#include <string>
#include <vector>

namespace kept::net {

// A distributed line between two nodes. Totals are SI; the texts are what
// ngspice gets for the per-um values and the length in um.
struct Edge {
    std::string name;
    std::string from;
    std::string to;
    double length = 0;   // m
    double r = 0;        // ohm, whole edge
    double l = 0;        // H
    double c = 0;        // F
    std::string r_per_um_text;
    std::string l_per_um_text;
    std::string c_per_um_text;
    std::string length_um_text;
};

struct Sink {
    std::string node;
    double load = 0;          // F
    std::string load_text;    // for ngspice
    std::string pin;          // cell pin (CELL/PIN) whose capacitance is the load, or empty
};

struct Source {
    std::string node;
    double rs = 0;            // ohm
    double ls = 0;            // H
    std::string rs_text;
    std::string ls_text;
    double ramp = 0;          // full ramp time in s, 0 for a step
};

struct Net {
    std::string file;
    std::string name;
    std::string note;
    Source source;
    std::vector<std::string> nodes;   // in order of first appearance, source first
    std::vector<Edge> edges;          // in file order
    std::vector<Sink> sinks;          // in file order
};

}  // namespace kept::net
