// Liberty table comparison
#include "check/compare.hpp"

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

}  // namespace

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
