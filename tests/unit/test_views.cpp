// Read checks of a design's Verilog and SDF
#include "support.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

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

const std::string built_library = source("build/lib/kept_hd__tt_025C_1v80.lib");

// Write a design's views with kept design
kept::test::Run write_views(const std::string& design, const fs::path& out) {
    std::cout << "  running kept design on " << design << std::endl;
    const std::string drive = source("build/drive/kept_hd__tt_025C_1v80.drive");
    return kept::test::run_shell(std::string(kept::test::program) + " design '" +
                                 source("tests/cases/designs/" + design) + "' --out '" + out.string() +
                                 "' --liberty '" + built_library + "' --drive '" + drive + "'");
}

kept::test::Run read_spef(const std::string& script, const fs::path& views, const std::string& top,
                          const std::string& spef, const std::string& wires) {
    std::cout << "  running read_views.sh on " << top << " with " << fs::path(spef).filename().string() << " and "
              << fs::path(wires).filename().string() << std::endl;
    auto view = [&](const std::string& extension) { return "'" + (views / (top + extension)).string() + "' "; };
    return kept::test::run_shell("'" + script + "' '" + built_library + "' " + view(".v") + view(".sdf") + top +
                                 " '" + spef + "' '" + wires + "'");
}

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// Split a line of a SPEF section into its fields
std::vector<std::string> fields(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> items;
    for (std::string item; in >> item;) items.push_back(item);
    return items;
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

TEST(ViewsSpef, WrittenViewsPassTheCheck) {
    auto work = kept::test::scratch("views-spef");
    auto written = write_views("unit/small.json", work);
    ASSERT_EQ(written.status, 0) << written.output;

    auto run = read_spef(source("sta/read_views.sh"), work, "small", (work / "small.spef").string(),
                         (work / "small.wires.csv").string());
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("read_views: small: 7 of 7 cell arcs and 5 of 5 net arcs annotated, 5 nets and 5 sinks "
                              "of the SPEF within 0.1% and 1%, no warning"),
              std::string::npos)
        << run.output;
    fs::remove_all(work);
}

TEST(ViewsSpef, FailsOnHalvedResistances) {
    auto work = kept::test::scratch("views-spef-resistance");
    auto written = write_views("unit/small.json", work);
    ASSERT_EQ(written.status, 0) << written.output;

    // Halve every value of the *RES sections
    std::istringstream lines(read_text(work / "small.spef"));
    std::string text;
    bool resistors = false;
    int halved = 0;
    for (std::string line; std::getline(lines, line);) {
        if (!line.empty() && line[0] == '*') {
            resistors = line == "*RES";
        } else if (resistors && !line.empty()) {
            auto items = fields(line);
            ASSERT_EQ(items.size(), 4u) << line;
            line = items[0] + " " + items[1] + " " + items[2] + " " + number(std::stod(items[3]) / 2);
            ++halved;
        }
        text += line + "\n";
    }

    // Expect six edges of 32 segments
    ASSERT_EQ(halved, 6 * 32);

    auto run = read_spef(staged_check(work), work, "small", write(work / "halved.spef", text),
                         (work / "small.wires.csv").string());
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("Elmore delay u1/Y -> u2/A0 rise: OpenSTA 1.723 ps, KEPT b1 3.446 ps (-50.00%)"),
              std::string::npos)
        << run.output;
    EXPECT_NE(run.output.find("0 wire capacitances differ"), std::string::npos) << run.output;
    EXPECT_EQ(run.output.find("no warning"), std::string::npos) << run.output;
    fs::remove_all(work);
}

