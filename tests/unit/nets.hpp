// Nets built in tests
#pragma once

#include "net/net.hpp"

#include <algorithm>
#include <string>

namespace kept::test {

inline net::Net make_net(const std::string& name, double rs, double ls) {
    net::Net net;
    net.name = name;
    net.source.node = "S";
    net.source.rs = rs;
    net.source.ls = ls;
    net.nodes.push_back("S");
    return net;
}

inline void add_node(net::Net& net, const std::string& node) {
    if (std::find(net.nodes.begin(), net.nodes.end(), node) == net.nodes.end()) net.nodes.push_back(node);
}

inline void add_edge(net::Net& net, const std::string& name, const std::string& from, const std::string& to, double r,
                     double l, double c) {
    net::Edge edge;
    edge.name = name;
    edge.from = from;
    edge.to = to;
    edge.r = r;
    edge.l = l;
    edge.c = c;
    net.edges.push_back(edge);
    add_node(net, from);
    add_node(net, to);
}

inline void add_sink(net::Net& net, const std::string& node, double load) {
    net::Sink sink;
    sink.node = node;
    sink.load = load;
    net.sinks.push_back(sink);
}

}  // namespace kept::test
