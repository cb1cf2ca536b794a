// Driven nets against ngspice
#pragma once

#include "check/compare.hpp"
#include "check/pending.hpp"
#include "net/net.hpp"
#include "spice/cell_net.hpp"
#include "stage/driven.hpp"

#include <map>
#include <string>
#include <vector>

namespace kept::check {

// The bound of a figure: 5% or 2 ps, whichever is larger, and 10% on an underdamped path
constexpr double net_bound_share = 0.05;
constexpr double net_underdamped_share = 0.10;
constexpr double net_bound_floor = 2e-12;

double net_bound(double reference, bool underdamped);

// One figure of one net: ngspice, KEPT and both baselines
struct NetFigure {
    std::string net;
    std::string sink;            // empty for the stage
    std::string figure;          // stage_delay, pin_transition, wire_delay or transition
    double ngspice = 0;
    double kept = 0;
    double lumped = 0;           // total capacitance
    double effective = 0;        // effective capacitance
    bool underdamped = false;
    bool inside = true;          // the sink's domain verdict
    bool judged = false;         // the pin transition is reported, not judged
    double bound = 0;
    bool pass = true;

    std::string id() const;      // NET/FIGURE or NET/FIGURE/SINK, as a pending row names it
    double error() const;        // KEPT against ngspice, relative
};

// A net with what the transistor run measured and what KEPT gives
struct NetCase {
    net::Net net;
    spice::NetMeasures measured;
    stage::DrivenNet model;
    std::string failure;         // why KEPT or ngspice gave no figures
};

// Every figure of a net, judged where the bound applies; a net that failed gives none
std::vector<NetFigure> net_figures(const NetCase& item);

std::vector<Verdict> net_verdicts(const std::vector<NetFigure>& figures);

// Report of the nets: a table each of stage delay, wire delay and sink transition, with the baselines
std::string nets_report(const std::string& title, const std::vector<NetCase>& cases,
                        const std::vector<NetFigure>& figures, const std::string& made_by);

// Figures as CSV, for tests and for a later look
std::string nets_csv(const std::vector<NetFigure>& figures);

// The ngspice figures of a CSV that nets_csv wrote, by id; a garbled or repeated row is an error
std::map<std::string, double> read_net_figures(const std::string& text, const std::string& source);

// Largest relative change of each kind of figure between two runs of the same nets, by kind
std::map<std::string, Difference> compare_net_figures(const std::map<std::string, double>& reference,
                                                      const std::map<std::string, double>& other);

}  // namespace kept::check
