// Pole class and two-pole delay tests
#include "poles/poles.hpp"

#include "support.hpp"

#include <gtest/gtest.h>

#include <boost/math/quadrature/gauss_kronrod.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

using namespace kept::poles;
namespace fs = std::filesystem;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();
constexpr double infinity = std::numeric_limits<double>::infinity();

struct Coefficients {
    double b1;
    double b2;
};

// Place b1 and b2 at an exact damping. sqrt(b2) is a power of two, so
// damping() gives back zeta to the last bit and the class edges can be hit exactly.
Coefficients at_damping(double zeta) {
    const double root_b2 = std::ldexp(1.0, -34);  // about 58 ps
    return {2 * zeta * root_b2, root_b2 * root_b2};
}

double relative(double actual, double expected) { return std::abs(actual - expected) / std::abs(expected); }

// Print one solver value beside its ngspice measure
void show(const std::string& name, double solver, double measured) {
    std::cout << "[ poles    ]   " << name << ": solver " << solver * 1e12 << " ps, ngspice " << measured * 1e12
              << " ps, " << relative(solver, measured) * 100 << "%" << std::endl;
}

std::string describe(double zeta, double ramp_ratio, double level) {
    std::ostringstream out;
    out << "zeta = " << zeta << ", ramp / b1 = " << ramp_ratio << ", level = " << level;
    return out.str();
}

// Run a shell command and return its exit code, or -1 when it did not exit
int run_command(const std::string& command) {
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status)) return -1;
    return WEXITSTATUS(status);
}

using kept::test::read_text;

// Collect name=value words from the KEPT_POLES lines. A value that is not a
// whole finite number is left out, so its lookup fails later.
std::map<std::string, double> parse_measures(const std::string& log) {
    std::map<std::string, double> values;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("KEPT_POLES", 0) != 0) continue;
        std::istringstream words(line.substr(10));
        std::string word;
        while (words >> word) {
            auto equals = word.find('=');
            if (equals == std::string::npos || equals + 1 == word.size()) continue;
            std::string number = word.substr(equals + 1);
            std::size_t used = 0;
            double value = not_a_number;
            try {
                value = std::stod(number, &used);
            } catch (const std::exception&) {
                continue;
            }
            if (used == number.size() && std::isfinite(value)) values[word.substr(0, equals)] = value;
        }
    }
    return values;
}

}  // namespace

TEST(PolesDouble, KdMatchesDocument) {
    double k90 = k_double(0.9);
    double k50 = k_double(0.5);
    std::cout << "[ poles    ] K_d = " << k90 << " at 90%, " << k50 << " at 50%" << std::endl;
    EXPECT_NEAR(k90, 3.89, 0.005);
    EXPECT_NEAR(k50, 1.678, 0.0005);

    // Check the fixed point itself
    EXPECT_NEAR(k90, std::log((1 + k90) / (1 - 0.9)), 1e-12);
    EXPECT_NEAR(k50, std::log((1 + k50) / (1 - 0.5)), 1e-12);
}

TEST(PolesDouble, NinetyPercentIsAboutOnePointNineFiveB1) {
    const double b1 = 80e-12;
    const double b2 = b1 * b1 / 4;
    ASSERT_EQ(classify(b1, b2), PoleClass::double_pole);

    // The document halves its rounded K_d of 3.9 to get 1.95 b1
    double delay = document_delay(b1, b2, 0.9);
    std::cout << "[ poles    ] double pole t90 = " << delay / b1 << " b1" << std::endl;
    EXPECT_NEAR(delay / b1, 1.95, 0.01);
    EXPECT_NEAR(delay, k_double(0.9) * b1 / 2, 1e-12 * delay);

    // The exact double-pole step response crosses at the same K_d
    EXPECT_NEAR(crossing_time(b1, b2, 0, 0.9), delay, 1e-11 * delay);
    EXPECT_NEAR(crossing_time(b1, b2, 0, 0.5), k_double(0.5) * b1 / 2, 1e-11 * b1);
}

