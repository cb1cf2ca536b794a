// Denominator coefficients of a uniform RLC line
#pragma once

namespace kept::moments {

// Totals of a uniform line in SI units, with its source and load
struct Line {
    double r = 0;    // ohm
    double l = 0;    // H
    double c = 0;    // F
    double rs = 0;   // source resistance, ohm
    double ls = 0;   // source inductance, H
    double ct = 0;   // load capacitance, F
};

// H(s) = 1 / (1 + b1 s + b2 s^2 + ...)
struct Coefficients {
    double b1 = 0;
    double b2 = 0;
    double m1() const { return b1; }
    double m2() const { return b1 * b1 - b2; }
};

Coefficients line_coefficients(const Line& line);

}  // namespace kept::moments
