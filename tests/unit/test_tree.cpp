// Tree moment tests
#include "dense_moments.hpp"
#include "moments/line.hpp"
#include "moments/tree.hpp"
#include "net/net.hpp"
#include "net/netfile.hpp"
#include "nets.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

using namespace kept;
using kept::moments::Coefficients;
using kept::moments::Segment;
using kept::test::add_edge;
using kept::test::add_node;
using kept::test::add_sink;
using kept::test::make_net;

namespace {

constexpr double femto = 1e-15;
constexpr double pico = 1e-12;
constexpr double nano = 1e-9;

const char* model_name(Segment model) {
    switch (model) {
    case Segment::l: return "L";
    case Segment::t: return "T";
    case Segment::pi: return "pi";
    }
    return "?";
}

double relative(double actual, double expected) { return std::abs(actual - expected) / std::abs(expected); }

// Single line of unequal R, L, C, R_S, L_S and C_T
const moments::Line single_line{37, 0.45 * nano, 0.3 * pico, 12, 0.7 * nano, 0.05 * pico};

net::Net line_net(const moments::Line& line) {
    net::Net net = make_net("line", line.rs, line.ls);
    add_edge(net, "I1", "S", "N1", line.r, line.l, line.c);
    add_sink(net, "N1", line.ct);
    return net;
}

// Seven edges with branches off the path to N4 at N1, N2 and N4 itself
//
//   S --E1-- N1 --E2-- N2 --E3-- N4 --E7-- N7
//            |         |
//            E4        E5
//            |         |
//            N3        N5 --E6-- N6
//
// The resistances and capacitances are in ohm and fF. Off-path edges keep
// their resistance unless off_path_r is false.
net::Net hand_tree(bool off_path_r) {
    const double off = off_path_r ? 1.0 : 0.0;
    net::Net net = make_net("hand", 10, 0.2 * nano);
    add_edge(net, "E1", "S", "N1", 20, 0.05 * nano, 10 * femto);
    add_edge(net, "E2", "N1", "N2", 30, 0, 20 * femto);
    add_edge(net, "E3", "N2", "N4", 40, 0.12 * nano, 30 * femto);
    add_edge(net, "E4", "N1", "N3", 50 * off, 0.09 * nano, 40 * femto);
    add_edge(net, "E5", "N5", "N2", 60 * off, 0, 50 * femto);
    add_edge(net, "E6", "N5", "N6", 70 * off, 0.15 * nano, 60 * femto);
    add_edge(net, "E7", "N4", "N7", 80 * off, 0.03 * nano, 15 * femto);
    add_sink(net, "N4", 5 * femto);
    add_sink(net, "N3", 7 * femto);
    add_sink(net, "N6", 9 * femto);
    add_sink(net, "N2", 3 * femto);
    add_sink(net, "N7", 4 * femto);
    return net;
}

// Second-order admittance term of a distributed RC edge of downstream load c_load
double shielding(double r, double c, double c_load) { return r * (c_load * c_load + c_load * c + c * c / 3); }

template <typename Call>
void expect_invalid(const std::string& what, Call call) {
    std::cout << "[ tree     ] expecting a failure for " << what << std::endl;
    try {
        call();
        ADD_FAILURE() << "no exception for " << what;
    } catch (const std::invalid_argument& error) {
        std::cout << "[ tree     ]   " << error.what() << std::endl;
    }
}

// A coefficient function at one node of a net
using Method = std::function<Coefficients(const net::Net&, const std::string&, Segment, int)>;

Coefficients walk_at(const net::Net& net, const std::string& node, Segment model, int segments) {
    return moments::whole_network(net, node, model, segments);
}

// Nets that every method must refuse, with the node asked for
struct Broken {
    std::string what;
    net::Net net;
    std::string node;
};

std::vector<Broken> broken_nets() {
    const net::Net good = hand_tree(true);
    net::Net island = good;
    add_node(island, "N8");
    add_sink(island, "N8", 2 * femto);
    net::Net loop = good;
    add_edge(loop, "E8", "N3", "N6", 10, 0, 5 * femto);
    net::Net twice = good;
    twice.nodes.push_back("N3");
    net::Net self = good;
    add_edge(self, "E8", "N3", "N3", 10, 0, 5 * femto);
    net::Net negative = good;
    negative.edges[2].r = -40;
    net::Net negative_inductance = good;
    negative_inductance.edges[5].l = -1 * pico;
    net::Net infinite = good;
    infinite.edges[1].c = std::numeric_limits<double>::infinity();
    net::Net no_load = good;
    no_load.sinks[1].load = std::numeric_limits<double>::quiet_NaN();
    net::Net no_source = good;
    no_source.source.node = "X";
    net::Net off_net_sink = good;
    add_sink(off_net_sink, "X", 1 * femto);
    net::Net empty = make_net("empty", 10, 0);
    add_edge(empty, "E1", "S", "N1", 20, 0, 0);
    add_sink(empty, "N1", 0);
    return {{"an unreachable sink", island, "N8"},
            {"a node off the source's tree", island, "N4"},
            {"a loop", loop, "N4"},
            {"a node listed twice", twice, "N4"},
            {"an edge from a node to itself", self, "N4"},
            {"a negative resistance", negative, "N4"},
            {"a negative inductance", negative_inductance, "N4"},
            {"an infinite capacitance", infinite, "N4"},
            {"a NaN load", no_load, "N4"},
            {"a source node off the net", no_source, "N4"},
            {"a sink off the net", off_net_sink, "N4"},
            {"a net with no capacitance", empty, "N1"}};
}

// Relative difference, against the larger magnitude
double apart(double actual, double expected) {
    return std::abs(actual - expected) / std::max(std::abs(actual), std::abs(expected));
}

// Hold the walk to the dense solve at every sink and at the given inner nodes, for every model and a few counts
void expect_walk_matches_dense(const net::Net& net, const std::vector<std::string>& inner = {}) {
    for (Segment model : {Segment::l, Segment::t, Segment::pi}) {
        double worst = 0;
        for (int n : {1, 2, 5}) {
            const std::vector<Coefficients> walked = moments::whole_network(net, model, n);
            ASSERT_EQ(walked.size(), net.sinks.size());
            std::vector<std::pair<std::string, Coefficients>> nodes;
            for (std::size_t index = 0; index < net.sinks.size(); ++index)
                nodes.emplace_back(net.sinks[index].node, walked[index]);
            for (const std::string& node : inner) nodes.emplace_back(node, walk_at(net, node, model, n));
            for (const auto& [node, walk] : nodes) {
                const Coefficients dense = test::state_space(net, node, model, n);
                EXPECT_LE(apart(walk.b1, dense.b1), 1e-10) << net.name << " " << node << " " << model_name(model)
                                                           << " n = " << n << ": b1 " << walk.b1 << " against "
                                                           << dense.b1;
                EXPECT_LE(apart(walk.b2, dense.b2), 1e-10) << net.name << " " << node << " " << model_name(model)
                                                           << " n = " << n << ": b2 " << walk.b2 << " against "
                                                           << dense.b2;
                worst = std::max({worst, apart(walk.b1, dense.b1), apart(walk.b2, dense.b2)});
            }
        }
        std::cout << "[ tree     ] " << net.name << ", " << model_name(model) << " segments: walk against the dense "
                  << "solve, largest relative difference " << worst << std::endl;
    }
}

// The hand tree with inductance in the source and in every edge
net::Net inductive_tree() {
    net::Net net = hand_tree(true);
    net.name = "inductive";
    double henry = 0.04 * nano;
    for (auto& edge : net.edges) {
        edge.l = henry;
        henry += 0.03 * nano;
    }
    return net;
}

}  // namespace

