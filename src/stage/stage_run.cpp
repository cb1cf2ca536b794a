// Driver stage on drive curves
#include "stage/stage_run.hpp"

#include "common/strings.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace kept::stage {

namespace {

std::string text(double value) { return strings::shortest(value); }

std::string curves_name(const DriveCurves& curves) {
    return "drive curves at transition " + text(curves.transition) + " s";
}

void check_axis(const std::vector<double>& axis, const std::string& name, const std::string& context) {
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]))
            throw std::invalid_argument(context + ": " + name + " " + std::to_string(k) + " is not finite");
        if (k > 0 && !(axis[k] > axis[k - 1]))
            throw std::invalid_argument(context + ": " + name + " do not increase at " + std::to_string(k));
    }
}

void check_curves(const DriveCurves& curves, double c_out, const std::string& context) {
    const std::size_t load_count = curves.loads.size();
    const std::size_t level_count = curves.levels.size();
    if (load_count < 2)
        throw std::invalid_argument(context + ": needs at least 2 loads, got " + std::to_string(load_count));
    if (level_count < 2)
        throw std::invalid_argument(context + ": needs at least 2 levels, got " + std::to_string(level_count));

    // Check the axes and the output capacitance
    check_axis(curves.loads, "loads", context);
    check_axis(curves.levels, "levels", context);
    if (!(curves.loads.front() >= 0))
        throw std::invalid_argument(context + ": load 0 is negative");
    if (!(curves.levels.front() > 0 && curves.levels.back() < 1))
        throw std::invalid_argument(context + ": levels must lie strictly between 0 and 1");
    if (!(std::isfinite(c_out) && c_out >= 0))
        throw std::invalid_argument(context + ": output capacitance " + text(c_out) + " F is negative or not finite");
    if (!(curves.loads.front() + c_out > 0))
        throw std::invalid_argument(context + ": the lightest load and the output capacitance are both 0");

    // Check that every curve moves forward in level and lags the lighter one
    if (curves.times.size() != load_count)
        throw std::invalid_argument(context + ": " + std::to_string(curves.times.size()) + " curves for " +
                                    std::to_string(load_count) + " loads");
    for (std::size_t j = 0; j < load_count; ++j) {
        const std::string curve = "times of load " + std::to_string(j);
        if (curves.times[j].size() != level_count)
            throw std::invalid_argument(context + ": " + curve + " has " + std::to_string(curves.times[j].size()) +
                                        " entries for " + std::to_string(level_count) + " levels");
        check_axis(curves.times[j], curve, context);
        if (j == 0) continue;
        for (std::size_t k = 0; k < level_count; ++k)
            if (!(curves.times[j][k] > curves.times[j - 1][k]))
                throw std::invalid_argument(context + ": load " + std::to_string(j) + " crosses level " +
                                            text(curves.levels[k]) + " no later than load " + std::to_string(j - 1));
    }
}

// Level position between recorded levels, held at the ends
struct Position {
    std::size_t low = 0;
    double fraction = 0;
};

// The curves with their currents, checked once
class Drive {
public:
    Drive(const DriveCurves& curves, double c_out, const std::string& context) : curves_(curves) {
        check_curves(curves, c_out, context);

        // Take each level's slope in -ln(1 - x), one-sided at the ends
        const std::vector<double>& levels = curves.levels;
        const std::size_t last = levels.size() - 1;
        std::vector<double> settling(levels.size());
        for (std::size_t k = 0; k <= last; ++k) settling[k] = -std::log1p(-levels[k]);

        currents_.resize(curves.loads.size());
        for (std::size_t j = 0; j < curves.loads.size(); ++j) {
            const std::vector<double>& times = curves.times[j];
            for (std::size_t k = 0; k <= last; ++k) {
                std::size_t before = k == 0 ? 0 : k - 1;
                std::size_t after = k == last ? last : k + 1;
                double slope = (settling[after] - settling[before]) / (times[after] - times[before]);
                currents_[j].push_back((curves.loads[j] + c_out) * (1 - levels[k]) * slope);
            }
        }
    }

