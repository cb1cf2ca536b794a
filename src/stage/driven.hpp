// Driven nets
#pragma once

#include "liberty/model.hpp"
#include "net/net.hpp"
#include "net/netfile.hpp"
#include "poles/model.hpp"
#include "stage/evaluate.hpp"
#include "stage/wire.hpp"

#include <string>
#include <vector>

namespace kept::stage {

// The net reader's lookups in KEPT's Liberty: a pin's capacitance for its own edge, and a driver's timing group
net::CellLookup library_cells(const liberty::Library& library);

// A baseline's wire: its own pin transition as a ramp through KEPT's delay tables
struct BaselineSink {
    double wire_delay = 0;
    double arrival = 0;
    double transition = 0;
};

struct DrivenSink {
    std::string node;
    poles::Path path;                 // main path at R_S = 0, the off-path subtrees lumped
    double wire_delay = 0;            // the sink's crossing of the delay threshold less the pin's
    double arrival = 0;               // stage delay plus wire delay
    double transition = 0;
    poles::Domain delay_domain;       // the delay tables' verdict, with the pin transition as the ramp's
    poles::Domain transition_domain;
    BaselineSink lumped;
    BaselineSink effective;
};

struct DrivenNet {
    PiLoad load;
    StageFigures stage;
    Waveform pin;
    std::vector<DrivenSink> sinks;    // in file order
    std::size_t worst = 0;            // the latest arrival, the first of equal ones
};

// Thresholds of the wire for an output edge, as the delay tables take them
poles::Levels wire_levels(const Levels& levels);

// The stage into the net's pi load, then every sink driven by the pin waveform; every edge is cut into the
// given pi segments, for the pi load and the wire alike
DrivenNet evaluate_net(const liberty::Library& library, const std::vector<DriveTable>& tables,
                       const poles::DelayModel& delay_model, const net::Net& net, int segments,
                       int steps = default_steps);

}  // namespace kept::stage