TEST(PolesClass, ClassJustPastEachEdge) {
    struct Case {
        double zeta;
        PoleClass expected;
    };
    const Case cases[] = {
        {1 - 2e-3, PoleClass::complex},
        {1 - class_epsilon, PoleClass::double_pole},
        {1, PoleClass::double_pole},
        {1 + class_epsilon, PoleClass::double_pole},
        {1 + 2e-3, PoleClass::real},
        {0.3, PoleClass::complex},
        {3, PoleClass::real},
    };
    for (const Case& item : cases) {
        Coefficients point = at_damping(item.zeta);
        ASSERT_EQ(damping(point.b1, point.b2), item.zeta);
        PoleClass found = classify(point.b1, point.b2);
        std::cout << "[ poles    ] zeta = " << item.zeta << ": " << class_name(found) << std::endl;
        EXPECT_EQ(found, item.expected) << "zeta = " << item.zeta;
    }
    EXPECT_EQ(class_name(PoleClass::real), "real");
    EXPECT_EQ(class_name(PoleClass::double_pole), "double");
    EXPECT_EQ(class_name(PoleClass::complex), "complex");
}

TEST(PolesExact, ContinuousAcrossClassEdges) {
    const double zetas[] = {1 - 2e-3,           1 - 1.0001e-3, 1 - class_epsilon, 1 - 0.9999e-3, 1,
                            1 + 0.9999e-3,      1 + class_epsilon, 1 + 1.0001e-3, 1 + 2e-3};
    for (double ramp_ratio : {0.0, 1.0, 3.0, 10.0}) {
        for (double level : {0.5, 0.9}) {
            double previous = 0;
            double worst = 0;
            for (std::size_t index = 0; index < std::size(zetas); ++index) {
                Coefficients point = at_damping(zetas[index]);
                double delay = exact_delay(point.b1, point.b2, ramp_ratio * point.b1, level, level);
                if (index > 0) {
                    double change = relative(delay, previous);
                    worst = std::max(worst, change);
                    EXPECT_LT(change, 0.005) << describe(zetas[index], ramp_ratio, level);
                }
                previous = delay;
            }
            std::cout << "[ poles    ] edges, ramp / b1 = " << ramp_ratio << ", " << level * 100
                      << "%: largest step " << worst * 100 << "%" << std::endl;
        }
    }
}

TEST(PolesExact, SmoothThroughCriticalDamping) {
    for (double ramp_ratio : {0.0, 1.0, 3.0, 10.0}) {
        for (double level : {0.5, 0.9}) {
            double previous = 0;
            double worst = 0;
            for (int index = 0; index <= 100; ++index) {
                double zeta = 0.95 + index * 1e-3;
                Coefficients point = at_damping(zeta);
                double delay = exact_delay(point.b1, point.b2, ramp_ratio * point.b1, level, level);
                if (index > 0) {
                    double change = relative(delay, previous);
                    worst = std::max(worst, change);
                    EXPECT_LT(change, 0.01) << describe(zeta, ramp_ratio, level);
                }
                previous = delay;
            }
            std::cout << "[ poles    ] zeta 0.95 to 1.05, ramp / b1 = " << ramp_ratio << ", " << level * 100
                      << "%: largest step " << worst * 100 << "%" << std::endl;
        }
    }
}

TEST(PolesExact, StepDelayNearCriticalDamping) {
    // t50 / b1 of a step is smooth through zeta = 1 (0.843, 0.839, 0.822)
    const std::pair<double, double> expected[] = {{0.99, 0.843}, {1.0, 0.839}, {1.05, 0.822}};
    for (auto [zeta, ratio] : expected) {
        Coefficients point = at_damping(zeta);
        double found = crossing_time(point.b1, point.b2, 0, 0.5) / point.b1;
        std::cout << "[ poles    ] zeta = " << zeta << ": t50 = " << found << " b1" << std::endl;
        EXPECT_NEAR(found, ratio, 0.0005) << "zeta = " << zeta;
    }
}

