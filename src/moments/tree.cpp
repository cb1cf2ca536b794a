// Denominator coefficients of a sink in an RLC tree
#include "moments/tree.hpp"

#include "common/strings.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstddef>
#include <sstream>
#include <stdexcept>
#include <string>
#include <unordered_map>
#include <vector>

namespace kept::moments {

namespace {

std::string text(double value) {
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

std::string net_label(const net::Net& net) { return net.name.empty() ? std::string("net") : "net " + net.name; }

// Name the quantity only when it fails, to avoid building a string for every value
template <typename Name>
void require_non_negative(const net::Net& net, double value, Name quantity) {
    if (std::isfinite(value) && value >= 0) return;
    throw std::invalid_argument(net_label(net) + ": " + std::string(quantity()) +
                                " must be finite and non-negative, got " + text(value));
}

// A series R + sL or a shunt C
struct Piece {
    bool series = false;
    double r = 0;
    double l = 0;
    double c = 0;
};

Piece series(double r, double l) { return Piece{true, r, l, 0}; }
Piece shunt(double c) { return Piece{false, 0, 0, c}; }

// One of the n equal pieces of an edge, near end first
struct Section {
    std::array<Piece, 3> pieces;
    int count = 0;
};

Section section(const net::Edge& edge, Segment model, int segments) {
    const double n = segments;
    switch (model) {
    case Segment::l:
        return {{series(edge.r / n, edge.l / n), shunt(edge.c / n)}, 2};
    case Segment::t:
        return {{series(edge.r / (2 * n), edge.l / (2 * n)), shunt(edge.c / n),
                 series(edge.r / (2 * n), edge.l / (2 * n))},
                3};
    case Segment::pi:
        return {{shunt(edge.c / (2 * n)), series(edge.r / n, edge.l / n), shunt(edge.c / (2 * n))}, 3};
    }
    return {};
}

// Net rooted at its source
struct Tree {
    std::vector<std::string> names;
    std::unordered_map<std::string, int> index;
    std::vector<int> parent;        // node, -1 at the source
    std::vector<int> parent_edge;   // edge into the node from the source side
    std::vector<int> order;         // breadth first from the source
    std::vector<double> load;       // sink loads at the node
    int source = -1;
};

Tree root_tree(const net::Net& net) {
    Tree tree;

    // Index the nodes
    for (const std::string& name : net.nodes) {
        if (!tree.index.emplace(name, static_cast<int>(tree.names.size())).second)
            throw std::invalid_argument(net_label(net) + ": node " + name + " is listed twice");
        tree.names.push_back(name);
    }
    auto node_of = [&](const std::string& name, auto where) {
        auto found = tree.index.find(name);
        if (found == tree.index.end())
            throw std::invalid_argument(net_label(net) + ": " + where() + " names node '" + name +
                                        "', which is not on the net");
        return found->second;
    };

    // Check the source and the values
    tree.source = node_of(net.source.node, [] { return "the source"; });
    require_non_negative(net, net.source.rs, [] { return "source resistance R_S"; });
    require_non_negative(net, net.source.ls, [] { return "source inductance L_S"; });
    std::vector<std::vector<int>> incident(tree.names.size());
    std::vector<std::pair<int, int>> ends;
    ends.reserve(net.edges.size());
    for (std::size_t e = 0; e < net.edges.size(); ++e) {
        const net::Edge& edge = net.edges[e];
        auto label = [&edge] { return "edge " + edge.name; };
        require_non_negative(net, edge.r, [&] { return label() + " resistance"; });
        require_non_negative(net, edge.l, [&] { return label() + " inductance"; });
        require_non_negative(net, edge.c, [&] { return label() + " capacitance"; });
        int from = node_of(edge.from, label);
        int to = node_of(edge.to, label);
        if (from == to)
            throw std::invalid_argument(net_label(net) + ": " + label() + " starts and ends at " + edge.from);
        incident[from].push_back(static_cast<int>(e));
        incident[to].push_back(static_cast<int>(e));
        ends.emplace_back(from, to);
    }
    tree.load.assign(tree.names.size(), 0.0);
    for (const net::Sink& sink : net.sinks) {
        require_non_negative(net, sink.load, [&sink] { return "load of the sink at " + sink.node; });
        tree.load[node_of(sink.node, [] { return "a sink"; })] += sink.load;
    }

    // Walk out from the source
    tree.parent.assign(tree.names.size(), -1);
    tree.parent_edge.assign(tree.names.size(), -1);
    tree.order.reserve(tree.names.size());
    std::vector<bool> seen(tree.names.size(), false);
    tree.order.push_back(tree.source);
    seen[tree.source] = true;
    for (std::size_t next = 0; next < tree.order.size(); ++next) {
        int node = tree.order[next];
        for (int e : incident[node]) {
            if (e == tree.parent_edge[node]) continue;
            int other = ends[e].first == node ? ends[e].second : ends[e].first;
            if (seen[other])
                throw std::invalid_argument(net_label(net) + ": edge " + net.edges[e].name + " closes a loop at node " +
                                            tree.names[other]);
            seen[other] = true;
            tree.parent[other] = node;
            tree.parent_edge[other] = e;
            tree.order.push_back(other);
        }
    }
    for (std::size_t node = 0; node < tree.names.size(); ++node)
        if (!seen[node])
            throw std::invalid_argument(net_label(net) + ": node " + tree.names[node] +
                                        " has no path from the source " + net.source.node);
    return tree;
}

int sink_index(const net::Net& net, const Tree& tree, const std::string& sink_node) {
    auto found = tree.index.find(sink_node);
    if (found == tree.index.end())
        throw std::invalid_argument(net_label(net) + ": sink node '" + sink_node + "' is not on the net");
    return found->second;
}

void check_segments(int segments) {
    if (segments < 1)
        throw std::invalid_argument("segments per edge must be at least 1, got " + std::to_string(segments));
}

Coefficients finish(const net::Net& net, const std::string& sink_node, double b1, double b2) {
    if (!std::isfinite(b1) || !std::isfinite(b2))
        throw std::runtime_error(net_label(net) + ": coefficients at " + sink_node + " are not finite (b1 = " +
                                 text(b1) + ", b2 = " + text(b2) + ")");
    Coefficients result;
    result.b1 = b1;
    result.b2 = b2;
    return result;
}

// First and second moments of the voltage at every circuit node
struct Moments {
    std::vector<double> m1;
    std::vector<double> m2;
};

// With V(s) = 1 + m1 s + m2 s^2 + ... at every node for a unit source, the drop across a branch is (r + s l) s
// times the sum of C_j V_j below it. So m1 falls across it by r C_down, and m2 by r Q_down + l C_down, where
// Q_down is the sum of C_j m1_j below it.
Moments walk(const Circuit& circuit) {
    const int size = static_cast<int>(circuit.feeder.size());
    Moments moments{std::vector<double>(size), std::vector<double>(size)};

    // Total the capacitance below every node, then take m1 from the source
    std::vector<double> down = circuit.c;
    for (int node = size - 1; node > 0; --node) down[circuit.feeder[node]] += down[node];
    for (int node = 0; node < size; ++node) {
        const int feeder = circuit.feeder[node];
        moments.m1[node] = (feeder < 0 ? 0.0 : moments.m1[feeder]) - circuit.r[node] * down[node];
    }

    // Total C m1 below every node, then take m2 from the source
    std::vector<double> weighted(size);
    for (int node = 0; node < size; ++node) weighted[node] = circuit.c[node] * moments.m1[node];
    for (int node = size - 1; node > 0; --node) weighted[circuit.feeder[node]] += weighted[node];
    for (int node = 0; node < size; ++node) {
        const int feeder = circuit.feeder[node];
        moments.m2[node] = (feeder < 0 ? 0.0 : moments.m2[feeder]) - circuit.r[node] * weighted[node] -
                           circuit.l[node] * down[node];
    }
    return moments;
}

// b1 = -m1 and b2 = m1^2 - m2 at a node of the net
Coefficients at_node(const net::Net& net, const Circuit& circuit, const Moments& moments, const std::string& node) {
    auto found = circuit.node.find(node);
    if (found == circuit.node.end())
        throw std::invalid_argument(net_label(net) + ": sink node '" + node + "' is not on the net");
    const double m1 = moments.m1[found->second];
    const double m2 = moments.m2[found->second];
    return finish(net, node, -m1, m1 * m1 - m2);
}

// The rooted net with what every main path needs
struct Paths {
    Tree tree;
    std::vector<double> below;        // capacitance below each node, its own load included
    std::vector<double> shielded;     // R_e (C_d^2 + C_d C_e + C_e^2 / 3) summed over every edge below each node
    std::vector<double> resistance;   // from the source to each node, R_S included
};

Paths root_paths(const net::Net& net) {
    Paths paths{root_tree(net), {}, {}, {}};
    const Tree& tree = paths.tree;

    // Total the capacitance below every node
    std::vector<double>& below = paths.below;
    below = tree.load;
    for (auto node = tree.order.rbegin(); node != tree.order.rend(); ++node)
        if (tree.parent[*node] >= 0) below[tree.parent[*node]] += net.edges[tree.parent_edge[*node]].c + below[*node];

    // Sum R_e (C_d^2 + C_d C_e + C_e^2 / 3) over every edge below each node
    std::vector<double>& shielded = paths.shielded;
    shielded.assign(tree.names.size(), 0.0);
    for (auto node = tree.order.rbegin(); node != tree.order.rend(); ++node) {
        int parent = tree.parent[*node];
        if (parent < 0) continue;
        const net::Edge& edge = net.edges[tree.parent_edge[*node]];
        double down = below[*node];
        shielded[parent] += shielded[*node] + edge.r * (down * down + down * edge.c + edge.c * edge.c / 3);
    }

    // Take the resistance from the source to every node
    std::vector<double>& resistance = paths.resistance;
    resistance.assign(tree.names.size(), 0.0);
    resistance[tree.source] = net.source.rs;
    for (int node : tree.order)
        if (tree.parent[node] >= 0)
            resistance[node] = resistance[tree.parent[node]] + net.edges[tree.parent_edge[node]].r;
    return paths;
}

std::vector<bool> mark_path(const Tree& tree, int sink) {
    std::vector<bool> on_path(tree.names.size(), false);
    for (int node = sink; node >= 0; node = tree.parent[node]) on_path[node] = true;
    return on_path;
}

// Add each off-path subtree at the path node that it leaves
double lumping_added(const net::Net& net, const Paths& paths, const std::vector<bool>& on_path) {
    const Tree& tree = paths.tree;
    double added = 0;
    for (int node : tree.order) {
        int parent = tree.parent[node];
        if (parent < 0 || on_path[node] || !on_path[parent]) continue;
        const net::Edge& edge = net.edges[tree.parent_edge[node]];
        double down = paths.below[node];
        added += paths.resistance[parent] *
                 (paths.shielded[node] + edge.r * (down * down + down * edge.c + edge.c * edge.c / 3));
    }
    return added;
}

PathMoments path_moments(const net::Net& net, const Paths& paths, int sink, Segment model, int segments) {
    const Tree& tree = paths.tree;
    const std::vector<double>& below = paths.below;

    // List the path from the source
    std::vector<int> path;
    const std::vector<bool> on_path = mark_path(tree, sink);
    for (int node = sink; node >= 0; node = tree.parent[node]) path.push_back(node);
    std::reverse(path.begin(), path.end());

    // Lump the off-path subtrees at their branch nodes
    std::vector<double> lumped = tree.load;
    for (int node : tree.order) {
        const int parent = tree.parent[node];
        if (parent >= 0 && on_path[parent] && !on_path[node])
            lumped[parent] += net.edges[tree.parent_edge[node]].c + below[node];
    }

    // Apply equation (9) from the sink back to the source, every edge's sections far end first. downstream is
    // the capacitance past the current point, and weighted sums that capacitance times each capacitor's own b1
    // to the sink. resistive leaves out every inductance.
    double b1 = 0;
    double b2 = 0;
    double resistive = 0;
    double downstream = 0;
    double weighted = 0;
    auto apply = [&](const Piece& piece) {
        if (piece.series) {
            b2 += piece.r * weighted + piece.l * downstream;
            resistive += piece.r * weighted;
            b1 += piece.r * downstream;
        } else {
            downstream += piece.c;
            weighted += piece.c * b1;
        }
    };
    for (std::size_t step = path.size() - 1; step > 0; --step) {
        apply(shunt(lumped[path[step]]));
        const Section cut = section(net.edges[tree.parent_edge[path[step]]], model, segments);
        for (int index = 0; index < segments; ++index)
            for (int piece = cut.count - 1; piece >= 0; --piece) apply(cut.pieces[piece]);
    }
    apply(shunt(lumped[path.front()]));
    apply(series(net.source.rs, net.source.ls));

    // Add the lumping's share of b2 and the flight time along the path
    PathMoments moments;
    moments.coefficients = finish(net, tree.names[sink], b1, b2);
    moments.resistive_b2 = resistive;
    moments.lumped_b2 = lumping_added(net, paths, on_path);
    for (std::size_t step = 1; step < path.size(); ++step) {
        const net::Edge& edge = net.edges[tree.parent_edge[path[step]]];
        moments.flight_time += std::sqrt(edge.l * edge.c);
    }
    return moments;
}

}  // namespace

Segment parse_segment(const std::string& name) {
    std::string lower = strings::lower(name);
    if (lower == "l") return Segment::l;
    if (lower == "t") return Segment::t;
    if (lower == "pi") return Segment::pi;
    throw std::invalid_argument("segment model '" + name + "' is not L, T or pi");
}

double lumping_b2(const net::Net& net, const std::string& sink_node) {
    const Paths paths = root_paths(net);
    const int sink = sink_index(net, paths.tree, sink_node);
    return lumping_added(net, paths, mark_path(paths.tree, sink));
}

std::vector<PathMoments> main_paths(const net::Net& net, const std::vector<std::string>& nodes, Segment model,
                                   int segments) {
    check_segments(segments);
    const Paths paths = root_paths(net);
    std::vector<int> sinks;
    for (const std::string& node : nodes) sinks.push_back(sink_index(net, paths.tree, node));
    if (!(paths.below[paths.tree.source] > 0))
        throw std::invalid_argument(net_label(net) + ": the net has no capacitance, so nothing is charged");

    std::vector<PathMoments> result;
    result.reserve(nodes.size());
    for (int sink : sinks) result.push_back(path_moments(net, paths, sink, model, segments));
    return result;
}

Coefficients main_path(const net::Net& net, const std::string& sink_node, Segment model, int segments) {
    return main_paths(net, {sink_node}, model, segments).front().coefficients;
}

Circuit whole_circuit(const net::Net& net, Segment model, int segments) {
    check_segments(segments);
    const Tree tree = root_tree(net);

    // Number the circuit nodes as each edge is cut, walking out from the source
    Circuit circuit;
    auto add_node = [&circuit](int feeder, double r, double l) {
        circuit.feeder.push_back(feeder);
        circuit.r.push_back(r);
        circuit.l.push_back(l);
        circuit.c.push_back(0.0);
        return static_cast<int>(circuit.feeder.size()) - 1;
    };
    const std::size_t size = 1 + net.edges.size() * segments * (model == Segment::t ? 2 : 1);
    circuit.feeder.reserve(size);
    circuit.r.reserve(size);
    circuit.l.reserve(size);
    circuit.c.reserve(size);
    std::vector<int> circuit_node(tree.names.size(), -1);
    circuit_node[tree.source] = add_node(-1, net.source.rs, net.source.ls);
    for (int node : tree.order) {
        const int parent = tree.parent[node];
        if (parent < 0) continue;
        const Section cut = section(net.edges[tree.parent_edge[node]], model, segments);
        int at = circuit_node[parent];
        for (int index = 0; index < segments; ++index)
            for (int piece = 0; piece < cut.count; ++piece)
                if (cut.pieces[piece].series)
                    at = add_node(at, cut.pieces[piece].r, cut.pieces[piece].l);
                else
                    circuit.c[at] += cut.pieces[piece].c;
        circuit_node[node] = at;
    }

    // Add the sink loads and name the net's nodes
    double total = 0;
    for (std::size_t node = 0; node < tree.names.size(); ++node) {
        circuit.c[circuit_node[node]] += tree.load[node];
        circuit.node.emplace(tree.names[node], circuit_node[node]);
    }
    for (double c : circuit.c) total += c;
    if (!(total > 0))
        throw std::invalid_argument(net_label(net) + ": the net has no capacitance, so nothing is charged");
    return circuit;
}

std::vector<Coefficients> whole_network(const net::Net& net, Segment model, int segments) {
    const Circuit circuit = whole_circuit(net, model, segments);
    const Moments moments = walk(circuit);
    std::vector<Coefficients> result;
    result.reserve(net.sinks.size());
    for (const net::Sink& sink : net.sinks) result.push_back(at_node(net, circuit, moments, sink.node));
    return result;
}

Coefficients whole_network(const net::Net& net, const std::string& node, Segment model, int segments) {
    const Circuit circuit = whole_circuit(net, model, segments);
    return at_node(net, circuit, walk(circuit), node);
}

}  // namespace kept::moments
