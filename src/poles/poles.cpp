// Pole classes and the two-pole response
#include "poles/poles.hpp"

#include <boost/math/constants/constants.hpp>
#include <boost/math/tools/toms748_solve.hpp>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdint>
#include <sstream>
#include <stdexcept>
#include <string>

namespace kept::poles {

namespace {

constexpr double pi = boost::math::constants::pi<double>();

// Crossing search: spans of b1 past the ramp, and half periods of a ringing response
constexpr double search_span_limit = 1e12;
constexpr long search_step_limit = 50'000'000;
constexpr double root_tolerance = 1e-13;
constexpr std::uintmax_t root_iteration_limit = 200;

// The document's K_r and K_c were fitted at this threshold
constexpr double document_level = 0.9;

std::string text(double value) {
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

void check_level(double level, const std::string& name) {
    if (!(std::isfinite(level) && level > 0 && level < 1))
        throw std::invalid_argument(name + " must lie strictly between 0 and 1, got " + text(level));
}

void check_ramp(double ramp) {
    if (!(std::isfinite(ramp) && ramp >= 0))
        throw std::invalid_argument("ramp time must be finite and not negative, got " + text(ramp));
}

struct RelativeTolerance {
    bool operator()(double a, double b) const {
        return std::abs(a - b) <= root_tolerance * std::max(std::abs(a), std::abs(b));
    }
};

// Find the root of an increasing function inside [low, high]
template <typename Function>
double solve_bracket(Function function, double low, double high, double value_low, double value_high) {
    if (value_high == 0) return high;
    std::uintmax_t iterations = root_iteration_limit;
    auto bracket = boost::math::tools::toms748_solve(function, low, high, value_low, value_high,
                                                     RelativeTolerance{}, iterations);
    if (!RelativeTolerance{}(bracket.first, bracket.second))
        throw std::runtime_error("root solver stopped after " + std::to_string(iterations) +
                                 " iterations with the bracket [" + text(bracket.first) + ", " +
                                 text(bracket.second) + "]");
    return bracket.first + (bracket.second - bracket.first) / 2;
}

// The two-pole system of one class. The double class ignores b2 and takes the
// document's double pole at s1 = -2 / b1, as if b2 were b1^2 / 4.
struct TwoPole {
    PoleClass pole_class;
    double rate;       // |s1| (real), alpha (complex), 2 / b1 (double)
    double fast_rate;  // |s2| (real)
    double spread;     // (|s2| - |s1|) / 2 (real), beta (complex)
    double ratio;      // b1 / sqrt(abs(b1^2 - 4 b2))
};

TwoPole make_two_pole(double b1, double b2) {
    TwoPole system{};
    system.pole_class = classify(b1, b2);

    switch (system.pole_class) {
    case PoleClass::real: {
        // Take |s1| = 2 / (b1 + root) to avoid the cancellation in b1 - root
        double root = std::sqrt(b1 * b1 - 4 * b2);
        system.rate = 2 / (b1 + root);
        system.fast_rate = (b1 + root) / (2 * b2);
        system.spread = root / (2 * b2);
        system.ratio = b1 / root;
        break;
    }
    case PoleClass::complex: {
        double root = std::sqrt(4 * b2 - b1 * b1);
        system.rate = b1 / (2 * b2);
        system.spread = root / (2 * b2);
        system.ratio = b1 / root;
        break;
    }
    case PoleClass::double_pole:
        system.rate = 2 / b1;
        break;
    }
    return system;
}

// 1 - y(t) for a unit step
double step_tail(const TwoPole& system, double time) {
    if (time <= 0) return 1;

    double decay = std::exp(-system.rate * time);
    switch (system.pole_class) {
    case PoleClass::real: {
        // Write both exponentials against e^(s1 t) and take 1 - e^(-2 d t) from
        // expm1, so the form stays exact as the poles merge near zeta = 1
        double fold = -std::expm1(-2 * system.spread * time);
        return decay * ((2 - fold) / 2 + system.ratio * fold / 2);
    }
    case PoleClass::complex: {
        double angle = system.spread * time;
        return decay * (std::cos(angle) + system.ratio * std::sin(angle));
    }
    case PoleClass::double_pole:
        return decay * (1 + system.rate * time);
    }
    return 1;
}

// Integral of e^(-rate t) over [start, start + width]
double mode_integral(double rate, double start, double width) {
    return std::exp(-rate * start) * -std::expm1(-rate * width) / rate;
}

// e^z - 1 without the loss near z = 0
std::complex<double> complex_expm1(std::complex<double> z) {
    double half_sine = std::sin(z.imag() / 2);
    return {std::expm1(z.real()) * std::cos(z.imag()) - 2 * half_sine * half_sine,
            std::exp(z.real()) * std::sin(z.imag())};
}

// Integral of the step tail over [start, start + width], mode by mode, so a
// short window costs no digits
double tail_integral(const TwoPole& system, double start, double width) {
    switch (system.pole_class) {
    case PoleClass::real:
        return (1 + system.ratio) / 2 * mode_integral(system.rate, start, width) +
               (1 - system.ratio) / 2 * mode_integral(system.fast_rate, start, width);
    case PoleClass::complex: {
        // The tail is Re[(1 - j ratio) e^(q t)] with q = -alpha + j beta
        std::complex<double> pole(-system.rate, system.spread);
        std::complex<double> weight(1, -system.ratio);
        return std::real(weight * std::exp(pole * start) * complex_expm1(pole * width) / pole);
    }
    case PoleClass::double_pole: {
        // Antiderivative of e^(-a t) (1 + a t) is -e^(-a t) (2 + a t) / a
        double a = system.rate;
        double opening = a * start;
        double scaled = a * width;
        return std::exp(-opening) * ((2 + opening) * -std::expm1(-scaled) - scaled * std::exp(-scaled)) / a;
    }
    }
    return 0;
}

// The ramp response is the step response averaged over the input's window
double ramp_response(const TwoPole& system, double ramp, double time) {
    if (time <= 0) return 0;
    if (ramp == 0) return 1 - step_tail(system, time);
    if (time <= ramp) return (time - tail_integral(system, 0, time)) / ramp;
    return 1 - tail_integral(system, time - ramp, ramp) / ramp;
}

}  // namespace

double damping(double b1, double b2) {
    if (!(std::isfinite(b1) && b1 > 0))
        throw std::invalid_argument("b1 must be finite and positive, got " + text(b1));
    if (!(std::isfinite(b2) && b2 > 0))
        throw std::invalid_argument("b2 must be finite and positive, got " + text(b2));

    double zeta = b1 / (2 * std::sqrt(b2));
    if (!(std::isfinite(zeta) && zeta > 0))
        throw std::invalid_argument("damping of b1 = " + text(b1) + ", b2 = " + text(b2) + " is not finite");
    return zeta;
}

PoleClass classify(double b1, double b2) {
    double zeta = damping(b1, b2);
    if (zeta > 1 + class_epsilon) return PoleClass::real;
    if (zeta < 1 - class_epsilon) return PoleClass::complex;
    return PoleClass::double_pole;
}

std::string class_name(PoleClass pole_class) {
    switch (pole_class) {
    case PoleClass::real:
        return "real";
    case PoleClass::double_pole:
        return "double";
    case PoleClass::complex:
        return "complex";
    }
    throw std::invalid_argument("unknown pole class");
}

double response(double b1, double b2, double ramp, double time) {
    check_ramp(ramp);
    if (!std::isfinite(time)) throw std::invalid_argument("time must be finite, got " + text(time));

    double value = ramp_response(make_two_pole(b1, b2), ramp, time);
    if (!std::isfinite(value))
        throw std::runtime_error("two-pole response is not finite at t = " + text(time));
    return value;
}

TwoPoleResponse::TwoPoleResponse(double b1, double b2) {
    TwoPole system = make_two_pole(b1, b2);
    pole_class_ = system.pole_class;
    rate_ = system.rate;
    fast_rate_ = system.fast_rate;
    spread_ = system.spread;
    ratio_ = system.ratio;
}

double TwoPoleResponse::ramp(double ramp, double time) const {
    return ramp_response({pole_class_, rate_, fast_rate_, spread_, ratio_}, ramp, time);
}

double TwoPoleResponse::slope_gain() const {
    // Real and double poles never ring, so the impulse response keeps its sign. A ringing one alternates in
    // lobes that shrink by r = exp(-alpha pi / beta), and its integral of 1 makes the magnitudes sum to (1 + r) / (1 - r).
    if (pole_class_ != PoleClass::complex) return 1;
    double shrink = std::exp(-rate_ * pi / spread_);
    return (1 + shrink) / (1 - shrink);
}

double crossing_time(double b1, double b2, double ramp, double level) {
    check_level(level, "level");
    check_ramp(ramp);
    TwoPole system = make_two_pole(b1, b2);
    auto excess = [&](double time) {
        double value = ramp_response(system, ramp, time) - level;
        if (!std::isfinite(value)) throw std::runtime_error("two-pole response is not finite at t = " + text(time));
        return value;
    };
    auto solve = [&](double low, double high, double value_low, double value_high) {
        double time = solve_bracket(excess, low, high, value_low, value_high);
        if (!std::isfinite(time)) throw std::runtime_error("crossing time is not finite");
        return time;
    };
    auto never = [&]() {
        return std::runtime_error("response of b1 = " + text(b1) + ", b2 = " + text(b2) + ", ramp = " + text(ramp) +
                                  " never reaches " + text(level));
    };

    // Real and double poles give a step response that only rises, and so does its average over the ramp.
    // Double the span past the ramp until the level is reached.
    const double low_value = -level;
    if (system.pole_class != PoleClass::complex) {
        double low = 0;
        double value = low_value;
        for (double span = 0; span <= search_span_limit * b1; span = span > 0 ? 2 * span : b1) {
            double high = ramp + span;
            if (high <= 0) continue;
            double high_value = excess(high);
            if (high_value >= 0) return solve(low, high, value, high_value);
            low = high;
            value = high_value;
        }
        throw never();
    }

    // A ringing step response rises until its first peak at pi / beta, which lies above 1
    if (ramp == 0) {
        const double half_period = pi / system.spread;
        double high_value = excess(half_period);
        if (high_value < 0) throw never();
        return solve(0, half_period, low_value, high_value);
    }

    // While the ramp rises, the response rises with the step response's own value, which is never negative
    double ramp_value = excess(ramp);
    if (ramp_value >= 0) return solve(0, ramp, low_value, ramp_value);

    // After the ramp the slope is Re[W e^(q t)] / ramp with W = (1 - j ratio)(e^(-q ramp) - 1), so the response
    // rises and falls between the zeros of cos(beta t + arg W), half a period apart. Take the first stretch that
    // ends at or above the level. Scaling W by e^(-alpha ramp) keeps its angle and avoids an overflow.
    std::complex<double> pole(-system.rate, system.spread);
    std::complex<double> weight(1, -system.ratio);
    std::complex<double> change = system.rate * ramp < 1
                                      ? complex_expm1(-pole * ramp)
                                      : std::polar(1.0, -system.spread * ramp) - std::exp(-system.rate * ramp);
    double angle = std::arg(weight * change);
    double first = std::floor((system.spread * ramp + angle - pi / 2) / pi) + 1;
    double low = ramp;
    double value = ramp_value;
    for (long count = 0; count < search_step_limit; ++count) {
        double high = std::max((pi / 2 + (first + count) * pi - angle) / system.spread, low);
        double high_value = excess(high);
        if (high_value >= 0) return solve(low, high, value, high_value);
        low = high;
        value = high_value;
    }
    throw never();
}

double exact_delay(double b1, double b2, double ramp, double in_level, double out_level) {
    check_level(in_level, "input level");
    double delay = crossing_time(b1, b2, ramp, out_level) - ramp * in_level;
    if (!std::isfinite(delay)) throw std::runtime_error("exact delay is not finite");
    return delay;
}

double exact_transition(double b1, double b2, double ramp, double lower, double upper) {
    check_level(lower, "lower level");
    check_level(upper, "upper level");
    if (!(lower < upper))
        throw std::invalid_argument("lower level " + text(lower) + " is not below upper level " + text(upper));

    double transition = crossing_time(b1, b2, ramp, upper) - crossing_time(b1, b2, ramp, lower);
    if (!std::isfinite(transition)) throw std::runtime_error("exact transition is not finite");
    return transition;
}

double k_double(double level) {
    check_level(level, "level");

    // K - ln(1 + K) rises from 0, so the positive root is bracketed by doubling
    const double offset = std::log1p(-level);
    auto excess = [offset](double k) { return k - std::log1p(k) + offset; };
    double high = 1;
    while (excess(high) < 0) {
        high *= 2;
        if (!std::isfinite(high)) throw std::runtime_error("K_d has no root for level " + text(level));
    }

    double k = solve_bracket(excess, 0.0, high, offset, excess(high));
    if (!std::isfinite(k)) throw std::runtime_error("K_d is not finite for level " + text(level));
    return k;
}

double time_scale(double b1, double b2) {
    switch (classify(b1, b2)) {
    case PoleClass::real:
        // 2 b2 / (b1 - root) written without the cancellation
        return (b1 + std::sqrt(b1 * b1 - 4 * b2)) / 2;
    case PoleClass::complex:
        return 2 * b2 / std::sqrt(4 * b2 - b1 * b1);
    case PoleClass::double_pole:
        return b1 / 2;
    }
    throw std::invalid_argument("unknown pole class");
}

double document_delay(double b1, double b2, double level) {
    check_level(level, "level");
    PoleClass pole_class = classify(b1, b2);
    double tau = time_scale(b1, b2);

    if (pole_class == PoleClass::double_pole) return k_double(level) * tau;

    // K_r and K_c exist for the 90% step only
    if (std::abs(level - document_level) > 1e-9)
        throw std::invalid_argument("the document gives K for the " + class_name(pole_class) +
                                    " class at 90% only, not at " + text(level));
    return (pole_class == PoleClass::real ? document_k_real : document_k_complex) * tau;
}

double elmore_delay(double b1, double level) {
    if (!(std::isfinite(b1) && b1 > 0))
        throw std::invalid_argument("b1 must be finite and positive, got " + text(b1));
    check_level(level, "level");
    return -std::log1p(-level) * b1;
}

double sakurai_delay_90(double r, double c, double rs, double ct) {
    for (double value : {r, c, rs, ct})
        if (!(std::isfinite(value) && value >= 0))
            throw std::invalid_argument("Sakurai delay needs finite values that are not negative, got " + text(value));
    return 1.02 * r * c + 2.3 * (rs * (c + ct) + r * ct);
}

}  // namespace kept::poles
