// Kit reader tests
#include <gtest/gtest.h>
#include "support.hpp"

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include <unistd.h>

#include "kit/corner.hpp"
#include "kit/expression.hpp"
#include "kit/lef.hpp"
#include "kit/netlist.hpp"
#include "kit/paths.hpp"
#include "kit/sensitize.hpp"
#include "kit/verilog.hpp"

namespace kit = kept::kit;

namespace {

using Values = std::map<std::string, bool>;

const std::string cases = std::string(kept::test::source_dir) + "/tests/cases/kit/";

// Fail, never skip, when the call does not throw an error naming the text
template <typename Call>
void expect_error(Call call, const std::string& named)
{
    try {
        call();
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find(named), std::string::npos)
            << "error '" << error.what() << "' does not mention '" << named << "'";
        return;
    }
    ADD_FAILURE() << "no error raised; expected one mentioning '" << named << "'";
}

Values row_values(const std::vector<std::string>& pins, std::size_t row)
{
    Values values;
    for (std::size_t i = 0; i < pins.size(); ++i)
        values[pins[i]] = ((row >> (pins.size() - 1 - i)) & 1) != 0;
    return values;
}

// Fixture for tests that need the installed kit
class KitInstalled : public ::testing::Test {
protected:
    void SetUp() override
    {
        const char* root = std::getenv("PDK_ROOT");
        ASSERT_NE(root, nullptr) << "PDK_ROOT is not set; these tests need the sky130A kit under it";
        ASSERT_NO_THROW(kit_ = kit::locate(root)) << "kit under PDK_ROOT=" << root << " is incomplete";
    }

    // Read each cell once for the whole run
    const kit::CellView& cell(const std::string& short_name)
    {
        static std::map<std::string, kit::CellView> views;
        auto found = views.find(short_name);
        if (found == views.end()) {
            std::cout << "[ kit      ] reading " << short_name << " from the kit Verilog" << std::endl;
            found = views.emplace(short_name, kit::read_cell(kit_.verilog(), kit_.primitives(),
                                                             kit::full_name(short_name)))
                        .first;
        }
        return found->second;
    }

    // Compare an output's function with an expectation over every input row
    void check_function(const std::string& short_name, const std::vector<std::string>& inputs,
                        const std::string& output, const std::function<bool(const Values&)>& expected)
    {
        const kit::CellView& view = cell(short_name);
        EXPECT_EQ(view.name, kit::full_name(short_name));
        ASSERT_EQ(view.inputs, inputs);
        ASSERT_EQ(view.outputs, std::vector<std::string>{output});
        ASSERT_EQ(view.functions.count(output), 1u);

        const std::string& text = view.functions.at(output);
        std::cout << "[ kit      ] " << short_name << ": " << output << " = " << text << std::endl;
        kit::Expression function = kit::parse_expression(text);
        for (std::size_t row = 0; row < (std::size_t{1} << inputs.size()); ++row) {
            Values values = row_values(inputs, row);
            EXPECT_EQ(function.evaluate(values), expected(values)) << short_name << " row " << row;
        }
    }

    kit::Kit kit_;
};

class KitPaths : public KitInstalled {};
class KitLef : public KitInstalled {};
class KitNetlist : public KitInstalled {};
class KitFunction : public KitInstalled {};
class KitSensitize : public KitInstalled {};

const kit::ArcStates& find_arc(const std::vector<kit::ArcStates>& arcs, const std::string& input,
                               const std::string& output)
{
    for (const auto& arc : arcs)
        if (arc.input == input && arc.output == output)
            return arc;
    throw std::runtime_error("no arc " + input + " -> " + output);
}

}  // namespace

// Corner names

TEST(KitCorner, ParsesTypical)
{
    kit::Corner corner = kit::parse_corner("tt_025C_1v80");
    EXPECT_EQ(corner.name, "tt_025C_1v80");
    EXPECT_EQ(corner.process, "tt");
    EXPECT_DOUBLE_EQ(corner.temperature, 25.0);
    EXPECT_DOUBLE_EQ(corner.voltage, 1.8);
}

TEST(KitCorner, ParsesColdSlow)
{
    kit::Corner corner = kit::parse_corner("ss_n40C_1v60");
    EXPECT_EQ(corner.process, "ss");
    EXPECT_DOUBLE_EQ(corner.temperature, -40.0);
    EXPECT_DOUBLE_EQ(corner.voltage, 1.6);
}

