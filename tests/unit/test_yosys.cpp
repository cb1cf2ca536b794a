// Yosys mapping check on the committed library and on broken copies
#include "support.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace fs = std::filesystem;

namespace {

using kept::test::read_text;
using kept::test::source;

kept::test::Run check(const std::string& liberty, const std::string& design, const fs::path& work) {
    std::cout << "  running yosys_check.sh on " << fs::path(liberty).filename().string() << std::endl;
    return kept::test::run_shell(source("tools/yosys_check.sh") + " '" + liberty + "' '" + design + "' adder_mux '" +
                                 work.string() + "'");
}

const std::string design = source("tests/cases/yosys/adder_mux.v");
const std::string library = source("lib/kept_hd__tt_025C_1v80.lib");

}  // namespace

TEST(YosysCheck, CommittedLibraryMapsAndProves) {
    auto work = kept::test::scratch("yosys-clean");
    auto run = check(library, design, work);
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("the mapped netlist equals the RTL"), std::string::npos) << run.output;
    EXPECT_NE(run.output.find("sky130_fd_sc_hd__"), std::string::npos) << run.output;
    fs::remove_all(work);
}

TEST(YosysCheck, FailsWhenACellLosesItsFunction) {
    auto work = kept::test::scratch("yosys-no-function");
    std::string text = read_text(library);
    auto cell = text.find("cell (\"sky130_fd_sc_hd__nor2_2\")");
    ASSERT_NE(cell, std::string::npos);
    std::regex function(R"(\n\s*function : "[^"]*";)");
    std::smatch match;
    std::string tail = text.substr(cell);
    ASSERT_TRUE(std::regex_search(tail, match, function));
    text.erase(cell + match.position(0), match.length(0));
    auto copy = (work / "no_function.lib").string();
    std::ofstream(copy) << text;

    auto run = check(copy, design, work / "run");
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("Missing function on output Y of cell sky130_fd_sc_hd__nor2_2"), std::string::npos)
        << run.output;
    fs::remove_all(work);
}

TEST(YosysCheck, FailsOnAMissingOrGarbledInput) {
    auto work = kept::test::scratch("yosys-bad-input");
    auto missing = check((work / "no_such.lib").string(), design, work / "missing");
    EXPECT_NE(missing.status, 0) << missing.output;
    EXPECT_NE(missing.output.find("no_such.lib"), std::string::npos) << missing.output;

    auto no_design = check(library, (work / "no_such.v").string(), work / "no_design");
    EXPECT_NE(no_design.status, 0) << no_design.output;

    std::string text = read_text(library);
    text.resize(text.size() / 2);
    auto garbled = (work / "garbled.lib").string();
    std::ofstream(garbled) << text;
    auto cut = check(garbled, design, work / "garbled");
    EXPECT_NE(cut.status, 0) << cut.output;
    fs::remove_all(work);
}