TEST(PolesExact, RealPointByHand) {
    // Poles at -1/tau and -2/tau: H = 1 / ((1 + s tau)(1 + s tau / 2)),
    // so b1 = 1.5 tau, b2 = 0.5 tau^2 and zeta = 1.5 / (2 sqrt(0.5)) = 1.061.
    // The step response is 1 - 2 e^(-t/tau) + e^(-2t/tau) = (1 - e^(-t/tau))^2.
    // y = v gives t = -tau ln(1 - sqrt(v)):
    //   50%: tau ln(2 + sqrt(2)) = 1.227947 tau
    //   90%: -tau ln(1 - sqrt(0.9)) = 2.969739 tau
    const double tau = 40e-12;
    const double b1 = 1.5 * tau;
    const double b2 = 0.5 * tau * tau;
    ASSERT_EQ(classify(b1, b2), PoleClass::real);

    double t50 = crossing_time(b1, b2, 0, 0.5);
    double t90 = crossing_time(b1, b2, 0, 0.9);
    std::cout << "[ poles    ] real by hand: t50 = " << t50 / tau << " tau, t90 = " << t90 / tau << " tau"
              << std::endl;
    EXPECT_NEAR(t50 / tau, 1.227947, 1e-6);
    EXPECT_NEAR(t50, tau * std::log(2 + std::sqrt(2.0)), 1e-12 * t50);
    EXPECT_NEAR(t90 / tau, 2.969739, 1e-6);
    EXPECT_NEAR(t90, -tau * std::log(1 - std::sqrt(0.9)), 1e-12 * t90);

    // 10% to 90% transition
    double expected = tau * (std::log(1 - std::sqrt(0.1)) - std::log(1 - std::sqrt(0.9)));
    EXPECT_NEAR(exact_transition(b1, b2, 0, 0.1, 0.9), expected, 1e-11 * expected);
}

TEST(PolesExact, TransitionRefusesEqualOrSwappedLevels) {
    // The real point above: t50 = 1.227947 tau and t90 = 2.969739 tau, so 50% to 90% is 1.741792 tau
    const double tau = 40e-12;
    const double b1 = 1.5 * tau;
    const double b2 = 0.5 * tau * tau;
    double transition = exact_transition(b1, b2, 0, 0.5, 0.9);
    std::cout << "[ poles    ] 50% to 90%: " << transition / tau << " tau" << std::endl;
    EXPECT_NEAR(transition / tau, 1.741792, 1e-6);

    // Refuse equal levels and levels in the wrong order, for a step and a ramp
    std::cout << "[ poles    ] expecting failures for equal and swapped levels" << std::endl;
    EXPECT_THROW(exact_transition(b1, b2, 0, 0.5, 0.5), std::invalid_argument);
    EXPECT_THROW(exact_transition(b1, b2, 2 * tau, 0.3, 0.3), std::invalid_argument);
    EXPECT_THROW(exact_transition(b1, b2, 0, 0.9, 0.5), std::invalid_argument);
    EXPECT_THROW(exact_transition(b1, b2, 2 * tau, 0.7, 0.2), std::invalid_argument);
}

