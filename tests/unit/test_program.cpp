// kept command line tests
#include "support.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

namespace {

using kept::test::Run;

// The table row of a sink in kept net's output, or nothing
std::string sink_line(const std::string& output, const std::string& sink) {
    std::istringstream lines(output);
    std::string line, found;
    while (std::getline(lines, line))
        if (line.rfind(sink + " ", 0) == 0) found = line;
    return found;
}

Run run_kept(const std::string& arguments, const std::string& folder = "") {
    std::string command = std::string(kept::test::program) + " " + arguments;
    if (!folder.empty()) command = "cd '" + folder + "' && " + command;
    std::cout << "  running kept " << arguments << std::endl;
    return kept::test::run_shell(command);
}

const std::string figure1 =
    "--length 400um --r 0.075ohm/um --l 0.123pH/um --c 8.8fF/um --rs 10ohm --ls 0 --ct 2pF --threshold 0.9";

}  // namespace

TEST(Program, LinePrintsTheFigure1Coefficients) {
    auto run = run_kept("line " + figure1);
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("b1 = 168 ps"), std::string::npos) << run.output;
    EXPECT_NE(run.output.find("real poles"), std::string::npos) << run.output;
    EXPECT_NE(run.output.find("Elmore                386.8 ps"), std::string::npos) << run.output;
}

TEST(Program, LineRejectsANegativeLength) {
    auto run = run_kept("line --length -400um --r 0.075ohm/um --l 0.123pH/um --c 8.8fF/um --rs 10 --ls 0 --ct 2pF");
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("field length"), std::string::npos) << run.output;
}

TEST(Program, LineRejectsAMissingValue) {
    auto run = run_kept("line --length 400um --r 0.075ohm/um --l 0.123pH/um --c 8.8fF/um --rs 10 --ls 0");
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("field ct"), std::string::npos) << run.output;
}

TEST(Program, LineRejectsAWrongUnit) {
    auto run = run_kept("line --length 400um --r 0.075ohm/um --l 0.123pH/um --c 8.8pH/um --rs 10 --ls 0 --ct 2pF");
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("field c"), std::string::npos) << run.output;
    auto source = run_kept("line --length 400um --r 0.075ohm/um --l 0.123pH/um --c 8.8fF/um --rs 10pF --ls 0 --ct 2pF");
    EXPECT_EQ(source.status, 1) << source.output;
    EXPECT_NE(source.output.find("field rs"), std::string::npos) << source.output;
}

TEST(Program, UnknownCommandFails) {
    EXPECT_EQ(run_kept("nocommand").status, 2);
}

TEST(Program, NetNamesTheWorstSinkOfFigure5) {
    auto run = run_kept("net " + std::string(kept::test::source_dir) + "/tests/cases/figure5_tree.json");
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("worst sink: N5"), std::string::npos) << run.output;
}

TEST(Program, NetRejectsBadFilesWithTheFieldNamed) {
    const std::pair<const char*, const char*> cases[] = {
        {"zero_length.json", "length_um"}, {"missing_field.json", "net"}, {"wrong_unit_c.json", "c_ff"},
        {"cycle.json", "edges["},         {"second_source_key.json", "source"}, {"sink_off_tree.json", "sinks[1].node"}};
    for (const auto& [file, field] : cases) {
        auto run = run_kept("net " + std::string(kept::test::source_dir) + "/tests/cases/nets/bad/" + file);
        EXPECT_EQ(run.status, 1) << file << ": " << run.output;
        EXPECT_NE(run.output.find(field), std::string::npos) << file << ": " << run.output;
        EXPECT_NE(run.output.find(file), std::string::npos) << file << ": " << run.output;
    }
}