    Position locate(double level) const {
        const std::vector<double>& levels = curves_.levels;
        Position position;
        if (level <= levels.front()) return position;
        if (level >= levels.back()) {
            position.low = levels.size() - 2;
            position.fraction = 1;
            return position;
        }
        std::size_t above = static_cast<std::size_t>(std::upper_bound(levels.begin(), levels.end(), level) - levels.begin());
        position.low = above - 1;
        position.fraction = (level - levels[above - 1]) / (levels[above] - levels[above - 1]);
        return position;
    }

    double crossing(std::size_t load, Position position) const {
        const std::vector<double>& times = curves_.times[load];
        return times[position.low] + position.fraction * (times[position.low + 1] - times[position.low]);
    }

    double current(std::size_t load, Position position) const {
        const std::vector<double>& currents = currents_[load];
        return currents[position.low] + position.fraction * (currents[position.low + 1] - currents[position.low]);
    }

    double pin_current(double time, double level) const {
        Position position = locate(level);
        std::size_t low = 0;
        std::size_t high = curves_.loads.size() - 1;

        // Extrapolate from the two nearest curves before the lightest or after the heaviest. Holding the end
        // curve's current there lets a pin that leads the lightest curve drift early, by 14 ps on nor2_2 B at 1.5 ns.
        if (time <= crossing(low, position)) {
            high = 1;
        } else if (time >= crossing(high, position)) {
            low = high - 1;
        } else {
            // Find the two curves that bracket the time at this level
            while (high - low > 1) {
                std::size_t middle = (low + high) / 2;
                if (crossing(middle, position) <= time)
                    low = middle;
                else
                    high = middle;
            }
        }
        double before = crossing(low, position);
        double fraction = (time - before) / (crossing(high, position) - before);
        return std::max(0.0, current(low, position) + fraction * (current(high, position) - current(low, position)));
    }

    // First level's crossing at a load, linear in load and held at the ends
    double start_time(double load) const {
        return at_load(load, [](const std::vector<double>& times) { return times.front(); });
    }

    // Time from the first level to the last at a load, the same way
    double swing_time(double load) const {
        return at_load(load, [](const std::vector<double>& times) { return times.back() - times.front(); });
    }

private:
    template <typename Figure>
    double at_load(double load, Figure figure) const {
        const std::vector<double>& loads = curves_.loads;
        if (load <= loads.front()) return figure(curves_.times.front());
        if (load >= loads.back()) return figure(curves_.times.back());
        std::size_t above = static_cast<std::size_t>(std::upper_bound(loads.begin(), loads.end(), load) - loads.begin());
        double fraction = (load - loads[above - 1]) / (loads[above] - loads[above - 1]);
        double before = figure(curves_.times[above - 1]);
        return before + fraction * (figure(curves_.times[above]) - before);
    }

    const DriveCurves& curves_;
    std::vector<std::vector<double>> currents_;
};

// (1 - exp(-z)) / z
double decay_mean(double z) {
    return z > 0 ? -std::expm1(-z) / z : 1;
}

// (1 - (1 + z) exp(-z)) / z^2, the weight of the step's first current in the far branch
double early_weight(double z) {
    if (z >= 0.1) return (decay_mean(z) - std::exp(-z)) / z;

    // Sum the series, since the closed form cancels for a short step
    double sum = 0;
    double power = 1;
    double factorial = 2;
    for (int n = 0; n < 10; ++n) {
        sum += power * (n + 1) / factorial;
        power *= -z;
        factorial *= n + 3;
    }
    return sum;
}

// Crossing time of a level, linear in level between recorded crossings
double crossing_at(const std::vector<double>& levels, const std::vector<double>& times, double level) {
    std::size_t above = static_cast<std::size_t>(std::upper_bound(levels.begin(), levels.end(), level) - levels.begin());
    above = std::clamp<std::size_t>(above, 1, levels.size() - 1);
    double fraction = (level - levels[above - 1]) / (levels[above] - levels[above - 1]);
    return times[above - 1] + fraction * (times[above] - times[above - 1]);
}

