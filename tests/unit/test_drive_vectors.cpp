// Drive runs timed from their written vectors, against ngspice's meas
#include "characterize/characterize.hpp"
#include "kit/netlist.hpp"
#include "kit/paths.hpp"
#include "kit/verilog.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "spice/runner.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

namespace {

using namespace kept::characterize;
using kept::test::read_text;
using kept::test::source;

// The lumped loads' last crossings of every level, by point and level name, from meas's own lines in a log
std::vector<std::map<std::string, double>> meas_lines(const std::string& log, std::size_t points) {
    std::vector<std::map<std::string, double>> values(points);
    std::map<std::string, double> pending;
    std::regex measure(R"(^(x\d+)\s+=\s+(\S+))");
    std::regex point(R"(^KEPT_POINT (\d+))");
    std::istringstream lines(log);
    std::smatch match;
    for (std::string line; std::getline(lines, line);) {
        if (std::regex_search(line, match, measure)) {
            pending[match[1]] = std::stod(match[2]);
        } else if (std::regex_search(line, match, point)) {
            values.at(std::stoul(match[1]) - 1) = pending;
            pending.clear();
        }
    }
    return values;
}

}  // namespace

// One transient of inv_1 and one of buf_8, timed both ways: from the vector file by KEPT, and by meas in the deck
// that the characteriser used before, kept under tests/cases/spice; meas keeps 7 digits, 1e-15 s below 10 ns
TEST(DriveVectors, OneTransientOfInv1AndBuf8BothWays) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr);
    auto kit = kept::kit::locate(pdk_root);
    auto corner = kept::kit::parse_corner("tt_025C_1v80");
    auto header = kept::liberty::read_kit_header(kit.liberty(corner));
    auto library = kept::liberty::read_library_file(source("lib/kept_hd__tt_025C_1v80.lib"));
    const auto levels = drive_levels();

    for (const char* name : {"inv_1", "buf_8"}) {
        std::string cell = kept::kit::full_name(name);
        Settings settings;
        settings.drive_template = source("spice/cell_drive.sp.in");
        settings.run.build_dir = kept::test::scratch(std::string("drive-") + name).string();
        settings.run.jobs = 1;
        settings.run.use_cache = false;
        auto view = kept::kit::read_cell(kit.verilog(), kit.primitives(), cell);
        auto ports = kept::kit::subckt_ports(kit.spice_netlist(), cell);
        Bench bench = make_bench(settings, header, corner, cell, view, ports, kit.model_library(), kit.spice_netlist(),
                                 read_text(source("spice/cell_arc.sp.in")));

        // Take the first transient of the drive sweep at 85.6 ps, rising, with every drive load and the calibration one
        double max_capacitance = 0;
        for (const auto& item : library.cells)
            if (item.name == cell)
                for (const auto& pin : item.pins)
                    if (pin.direction == "output") max_capacitance = pin.max_capacitance;
        ASSERT_GT(max_capacitance, 0) << cell;
        std::vector<Grid> grids(2 * bench.arcs.size(), Grid{{85.6e-12}, {}, {}});
        std::vector<bool> passes(bench.arcs.size(), true);
        // A run of 4 ns holds the heaviest load's 1.5 ns edge
        auto drive = drive_sweep(bench, ports, grids, passes, max_capacitance, [](const Sample&) { return 4e-9; });
        const std::size_t group = drive.loads.size() + 1;
        drive.sweep.points.resize(group);
        drive.pins.resize(group);
        drive.sweep.read_files = [&drive](const std::filesystem::path& folder, const std::vector<std::size_t>& members,
                                          std::vector<kept::spice::Result>& results) {
            read_drive_vectors(folder, drive.pins, members, results);
        };
        std::cout << "  " << name << ": one transient of " << group << " loads from its vectors" << std::endl;
        auto vectors = kept::spice::run(drive.sweep, settings.run);
        for (const auto& result : vectors.results) ASSERT_TRUE(result.ok) << result.key << ": " << result.reason;

        // Run the same transient with a meas for every level, as the characteriser wrote them before
        kept::spice::Sweep measured = drive.sweep;
        measured.name += "-meas";
        measured.read_files = nullptr;
        measured.deck_template = read_text(source("tests/cases/spice/cell_drive_meas.sp.in"));
        std::string measures = "  unlet";
        for (std::size_t level = 0; level < levels.size(); ++level) measures += " x" + std::to_string(level + 1);
        measures += "\n";
        for (std::size_t level = 0; level < levels.size(); ++level) {
            char line[200];
            std::snprintf(line, sizeof line, "  let level = $vstart[$i] + $vswing[$i] * %.9g\n"
                                             "  meas tran x%zu when v($pinnode)=$&level $edge[$i]=last td=2e-11\n",
                          levels[level], level + 1);
            measures += line;
        }
        measured.fields["level_measures"] = measures;
        measured.fields["level_echo"] = "";
        std::cout << "  " << name << ": the same transient with " << levels.size() << " meas a load" << std::endl;
        auto meas_run = kept::spice::run(measured, settings.run);
        for (const auto& result : meas_run.results) ASSERT_TRUE(result.ok) << result.key << ": " << result.reason;
        auto log = read_text(std::filesystem::path(settings.run.build_dir) / "runs" / measured.name / "shard-0" /
                             "ngspice.log");
        auto by_meas = meas_lines(log, group);

        // Hold every crossing of every load to meas within 1e-15 s or a millionth of the step
        double step = std::stod(drive.sweep.points.front().values.at(1));
        double bound = std::max(1e-15, 1e-6 * step);
        double worst = 0;
        std::size_t compared = 0;
        for (std::size_t point = 0; point < group; ++point) {
            const auto& found = vectors.results[point].values;
            ASSERT_EQ(by_meas[point].size(), levels.size()) << name << " point " << point + 1;
            for (std::size_t level = 0; level < levels.size(); ++level) {
                std::string key = "x" + std::to_string(level + 1);
                double difference = std::abs(found.at(key) - by_meas[point].at(key));
                worst = std::max(worst, difference);
                EXPECT_LE(difference, bound) << name << " load " << point + 1 << " " << key;
                ++compared;
            }
        }
        std::cout << "  " << name << ": " << compared << " crossings, largest difference " << worst << " s, bound "
                  << bound << " s" << std::endl;
        EXPECT_EQ(compared, group * levels.size());
    }
}

