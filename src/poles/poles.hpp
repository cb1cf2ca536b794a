// Pole classes and delays of the two-pole model
#pragma once

#include <string>

namespace kept::poles {

enum class PoleClass { real, double_pole, complex };

// Half-width of the double-pole band around zeta = 1
constexpr double class_epsilon = 1e-3;

// zeta = b1 / (2 sqrt(b2)); b1 and b2 must be positive
double damping(double b1, double b2);
PoleClass classify(double b1, double b2);
std::string class_name(PoleClass pole_class);

// Exact response of 1 / (1 + b1 s + b2 s^2) to a rising input that starts at
// t = 0 and reaches 1 after `ramp` seconds (0 is a step), by the class's branch
double response(double b1, double b2, double ramp, double time);

// The response of one b1 and b2, set up once for many evaluations
class TwoPoleResponse {
public:
    TwoPoleResponse(double b1, double b2);

    // Response to a rise from 0 to 1 over [0, ramp], 0 being a step; the time is not checked
    double ramp(double ramp, double time) const;

    // Integral of the impulse response's magnitude, which bounds the output's slope by the input's
    double slope_gain() const;

    PoleClass pole_class() const { return pole_class_; }

private:
    PoleClass pole_class_;
    double rate_;
    double fast_rate_;
    double spread_;
    double ratio_;
};

// First time the response reaches `level` (0 < level < 1)
double crossing_time(double b1, double b2, double ramp, double level);

// Input crossing of in_level to the output's first crossing of out_level
double exact_delay(double b1, double b2, double ramp, double in_level, double out_level);

// First crossing of upper less first crossing of lower, for the rising output
double exact_transition(double b1, double b2, double ramp, double lower, double upper);

// The document's closed forms: its K_r = 2.36 and K_c = 1.66 hold for a step at 90% only
constexpr double document_k_real = 2.36;
constexpr double document_k_complex = 1.66;
double k_double(double level);                         // solves K = ln((1 + K) / (1 - level))
double time_scale(double b1, double b2);               // 1/|s1|, 1/beta or b1/2 by class
double document_delay(double b1, double b2, double level);

// Baselines
double elmore_delay(double b1, double level);           // ln(1 / (1 - level)) b1
double sakurai_delay_90(double r, double c, double rs, double ct);  // 1.02 RC + 2.3 (R_S (C + C_T) + R C_T)

}  // namespace kept::poles
