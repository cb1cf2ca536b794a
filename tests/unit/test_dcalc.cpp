// OpenSTA's delay calculators beside KEPT: the one-stage designs, OpenSTA's report and the report's rows
#include "check/dcalc.hpp"
#include "design/views.hpp"
#include "liberty/reader.hpp"
#include "net/netfile.hpp"
#include "stage/driven.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

namespace fs = std::filesystem;

namespace {

using kept::test::read_text;
using kept::test::source;

const kept::liberty::Library& library() {
    static const auto loaded = kept::liberty::read_library_file(source("lib/kept_hd__tt_025C_1v80.lib"));
    return loaded;
}

// One path of OpenSTA 3.1.0's report_checks -format json, shortened to the points that matter
const char* const path_json =
    R"({"checks": [{"type": "unconstrained", "path_group": "unconstrained", "path_type": "max", "startpoint": "in", )"
    R"("endpoint": "o1", "source_path": [)"
    R"({"instance": "", "cell": "stage_x", "verilog_src": "", "pin": "in", "arrival": 0.000e+00, "slew": 8.560e-11},)"
    R"({"instance": "u0", "cell": "sky130_fd_sc_hd__buf_8", "verilog_src": "", "pin": "u0/A", "net": "in", "arrival": 0.000e+00, "slew": 8.560e-11},)"
    R"({"instance": "u0", "cell": "sky130_fd_sc_hd__buf_8", "verilog_src": "", "pin": "u0/X", "net": "w", "arrival": 1.596e-10, "capacitance": 3.654e-14, "slew": 1.598e-10},)"
    R"({"instance": "u1", "cell": "sky130_fd_sc_hd__inv_1", "verilog_src": "", "pin": "u1/A", "net": "w", "arrival": 1.631e-10, "slew": 1.599e-10},)"
    R"({"instance": "u1", "cell": "sky130_fd_sc_hd__inv_1", "verilog_src": "", "pin": "u1/Y", "net": "o1", "arrival": 2.001e-10, "slew": 3.0e-11}]}]})";

std::string with_pin(std::string text, const std::string& from, const std::string& to) {
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(DcalcStage, OneStageDesignTiesTheDriversStateAndTheReceivers) {
    auto cells = kept::stage::library_cells(library());
    auto net = kept::net::read_net(source("tests/cases/nets/r2/r2_inv_1_500um_fall_120ps.json"), cells);
    auto stage = kept::check::stage_design(net, library());
    EXPECT_EQ(stage.design.name, "stage_r2_inv_1_500um_fall_120ps");
    EXPECT_EQ(stage.sinks, (std::vector<std::string>{"u1/A", "u2/A"}));
    EXPECT_EQ(stage.manifest_sinks, "u1/A>o1,u2/A>o2");
    EXPECT_EQ(stage.constants, "-");
    std::string verilog = kept::design::verilog_text(stage.design, library());
    for (const char* line : {"module stage_r2_inv_1_500um_fall_120ps (in, o1, o2);", "wire w;",
                             "sky130_fd_sc_hd__inv_1 u0 (.A(in), .Y(w));", "sky130_fd_sc_hd__inv_1 u2 (.A(w), .Y(o2));"})
        EXPECT_NE(verilog.find(line), std::string::npos) << line << "\n" << verilog;
    std::string spef = kept::design::spef_text(stage.design, 2, "today");
    EXPECT_NE(spef.find("*D_NET *"), std::string::npos);
    EXPECT_NE(spef.find("*I *4:Y O"), std::string::npos) << spef;

    // A nor2_2 driver in state !B, into a mux2_4 receiver on S, whose first state is !A0&A1
    net.driver->cell = "sky130_fd_sc_hd__nor2_2";
    net.driver->when = "!B";
    net.sinks[0].pin = "sky130_fd_sc_hd__mux2_4/S";
    stage = kept::check::stage_design(net, library());
    EXPECT_EQ(stage.constants, "tie0=0,tie1=1");
    verilog = kept::design::verilog_text(stage.design, library());
    EXPECT_NE(verilog.find("sky130_fd_sc_hd__nor2_2 u0 (.A(in), .B(tie0), .Y(w));"), std::string::npos) << verilog;
    EXPECT_NE(verilog.find("sky130_fd_sc_hd__mux2_4 u1 (.A0(tie0), .A1(tie1), .S(w), .X(o1));"), std::string::npos)
        << verilog;
}

TEST(DcalcStage, WhenTextsAndTheirFaults) {
    auto values = kept::check::when_values("A2&!B1&!B2");
    EXPECT_EQ(values, (std::map<std::string, int>{{"A2", 1}, {"B1", 0}, {"B2", 0}}));
    EXPECT_TRUE(kept::check::when_values("").empty());
    EXPECT_THROW(kept::check::when_values("A&&B"), std::runtime_error);
    EXPECT_THROW(kept::check::when_values("A&!A"), std::runtime_error);
    EXPECT_THROW(kept::check::when_values("A|B"), std::runtime_error);
}

TEST(DcalcReport, PathPointsAndTheirFaults) {
    auto points = kept::check::path_points(path_json, "u0/X", "u1/A", 1, "path");
    EXPECT_DOUBLE_EQ(points.driver_arrival, 1.596e-10);
    EXPECT_DOUBLE_EQ(points.sink_arrival, 1.631e-10);
    EXPECT_DOUBLE_EQ(points.sink_slew, 1.599e-10);
    EXPECT_THROW(kept::check::path_points(path_json, "u0/X", "u2/A", 1, "path"), std::runtime_error);
    EXPECT_THROW(kept::check::path_points(path_json, "u0/Y", "u1/A", 1, "path"), std::runtime_error);
    EXPECT_THROW(kept::check::path_points(std::string(path_json).substr(0, 200), "u0/X", "u1/A", 1, "path"),
                 std::runtime_error);
    EXPECT_THROW(kept::check::path_points(with_pin(path_json, "\"arrival\": 1.631e-10", "\"arrival\": \"late\""), "u0/X",
                                          "u1/A", 1, "path"),
                 std::runtime_error);
    EXPECT_THROW(kept::check::path_points(R"({"checks": []})", "u0/X", "u1/A", 1, "path"), std::runtime_error);
}

TEST(DcalcReport, WorseOfTwoErrorsInBothOrders) {
    EXPECT_EQ(kept::check::worse_error(0.02, -0.05), 1u);
    EXPECT_EQ(kept::check::worse_error(-0.05, 0.02), 0u);
    EXPECT_EQ(kept::check::worse_error(0.03, -0.03), 0u);
    EXPECT_DOUBLE_EQ(kept::check::median({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(kept::check::median({4, 1, 2, 3}), 2.5);
    EXPECT_THROW(kept::check::median({}), std::invalid_argument);
}

// The script's output for one net of one sink: every calculator, a time each and the last line
namespace {

std::string output_of(const std::vector<std::string>& calculators, const std::string& json, bool last = true) {
    std::string text;
    for (const auto& calculator : calculators) {
        text += "path\tnet\t" + calculator + "\tu1/A\t" + json + "\n";
        text += "time\tnet\t" + calculator + "\t2.5e-05\n";
    }
    if (last) text += "done\t1\n";
    return text;
}

std::map<std::string, kept::check::StageDesign> one_net() {
    kept::check::StageDesign stage;
    kept::design::Net wire;
    wire.name = "w";
    wire.driver = {"u0", "X"};
    stage.design.nets.push_back(wire);
    stage.sinks = {"u1/A"};
    return {{"net", stage}};
}

}  // namespace

TEST(DcalcReport, ScriptOutputAndItsFaults) {
    auto designs = one_net();
    auto figures = kept::check::read_dcalc_output(output_of(kept::check::calculators, path_json), "out", designs, 1);
    const auto& elmore = figures.at("net").at("dmp_ceff_elmore");
    EXPECT_DOUBLE_EQ(elmore.stage_delay, 1.596e-10);
    ASSERT_TRUE(elmore.wire_delays.at(0));
    EXPECT_NEAR(*elmore.wire_delays[0], 0.035e-10, 1e-22);
    EXPECT_DOUBLE_EQ(elmore.seconds, 2.5e-5);

    // A calculator missing, a garbled line, a missing last line
    auto three = kept::check::calculators;
    three.pop_back();
    EXPECT_THROW(kept::check::read_dcalc_output(output_of(three, path_json), "out", designs, 1), std::runtime_error);
    EXPECT_THROW(kept::check::read_dcalc_output("path\tnet\n" + output_of(kept::check::calculators, path_json), "out",
                                                designs, 1),
                 std::runtime_error);
    EXPECT_THROW(kept::check::read_dcalc_output(output_of(kept::check::calculators, path_json, false), "out", designs, 1),
                 std::runtime_error);

    // A sink on the driver pin's arrival has no wire delay
    std::string flat = with_pin(path_json, "\"arrival\": 1.631e-10", "\"arrival\": 1.596e-10");
    figures = kept::check::read_dcalc_output(output_of(kept::check::calculators, flat), "out", designs, 1);
    EXPECT_FALSE(figures.at("net").at("dmp_ceff_two_pole").wire_delays.at(0));
}

// One row worked out by hand: ngspice gives 150 ps, 5 ps and 200 ps, OpenSTA's path 159.6 ps at the driver pin and
// 163.1 ps with a 159.9 ps slew at the sink, so +6.40%, -30.00% and -20.05%
TEST(DcalcReport, OneRowFromRawJson) {
    auto designs = one_net();
    auto figures = kept::check::read_dcalc_output(output_of(kept::check::calculators, path_json), "out", designs, 1);
    kept::check::DcalcNet net;
    net.net = "net";
    net.driver = "buf_8";
    net.sinks = {"near"};
    net.classes = {"real"};
    net.stage_delay = 150e-12;
    net.wire_delays = {5e-12};
    net.transitions = {200e-12};
    net.models = figures.at("net");
    std::string report = kept::check::dcalc_report({net}, {"dmp_ceff_elmore"}, "A test.");
    EXPECT_NE(report.find("| all nets (1) | +6.40% / +6.40% |"), std::string::npos) << report;
    EXPECT_NE(report.find("| class real (1) | -30.00% / -30.00% |"), std::string::npos) << report;
    EXPECT_NE(report.find("| driver buf_8 (1) | -20.05% / -20.05% |"), std::string::npos) << report;
    EXPECT_NE(report.find("| dmp_ceff_elmore | 25.00 us |"), std::string::npos) << report;

    // A sink with no wire delay is counted as none
    std::string flat = with_pin(path_json, "\"arrival\": 1.631e-10", "\"arrival\": 1.596e-10");
    net.models = kept::check::read_dcalc_output(output_of(kept::check::calculators, flat), "out", designs, 1).at("net");
    report = kept::check::dcalc_report({net}, {"dmp_ceff_two_pole"}, "A test.");
    EXPECT_NE(report.find("| all nets (1) | none (1) |"), std::string::npos) << report;
}

// OpenSTA's lumped_cap stage delay on one one-stage design against KEPT's Liberty, interpolated here by hand
TEST(DcalcStage, LumpedCapStageDelayIsTheLibertyTableAtTheTotalCapacitance) {
    auto out = kept::test::scratch("dcalc-lumped");
    auto cells = kept::stage::library_cells(library());
    auto net = kept::net::read_net(source("tests/cases/nets/r2/r2_inv_1_500um_rise_120ps.json"), cells);
    auto stage = kept::check::stage_design(net, library());
    std::ofstream(out / "stage.v") << kept::design::verilog_text(stage.design, library());
    std::ofstream(out / "stage.spef") << kept::design::spef_text(stage.design, 4, "today");
    std::ofstream(out / "lumped.tcl")
        << "read_liberty " << source("lib/kept_hd__tt_025C_1v80.lib") << "\nread_verilog " << (out / "stage.v").string()
        << "\nlink_design " << stage.design.name << "\nread_spef " << (out / "stage.spef").string()
        << "\nset_input_transition -rise 0.12 [get_ports in]\nset_delay_calculator lumped_cap\n"
           "report_checks -rise_from [get_ports in] -through [get_pins u1/A] -to [get_ports o1] -unconstrained "
           "-format json\n";
    std::cout << "  running sta on " << stage.design.name << std::endl;
    auto run = kept::test::run_shell("sta -no_init -no_splash -exit " + (out / "lumped.tcl").string());
    ASSERT_EQ(run.status, 0) << run.output;
    auto json = run.output.substr(run.output.find("{\"checks\""));
    auto points = kept::check::path_points(json, "u0/Y", "u1/A", 1, "lumped_cap");

    // The input rises, so inv_1's output falls: cell_fall at 120 ps into 520 um of met1 (89.65 fF) and two A pins
    const kept::liberty::Table* table = nullptr;
    double pin = 0;
    for (const auto& cell : library().cells)
        if (cell.name == "sky130_fd_sc_hd__inv_1")
            for (const auto& item : cell.pins) {
                if (item.name == "Y") table = &item.timing.at(0).cell_fall;
                if (item.name == "A") pin = item.fall_capacitance;
            }
    ASSERT_TRUE(table);
    double load = 520 * 0.1724e-15 + 2 * pin;
    const auto& rows = table->index_1;
    const auto& columns = table->index_2;
    std::size_t i = 0, j = 0;
    while (i + 2 < rows.size() && rows[i + 1] < 120e-12) ++i;
    while (j + 2 < columns.size() && columns[j + 1] < load) ++j;
    double x = (120e-12 - rows[i]) / (rows[i + 1] - rows[i]);
    double y = (load - columns[j]) / (columns[j + 1] - columns[j]);
    double by_hand = (1 - x) * (1 - y) * table->at(i, j) + x * (1 - y) * table->at(i + 1, j) +
                     (1 - x) * y * table->at(i, j + 1) + x * y * table->at(i + 1, j + 1);
    std::cout << "  lumped_cap " << points.driver_arrival * 1e12 << " ps, the table by hand " << by_hand * 1e12
              << " ps at " << load * 1e15 << " fF" << std::endl;
    EXPECT_GT(x, 0);
    EXPECT_LT(x, 1);
    EXPECT_NEAR(points.driver_arrival, by_hand, 5e-4 * by_hand);
    fs::remove_all(out);
}

// The compare script on two hand-written one-stage designs, and on a SPEF whose net is not in the design
TEST(DcalcScript, RunsEveryCalculatorAndFailsOnAWarning) {
    auto out = kept::test::scratch("dcalc-script");
    auto run_script = [&](const std::string& manifest) {
        std::cout << "  running compare_dcalc.sh on " << manifest << std::endl;
        return kept::test::run_shell(source("sta/compare_dcalc.sh") + " " + source("tests/cases/dcalc/" + manifest) +
                                     " " + source("lib/kept_hd__tt_025C_1v80.lib") + " " + (out / "out.tsv").string() +
                                     " 2");
    };
    auto run = run_script("manifest.tsv");
    ASSERT_EQ(run.status, 0) << run.output;
    std::string text = read_text(out / "out.tsv");
    int paths = 0, times = 0;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        paths += line.rfind("path\t", 0) == 0;
        times += line.rfind("time\t", 0) == 0;
    }
    EXPECT_EQ(paths, 16);
    EXPECT_EQ(times, 8);
    EXPECT_NE(text.find("done\t2\n"), std::string::npos);

    run = run_script("manifest_bad_net_name.tsv");
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("Warning"), std::string::npos) << run.output;
    fs::remove_all(out);
}