TEST(TreeLadder, PiAndTMatchLineClosedForm) {
    const net::Net net = line_net(single_line);
    const Coefficients exact = moments::line_coefficients(single_line);
    std::cout << "[ tree     ] closed form: b1 = " << exact.b1 << " s, b2 = " << exact.b2 << " s^2" << std::endl;

    for (Segment model : {Segment::pi, Segment::t}) {
        std::vector<double> errors;
        for (int n : {8, 16, 32}) {
            const Coefficients ladder = moments::main_path(net, "N1", model, n);
            const double error = relative(ladder.b2, exact.b2);
            errors.push_back(error);
            std::cout << "[ tree     ] " << model_name(model) << " n = " << n << ": b1 error "
                      << relative(ladder.b1, exact.b1) << ", b2 error " << error << ", b2 error n^2 "
                      << error * n * n << std::endl;
            EXPECT_NEAR(ladder.b1, exact.b1, 1e-12 * exact.b1) << model_name(model) << " n = " << n;
            EXPECT_LE(error, 1.0 / (n * n)) << model_name(model) << " n = " << n;
            EXPECT_GT(error, 0) << "a discretised b2 should differ from the line's";
        }
        for (std::size_t step = 1; step < errors.size(); ++step) {
            const double ratio = errors[step - 1] / errors[step];
            std::cout << "[ tree     ] " << model_name(model) << " b2 error ratio per doubling " << ratio << std::endl;
            EXPECT_NEAR(ratio, 4.0, 0.4) << model_name(model);
        }
    }
}

