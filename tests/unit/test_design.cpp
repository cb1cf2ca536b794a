// Designs: reading, timing, design rules and the SDF and Verilog views
#include "design/design.hpp"
#include "design/timing.hpp"
#include "design/views.hpp"
#include "liberty/reader.hpp"
#include "net/netfile.hpp"
#include "stage/drive_file.hpp"
#include "stage/driven.hpp"
#include "stage/evaluate.hpp"
#include "stage/pi_load.hpp"
#include "built_library.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>

namespace fs = std::filesystem;

namespace {

using kept::test::read_text;
using kept::test::source;

// The SDF holds 1 fs
const double sdf_resolution = 0.5e-15 + 1e-18;

const kept::test::BuiltLibrary& library() { return kept::test::built_library(); }

struct Timed {
    kept::design::Design design;
    kept::design::DesignTiming timing;
};

Timed timed(const std::string& name) {
    Timed item;
    item.design = kept::design::read_design(source("tests/cases/designs/" + name), library().liberty);
    item.timing = kept::design::time_design(item.design, library().liberty, library().tables, library().delay_model);
    return item;
}

const kept::design::NetTiming& net_of(const Timed& item, const std::string& name) {
    for (const auto& net : item.timing.nets)
        if (net.net->name == name) return net;
    throw std::runtime_error("no net " + name);
}

std::string design_program(const std::string& arguments) {
    return std::string(kept::test::program) + " design " + arguments + " --liberty " +
           source("build/lib/kept_hd__tt_025C_1v80.lib") + " --drive " +
           source("build/drive/kept_hd__tt_025C_1v80.drive");
}

// The stage of one group run by itself on the net's pi load for an output edge
double stage_alone(const Timed& item, const std::string& net, bool output_rises, const std::string& cell,
                   const std::string& pin, const std::string& when, bool input_rises, double transition) {
    const auto& edge = net_of(item, net).edge(output_rises);
    kept::stage::StageQuery query{cell, pin, when, input_rises, transition, kept::stage::pi_load(edge.tree, 32, net)};
    auto figures = kept::stage::evaluate(library().liberty, library().tables, query);
    EXPECT_EQ(figures.output_rises, output_rises);
    return figures.model.delay;
}

double sink_transition(const Timed& item, const std::string& net, const std::string& sink, bool rises) {
    const auto& timing = net_of(item, net);
    for (std::size_t index = 0; index < timing.net->sinks.size(); ++index)
        if (timing.net->sinks[index].name() == sink) return timing.edge(rises).sinks[index].transition;
    throw std::runtime_error("no sink " + sink);
}

}  // namespace

// The SDF's rise is the output's rise: an inverter's comes from its input's fall, and each state of mux2_4 S has
// its own sense
TEST(DesignViews, SdfPairsEqualTheStageRunAlone) {
    auto item = timed("unit/small.json");
    auto sdf = kept::design::read_sdf(kept::design::sdf_text(item.design, item.timing), "small.sdf");

    // inv_1 A to Y: rise from A falling, fall from A rising
    double a_fall = sink_transition(item, "a[0]", "u1/A", false);
    double a_rise = sink_transition(item, "a[0]", "u1/A", true);
    auto inverter = sdf.iopaths.at(kept::design::iopath_key("u1", "", "A", "Y"));
    EXPECT_NEAR(inverter.first, stage_alone(item, "n1", true, "inv_1", "A", "", false, a_fall), sdf_resolution);
    EXPECT_NEAR(inverter.second, stage_alone(item, "n1", false, "inv_1", "A", "", true, a_rise), sdf_resolution);
    EXPECT_GT(std::fabs(inverter.first - inverter.second), 1e-12);

    // mux2_4 S when !A0&A1 is positive: X rises with S
    double s_rise = sink_transition(item, "s", "u2/S", true);
    double s_fall = sink_transition(item, "s", "u2/S", false);
    auto positive = sdf.iopaths.at(kept::design::iopath_key("u2", "!A0&A1", "S", "X"));
    EXPECT_NEAR(positive.first, stage_alone(item, "y", true, "mux2_4", "S", "!A0&A1", true, s_rise), sdf_resolution);
    EXPECT_NEAR(positive.second, stage_alone(item, "y", false, "mux2_4", "S", "!A0&A1", false, s_fall), sdf_resolution);

    // mux2_4 S when A0&!A1 is negative: X rises as S falls
    auto negative = sdf.iopaths.at(kept::design::iopath_key("u2", "A0&!A1", "S", "X"));
    EXPECT_NEAR(negative.first, stage_alone(item, "y", true, "mux2_4", "S", "A0&!A1", false, s_fall), sdf_resolution);
    EXPECT_NEAR(negative.second, stage_alone(item, "y", false, "mux2_4", "S", "A0&!A1", true, s_rise), sdf_resolution);
    EXPECT_GT(std::fabs(positive.first - negative.first), 1e-12);
}

