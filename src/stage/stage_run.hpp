// Driver stage on drive curves
#pragma once

#include "stage/stage.hpp"

#include <cstddef>
#include <string>

namespace kept::stage {

// Steps across the swing of the whole load lumped. A stage ends with an error when the pin has not reached the
// last level within its count.
constexpr int steps_per_swing = 10000;

// Steps of a stage by default, 20 such swings
constexpr int default_steps = 200000;

// Charging current of one curve at a level, (C_j + c_out) dx/dt in farads times swings per second.
// The slope is taken in -ln(1 - x), in which an exponentially settling pin is a straight line, and the
// current is linear in the level between recorded levels and held at the end values beyond them.
double curve_current(const DriveCurves& curves, double c_out, std::size_t load, double level);

// Pin current at a time and level: linear in time between the two curves whose crossings of the level
// bracket the time, extrapolated from the two nearest curves outside them, and never below 0
double pin_current(const DriveCurves& curves, double c_out, double time, double level);

// Pin waveform of the curves' cell driving a pi load. R = 0 places C2 at the pin.
StageResult run_stage(const DriveCurves& curves, double c_out, const PiLoad& load, const Levels& levels, int steps,
                      const std::string& stage_name);

// Pin waveform at an input transition, interpolated linearly in transition between the table's bracketing runs
StageResult stage(const DriveTable& table, double transition, const PiLoad& load, const Levels& levels, int steps,
                  const std::string& stage_name);

// Refuse a pi load with a negative or non-finite element
void check_load(const PiLoad& load, const std::string& stage_name);

// Refuse thresholds outside (low, high), slew thresholds out of order or a derate that is not positive
void check_levels(const Levels& levels, double low, double high, const std::string& stage_name);

}  // namespace kept::stage
