// Denominator coefficients of a uniform RLC line
#include "moments/line.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace kept::moments {

namespace {

void require_non_negative(double value, const char* quantity) {
    if (std::isfinite(value) && value >= 0) return;
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    throw std::invalid_argument(std::string("line ") + quantity + " must be finite and non-negative, got " + text);
}

}  // namespace

Coefficients line_coefficients(const Line& line) {
    // Check the inputs
    require_non_negative(line.r, "resistance R");
    require_non_negative(line.l, "inductance L");
    require_non_negative(line.c, "capacitance C");
    require_non_negative(line.rs, "source resistance R_S");
    require_non_negative(line.ls, "source inductance L_S");
    require_non_negative(line.ct, "load capacitance C_T");
    if (line.c + line.ct == 0)
        throw std::invalid_argument("line capacitance C plus load capacitance C_T is zero, so nothing is charged");

    // Evaluate the generated expressions
    const double r = line.r;
    const double l = line.l;
    const double c = line.c;
    const double rs = line.rs;
    const double ls = line.ls;
    const double ct = line.ct;
    double b1 = 0;
    double b2 = 0;
#include "moments/line_coefficients.inc"

    Coefficients result;
    result.b1 = b1;
    result.b2 = b2;
    return result;
}

}  // namespace kept::moments