// Fill in the delay and transition from the level crossings
StageResult with_figures(StageResult result, const Levels& levels) {
    result.delay = crossing_at(result.levels, result.times, levels.delay);
    result.transition = (crossing_at(result.levels, result.times, levels.second) -
                         crossing_at(result.levels, result.times, levels.first)) / levels.derate;
    return result;
}

}  // namespace

double curve_current(const DriveCurves& curves, double c_out, std::size_t load, double level) {
    const std::string context = curves_name(curves);
    Drive drive(curves, c_out, context);
    if (load >= curves.loads.size())
        throw std::invalid_argument(context + ": no load " + std::to_string(load) + " among " +
                                    std::to_string(curves.loads.size()));
    if (!std::isfinite(level)) throw std::invalid_argument(context + ": level is not finite");
    return drive.current(load, drive.locate(level));
}

double pin_current(const DriveCurves& curves, double c_out, double time, double level) {
    Drive drive(curves, c_out, curves_name(curves));
    if (!(std::isfinite(time) && std::isfinite(level)))
        throw std::invalid_argument(curves_name(curves) + ": time or level is not finite");
    return drive.pin_current(time, level);
}

void check_load(const PiLoad& load, const std::string& stage_name) {
    auto check = [&](double value, const char* name, const char* unit) {
        if (!(std::isfinite(value) && value >= 0))
            throw std::invalid_argument("stage " + stage_name + ": pi load " + name + " = " + text(value) + " " + unit +
                                        " is negative or not finite");
    };
    check(load.c1, "C1", "F");
    check(load.r, "R", "ohm");
    check(load.c2, "C2", "F");
}

void check_levels(const Levels& levels, double low, double high, const std::string& stage_name) {
    auto check = [&](double value, const char* name) {
        if (!(std::isfinite(value) && value > low && value < high))
            throw std::invalid_argument("stage " + stage_name + ": " + name + " level " + text(value) +
                                        " lies outside (" + text(low) + ", " + text(high) + ")");
    };
    check(levels.delay, "delay");
    check(levels.first, "first slew");
    check(levels.second, "second slew");
    if (!(levels.first < levels.second))
        throw std::invalid_argument("stage " + stage_name + ": first slew level " + text(levels.first) +
                                    " is not below the second " + text(levels.second));
    if (!(std::isfinite(levels.derate) && levels.derate > 0))
        throw std::invalid_argument("stage " + stage_name + ": slew derate " + text(levels.derate) +
                                    " is not positive");
}

