// Wire of a driven net
#include "stage/wire.hpp"

#include "common/strings.hpp"

#include <boost/math/tools/toms748_solve.hpp>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <stdexcept>

namespace kept::stage {

namespace {

// Crossing search: how close the scan comes to the level before the last bracket, the least step against the
// response's time scale, and the most evaluations that one crossing may take
constexpr double scan_closeness = 1e-6;
constexpr double least_step = 1e-9;
constexpr long evaluation_limit = 1'000'000;
constexpr double time_tolerance = 1e-12;
constexpr std::uintmax_t root_iteration_limit = 200;

std::string text(double value) { return strings::shortest(value); }

void check_waveform(const Waveform& waveform, const std::string& context) {
    if (waveform.times.size() != waveform.levels.size())
        throw std::invalid_argument(context + ": " + std::to_string(waveform.times.size()) + " times for " +
                                    std::to_string(waveform.levels.size()) + " levels");
    if (waveform.times.size() < 2)
        throw std::invalid_argument(context + ": a waveform needs at least 2 points");
    for (std::size_t k = 0; k < waveform.times.size(); ++k) {
        if (!std::isfinite(waveform.times[k]) || !std::isfinite(waveform.levels[k]))
            throw std::invalid_argument(context + ": point " + std::to_string(k) + " is not finite");
        if (k > 0 && !(waveform.times[k] > waveform.times[k - 1]))
            throw std::invalid_argument(context + ": times do not increase at point " + std::to_string(k));
    }
}

}  // namespace

Waveform pin_waveform(const StageResult& result, const std::string& stage_name) {
    const std::string context = "stage " + stage_name + ": pin waveform";
    Waveform crossings{result.times, result.levels};
    check_waveform(crossings, context);
    const std::vector<double>& times = result.times;
    const std::vector<double>& levels = result.levels;
    const std::size_t last = levels.size() - 1;
    if (!(levels.front() > 0 && levels.back() < 1))
        throw std::invalid_argument(context + ": levels must lie strictly between 0 and 1");
    for (std::size_t k = 1; k <= last; ++k)
        if (!(levels[k] > levels[k - 1]))
            throw std::invalid_argument(context + ": levels do not increase at point " + std::to_string(k));

    // Begin at the rail along the first stretch
    Waveform waveform;
    double first_slope = (levels[1] - levels[0]) / (times[1] - times[0]);
    waveform.times.push_back(times[0] - levels[0] / first_slope);
    waveform.levels.push_back(0);
    waveform.times.insert(waveform.times.end(), times.begin(), times.end());
    waveform.levels.insert(waveform.levels.end(), levels.begin(), levels.end());

    // Settle toward the rail at the last stretch's rate in -ln(1 - x)
    double rate = (std::log1p(-levels[last - 1]) - std::log1p(-levels[last])) / (times[last] - times[last - 1]);
    if (!(rate > 0) || !std::isfinite(rate))
        throw std::invalid_argument(context + ": the last stretch does not settle toward the rail");
    for (int point = 1; point <= tail_points; ++point) {
        double halvings = 0.5 * point;
        waveform.times.push_back(times[last] + halvings * std::log(2.0) / rate);
        waveform.levels.push_back(1 - (1 - levels[last]) * std::exp2(-halvings));
    }
    return waveform;
}

WireResponse::WireResponse(double b1, double b2, const Waveform& input, const std::string& name)
    : response_(b1, b2), name_(name) {
    check_waveform(input, "wire " + name);
    start_ = input.times.front();
    initial_ = input.levels.front();
    final_ = input.levels.back();
    double steepest = 0;
    for (std::size_t k = 1; k < input.times.size(); ++k) {
        double length = input.times[k] - input.times[k - 1];
        double rise = input.levels[k] - input.levels[k - 1];
        starts_.push_back(input.times[k - 1]);
        lengths_.push_back(length);
        rises_.push_back(rise);
        steepest = std::max(steepest, std::abs(rise) / length);
    }
    slope_bound_ = steepest * response_.slope_gain();
    time_scale_ = std::max({b1, 2 * 3.14159265358979323846 * std::sqrt(b2), input.times.back() - start_});
}

double WireResponse::value(double time) const {
    double sum = initial_;
    for (std::size_t k = 0; k < starts_.size() && starts_[k] < time; ++k)
        sum += rises_[k] * response_.ramp(lengths_[k], time - starts_[k]);
    return sum;
}

double WireResponse::crossing(double level) const {
    const std::string context = "wire " + name_;
    if (!std::isfinite(level)) throw std::invalid_argument(context + ": the level is not finite");
    if (!(level > initial_))
        throw std::runtime_error(context + ": the input starts at " + text(initial_) + ", at or past the level " +
                                 text(level));
    if (!(level < final_))
        throw std::runtime_error(context + ": the response settles at " + text(final_) + " and never reaches " +
                                 text(level));

    // Step by the distance to the level over the slope bound, so that no crossing is stepped over
    double time = start_;
    double value = initial_;
    double before = time;
    long evaluations = 0;
    const double least = least_step * time_scale_;
    while (value < level - scan_closeness) {
        before = time;
        time += std::max((level - value) / slope_bound_, least);
        value = this->value(time);
        if (++evaluations > evaluation_limit)
            throw std::runtime_error(context + ": no crossing of " + text(level) + " within " +
                                     std::to_string(evaluation_limit) + " evaluations, at " + text(time) + " s");
    }

    // Bracket the last stretch: the scan either passed the level in its last step or stopped just short of it
    double low = before, high = time;
    if (value < level) {
        low = time;
        double width = scan_closeness / slope_bound_;
        for (int doubling = 0; doubling < 200; ++doubling, width *= 2) {
            high = low + width;
            if (this->value(high) >= level) break;
        }
        if (this->value(high) < level)
            throw std::runtime_error(context + ": cannot bracket the crossing of " + text(level) + " after " +
                                     text(low) + " s");
    }
    if (this->value(low) >= level) return low;

    auto excess = [&](double at) { return this->value(at) - level; };
    const double tolerance = time_tolerance * time_scale_;
    auto close = [tolerance](double a, double b) { return std::abs(a - b) <= tolerance; };
    std::uintmax_t iterations = root_iteration_limit;
    auto bracket = boost::math::tools::toms748_solve(excess, low, high, excess(low), excess(high), close, iterations);
    if (!close(bracket.first, bracket.second))
        throw std::runtime_error(context + ": the crossing of " + text(level) + " did not settle in " +
                                 std::to_string(root_iteration_limit) + " iterations");
    return bracket.first + (bracket.second - bracket.first) / 2;
}

double waveform_crossing(const Waveform& waveform, double level, const std::string& name) {
    check_waveform(waveform, name);
    const auto& times = waveform.times;
    const auto& levels = waveform.levels;
    if (levels.front() >= level)
        throw std::runtime_error(name + ": the waveform starts at " + text(levels.front()) + ", at or past " + text(level));
    for (std::size_t k = 1; k < times.size(); ++k)
        if (levels[k] >= level)
            return times[k - 1] + (level - levels[k - 1]) / (levels[k] - levels[k - 1]) * (times[k] - times[k - 1]);
    throw std::runtime_error(name + ": the waveform never reaches " + text(level));
}

WireFigures wire(const Waveform& pin, double b1, double b2, const Levels& levels, const std::string& name) {
    WireResponse sink(b1, b2, pin, name);
    WireFigures figures;
    figures.crossing = sink.crossing(levels.delay);
    figures.delay = figures.crossing - waveform_crossing(pin, levels.delay, "pin of " + name);
    figures.transition = (sink.crossing(levels.second) - sink.crossing(levels.first)) / levels.derate;
    return figures;
}

}  // namespace kept::stage