TEST(DesignViews, EveryGroupAndNetIsWritten) {
    auto item = timed("unit/small.json");
    auto sdf = kept::design::read_sdf(kept::design::sdf_text(item.design, item.timing), "small.sdf");
    EXPECT_EQ(sdf.iopaths.size(), 1u + 6u);
    EXPECT_EQ(sdf.interconnects.size(), 5u);
    EXPECT_TRUE(sdf.interconnects.count(kept::design::interconnect_key("a[0]", "u1/A")));
    EXPECT_TRUE(sdf.interconnects.count(kept::design::interconnect_key("u2/X", "y")));
    EXPECT_TRUE(sdf.iopaths.count(kept::design::iopath_key("u2", "A1&!S", "A0", "X")));

    std::string verilog = kept::design::verilog_text(item.design, library().liberty);
    for (const char* line : {"module small (a, s, y);", "input [1:0] a;", "input s;", "output y;", "wire n1;",
                             "sky130_fd_sc_hd__inv_1 u1 (.A(a[0]), .Y(n1));",
                             "sky130_fd_sc_hd__mux2_4 u2 (.A0(n1), .A1(a[1]), .S(s), .X(y));", "// Held constant: s=0"})
        EXPECT_NE(verilog.find(line), std::string::npos) << line << "\n" << verilog;
}

// The wire of each sink is driven by the group of the largest pin transition
TEST(DesignTransitions, TheLargerOfTwoPinTransitionsInBothOrders) {
    EXPECT_EQ(kept::design::larger_transition(100e-12, 120e-12), 1u);
    EXPECT_EQ(kept::design::larger_transition(120e-12, 100e-12), 0u);
    EXPECT_EQ(kept::design::larger_transition(100e-12, 100e-12), 0u);

    auto item = timed("unit/small.json");
    for (bool rises : {true, false}) {
        const auto& edge = net_of(item, "y").edge(rises);
        ASSERT_EQ(edge.groups.size(), 6u);
        for (const auto& group : edge.groups) EXPECT_LE(group.pin_transition, edge.groups[edge.worst].pin_transition);
        EXPECT_DOUBLE_EQ(edge.sinks[0].wire_delay, edge.groups[edge.worst].figures.sinks[0].wire_delay);
        EXPECT_DOUBLE_EQ(edge.sinks[0].transition, edge.groups[edge.worst].figures.sinks[0].transition);
    }
}

TEST(DesignRules, AValueAtTheLimitIsKeptAndOneJustPastItIsNot) {
    EXPECT_TRUE(kept::design::within(1.5e-9, 1.5e-9));
    EXPECT_FALSE(kept::design::within(1.5e-9 * (1 + 1e-9), 1.5e-9));
    EXPECT_TRUE(kept::design::within(0.141e-12 - 1e-18, 0.141e-12));
}

TEST(DesignRules, CapacitanceAtAndJustPastTheDriversLimit) {
    auto kept_net = timed("unit/capacitance_at_limit.json");
    EXPECT_TRUE(kept_net.timing.breaks.empty());
    EXPECT_NEAR(net_of(kept_net, "y").rise.capacitance, 141e-15, 1e-21);

    auto past = timed("unit/capacitance_past_limit.json");
    ASSERT_EQ(past.timing.breaks.size(), 2u);
    EXPECT_EQ(past.timing.breaks[0].net, "y");
    EXPECT_NE(past.timing.breaks[0].text.find("141.0001 fF (rise) is over the max_capacitance 141 fF of u1/Y"),
              std::string::npos) << past.timing.breaks[0].text;
}

