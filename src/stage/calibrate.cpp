// Output capacitance fitted on a shielded load
#include "stage/calibrate.hpp"

#include "stage/stage_run.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace kept::stage {

namespace {

// Crossing time of a level, linear between recorded levels
double crossing(const std::vector<double>& levels, const std::vector<double>& times, double level) {
    auto above = std::upper_bound(levels.begin(), levels.end(), level);
    if (above == levels.begin() || above == levels.end())
        throw std::runtime_error("a calibration threshold lies outside the recorded levels");
    std::size_t high = static_cast<std::size_t>(above - levels.begin());
    double fraction = (level - levels[high - 1]) / (levels[high] - levels[high - 1]);
    return times[high - 1] + fraction * (times[high] - times[high - 1]);
}

double share(double value, double reference) {
    return (value - reference) / std::max(0.05 * std::abs(reference), 2e-12);
}

}  // namespace

double calibration_error(const DriveTable& table, double c_out, const Levels& levels, const std::string& stage_name) {
    const PiLoad& load = table.calibration_load;
    if (!(load.c1 > 0 && load.r > 0 && load.c2 > 0))
        throw std::runtime_error("stage " + stage_name + ": the table has no calibration load");
    double sum = 0;
    for (const auto& curves : table.transitions) {
        if (curves.calibration.size() != curves.levels.size())
            throw std::runtime_error("stage " + stage_name + ": the calibration load has no run at every transition");
        auto result = run_stage(curves, c_out, load, levels, default_steps, stage_name);
        double delay = crossing(curves.levels, curves.calibration, levels.delay);
        double transition = (crossing(curves.levels, curves.calibration, levels.second) -
                             crossing(curves.levels, curves.calibration, levels.first)) / levels.derate;
        sum += std::pow(share(result.delay, delay), 2) + std::pow(share(result.transition, transition), 2);
    }
    return sum;
}

double fit_output_capacitance(const DriveTable& table, const Levels& levels, const std::string& stage_name) {
    if (!(table.c_out_ac > 0) || !std::isfinite(table.c_out_ac))
        throw std::runtime_error("stage " + stage_name + ": the small-signal C_out must be positive");

    // Narrow the range by the golden section, keeping the lower error's side
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double low = 0, high = calibration_range * table.c_out_ac;
    double left = high - ratio * (high - low), right = low + ratio * (high - low);
    double left_error = calibration_error(table, left, levels, stage_name);
    double right_error = calibration_error(table, right, levels, stage_name);
    for (int iteration = 0; iteration < calibration_iterations; ++iteration) {
        if (left_error <= right_error) {
            high = right;
            right = left;
            right_error = left_error;
            left = high - ratio * (high - low);
            left_error = calibration_error(table, left, levels, stage_name);
        } else {
            low = left;
            left = right;
            left_error = right_error;
            right = low + ratio * (high - low);
            right_error = calibration_error(table, right, levels, stage_name);
        }
    }
    return (low + high) / 2;
}

}  // namespace kept::stage