TEST(TreeLadder, LLadderB1ConvergesAsOneOverN) {
    const net::Net net = line_net(single_line);
    const Coefficients exact = moments::line_coefficients(single_line);

    std::vector<double> errors;
    for (int n : {8, 16, 32}) {
        const Coefficients ladder = moments::main_path(net, "N1", Segment::l, n);
        const double error = relative(ladder.b1, exact.b1);
        errors.push_back(error);
        std::cout << "[ tree     ] L n = " << n << ": b1 error " << error << ", b1 error n " << error * n
                  << ", b2 error " << relative(ladder.b2, exact.b2) << std::endl;
        EXPECT_LE(error, 1.0 / n);
    }
    for (std::size_t step = 1; step < errors.size(); ++step) {
        const double ratio = errors[step - 1] / errors[step];
        std::cout << "[ tree     ] L b1 error ratio per doubling " << ratio << std::endl;
        EXPECT_NEAR(ratio, 2.0, 0.2);
    }
}

TEST(TreeHand, ElmoreAtN4) {
    const net::Net net = hand_tree(true);

    // Lumped circuit of L segments at n = 1, each edge's C at its far node. The path to N4 is
    // R_S, E1, E2 and E3, so the shared resistance is 30 ohm at N1, 60 at N2 and 100 at N4.
    //   E1 at N1                        10 fF x  30 =   300
    //   E2 at N2                        20 fF x  60 =  1200
    //   E3 at N4                        30 fF x 100 =  3000
    //   N4 load                          5 fF x 100 =   500
    //   E4 and N3 load, off at N1  (40 + 7) fF x  30 =  1410
    //   N2 load                          3 fF x  60 =   180
    //   E5, E6 and N6 load, off at N2 (50 + 60 + 9) fF x 60 = 7140
    //   E7 and N7 load, off at N4  (15 + 4) fF x 100 =  1900
    //   b1 = 15630 ohm fF = 15.63 ps
    const double lumped = 15630 * femto;
    const Coefficients l_ladder = moments::main_path(net, "N4", Segment::l, 1);
    std::cout << "[ tree     ] N4 with one L segment per edge: b1 = " << l_ladder.b1 / pico << " ps, by hand "
              << lumped / pico << " ps" << std::endl;
    EXPECT_NEAR(l_ladder.b1, lumped, 1e-12 * lumped);

    // The distributed tree puts a path edge's own capacitance at its middle on average, so E1, E2
    // and E3 contribute 10 x 20, 20 x 45 and 30 x 80, which is 1000 less than the lumped sum
    const double distributed = 14630 * femto;
    for (Segment model : {Segment::pi, Segment::t}) {
        const Coefficients ladder = moments::main_path(net, "N4", model, 1);
        std::cout << "[ tree     ] N4 with one " << model_name(model) << " segment per edge: b1 = "
                  << ladder.b1 / pico << " ps, distributed by hand " << distributed / pico << " ps" << std::endl;
        EXPECT_NEAR(ladder.b1, distributed, 1e-12 * distributed) << model_name(model);
    }
}