TEST(DesignRules, TransitionAtAndJustPastAnInputsLimit) {
    EXPECT_TRUE(timed("unit/input_at_limit.json").timing.breaks.empty());
    auto past = timed("unit/input_past_limit.json");
    ASSERT_FALSE(past.timing.breaks.empty());
    EXPECT_NE(past.timing.breaks[0].text.find("input a has a fall transition of 1.500001 ns, over the max_transition "
                                              "1.5 ns of u1/A"), std::string::npos) << past.timing.breaks[0].text;
}

// Design review W3: inv_1 under its capacitance limit, whose wire takes the receiver past 1.5 ns
TEST(DesignRules, PinTransitionJustUnderAndJustPastItsLimit) {
    auto under = timed("unit/pin_below_limit.json");
    EXPECT_TRUE(under.timing.breaks.empty());
    EXPECT_LT(std::max(sink_transition(under, "n1", "u2/A", true), sink_transition(under, "n1", "u2/A", false)), 1.5e-9);

    auto past = timed("unit/pin_past_limit.json");
    ASSERT_EQ(past.timing.breaks.size(), 1u);
    EXPECT_EQ(past.timing.breaks[0].net, "n1");
    EXPECT_NE(past.timing.breaks[0].text.find("pin u2/A sees a rise transition of 1.50"), std::string::npos)
        << past.timing.breaks[0].text;
    ASSERT_EQ(past.timing.skipped.size(), 1u);
    EXPECT_EQ(past.timing.skipped[0], "y");
}

TEST(DesignRules, TheProgramRefusesABreakAndWritesNothing) {
    auto out = kept::test::scratch("design-rule");
    auto run = kept::test::run_shell(design_program(source("tests/cases/designs/unit/pin_past_limit.json") +
                                                    " --out " + (out / "views").string()));
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("design rule: net n1: pin u2/A sees a rise transition"), std::string::npos) << run.output;
    EXPECT_FALSE(fs::exists(out / "views"));
    fs::remove_all(out);
}

TEST(DesignBadInput, EachIsRefusedByNameWithNothingWritten) {
    const std::vector<std::pair<std::string, std::string>> cases{
        {"unknown_cell", "instances[0].cell: the library kept_hd__tt_025C_1v80 has no cell nokit_inv_1"},
        {"unknown_pin", "instances[0].pins.B: B is not a pin of sky130_fd_sc_hd__inv_1"},
        {"two_drivers", "net n1 has two drivers, u1/Y and u3/Y"},
        {"pin_on_no_net", "input pin S of u2 is on no net"},
        {"loop", "a combinational loop through u2, u3, u1"},
        {"missing_transition", "inputs[1].fall_ps: missing"},
    };
    for (const auto& [name, message] : cases) {
        std::cout << "  " << name << std::endl;
        auto out = kept::test::scratch("design-bad-" + name);
        auto run = kept::test::run_shell(design_program(source("tests/cases/designs/bad/" + name + ".json") +
                                                        " --out " + (out / "views").string()));
        EXPECT_EQ(run.status, 1) << name << "\n" << run.output;
        EXPECT_NE(run.output.find(message), std::string::npos) << name << "\n" << run.output;
        EXPECT_FALSE(fs::exists(out / "views")) << name;
        fs::remove_all(out);
    }
}

