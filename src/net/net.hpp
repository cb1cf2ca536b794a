// Nets: trees of distributed RLC lines
#pragma once

#include <optional>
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

// A driver cell in one timing group, with its input edge and transition. A driven net's source is its pin, with
// R_S = 0 and L_S = 0, because the pin waveform already holds the driver's resistance.
struct Driver {
    std::string node;
    std::string cell;             // full name
    std::string pin;              // the switching input
    std::string when;             // the timing group's when, empty for an arc of one group
    bool input_rises = true;
    bool output_rises = true;     // by the timing group's sense
    double transition = 0;        // Liberty transition at the input, s
    std::string transition_text;  // for ngspice
};

struct Net {
    std::string file;
    std::string name;
    std::string note;
    Source source;
    std::optional<Driver> driver;
    std::vector<std::string> nodes;   // in order of first appearance, source first
    std::vector<Edge> edges;          // in file order
    std::vector<Sink> sinks;          // in file order
};

}  // namespace kept::net