TEST(PolesExact, ComplexPointByHand) {
    // alpha = beta = 1/tau gives b2 = 1 / (alpha^2 + beta^2) = tau^2 / 2 and
    // b1 = 2 alpha b2 = tau, so zeta = 1 / sqrt(2). The step response is
    // 1 - e^(-t/tau) (cos(t/tau) + sin(t/tau)), which at
    //   t = pi tau / 4 is 1 - sqrt(2) e^(-pi/4) = 0.355206
    //   t = pi tau / 2 is 1 - e^(-pi/2)         = 0.792120
    // Both come before the peak at pi tau, so they are first crossings.
    const double tau = 25e-12;
    const double b1 = tau;
    const double b2 = tau * tau / 2;
    ASSERT_EQ(classify(b1, b2), PoleClass::complex);

    double low_level = 1 - std::sqrt(2.0) * std::exp(-pi / 4);
    double high_level = 1 - std::exp(-pi / 2);
    EXPECT_NEAR(low_level, 0.355206, 1e-6);
    EXPECT_NEAR(high_level, 0.792120, 1e-6);

    double low = crossing_time(b1, b2, 0, low_level);
    double high = crossing_time(b1, b2, 0, high_level);
    std::cout << "[ poles    ] complex by hand: " << low / tau << " tau and " << high / tau << " tau" << std::endl;
    EXPECT_NEAR(low, pi * tau / 4, 1e-12 * low);
    EXPECT_NEAR(high, pi * tau / 2, 1e-12 * high);
    EXPECT_NEAR(response(b1, b2, 0, pi * tau / 2), high_level, 1e-14);
}

TEST(PolesExact, RampIsAveragedStep) {
    // Average the step response over the input's rise with an adaptive
    // quadrature, away from the closed form of its integral
    for (double zeta : {0.2, 1.0, 4.0}) {
        Coefficients point = at_damping(zeta);
        for (double ramp_ratio : {0.5, 2.0, 10.0}) {
            double ramp = ramp_ratio * point.b1;
            for (double fraction : {0.3, 1.0, 1.7, 4.0}) {
                double time = fraction * ramp;
                auto step = [&](double x) { return response(point.b1, point.b2, 0, x); };
                double integral = boost::math::quadrature::gauss_kronrod<double, 61>::integrate(
                    step, std::max(0.0, time - ramp), time, 10, 1e-11);
                EXPECT_NEAR(response(point.b1, point.b2, ramp, time), integral / ramp, 1e-11)
                    << describe(zeta, ramp_ratio, fraction);
            }
        }
    }

    // A very short rise delays the step response by half of it
    for (double zeta : {0.2, 1.0, 4.0}) {
        Coefficients point = at_damping(zeta);
        double ramp = 1e-6 * point.b1;
        double step_delay = crossing_time(point.b1, point.b2, 0, 0.5);
        double ramp_delay = crossing_time(point.b1, point.b2, ramp, 0.5);
        EXPECT_NEAR(ramp_delay - step_delay, ramp / 2, 1e-3 * ramp) << "zeta = " << zeta;
    }
    std::cout << "[ poles    ] ramp responses match the averaged step" << std::endl;
}

TEST(PolesExact, FirstCrossingOfRingingResponse) {
    // zeta = 0.1 overshoots to 1.73 and swings back to 0.47, so 50% is crossed
    // three times before 1 ns
    Coefficients point = at_damping(0.1);
    double beta = std::sqrt(4 * point.b2 - point.b1 * point.b1) / (2 * point.b2);
    double peak = pi / beta;
    double trough = 2 * pi / beta;
    ASSERT_LT(response(point.b1, point.b2, 0, trough), 0.5);

    double first = crossing_time(point.b1, point.b2, 0, 0.5);
    std::cout << "[ poles    ] ringing step: t50 = " << first << " s, peak at " << peak << " s" << std::endl;
    EXPECT_LT(first, peak);
    for (double time = first * 0.999; time > 0; time -= first * 0.01)
        EXPECT_LT(response(point.b1, point.b2, 0, time), 0.5) << "t = " << time;
}