TEST(Program, FitNamesAMissingOrGarbledGrid) {
    std::string build =
        (std::filesystem::temp_directory_path() / ("kept-test-fit-" + std::to_string(::getpid()))).string();

    // Point kept fit at a grid that is not there
    auto missing = run_kept("fit --grid tests/cases/fit/bad/no_such_grid.json --build " + build, kept::test::source_dir);
    EXPECT_NE(missing.status, 0) << missing.output;
    EXPECT_NE(missing.output.find("no_such_grid.json"), std::string::npos) << missing.output;

    // Point kept check fit at a garbled grid
    auto garbled = run_kept("check fit --grid tests/cases/fit/bad/garbled.json --build " + build, kept::test::source_dir);
    EXPECT_NE(garbled.status, 0) << garbled.output;
    EXPECT_NE(garbled.output.find("garbled.json"), std::string::npos) << garbled.output;
    std::filesystem::remove_all(build);
}

TEST(Program, CharacterizeRefusesACellTheKitLacks) {
    auto build = kept::test::scratch("nokit-cell");
    auto run = run_kept("characterize --cells inv_1,nokit_inv_1 -j 1 --build " + build.string() + " --out " +
                        (build / "nokit.lib").string(),
                    kept::test::source_dir);
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("nokit_inv_1"), std::string::npos) << run.output;

    // Nothing may be simulated or written
    EXPECT_TRUE(std::filesystem::is_empty(build)) << run.output;
    std::filesystem::remove_all(build);
}

TEST(Program, LinePrintsAOneOhmSource) {
    auto run = run_kept("line --length 400um --r 0.075ohm/um --l 0.123pH/um --c 8.8fF/um --rs 1ohm --ls 0 --ct 2pF");
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("R_S = 1 ohm, L_S = 0 H"), std::string::npos) << run.output;
}

// n2 sits 150 um past the branch of an 800 um sibling, and the whole network's b2 there is negative
TEST(Program, NetGivesEverySinkWhenTheWholeNetworkB2IsNegative) {
    auto run = run_kept("net " + kept::test::source("tests/cases/nets/good/met3_near_sink.json"));
    EXPECT_EQ(run.status, 0) << run.output;
    std::string n2 = sink_line(run.output, "n2"), n3 = sink_line(run.output, "n3");
    ASSERT_FALSE(n2.empty()) << run.output;
    ASSERT_FALSE(n3.empty()) << run.output;
    EXPECT_NE(n2.find("198.2 ps"), std::string::npos) << n2;
    EXPECT_NE(n2.find("6.4621e-22"), std::string::npos) << n2;
    EXPECT_NE(n2.find("b2 <= 0"), std::string::npos) << n2;
    EXPECT_EQ(n3.find("b2 <= 0"), std::string::npos) << n3;
    EXPECT_NE(run.output.find("n2: whole-network b2 = -6.0673e-22 s^2 is not positive"), std::string::npos)
        << run.output;
    EXPECT_NE(run.output.find("worst sink: n3"), std::string::npos) << run.output;
}

// With one pi segment, sink a's ladder is R_S + L_S, 260 fF, 37.5 ohm + 120 pH, 40 fF (worked out in test_tree.cpp)
TEST(Program, NetLumpsTheSiblingOnTheSourceNode) {
    auto run = run_kept("net " + kept::test::source("tests/cases/nets/good/two_at_source.json") + " --segments 1");
    EXPECT_EQ(run.status, 0) << run.output;
    std::string a = sink_line(run.output, "a");
    ASSERT_FALSE(a.empty()) << run.output;
    EXPECT_NE(a.find(" 61.5 ps"), std::string::npos) << a;
    EXPECT_NE(a.find(" 9.78e-23"), std::string::npos) << a;
}

TEST(Program, NetPrintsNoPartOfATableOnAnError) {
    auto run = run_kept("net " + kept::test::source("tests/cases/nets/good/two_at_source.json") + " --segments 0");
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_EQ(run.output.find("net two_at_source from"), std::string::npos) << run.output;
    EXPECT_EQ(run.output.find("sink "), std::string::npos) << run.output;
}