TEST(TreeWholeNetwork, MatchesMainPathWithoutOffPathResistance) {
    // A subtree with no resistance has the input admittance s C_total + O(s^3), because its inductance
    // first shows at s^3 (as in sC / (1 + s^2 LC)). b1 and b2 see only the s and s^2 terms of each
    // shunt admittance, so lumping such a subtree as its total capacitance changes neither.
    const net::Net net = hand_tree(false);

    for (Segment model : {Segment::l, Segment::t, Segment::pi}) {
        for (int n : {1, 2, 4}) {
            const Coefficients path = moments::main_path(net, "N4", model, n);
            const Coefficients full = moments::whole_network(net, "N4", model, n);
            std::cout << "[ tree     ] " << model_name(model) << " n = " << n << ": main path b1 = " << path.b1
                      << " s, b2 = " << path.b2 << " s^2; whole network differs by " << relative(full.b1, path.b1)
                      << " and " << relative(full.b2, path.b2) << std::endl;
            EXPECT_NEAR(full.b1, path.b1, 1e-9 * path.b1) << model_name(model) << " n = " << n;
            EXPECT_NEAR(full.b2, path.b2, 1e-9 * path.b2) << model_name(model) << " n = " << n;
        }
    }
}

TEST(TreeWholeNetwork, ShortedSourceAndZeroInductance) {
    // Drive the line with R_S = 0 and L_S = 0, and give it no inductance
    moments::Line line = single_line;
    line.rs = 0;
    line.ls = 0;
    line.l = 0;
    const net::Net net = line_net(line);
    const Coefficients exact = moments::line_coefficients(line);

    // Start at n = 2 to avoid comparing near zero, because one pi section on an ideal source is a
    // single RC and its b2 of 0 comes back from m1^2 - m2 as rounding
    for (int n : {2, 4}) {
        const Coefficients full = moments::whole_network(net, "N1", Segment::pi, n);
        const Coefficients path = moments::main_path(net, "N1", Segment::pi, n);
        std::cout << "[ tree     ] RC line from an ideal source, pi n = " << n << ": b1 = " << full.b1
                  << " s, b2 = " << full.b2 << " s^2" << std::endl;
        EXPECT_NEAR(full.b1, exact.b1, 1e-12 * exact.b1);
        EXPECT_NEAR(full.b2, path.b2, 1e-9 * path.b2);
    }
}

