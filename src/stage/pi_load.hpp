// Pi load of a net
#pragma once

#include "net/net.hpp"
#include "stage/stage.hpp"

#include <string>

namespace kept::stage {

// Moments of the admittance that the driver sees at the source node, every edge cut into pi
// segments. Only R and C count, because with inductance most nets have no pi load. The
// source's own R_S and L_S are on the driver's side, so they are left out.
Admittance admittance(const net::Net& net, int segments);

// O'Brien and Savarino's match to the first three moments. A net without resistance is
// C1 = y1 alone. Moments that no RC pi can match throw, naming the stage.
PiLoad pi_load(const Admittance& y, const std::string& stage_name);

PiLoad pi_load(const net::Net& net, int segments, const std::string& stage_name);

}  // namespace kept::stage
