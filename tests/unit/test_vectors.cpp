// ngspice vector file tests
#include "common/strings.hpp"
#include "spice/runner.hpp"
#include "spice/vectors.hpp"

#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace kept::spice;

namespace {

using kept::test::scratch;

// Lay out columns as wrdata does: a padded header and one row of %e numbers per time point
std::string wrdata_text(const std::vector<std::string>& names, const std::vector<std::vector<double>>& columns) {
    std::string text;
    char cell[40];
    for (const auto& name : names) {
        std::snprintf(cell, sizeof cell, " %-15s", name.c_str());
        text += cell;
    }
    text += "\n";
    for (std::size_t row = 0; row < columns[0].size(); ++row) {
        for (const auto& column : columns) {
            std::snprintf(cell, sizeof cell, " %.8e ", column[row]);
            text += cell;
        }
        text += "\n";
    }
    return text;
}

std::string write_file(const fs::path& folder, const std::string& name, const std::string& text) {
    fs::path path = folder / name;
    std::ofstream(path) << text;
    return path.string();
}

// Write one node's samples and read them back
Vectors round_trip(const std::string& test, const std::vector<double>& time, const std::vector<double>& values) {
    std::string path = write_file(scratch(test), "vectors.txt", wrdata_text({"time", "v(a)"}, {time, values}));
    std::cout << "  reading " << path << std::endl;
    return read_vectors(path);
}

std::optional<double> find(const Vectors& vectors, double level, Direction direction, Which which,
                           double after = 0) {
    return crossing(vectors.time, vectors.values[0], level, direction, which, after);
}

std::string show(const std::optional<double>& at) {
    return at ? kept::strings::shortest(*at) : std::string("none");
}

// Read a file that must fail, and check that the message begins with its path and line
void expect_failure(const std::string& path, std::size_t line) {
    try {
        read_vectors(path);
        ADD_FAILURE() << path << " was read";
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        std::cout << "  refused: " << message << std::endl;
        EXPECT_EQ(message.rfind(path + ":" + std::to_string(line) + ": ", 0), 0u) << message;
    }
}

// Whole nanoseconds from 0, each the double that its written text reads back as
std::vector<double> nanoseconds(std::size_t count) {
    std::vector<double> time;
    for (std::size_t index = 0; index < count; ++index) time.push_back(std::stod(std::to_string(index) + "e-9"));
    return time;
}

}  // namespace

TEST(VectorsRead, RisingAndFallingEdges) {
    std::vector<double> time = nanoseconds(7);
    std::vector<double> rising = {0, 0, 0.2, 0.6, 1, 1, 1};
    std::vector<double> falling = {1, 1, 0.9, 0.3, 0, 0, 0};
    std::string path = write_file(scratch("vectors-edges"), "vectors.txt",
                                  wrdata_text({"time", "v(a)", "v(b)"}, {time, rising, falling}));

    // Read both columns back
    std::cout << "  reading " << path << std::endl;
    auto vectors = read_vectors(path);
    EXPECT_EQ(vectors.path, path);
    ASSERT_EQ(vectors.names, (std::vector<std::string>{"v(a)", "v(b)"}));
    ASSERT_EQ(vectors.values.size(), 2u);
    EXPECT_EQ(vectors.time, time);
    EXPECT_EQ(vectors.values[0], rising);
    EXPECT_EQ(vectors.values[1], falling);

    // Find each edge in its own direction only
    const auto& a = vectors.column("v(a)");
    const auto& b = vectors.column("v(b)");
    for (auto which : {Which::first, Which::last}) {
        auto rise = crossing(vectors.time, a, 0.5, Direction::rising, which, 0);
        auto fall = crossing(vectors.time, b, 0.5, Direction::falling, which, 0);
        std::cout << "  v(a) rises at " << show(rise) << " s, v(b) falls at " << show(fall) << " s" << std::endl;
        ASSERT_TRUE(rise && fall);
        EXPECT_NEAR(*rise, 2.75e-9, 1e-21);
        EXPECT_NEAR(*fall, 2e-9 + 2e-9 / 3, 1e-21);
        EXPECT_FALSE(crossing(vectors.time, a, 0.5, Direction::falling, which, 0));
        EXPECT_FALSE(crossing(vectors.time, b, 0.5, Direction::rising, which, 0));
    }
}