TEST(TreeWholeNetwork, ResistiveOffPathShieldsCapacitance) {
    const net::Net net = hand_tree(true);

    // Compare b1 with the Elmore sum of the distributed tree, 14630 ohm fF (see TreeHand.ElmoreAtN4).
    // A pi ladder keeps each capacitance's shared resistance on the path exactly, and every off-path
    // capacitance shares only the path up to its branch node, so b1 carries no discretisation error.
    const double distributed = 14630 * femto;
    for (int n : {1, 2, 4}) {
        const Coefficients full = moments::whole_network(net, "N4", Segment::pi, n);
        const Coefficients path = moments::main_path(net, "N4", Segment::pi, n);
        std::cout << "[ tree     ] pi n = " << n << ": whole network b1 = " << full.b1 / pico << " ps, main path "
                  << path.b1 / pico << " ps, b2 " << full.b2 << " s^2 against " << path.b2 << " s^2" << std::endl;
        EXPECT_NEAR(full.b1, distributed, 1.0 / (n * n) * distributed);
        EXPECT_NEAR(full.b1, distributed, 1e-12 * distributed);
        EXPECT_NEAR(path.b1, full.b1, 1e-12 * full.b1);
        EXPECT_LT(full.b2, path.b2 * (1 - 1e-3)) << "off-path resistance should lower b2 at n = " << n;
    }

    // Lumping drops the s^2 term of each subtree's admittance, -sum of R (C below)^2 over its edges,
    // which the path resistance to the branch node (30, 60 and 100 ohm) carries into b2
    const double at_n1 = 30 * shielding(50, 40, 7);
    const double at_n2 = 60 * (shielding(60, 50, 69) + shielding(70, 60, 9));
    const double at_n4 = 100 * shielding(80, 15, 4);
    const double expected = -(at_n1 + at_n2 + at_n4) * femto * femto;
    std::vector<double> errors;
    for (int n : {8, 16, 32}) {
        const double lost = moments::whole_network(net, "N4", Segment::pi, n).b2 -
                            moments::main_path(net, "N4", Segment::pi, n).b2;
        const double error = relative(lost, expected);
        errors.push_back(error);
        std::cout << "[ tree     ] pi n = " << n << ": b2 lost to lumping " << lost << " s^2, distributed "
                  << expected << " s^2, error " << error << std::endl;
        EXPECT_LE(error, 1.0 / (n * n));
    }
    for (std::size_t step = 1; step < errors.size(); ++step) {
        const double ratio = errors[step - 1] / errors[step];
        std::cout << "[ tree     ] shielding error ratio per doubling " << ratio << std::endl;
        EXPECT_NEAR(ratio, 4.0, 0.4);
    }
}

TEST(TreeInput, ParseSegment) {
    EXPECT_EQ(moments::parse_segment("L"), Segment::l);
    EXPECT_EQ(moments::parse_segment("l"), Segment::l);
    EXPECT_EQ(moments::parse_segment("T"), Segment::t);
    EXPECT_EQ(moments::parse_segment("t"), Segment::t);
    EXPECT_EQ(moments::parse_segment("pi"), Segment::pi);
    EXPECT_EQ(moments::parse_segment("PI"), Segment::pi);
    EXPECT_EQ(moments::parse_segment("Pi"), Segment::pi);
}

TEST(TreeInput, BadInputsThrow) {
    const net::Net good = hand_tree(true);
    const std::pair<const char*, Method> methods[] = {
        {"main path", moments::main_path}, {"walk", walk_at}, {"dense solve", test::state_space}};

    // Bad names and counts
    expect_invalid("segment name X", [] { moments::parse_segment("X"); });
    expect_invalid("segment name pie", [] { moments::parse_segment("pie"); });
    expect_invalid("an empty segment name", [] { moments::parse_segment(""); });
    for (const auto& [name, method] : methods) {
        std::cout << "[ tree     ] " << name << std::endl;
        expect_invalid("unknown sink node N9", [&] { method(good, "N9", Segment::pi, 2); });
        expect_invalid("n = 0", [&] { method(good, "N4", Segment::pi, 0); });
        expect_invalid("n = -1", [&] { method(good, "N4", Segment::l, -1); });
    }

    // Broken nets
    for (const auto& [name, method] : methods) {
        std::cout << "[ tree     ] " << name << std::endl;
        for (const auto& [what, net, node] : broken_nets())
            expect_invalid(what, [&, net = net, node = node] { method(net, node, Segment::pi, 2); });
    }
}

