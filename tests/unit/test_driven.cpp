// Driven nets against the transistor runs of case R2
#include "check/nets.hpp"
#include "liberty/reader.hpp"
#include "net/netfile.hpp"
#include "poles/model.hpp"
#include "spice/cell_net.hpp"
#include "stage/drive_file.hpp"
#include "stage/driven.hpp"
#include "built_library.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstring>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

namespace {

using kept::test::read_text;
using kept::test::source;

const double pico = 1e-12;
const char* const r2_net = "r2_buf_8_1000um_rise_85.6ps";

const kept::test::BuiltLibrary& library() { return kept::test::built_library(); }

kept::net::Net r2(const std::string& name) {
    return kept::net::read_net(source("tests/cases/nets/r2/" + name + ".json"), kept::stage::library_cells(library().liberty));
}

// The ngspice figures of the R2 run that make wrote, by id
std::map<std::string, double> r2_figures() {
    std::string path = source("build/nets/r2/figures.csv");
    return kept::check::read_net_figures(read_text(path), path);
}

}  // namespace

// The wire stage against a second simulation: the pin waveform of the transistor run drives KEPT's two-pole wire
TEST(DrivenWire, NgspicePinWaveformGivesTheSinksOfTheSameRun) {
    auto net = r2(r2_net);
    auto waves = kept::spice::read_net_waveforms(source("build/nets/r2/" + std::string(r2_net) + ".csv"));
    const double vdd = 1.8;

    // Take the pin's share of the swing, keeping the last of repeated time points
    kept::stage::Waveform pin;
    for (std::size_t row = 0; row < waves.time.size(); ++row) {
        if (!pin.times.empty() && waves.time[row] <= pin.times.back()) {
            pin.levels.back() = waves.pin[row] / vdd;
            continue;
        }
        pin.times.push_back(waves.time[row]);
        pin.levels.push_back(waves.pin[row] / vdd);
    }

    auto evaluated = kept::stage::evaluate_net(library().liberty, library().tables, library().delay_model, net, 32);
    auto levels = kept::stage::output_levels(library().liberty.header, true);
    auto figures = r2_figures();
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        const auto& sink = evaluated.sinks[index];
        auto wire = kept::stage::wire(pin, sink.path.b1, sink.path.b2, levels, net.name + " " + sink.node);
        std::string id = std::string(r2_net) + "/wire_delay/" + sink.node;
        double delay = figures.at(id);
        double transition = figures.at(std::string(r2_net) + "/transition/" + sink.node);
        std::cout << "  " << sink.node << ": wire delay " << wire.delay / pico << " ps against " << delay / pico
                  << " ps, transition " << wire.transition / pico << " ps against " << transition / pico << " ps"
                  << std::endl;
        EXPECT_NEAR(wire.delay, delay, 0.01 * delay) << sink.node;
        EXPECT_NEAR(wire.transition, transition, 0.01 * transition) << sink.node;
    }
}

TEST(DrivenNet, WorstSinkIsTheLatestArrivalInEitherOrder) {
    auto net = r2(r2_net);
    ASSERT_EQ(net.sinks.size(), 2u);
    for (bool swapped : {false, true}) {
        auto ordered = net;
        if (swapped) std::swap(ordered.sinks[0], ordered.sinks[1]);
        auto result = kept::stage::evaluate_net(library().liberty, library().tables, library().delay_model, ordered, 32);
        std::cout << "  sinks " << ordered.sinks[0].node << ", " << ordered.sinks[1].node << ": arrivals "
                  << result.sinks[0].arrival / pico << " and " << result.sinks[1].arrival / pico << " ps, worst "
                  << result.sinks[result.worst].node << std::endl;
        ASSERT_NE(result.sinks[0].arrival, result.sinks[1].arrival);
        EXPECT_EQ(result.sinks[result.worst].node, "far");
        EXPECT_EQ(result.worst, swapped ? 0u : 1u);
    }
}

TEST(DrivenNet, ArrivalIsTheStageDelayAndTheWireDelay) {
    auto result = kept::stage::evaluate_net(library().liberty, library().tables, library().delay_model, r2(r2_net), 32);
    for (const auto& sink : result.sinks) {
        EXPECT_DOUBLE_EQ(sink.arrival, result.stage.model.delay + sink.wire_delay);
        EXPECT_DOUBLE_EQ(sink.lumped.arrival, result.stage.lumped.delay + sink.lumped.wire_delay);
        EXPECT_DOUBLE_EQ(sink.effective.arrival, result.stage.effective.delay + sink.effective.wire_delay);
    }
}

namespace {

// The figures of kept net's driven table, read back from its text
struct Printed {
    double stage_delay = 0;
    double pin_transition = 0;
    std::map<std::string, std::vector<double>> sinks;   // wire, arrival, transition
};

double seconds(const std::string& number, const std::string& prefix) {
    static const std::map<std::string, double> scale{{"ps", 1e-12}, {"ns", 1e-9}, {"fs", 1e-15}, {"us", 1e-6}};
    return std::stod(number) * scale.at(prefix);
}

Printed read_printed(const std::string& output) {
    Printed printed;
    std::istringstream lines(output);
    std::string line;
    std::regex time(R"((-?[0-9.]+(?:e[-+]?[0-9]+)?) ([pnfu]s))");
    while (std::getline(lines, line)) {
        std::vector<double> values;
        for (auto match = std::sregex_iterator(line.begin(), line.end(), time); match != std::sregex_iterator(); ++match)
            values.push_back(seconds((*match)[1], (*match)[2]));
        if (line.rfind("current source", 0) == 0 && values.size() == 2) {
            printed.stage_delay = values[0];
            printed.pin_transition = values[1];
        }
        for (const char* node : {"near ", "far "})
            if (line.rfind(node, 0) == 0 && values.size() == 10)
                printed.sinks[std::string(node, std::strlen(node) - 1)] = {values[1], values[2], values[3]};
    }
    return printed;
}

}  // namespace

