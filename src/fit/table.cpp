// Multilinear tables and their least-squares fit
#include "fit/table.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace kept::fit {

Table::Table(std::vector<std::string> names, std::vector<std::vector<double>> axes, std::vector<double> values)
    : names_(std::move(names)), axes_(std::move(axes)), values_(std::move(values)) {
    if (axes_.empty() || names_.size() != axes_.size()) throw std::invalid_argument("a table needs a name for every axis");
    for (std::size_t axis = 0; axis < axes_.size(); ++axis) {
        const auto& nodes = axes_[axis];
        if (nodes.size() < 2) throw std::invalid_argument("axis " + names_[axis] + " needs two nodes or more");
        for (std::size_t index = 1; index < nodes.size(); ++index)
            if (!(nodes[index] > nodes[index - 1])) throw std::invalid_argument("axis " + names_[axis] + " is not increasing");
    }
    if (values_.size() != size())
        throw std::invalid_argument("the table holds " + std::to_string(values_.size()) + " values for " +
                                    std::to_string(size()) + " nodes");
}

std::size_t Table::size() const {
    std::size_t count = 1;
    for (const auto& nodes : axes_) count *= nodes.size();
    return axes_.empty() ? 0 : count;
}

void Table::weights(const std::vector<double>& point, std::vector<std::size_t>& nodes, std::vector<double>& weights) const {
    const std::size_t dimensions = axes_.size();
    if (point.size() != dimensions) throw std::invalid_argument("a point needs one coordinate an axis");

    // Find the interval and the fraction on every axis
    std::vector<std::size_t> lower(dimensions);
    std::vector<double> fraction(dimensions);
    for (std::size_t axis = 0; axis < dimensions; ++axis) {
        const auto& grid = axes_[axis];
        double x = point[axis];
        if (!(x >= grid.front() && x <= grid.back())) {
            char text[200];
            std::snprintf(text, sizeof text, "%s = %.6g lies outside the table's %.6g to %.6g", names_[axis].c_str(), x,
                          grid.front(), grid.back());
            throw std::out_of_range(text);
        }
        std::size_t index = std::upper_bound(grid.begin(), grid.end(), x) - grid.begin();
        index = std::min(std::max<std::size_t>(index, 1), grid.size() - 1) - 1;
        lower[axis] = index;
        fraction[axis] = (x - grid[index]) / (grid[index + 1] - grid[index]);
    }

    // Spread the weight over the corners of the cell
    nodes.clear();
    weights.clear();
    for (std::size_t corner = 0; corner < (std::size_t{1} << dimensions); ++corner) {
        std::size_t node = 0;
        double weight = 1;
        for (std::size_t axis = 0; axis < dimensions; ++axis) {
            bool upper = (corner >> (dimensions - 1 - axis)) & 1;
            node = node * axes_[axis].size() + lower[axis] + (upper ? 1 : 0);
            weight *= upper ? fraction[axis] : 1 - fraction[axis];
        }
        nodes.push_back(node);
        weights.push_back(weight);
    }
}

double Table::lookup(const std::vector<double>& point) const {
    std::vector<std::size_t> nodes;
    std::vector<double> weights;
    this->weights(point, nodes, weights);
    double value = 0;
    for (std::size_t index = 0; index < nodes.size(); ++index) value += weights[index] * values_[nodes[index]];
    return value;
}

std::string write_table(const std::string& name, const Table& table, const std::vector<std::string>& comments) {
    std::string out;
    char number[32];
    for (const auto& comment : comments) out += "# " + comment + "\n";
    out += "table " + name + "\n";
    for (std::size_t axis = 0; axis < table.axes().size(); ++axis) {
        out += "axis " + table.names()[axis] + " " + std::to_string(table.axes()[axis].size());
        for (double node : table.axes()[axis]) {
            std::snprintf(number, sizeof number, " %.12g", node);
            out += number;
        }
        out += "\n";
    }
    out += "values " + std::to_string(table.values().size()) + "\n";
    std::size_t last = table.axes().back().size();
    for (std::size_t index = 0; index < table.values().size(); ++index) {
        std::snprintf(number, sizeof number, "%.10g", table.values()[index]);
        out += number;
        out += (index + 1) % last == 0 ? "\n" : " ";
    }
    return out;
}

