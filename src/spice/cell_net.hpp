// Driven nets at transistor level
#pragma once

#include "kit/corner.hpp"
#include "kit/sensitize.hpp"
#include "kit/verilog.hpp"
#include "kit/paths.hpp"
#include "liberty/model.hpp"
#include "net/net.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace kept::spice {

struct CellNetSettings {
    std::string deck_template = "spice/cell_net.sp.in";
    int segments = 32;              // pi segments an edge, from the convergence run
    int steps = 2000;               // most steps over a shard's run, from the convergence run
    std::size_t shard_nets = 12;    // nets side by side in one circuit
    Options run;
};

// Load of a receiver's output
constexpr double receiver_load = 2e-15;

// The ramp starts after the circuit has rested at its operating point
constexpr double net_start_time = 20e-12;

// What the transistor run of one net measured, at the library's thresholds, times from the input's delay threshold
struct NetMeasures {
    bool ok = false;
    std::string reason;
    double stage_delay = 0;
    double pin_transition = 0;
    std::vector<double> arrivals;       // a sink each, in file order
    std::vector<double> transitions;
    std::string waveforms;              // file of the input, pin and sink voltages against time
};

struct NetRun {
    std::vector<NetMeasures> nets;      // in the order given
    Outcome outcome;
};

// Run of every net that the deck gives, with its window: the ramp, twice the driver's delay and transition at the
// net's total capacitance, three times the lines' resistance into that capacitance, and 100 ps. Every value is read
// from the texts that ngspice gets, so that a fault in KEPT's net reader cannot move the reference.
double net_stop_time(const net::Net& net, const liberty::Library& library);

// Shards of at most shard_nets nets, taken in order of input transition and then of name
std::vector<std::vector<std::size_t>> net_shards(const std::vector<net::Net>& nets, std::size_t shard_nets);

// Simulate the nets side by side, a shard a circuit under one .lib, and measure them from the written vectors
NetRun run_cell_nets(const std::string& name, const std::vector<net::Net>& nets, const liberty::Library& library,
                     const kit::Kit& kit, const kit::Corner& corner, const CellNetSettings& settings);

// What the kit says of a cell: its ports in netlist order, and its arcs with their side states
struct KitCell {
    std::vector<std::string> ports;
    kit::CellView view;
    std::vector<kit::ArcStates> arcs;
};

class KitCells {
public:
    explicit KitCells(const kit::Kit& kit) : kit_(kit) {}

    const KitCell& get(const std::string& cell);

private:
    const kit::Kit& kit_;
    std::map<std::string, KitCell> cells_;
};

// A value as a deck writes it, to nine digits
std::string spice_number(double value);

// Liberty transition at an input as the share of a full ramp, in the input's own edge
double ramp_share(const liberty::Header& header, bool input_rises);

// One edge as pi segments of R, L and C between two nodes, from the values as the net file wrote them
std::string ladder_text(const net::Edge& edge, const std::string& name, int segments, const std::string& from,
                        const std::string& to, const std::string& net_name);

// Times and voltages of one net's saved waveforms: columns time, in, pin and a sink each
struct NetWaveforms {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> pin;
    std::vector<std::vector<double>> sinks;
};

NetWaveforms read_net_waveforms(const std::string& path);

}  // namespace kept::spice