TEST(TreeLumping, TwoBranchesAgainstHandAndWholeNetwork) {
    // Build a trunk that splits into two branches, with no inductance anywhere
    //
    //   S --T1-- A --B1-- X
    //            |
    //            B2
    //            |
    //            Y
    net::Net net = make_net("fork", 25, 0);
    add_edge(net, "T1", "S", "A", 40, 0, 30 * femto);
    add_edge(net, "B1", "A", "X", 70, 0, 20 * femto);
    add_edge(net, "B2", "A", "Y", 55, 0, 45 * femto);
    add_sink(net, "X", 6 * femto);
    add_sink(net, "Y", 9 * femto);

    // Work each sink's added b2 by hand: R_S + R_T1 = 65 ohm to the branch node
    const std::pair<std::string, double> cases[] = {
        {"X", 65 * shielding(55, 45, 9) * femto * femto},
        {"Y", 65 * shielding(70, 20, 6) * femto * femto},
    };
    for (const auto& [sink, by_hand] : cases) {
        const double closed = moments::lumping_b2(net, sink);
        const double lost = moments::main_path(net, sink, Segment::pi, 64).b2 -
                            moments::whole_network(net, sink, Segment::pi, 64).b2;
        std::cout << "[ tree     ] lumping at " << sink << ": closed form " << closed << " s^2, by hand " << by_hand
                  << " s^2, ladders at 64 pi segments " << lost << " s^2" << std::endl;
        EXPECT_NEAR(closed, by_hand, 1e-12 * by_hand) << sink;
        EXPECT_LE(relative(closed, lost), 0.01) << sink;
    }

    // Lump nothing on a single line
    const double line = moments::lumping_b2(line_net(single_line), "N1");
    std::cout << "[ tree     ] lumping on a line: " << line << " s^2" << std::endl;
    EXPECT_EQ(line, 0.0);
}

// A sink next to the source with a long sibling branch: its transfer function has a zero, and the whole
// network's b2 = T^2 - M is negative there. Node S holds no capacitor, B and C hold the sink loads.
//
//   source --R_S-- S --R_B-- B (C_B)
//                  |
//                  +--R_C-- C (C_C)
TEST(TreeWholeNetwork, NegativeB2AtASinkNearTheSource) {
    const double rs = 500, rb = 20, rc = 1000, cb = 25 * femto, cc = 200 * femto;
    net::Net net = make_net("near_sink", rs, 0);
    add_edge(net, "SB", "S", "B", rb, 0, 0);
    add_edge(net, "SC", "S", "C", rc, 0, 0);
    add_sink(net, "B", cb);
    add_sink(net, "C", cc);

    // Elmore delays T and second moments M = sum of R_shared C_k T_k, worked out in the test
    const double ts = rs * (cb + cc);
    const double tb = ts + rb * cb;
    const double tc = ts + rc * cc;
    const double mb = (rs + rb) * cb * tb + rs * cc * tc;
    const double mc = rs * cb * tb + (rs + rc) * cc * tc;
    const double b2_b = tb * tb - mb;
    const double b2_c = tc * tc - mc;
    ASSERT_LT(b2_b, 0);
    ASSERT_GT(b2_c, 0);

    for (int segments : {1, 3}) {
        auto at_b = moments::whole_network(net, "B", Segment::pi, segments);
        auto at_c = moments::whole_network(net, "C", Segment::pi, segments);
        std::cout << "[ tree     ] whole network, " << segments << " segments: b2 at B " << at_b.b2 << " s^2 (formula "
                  << b2_b << "), at C " << at_c.b2 << " s^2 (formula " << b2_c << ")" << std::endl;
        EXPECT_NEAR(at_b.b1, tb, 1e-12 * tb);
        EXPECT_NEAR(at_c.b1, tc, 1e-12 * tc);
        EXPECT_NEAR(at_b.b2, b2_b, 1e-9 * std::abs(b2_b));
        EXPECT_NEAR(at_c.b2, b2_c, 1e-9 * b2_c);
    }

    // The main path lumps C's branch at S and keeps a positive b2
    auto main = moments::main_path(net, "B", Segment::pi, 1);
    EXPECT_NEAR(main.b2, rs * cc * rb * cb, 1e-12 * rs * cc * rb * cb);
}

