// Index points where bilinear interpolation needs them
#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace kept::characterize {

struct Entry {
    double delay = 0;
    double transition = 0;
};

// One output edge of a timing group: its index values and an entry at every grid point
struct Grid {
    std::vector<double> transitions;
    std::vector<double> loads;
    std::map<std::pair<double, double>, Entry> entries;

    const Entry& at(double transition, double load) const;
};

struct Query {
    std::size_t grid = 0;
    double transition = 0;
    double load = 0;
};

// Simulates the queries of one stage in order; false when any of them failed
using Simulate = std::function<bool(const std::string& stage, const std::vector<Query>& queries,
                                    std::vector<Entry>& entries)>;

struct Rule {
    double relative = 0.05;      // the bound between points: 5% or 2 ps, whichever is larger
    double absolute = 2e-12;
    double split_share = 0.5;    // a centre that misses more than this share of the bound splits its cell
    int splits = 2;              // rounds of splitting at most
};

// A grid cell, its centre as simulated and as the four corners interpolate it
struct CellCheck {
    std::size_t grid = 0;
    double transition_low = 0, transition_high = 0;
    double load_low = 0, load_high = 0;
    Entry simulated;
    Entry interpolated;
    double share = 0;            // error over the bound, the larger of delay and transition
    bool delay_worse = true;     // the delay gives the share
};

struct Refinement {
    bool ok = true;                      // every simulation ran
    std::size_t centres = 0;             // centre points simulated
    std::size_t added_points = 0;        // grid points simulated beyond the first grid
    std::size_t added_transitions = 0;   // index values added, over every grid
    std::size_t added_loads = 0;
    std::vector<CellCheck> worst;        // the worst centre of each grid's final cells, by grid
};

double bound(double value, const Rule& rule);
bool meets_bound(const CellCheck& check);
double miss_share(const Entry& simulated, const Entry& interpolated, const Rule& rule, bool* delay_worse = nullptr);

// The cell, the figure that gives the share, both values and the error, for a report line
std::string check_text(const CellCheck& check);

// Check the centre of every cell, split each cell whose centre misses more than the split share in both axes
// at its centre, and check the new cells again, at most rule.splits times
Refinement refine(std::vector<Grid>& grids, const Simulate& simulate, const Rule& rule);

}  // namespace kept::characterize
