// Side-state groups of the written library against a deck of the test's own
#include "kit/paths.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace {

using kept::test::read_text;
using kept::test::source;

void replace(std::string& text, const std::string& field, const std::string& value) {
    for (auto at = text.find(field); at != std::string::npos; at = text.find(field, at + value.size()))
        text.replace(at, field.size(), value);
}

const kept::liberty::TimingArc& group(const kept::liberty::Cell& cell, const std::string& related,
                                      const std::string& when) {
    for (const auto& pin : cell.pins)
        for (const auto& arc : pin.timing)
            if (arc.related_pin == related && arc.when == when) return arc;
    throw std::runtime_error(cell.name + " has no group of " + related + " when " + when);
}

}  // namespace

// a22o_1 A1 falling at one grid point: B1 = 1, B2 = 0 is the slow state, B1 = B2 = 0 the fast one
TEST(SideStates, A22oA1FallingMatchesADeckOfItsOwn) {
    auto library = kept::liberty::read_library_file(source("lib/kept_hd__tt_025C_1v80.lib"));
    const kept::liberty::Cell* cell = nullptr;
    for (const auto& entry : library.cells)
        if (entry.name == "sky130_fd_sc_hd__a22o_1") cell = &entry;
    ASSERT_NE(cell, nullptr) << "the committed library has no a22o_1";

    // The ramp below is 20% to 80% over 0.6 of the full swing
    ASSERT_EQ(library.header.slew_lower_threshold_pct_fall, 20);
    ASSERT_EQ(library.header.slew_upper_threshold_pct_fall, 80);
    ASSERT_EQ(library.header.slew_derate_from_library, 1);
    ASSERT_EQ(library.header.input_threshold_pct_fall, 50);
    ASSERT_EQ(library.header.output_threshold_pct_fall, 50);

    const auto& slow = group(*cell, "A1", "A2&B1&!B2").cell_fall;
    const auto& fast = group(*cell, "A1", "A2&!B1&!B2").cell_fall;
    const std::size_t row = 3, column = 4;
    ASSERT_GT(slow.index_1.size(), row);
    ASSERT_GT(slow.index_2.size(), column);
    ASSERT_EQ(slow.index_1, fast.index_1);
    ASSERT_EQ(slow.index_2, fast.index_2);
    double transition = slow.index_1[row];
    double load = slow.index_2[column];
    double ramp = transition / 0.6;

    // Fill the deck and run it
    auto kit = kept::kit::locate(std::getenv("PDK_ROOT"));
    auto folder = kept::test::scratch("side-states");
    std::string deck = read_text(source("tests/cases/spice/a22o_1_side_states.sp"));
    ASSERT_FALSE(deck.empty());
    char number[32];
    replace(deck, "@MODELS@", kit.model_library());
    replace(deck, "@NETLIST@", kit.spice_netlist());
    std::snprintf(number, sizeof number, "%.9g", ramp);
    replace(deck, "@RAMP@", number);
    std::snprintf(number, sizeof number, "%.9g", load);
    replace(deck, "@LOAD@", number);
    std::snprintf(number, sizeof number, "%.9g", 100e-12 + ramp + 2e-9);
    replace(deck, "@STOP@", number);
    std::ofstream(folder / "deck.sp") << deck;
    std::cout << "  running ngspice at " << transition * 1e12 << " ps and " << load * 1e15 << " fF" << std::endl;
    std::string command = "cd '" + folder.string() + "' && HOME='" + folder.string() +
                          "' OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << read_text((folder / "ngspice.log").string());

    std::map<std::string, double> delays;
    std::string log = read_text((folder / "ngspice.log").string());
    std::regex line(R"((delay_\w+)\s*=\s*([-+0-9.eE]+))");
    for (auto match = std::sregex_iterator(log.begin(), log.end(), line); match != std::sregex_iterator(); ++match)
        delays[(*match)[1]] = std::stod((*match)[2]);
    ASSERT_EQ(delays.count("delay_b1high"), 1u) << log;
    ASSERT_EQ(delays.count("delay_blow"), 1u) << log;

    // Each group must give its own state's delay
    double table_slow = slow.at(row, column), table_fast = fast.at(row, column);
    std::cout << "  B1=1 B2=0: deck " << delays["delay_b1high"] * 1e12 << " ps, library " << table_slow * 1e12
              << " ps; B1=B2=0: deck " << delays["delay_blow"] * 1e12 << " ps, library " << table_fast * 1e12 << " ps"
              << std::endl;
    EXPECT_NEAR(table_slow, delays["delay_b1high"], 0.01 * delays["delay_b1high"]);
    EXPECT_NEAR(table_fast, delays["delay_blow"], 0.01 * delays["delay_blow"]);
    EXPECT_GT(delays["delay_b1high"], 1.05 * delays["delay_blow"]);
}