// A driven-net file of a design net gives kept net the SDF's figures
TEST(DesignViews, DrivenNetFilesCarryTheSdfFigures) {
    auto item = timed("unit/small.json");
    auto sdf = kept::design::read_sdf(kept::design::sdf_text(item.design, item.timing), "small.sdf");
    auto files = kept::design::driven_files(item.design, item.timing, "y");
    ASSERT_EQ(files.nets.size(), 2u);
    ASSERT_EQ(files.figures.size(), 4u);
    auto out = kept::test::scratch("design-driven");
    auto cells = kept::stage::library_cells(library().liberty);
    for (const auto& [name, text] : files.nets) {
        std::ofstream(out / name) << text;
        auto net = kept::net::read_net((out / name).string(), cells);
        auto model = kept::stage::evaluate_net(library().liberty, library().tables, library().delay_model, net, 32);
        for (const auto& figure : files.figures) {
            if (figure.net != net.name) continue;
            const auto& table = figure.figure == "stage_delay" ? sdf.iopaths : sdf.interconnects;
            auto pair = table.at(figure.key);
            double value = figure.rises ? pair.first : pair.second;
            double computed = figure.figure == "stage_delay" ? model.stage.model.delay : model.sinks.at(0).wire_delay;
            EXPECT_NEAR(value, computed, sdf_resolution) << figure.net << " " << figure.figure;
        }
    }
    EXPECT_THROW(kept::design::driven_files(item.design, item.timing, "a[0]"), std::runtime_error);
    fs::remove_all(out);
}

TEST(DesignSdf, ReadsTriplesAndRefusesGarbledText) {
    std::string text = "(DELAYFILE (TIMESCALE 1ns) (CELL (CELLTYPE \"x\") (INSTANCE u1) (DELAY (ABSOLUTE "
                       "(IOPATH A Y (0.1:0.2:0.3) (-0.05)) (COND !B (IOPATH A Y (1) (2)))))))";
    auto delays = kept::design::read_sdf(text, "triple.sdf");
    auto plain = delays.iopaths.at(kept::design::iopath_key("u1", "", "A", "Y"));
    EXPECT_DOUBLE_EQ(plain.first, 0.2e-9);
    EXPECT_DOUBLE_EQ(plain.second, -0.05e-9);
    EXPECT_DOUBLE_EQ(delays.iopaths.at(kept::design::iopath_key("u1", "!B", "A", "Y")).second, 2e-9);

    EXPECT_THROW(kept::design::read_sdf(text.substr(0, text.size() / 2), "cut.sdf"), std::runtime_error);
    EXPECT_THROW(kept::design::read_sdf("", "empty.sdf"), std::runtime_error);
    std::string no_scale = text;
    no_scale.replace(no_scale.find("(TIMESCALE 1ns)"), 15, "");
    EXPECT_THROW(kept::design::read_sdf(no_scale, "no_scale.sdf"), std::runtime_error);
    std::string word = text;
    word.replace(word.find("(-0.05)"), 7, "(fast)");
    EXPECT_THROW(kept::design::read_sdf(word, "word.sdf"), std::runtime_error);
    std::string twice = text;
    twice.replace(twice.find("(COND !B"), 8, "(COND");
    EXPECT_THROW(kept::design::read_sdf(twice, "twice.sdf"), std::runtime_error);
}