Table read_table(const std::string& text, const std::string& source, std::string& name) {
    std::istringstream in(text);
    std::string line;
    int line_number = 0;
    std::vector<std::string> names;
    std::vector<std::vector<double>> axes;
    std::vector<double> values;
    std::size_t expected = 0;
    bool in_values = false;
    auto fail = [&](const std::string& why) -> void {
        throw std::runtime_error(source + ":" + std::to_string(line_number) + ": " + why);
    };
    auto number = [&](const std::string& word) {
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end != '\0' || !std::isfinite(value)) fail("'" + word + "' is not a number");
        return value;
    };
    while (std::getline(in, line)) {
        ++line_number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::string word;
        if (in_values) {
            while (words >> word) values.push_back(number(word));
            continue;
        }
        words >> word;
        if (word == "table") {
            if (!(words >> name)) fail("the table has no name");
        } else if (word == "axis") {
            std::string axis_name;
            std::size_t count = 0;
            if (!(words >> axis_name >> count)) fail("an axis line needs a name and a count");
            std::vector<double> nodes;
            while (words >> word) nodes.push_back(number(word));
            if (nodes.size() != count) fail("axis " + axis_name + " lists " + std::to_string(nodes.size()) + " nodes, not " + std::to_string(count));
            names.push_back(axis_name);
            axes.push_back(nodes);
        } else if (word == "values") {
            if (!(words >> expected)) fail("the values line needs a count");
            in_values = true;
        } else {
            fail("unexpected '" + word + "'");
        }
    }
    if (name.empty() || axes.empty() || !in_values) throw std::runtime_error(source + ": not a complete table");
    if (values.size() != expected)
        throw std::runtime_error(source + ": " + std::to_string(values.size()) + " values for a count of " + std::to_string(expected));
    return Table(names, axes, values);
}

FitResult fit_table(const std::vector<std::string>& names, const std::vector<std::vector<double>>& axes,
                    const std::vector<std::vector<double>>& points, const std::vector<double>& values,
                    double max_condition, const std::vector<bool>& held) {
    if (points.size() != values.size() || points.empty()) throw std::invalid_argument("the fit needs a value for every point");
    std::size_t count = 1;
    for (const auto& nodes : axes) count *= nodes.size();
    if (!held.empty() && held.size() != count) throw std::invalid_argument("the held list needs one entry a node");
    Table shape(names, axes, std::vector<double>(count, 0.0));

    // Number the free nodes
    std::vector<long> column(count, -1);
    long free = 0;
    for (std::size_t node = 0; node < count; ++node)
        if (held.empty() || !held[node]) column[node] = free++;
    if (free == 0) throw std::invalid_argument("every node is held");

    // One row of interpolation weights a training point
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(points.size()), free);
    Eigen::VectorXd right(static_cast<Eigen::Index>(points.size()));
    std::vector<std::size_t> nodes;
    std::vector<double> weights;
    for (std::size_t row = 0; row < points.size(); ++row) {
        if (!std::isfinite(values[row])) throw std::invalid_argument("a training value is not finite");
        shape.weights(points[row], nodes, weights);
        for (std::size_t corner = 0; corner < nodes.size(); ++corner)
            if (column[nodes[corner]] >= 0) matrix(static_cast<Eigen::Index>(row), column[nodes[corner]]) += weights[corner];
        right(static_cast<Eigen::Index>(row)) = values[row];
    }

    // Refuse points that leave a free node undetermined, or one so weakly held that the fit is ill-conditioned
    Eigen::JacobiSVD<Eigen::MatrixXd> svd(matrix, Eigen::ComputeThinU | Eigen::ComputeThinV);
    const auto& singular = svd.singularValues();
    double largest = singular(0);
    FitResult result;
    result.samples = points.size();
    result.free_nodes = static_cast<std::size_t>(free);
    result.rank = 0;
    for (Eigen::Index index = 0; index < singular.size(); ++index)
        if (singular(index) > largest * 1e-12) ++result.rank;
    if (result.rank < static_cast<std::size_t>(free))
        throw std::runtime_error("the training points leave " + std::to_string(free - static_cast<long>(result.rank)) +
                                 " of " + std::to_string(free) + " free nodes undetermined");
    result.condition = largest / singular(singular.size() - 1);
    if (!(result.condition <= max_condition)) {
        char text[160];
        std::snprintf(text, sizeof text, "the fit's condition number %.3g exceeds the bound of %.3g", result.condition,
                      max_condition);
        throw std::runtime_error(text);
    }

    Eigen::VectorXd solution = svd.solve(right);
    if (!solution.allFinite()) throw std::runtime_error("the fit gave a value that is not finite");
    std::vector<double> node_values(count, 0.0);
    for (std::size_t node = 0; node < count; ++node)
        if (column[node] >= 0) node_values[node] = solution(column[node]);
    result.table = Table(names, axes, node_values);
    result.worst_residual = (matrix * solution - right).cwiseAbs().maxCoeff();
    return result;
}

}  // namespace kept::fit