TEST(PolesExact, CrossingMatchesAFineWalk) {
    // Walk the response in steps of a 512th of b1, the ringing period and the ramp, then bisect the first
    // step that reaches the level, and hold the crossing search to it
    double worst = 0;
    std::size_t cases = 0;
    for (double zeta : {0.05, 0.1, 0.3, 0.7, 0.98, 0.9995, 1.0, 1.0005, 1.002, 1.5, 5.0, 30.0, 100.0})
        for (double ramp_ratio : {0.0, 0.1, 0.5, 1.0, 3.0, 10.0, 30.0})
            for (double level : {0.1, 0.2, 0.5, 0.8, 0.9, 0.99}) {
                Coefficients point = at_damping(zeta);
                double ramp = ramp_ratio * point.b1;
                double scale = point.b1;
                if (4 * point.b2 > point.b1 * point.b1)
                    scale = std::min(scale, 4 * pi * point.b2 / std::sqrt(4 * point.b2 - point.b1 * point.b1));
                if (ramp > 0) scale = std::min(scale, ramp);
                double step = scale / 512;
                double before = 0;
                while (response(point.b1, point.b2, ramp, before + step) < level) before += step;
                double after = before + step;
                for (int halving = 0; halving < 100; ++halving) {
                    double middle = before + (after - before) / 2;
                    (response(point.b1, point.b2, ramp, middle) < level ? before : after) = middle;
                }
                double found = crossing_time(point.b1, point.b2, ramp, level);
                double error = relative(found, after);
                worst = std::max(worst, error);
                ++cases;
                EXPECT_LE(error, 1e-9) << describe(zeta, ramp_ratio, level) << ": " << found << " s against "
                                       << after << " s";
            }
    std::cout << "[ poles    ] " << cases << " crossings against a fine walk, largest relative difference " << worst
              << std::endl;
}

TEST(PolesSpice, UnderdampedAgainstNgspice) {
    // ngspice 45 must be present
    FILE* pipe = ::popen("ngspice -v 2>&1", "r");
    ASSERT_NE(pipe, nullptr) << "cannot start ngspice";
    std::string banner;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe)) banner += buffer;
    int banner_status = ::pclose(pipe);
    ASSERT_EQ(banner_status, 0) << "ngspice -v failed:\n" << banner;
    ASSERT_NE(banner.find("ngspice-45"), std::string::npos) << "not ngspice 45:\n" << banner;

    // Run the deck in a folder of its own
    const fs::path deck = fs::path(kept::test::source_dir) / "tests/cases/poles/two_pole_rlc.sp";
    ASSERT_TRUE(fs::is_regular_file(deck)) << deck;
    const fs::path folder = fs::temp_directory_path() / ("kept-poles-" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::copy_file(deck, folder / deck.filename());
    std::cout << "[ poles    ] running ngspice in " << folder << std::endl;
    int code = run_command("cd '" + folder.string() + "' && ngspice -b " + deck.filename().string() +
                           " > ngspice.log 2>&1");
    std::string log = read_text(folder / "ngspice.log");
    fs::remove_all(folder);
    ASSERT_EQ(code, 0) << "ngspice failed:\n" << log;

    // Every measure must be there
    std::map<std::string, double> measured = parse_measures(log);
    const char* names[] = {"b1a",    "b2a",      "rampa",      "in_a50", "a50", "a90",   "a50_fall", "a50_second",
                           "a_peak", "b1b",      "b2b",        "rampb",  "in_b50", "b50", "b90"};
    for (const char* name : names) ASSERT_EQ(measured.count(name), 1u) << "missing measure " << name << "\n" << log;

    // Point a: step with a rise of 1e-4 b1
    double b1 = measured["b1a"];
    double b2 = measured["b2a"];
    double ramp = measured["rampa"];
    ASSERT_EQ(classify(b1, b2), PoleClass::complex);
    double t50 = crossing_time(b1, b2, ramp, 0.5);
    double t90 = crossing_time(b1, b2, ramp, 0.9);
    double delay50 = exact_delay(b1, b2, ramp, 0.5, 0.5);
    std::cout << "[ poles    ] point a, zeta = " << damping(b1, b2) << ", step" << std::endl;
    show("t50", t50, measured["a50"]);
    show("t90", t90, measured["a90"]);
    show("delay at 50%", delay50, measured["a50"] - measured["in_a50"]);
    EXPECT_LT(relative(t50, measured["a50"]), 0.005);
    EXPECT_LT(relative(t90, measured["a90"]), 0.005);
    EXPECT_LT(relative(delay50, measured["a50"] - measured["in_a50"]), 0.005);

    // The 50% level is crossed again after the overshoot, and the solver takes the first crossing
    double beta = std::sqrt(4 * b2 - b1 * b1) / (2 * b2);
    double peak = pi / beta;
    std::cout << "[ poles    ] point a: peak " << measured["a_peak"] << " at pi / beta = " << peak
              << ", 50% falls at " << measured["a50_fall"] << " and rises again at " << measured["a50_second"]
              << std::endl;
    EXPECT_GT(measured["a_peak"], 1.5);
    EXPECT_GT(measured["a50_fall"], peak);
    EXPECT_GT(measured["a50_second"], measured["a50_fall"]);
    EXPECT_NEAR(response(b1, b2, ramp, measured["a50_second"]), 0.5, 0.01);
    EXPECT_LT(t50, peak);
    EXPECT_LT(t90, peak);

    // Point b: ramp of 3 b1
    b1 = measured["b1b"];
    b2 = measured["b2b"];
    ramp = measured["rampb"];
    ASSERT_EQ(classify(b1, b2), PoleClass::complex);
    t50 = crossing_time(b1, b2, ramp, 0.5);
    t90 = crossing_time(b1, b2, ramp, 0.9);
    delay50 = exact_delay(b1, b2, ramp, 0.5, 0.5);
    std::cout << "[ poles    ] point b, zeta = " << damping(b1, b2) << ", ramp of " << ramp / b1 << " b1" << std::endl;
    show("t50", t50, measured["b50"]);
    show("t90", t90, measured["b90"]);
    show("delay at 50%", delay50, measured["b50"] - measured["in_b50"]);
    EXPECT_LT(relative(t50, measured["b50"]), 0.005);
    EXPECT_LT(relative(t90, measured["b90"]), 0.005);
    EXPECT_LT(relative(delay50, measured["b50"] - measured["in_b50"]), 0.005);
}