// A drive shard whose vector file is missing, garbled or cut short, or whose pin never crosses a level, fails by name
TEST(DriveVectors, MissingGarbledOrUncrossedFilesFailThePoint) {
    auto folder = kept::test::scratch("drive-files");
    std::vector<DrivePin> pins{{true, 1, 0, 1.8}, {false, 2, 0, 1.8}};
    auto run = [&](const std::string& text) {
        std::vector<kept::spice::Result> results(2);
        for (auto& result : results) result.ok = true;
        if (!text.empty()) std::ofstream((folder / "vectors-1.txt").string()) << text;
        read_drive_vectors(folder, pins, {0, 1}, results);
        EXPECT_FALSE(std::filesystem::exists(folder / "vectors-1.txt"));
        return results;
    };

    // Both pins rise through every level after the input starts at 20 ps
    std::ostringstream good;
    good << "time v(y1) v(y2)\n";
    for (int row = 0; row <= 100; ++row)
        good << row * 1e-12 << " " << (row < 30 ? 0.0 : 1.8 * (row - 30) / 60.0) << " "
             << (row < 40 ? 0.0 : 1.8 * (row - 40) / 60.0) << "\n";
    auto results = run(good.str());
    ASSERT_TRUE(results[0].ok) << results[0].reason;
    ASSERT_TRUE(results[1].ok) << results[1].reason;
    EXPECT_NEAR(results[0].values.at("x28"), 60e-12, 1e-18);   // 0.5 of the swing
    EXPECT_NEAR(results[1].values.at("x28"), 70e-12, 1e-18);

    // No file, a garbled number, a file cut short, and a pin that stops at 0.9 of the swing
    std::string garbled = good.str();
    garbled.replace(garbled.find("\n5e-12"), 6, "\n5e-1x");
    std::ostringstream stopped;
    stopped << "time v(y1) v(y2)\n";
    for (int row = 0; row <= 100; ++row)
        stopped << row * 1e-12 << " " << (row < 30 ? 0.0 : 1.62 * (row - 30) / 70.0) << " 0\n";
    for (const std::string& text :
         {std::string(), garbled, good.str().substr(0, good.str().size() / 2), stopped.str()}) {
        results = run(text);
        std::cout << "  " << results[0].reason << std::endl;
        EXPECT_FALSE(results[0].ok);
        EXPECT_FALSE(results[1].ok);
        EXPECT_TRUE(results[0].values.empty());
        EXPECT_FALSE(results[0].reason.empty());
    }
}
