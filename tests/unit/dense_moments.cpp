// Dense whole-network moments
#include "dense_moments.hpp"

#include <Eigen/Dense>

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace kept::test {

namespace {

// Agreement that the DC gain to the node must reach
constexpr double dc_gain_tolerance = 1e-9;

std::string text(double value) {
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

}  // namespace

moments::Coefficients state_space(const net::Net& net, const std::string& node, moments::Segment model, int segments) {
    const moments::Circuit circuit = moments::whole_circuit(net, model, segments);
    const std::string label = net.name.empty() ? std::string("net") : "net " + net.name;
    auto found = circuit.node.find(node);
    if (found == circuit.node.end()) throw std::invalid_argument(label + ": sink node '" + node + "' is not on the net");
    const int sink = found->second;

    // Stamp (G + sC) x = b with node voltages first, then the current of the branch into each node. Every series
    // element keeps its own current, so a branch with R = 0 and L = 0 is a plain short and G stays regular.
    const int node_count = static_cast<int>(circuit.feeder.size());
    const int size = 2 * node_count;
    Eigen::MatrixXd g = Eigen::MatrixXd::Zero(size, size);
    Eigen::MatrixXd c = Eigen::MatrixXd::Zero(size, size);
    Eigen::VectorXd b = Eigen::VectorXd::Zero(size);
    for (int to = 0; to < node_count; ++to) {
        const int row = node_count + to;
        const int from = circuit.feeder[to];
        c(to, to) = circuit.c[to];
        if (from >= 0) {
            g(from, row) += 1;
            g(row, from) = 1;
        } else {
            b(row) = -1;
        }
        g(to, row) -= 1;
        g(row, to) = -1;
        g(row, row) = -circuit.r[to];
        c(row, row) = -circuit.l[to];
    }

    // Take three moments
    Eigen::FullPivLU<Eigen::MatrixXd> solver(g);
    if (!solver.isInvertible()) throw std::runtime_error("the network matrix G is singular");
    Eigen::VectorXd moment = solver.solve(b);
    const double m0 = moment(sink);
    if (!(std::abs(m0 - 1) <= dc_gain_tolerance))
        throw std::runtime_error("DC gain to " + node + " is " + text(m0) + ", not 1");
    moment = -solver.solve(c * moment);
    const double m1 = moment(sink);
    moment = -solver.solve(c * moment);
    const double m2 = moment(sink);
    if (!std::isfinite(m1) || !std::isfinite(m2)) throw std::runtime_error("moments at " + node + " are not finite");

    moments::Coefficients result;
    result.b1 = -m1;
    result.b2 = m1 * m1 - m2;
    return result;
}

}  // namespace kept::test
