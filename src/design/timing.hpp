// Stages and wires of a design, with transitions propagated from its inputs
#pragma once

#include "design/design.hpp"
#include "poles/model.hpp"
#include "stage/driven.hpp"

#include <map>
#include <string>
#include <vector>

namespace kept::design {

// One edge of a sink: the wire under the pin waveform of the net's worst group
struct SinkEdge {
    double wire_delay = 0;    // s
    double transition = 0;    // s
    double arrival = 0;       // from the driver's input threshold, or from the input port's
};

// One timing group of the driver's arc at one output edge
struct GroupEdge {
    std::string related_pin;
    std::string when;
    std::string sdf_cond;
    bool output_rises = true;
    bool input_rises = true;
    double input_transition = 0;   // s, propagated to the related pin
    double delay = 0;              // stage delay, s
    double pin_transition = 0;     // s
    stage::DrivenNet figures;
};

struct NetEdge {
    bool rises = true;
    double capacitance = 0;              // wire and sinks, F
    std::vector<GroupEdge> groups;       // a cell-driven net's, in the library's order
    std::size_t worst = 0;               // the group of the largest pin transition, the first of equal ones
    std::vector<SinkEdge> sinks;         // in the order of the net's sinks
    net::Net tree;                       // with the loads of this edge, and the worst group's driver
};

struct NetTiming {
    const Net* net = nullptr;
    NetEdge rise;
    NetEdge fall;

    const NetEdge& edge(bool rises) const { return rises ? rise : fall; }
};

// A design rule that a figure breaks
struct RuleBreak {
    std::string net;
    std::string text;
};

struct DesignTiming {
    std::vector<NetTiming> nets;         // in the order they were computed, from the inputs
    std::vector<RuleBreak> breaks;       // empty when every rule holds
    std::vector<std::string> skipped;    // nets behind a break, not computed
};

struct TimingSettings {
    int segments = 32;
    int steps = stage::default_steps;
};

// The larger of two pin transitions, the first of equal ones; 0 or 1
std::size_t larger_transition(double first, double second);

// Whether a figure lies within its limit; a value that equals it is kept
bool within(double value, double limit);

// Instances in an order where every driver comes before its loads; a loop is an error naming its instances
std::vector<const Instance*> instance_order(const Design& design);

// Propagate the transitions and compute every stage and wire. Rule breaks are collected, not thrown; any other
// fault throws.
DesignTiming time_design(const Design& design, const liberty::Library& library,
                         const std::vector<stage::DriveTable>& tables, const poles::DelayModel& delay_model,
                         const TimingSettings& settings = {});

// KEPT's delay of a path whose every stage runs the group that the constants select, at the transition that the
// previous stage of the same kind gives, where the design's figures propagate the largest transition of all groups.
// A side input that no constant holds is an error.
struct SelectedPath {
    double delay = 0;
    std::vector<std::string> groups;    // the when text of each stage's group
};

SelectedPath selected_path(const Design& design, const DesignTiming& timing, const liberty::Library& library,
                           const std::vector<stage::DriveTable>& tables, const poles::DelayModel& delay_model,
                           const std::string& from, const std::vector<std::string>& through, const std::string& to,
                           bool start_rises, const TimingSettings& settings = {});

}  // namespace kept::design