TEST(PolesDocument, ClosedFormsByHand) {
    const double tau = 30e-12;

    // Complex: b1 = tau, b2 = tau^2 / 2, so 4 b2 - b1^2 = tau^2 and
    // 1/beta = 2 b2 / sqrt(4 b2 - b1^2) = tau; t90 = 1.66 tau
    EXPECT_NEAR(time_scale(tau, tau * tau / 2), tau, 1e-12 * tau);
    EXPECT_NEAR(document_delay(tau, tau * tau / 2, 0.9), 1.66 * tau, 1e-12 * tau);

    // Real: b1 = 1.5 tau, b2 = tau^2 / 2, so sqrt(b1^2 - 4 b2) = 0.5 tau and
    // 1/|s1| = 2 b2 / (b1 - 0.5 tau) = tau; t90 = 2.36 tau
    EXPECT_NEAR(time_scale(1.5 * tau, tau * tau / 2), tau, 1e-12 * tau);
    EXPECT_NEAR(document_delay(1.5 * tau, tau * tau / 2, 0.9), 2.36 * tau, 1e-12 * tau);

    // Double: tau = b1 / 2
    EXPECT_NEAR(time_scale(2 * tau, tau * tau), tau, 1e-12 * tau);
    EXPECT_NEAR(document_delay(2 * tau, tau * tau, 0.5), k_double(0.5) * tau, 1e-12 * tau);
    std::cout << "[ poles    ] document closed forms: 1.66 tau, 2.36 tau, K_d tau" << std::endl;
}

TEST(PolesDocument, OnlyNinetyPercentForRealAndComplex) {
    const double tau = 30e-12;
    EXPECT_THROW(document_delay(tau, tau * tau / 2, 0.5), std::invalid_argument);
    EXPECT_THROW(document_delay(1.5 * tau, tau * tau / 2, 0.5), std::invalid_argument);
    EXPECT_THROW(document_delay(1.5 * tau, tau * tau / 2, 0.8), std::invalid_argument);
    EXPECT_NO_THROW(document_delay(2 * tau, tau * tau, 0.5));
}

