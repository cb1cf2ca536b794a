// Net files
#pragma once

#include "net/net.hpp"

#include <functional>
#include <string>
#include <vector>

namespace kept::net {

// Capacitance in F of a cell input pin, looked up by cell and pin name
using PinCapacitance = std::function<double(const std::string& cell, const std::string& pin)>;

// Read one net from a JSON net file, with its edges turned away from the source.
// Any fault throws std::runtime_error naming the file, the net and the field.
Net read_net(const std::string& path, const PinCapacitance& pin_capacitance = {});

// Edge names from the source to node, source end first
std::vector<std::string> path_to(const Net& net, const std::string& node);

}  // namespace kept::net
