// Sink selection
#pragma once

#include <vector>

namespace kept::net {

// Index of the largest delay; the first of equal delays wins, and a NaN or an empty list is an error
std::size_t worst_sink(const std::vector<double>& delays);

}  // namespace kept::net