TEST(KitCorner, ParsesHotFast)
{
    kit::Corner corner = kit::parse_corner("ff_100C_1v95");
    EXPECT_EQ(corner.process, "ff");
    EXPECT_DOUBLE_EQ(corner.temperature, 100.0);
    EXPECT_DOUBLE_EQ(corner.voltage, 1.95);
}

TEST(KitCorner, MalformedNamesThrow)
{
    for (const std::string name : {"", "typical", "tt_25C", "tt_025C_1.80", "tt_025_1v80", "xx_025C_1v80",
                                   "tt_025C_1v80_ccsnoise", "TT_025C_1V80"}) {
        SCOPED_TRACE(name);
        expect_error([&] { kit::parse_corner(name); }, "'" + name + "'");
    }
}

// Kit paths

TEST_F(KitPaths, LocatesEveryFile)
{
    EXPECT_EQ(kit_.library, "sky130_fd_sc_hd");
    EXPECT_EQ(std::filesystem::path(kit_.root).filename(), "sky130A");
    for (const auto& path : {kit_.spice_netlist(), kit_.model_library(), kit_.lef(), kit_.verilog(),
                             kit_.primitives()})
        EXPECT_TRUE(std::filesystem::is_regular_file(path)) << path;

    std::string liberty = kit_.liberty(kit::parse_corner("tt_025C_1v80"));
    EXPECT_EQ(std::filesystem::path(liberty).filename(), "sky130_fd_sc_hd__tt_025C_1v80.lib");
    EXPECT_EQ(kit_.model_library(), kit_.root + "/libs.tech/combined/sky130.lib.spice");
}

TEST_F(KitPaths, CornerWithoutLibertyThrows)
{
    expect_error([&] { kit_.liberty(kit::parse_corner("tt_150C_1v80")); }, "tt_150C_1v80");
}

TEST_F(KitPaths, WrongKitNameThrows)
{
    expect_error([] { kit::locate(std::getenv("PDK_ROOT"), "nokit"); }, "nokit");
}

TEST(KitLocate, UnsetRootThrows)
{
    expect_error([] { kit::locate(nullptr); }, "PDK_ROOT");
    expect_error([] { kit::locate(""); }, "PDK_ROOT");
}

TEST(KitLocate, IncompleteKitThrows)
{
    auto root = std::filesystem::temp_directory_path() / ("kept-kit-" + std::to_string(::getpid()));
    std::filesystem::create_directories(root / "sky130A/libs.ref/sky130_fd_sc_hd/lib");
    expect_error([&] { kit::locate(root.c_str()); }, "sky130_fd_sc_hd.spice");
    std::filesystem::remove_all(root);
}