TEST(VectorsRead, ColumnsAreFoundWhateverTheCase) {
    std::string path = write_file(scratch("vectors-names"), "vectors.txt",
                                  wrdata_text({"time", "v(out)", "i(vdd)"}, {{0, 1e-9}, {0, 1}, {0, -1e-3}}));
    auto vectors = read_vectors(path);

    // Look names up in any case
    EXPECT_EQ(&vectors.column("V(OUT)"), &vectors.values[0]);
    EXPECT_EQ(&vectors.column("I(Vdd)"), &vectors.values[1]);
    EXPECT_EQ(&vectors.column("TIME"), &vectors.time);

    // Name the file and the missing vector
    try {
        vectors.column("v(in)");
        ADD_FAILURE() << "v(in) was found";
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        std::cout << "  refused: " << message << std::endl;
        EXPECT_EQ(message.rfind(path + ": ", 0), 0u) << message;
        EXPECT_NE(message.find("v(in)"), std::string::npos) << message;
    }
}

TEST(VectorsCrossing, KickBeforeTheEdge) {
    auto vectors = round_trip("vectors-kick", nanoseconds(9), {0, 0.1, 0.7, 0.2, 0.1, 0.3, 0.9, 1, 1});

    // Take the kick as the first rise and the edge as the last
    auto first = find(vectors, 0.5, Direction::rising, Which::first);
    auto last = find(vectors, 0.5, Direction::rising, Which::last);
    std::cout << "  first rise " << show(first) << " s, last rise " << show(last) << " s" << std::endl;
    ASSERT_TRUE(first && last);
    EXPECT_NEAR(*first, 1e-9 + 0.4e-9 / 0.6, 1e-21);
    EXPECT_NEAR(*last, 5e-9 + 0.2e-9 / 0.6, 1e-21);

    // Find the kick's return as the only fall
    auto fall_first = find(vectors, 0.5, Direction::falling, Which::first);
    auto fall_last = find(vectors, 0.5, Direction::falling, Which::last);
    ASSERT_TRUE(fall_first && fall_last);
    EXPECT_NEAR(*fall_first, 2.4e-9, 1e-21);
    EXPECT_EQ(*fall_first, *fall_last);
}

TEST(VectorsCrossing, LevelOnATimePoint) {
    auto vectors = round_trip("vectors-on-point", {0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9},
                              {0, 0.25, 0.5, 0.75, 1, 0.5, 0.25});

    // Give the sample's own time
    for (auto which : {Which::first, Which::last}) {
        auto rise = find(vectors, 0.5, Direction::rising, which);
        auto fall = find(vectors, 0.5, Direction::falling, which);
        std::cout << "  rise " << show(rise) << " s, fall " << show(fall) << " s" << std::endl;
        ASSERT_TRUE(rise && fall);
        EXPECT_EQ(*rise, 2e-9);
        EXPECT_EQ(*fall, 5e-9);
    }
}

TEST(VectorsCrossing, TouchAndFlatRunAsNgspice) {
    // Touch 0.5 at 2 ns and hold it for three samples from 4 ns. On a pwl of this wave ngspice 45 gave the
    // touch for rise=1 and fall=1 and the way down for fall=last. It failed rise=last whenever the hold
    // had an odd number of samples, because held samples alternate rise and fall and end on a rise with no time.
    auto vectors = round_trip("vectors-touch", nanoseconds(10), {0, 0.2, 0.5, 0.45, 0.5, 0.5, 0.5, 1, 0.5, 0.2});
    auto rise_first = find(vectors, 0.5, Direction::rising, Which::first);
    auto rise_last = find(vectors, 0.5, Direction::rising, Which::last);
    auto fall_first = find(vectors, 0.5, Direction::falling, Which::first);
    auto fall_last = find(vectors, 0.5, Direction::falling, Which::last);
    std::cout << "  rise first " << show(rise_first) << ", last " << show(rise_last) << "; fall first "
              << show(fall_first) << ", last " << show(fall_last) << std::endl;
    EXPECT_EQ(rise_first, 2e-9);
    EXPECT_FALSE(rise_last);
    EXPECT_EQ(fall_first, 2e-9);
    EXPECT_EQ(fall_last, 8e-9);
}

