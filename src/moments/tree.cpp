// Denominator coefficients of a sink in an RLC tree
#include "moments/tree.hpp"

#include "common/strings.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstddef>
#include <deque>
#include <sstream>
#include <stdexcept>
#include <string>
#include <unordered_map>
#include <vector>

namespace kept::moments {

namespace {

// Agreement that the DC gain to the sink must reach
constexpr double dc_gain_tolerance = 1e-9;

std::string text(double value) {
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

std::string net_label(const net::Net& net) { return net.name.empty() ? std::string("net") : "net " + net.name; }

void require_non_negative(const net::Net& net, double value, const std::string& quantity) {
    if (std::isfinite(value) && value >= 0) return;
    throw std::invalid_argument(net_label(net) + ": " + quantity + " must be finite and non-negative, got " +
                                text(value));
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

// Cut an edge into pieces, near end first
std::vector<Piece> ladder(const net::Edge& edge, Segment model, int segments) {
    std::vector<Piece> pieces;
    const double n = segments;
    for (int index = 0; index < segments; ++index) {
        switch (model) {
        case Segment::l:
            pieces.push_back(series(edge.r / n, edge.l / n));
            pieces.push_back(shunt(edge.c / n));
            break;
        case Segment::t:
            pieces.push_back(series(edge.r / (2 * n), edge.l / (2 * n)));
            pieces.push_back(shunt(edge.c / n));
            pieces.push_back(series(edge.r / (2 * n), edge.l / (2 * n)));
            break;
        case Segment::pi:
            pieces.push_back(shunt(edge.c / (2 * n)));
            pieces.push_back(series(edge.r / n, edge.l / n));
            pieces.push_back(shunt(edge.c / (2 * n)));
            break;
        }
    }
    return pieces;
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
    auto node_of = [&](const std::string& name, const std::string& where) {
        auto found = tree.index.find(name);
        if (found == tree.index.end())
            throw std::invalid_argument(net_label(net) + ": " + where + " names node '" + name +
                                        "', which is not on the net");
        return found->second;
    };

    // Check the source and the values
    tree.source = node_of(net.source.node, "the source");
    require_non_negative(net, net.source.rs, "source resistance R_S");
    require_non_negative(net, net.source.ls, "source inductance L_S");
    std::vector<std::vector<int>> incident(tree.names.size());
    for (std::size_t e = 0; e < net.edges.size(); ++e) {
        const net::Edge& edge = net.edges[e];
        const std::string label = "edge " + edge.name;
        require_non_negative(net, edge.r, label + " resistance");
        require_non_negative(net, edge.l, label + " inductance");
        require_non_negative(net, edge.c, label + " capacitance");
        int from = node_of(edge.from, label);
        int to = node_of(edge.to, label);
        if (from == to) throw std::invalid_argument(net_label(net) + ": " + label + " starts and ends at " + edge.from);
        incident[from].push_back(static_cast<int>(e));
        incident[to].push_back(static_cast<int>(e));
    }
    tree.load.assign(tree.names.size(), 0.0);
    for (const net::Sink& sink : net.sinks) {
        require_non_negative(net, sink.load, "load of the sink at " + sink.node);
        tree.load[node_of(sink.node, "a sink")] += sink.load;
    }

    // Walk out from the source
    tree.parent.assign(tree.names.size(), -1);
    tree.parent_edge.assign(tree.names.size(), -1);
    std::vector<bool> seen(tree.names.size(), false);
    std::deque<int> queue{tree.source};
    seen[tree.source] = true;
    while (!queue.empty()) {
        int node = queue.front();
        queue.pop_front();
        tree.order.push_back(node);
        for (int e : incident[node]) {
            if (e == tree.parent_edge[node]) continue;
            const net::Edge& edge = net.edges[e];
            int other = tree.index.at(edge.from) == node ? tree.index.at(edge.to) : tree.index.at(edge.from);
            if (seen[other])
                throw std::invalid_argument(net_label(net) + ": edge " + edge.name + " closes a loop at node " +
                                            tree.names[other]);
            seen[other] = true;
            tree.parent[other] = node;
            tree.parent_edge[other] = e;
            queue.push_back(other);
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

}  // namespace

Segment parse_segment(const std::string& name) {
    std::string lower = strings::lower(name);
    if (lower == "l") return Segment::l;
    if (lower == "t") return Segment::t;
    if (lower == "pi") return Segment::pi;
    throw std::invalid_argument("segment model '" + name + "' is not L, T or pi");
}

double lumping_b2(const net::Net& net, const std::string& sink_node) {
    const Tree tree = root_tree(net);
    const int sink = sink_index(net, tree, sink_node);

    // Total the capacitance below every node
    std::vector<double> below = tree.load;
    for (auto node = tree.order.rbegin(); node != tree.order.rend(); ++node)
        if (tree.parent[*node] >= 0) below[tree.parent[*node]] += net.edges[tree.parent_edge[*node]].c + below[*node];

    // Sum R_e (C_d^2 + C_d C_e + C_e^2 / 3) over every edge below each node
    std::vector<double> shielded(tree.names.size(), 0.0);
    for (auto node = tree.order.rbegin(); node != tree.order.rend(); ++node) {
        int parent = tree.parent[*node];
        if (parent < 0) continue;
        const net::Edge& edge = net.edges[tree.parent_edge[*node]];
        double down = below[*node];
        shielded[parent] += shielded[*node] + edge.r * (down * down + down * edge.c + edge.c * edge.c / 3);
    }

    // Mark the path and take the resistance from the source to each of its nodes
    std::vector<bool> on_path(tree.names.size(), false);
    for (int node = sink; node >= 0; node = tree.parent[node]) on_path[node] = true;
    std::vector<double> resistance(tree.names.size(), 0.0);
    resistance[tree.source] = net.source.rs;
    for (int node : tree.order)
        if (tree.parent[node] >= 0)
            resistance[node] = resistance[tree.parent[node]] + net.edges[tree.parent_edge[node]].r;

    // Add each off-path subtree at the path node that it leaves
    double added = 0;
    for (int node : tree.order) {
        int parent = tree.parent[node];
        if (parent < 0 || on_path[node] || !on_path[parent]) continue;
        const net::Edge& edge = net.edges[tree.parent_edge[node]];
        double down = below[node];
        added += resistance[parent] * (shielded[node] + edge.r * (down * down + down * edge.c + edge.c * edge.c / 3));
    }
    return added;
}

Coefficients main_path(const net::Net& net, const std::string& sink_node, Segment model, int segments) {
    check_segments(segments);
    const Tree tree = root_tree(net);
    const int sink = sink_index(net, tree, sink_node);

    // Total the capacitance below every node
    std::vector<double> below = tree.load;
    for (auto node = tree.order.rbegin(); node != tree.order.rend(); ++node)
        if (tree.parent[*node] >= 0) below[tree.parent[*node]] += net.edges[tree.parent_edge[*node]].c + below[*node];
    if (!(below[tree.source] > 0))
        throw std::invalid_argument(net_label(net) + ": the net has no capacitance, so nothing is charged");

    // List the path from the source
    std::vector<int> path;
    std::vector<bool> on_path(tree.names.size(), false);
    for (int node = sink; node >= 0; node = tree.parent[node]) {
        path.push_back(node);
        on_path[node] = true;
    }
    std::reverse(path.begin(), path.end());

    // Lump the off-path subtrees at their branch nodes
    std::vector<double> lumped = tree.load;
    for (int node : tree.order) {
        const int parent = tree.parent[node];
        if (parent >= 0 && on_path[parent] && !on_path[node])
            lumped[parent] += net.edges[tree.parent_edge[node]].c + below[node];
    }

    // Lay out the ladder from the source
    std::vector<Piece> pieces{series(net.source.rs, net.source.ls), shunt(lumped[path.front()])};
    for (std::size_t step = 1; step < path.size(); ++step) {
        const std::vector<Piece> edge = ladder(net.edges[tree.parent_edge[path[step]]], model, segments);
        pieces.insert(pieces.end(), edge.begin(), edge.end());
        pieces.push_back(shunt(lumped[path[step]]));
    }

    // Apply equation (9) from the sink back to the source. downstream is the capacitance past the current
    // point, and weighted sums that capacitance times each capacitor's own b1 to the sink.
    double b1 = 0;
    double b2 = 0;
    double downstream = 0;
    double weighted = 0;
    for (auto piece = pieces.rbegin(); piece != pieces.rend(); ++piece) {
        if (piece->series) {
            b2 += piece->r * weighted + piece->l * downstream;
            b1 += piece->r * downstream;
        } else {
            downstream += piece->c;
            weighted += piece->c * b1;
        }
    }
    return finish(net, sink_node, b1, b2);
}

Coefficients state_space(const net::Net& net, const std::string& sink_node, Segment model, int segments) {
    check_segments(segments);
    const Tree tree = root_tree(net);
    const int sink = sink_index(net, tree, sink_node);

    // Expand every edge into circuit nodes, branches and capacitors
    struct Branch {
        int from;   // -1 is the ideal source
        int to;
        double r;
        double l;
    };
    std::vector<double> capacitance = tree.load;
    std::vector<Branch> branches{{-1, tree.source, net.source.rs, net.source.ls}};
    for (int node : tree.order) {
        if (tree.parent[node] < 0) continue;
        const std::vector<Piece> pieces = ladder(net.edges[tree.parent_edge[node]], model, segments);
        const auto last_series = std::find_if(pieces.rbegin(), pieces.rend(), [](const Piece& piece) {
                                     return piece.series;
                                 }).base() - 1;
        int at = tree.parent[node];
        for (auto piece = pieces.begin(); piece != pieces.end(); ++piece) {
            if (!piece->series) {
                capacitance[at] += piece->c;
                continue;
            }
            int next = node;
            if (piece != last_series) {
                next = static_cast<int>(capacitance.size());
                capacitance.push_back(0.0);
            }
            branches.push_back({at, next, piece->r, piece->l});
            at = next;
        }
    }
    double total = 0;
    for (double c : capacitance) total += c;
    if (!(total > 0)) throw std::invalid_argument(net_label(net) + ": the net has no capacitance, so nothing is charged");

    // Stamp (G + sC) x = b with node voltages first, then branch currents. Every series element keeps
    // its own current, so a branch with R = 0 and L = 0 is a plain short and G stays regular.
    const int node_count = static_cast<int>(capacitance.size());
    const int size = node_count + static_cast<int>(branches.size());
    Eigen::MatrixXd g = Eigen::MatrixXd::Zero(size, size);
    Eigen::MatrixXd c = Eigen::MatrixXd::Zero(size, size);
    Eigen::VectorXd b = Eigen::VectorXd::Zero(size);
    for (int node = 0; node < node_count; ++node) c(node, node) = capacitance[node];
    for (std::size_t k = 0; k < branches.size(); ++k) {
        const Branch& branch = branches[k];
        const int row = node_count + static_cast<int>(k);
        if (branch.from >= 0) {
            g(branch.from, row) += 1;
            g(row, branch.from) = 1;
        } else {
            b(row) = -1;
        }
        g(branch.to, row) -= 1;
        g(row, branch.to) = -1;
        g(row, row) = -branch.r;
        c(row, row) = -branch.l;
    }

    // Take three moments
    Eigen::FullPivLU<Eigen::MatrixXd> solver(g);
    if (!solver.isInvertible())
        throw std::runtime_error(net_label(net) + ": the network matrix G is singular");
    Eigen::VectorXd moment = solver.solve(b);
    const double m0 = moment(sink);
    if (!(std::abs(m0 - 1) <= dc_gain_tolerance))
        throw std::runtime_error(net_label(net) + ": DC gain to " + sink_node + " is " + text(m0) + ", not 1");
    moment = -solver.solve(c * moment);
    const double m1 = moment(sink);
    moment = -solver.solve(c * moment);
    const double m2 = moment(sink);

    return finish(net, sink_node, -m1, m1 * m1 - m2);
}

}  // namespace kept::moments
