// Sink selection
#include "net/sinks.hpp"

#include <cmath>
#include <stdexcept>

namespace kept::net {

std::size_t worst_sink(const std::vector<double>& delays) {
    if (delays.empty()) throw std::invalid_argument("a net without sinks has no worst sink");
    std::size_t worst = 0;
    for (std::size_t index = 0; index < delays.size(); ++index) {
        if (!std::isfinite(delays[index])) throw std::invalid_argument("sink " + std::to_string(index) + " has no finite delay");
        if (delays[index] > delays[worst]) worst = index;
    }
    return worst;
}

}  // namespace kept::net