TEST(ViewsSpef, FailsOnACapacitanceOffByOnePercent) {
    auto work = kept::test::scratch("views-spef-capacitance");
    auto written = write_views("unit/small.json", work);
    ASSERT_EQ(written.status, 0) << written.output;
    std::string text = read_text(work / "small.spef");

    // Find net n1 in the name map and its driver in the connections
    auto mapped = text.find(" n1\n");
    ASSERT_NE(mapped, std::string::npos);
    auto index = text.substr(text.rfind('\n', mapped) + 1, mapped - text.rfind('\n', mapped) - 1);
    auto begin = text.find("*D_NET " + index + " ");
    ASSERT_NE(begin, std::string::npos);
    auto end = text.find("*END", begin);
    std::istringstream lines(text.substr(begin, end - begin));
    std::string line;
    std::getline(lines, line);
    double total = std::stod(fields(line).at(2));
    std::string driver;
    while (std::getline(lines, line) && line != "*CAP") {
        auto items = fields(line);
        if (items.size() == 3 && items[0] == "*I" && items[2] == "O") driver = items[1];
    }
    ASSERT_FALSE(driver.empty());

    // Raise the driver node's capacitance by 1% of the net's total, which leaves every Elmore delay alone because the
    // driver node sees no resistance
    std::string capacitor;
    while (std::getline(lines, line) && line != "*RES") {
        auto items = fields(line);
        ASSERT_EQ(items.size(), 3u) << line;
        if (items[1] == driver) capacitor = line;
    }
    ASSERT_FALSE(capacitor.empty());
    auto items = fields(capacitor);
    auto at = text.find("\n" + capacitor + "\n", begin);
    ASSERT_LT(at, end);
    text.replace(at + 1, capacitor.size(),
                 items[0] + " " + items[1] + " " + number(std::stod(items[2]) + total / 100));

    auto run = read_spef(staged_check(work), work, "small", write(work / "capacitance.spef", text),
                         (work / "small.wires.csv").string());
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("wire capacitance of net n1 (max): OpenSTA 34.8248 fF, CSV 34.48 fF (+1.000%)"),
              std::string::npos)
        << run.output;
    EXPECT_NE(run.output.find("2 wire capacitances differ from the CSV by more than 0.1% and 0 Elmore delays"),
              std::string::npos)
        << run.output;
    fs::remove_all(work);
}

TEST(ViewsSpef, FailsWithoutTheInductanceUnit) {
    auto work = kept::test::scratch("views-spef-unit");
    auto written = write_views("unit/small.json", work);
    ASSERT_EQ(written.status, 0) << written.output;
    std::string text = read_text(work / "small.spef");
    const std::string unit = "*L_UNIT 1 HENRY\n";
    auto at = text.find(unit);
    ASSERT_NE(at, std::string::npos);
    text.erase(at, unit.size());

    auto run = read_spef(staged_check(work), work, "small", write(work / "no_unit.spef", text),
                         (work / "small.wires.csv").string());
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("read_spef failed: Error: 1670"), std::string::npos) << run.output;
    EXPECT_NE(run.output.find("syntax error"), std::string::npos) << run.output;
    fs::remove_all(work);
}

TEST(ViewsSpef, FailsOnAGarbledCsvLine) {
    auto work = kept::test::scratch("views-spef-csv");
    auto written = write_views("unit/small.json", work);
    ASSERT_EQ(written.status, 0) << written.output;
    std::string text = read_text(work / "small.wires.csv");
    const std::string row = "n1,u1/Y,u2/A0,34.48,";
    auto at = text.find(row);
    ASSERT_NE(at, std::string::npos);
    text.replace(at + row.size() - 1, 1, ";");

    auto run = read_spef(staged_check(work), work, "small", (work / "small.spef").string(),
                         write(work / "garbled.csv", text));
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("unparsed line 5 of garbled.csv: 'n1,u1/Y,u2/A0,34.48;"), std::string::npos)
        << run.output;
    fs::remove_all(work);
}

TEST(ViewsSpef, SpefWithoutCsvIsAUsageError) {
    auto work = kept::test::scratch("views-spef-usage");
    auto written = write_views("unit/small.json", work);
    ASSERT_EQ(written.status, 0) << written.output;
    auto view = [&](const std::string& extension) { return "'" + (work / ("small" + extension)).string() + "' "; };

    auto run = kept::test::run_shell(source("sta/read_views.sh") + " '" + built_library + "' " + view(".v") +
                                     view(".sdf") + "small " + view(".spef"));
    EXPECT_EQ(run.status, 2) << run.output;
    EXPECT_NE(run.output.find("usage: sta/read_views.sh LIBERTY VERILOG SDF TOP [SPEF WIRES_CSV]"), std::string::npos)
        << run.output;
    fs::remove_all(work);
}

TEST(ViewsSpef, CommittedDesignPasses) {
    auto work = kept::test::scratch("views-spef-adder-mux");
    auto written = write_views("adder_mux.json", work);
    ASSERT_EQ(written.status, 0) << written.output;

    // Count the CSV's sinks
    auto wires = work / "adder_mux.wires.csv";
    auto rows = count(read_text(wires), "\n") - 1;
    ASSERT_GT(rows, 0u);

    auto run = read_spef(source("sta/read_views.sh"), work, "adder_mux", (work / "adder_mux.spef").string(),
                         wires.string());
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("annotated, 90 nets and " + std::to_string(rows) +
                              " sinks of the SPEF within 0.1% and 1%, no warning"),
              std::string::npos)
        << run.output;
    fs::remove_all(work);
}
