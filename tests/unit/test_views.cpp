// Read checks of a design's Verilog and SDF
#include "support.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>

namespace fs = std::filesystem;

namespace {

using kept::test::read_text;
using kept::test::source;

const std::string library = source("lib/kept_hd__tt_025C_1v80.lib");
const std::string netlist = source("tests/cases/views/chain.v");
const std::string timing = source("tests/cases/views/chain.sdf");

kept::test::Run read_views(const std::string& script, const std::string& verilog, const std::string& sdf) {
    std::cout << "  running read_views.sh on " << fs::path(verilog).filename().string() << " and "
              << fs::path(sdf).filename().string() << std::endl;
    return kept::test::run_shell("'" + script + "' '" + library + "' '" + verilog + "' '" + sdf + "' chain");
}

kept::test::Run yosys_read(const std::string& verilog) {
    std::cout << "  running yosys_read.sh on " << fs::path(verilog).filename().string() << std::endl;
    return kept::test::run_shell(source("tools/yosys_read.sh") + " '" + library + "' '" + verilog + "' chain");
}

// Copy the OpenSTA check into a scratch folder and return its wrapper
std::string staged_check(const fs::path& work) {
    fs::create_directories(work / "sta");
    for (const char* name : {"read_views.sh", "read_views.tcl"})
        fs::copy_file(source(std::string("sta/") + name), work / "sta" / name, fs::copy_options::overwrite_existing);
    return (work / "sta" / "read_views.sh").string();
}

std::string write(const fs::path& path, const std::string& text) {
    std::ofstream(path) << text;
    return path.string();
}

// Count the occurrences of a piece of text
std::size_t count(const std::string& text, const std::string& piece) {
    std::size_t found = 0;
    for (auto at = text.find(piece); at != std::string::npos; at = text.find(piece, at + piece.size())) ++found;
    return found;
}

}  // namespace

TEST(ViewsRead, CompleteFixturePassesBothChecks) {
    auto sta = read_views(source("sta/read_views.sh"), netlist, timing);
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_NE(sta.output.find("read_views: chain: 22 of 22 cell arcs and 14 of 14 net arcs annotated, no warning"),
              std::string::npos)
        << sta.output;

    auto yosys = yosys_read(netlist);
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_NE(yosys.output.find("yosys read: chain links with 5 cells and no warning"), std::string::npos)
        << yosys.output;
}

TEST(ViewsRead, FailsOnAMissingIopath) {
    auto work = kept::test::scratch("views-no-iopath");
    std::string text = read_text(timing);
    const std::string line = "        (COND A2&!B1&B2 (IOPATH A1 X (145.0) (203.6)))\n";
    auto at = text.find(line);
    ASSERT_NE(at, std::string::npos);
    auto before = count(text, "(IOPATH ");
    text.erase(at, line.size());
    ASSERT_EQ(count(text, "(IOPATH "), before - 1);

    auto run = read_views(staged_check(work), netlist, write(work / "no_iopath.sdf", text));
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("not annotated: cell arc u3/A1 -> u3/X COND A2&!B1&B2"), std::string::npos)
        << run.output;
    EXPECT_EQ(run.output.find("no warning"), std::string::npos) << run.output;
    fs::remove_all(work);
}

TEST(ViewsRead, FailsOnACondOfNoGroup) {
    auto work = kept::test::scratch("views-bad-cond");
    std::string text = read_text(timing);

    // Swap the terms of the condition, because OpenSTA matches the text of sdf_cond and not its logic
    const std::string cond = "(COND !A0&A1 (IOPATH S X";
    auto at = text.find(cond);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, cond.size(), "(COND A1&!A0 (IOPATH S X");

    auto run = read_views(staged_check(work), netlist, write(work / "bad_cond.sdf", text));
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("IOPATH S -> X not found"), std::string::npos) << run.output;
    EXPECT_NE(run.output.find("read_sdf printed 1 warning or error line(s)"), std::string::npos) << run.output;
    fs::remove_all(work);
}