// Two edges leave the source node, so each sink's off-path subtree lumps onto the source node itself
TEST(TreeLumping, SubtreeOnTheSourceNode) {
    const double rs = 200, ls = 50 * pico;
    net::Net net = make_net("two_at_source", rs, ls);
    const double ra = 37.5, la = 120 * pico, ca = 60 * femto, load_a = 10 * femto;
    const double rb = 125, lb = 400 * pico, cb = 200 * femto, load_b = 30 * femto;
    add_edge(net, "east", "S", "A", ra, la, ca);
    add_edge(net, "west", "S", "B", rb, lb, cb);
    add_sink(net, "A", load_a);
    add_sink(net, "B", load_b);

    // One pi segment: R_S and L_S, C1 at S, R_A and L_A, C2 at A
    const double c1 = cb + load_b + ca / 2;
    const double c2 = ca / 2 + load_a;
    const double b1 = rs * (c1 + c2) + ra * c2;
    const double b2 = la * c2 + rs * ra * c1 * c2 + ls * (c1 + c2);
    auto one = moments::main_path(net, "A", Segment::pi, 1);
    std::cout << "[ tree     ] sink A: b1 " << one.b1 << " s (formula " << b1 << "), b2 " << one.b2 << " s^2 (formula "
              << b2 << ")" << std::endl;
    EXPECT_NEAR(one.b1, b1, 1e-12 * b1);
    EXPECT_NEAR(one.b2, b2, 1e-12 * b2);

    // b1 of a pi ladder does not depend on the segment count
    EXPECT_NEAR(moments::main_path(net, "A", Segment::pi, 8).b1, b1, 1e-12 * b1);
}

TEST(TreeWholeNetwork, WalkMatchesTheDenseSolve) {
    expect_walk_matches_dense(net::read_net(test::source("tests/cases/figure5_tree.json")), {"N2", "N3", "N6"});
    expect_walk_matches_dense(net::read_net(test::source("tests/cases/nets/good/two_at_source.json")), {"src"});
    expect_walk_matches_dense(inductive_tree(), {"N1", "N5"});
    expect_walk_matches_dense(hand_tree(false), {"N1", "N5"});
}

TEST(TreeWholeNetwork, WalkKeepsANegativeB2) {
    const net::Net net = net::read_net(test::source("tests/cases/nets/good/met3_near_sink.json"));
    expect_walk_matches_dense(net, {"n1"});

    // The near sink's transfer function has zeros, so its b2 is below zero on every model and count
    for (Segment model : {Segment::l, Segment::t, Segment::pi})
        for (int n : {1, 2, 5, 32}) {
            const std::vector<Coefficients> walked = moments::whole_network(net, model, n);
            std::cout << "[ tree     ] met3_near_sink, " << n << " " << model_name(model) << " segments: b2 at n2 "
                      << walked[0].b2 << " s^2, at n3 " << walked[1].b2 << " s^2" << std::endl;
            EXPECT_LT(walked[0].b2, 0) << model_name(model) << " n = " << n;
            EXPECT_GT(walked[1].b2, 0) << model_name(model) << " n = " << n;
        }
    const Coefficients dense = test::state_space(net, "n2", Segment::pi, 32);
    const Coefficients walk = walk_at(net, "n2", Segment::pi, 32);
    EXPECT_LE(apart(walk.b2, dense.b2), 1e-10) << walk.b2 << " against " << dense.b2;
}

TEST(TreeWholeNetwork, SinksOnInnerNodes) {
    // N2 and N4 are sinks with edges leaving them, and the last sink sits on N1 behind the first edge
    net::Net net = inductive_tree();
    add_sink(net, "N1", 2 * femto);
    expect_walk_matches_dense(net, {"N5"});

    // Every sink on N1 sees the same figures, and its load moves b1 at N4 by its share
    const std::vector<Coefficients> walked = moments::whole_network(net, Segment::pi, 3);
    const Coefficients without = moments::whole_network(inductive_tree(), "N4", Segment::pi, 3);
    const double shared = 10 + 20;
    std::cout << "[ tree     ] 2 fF on N1 moves b1 at N4 from " << without.b1 << " s to " << walked[0].b1 << " s"
              << std::endl;
    EXPECT_NEAR(walked[0].b1 - without.b1, shared * 2 * femto, 1e-9 * shared * 2 * femto);
}

