// Timed paths: the path list, OpenSTA's report, the gate and one path against its SDF entries
#include "check/paths.hpp"
#include "design/design.hpp"
#include "design/views.hpp"
#include "liberty/reader.hpp"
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

kept::spice::PathSpec chain_path() {
    return {"p1", "in", "out", {"u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A0", "u3/X", "u4/A", "u4/X"}};
}

// A report_checks path from in to out through the chain, with the given arrivals in s
std::string path_json(const std::vector<double>& arrivals) {
    std::vector<std::string> pins{"in", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A0", "u3/X", "u4/A", "u4/X", "out"};
    std::string text = R"({"checks": [{"type": "unconstrained", "startpoint": "in", "endpoint": "out", "source_path": [)";
    for (std::size_t k = 0; k < pins.size(); ++k) {
        char point[200];
        std::snprintf(point, sizeof point, R"(%s{"instance": "", "pin": "%s", "arrival": %.3e, "slew": 1.000e-10})",
                      k ? ", " : "", pins[k].c_str(), arrivals[k]);
        text += point;
    }
    return text + "]}]}";
}

std::string output(double rise_end, double fall_end, bool last = true) {
    auto arrivals = [](double end) {
        std::vector<double> values;
        for (int k = 0; k < 10; ++k) values.push_back(end * k / 9);
        return values;
    };
    std::string text;
    for (const char* kind : {"sdf", "elmore"}) {
        text += std::string(kind) + "\tp1\trise\t" + path_json(arrivals(rise_end)) + "\n";
        text += std::string(kind) + "\tp1\tfall\t" + path_json(arrivals(fall_end)) + "\n";
    }
    return last ? text + "done\t2\n" : text;
}

}  // namespace

TEST(PathGate, JustPastTenPercentFailsAndExactlyAtItPasses) {
    std::map<std::string, double> ngspice{{"p1 rise", 1e-9}, {"p1 fall", 2e-9}};
    std::map<std::string, kept::check::StaPath> sta{{"p1 rise", {1.1e-9, {}}}, {"p1 fall", {1.8e-9, {}}}};
    auto verdicts = kept::check::judge_paths(ngspice, sta);
    ASSERT_EQ(verdicts.size(), 2u);
    for (const auto& verdict : verdicts) EXPECT_TRUE(verdict.pass) << verdict.path << " " << verdict.error;

    sta["p1 rise"].delay = 1.1e-9 * (1 + 1e-9);
    verdicts = kept::check::judge_paths(ngspice, sta);
    EXPECT_FALSE(verdicts[1].pass) << verdicts[1].path;
    EXPECT_EQ(verdicts[1].path, "p1 rise");
    EXPECT_TRUE(verdicts[0].pass);

    sta.erase("p1 fall");
    EXPECT_THROW(kept::check::judge_paths(ngspice, sta), std::runtime_error);
}

TEST(PathGate, WorstOfTwoUnequalPathsInBothOrders) {
    std::vector<kept::check::PathVerdict> verdicts{{"a", 1, 1, -0.03, true}, {"b", 1, 1, 0.07, true}};
    EXPECT_EQ(verdicts[kept::check::worst_path(verdicts)].path, "b");
    std::swap(verdicts[0], verdicts[1]);
    EXPECT_EQ(verdicts[kept::check::worst_path(verdicts)].path, "b");
    EXPECT_THROW(kept::check::worst_path({}), std::invalid_argument);
}

TEST(PathGate, ScriptOutputAndItsFaults) {
    std::vector<kept::spice::PathSpec> paths{chain_path()};
    auto figures = kept::check::read_time_paths(output(1.2e-9, 0.9e-9), "out", paths);
    EXPECT_NEAR(figures.at("sdf").at("p1 rise").delay, 1.2e-9, 1e-21);
    EXPECT_NEAR(figures.at("elmore").at("p1 fall").delay, 0.9e-9, 1e-21);
    ASSERT_EQ(figures.at("sdf").at("p1 rise").arrivals.size(), 8u);

    // A missing report, a garbled line, a missing last line and a path that skips a pin
    std::string text = output(1.2e-9, 0.9e-9);
    std::string missing = text.substr(0, text.find("elmore\tp1\tfall")) + "done\t2\n";
    EXPECT_THROW(kept::check::read_time_paths(missing, "out", paths), std::runtime_error);
    EXPECT_THROW(kept::check::read_time_paths("sdf\tp1\n" + text, "out", paths), std::runtime_error);
    EXPECT_THROW(kept::check::read_time_paths(output(1.2e-9, 0.9e-9, false), "out", paths), std::runtime_error);
    auto skipped = paths;
    skipped[0].through.insert(skipped[0].through.begin() + 2, "u9/A");
    EXPECT_THROW(kept::check::read_time_paths(text, "out", skipped), std::runtime_error);
}

