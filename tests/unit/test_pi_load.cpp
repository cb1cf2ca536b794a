// Pi load tests
#include "net/net.hpp"
#include "nets.hpp"
#include "stage/pi_load.hpp"
#include "stage/stage.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

using namespace kept;
using kept::stage::Admittance;
using kept::stage::PiLoad;
using kept::test::add_edge;
using kept::test::add_sink;

namespace {

constexpr double femto = 1e-15;
constexpr double nano = 1e-9;

// A net whose source's own R_S and L_S the pi load must ignore
net::Net make_net(const std::string& name) { return kept::test::make_net(name, 25, 0.1 * nano); }

double relative(double actual, double expected) { return std::abs(actual - expected) / std::abs(expected); }

void print(const std::string& what, const PiLoad& load) {
    std::cout << "[ pi load  ] " << what << ": C1 = " << load.c1 / femto << " fF, R = " << load.r << " ohm, C2 = "
              << load.c2 / femto << " fF" << std::endl;
}

// Uniform RC line of 447 ohm and 180 fF with no load at its end
constexpr double line_r = 447;
constexpr double line_c = 180 * femto;

net::Net line_net(double l) {
    net::Net net = make_net("line");
    add_edge(net, "W1", "S", "N1", line_r, l, line_c);
    add_sink(net, "N1", 0);
    return net;
}

// Trunk S-M of 100 ohm and 20 fF, branch M-P of 200 ohm and 40 fF with 10 fF at P, and
// branch M-Q of 50 ohm and 10 fF with 15 fF at Q. Reversed, every edge is written from its
// far node and the file lists them leaf first.
net::Net branch_net(bool reversed) {
    net::Net net = make_net(reversed ? "branches-reversed" : "branches");
    if (reversed) {
        add_edge(net, "B", "Q", "M", 50, 0, 10 * femto);
        add_edge(net, "A", "P", "M", 200, 0, 40 * femto);
        add_edge(net, "T", "M", "S", 100, 0, 20 * femto);
        add_sink(net, "Q", 15 * femto);
        add_sink(net, "P", 10 * femto);
    } else {
        add_edge(net, "T", "S", "M", 100, 0, 20 * femto);
        add_edge(net, "A", "M", "P", 200, 0, 40 * femto);
        add_edge(net, "B", "M", "Q", 50, 0, 10 * femto);
        add_sink(net, "P", 10 * femto);
        add_sink(net, "Q", 15 * femto);
    }
    return net;
}

void expect_rejected(const std::string& what, const Admittance& y, const std::string& named) {
    std::cout << "[ pi load  ] expecting a failure for " << what << std::endl;
    try {
        stage::pi_load(y, "inv_2/Y");
        ADD_FAILURE() << "no exception for " << what;
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        std::cout << "[ pi load  ]   " << message << std::endl;
        EXPECT_NE(message.find("inv_2/Y"), std::string::npos) << what << ": " << message;
        EXPECT_NE(message.find(named), std::string::npos) << what << ": " << message;
    }
}

}  // namespace