TEST(PolesBaselines, ElmoreAndSakurai) {
    const double b1 = 168e-12;
    EXPECT_NEAR(elmore_delay(b1, 0.9), std::log(10.0) * b1, 1e-12 * b1);
    EXPECT_NEAR(elmore_delay(b1, 0.9) / b1, 2.3, 0.005);
    EXPECT_NEAR(elmore_delay(b1, 0.5), std::log(2.0) * b1, 1e-12 * b1);

    // R = 30 ohm, C = 3.52 pF, R_S = 10 ohm, C_T = 2 pF:
    // 1.02 * 105.6 ps + 2.3 * (10 * 5.52 pF + 30 * 2 pF) = 107.712 ps + 264.96 ps = 372.672 ps
    EXPECT_NEAR(sakurai_delay_90(30, 3.52e-12, 10, 2e-12), 372.672e-12, 1e-18);
}

TEST(PolesBadInput, Throws) {
    EXPECT_THROW(damping(0, 1e-20), std::invalid_argument);
    EXPECT_THROW(damping(-1e-10, 1e-20), std::invalid_argument);
    EXPECT_THROW(damping(1e-10, 0), std::invalid_argument);
    EXPECT_THROW(damping(1e-10, -1e-20), std::invalid_argument);
    EXPECT_THROW(damping(not_a_number, 1e-20), std::invalid_argument);
    EXPECT_THROW(damping(1e-10, not_a_number), std::invalid_argument);
    EXPECT_THROW(damping(infinity, 1e-20), std::invalid_argument);
    EXPECT_THROW(classify(0, 1e-20), std::invalid_argument);

    EXPECT_THROW(crossing_time(1e-10, 1e-20, 0, 0), std::invalid_argument);
    EXPECT_THROW(crossing_time(1e-10, 1e-20, 0, 1), std::invalid_argument);
    EXPECT_THROW(crossing_time(1e-10, 1e-20, 0, not_a_number), std::invalid_argument);
    EXPECT_THROW(crossing_time(1e-10, 1e-20, -1e-12, 0.5), std::invalid_argument);
    EXPECT_THROW(crossing_time(1e-10, 1e-20, not_a_number, 0.5), std::invalid_argument);
    EXPECT_THROW(crossing_time(0, 1e-20, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(crossing_time(1e-10, -1e-20, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(response(1e-10, 1e-20, 0, not_a_number), std::invalid_argument);
    EXPECT_THROW(exact_delay(1e-10, 1e-20, 1e-10, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(exact_delay(1e-10, 1e-20, 1e-10, 0.5, 1), std::invalid_argument);
    EXPECT_THROW(exact_transition(1e-10, 1e-20, 0, 0.9, 0.1), std::invalid_argument);
    EXPECT_THROW(exact_transition(1e-10, 1e-20, 0, 0, 0.9), std::invalid_argument);

    EXPECT_THROW(k_double(0), std::invalid_argument);
    EXPECT_THROW(k_double(1), std::invalid_argument);
    EXPECT_THROW(document_delay(1e-10, 1e-20, 0), std::invalid_argument);
    EXPECT_THROW(document_delay(1e-10, 1e-20, 1), std::invalid_argument);
    EXPECT_THROW(document_delay(not_a_number, 1e-20, 0.9), std::invalid_argument);
    EXPECT_THROW(time_scale(1e-10, 0), std::invalid_argument);
    EXPECT_THROW(elmore_delay(0, 0.9), std::invalid_argument);
    EXPECT_THROW(elmore_delay(1e-10, 1), std::invalid_argument);
    EXPECT_THROW(sakurai_delay_90(not_a_number, 1e-12, 10, 1e-12), std::invalid_argument);
    EXPECT_THROW(sakurai_delay_90(30, -1e-12, 10, 1e-12), std::invalid_argument);
}