// 1,000 segments an edge make 3,000 in all, past the 2,000 that the dense solve was once held to
TEST(Program, NetGivesTheWholeNetworkOfALargeNet) {
    auto run = run_kept("net " + kept::test::source("tests/cases/nets/good/met3_near_sink.json") + " --segments 1000");
    EXPECT_EQ(run.status, 0) << run.output;
    std::string n2 = sink_line(run.output, "n2"), n3 = sink_line(run.output, "n3");
    ASSERT_FALSE(n2.empty()) << run.output;
    ASSERT_FALSE(n3.empty()) << run.output;
    EXPECT_NE(run.output.find("whole net"), std::string::npos) << run.output;
    EXPECT_NE(n2.find("b2 <= 0"), std::string::npos) << n2;
    EXPECT_EQ(n3.back(), '%') << n3;

    // The limit's option is gone
    auto limit =
        run_kept("net " + kept::test::source("tests/cases/nets/good/met3_near_sink.json") + " --whole-limit 10");
    EXPECT_EQ(limit.status, 1) << limit.output;
    EXPECT_NE(limit.output.find("whole-limit"), std::string::npos) << limit.output;
}

TEST(Program, BenchFailsWhenItCannotRun) {
    auto missing = run_kept("bench --models /nonexistent/models");
    EXPECT_EQ(missing.status, 1) << missing.output;
    EXPECT_NE(missing.output.find("/nonexistent/models"), std::string::npos) << missing.output;
    EXPECT_EQ(missing.output.find("time per net"), std::string::npos) << missing.output;
    auto garbled = run_kept("bench --repetitions 5");
    EXPECT_EQ(garbled.status, 1) << garbled.output;
    EXPECT_EQ(garbled.output.find("time per net"), std::string::npos) << garbled.output;
}

// Every drawn net, 40 of whose trees have a sink with a negative whole-network b2, gets its table
TEST(Program, NetGivesEveryDrawnNetItsTable) {
    std::size_t nets = 0, negative = 0;
    for (const auto& entry : std::filesystem::directory_iterator(kept::test::source("tests/cases/fit/draw"))) {
        if (entry.path().extension() != ".json") continue;
        auto run = kept::test::run_shell(std::string(kept::test::program) + " net '" + entry.path().string() + "'");
        ++nets;
        EXPECT_EQ(run.status, 0) << entry.path() << ": " << run.output;
        EXPECT_NE(run.output.find("worst sink: "), std::string::npos) << entry.path() << ": " << run.output;
        if (run.output.find("b2 <= 0") != std::string::npos) ++negative;
    }
    std::cout << "  " << nets << " drawn nets, " << negative << " with a sink whose whole-network b2 is not positive"
              << std::endl;
    EXPECT_EQ(nets, 200u);
    EXPECT_GT(negative, 0u);
}

// The stage of case R2 at 1 mm from the tables that the characterisation wrote
TEST(Program, StagePrintsTheModelAndBothBaselines) {
    std::string files = " --liberty " + kept::test::source("build/lib/kept_hd__tt_025C_1v80.lib") + " --drive " +
                        kept::test::source("build/drive/kept_hd__tt_025C_1v80.drive");
    auto run = run_kept("stage --cell buf_8 --pin A --edge rise --transition-ps 86 --c1-ff 30 --r-ohm 447 --c2-ff 150" +
                        files);
    EXPECT_EQ(run.status, 0) << run.output;
    for (const char* line : {"current source", "total capacitance", "effective capacitance", "C1 30 fF, R 447 ohm"})
        EXPECT_NE(run.output.find(line), std::string::npos) << line << "\n" << run.output;

    // Refuse a cell that the kit lacks, a load given twice, and a missing transition, by name
    auto nokit = run_kept("stage --cell nokit_inv_1 --pin A --transition-ps 86 --c1-ff 30" + files);
    EXPECT_EQ(nokit.status, 1) << nokit.output;
    EXPECT_NE(nokit.output.find("nokit_inv_1"), std::string::npos) << nokit.output;
    auto both = run_kept("stage --cell buf_8 --pin A --transition-ps 86 --c1-ff 30 --net x.json" + files);
    EXPECT_EQ(both.status, 1) << both.output;
    auto missing = run_kept("stage --cell buf_8 --pin A --c1-ff 30" + files);
    EXPECT_EQ(missing.status, 1) << missing.output;
    EXPECT_NE(missing.output.find("--transition-ps"), std::string::npos) << missing.output;
}