TEST(PiLoadLine, ConvergesToDistributedLine) {
    // Moments of the distributed line: y1 = C, y2 = -R C^2 / 3, y3 = 2 R^2 C^3 / 15
    const double y1 = 180 * femto;
    const double y2 = -4.8276e-24;      // 447 x 180^2 / 3 ohm fF^2
    const double y3 = 1.553714784e-34;  // 2 x 447^2 x 180^3 / 15 ohm^2 fF^3

    // Pi of those moments: C2 = 5C/6, R = 12R/25, C1 = C/6
    const double c1 = 30 * femto;
    const double r = 214.56;
    const double c2 = 150 * femto;

    const net::Net net = line_net(0);
    std::vector<double> y2_errors;
    std::vector<std::vector<double>> pi_errors;
    for (int segments : {100, 200, 400}) {
        const Admittance y = stage::admittance(net, segments);
        const PiLoad load = stage::pi_load(y, "line");
        print(std::to_string(segments) + " segments", load);
        EXPECT_NEAR(y.y1, y1, 1e-12 * y1);
        y2_errors.push_back(relative(y.y2, y2));
        pi_errors.push_back({relative(load.c1, c1), relative(load.r, r), relative(load.c2, c2)});
        if (segments == 400) {
            EXPECT_LT(relative(y.y2, y2), 1e-4);
            EXPECT_LT(relative(y.y3, y3), 1e-4);
            EXPECT_LT(relative(load.c1, c1), 1e-4);
            EXPECT_LT(relative(load.r, r), 1e-4);
            EXPECT_LT(relative(load.c2, c2), 1e-4);
        }
    }

    // Check that every error falls by 4 when the segments double
    for (std::size_t step = 1; step < y2_errors.size(); ++step) {
        const double ratio = y2_errors[step - 1] / y2_errors[step];
        std::cout << "[ pi load  ] y2 error ratio per doubling " << ratio << std::endl;
        EXPECT_NEAR(ratio, 4.0, 0.2);
        for (std::size_t value = 0; value < 3; ++value) {
            const double pi_ratio = pi_errors[step - 1][value] / pi_errors[step][value];
            std::cout << "[ pi load  ] " << (value == 0 ? "C1" : value == 1 ? "R" : "C2")
                      << " error ratio per doubling " << pi_ratio << std::endl;
            EXPECT_NEAR(pi_ratio, 4.0, 0.2);
        }
    }
}

TEST(PiLoadLine, SingleSegmentByHand) {
    // One pi segment is C/2 at the pin and R into C/2 + C_L, so with C_f = C/2 + C_L
    //   y1 = C + C_L, y2 = -R C_f^2, y3 = R^2 C_f^3
    // and the pi load is the segment itself
    const double r = 300;
    const double c = 60 * femto;
    const double c_load = 12 * femto;
    const double c_far = c / 2 + c_load;
    net::Net net = make_net("segment");
    add_edge(net, "W1", "S", "N1", r, 0, c);
    add_sink(net, "N1", c_load);

    const Admittance y = stage::admittance(net, 1);
    std::cout << "[ pi load  ] one segment: y1 = " << y.y1 << ", y2 = " << y.y2 << ", y3 = " << y.y3 << std::endl;
    EXPECT_NEAR(y.y1, c + c_load, 1e-12 * (c + c_load));
    EXPECT_NEAR(y.y2, -r * c_far * c_far, 1e-12 * r * c_far * c_far);
    EXPECT_NEAR(y.y3, r * r * c_far * c_far * c_far, 1e-12 * r * r * c_far * c_far * c_far);

    const PiLoad load = stage::pi_load(net, 1, "segment");
    print("one segment", load);
    EXPECT_NEAR(load.c1, c / 2, 1e-12 * c / 2);
    EXPECT_NEAR(load.r, r, 1e-12 * r);
    EXPECT_NEAR(load.c2, c_far, 1e-12 * c_far);
}

TEST(PiLoadLine, InductanceChangesNothing) {
    for (int segments : {1, 400}) {
        const PiLoad plain = stage::pi_load(line_net(0), segments, "line");
        const PiLoad inductive = stage::pi_load(line_net(2.5 * nano), segments, "line");
        print(std::to_string(segments) + " segments with 2.5 nH", inductive);
        EXPECT_EQ(inductive.c1, plain.c1);
        EXPECT_EQ(inductive.r, plain.r);
        EXPECT_EQ(inductive.c2, plain.c2);
    }
}

TEST(PiLoadLumped, NoResistanceIsTotalCapacitance) {
    net::Net net = make_net("lumped");
    add_edge(net, "T", "S", "M", 0, 0.2 * nano, 20 * femto);
    add_edge(net, "A", "P", "M", 0, 0, 30 * femto);
    add_edge(net, "B", "M", "Q", 0, 0, 10 * femto);
    add_sink(net, "P", 5 * femto);
    add_sink(net, "Q", 7 * femto);
    const double total = 72 * femto;

    for (int segments : {1, 16}) {
        const Admittance y = stage::admittance(net, segments);
        EXPECT_EQ(y.y2, 0);
        EXPECT_EQ(y.y3, 0);
        const PiLoad load = stage::pi_load(y, "lumped");
        print(std::to_string(segments) + " segments without resistance", load);
        EXPECT_NEAR(load.c1, total, 1e-12 * total);
        EXPECT_EQ(load.r, 0);
        EXPECT_EQ(load.c2, 0);
    }
}