TEST(VectorsCrossing, LevelJustPastTheLastSample) {
    auto vectors = round_trip("vectors-past-end", {0, 1e-9, 2e-9, 3e-9}, {0, 0.4, 0.8, 0.999});
    double top = vectors.values[0].back();
    double beyond = std::nextafter(top, 2.0);

    // Find nothing just above the top
    for (auto which : {Which::first, Which::last}) {
        EXPECT_FALSE(find(vectors, beyond, Direction::rising, which));
        EXPECT_FALSE(find(vectors, beyond, Direction::falling, which));
    }

    // Find the last sample at the top itself
    auto at_top = find(vectors, top, Direction::rising, Which::last);
    std::cout << "  level " << kept::strings::shortest(beyond) << " gives none, level " << top << " gives "
              << show(at_top) << " s" << std::endl;
    EXPECT_EQ(at_top, 3e-9);
}

TEST(VectorsCrossing, CrossingBeforeTheStartIsNotCounted) {
    auto vectors = round_trip("vectors-after", nanoseconds(9), {0, 0.1, 0.7, 0.2, 0.1, 0.3, 0.9, 1, 1});
    double edge = 5e-9 + 0.2e-9 / 0.6;

    // Skip the kick
    auto first = find(vectors, 0.5, Direction::rising, Which::first, 3e-9);
    std::cout << "  first rise from 3 ns " << show(first) << " s" << std::endl;
    ASSERT_TRUE(first);
    EXPECT_NEAR(*first, edge, 1e-21);
    EXPECT_FALSE(find(vectors, 0.5, Direction::falling, Which::first, 3e-9));
    EXPECT_FALSE(find(vectors, 0.5, Direction::falling, Which::last, 3e-9));

    // Find nothing after the edge
    EXPECT_FALSE(find(vectors, 0.5, Direction::rising, Which::first, 6.5e-9));
    EXPECT_FALSE(find(vectors, 0.5, Direction::rising, Which::last, 6.5e-9));
}

TEST(VectorsCrossing, StartTimeDropsSamplesAsNgspiceTd) {
    // ngspice 45 with td drops every sample before td and sets the side from the second sample kept, so
    // the interval that td falls in never counts and a rise between the first two samples kept counts
    // for rise=1 alone
    auto vectors = round_trip("vectors-td", nanoseconds(9), {0, 0.1, 0.7, 0.2, 0.1, 0.3, 0.9, 1, 1});
    double edge = 5e-9 + 0.2e-9 / 0.6;

    // Lose the edge when the start falls inside its interval
    auto inside_first = find(vectors, 0.5, Direction::rising, Which::first, 5.2e-9);
    auto inside_last = find(vectors, 0.5, Direction::rising, Which::last, 5.2e-9);
    std::cout << "  from 5.2 ns: first " << show(inside_first) << ", last " << show(inside_last) << std::endl;
    EXPECT_FALSE(inside_first);
    EXPECT_FALSE(inside_last);

    // Keep the edge for the first rise alone when it follows the first sample kept
    auto on_first = find(vectors, 0.5, Direction::rising, Which::first, 5e-9);
    auto on_last = find(vectors, 0.5, Direction::rising, Which::last, 5e-9);
    std::cout << "  from 5 ns: first " << show(on_first) << ", last " << show(on_last) << std::endl;
    ASSERT_TRUE(on_first);
    EXPECT_NEAR(*on_first, edge, 1e-21);
    EXPECT_FALSE(on_last);

    // Count the edge both ways once a sample more is kept ahead of it
    auto ahead = find(vectors, 0.5, Direction::rising, Which::last, 4e-9);
    ASSERT_TRUE(ahead);
    EXPECT_NEAR(*ahead, edge, 1e-21);
}

TEST(VectorsCrossing, UnequalStepsInterpolateLinearly) {
    // Repeat 1.1 ns as ngspice does at a breakpoint
    auto vectors = round_trip("vectors-unequal", {0, 0.3e-9, 1.1e-9, 1.1e-9, 4.6e-9}, {0, 0.05, 0.15, 0.15, 0.85});
    ASSERT_EQ(vectors.time.size(), 5u);

    // By hand: 0.4 lies (0.4 - 0.15) / (0.85 - 0.15) = 5/14 of the way from 1.1 ns to 4.6 ns, or 1.25 ns on
    auto rise = find(vectors, 0.4, Direction::rising, Which::last);
    std::cout << "  0.4 reached at " << show(rise) << " s, by hand 2.35e-09 s" << std::endl;
    ASSERT_TRUE(rise);
    EXPECT_NEAR(*rise, 2.35e-9, 1e-21);
}