TEST(TreeWholeNetwork, EdgesWrittenLeafToSource) {
    // Write every edge from its far node back towards the source, in the opposite order
    const net::Net forward = inductive_tree();
    net::Net backward = make_net("backward", forward.source.rs, forward.source.ls);
    for (auto edge = forward.edges.rbegin(); edge != forward.edges.rend(); ++edge) {
        const bool away = edge->name != "E5";
        add_edge(backward, edge->name, away ? edge->to : edge->from, away ? edge->from : edge->to, edge->r, edge->l,
                 edge->c);
    }
    backward.sinks = forward.sinks;
    expect_walk_matches_dense(backward, {"N1", "N5"});

    // The direction of an edge does not change the network
    for (Segment model : {Segment::l, Segment::t, Segment::pi}) {
        const std::vector<Coefficients> one = moments::whole_network(forward, model, 4);
        const std::vector<Coefficients> other = moments::whole_network(backward, model, 4);
        for (std::size_t index = 0; index < one.size(); ++index) {
            EXPECT_LE(apart(one[index].b1, other[index].b1), 1e-12) << forward.sinks[index].node;
            EXPECT_LE(apart(one[index].b2, other[index].b2), 1e-12) << forward.sinks[index].node;
        }
    }
}

TEST(TreeWholeNetwork, RefusesWhatTheDenseSolveRefuses) {
    // Refuse every broken net with the same message, asked at one node or at every sink
    for (const auto& [what, net, node] : broken_nets()) {
        std::string walk_error, dense_error, sinks_error;
        try {
            walk_at(net, node, Segment::pi, 2);
        } catch (const std::invalid_argument& error) {
            walk_error = error.what();
        }
        try {
            test::state_space(net, node, Segment::pi, 2);
        } catch (const std::invalid_argument& error) {
            dense_error = error.what();
        }
        try {
            moments::whole_network(net, Segment::pi, 2);
        } catch (const std::invalid_argument& error) {
            sinks_error = error.what();
        }
        std::cout << "[ tree     ] " << what << ": " << walk_error << std::endl;
        EXPECT_FALSE(walk_error.empty()) << what;
        EXPECT_EQ(walk_error, dense_error) << what;
        EXPECT_EQ(sinks_error, walk_error) << what;
    }

    // Refuse a node off the net alike
    const net::Net good = hand_tree(true);
    std::string walk_error, dense_error;
    try {
        walk_at(good, "N9", Segment::pi, 2);
    } catch (const std::invalid_argument& error) {
        walk_error = error.what();
    }
    try {
        test::state_space(good, "N9", Segment::pi, 2);
    } catch (const std::invalid_argument& error) {
        dense_error = error.what();
    }
    std::cout << "[ tree     ] a node off the net: " << walk_error << std::endl;
    EXPECT_FALSE(walk_error.empty());
    EXPECT_EQ(walk_error, dense_error);

    // Take one segment an edge, and a net whose only capacitance is a tiny sink load
    const Coefficients one = walk_at(good, "N4", Segment::pi, 1);
    const Coefficients dense = test::state_space(good, "N4", Segment::pi, 1);
    EXPECT_LE(apart(one.b1, dense.b1), 1e-10);
    EXPECT_LE(apart(one.b2, dense.b2), 1e-10);
    net::Net tiny = make_net("tiny", 10, 0);
    add_edge(tiny, "E1", "S", "N1", 20, 0, 0);
    add_sink(tiny, "N1", 1e-30);
    const Coefficients small = walk_at(tiny, "N1", Segment::pi, 2);
    std::cout << "[ tree     ] 1e-30 F behind 30 ohm: b1 = " << small.b1 << " s, b2 = " << small.b2 << " s^2"
              << std::endl;
    EXPECT_NEAR(small.b1, 30e-30, 1e-12 * 30e-30);
    EXPECT_NEAR(small.b1, test::state_space(tiny, "N1", Segment::pi, 2).b1, 1e-12 * 30e-30);
}
