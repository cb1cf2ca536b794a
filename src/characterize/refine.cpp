// Index points where bilinear interpolation needs them
#include "characterize/refine.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>
#include <tuple>

namespace kept::characterize {

namespace {

using CellKey = std::tuple<std::size_t, double, double, double, double>;

void check_axis(const std::vector<double>& axis, const char* name) {
    if (axis.size() < 2) throw std::runtime_error(std::string("a grid needs two ") + name + " at least");
    for (std::size_t index = 0; index < axis.size(); ++index) {
        if (!std::isfinite(axis[index])) throw std::runtime_error(std::string("a grid's ") + name + " are not finite");
        if (index > 0 && !(axis[index] > axis[index - 1]))
            throw std::runtime_error(std::string("a grid's ") + name + " are not strictly increasing");
    }
}

std::vector<CellKey> cells_of(const std::vector<Grid>& grids) {
    std::vector<CellKey> cells;
    for (std::size_t grid = 0; grid < grids.size(); ++grid) {
        const auto& t = grids[grid].transitions;
        const auto& c = grids[grid].loads;
        for (std::size_t i = 0; i + 1 < t.size(); ++i)
            for (std::size_t j = 0; j + 1 < c.size(); ++j) cells.emplace_back(grid, t[i], t[i + 1], c[j], c[j + 1]);
    }
    return cells;
}

double middle(double low, double high) { return low + (high - low) / 2; }

}  // namespace

const Entry& Grid::at(double transition, double load) const {
    auto found = entries.find({transition, load});
    if (found == entries.end()) throw std::runtime_error("a grid point has no entry");
    return found->second;
}

double bound(double value, const Rule& rule) { return std::max(rule.relative * std::abs(value), rule.absolute); }

bool meets_bound(const CellCheck& check) { return check.share <= 1; }

double miss_share(const Entry& simulated, const Entry& interpolated, const Rule& rule, bool* delay_worse) {
    if (!std::isfinite(simulated.delay) || !std::isfinite(simulated.transition) ||
        !std::isfinite(interpolated.delay) || !std::isfinite(interpolated.transition))
        throw std::runtime_error("a centre check met a value that is not finite");
    double delay = std::abs(interpolated.delay - simulated.delay) / bound(simulated.delay, rule);
    double transition = std::abs(interpolated.transition - simulated.transition) / bound(simulated.transition, rule);
    if (delay_worse) *delay_worse = delay >= transition;
    return std::max(delay, transition);
}

std::string check_text(const CellCheck& check) {
    double simulated = check.delay_worse ? check.simulated.delay : check.simulated.transition;
    double interpolated = check.delay_worse ? check.interpolated.delay : check.interpolated.transition;
    char text[240];
    std::snprintf(text, sizeof text,
                  "%s at the centre of %.4g-%.4g ps by %.4g-%.4g fF: %.3f ps between points against %.3f ps "
                  "simulated (%+.2f%%, %+.3f ps, %.2f of the bound)",
                  check.delay_worse ? "delay" : "transition", check.transition_low * 1e12, check.transition_high * 1e12,
                  check.load_low * 1e15, check.load_high * 1e15, interpolated * 1e12, simulated * 1e12,
                  simulated != 0 ? 100 * (interpolated / simulated - 1) : 0.0, (interpolated - simulated) * 1e12,
                  check.share);
    return text;
}

Refinement refine(std::vector<Grid>& grids, const Simulate& simulate, const Rule& rule) {
    if (!(rule.split_share > 0) || !(rule.split_share <= 1) || rule.splits < 0)
        throw std::runtime_error("the refinement rule needs a split share in (0, 1] and a count of splits");
    for (const auto& grid : grids) {
        check_axis(grid.transitions, "transitions");
        check_axis(grid.loads, "loads");
        for (double t : grid.transitions)
            for (double c : grid.loads) grid.at(t, c);
    }

    Refinement result;
    std::map<CellKey, CellCheck> checks;
    std::vector<CellKey> unchecked = cells_of(grids);
    for (int round = 1;; ++round) {
        // Simulate the centres of the cells not checked yet
        std::vector<Query> queries;
        for (const auto& [grid, t0, t1, c0, c1] : unchecked) queries.push_back({grid, middle(t0, t1), middle(c0, c1)});
        std::vector<Entry> centres;
        if (!queries.empty() && !simulate("centre-" + std::to_string(round), queries, centres)) {
            result.ok = false;
            return result;
        }
        if (centres.size() != queries.size()) throw std::runtime_error("a centre stage gave the wrong count of entries");
        result.centres += queries.size();

        // Judge each centre against its four corners
        std::set<std::pair<std::size_t, double>> new_transitions, new_loads;
        for (std::size_t index = 0; index < unchecked.size(); ++index) {
            const auto& [grid, t0, t1, c0, c1] = unchecked[index];
            const Grid& g = grids[grid];
            Entry mean;
            mean.delay = (g.at(t0, c0).delay + g.at(t0, c1).delay + g.at(t1, c0).delay + g.at(t1, c1).delay) / 4;
            mean.transition = (g.at(t0, c0).transition + g.at(t0, c1).transition + g.at(t1, c0).transition +
                               g.at(t1, c1).transition) / 4;
            CellCheck check{grid, t0, t1, c0, c1, centres[index], mean, 0, true};
            check.share = miss_share(check.simulated, check.interpolated, rule, &check.delay_worse);
            checks[unchecked[index]] = check;
            if (round <= rule.splits && check.share > rule.split_share) {
                new_transitions.insert({grid, queries[index].transition});
                new_loads.insert({grid, queries[index].load});
            }
        }
        if (new_transitions.empty()) break;

        // Split in both axes, keeping each centre as a grid point
        for (std::size_t index = 0; index < queries.size(); ++index)
            if (new_transitions.count({queries[index].grid, queries[index].transition}) &&
                new_loads.count({queries[index].grid, queries[index].load}))
                grids[queries[index].grid].entries[{queries[index].transition, queries[index].load}] = centres[index];
        for (const auto& [grid, value] : new_transitions) {
            grids[grid].transitions.push_back(value);
            ++result.added_transitions;
        }
        for (const auto& [grid, value] : new_loads) {
            grids[grid].loads.push_back(value);
            ++result.added_loads;
        }
        for (auto& grid : grids) {
            std::sort(grid.transitions.begin(), grid.transitions.end());
            std::sort(grid.loads.begin(), grid.loads.end());
        }

        // Simulate the new grid points
        std::vector<Query> points;
        for (std::size_t grid = 0; grid < grids.size(); ++grid)
            for (double t : grids[grid].transitions)
                for (double c : grids[grid].loads)
                    if (!grids[grid].entries.count({t, c})) points.push_back({grid, t, c});
        std::vector<Entry> values;
        if (!points.empty() && !simulate("grid-" + std::to_string(round + 1), points, values)) {
            result.ok = false;
            return result;
        }
        if (values.size() != points.size()) throw std::runtime_error("a grid stage gave the wrong count of entries");
        for (std::size_t index = 0; index < points.size(); ++index)
            grids[points[index].grid].entries[{points[index].transition, points[index].load}] = values[index];
        result.added_points += points.size();

        // Keep the checks of cells that still stand, and check the new ones
        std::map<CellKey, CellCheck> kept;
        unchecked.clear();
        for (const auto& cell : cells_of(grids)) {
            auto found = checks.find(cell);
            if (found != checks.end())
                kept.insert(*found);
            else
                unchecked.push_back(cell);
        }
        checks.swap(kept);
    }

    // Report the worst centre of each grid's final cells
    result.worst.resize(grids.size());
    std::vector<bool> seen(grids.size(), false);
    for (const auto& [key, check] : checks) {
        std::size_t grid = std::get<0>(key);
        if (!seen[grid] || check.share > result.worst[grid].share) result.worst[grid] = check;
        seen[grid] = true;
    }
    return result;
}

}  // namespace kept::characterize