// Every kind of figure that kept net prints for a driven net, against the R2 run at one point: within 5% or 2 ps, so
// that a factor of 2 or the other edge's figure shows
TEST(Program, DrivenNetPrintsFiguresOfTheTransistorRun) {
    std::string command = std::string(kept::test::program) + " net " + source("tests/cases/nets/r2/" + std::string(r2_net) + ".json") +
                          " --liberty " + source("build/lib/kept_hd__tt_025C_1v80.lib") + " --drive " +
                          source("build/drive/kept_hd__tt_025C_1v80.drive");
    std::cout << "  running kept net on " << r2_net << std::endl;
    auto run = kept::test::run_shell(command);
    ASSERT_EQ(run.status, 0) << run.output;
    auto printed = read_printed(run.output);
    auto figures = r2_figures();
    auto within = [](double printed_value, double reference, const std::string& what) {
        double bound = std::max(0.05 * std::abs(reference), 2 * pico);
        std::cout << "  " << what << ": printed " << printed_value / pico << " ps, ngspice " << reference / pico << " ps"
                  << std::endl;
        EXPECT_NEAR(printed_value, reference, bound) << what;
    };
    const std::string id = r2_net;
    within(printed.stage_delay, figures.at(id + "/stage_delay"), "stage delay");
    within(printed.pin_transition, figures.at(id + "/pin_transition"), "pin transition");
    ASSERT_EQ(printed.sinks.size(), 2u) << run.output;
    for (const auto& [node, values] : printed.sinks) {
        double wire = figures.at(id + "/wire_delay/" + node);
        within(values[0], wire, node + " wire delay");
        within(values[1], figures.at(id + "/stage_delay") + wire, node + " arrival");
        within(values[2], figures.at(id + "/transition/" + node), node + " transition");
    }
    EXPECT_NE(run.output.find("worst sink: far"), std::string::npos) << run.output;
}

// A driven net file with a fault is refused by field, and no part of its table is printed
TEST(Program, DrivenNetRefusesEveryFaultByField) {
    struct Case {
        const char* file;
        const char* field;
    };
    const Case cases[] = {{"driver_and_source", "driver"},         {"driver_missing", "source"},
                          {"driver_unknown_cell", "driver.cell"},   {"driver_output_pin", "driver.pin"},
                          {"driver_unknown_when", "driver.when"},   {"driver_edge_word", "driver.edge"},
                          {"driver_negative_transition", "driver.transition_ps"},
                          {"driver_missing_transition", "driver.transition_ps"}};
    for (const auto& item : cases) {
        std::string command = std::string(kept::test::program) + " net " +
                              source("tests/cases/nets/bad/" + std::string(item.file) + ".json") + " --liberty " +
                              source("build/lib/kept_hd__tt_025C_1v80.lib") + " --drive " +
                              source("build/drive/kept_hd__tt_025C_1v80.drive");
        auto run = kept::test::run_shell(command);
        std::cout << "  " << item.file << ": " << run.output;
        EXPECT_EQ(run.status, 1) << run.output;
        EXPECT_NE(run.output.find(": net driven: " + std::string(item.field) + ": "), std::string::npos) << run.output;
        EXPECT_EQ(run.output.find("current source"), std::string::npos) << run.output;
        EXPECT_EQ(run.output.find("worst sink"), std::string::npos) << run.output;
    }
}

// The transistor-level figures of the fault's net against a deck of the test's own: the same circuit written by hand
// and measured with meas, at a finer step and a tighter tolerance
TEST(CellNetDeck, FaultNetAgainstADeckOfTheTestsOwn) {
    std::string path = source("build/nets/fault/figures.csv");
    auto figures = kept::check::read_net_figures(read_text(path), path);
    std::cout << "  running ngspice on buf_8 into 300 um of met3 and 0.5 fF" << std::endl;
    auto measures = kept::test::run_deck("buf_8_met3_net", {{"STOP", 1.5e-9}});
    for (const char* name : {"stage_delay", "pin_transition", "arrival", "sink_transition"})
        ASSERT_EQ(measures.count(name), 1u) << name;
    const std::string net = "fault_buf_8_met3_300um";
    struct Pair {
        const char* what;
        double checked;
        double deck;
    };
    double stage = figures.at(net + "/stage_delay");
    const Pair pairs[] = {{"stage delay", stage, measures["stage_delay"]},
                          {"pin transition", figures.at(net + "/pin_transition"), measures["pin_transition"]},
                          {"arrival", stage + figures.at(net + "/wire_delay/far"), measures["arrival"]},
                          {"sink transition", figures.at(net + "/transition/far"), measures["sink_transition"]}};
    for (const auto& pair : pairs) {
        std::cout << "  " << pair.what << ": " << pair.checked / pico << " ps, the test's deck " << pair.deck / pico
                  << " ps" << std::endl;
        EXPECT_NEAR(pair.checked, pair.deck, 0.005 * std::abs(pair.deck)) << pair.what;
    }
}