StageResult run_stage(const DriveCurves& curves, double c_out, const PiLoad& load, const Levels& levels, int steps,
                      const std::string& stage_name) {
    const std::string context = "stage " + stage_name;
    Drive drive(curves, c_out, context + ": " + curves_name(curves));
    check_load(load, stage_name);
    check_levels(levels, curves.levels.front(), curves.levels.back(), stage_name);
    if (steps < 10)
        throw std::invalid_argument(context + ": needs at least 10 steps, got " + std::to_string(steps));

    // Split the load into the pin's and the far capacitance
    const bool resistive = load.r > 0 && load.c2 > 0;
    const double pin = c_out + load.c1 + (load.r > 0 ? 0 : load.c2);
    const double far = resistive ? load.c2 : 0;
    const double total = pin + far;
    if (!(pin > 0)) throw std::invalid_argument(context + ": the pin has no capacitance");

    // Start the pin at the first level, when a lumped C1 would reach it, with the far node still at the rail
    const double near = load.r > 0 ? load.c1 : load.c1 + load.c2;
    const double start = drive.start_time(near);

    // Step a fixed share of the swing of the whole load lumped, so that the step count sets how far the pin may
    // run; the far branch is exact over a step, so a small C1 needs no finer step
    const double step = drive.swing_time(load.c1 + load.c2) / steps_per_swing;
    const double end = start + steps * step;
    const double rate = resistive ? (1 / pin + 1 / far) / load.r : 0;
    const double decay = std::exp(-rate * step);
    const double mean = decay_mean(rate * step);
    const double early = early_weight(rate * step);

    StageResult result;
    result.levels = curves.levels;
    result.times.assign(curves.levels.size(), 0);
    result.times[0] = start;
    std::size_t next = 1;

    // March the total charge with Heun's method. The pin-to-far difference is integrated exactly for a
    // current linear over the step, because R C2 can be far below the step.
    auto pin_level = [&](double charge, double difference) { return (charge + far * difference) / total; };
    double charge = pin * curves.levels.front();
    double difference = curves.levels.front();
    double time = start;
    double level = curves.levels.front();
    double current = drive.pin_current(time, level);
    for (int n = 1; n <= steps && next < result.levels.size(); ++n) {
        double next_time = start + n * step;

        // Predict the step's end
        double predicted_charge = charge + step * current;
        double predicted_difference = decay * difference + step * mean * current / pin;
        double predicted_current = drive.pin_current(next_time, pin_level(predicted_charge, predicted_difference));

        // Correct with the current at both ends
        charge += step * (current + predicted_current) / 2;
        difference = decay * difference + step * (early * current + (mean - early) * predicted_current) / pin;
        double next_level = pin_level(charge, difference);
        if (!std::isfinite(next_level))
            throw std::runtime_error(context + ": the pin level is not finite at " + text(next_time) + " s");

        // Record the levels crossed in this step
        while (next < result.levels.size() && next_level >= result.levels[next]) {
            result.times[next] = time + step * (result.levels[next] - level) / (next_level - level);
            ++next;
        }
        time = next_time;
        level = next_level;
        current = drive.pin_current(time, level);
    }

    if (next < result.levels.size())
        throw std::runtime_error(context + ": the pin reached " + text(level) + " but not level " +
                                 text(result.levels[next]) + " by " + text(end) + " s, the end of its " +
                                 std::to_string(steps) + " steps");
    return with_figures(result, levels);
}

StageResult stage(const DriveTable& table, double transition, const PiLoad& load, const Levels& levels, int steps,
                  const std::string& stage_name) {
    const std::string context = "stage " + stage_name;
    const std::vector<DriveCurves>& runs = table.transitions;
    if (runs.empty()) throw std::invalid_argument(context + ": the drive table of " + table.cell + " is empty");
    for (std::size_t i = 0; i < runs.size(); ++i) {
        if (!std::isfinite(runs[i].transition))
            throw std::invalid_argument(context + ": drive table transition " + std::to_string(i) + " is not finite");
        if (i > 0 && !(runs[i].transition > runs[i - 1].transition))
            throw std::invalid_argument(context + ": drive table transitions do not increase at " + std::to_string(i));
    }
    if (!(std::isfinite(transition) && transition >= runs.front().transition && transition <= runs.back().transition))
        throw std::invalid_argument(context + ": input transition " + text(transition) + " s lies outside the table's " +
                                    text(runs.front().transition) + " to " + text(runs.back().transition) + " s");

    // Run an index transition as it is
    auto above = std::lower_bound(runs.begin(), runs.end(), transition,
                                  [](const DriveCurves& run, double value) { return run.transition < value; });
    if (above->transition == transition)
        return run_stage(*above, table.c_out, load, levels, steps, stage_name);

    // Interpolate every level's crossing between the bracketing transitions
    const DriveCurves& lower = *(above - 1);
    const DriveCurves& upper = *above;
    if (lower.levels != upper.levels)
        throw std::invalid_argument(context + ": drive curves at " + text(lower.transition) + " and " +
                                    text(upper.transition) + " s record different levels");
    StageResult low = run_stage(lower, table.c_out, load, levels, steps, stage_name);
    StageResult high = run_stage(upper, table.c_out, load, levels, steps, stage_name);
    double fraction = (transition - lower.transition) / (upper.transition - lower.transition);
    StageResult result;
    result.levels = low.levels;
    for (std::size_t k = 0; k < low.times.size(); ++k)
        result.times.push_back(low.times[k] + fraction * (high.times[k] - low.times[k]));
    return with_figures(result, levels);
}

}  // namespace kept::stage