TEST(VectorsCrossing, RefusesBadArguments) {
    std::vector<double> time = {0, 1e-9, 2e-9}, values = {0, 0.5, 1};
    const double infinity = std::numeric_limits<double>::infinity();
    EXPECT_THROW(crossing(time, {0, 1}, 0.5, Direction::rising, Which::last, 0), std::invalid_argument);
    EXPECT_THROW(crossing({0}, {0}, 0.5, Direction::rising, Which::last, 0), std::invalid_argument);
    EXPECT_THROW(crossing(time, values, std::nan(""), Direction::rising, Which::last, 0), std::invalid_argument);
    EXPECT_THROW(crossing(time, values, infinity, Direction::rising, Which::last, 0), std::invalid_argument);
    EXPECT_THROW(crossing(time, values, 0.5, Direction::rising, Which::last, std::nan("")), std::invalid_argument);
}

TEST(VectorsRead, BadFilesNameThePathAndLine) {
    fs::path folder = scratch("vectors-bad");
    const std::string header = " time            v(a)           \n";
    const std::string good = " 0.00000000e+00  0.00000000e+00 \n 1.00000000e-09  5.00000000e-01 \n";

    // Garbled numbers
    expect_failure(write_file(folder, "garbled.txt", header + good + " 2.00000000e-09  1.0e-1x \n"), 4);
    expect_failure(write_file(folder, "nan.txt", header + " 0.00000000e+00  nan \n"), 2);
    expect_failure(write_file(folder, "hex.txt", header + " 0x1p-30  0.00000000e+00 \n"), 2);
    expect_failure(write_file(folder, "huge.txt", header + good + " 2.00000000e-09  1.0e+400 \n"), 4);

    // Rows of the wrong length, or cut short
    expect_failure(write_file(folder, "short-row.txt", header + good + " 2.00000000e-09 \n"), 4);
    expect_failure(write_file(folder, "long-row.txt", header + " 0.00000000e+00  0.0e+00  0.0e+00 \n"), 2);
    expect_failure(write_file(folder, "blank-row.txt", header + good + "\n" + good), 4);
    expect_failure(write_file(folder, "cut-in-row.txt", header + good + " 2.00000000e-09"), 4);
    expect_failure(write_file(folder, "cut-in-number.txt", header + good + " 2.00000000e-09  1.000"), 4);

    // Missing, empty or headless files
    expect_failure((folder / "missing.txt").string(), 1);
    expect_failure(write_file(folder, "empty.txt", ""), 1);
    expect_failure(write_file(folder, "no-names.txt", good), 1);
    expect_failure(write_file(folder, "wrong-header.txt", " index           v(a)           \n" + good), 1);
    expect_failure(write_file(folder, "header-only.txt", header), 2);

    // Time that goes back
    expect_failure(write_file(folder, "backwards.txt", header + good + " 0.50000000e-09  1.00000000e+00 \n"), 4);

    // Equal times are kept
    std::string again = good.substr(good.find('\n') + 1);
    auto repeated = read_vectors(write_file(folder, "repeated.txt", header + good + again));
    EXPECT_EQ(repeated.time.size(), 3u);
}

