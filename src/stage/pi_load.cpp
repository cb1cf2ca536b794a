// Pi load of a net
#include "stage/pi_load.hpp"

#include <cmath>
#include <cstddef>
#include <cstdio>
#include <deque>
#include <stdexcept>
#include <string>
#include <unordered_map>
#include <vector>

namespace kept::stage {

namespace {

std::string text(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string net_label(const net::Net& net) { return net.name.empty() ? std::string("net") : "net " + net.name; }

void require_non_negative(const net::Net& net, double value, const std::string& quantity) {
    if (std::isfinite(value) && value >= 0) return;
    throw std::invalid_argument(net_label(net) + ": " + quantity + " must be finite and non-negative, got " +
                                text(value));
}

// Admittance seen through a series resistance
Admittance through(const Admittance& down, double r) {
    Admittance up;
    up.y1 = down.y1;
    up.y2 = down.y2 - r * down.y1 * down.y1;
    up.y3 = down.y3 - 2 * r * down.y1 * down.y2 + r * r * down.y1 * down.y1 * down.y1;
    return up;
}

// Throw, naming the stage and the moments
[[noreturn]] void reject(const std::string& stage_name, const std::string& problem, const Admittance& y) {
    throw std::runtime_error("stage " + stage_name + ": no pi load, " + problem + " (y1 = " + text(y.y1) +
                             ", y2 = " + text(y.y2) + ", y3 = " + text(y.y3) + ")");
}

}  // namespace

Admittance admittance(const net::Net& net, int segments) {
    if (segments < 1)
        throw std::invalid_argument("segments per edge must be at least 1, got " + std::to_string(segments));

    // Index the nodes
    std::unordered_map<std::string, int> index;
    for (const std::string& name : net.nodes)
        if (!index.emplace(name, static_cast<int>(index.size())).second)
            throw std::invalid_argument(net_label(net) + ": node " + name + " is listed twice");
    auto node_of = [&](const std::string& name, const std::string& where) {
        auto found = index.find(name);
        if (found == index.end())
            throw std::invalid_argument(net_label(net) + ": " + where + " names node '" + name +
                                        "', which is not on the net");
        return found->second;
    };

    // Check the edges and put each sink's load on its node
    const int source = node_of(net.source.node, "the source");
    std::vector<std::vector<int>> incident(net.nodes.size());
    for (std::size_t e = 0; e < net.edges.size(); ++e) {
        const net::Edge& edge = net.edges[e];
        const std::string label = "edge " + edge.name;
        require_non_negative(net, edge.r, label + " resistance");
        require_non_negative(net, edge.c, label + " capacitance");
        const int from = node_of(edge.from, label);
        const int to = node_of(edge.to, label);
        if (from == to) throw std::invalid_argument(net_label(net) + ": " + label + " starts and ends at " + edge.from);
        incident[from].push_back(static_cast<int>(e));
        incident[to].push_back(static_cast<int>(e));
    }
    std::vector<Admittance> at(net.nodes.size());
    for (const net::Sink& sink : net.sinks) {
        require_non_negative(net, sink.load, "load of the sink at " + sink.node);
        at[node_of(sink.node, "a sink")].y1 += sink.load;
    }

    // Walk out from the source, whichever way round each edge is written
    std::vector<int> parent(net.nodes.size(), -1);
    std::vector<int> parent_edge(net.nodes.size(), -1);
    std::vector<int> order;
    std::vector<bool> seen(net.nodes.size(), false);
    std::deque<int> queue{source};
    seen[source] = true;
    while (!queue.empty()) {
        const int node = queue.front();
        queue.pop_front();
        order.push_back(node);
        for (int e : incident[node]) {
            if (e == parent_edge[node]) continue;
            const net::Edge& edge = net.edges[e];
            const int other = index.at(edge.from) == node ? index.at(edge.to) : index.at(edge.from);
            if (seen[other])
                throw std::invalid_argument(net_label(net) + ": edge " + edge.name + " closes a loop at node " +
                                            net.nodes[other]);
            seen[other] = true;
            parent[other] = node;
            parent_edge[other] = e;
            queue.push_back(other);
        }
    }
    for (std::size_t node = 0; node < net.nodes.size(); ++node)
        if (!seen[node])
            throw std::invalid_argument(net_label(net) + ": node " + net.nodes[node] +
                                        " has no path from the source " + net.source.node);

    // Sweep each edge's pi segments from its far node and add the result at its near node
    for (auto node = order.rbegin(); node != order.rend(); ++node) {
        if (parent[*node] < 0) continue;
        const net::Edge& edge = net.edges[parent_edge[*node]];
        const double half_c = edge.c / (2.0 * segments);
        const double r = edge.r / segments;
        Admittance y = at[*node];
        for (int segment = 0; segment < segments; ++segment) {
            y.y1 += half_c;
            y = through(y, r);
            y.y1 += half_c;
        }
        Admittance& near = at[parent[*node]];
        near.y1 += y.y1;
        near.y2 += y.y2;
        near.y3 += y.y3;
    }
    return at[source];
}

PiLoad pi_load(const Admittance& y, const std::string& stage_name) {
    if (!std::isfinite(y.y1) || !std::isfinite(y.y2) || !std::isfinite(y.y3))
        reject(stage_name, "a moment is not finite", y);
    if (!(y.y1 > 0)) reject(stage_name, "y1 must be positive", y);

    // Take y2 == 0 and y3 == 0 exactly as no resistance, which is what a sweep with every R = 0 gives
    PiLoad load;
    if (y.y2 == 0 && y.y3 == 0) {
        load.c1 = y.y1;
        return load;
    }
    if (!(y.y3 > 0)) reject(stage_name, "y3 must be positive when the net has resistance", y);
    if (!(y.y2 < 0)) reject(stage_name, "y2 must be negative when the net has resistance", y);

    // Match the three moments. R is taken as -y2 / C2^2, which equals -y3^2 / y2^3 but keeps y2^3
    // from underflowing on a small net.
    load.c2 = y.y2 * y.y2 / y.y3;
    load.r = -y.y2 / (load.c2 * load.c2);
    load.c1 = y.y1 - load.c2;
    if (!std::isfinite(load.c2) || !std::isfinite(load.r))
        reject(stage_name, "C2 = " + text(load.c2) + " F and R = " + text(load.r) + " ohm are not both finite", y);
    if (load.c2 > y.y1)
        reject(stage_name, "C2 = " + text(load.c2) + " F exceeds y1", y);
    return load;
}

PiLoad pi_load(const net::Net& net, int segments, const std::string& stage_name) {
    return pi_load(admittance(net, segments), stage_name);
}

}  // namespace kept::stage