TEST(KitLocate, FullNames)
{
    EXPECT_EQ(kit::full_name("inv_1"), "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(kit::full_name("sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd__inv_1");
    expect_error([] { kit::full_name(""); }, "empty");
}

// LEF areas

TEST_F(KitLef, AreasFromSize)
{
    // SIZE 1.380 BY 2.720 and SIZE 5.520 BY 2.720 in the kit LEF
    EXPECT_NEAR(kit::cell_area(kit_.lef(), "sky130_fd_sc_hd__inv_1"), 1.38 * 2.72, 1e-9);
    EXPECT_NEAR(kit::cell_area(kit_.lef(), "sky130_fd_sc_hd__buf_8"), 5.52 * 2.72, 1e-9);
    EXPECT_NEAR(kit::cell_area(kit_.lef(), "sky130_fd_sc_hd__inv_1"), 3.7536, 1e-9);
}

TEST_F(KitLef, MissingCellThrows)
{
    expect_error([&] { kit::cell_area(kit_.lef(), "sky130_fd_sc_hd__nocell_1"); }, "sky130_fd_sc_hd__nocell_1");
}

TEST(KitLefCases, SizeProblemsThrow)
{
    EXPECT_NEAR(kit::cell_area(cases + "cells.lef", "kit_sized"), 0.46 * 2.72, 1e-9);
    expect_error([] { kit::cell_area(cases + "cells.lef", "kit_nosize"); }, "kit_nosize");
    expect_error([] { kit::cell_area(cases + "cells.lef", "kit_nosize"); }, "cells.lef");
    expect_error([] { kit::cell_area(cases + "cells.lef", "kit_badsize"); }, "kit_badsize");
    expect_error([] { kit::cell_area(cases + "absent.lef", "kit_sized"); }, "absent.lef");
}

// SPICE ports

TEST_F(KitNetlist, PortsInOrder)
{
    using Ports = std::vector<std::string>;
    EXPECT_EQ(kit::subckt_ports(kit_.spice_netlist(), "sky130_fd_sc_hd__inv_1"),
              (Ports{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(kit::subckt_ports(kit_.spice_netlist(), "sky130_fd_sc_hd__a22o_1"),
              (Ports{"A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "X"}));
}

TEST_F(KitNetlist, MissingCellThrows)
{
    expect_error([&] { kit::subckt_ports(kit_.spice_netlist(), "sky130_fd_sc_hd__nocell_1"); },
                 "sky130_fd_sc_hd__nocell_1");
}

TEST(KitNetlistCases, ContinuationLines)
{
    using Ports = std::vector<std::string>;
    EXPECT_EQ(kit::subckt_ports(cases + "cells.spice", "kit_wrapped"), (Ports{"A", "B", "VGND", "VPWR", "Y"}));
    EXPECT_EQ(kit::subckt_ports(cases + "cells.spice", "kit_plain"), (Ports{"A", "Y"}));
}

// Expressions

TEST(KitExpression, Precedence)
{
    EXPECT_EQ(kit::parse_expression("A|B&C").text(), "(A|(B&C))");
    EXPECT_EQ(kit::parse_expression("A&B|C").text(), "((A&B)|C)");
    EXPECT_EQ(kit::parse_expression("A|B^C").text(), "(A|(B^C))");
    EXPECT_EQ(kit::parse_expression("A^B&C").text(), "(A^(B&C))");
    EXPECT_EQ(kit::parse_expression("!A&B").text(), "(!A&B)");
    EXPECT_EQ(kit::parse_expression("!(A&B)").text(), "!(A&B)");
    EXPECT_EQ(kit::parse_expression("A*B+C").text(), "((A&B)|C)");
    EXPECT_EQ(kit::parse_expression(" ( A1 & A2 ) | ( B1 & B2 ) ").text(), "((A1&A2)|(B1&B2))");
    EXPECT_EQ(kit::parse_expression("A&1|0").text(), "((A&1)|0)");

    // A|B&C differs from (A|B)&C at A=1, B=0, C=0
    EXPECT_TRUE(kit::parse_expression("A|B&C").evaluate({{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_FALSE(kit::parse_expression("(A|B)&C").evaluate({{"A", true}, {"B", false}, {"C", false}}));
}

TEST(KitExpression, PostfixNot)
{
    EXPECT_EQ(kit::parse_expression("A'").text(), "!A");
    EXPECT_EQ(kit::parse_expression("A'&B").text(), "(!A&B)");
    EXPECT_EQ(kit::parse_expression("(A+B)'").text(), "!(A|B)");
    EXPECT_EQ(kit::parse_expression("A''").text(), "!(!A)");
    EXPECT_TRUE(kit::parse_expression("A'").evaluate({{"A", false}}));
    EXPECT_TRUE(kit::parse_expression("!A''").evaluate({{"A", false}}));
}

TEST(KitExpression, TruthTablesAndPins)
{
    kit::Expression parity = kit::parse_expression("A^B^C");
    EXPECT_EQ(kit::truth_table(parity, {"A", "B", "C"}),
              (std::vector<bool>{false, true, true, false, true, false, false, true}));
    EXPECT_EQ(kit::parse_expression("B&A|B'&C").pins(), (std::vector<std::string>{"B", "A", "C"}));
    EXPECT_TRUE(kit::parse_expression("1").pins().empty());
}

TEST(KitExpression, TextReadsBack)
{
    for (const std::string text : {"A|B&C", "!(A^B)'", "A'*B'+C", "!!A", "(A)", "D[3]&!D[0]"}) {
        SCOPED_TRACE(text);
        kit::Expression first = kit::parse_expression(text);
        kit::Expression again = kit::parse_expression(first.text());
        EXPECT_EQ(again.text(), first.text());
        auto pins = first.pins();
        EXPECT_EQ(kit::truth_table(again, pins), kit::truth_table(first, pins));
    }
}

TEST(KitExpression, SumOfProducts)
{
    std::vector<std::string> pins{"S", "A0", "A1"};
    auto table = kit::truth_table(kit::parse_expression("S&A1|!S&A0"), pins);
    kit::Expression products = kit::sum_of_products(pins, table);
    EXPECT_EQ(products.text(), "((S&A1)|(!S&A0))");
    EXPECT_EQ(kit::sum_of_products({"A"}, {false, false}).text(), "0");
    EXPECT_EQ(kit::sum_of_products({"A"}, {true, true}).text(), "1");
    expect_error([] { kit::sum_of_products({"A", "B"}, {true, false}); }, "rows");
}

TEST(KitExpression, GarbledThrows)
{
    for (const std::string text : {"", "A&", "&A", "(A|B", "A|B)", "A B", "A|&B", "A&&B", "2", "A#B", "()",
                                   "!", "'A", "A[]"}) {
        SCOPED_TRACE(text);
        expect_error([&] { kit::parse_expression(text); }, "garbled expression");
    }
}

TEST(KitExpression, MissingPinThrows)
{
    kit::Expression function = kit::parse_expression("A&B");
    expect_error([&] { function.evaluate({{"A", true}}); }, "pin B");
    expect_error([&] { function.evaluate({{"A", false}}); }, "pin B");
}

// Cell functions from the kit Verilog

TEST_F(KitFunction, Inv1)
{
    check_function("inv_1", {"A"}, "Y", [](const Values& v) { return !v.at("A"); });
}

TEST_F(KitFunction, Nor2_2)
{
    check_function("nor2_2", {"A", "B"}, "Y", [](const Values& v) { return !(v.at("A") || v.at("B")); });
}

TEST_F(KitFunction, A22o1)
{
    check_function("a22o_1", {"A1", "A2", "B1", "B2"}, "X", [](const Values& v) {
        return (v.at("A1") && v.at("A2")) || (v.at("B1") && v.at("B2"));
    });
}

TEST_F(KitFunction, Mux2_4)
{
    check_function("mux2_4", {"A0", "A1", "S"}, "X",
                   [](const Values& v) { return v.at("S") ? v.at("A1") : v.at("A0"); });
}

TEST_F(KitFunction, Clkbuf4)
{
    check_function("clkbuf_4", {"A"}, "X", [](const Values& v) { return v.at("A"); });
}

TEST_F(KitFunction, Buf8)
{
    check_function("buf_8", {"A"}, "X", [](const Values& v) { return v.at("A"); });
}

TEST_F(KitFunction, MissingCellThrows)
{
    expect_error([&] { kit::read_cell(kit_.verilog(), kit_.primitives(), "sky130_fd_sc_hd__nocell_1"); },
                 "sky130_fd_sc_hd__nocell_1");
}

TEST_F(KitFunction, SequentialCellThrows)
{
    expect_error([&] { kit::read_cell(kit_.verilog(), kit_.primitives(), "sky130_fd_sc_hd__dfxtp_1"); },
                 "sequential");
}

TEST(KitFunctionCases, PicksModelWithoutPowerPins)
{
    kit::CellView view = kit::read_cell(cases + "cells.v", cases + "primitives.v", "kit_and2");
    EXPECT_EQ(view.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(view.outputs, (std::vector<std::string>{"X"}));
    EXPECT_EQ(view.functions.at("X"), "(A&B)");
}

TEST(KitFunctionCases, UdpWithDontCareRows)
{
    kit::CellView view = kit::read_cell(cases + "cells.v", cases + "primitives.v", "kit_majority");
    EXPECT_EQ(view.functions.at("X"), "((A&B)|(A&C)|(B&C))");
}

TEST(KitFunctionCases, BrokenModelsThrow)
{
    const std::map<std::string, std::string> problems = {
        {"kit_dangling", "floating"},  {"kit_unused", "spare"},  {"kit_unknown", "mystery_gate"},
        {"kit_latch", "sequential"},   {"kit_loop", "loop"},     {"kit_gap", "no row"},
        {"kit_absent", "kit_absent"},
    };
    for (const auto& [cell, named] : problems) {
        SCOPED_TRACE(cell);
        std::cout << "[ kit      ] expecting " << cell << " to fail naming " << named << std::endl;
        expect_error([&] { kit::read_cell(cases + "cells.v", cases + "primitives.v", cell); }, named);
    }
}

// Side states

TEST_F(KitSensitize, Inverter)
{
    auto arcs = kit::sensitize(cell("inv_1"));
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].input, "A");
    EXPECT_EQ(arcs[0].output, "Y");
    EXPECT_EQ(arcs[0].sense, "negative_unate");
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_TRUE(arcs[0].states[0].values.empty());
    EXPECT_EQ(kit::when_text(arcs[0].states[0]), "");
    EXPECT_EQ(kit::sdf_cond_text(arcs[0].states[0]), "");
}

TEST_F(KitSensitize, A22oA1)
{
    auto arcs = kit::sensitize(cell("a22o_1"));
    EXPECT_EQ(arcs.size(), 4u);
    const auto& arc = find_arc(arcs, "A1", "X");
    EXPECT_EQ(arc.sense, "positive_unate");
    ASSERT_EQ(arc.states.size(), 3u);
    EXPECT_EQ(arc.states[0].values, (Values{{"A2", true}, {"B1", false}, {"B2", false}}));
    EXPECT_EQ(arc.states[1].values, (Values{{"A2", true}, {"B1", false}, {"B2", true}}));
    EXPECT_EQ(arc.states[2].values, (Values{{"A2", true}, {"B1", true}, {"B2", false}}));

    // B1 = B2 = 1 holds X high, so it is no side state of A1
    const char* when[] = {"A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"};
    for (std::size_t index = 0; index < 3; ++index) {
        EXPECT_EQ(kit::when_text(arc.states[index]), when[index]);
        EXPECT_EQ(kit::sdf_cond_text(arc.states[index]), when[index]);
    }
}

TEST_F(KitSensitize, Mux2Select)
{
    auto arcs = kit::sensitize(cell("mux2_4"));
    EXPECT_EQ(arcs.size(), 3u);
    const auto& arc = find_arc(arcs, "S", "X");
    EXPECT_EQ(arc.sense, "non_unate");
    ASSERT_EQ(arc.states.size(), 2u);
    EXPECT_EQ(arc.states[0].values, (Values{{"A0", false}, {"A1", true}}));
    EXPECT_EQ(arc.states[1].values, (Values{{"A0", true}, {"A1", false}}));
    EXPECT_EQ(kit::when_text(arc.states[0]), "!A0&A1");
    EXPECT_EQ(kit::when_text(arc.states[1]), "A0&!A1");
    EXPECT_EQ(kit::sdf_cond_text(arc.states[0]), "!A0&A1");
    EXPECT_EQ(kit::sdf_cond_text(arc.states[1]), "A0&!A1");
    EXPECT_EQ(find_arc(arcs, "A0", "X").sense, "positive_unate");

    // A0 and A1 pass through only while S selects them
    const auto& a0 = find_arc(arcs, "A0", "X");
    ASSERT_EQ(a0.states.size(), 2u);
    EXPECT_EQ(kit::when_text(a0.states[0]), "!A1&!S");
    EXPECT_EQ(kit::when_text(a0.states[1]), "A1&!S");
}

TEST_F(KitSensitize, Nor2A)
{
    auto arcs = kit::sensitize(cell("nor2_2"));
    const auto& arc = find_arc(arcs, "A", "Y");
    EXPECT_EQ(arc.sense, "negative_unate");
    ASSERT_EQ(arc.states.size(), 1u);
    EXPECT_EQ(arc.states[0].values, (Values{{"B", false}}));
}

TEST(KitSensitizeCases, IndependentInputHasNoArc)
{
    kit::CellView view{"kit_passthrough", {"A", "B"}, {"X"}, {{"X", "A"}}};
    auto arcs = kit::sensitize(view);
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].input, "A");
    ASSERT_EQ(arcs[0].states.size(), 2u);
}

TEST(KitSensitizeCases, ConditionText)
{
    kit::SideState state{{{"B1", false}, {"B2", true}}, {}};
    EXPECT_EQ(kit::when_text(state), "!B1&B2");
    EXPECT_EQ(kit::sdf_cond_text(state), "!B1&B2");

    state.order = {"B2", "B1"};
    EXPECT_EQ(kit::when_text(state), "B2&!B1");

    state.order = {"B2"};
    expect_error([&] { kit::when_text(state); }, "order");
}
