// Dense whole-network moments
#pragma once

#include "moments/line.hpp"
#include "moments/tree.hpp"
#include "net/net.hpp"

#include <string>

namespace kept::test {

// The whole network from its MNA matrices: node voltages and branch currents stamped into (G + sC) x = b, G
// factored once with a full-pivoting LU, m_k = e^T (-G^-1 C)^k G^-1 b at the node. The oracle of the walk.
moments::Coefficients state_space(const net::Net& net, const std::string& node, moments::Segment model, int segments);

}  // namespace kept::test