TEST(ViewsRead, FailsOnAnIopathWithoutCond) {
    auto work = kept::test::scratch("views-no-cond");
    std::string text = read_text(timing);

    // Put one IOPATH without COND in place of the three groups of u3's A1 arc, which OpenSTA then all annotates
    const std::string first = "(COND A2&!B1&!B2 (IOPATH A1 X (142.7) (188.3)))";
    auto at = text.find(first);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, first.size(), "(IOPATH A1 X (142.7) (188.3))");
    for (const std::string line : {"        (COND A2&!B1&B2 (IOPATH A1 X (145.0) (203.6)))\n",
                                   "        (COND A2&B1&!B2 (IOPATH A1 X (144.2) (199.4)))\n"}) {
        at = text.find(line);
        ASSERT_NE(at, std::string::npos);
        text.erase(at, line.size());
    }

    auto run = read_views(staged_check(work), netlist, write(work / "no_cond.sdf", text));
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("22          22           0"), std::string::npos) << run.output;
    EXPECT_NE(run.output.find("the SDF has 20 IOPATH entries for 22 cell arcs"), std::string::npos) << run.output;
    fs::remove_all(work);
}

TEST(ViewsRead, FailsOnAMissingOrGarbledSdf) {
    auto work = kept::test::scratch("views-bad-sdf");
    auto check = staged_check(work);
    auto missing = read_views(check, netlist, (work / "no_such.sdf").string());
    EXPECT_NE(missing.status, 0) << missing.output;
    EXPECT_NE(missing.output.find("no_such.sdf"), std::string::npos) << missing.output;

    std::string text = read_text(timing);
    text.resize(text.size() / 2);
    auto cut = read_views(check, netlist, write(work / "cut.sdf", text));
    EXPECT_NE(cut.status, 0) << cut.output;
    EXPECT_NE(cut.output.find("read_sdf failed"), std::string::npos) << cut.output;
    fs::remove_all(work);
}

TEST(ViewsRead, FailsWhenTheReportCannotBeParsed) {
    auto work = kept::test::scratch("views-unparsed");
    auto check = staged_check(work);

    // Ask OpenSTA for the annotated arcs as well, whose list the check does not know
    auto script = work / "sta" / "read_views.tcl";
    std::string text = read_text(script);
    const std::string flag = "-report_unannotated\n";
    auto at = text.find(flag);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, flag.size(), "-report_unannotated -report_annotated\n");
    write(script, text);

    auto run = read_views(check, netlist, timing);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("unparsed line in the annotation report: 'Annotated Arcs'"), std::string::npos)
        << run.output;
    fs::remove_all(work);
}

TEST(ViewsYosys, FailsOnACellOutsideTheLibrary) {
    auto work = kept::test::scratch("views-unknown-cell");
    std::string text = read_text(netlist);
    const std::string cell = "sky130_fd_sc_hd__inv_1 u5";
    auto at = text.find(cell);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, cell.size(), "nokit_inv_1 u5");

    auto run = yosys_read(write(work / "unknown_cell.v", text));
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("nokit_inv_1"), std::string::npos) << run.output;
    EXPECT_EQ(run.output.find("no warning"), std::string::npos) << run.output;
    fs::remove_all(work);
}

TEST(ViewsRead, FailsOnACellOutsideTheLibrary) {
    auto work = kept::test::scratch("views-sta-unknown-cell");
    std::string text = read_text(netlist);
    const std::string cell = "sky130_fd_sc_hd__inv_1 u5";
    auto at = text.find(cell);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, cell.size(), "nokit_inv_1 u5");

    auto run = read_views(staged_check(work), write(work / "unknown_cell.v", text), timing);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("module nokit_inv_1 not found"), std::string::npos) << run.output;
    fs::remove_all(work);
}