TEST(PathGate, PathListAndItsFaults) {
    auto list = kept::check::read_path_list(source("tests/cases/paths/path_sample.json"));
    EXPECT_EQ(list.design, "path_sample");
    EXPECT_EQ(list.paths.size(), 4u);
    auto out = kept::test::scratch("path-list");
    std::ofstream(out / "odd.json") << R"({"design": "x", "paths": [{"name": "p1", "from": "a", "to": "y", "through": ["u1/A"]}]})";
    EXPECT_THROW(kept::check::read_path_list((out / "odd.json").string()), std::runtime_error);
    std::ofstream(out / "twice.json") << R"({"design": "x", "paths": [{"name": "p1", "from": "a", "to": "y", "through": ["u1/A", "u1/Y"]},
        {"name": "p1", "from": "a", "to": "y", "through": ["u1/A", "u1/Y"]}]})";
    EXPECT_THROW(kept::check::read_path_list((out / "twice.json").string()), std::runtime_error);
    EXPECT_THROW(kept::check::read_path_list((out / "none.json").string()), std::runtime_error);
    fs::remove_all(out);
}

// OpenSTA's path delay on KEPT's SDF is the sum of the path's INTERCONNECT and IOPATH entries, each IOPATH in the
// state that the constant s = 0 selects and on the edge that leaves its cell: inv_1 and nor2_2 invert, mux2_4 A0
// and buf_8 do not
TEST(PathGate, OpenStaPathIsTheSumOfItsSdfEntries) {
    auto out = kept::test::scratch("path-sum");
    std::string views = (out / "views").string();
    auto design_run = kept::test::run_shell(std::string(kept::test::program) + " design " +
                                            source("tests/cases/paths/fixture/chain.json") + " --out " + views +
                                            " --liberty " + source("build/lib/kept_hd__tt_025C_1v80.lib") +
                                            " --drive " + source("build/drive/kept_hd__tt_025C_1v80.drive"));
    ASSERT_EQ(design_run.status, 0) << design_run.output;
    std::cout << "  running time_paths.sh on the chain" << std::endl;
    auto run = kept::test::run_shell(source("sta/time_paths.sh") + " " + source("build/lib/kept_hd__tt_025C_1v80.lib") +
                                     " " + views + "/chain.v " + views + "/chain.sdf " + views + "/chain.spef chain " +
                                     source("tests/cases/paths/fixture/chain.tsv") + " " + (out / "out.tsv").string());
    ASSERT_EQ(run.status, 0) << run.output;
    auto figures = kept::check::read_time_paths(read_text(out / "out.tsv"), "out.tsv", {chain_path()});
    auto sdf = kept::design::read_sdf(read_text(views + "/chain.sdf"), "chain.sdf");

    auto wire = [&](const std::string& from, const std::string& to, bool rises) {
        auto pair = sdf.interconnects.at(kept::design::interconnect_key(from, to));
        return rises ? pair.first : pair.second;
    };
    auto cell = [&](const std::string& instance, const std::string& cond, const std::string& in, const std::string& out,
                    bool output_rises) {
        auto pair = sdf.iopaths.at(kept::design::iopath_key(instance, cond, in, out));
        return output_rises ? pair.first : pair.second;
    };
    for (bool rises : {true, false}) {
        bool u1 = !rises, u2 = rises, u3 = rises, u4 = rises;
        double sum = wire("in", "u1/A", rises) + cell("u1", "", "A", "Y", u1) + wire("u1/Y", "u2/A", u1) +
                     cell("u2", "!B", "A", "Y", u2) + wire("u2/Y", "u3/A0", u2) + cell("u3", "!A1&!S", "A0", "X", u3) +
                     wire("u3/X", "u4/A", u3) + cell("u4", "", "A", "X", u4) + wire("u4/X", "out", u4);
        double delay = figures.at("sdf").at(rises ? "p1 rise" : "p1 fall").delay;
        std::cout << "  " << (rises ? "rise" : "fall") << ": OpenSTA " << delay * 1e12 << " ps, the SDF's sum "
                  << sum * 1e12 << " ps" << std::endl;
        EXPECT_NEAR(delay, sum, 0.5e-12 + 5e-4 * sum);
    }
    fs::remove_all(out);
}