TEST(VectorsNgspice, FinderAgreesWithMeasOnAnRcDeck) {
    struct Measure {
        std::string node;
        double level;
        Direction direction;
        Which which;
        double after;
    };

    // Measure v(out) behind 100 ohm and 1 pF, its source v(in), and v(hold), which touches 0.5 and then
    // holds there. Start at 0, just before v(in) ramps into its hold at 0.5, inside that hold, and at 5.5 ns,
    // inside the hold of v(hold).
    std::vector<Measure> measures;
    for (const auto& [node, levels] : std::vector<std::pair<std::string, std::vector<double>>>{
             {"in", {0.25, 0.5}}, {"out", {0.2, 0.5, 0.8}}, {"hold", {0.5}}})
        for (double level : levels)
            for (auto direction : {Direction::rising, Direction::falling})
                for (auto which : {Which::first, Which::last})
                    for (double after : {0.0, 2.02e-9, 2.6e-9, 5.5e-9})
                        measures.push_back({node, level, direction, which, after});

    // Write the deck. Keep every crossing under 10 ns, because meas keeps 7 digits of its result. Write the
    // vectors in 17 digits, because at the 11 of the project's numdgt a sample just below the level reads
    // back as on it, and the crossing moves by a sample.
    std::ostringstream deck;
    deck << "* KEPT vectors test: RC behind a pwl with a kick and a hold at mid rail, and a wave held on the level\n"
            "vin in 0 pwl(0 0 0.5n 0 0.55n 1 0.9n 1 0.95n 0 2n 0 2.05n 0.5 3n 0.5 3.05n 1 5n 1 5.1n 0 6.5n 0 "
            "6.55n 1 8n 1)\n"
            "r1 in out 100\n"
            "c1 out 0 1p\n"
            "vhold hold 0 pwl(0 0 1n 0.2 2n 0.5 3n 0.45 4n 0.5 6n 0.5 7n 1 8n 0.5 9n 0.2)\n"
            "rhold hold 0 1k\n"
            ".control\n"
            "tran 1p 9n 0 10p\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "set numdgt=16\n"
            "wrdata vectors.txt v(in) v(out) v(hold)\n";
    for (std::size_t index = 0; index < measures.size(); ++index) {
        const auto& measure = measures[index];
        std::string name = "m" + std::to_string(index);
        deck << "meas tran " << name << " when v(" << measure.node << ")=" << measure.level << " "
             << (measure.direction == Direction::rising ? "rise=" : "fall=")
             << (measure.which == Which::first ? "1" : "last");
        if (measure.after > 0) deck << " td=" << kept::strings::shortest(measure.after);
        deck << "\nprint " << name << "\n";
    }
    deck << "quit\n.endc\n.end\n";

    // Run ngspice on one thread in the test's own folder
    fs::path folder = scratch("vectors-ngspice");
    std::ofstream(folder / "deck.sp") << deck.str();
    std::ofstream(folder / ".spiceinit") << kept::spice::spiceinit_text;
    std::cout << "  running ngspice on " << measures.size() << " measures in " << folder.string() << std::endl;
    auto run = kept::test::run_shell("cd '" + folder.string() + "' && HOME='" + folder.string() +
                                     "' OMP_NUM_THREADS=1 ngspice -b deck.sp");
    ASSERT_EQ(run.status, 0) << run.output;

    // Collect the printed measures, where a failed one prints no value
    std::map<std::string, double> printed;
    std::regex result(R"(^\s*(m\d+)\s*=\s*(\S+)\s*$)");
    std::istringstream log(run.output);
    for (std::string line; std::getline(log, line);) {
        std::smatch match;
        double value = 0;
        if (std::regex_match(line, match, result) && kept::strings::parse_number(match[2], value))
            printed[match[1]] = value;
    }

    // Hold every crossing to its measure
    auto vectors = read_vectors((folder / "vectors.txt").string());
    std::cout << "  read " << vectors.time.size() << " time points, " << printed.size() << " measures found"
              << std::endl;
    const double step = 1e-12;
    const double tolerance = std::max(1e-15, 1e-6 * step);
    std::size_t agreed = 0, failed = 0;
    for (std::size_t index = 0; index < measures.size(); ++index) {
        const auto& measure = measures[index];
        std::string name = "m" + std::to_string(index);
        auto found = crossing(vectors.time, vectors.column("v(" + measure.node + ")"), measure.level,
                              measure.direction, measure.which, measure.after);
        auto meas = printed.find(name);
        std::ostringstream line;
        line << "  " << name << " v(" << measure.node << ") " << measure.level << " "
             << (measure.direction == Direction::rising ? "rise" : "fall") << " "
             << (measure.which == Which::first ? "first" : "last") << " td " << measure.after << ": meas "
             << (meas == printed.end() ? std::string("failed") : kept::strings::shortest(meas->second))
             << ", finder " << show(found);
        std::cout << line.str() << std::endl;
        if (meas == printed.end()) {
            EXPECT_FALSE(found) << line.str();
            ++failed;
            continue;
        }
        ASSERT_TRUE(found) << line.str();
        EXPECT_NEAR(*found, meas->second, tolerance) << line.str();
        ++agreed;
    }
    std::cout << "  " << agreed << " crossings agree with meas, " << failed << " failed in both" << std::endl;
    EXPECT_GT(agreed, measures.size() / 2);
    EXPECT_GT(failed, 0u);
}
