// Fitting and judging KEPT's delay tables
#pragma once

#include "fit/reference.hpp"
#include "fit/table.hpp"
#include "poles/model.hpp"
#include "poles/poles.hpp"

#include <map>
#include <string>
#include <vector>

namespace kept::fit {

struct FitSettings {
    // Nodes of the joint table: log10 zeta across both classes, split at 0, and the slew axis
    std::vector<double> zeta_nodes{-1.05, -0.75, -0.5, -0.25, 0, 0.15, 0.3, 0.5, 0.75, 1, 1.5, 2};
    std::vector<double> slew_nodes{0, 0.03, 0.1, 0.25, 0.45, 0.6, 0.75, 0.9, 0.97, 1};
    double max_condition = 1e4;
};

// The fit of one output: a joint table over both classes, stored split at zeta = 1
struct OutputFit {
    poles::Output output = poles::Output::delay;
    FitResult result;
    std::vector<std::string> held;   // nodes held at q = 0 and why
};

struct Fitted {
    poles::DelayModel model;
    std::vector<OutputFit> outputs;
};

// What a sample is judged on: a step at 90% only, a ramp on every output
std::vector<poles::Output> outputs_of(const Sample& sample);

// Least squares on the training half inside the domain; a failed training point is an error
Fitted fit_model(const std::vector<Measured>& measured, const FitSettings& settings, const poles::Levels& levels);

// One figure of one sample against its reference
struct Judged {
    std::string key;
    Role role = Role::train;
    std::string group;
    poles::PoleClass pole_class = poles::PoleClass::real;
    poles::Output output = poles::Output::delay;
    double zeta = 0;
    double slew = 0;
    bool inside = false;
    std::string reason;     // why the path lies outside the domain
    double reference = 0;
    double model = 0;
    double core = 0;
    double error = 0;       // KEPT against the ladder
    double core_error = 0;  // the exact two-pole core alone against the ladder
    double bound = 0;
    bool judged = false;    // held to its bound: inside, not trained on, and up to 0.999 on the slew axis
};

// Every figure of every sample; a failed reference is an error, never a pass
std::vector<Judged> judge(const poles::DelayModel& model, const std::vector<Measured>& measured,
                          const poles::Levels& levels);

// Worst core error outside the domain, by table name, over the grid and the draw
std::map<std::string, double> outside_errors(const std::vector<Judged>& judged);

// Largest node difference between two models, which must share their tables' axes
double largest_node_difference(const poles::DelayModel& a, const poles::DelayModel& b, std::string& where);

// Every measured sample with its path quantities, coordinates, references and core figures
std::string samples_csv(const std::vector<Measured>& measured, const poles::Levels& levels);

}  // namespace kept::fit
