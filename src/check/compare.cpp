// Liberty table comparison
#include "check/compare.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace kept::check {

namespace {

const liberty::Cell& find_cell(const liberty::Library& library, const std::string& name) {
    for (const auto& cell : library.cells)
        if (cell.name == name) return cell;
    throw std::runtime_error("cell " + name + " is missing from " + library.name);
}

bool same_index(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size()) return false;
    for (std::size_t index = 0; index < a.size(); ++index)
        if (std::abs(a[index] - b[index]) > 1e-9 * std::abs(a[index])) return false;
    return true;
}

void compare_table(const std::string& where, const liberty::Table& reference, const liberty::Table& other,
                   Difference& worst, std::size_t& entries) {
    if (!same_index(reference.index_1, other.index_1) || !same_index(reference.index_2, other.index_2) ||
        reference.values.size() != other.values.size())
        throw std::runtime_error(where + ": the indices differ, so the entries cannot be compared");
    for (std::size_t i = 0; i < reference.index_1.size(); ++i)
        for (std::size_t j = 0; j < reference.index_2.size(); ++j) {
            double a = reference.at(i, j), b = other.at(i, j);
            if (!std::isfinite(a) || !std::isfinite(b) || a == 0)
                throw std::runtime_error(where + ": entry " + std::to_string(i) + "," + std::to_string(j) +
                                         " cannot be compared relatively");
            double relative = std::abs(b - a) / std::abs(a);
            ++entries;
            if (relative > worst.relative || worst.where.empty())
                worst = {where + "[" + std::to_string(i) + "," + std::to_string(j) + "]", a, b, relative};
        }
}

// Crossing time of a level, linear between recorded levels
double crossing(const std::vector<double>& levels, const std::vector<double>& times, double level, const std::string& where) {
    auto above = std::upper_bound(levels.begin(), levels.end(), level);
    if (above == levels.begin() || above == levels.end())
        throw std::runtime_error(where + ": a threshold lies outside the recorded levels");
    std::size_t high = static_cast<std::size_t>(above - levels.begin());
    double fraction = (level - levels[high - 1]) / (levels[high] - levels[high - 1]);
    return times[high - 1] + fraction * (times[high] - times[high - 1]);
}

void compare_value(const std::string& where, double reference, double value, Difference& worst) {
    if (!std::isfinite(reference) || !std::isfinite(value) || reference == 0)
        throw std::runtime_error(where + " cannot be compared relatively");
    double relative = std::abs(value - reference) / std::abs(reference);
    if (relative > worst.relative || worst.where.empty()) worst = {where, reference, value, relative};
}

}  // namespace

DriveComparison compare_drive(const std::vector<stage::DriveTable>& reference, const std::vector<stage::DriveTable>& other,
                              const stage::Levels& rising, const stage::Levels& falling) {
    DriveComparison result;
    if (reference.size() != other.size()) throw std::runtime_error("the drive files hold different numbers of tables");
    for (std::size_t index = 0; index < reference.size(); ++index) {
        const auto& a = reference[index];
        const auto& b = other[index];
        std::string name = a.cell + " " + a.related_pin + (a.when.empty() ? "" : "[" + a.when + "]") +
                           (a.output_rises ? " rise" : " fall");
        if (a.cell != b.cell || a.related_pin != b.related_pin || a.when != b.when || a.output_rises != b.output_rises ||
            a.transitions.size() != b.transitions.size())
            throw std::runtime_error(name + ": the tables differ in group, edge or transitions");
        compare_value(name + " C_out", a.c_out, b.c_out, result.c_out);
        const stage::Levels& levels = a.output_rises ? rising : falling;
        for (std::size_t run = 0; run < a.transitions.size(); ++run) {
            const auto& x = a.transitions[run];
            const auto& y = b.transitions[run];
            if (!same_index(x.loads, y.loads) || !same_index(x.levels, y.levels) || x.transition != y.transition ||
                x.times.size() != y.times.size())
                throw std::runtime_error(name + ": the curves differ in transition, loads or levels");
            for (std::size_t load = 0; load < x.times.size(); ++load) {
                std::string where = name + " at " + std::to_string(x.transition * 1e12) + " ps into load " +
                                    std::to_string(load + 1);
                double delay_a = crossing(x.levels, x.times[load], levels.delay, where);
                double delay_b = crossing(y.levels, y.times[load], levels.delay, where);
                compare_value(where + " delay", delay_a, delay_b, result.delay);
                double slew_a = crossing(x.levels, x.times[load], levels.second, where) -
                                crossing(x.levels, x.times[load], levels.first, where);
                double slew_b = crossing(y.levels, y.times[load], levels.second, where) -
                                crossing(y.levels, y.times[load], levels.first, where);
                compare_value(where + " transition", slew_a, slew_b, result.transition);
                result.delay_absolute = std::max(result.delay_absolute, std::abs(delay_b - delay_a));
                result.transition_absolute = std::max(result.transition_absolute, std::abs(slew_b - slew_a));
                ++result.curves;
            }
        }
    }
    return result;
}

Comparison compare(const liberty::Library& reference, const liberty::Library& other) {
    Comparison result;
    if (reference.cells.size() != other.cells.size())
        throw std::runtime_error("the libraries hold different numbers of cells");
    for (const auto& cell : reference.cells) {
        const auto& twin = find_cell(other, cell.name);
        for (const auto& pin : cell.pins) {
            const liberty::Pin* match = nullptr;
            for (const auto& candidate : twin.pins)
                if (candidate.name == pin.name) match = &candidate;
            if (!match || match->timing.size() != pin.timing.size())
                throw std::runtime_error(cell.name + "/" + pin.name + ": the timing groups differ");
            for (std::size_t arc = 0; arc < pin.timing.size(); ++arc) {
                const auto& a = pin.timing[arc];
                const auto& b = match->timing[arc];
                if (a.related_pin != b.related_pin || a.when != b.when)
                    throw std::runtime_error(cell.name + "/" + pin.name + ": timing group " + std::to_string(arc) +
                                             " differs in related_pin or when");
                std::string where = cell.name + " " + a.related_pin + "-" + pin.name + (a.when.empty() ? "" : "[" + a.when + "]");
                compare_table(where + " cell_rise", a.cell_rise, b.cell_rise, result.delay, result.entries);
                compare_table(where + " cell_fall", a.cell_fall, b.cell_fall, result.delay, result.entries);
                compare_table(where + " rise_transition", a.rise_transition, b.rise_transition, result.transition,
                              result.entries);
                compare_table(where + " fall_transition", a.fall_transition, b.fall_transition, result.transition,
                              result.entries);
            }
        }
    }
    return result;
}

}  // namespace kept::check
