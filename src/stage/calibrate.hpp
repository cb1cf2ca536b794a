// Output capacitance fitted on a shielded load
#pragma once

#include "stage/stage.hpp"

#include <string>

namespace kept::stage {

// Golden-section steps of the fit, and its range as a multiple of the small-signal value
constexpr int calibration_iterations = 30;
constexpr double calibration_range = 2;

// The stage's delay and transition error on the calibration load over 5% or 2 ps, summed in squares over
// every transition of the table
double calibration_error(const DriveTable& table, double c_out, const Levels& levels, const std::string& stage_name);

// The C_out in [0, calibration_range * c_out_ac] at which the stage best follows the calibration load
double fit_output_capacitance(const DriveTable& table, const Levels& levels, const std::string& stage_name);

}  // namespace kept::stage