TEST(PiLoadTree, TwoBranchesByHand) {
    // One pi segment per edge, in ohm and fF
    //   branch A: C_f = 20 + 10 = 30, y = (50, -200 x 30^2, 200^2 x 30^3) = (50, -180000, 1.08e9)
    //   branch B: C_f = 5 + 15 = 20,  y = (25, -50 x 20^2, 50^2 x 20^3)   = (25, -20000, 2e7)
    //   at M with the trunk's near 10: (85, -200000, 1.1e9)
    //   through 100: y2 = -200000 - 100 x 85^2 = -922500
    //                y3 = 1.1e9 + 2 x 100 x 85 x 200000 + 100^2 x 85^3 = 1.064125e10
    //   at S with the trunk's other 10: (95, -922500, 1.064125e10)
    const double y1 = 95 * femto;
    const double y2 = -922500 * femto * femto;
    const double y3 = 1.064125e10 * femto * femto * femto;

    // C2 = 922500^2 / 1.064125e10, R = 1.064125e10^2 / 922500^3, C1 = 95 - C2
    const double c2 = 79.972395160343 * femto;
    const double r = 144.24015098179;
    const double c1 = 15.027604839657 * femto;

    for (bool reversed : {false, true}) {
        const net::Net net = branch_net(reversed);
        const Admittance y = stage::admittance(net, 1);
        std::cout << "[ pi load  ] " << net.name << ": y1 = " << y.y1 << ", y2 = " << y.y2 << ", y3 = " << y.y3
                  << std::endl;
        EXPECT_NEAR(y.y1, y1, 1e-12 * y1) << net.name;
        EXPECT_NEAR(y.y2, y2, 1e-12 * -y2) << net.name;
        EXPECT_NEAR(y.y3, y3, 1e-12 * y3) << net.name;

        const PiLoad load = stage::pi_load(net, 1, net.name);
        print(net.name, load);
        EXPECT_NEAR(load.c1, c1, 1e-12 * c1) << net.name;
        EXPECT_NEAR(load.r, r, 1e-12 * r) << net.name;
        EXPECT_NEAR(load.c2, c2, 1e-12 * c2) << net.name;
    }
}

TEST(PiLoadErrors, NameTheStage) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_rejected("y3 = 0 with resistance", {100 * femto, -4e-24, 0}, "y3 = 0");
    expect_rejected("y3 < 0", {100 * femto, -4e-24, -3e-34}, "y3 = -3e-34");

    // C2 = y2^2 / y3 = 4e-48 / 1e-35 = 400 fF, more than y1
    expect_rejected("C2 > y1", {100 * femto, -2e-24, 1e-35}, "C2 = 4e-13 F exceeds y1");

    expect_rejected("y2 > 0", {100 * femto, 4e-24, 1e-34}, "y2 must be negative");

    // C2 = (1e-170)^2 / 1e-34 underflows to 0, so R = -y2 / C2^2 is infinite
    expect_rejected("an infinite R", {100 * femto, -1e-170, 1e-34}, "R = inf");

    expect_rejected("y1 = 0", {0, 0, 0}, "y1 = 0");
    expect_rejected("y1 < 0", {-5 * femto, -4e-24, 1e-34}, "y1 = -5e-15");
    expect_rejected("a NaN", {100 * femto, nan, 1e-34}, "nan");

    // Find y1 = 0 from a net without capacitance
    net::Net net = make_net("bare");
    add_edge(net, "W1", "S", "N1", 100, 0, 0);
    std::cout << "[ pi load  ] expecting a failure for a net without capacitance" << std::endl;
    try {
        stage::pi_load(net, 4, "buf_1/X");
        ADD_FAILURE() << "no exception for a net without capacitance";
    } catch (const std::runtime_error& error) {
        std::cout << "[ pi load  ]   " << error.what() << std::endl;
        EXPECT_NE(std::string(error.what()).find("buf_1/X"), std::string::npos) << error.what();
    }
}
