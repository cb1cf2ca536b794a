// Line coefficient tests
#include "moments/line.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <sys/wait.h>

using namespace kept::moments;

namespace {

Line make_line(double r, double l, double c, double rs, double ls, double ct) {
    Line line;
    line.r = r;
    line.l = l;
    line.c = c;
    line.rs = rs;
    line.ls = ls;
    line.ct = ct;
    return line;
}

// Equation (4) with the R_S C_T term of b1 restored
double equation4_b1(const Line& x) { return x.rs * x.c + x.rs * x.ct + x.r * x.c / 2 + x.r * x.ct; }

double equation4_b2(const Line& x) {
    double rc = x.r * x.c;
    return x.rs * x.r * x.c * x.c / 6 + x.rs * x.r * x.c * x.ct / 2 + rc * rc / 24 + x.r * x.r * x.c * x.ct / 6 +
           x.ls * x.c + x.ls * x.ct + x.l * x.c / 2 + x.l * x.ct;
}

void expect_relative(double actual, double expected, double tolerance, const std::string& what) {
    EXPECT_NEAR(actual, expected, tolerance * std::abs(expected)) << what;
}

}  // namespace

TEST(MomentsLine, GeneratedCoefficientsMatchEquation4) {
    const Line points[] = {
        make_line(37, 2.1e-9, 0.3e-12, 12, 0.7e-9, 0.05e-12),
        make_line(150, 0.45e-9, 1.2e-12, 85, 0.02e-9, 0.33e-12),
        make_line(4.2, 12.5e-12, 70e-15, 310, 3.3e-9, 0.9e-12),
    };
    int index = 0;
    for (const Line& point : points) {
        ++index;
        Coefficients coefficients = line_coefficients(point);
        std::cout << "[ moments  ] point " << index << ": b1 = " << coefficients.b1 << " s, b2 = " << coefficients.b2
                  << " s^2" << std::endl;
        expect_relative(coefficients.b1, equation4_b1(point), 1e-12, "b1 at point " + std::to_string(index));
        expect_relative(coefficients.b2, equation4_b2(point), 1e-12, "b2 at point " + std::to_string(index));
    }
}

TEST(MomentsLine, Figure1ElmoreDelayByHand) {
    // Total the 400 um line
    const double length_um = 400;
    Line line = make_line(0.075 * length_um, 0.123e-12 * length_um, 8.8e-15 * length_um, 10, 0, 2e-12);

    // R = 30 ohm, C = 3.52 pF, so T_ED = 10 * (3.52 + 2) pF + 30 * (1.76 + 2) pF
    //   = 55.2 ps + 112.8 ps = 168 ps, and 2.3 T_ED = 386.4 ps
    Coefficients coefficients = line_coefficients(line);
    std::cout << "[ moments  ] Figure 1: T_ED = " << coefficients.b1 * 1e12 << " ps, 2.3 T_ED = "
              << 2.3 * coefficients.b1 * 1e12 << " ps" << std::endl;
    EXPECT_NEAR(coefficients.b1, 168e-12, 1e-15);
    EXPECT_NEAR(2.3 * coefficients.b1, 386e-12, 1e-12);
}

TEST(MomentsLine, SecondMomentAndPoleCondition) {
    Line line = make_line(37, 2.1e-9, 0.3e-12, 12, 0.7e-9, 0.05e-12);
    Coefficients coefficients = line_coefficients(line);
    double b1 = coefficients.b1;
    double b2 = coefficients.b2;

    EXPECT_EQ(coefficients.m1(), b1);
    expect_relative(coefficients.m2(), b1 * b1 - b2, 1e-12, "M2 = b1^2 - b2");

    // 4 M2 - 3 M1^2 = 4 b1^2 - 4 b2 - 3 b1^2 = b1^2 - 4 b2
    double m1 = coefficients.m1();
    double m2 = coefficients.m2();
    expect_relative(4 * m2 - 3 * m1 * m1, b1 * b1 - 4 * b2, 1e-12, "4 M2 - 3 M1^2 = b1^2 - 4 b2");
}

TEST(MomentsLine, BadInputsThrow) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    struct Case {
        Line line;
        const char* quantity;
    };
    const Case cases[] = {
        {make_line(-37, 2.1e-9, 0.3e-12, 12, 0.7e-9, 0.05e-12), "resistance R"},
        {make_line(37, 2.1e-9, 0.3e-12, 12, 0.7e-9, -0.05e-12), "load capacitance C_T"},
        {make_line(37, nan, 0.3e-12, 12, 0.7e-9, 0.05e-12), "inductance L"},
        {make_line(37, 2.1e-9, 0.3e-12, nan, 0.7e-9, 0.05e-12), "source resistance R_S"},
        {make_line(37, 2.1e-9, infinity, 12, 0.7e-9, 0.05e-12), "capacitance C"},
        {make_line(37, 2.1e-9, 0.3e-12, 12, -0.7e-9, 0.05e-12), "source inductance L_S"},
        {make_line(37, 2.1e-9, 0, 12, 0.7e-9, 0), "C_T"},
    };
    for (const Case& bad : cases) {
        std::cout << "[ moments  ] expecting a failure naming " << bad.quantity << std::endl;
        try {
            line_coefficients(bad.line);
            ADD_FAILURE() << "no exception for a bad " << bad.quantity;
        } catch (const std::invalid_argument& error) {
            EXPECT_NE(std::string(error.what()).find(bad.quantity), std::string::npos) << error.what();
        }
    }
}

TEST(MomentsGenerated, IncludeFileMatchesItsGenerator) {
    // Fail rather than skip when the generator cannot run, so a stale file never passes
    const std::string python = "/usr/bin/python3";
    ASSERT_TRUE(std::filesystem::exists(python))
        << python << " is missing, so src/moments/line_coefficients.inc cannot be checked against its generator";

    // Regenerate in memory and compare
    std::string command =
        "cd '" + std::string(kept::test::source_dir) + "' && " + python + " tools/derive_line_coefficients.py --check";
    std::cout << "[ moments  ] " << command << std::endl;
    int status = std::system(command.c_str());
    ASSERT_NE(status, -1) << "could not start: " << command;
    ASSERT_TRUE(WIFEXITED(status)) << "stopped by a signal: " << command;
    EXPECT_EQ(WEXITSTATUS(status), 0)
        << "line_coefficients.inc differs from tools/derive_line_coefficients.py or the script failed "
           "(exit 2 means sympy is missing for "
        << python << "); rerun the script to regenerate it";
}
