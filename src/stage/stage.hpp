// Driver stage on a pi load
#pragma once

#include "liberty/model.hpp"

#include <string>
#include <vector>

namespace kept::stage {

// O'Brien and Savarino's pi load: C1 at the pin, R into C2
struct PiLoad {
    double c1 = 0;   // F
    double r = 0;    // ohm
    double c2 = 0;   // F
};

// Driving-point admittance moments Y(s) = y1 s + y2 s^2 + y3 s^3
struct Admittance {
    double y1 = 0;
    double y2 = 0;
    double y3 = 0;
};

// Pin waveforms of one timing group, output edge and input transition, each into a lumped load.
// A level is the share of the swing that the pin has moved (0 at the starting rail, 1 at the other).
struct DriveCurves {
    double transition = 0;                     // Liberty input transition, s
    std::vector<double> loads;                 // F, increasing
    std::vector<double> levels;                // increasing, in (0, 1)
    std::vector<std::vector<double>> times;    // [load][level], s after the input's delay threshold
    std::vector<double> calibration;           // [level], the same driver into the table's calibration load
};

// Every input transition of one timing group and output edge, with the cell's output capacitance
struct DriveTable {
    std::string cell;
    std::string related_pin;
    std::string when;
    bool output_rises = true;
    double c_out = 0;                          // F, moved out of the curves onto the pin
    double c_out_ac = 0;                       // F, the small-signal value that the fit starts from
    PiLoad calibration_load;                   // the R-shielded load that c_out is fitted on
    std::vector<DriveCurves> transitions;      // increasing transition
};

// Output thresholds as shares of the swing moved, for the edge of the table
struct Levels {
    double delay = 0.5;
    double first = 0.2;      // first slew threshold the pin reaches
    double second = 0.8;
    double derate = 1;
};

// The pin waveform of a stage and its figures
struct StageResult {
    std::vector<double> levels;                // as in the curves
    std::vector<double> times;                 // pin crossing of each level, s after the input's delay threshold
    double delay = 0;                          // input delay threshold to the pin's, s
    double transition = 0;                     // between the slew thresholds over the derate, s
};

}  // namespace kept::stage
