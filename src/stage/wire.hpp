// Wire of a driven net
#pragma once

#include "poles/poles.hpp"
#include "stage/stage.hpp"

#include <string>
#include <vector>

namespace kept::stage {

// A waveform as the share of the swing moved against time. It is linear between its points, holds its first
// level before them and its last level after them.
struct Waveform {
    std::vector<double> times;    // s, increasing
    std::vector<double> levels;
};

// Points of the stage's pin waveform past its last crossing. The settling goes on along the last stretch's
// exponential, and each point takes the distance to the rail down by sqrt(2).
constexpr int tail_points = 40;

// The stage's pin waveform: its crossings, begun at 0 along the first stretch and settled toward 1 past the last
Waveform pin_waveform(const StageResult& result, const std::string& stage_name);

// Response of 1 / (1 + b1 s + b2 s^2) to a waveform: a sum of ramp responses, one a stretch
class WireResponse {
public:
    WireResponse(double b1, double b2, const Waveform& input, const std::string& name);

    double value(double time) const;

    // First time the response reaches the level; an error when it never does
    double crossing(double level) const;

private:
    poles::TwoPoleResponse response_;
    std::string name_;
    double start_ = 0;
    double initial_ = 0;
    double final_ = 0;
    double slope_bound_ = 0;      // bound on the response's slope
    double time_scale_ = 0;
    std::vector<double> starts_;  // each stretch's start, its length and its rise
    std::vector<double> lengths_;
    std::vector<double> rises_;
};

// Crossing of a waveform's linear stretches, the first at or above the level
double waveform_crossing(const Waveform& waveform, double level, const std::string& name);

// The wire's figures at one sink
struct WireFigures {
    double delay = 0;        // the sink's crossing of the delay level less the pin's, s
    double transition = 0;   // between the slew levels, over the derate, s
    double crossing = 0;     // the sink's crossing of the delay level, on the waveform's time axis
};

// A sink driven by the pin waveform through its path's b1 and b2
WireFigures wire(const Waveform& pin, double b1, double b2, const Levels& levels, const std::string& name);

}  // namespace kept::stage
