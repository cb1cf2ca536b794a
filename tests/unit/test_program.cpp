// kept command line tests
#include "support.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

namespace {

using kept::test::Run;

Run run_kept(const std::string& arguments, const std::string& folder = "") {
    std::string command = std::string(KEPT_PROGRAM) + " " + arguments;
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
    auto run = run_kept("net " + std::string(KEPT_SOURCE_DIR) + "/tests/cases/figure5_tree.json");
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("worst sink: N5"), std::string::npos) << run.output;
}

TEST(Program, NetRejectsBadFilesWithTheFieldNamed) {
    const std::pair<const char*, const char*> cases[] = {
        {"zero_length.json", "length_um"}, {"missing_field.json", "net"}, {"wrong_unit_c.json", "c_ff"},
        {"cycle.json", "edges["},         {"second_source_key.json", "source"}, {"sink_off_tree.json", "sinks[1].node"}};
    for (const auto& [file, field] : cases) {
        auto run = run_kept("net " + std::string(KEPT_SOURCE_DIR) + "/tests/cases/nets/bad/" + file);
        EXPECT_EQ(run.status, 1) << file << ": " << run.output;
        EXPECT_NE(run.output.find(field), std::string::npos) << file << ": " << run.output;
        EXPECT_NE(run.output.find(file), std::string::npos) << file << ": " << run.output;
    }
}

TEST(Program, FitNamesAMissingOrGarbledGrid) {
    std::string build =
        (std::filesystem::temp_directory_path() / ("kept-test-fit-" + std::to_string(::getpid()))).string();

    // Point kept fit at a grid that is not there
    auto missing = run_kept("fit --grid tests/cases/fit/bad/no_such_grid.json --build " + build, KEPT_SOURCE_DIR);
    EXPECT_NE(missing.status, 0) << missing.output;
    EXPECT_NE(missing.output.find("no_such_grid.json"), std::string::npos) << missing.output;

    // Point kept check fit at a garbled grid
    auto garbled = run_kept("check fit --grid tests/cases/fit/bad/garbled.json --build " + build, KEPT_SOURCE_DIR);
    EXPECT_NE(garbled.status, 0) << garbled.output;
    EXPECT_NE(garbled.output.find("garbled.json"), std::string::npos) << garbled.output;
    std::filesystem::remove_all(build);
}

TEST(Program, CharacterizeRefusesACellTheKitLacks) {
    auto build = kept::test::scratch("nokit-cell");
    auto run = run_kept("characterize --cells inv_1,nokit_inv_1 -j 1 --build " + build.string() + " --out " +
                        (build / "nokit.lib").string(),
                    KEPT_SOURCE_DIR);
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_NE(run.output.find("nokit_inv_1"), std::string::npos) << run.output;

    // Nothing may be simulated or written
    EXPECT_TRUE(std::filesystem::is_empty(build)) << run.output;
    std::filesystem::remove_all(build);
}
