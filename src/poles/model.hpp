// KEPT's delay model: the exact two-pole core and its fitted corrections
#pragma once

#include "fit/table.hpp"
#include "liberty/model.hpp"
#include "moments/line.hpp"
#include "moments/tree.hpp"
#include "net/net.hpp"

#include <map>
#include <string>
#include <vector>

#include "poles/poles.hpp"

namespace kept::poles {

// Thresholds as fractions of the swing, for a rising input and output
struct Levels {
    double input = 0.5;
    double delay = 0.5;
    double low = 0.2;
    double high = 0.8;
    double derate = 1;
};

Levels levels_from(const liberty::Header& header);

// Full swing time of a ramp whose Liberty transition is S
double full_ramp(double transition, const Levels& levels);

enum class Output { delay, delay90, transition };
std::string output_name(Output output);

// The exact two-pole figure: a delay from the input's threshold, or a Liberty transition.
// A transition of 0 is a step.
double core_figure(Output output, double b1, double b2, double transition, const Levels& levels);

// What the domain needs besides b1 and b2
struct Path {
    double b1 = 0;
    double b2 = 0;
    double flight_time = 0;     // sum of sqrt(L C) over the path's edges
    double inductive_b2 = 0;    // the part of b2 that inductance brings
    double lumped_b2 = 0;       // how much lumping the off-path subtrees adds to b2
};

// The path of a line, and of a sink of a tree on its main path
Path line_path(const moments::Line& line);
Path tree_path(const net::Net& net, const std::string& sink_node, moments::Segment model, int segments);
std::vector<Path> tree_paths(const net::Net& net, moments::Segment model, int segments);   // every sink in order

// The document's constant of a class: delay = K tau, with its step values at 90%
double document_constant(PoleClass pole_class);

struct Domain {
    bool inside = false;
    std::string reason;         // why a path lies outside
};

// Limits of the model's domain (doc/method.rst, Domain)
constexpr double domain_ringing_times = 4;      // half the ramp against the ringing's decay time 2 b2 / b1
constexpr double domain_flight_times = 4;       // an overdamped ramp against the path's flight time
constexpr double domain_inductive_share = 0.05; // share of b2 that inductance may hold without that ramp
constexpr double domain_step_flight = 0.2;      // a step's flight time against b1
constexpr double domain_lumped_share = 0.05;    // share of b2 that lumping off-path subtrees may add
constexpr double domain_lowest_zeta = 0.0892;   // the zeta axis of the tables runs over log10 -1.05 to 2
constexpr double domain_highest_zeta = 100;

Domain domain(const Path& path, double transition, const Levels& levels, Output output);

// Table coordinates: log10 zeta, and the slew axis S / (S + T_n) with T_n = max(b1, 2 pi sqrt(b2))
double net_time_scale(double b1, double b2);
double slew_coordinate(double transition, double b1, double b2);
std::vector<double> coordinates(double b1, double b2, double transition);
bool underdamped(double b1, double b2);
std::string table_name(bool under, Output output);

// Nets above this on the slew axis are not judged
constexpr double judged_slew_limit = 0.999;

struct Figure {
    double value = 0;        // KEPT's figure
    double core = 0;         // the exact two-pole figure alone
    bool corrected = false;  // a table corrected the core
    Domain domain;
    double outside_error = 0;   // worst error measured outside the domain, for a figure outside it
};

class DelayModel {
public:
    DelayModel() = default;
    DelayModel(std::map<std::string, fit::Table> tables, std::map<std::string, double> outside)
        : tables_(std::move(tables)), outside_(std::move(outside)) {}

    // Read the six tables and the outside errors of a models folder; anything missing or garbled is an error
    static DelayModel load(const std::string& folder);

    // Inside the domain the core is corrected by its class's table; outside it the core stands alone
    Figure figure(Output output, const Path& path, double transition, const Levels& levels) const;

    // The table correction q at a point, the double-pole band reading both classes at zeta = 1
    double correction(Output output, double b1, double b2, double transition) const;

    const std::map<std::string, fit::Table>& tables() const { return tables_; }
    const std::map<std::string, double>& outside() const { return outside_; }

private:
    std::map<std::string, fit::Table> tables_;
    std::map<std::string, double> outside_;   // by table name
};

}  // namespace kept::poles
