// OpenSTA's delay calculators beside KEPT and ngspice on driven nets
#pragma once

#include "design/design.hpp"
#include "liberty/model.hpp"
#include "net/net.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace kept::check {

// The calculators in the order they are run and reported
extern const std::vector<std::string> calculators;

// A driven net as a one-stage design: its driver u0 on input port in, the net w, a receiver uK a pin sink with its
// output on port oK, a port sK a capacitance sink, and the side inputs on ports tie0 and tie1
struct StageDesign {
    design::Design design;
    std::vector<std::string> sinks;     // the sink's pin (u1/A) or port (s1), in the net's sink order
    std::string manifest_sinks;         // the manifest's sink list
    std::string constants;              // the manifest's constants, or -
};

// The pins of a when text: A&!B gives A = 1 and B = 0
std::map<std::string, int> when_values(const std::string& when);

StageDesign stage_design(const net::Net& net, const liberty::Library& library);

// What one report_checks path gives: the driver pin's arrival, and the sink's arrival and slew, in s
struct PathPoints {
    double driver_arrival = 0;
    double sink_arrival = 0;
    double sink_slew = 0;
};

// Read the points of a report_checks -format json text; time_unit is the seconds of one unit of its numbers
PathPoints path_points(const std::string& json, const std::string& driver_pin, const std::string& sink,
                       double time_unit, const std::string& name);

// One calculator's figures of one net
struct CalculatorNet {
    double stage_delay = 0;
    std::vector<std::optional<double>> wire_delays;   // none where the calculator gives the sink no wire delay
    std::vector<double> transitions;
    double seconds = 0;                               // a delay calculation of the net
};

// The compare script's output: by net, then calculator. A missing net, calculator or sink, a garbled line and a
// missing last line are errors.
using CalculatorFigures = std::map<std::string, std::map<std::string, CalculatorNet>>;
CalculatorFigures read_dcalc_output(const std::string& text, const std::string& name,
                                    const std::map<std::string, StageDesign>& designs, double time_unit);

// A net with ngspice's figures and every model's, the calculators' and KEPT's
struct DcalcNet {
    std::string net;
    std::string driver;                          // the driver cell's short name
    std::vector<std::string> sinks;              // the net file's sink nodes
    std::vector<std::string> classes;            // each sink's pole class
    double stage_delay = 0;                      // ngspice's
    std::vector<double> wire_delays;
    std::vector<double> transitions;
    std::map<std::string, CalculatorNet> models;
};

// The report: median and worst error of each figure for each model, over all nets, per driver and per pole class,
// with the nets where a calculator gave no wire delay and the time a net of each model
std::string dcalc_report(const std::vector<DcalcNet>& nets, const std::vector<std::string>& models,
                         const std::string& made_by);

// The larger of two errors by size, the first of equal ones; 0 or 1
std::size_t worse_error(double first, double second);

// Median of the values; an error when there are none
double median(std::vector<double> values);

}  // namespace kept::check