// kept check sdf against a figures file: a pass, a factor of 2, swapped edges, a missing entry and a garbled map
TEST(DesignSdf, CheckHoldsTheSdfToTheTransistorRun) {
    auto out = kept::test::scratch("check-sdf");
    std::ofstream(out / "good.sdf") << "(DELAYFILE (TIMESCALE 1ps) (CELL (CELLTYPE \"d\") (INSTANCE) (DELAY (ABSOLUTE "
                                       "(INTERCONNECT u1/Y u2/A (20.0) (30.0))))) (CELL (CELLTYPE \"c\") (INSTANCE u1) "
                                       "(DELAY (ABSOLUTE (COND !B (IOPATH A Y (100.0) (200.0)))))))";
    std::ofstream(out / "map.csv") << "net,sink,figure,edge,key\n"
                                      "d_n_rise,,stage_delay,rise,u1 (!B) A -> Y\n"
                                      "d_n_rise,u2_A,wire_delay,rise,u1/Y -> u2/A\n"
                                      "d_n_fall,,stage_delay,fall,u1 (!B) A -> Y\n";
    auto figures = [&](double rise_stage, double rise_wire, double fall_stage) {
        std::ofstream file(out / "figures.csv");
        file << "net,sink,figure,ngspice,kept,lumped,effective,underdamped,inside,judged,bound,pass\n"
             << "d_n_rise,,stage_delay," << rise_stage << ",0,0,0,0,1,1,0,1\n"
             << "d_n_rise,u2_A,wire_delay," << rise_wire << ",0,0,0,0,1,1,0,1\n"
             << "d_n_fall,,stage_delay," << fall_stage << ",0,0,0,0,1,1,0,1\n";
    };
    auto check = [&](const std::string& sdf, const std::string& map) {
        return kept::test::run_shell(std::string(kept::test::program) + " check sdf --sdf " + (out / sdf).string() +
                                     " --map " + (out / map).string() + " --figures " + (out / "figures.csv").string());
    };

    figures(102e-12, 19.5e-12, 196e-12);
    auto run = check("good.sdf", "map.csv");
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("3 SDF figures against ngspice, 0 outside"), std::string::npos) << run.output;

    figures(50e-12, 19.5e-12, 196e-12);
    run = check("good.sdf", "map.csv");
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("1 outside"), std::string::npos) << run.output;

    figures(200e-12, 30e-12, 100e-12);
    run = check("good.sdf", "map.csv");
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("3 outside"), std::string::npos) << run.output;

    figures(102e-12, 19.5e-12, 196e-12);
    std::ofstream(out / "short.sdf") << "(DELAYFILE (TIMESCALE 1ps) (CELL (CELLTYPE \"c\") (INSTANCE u1) "
                                        "(DELAY (ABSOLUTE (COND !B (IOPATH A Y (100.0) (200.0)))))))";
    run = check("short.sdf", "map.csv");
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("has no entry u1/Y -> u2/A"), std::string::npos) << run.output;

    std::ofstream(out / "garbled.csv") << "net,sink,figure,edge,key\nd_n_rise,,delay,rise\n";
    run = check("good.sdf", "garbled.csv");
    EXPECT_EQ(run.status, 1) << run.output;
    fs::remove_all(out);
}

// Two pi segments of 100 um of met1 (89.29 ohm, 17.24 fF) and 20 um (17.858 ohm, 3.448 fF), worked out by hand
TEST(DesignSpef, TwoSegmentLaddersWithEveryValueAndTheNameMap) {
    auto out = kept::test::scratch("design-spef");
    std::ofstream(out / "pair.json") << R"({
  "design": "pair",
  "inputs": [{"port": "a", "rise_ps": 50, "fall_ps": 50}],
  "outputs": [{"port": "y", "c_ff": 3}],
  "instances": [{"name": "u1", "cell": "inv_1", "pins": {"A": "a", "Y": "y"}}],
  "nets": [
    {"net": "a", "edges": [{"from": "a", "to": "u1/A", "length_um": 20, "r_ohm_per_um": 0.8929, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1724}]},
    {"net": "y", "edges": [{"from": "u1/Y", "to": "y", "length_um": 100, "r_ohm_per_um": 0.8929, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1724}]}
  ]
})";
    auto library = kept::liberty::read_library_file(source("lib/kept_hd__tt_025C_1v80.lib"));
    auto design = kept::design::read_design((out / "pair.json").string(), library);
    std::string expected = "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"pair\"\n*DATE \"today\"\n*VENDOR \"KEPT\"\n"
                           "*PROGRAM \"kept design\"\n*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\" \"NAME_SCOPE LOCAL\"\n"
                           "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
                           "*L_UNIT 1 HENRY\n\n"
                           "*NAME_MAP\n*1 a\n*2 y\n*3 u1\n\n*PORTS\n*1 I\n*2 O\n\n"
                           "*D_NET *1 3.448\n*CONN\n*P *1 I\n*I *3:A I\n"
                           "*CAP\n1 *1 0.862\n2 *1:1 1.724\n3 *3:A 0.862\n"
                           "*RES\n1 *1 *1:1 8.929\n2 *1:1 *3:A 8.929\n*END\n\n"
                           "*D_NET *2 17.24\n*CONN\n*I *3:Y O\n*P *2 O\n"
                           "*CAP\n1 *3:Y 4.31\n2 *2:1 8.62\n3 *2 4.31\n"
                           "*RES\n1 *3:Y *2:1 44.645\n2 *2:1 *2 44.645\n*END\n";
    EXPECT_EQ(kept::design::spef_text(design, 2, "today"), expected);
    EXPECT_THROW(kept::design::spef_text(design, 0, "today"), std::invalid_argument);
    fs::remove_all(out);
}
