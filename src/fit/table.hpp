// Multilinear tables and their least-squares fit
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace kept::fit {

// A table on a rectangular grid of nodes; values are stored with the last axis fastest
class Table {
public:
    Table() = default;
    Table(std::vector<std::string> names, std::vector<std::vector<double>> axes, std::vector<double> values);

    const std::vector<std::string>& names() const { return names_; }
    const std::vector<std::vector<double>>& axes() const { return axes_; }
    const std::vector<double>& values() const { return values_; }
    std::size_t size() const;

    // Multilinear interpolation; a point outside any axis is an error that names the axis
    double lookup(const std::vector<double>& point) const;

    // The nodes and weights that interpolate at a point
    void weights(const std::vector<double>& point, std::vector<std::size_t>& nodes, std::vector<double>& weights) const;

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> axes_;
    std::vector<double> values_;
};

// Text form of a table: a header of comment lines, then "table NAME", one
// "axis NAME COUNT v1 v2 ..." line an axis, and "values COUNT" followed by the values
std::string write_table(const std::string& name, const Table& table, const std::vector<std::string>& comments);
Table read_table(const std::string& text, const std::string& source, std::string& name);

struct FitResult {
    Table table;
    std::size_t samples = 0;
    std::size_t free_nodes = 0;
    std::size_t rank = 0;
    double condition = 0;      // ratio of the largest to the smallest singular value
    double worst_residual = 0; // largest absolute residual on the training points
};

// Least squares of the free node values to the training points; held nodes stay at zero.
// A rank-deficient matrix, or one whose condition exceeds max_condition, is an error.
FitResult fit_table(const std::vector<std::string>& names, const std::vector<std::vector<double>>& axes,
                    const std::vector<std::vector<double>>& points, const std::vector<double>& values,
                    double max_condition, const std::vector<bool>& held = {});

}  // namespace kept::fit
