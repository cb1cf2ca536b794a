// NLDM table lookup
#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "liberty/model.hpp"

namespace kept::liberty {

namespace {

void check_axis(const std::vector<double>& axis, const char* name)
{
    if (axis.empty())
        throw std::invalid_argument(std::string("table ") + name + " is empty");
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]))
            throw std::invalid_argument(std::string("table ") + name + " holds a value that is not finite");
        if (k > 0 && !(axis[k] > axis[k - 1]))
            throw std::invalid_argument(std::string("table ") + name + " is not strictly increasing at point "
                                        + std::to_string(k));
    }
}

struct Span {
    std::size_t low = 0;
    std::size_t high = 0;
    double fraction = 0;
};

// Pick the interval nearest to x; beyond either end it extrapolates the end interval
Span locate(const std::vector<double>& axis, double x)
{
    Span span;
    if (axis.size() == 1)
        return span;

    std::size_t above = static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin());
    span.low = std::min(above == 0 ? 0 : above - 1, axis.size() - 2);
    span.high = span.low + 1;
    span.fraction = (x - axis[span.low]) / (axis[span.high] - axis[span.low]);
    return span;
}

}  // namespace

double Table::lookup(double transition, double capacitance) const
{
    check_axis(index_1, "index_1");
    check_axis(index_2, "index_2");
    if (values.size() != index_1.size() * index_2.size())
        throw std::invalid_argument("table has " + std::to_string(values.size()) + " values, expected "
                                    + std::to_string(index_1.size()) + " x " + std::to_string(index_2.size()));
    if (!std::isfinite(transition) || !std::isfinite(capacitance))
        throw std::invalid_argument("table lookup point is not finite");

    Span row = locate(index_1, transition);
    Span column = locate(index_2, capacitance);

    // Interpolate along index_2 on both rows, then along index_1
    double low = at(row.low, column.low) + column.fraction * (at(row.low, column.high) - at(row.low, column.low));
    double high = at(row.high, column.low) + column.fraction * (at(row.high, column.high) - at(row.high, column.low));
    return low + row.fraction * (high - low);
}

}  // namespace kept::liberty
