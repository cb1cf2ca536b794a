// Designs: instances of KEPT's cells joined by nets of lines
#pragma once

#include "liberty/model.hpp"
#include "net/net.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace kept::design {

struct Input {
    std::string port;
    double rise = 0;      // Liberty transition, s
    double fall = 0;
};

struct Constant {
    std::string port;
    int value = 0;
};

struct Output {
    std::string port;
    double load = 0;      // F
};

struct Instance {
    std::string name;
    std::string cell;                           // full name
    std::map<std::string, std::string> pins;    // pin to net
    std::string output;                         // the cell's output pin
};

// A pin or port on a net: an instance's pin, or a port when the instance is empty
struct Terminal {
    std::string instance;
    std::string pin;

    bool port() const { return instance.empty(); }
    std::string name() const { return port() ? pin : instance + "/" + pin; }
};

struct Net {
    std::string name;
    Terminal driver;
    std::vector<Terminal> sinks;      // in the order of tree.sinks
    std::vector<std::string> layers;  // of tree.edges, as written
    net::Net tree;                    // source at the driver's node, sinks with no load yet
};

struct Design {
    std::string file;
    std::string name;
    std::string note;
    std::vector<Input> inputs;
    std::vector<Constant> constants;
    std::vector<Output> outputs;
    std::vector<Instance> instances;
    std::vector<Net> nets;
};

// Read a design file and check it against the library. Any fault throws std::runtime_error naming the file, the
// entry and the field.
Design read_design(const std::string& path, const liberty::Library& library);

// The library's cell and its pin, by full name; an error where either is missing
const liberty::Cell& library_cell(const liberty::Library& library, const std::string& cell);
const liberty::Pin& library_pin(const liberty::Cell& cell, const std::string& pin);

}  // namespace kept::design
