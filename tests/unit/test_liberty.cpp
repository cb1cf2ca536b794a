// Liberty module tests
#include <gtest/gtest.h>
#include "support.hpp"

#include <cmath>
#include <cstdlib>
#include <stdexcept>
#include <string>

#include "liberty/header.hpp"
#include "liberty/model.hpp"
#include "liberty/parser.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"

using namespace kept::liberty;

namespace {

const std::string cases = std::string(kept::test::source_dir) + "/tests/cases/liberty/";

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Check that text fails to parse at the given line
void expect_parse_error(const std::string& text, int line, const std::string& part)
{
    try {
        parse(text, "broken.lib");
        ADD_FAILURE() << "no ParseError for a text that should fail at line " << line;
    } catch (const ParseError& error) {
        EXPECT_EQ(error.source, "broken.lib");
        EXPECT_EQ(error.line, line) << error.what();
        std::string prefix = "broken.lib:" + std::to_string(line) + ": ";
        EXPECT_EQ(std::string(error.what()).rfind(prefix, 0), 0u) << error.what();
        EXPECT_TRUE(contains(error.what(), part)) << error.what();
    }
}

// Return the message that reading a library throws
std::string read_error(const std::string& text)
{
    try {
        read_library(parse(text, "case.lib"), "case.lib");
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

// Build a header with every required attribute but the omitted one
std::string header_text(const std::string& omit = "")
{
    const char* lines[][2] = {
        {"time_unit", "  time_unit : \"1ns\";\n"},
        {"capacitive_load_unit", "  capacitive_load_unit (1, \"pf\");\n"},
        {"nom_process", "  nom_process : 1;\n"},
        {"nom_temperature", "  nom_temperature : 25;\n"},
        {"nom_voltage", "  nom_voltage : 1.8;\n"},
        {"input_threshold_pct_rise", "  input_threshold_pct_rise : 50;\n"},
        {"input_threshold_pct_fall", "  input_threshold_pct_fall : 50;\n"},
        {"output_threshold_pct_rise", "  output_threshold_pct_rise : 50;\n"},
        {"output_threshold_pct_fall", "  output_threshold_pct_fall : 50;\n"},
        {"slew_lower_threshold_pct_rise", "  slew_lower_threshold_pct_rise : 20;\n"},
        {"slew_lower_threshold_pct_fall", "  slew_lower_threshold_pct_fall : 20;\n"},
        {"slew_upper_threshold_pct_rise", "  slew_upper_threshold_pct_rise : 80;\n"},
        {"slew_upper_threshold_pct_fall", "  slew_upper_threshold_pct_fall : 80;\n"},
        {"slew_derate_from_library", "  slew_derate_from_library : 1;\n"},
    };
    std::string text = "library (case_lib) {\n";
    for (const auto& entry : lines)
        if (omit != entry[0])
            text += entry[1];
    return text;
}

// Build an inverter library around one template and one table body
std::string inverter_library(const std::string& template_body, const std::string& table_body)
{
    return header_text()
           + "  operating_conditions (tt) {\n"
             "    process : 1;\n"
             "    voltage : 1.8;\n"
             "    temperature : 25;\n"
             "  }\n"
             "  lu_table_template (tpl) {\n"
           + template_body
           + "  }\n"
             "  cell (inv) {\n"
             "    area : 3.75;\n"
             "    pin (A) {\n"
             "      direction : input;\n"
             "      capacitance : 0.002;\n"
             "    }\n"
             "    pin (Y) {\n"
             "      direction : output;\n"
             "      function : \"!A\";\n"
             "      timing () {\n"
             "        related_pin : \"A\";\n"
             "        timing_sense : negative_unate;\n"
             "        cell_rise (tpl) {\n"
           + table_body
           + "        }\n"
             "        cell_fall (tpl) {\n"
           + table_body
           + "        }\n"
             "        rise_transition (tpl) {\n"
           + table_body
           + "        }\n"
             "        fall_transition (tpl) {\n"
           + table_body
           + "        }\n"
             "      }\n"
             "    }\n"
             "  }\n"
             "}\n";
}

const std::string plain_template = "    variable_1 : input_net_transition;\n"
                                   "    variable_2 : total_output_net_capacitance;\n"
                                   "    index_1 (\"0.1, 0.2\");\n"
                                   "    index_2 (\"0.01, 0.02, 0.04\");\n";

void expect_close(double expected, double actual, const std::string& what)
{
    EXPECT_LE(std::fabs(actual - expected), 1e-9 * std::fabs(expected))
        << what << ": expected " << expected << ", got " << actual;
}

void expect_table(const Table& expected, const Table& actual, const std::string& what)
{
    ASSERT_EQ(expected.index_1.size(), actual.index_1.size()) << what;
    ASSERT_EQ(expected.index_2.size(), actual.index_2.size()) << what;
    ASSERT_EQ(expected.values.size(), actual.values.size()) << what;
    for (std::size_t k = 0; k < expected.index_1.size(); ++k)
        expect_close(expected.index_1[k], actual.index_1[k], what + " index_1");
    for (std::size_t k = 0; k < expected.index_2.size(); ++k)
        expect_close(expected.index_2[k], actual.index_2[k], what + " index_2");
    for (std::size_t k = 0; k < expected.values.size(); ++k)
        expect_close(expected.values[k], actual.values[k], what + " values");
}

Table make_table(std::vector<double> index_1, std::vector<double> index_2, double base, double step)
{
    Table table;
    table.index_1 = std::move(index_1);
    table.index_2 = std::move(index_2);
    for (std::size_t i = 0; i < table.index_1.size(); ++i)
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            table.values.push_back(base + step * (1.37 * i + 0.61 * j + 0.173 * i * j * j));
    return table;
}

Library two_cell_library()
{
    Library library;
    library.name = "kept_test_tt";
    library.comments = {"Written by the Liberty unit test", "Second comment line"};
    Header& header = library.header;
    header.input_threshold_pct_rise = 50;
    header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = 50;
    header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = 80;
    header.slew_upper_threshold_pct_fall = 80;
    header.slew_derate_from_library = 1;
    header.time_unit_text = "1ns";
    header.time_unit = 1e-9;
    header.capacitive_load_value = 1;
    header.capacitive_load_text = "pf";
    header.capacitance_unit = 1e-12;
    header.nom_voltage = 1.8;
    header.nom_temperature = 25;
    header.nom_process = 1;
    library.operating_conditions = "tt_025C_1v80";
    library.process = 1;
    library.voltage = 1.8;
    library.temperature = 25;
    library.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};

    std::vector<PgPin> pg_pins = {
        {"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
    std::vector<double> slews = {1.23456789012e-11, 4.56789012345e-11, 1.5e-10, 7.5e-10};
    std::vector<double> loads = {5.0e-16, 1.7320508e-15, 6.1e-15};

    // Build the inverter
    Cell inverter;
    inverter.name = "sky130_fd_sc_hd__inv_1";
    inverter.area = 3.7536;
    inverter.pg_pins = pg_pins;
    Pin a;
    a.name = "A";
    a.direction = "input";
    a.rise_capacitance = 2.3456789e-15;
    a.fall_capacitance = 2.1234567e-15;
    Pin y;
    y.name = "Y";
    y.direction = "output";
    y.function = "(!A)";
    y.max_capacitance = 7.4567e-14;
    y.max_transition = 1.5e-9;
    TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.cell_rise = make_table(slews, loads, 2.1e-11, 3.3e-12);
    arc.cell_fall = make_table(slews, loads, 1.7e-11, 2.9e-12);
    arc.rise_transition = make_table(slews, loads, 1.1e-11, 5.3e-12);
    arc.fall_transition = make_table(slews, loads, 0.9e-11, 4.1e-12);
    y.timing.push_back(arc);
    inverter.pins = {a, y};

    // Build the exclusive or, one arc per side input state
    Cell xor2;
    xor2.name = "sky130_fd_sc_hd__xor2_1";
    xor2.area = 8.7584;
    xor2.pg_pins = pg_pins;
    Pin xa;
    xa.name = "A";
    xa.direction = "input";
    xa.rise_capacitance = 4.4e-15;
    xa.fall_capacitance = 4.6e-15;
    Pin xb = xa;
    xb.name = "B";
    xb.rise_capacitance = 4.1234e-15;
    xb.fall_capacitance = 4.0123e-15;
    Pin x;
    x.name = "X";
    x.direction = "output";
    x.function = "(A&!B) | (!A&B)";
    x.max_capacitance = 1.3e-13;
    std::vector<double> short_slews = {1e-11, 1e-10};
    std::vector<double> short_loads = {1e-15, 4e-15};
    for (const char* side : {"!B", "B"}) {
        TimingArc conditional;
        conditional.related_pin = "A";
        conditional.timing_sense = side[0] == '!' ? "positive_unate" : "negative_unate";
        conditional.when = side;
        conditional.sdf_cond = side[0] == '!' ? "B == 1'b0" : "B == 1'b1";
        double shift = side[0] == '!' ? 0 : 1.3e-12;
        conditional.cell_rise = make_table(short_slews, short_loads, 3.1e-11 + shift, 2.2e-12);
        conditional.cell_fall = make_table(short_slews, short_loads, 2.7e-11 + shift, 1.8e-12);
        conditional.rise_transition = make_table(short_slews, short_loads, 1.9e-11 + shift, 4.4e-12);
        conditional.fall_transition = make_table(short_slews, short_loads, 1.6e-11 + shift, 3.9e-12);
        x.timing.push_back(conditional);
    }
    TimingArc plain;
    plain.related_pin = "B";
    plain.timing_sense = "non_unate";
    plain.cell_rise = make_table(slews, loads, 3.3e-11, 2.5e-12);
    plain.cell_fall = make_table(slews, loads, 2.8e-11, 2.0e-12);
    plain.rise_transition = make_table(slews, loads, 2.0e-11, 4.6e-12);
    plain.fall_transition = make_table(slews, loads, 1.7e-11, 4.0e-12);
    x.timing.push_back(plain);
    xor2.pins = {xa, xb, x};

    library.cells = {inverter, xor2};
    return library;
}

// Build a 3 x 3 table whose cells all twist, so no plane fits it
Table bent_table()
{
    Table table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 40};
    table.values = {5, 7, 12,
                    8, 11, 17,
                    13, 19, 30};
    return table;
}

}  // namespace

// Parser

TEST(LibertyParser, ReadsEveryConstructIntoTheTree)
{
    Group library = parse_file(cases + "constructs.lib");
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.names.size(), 1u);
    EXPECT_EQ(library.names[0].text, "demo_lib");
    EXPECT_FALSE(library.names[0].quoted);
    EXPECT_EQ(library.line, 3);

    // Check the library-level define
    const Attribute* define = library.attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    ASSERT_EQ(define->values.size(), 3u);
    EXPECT_EQ(define->values[0].text, "kept_note");
    EXPECT_EQ(define->values[1].text, "cell");
    EXPECT_EQ(define->values[2].text, "string");
    EXPECT_EQ(define->line, 4);

    const Attribute* technology = library.attribute("technology");
    ASSERT_NE(technology, nullptr);
    EXPECT_TRUE(technology->complex);
    ASSERT_EQ(technology->values.size(), 1u);
    EXPECT_EQ(technology->values[0].text, "cmos");
    EXPECT_TRUE(technology->values[0].quoted);

    const Attribute* model = library.attribute("delay_model");
    ASSERT_NE(model, nullptr);
    EXPECT_FALSE(model->complex);
    EXPECT_EQ(model->values[0].text, "table_lookup");
    EXPECT_FALSE(model->values[0].quoted);
    EXPECT_EQ(model->line, 6);

    // Check strings with an escaped quote and a continuation
    const Attribute* comment = library.attribute("comment");
    ASSERT_NE(comment, nullptr);
    EXPECT_EQ(comment->values[0].text, "a \"quoted\" word");
    EXPECT_TRUE(comment->values[0].quoted);
    EXPECT_EQ(library.attribute("bus_naming_style")->values[0].text, "%s[%d]");
    const Attribute* long_text = library.attribute("long_text");
    ASSERT_NE(long_text, nullptr);
    EXPECT_EQ(long_text->values[0].text, "first part, second part");
    EXPECT_EQ(long_text->line, 11);

    // Check that numbers stay as written
    EXPECT_EQ(library.attribute("nom_voltage")->values[0].text, "1.5e-3");
    EXPECT_EQ(library.attribute("slew_derate_from_library")->values[0].text, "-0.5");

    // Check a complex attribute without a semicolon
    const Attribute* load = library.attribute("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    ASSERT_EQ(load->values.size(), 2u);
    EXPECT_EQ(load->values[0].text, "1");
    EXPECT_FALSE(load->values[0].quoted);
    EXPECT_EQ(load->values[1].text, "pf");
    EXPECT_TRUE(load->values[1].quoted);
    EXPECT_EQ(load->line, 13);

    // Check nested groups
    ASSERT_EQ(library.groups.size(), 2u);
    const Group* pattern = library.group("lu_table_template", "tpl_2x2");
    ASSERT_NE(pattern, nullptr);
    EXPECT_EQ(pattern->line, 14);
    EXPECT_EQ(pattern->attribute("index_1")->values[0].text, "0.1, 0.2");

    std::vector<const Group*> cells = library.groups_of("cell");
    ASSERT_EQ(cells.size(), 1u);
    const Group& cell = *cells[0];
    EXPECT_EQ(cell.names[0].text, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(cell.line, 18);
    const Attribute* local = cell.attribute("define");
    ASSERT_NE(local, nullptr);
    EXPECT_EQ(local->values[0].text, "kept_local");
    EXPECT_EQ(cell.attribute("kept_note")->values[0].text, "inverter");
    EXPECT_EQ(cell.groups_of("pin").size(), 2u);
    EXPECT_EQ(library.group("cell", "missing"), nullptr);

    const Group* output = cell.group("pin", "Y");
    ASSERT_NE(output, nullptr);
    std::vector<const Group*> timing = output->groups_of("timing");
    ASSERT_EQ(timing.size(), 1u);
    EXPECT_TRUE(timing[0]->names.empty());
    EXPECT_EQ(timing[0]->attribute("related_pin")->values[0].text, "A");
    const Group* rise = timing[0]->group("cell_rise", "tpl_2x2");
    ASSERT_NE(rise, nullptr);
    const Attribute* values = rise->attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(values->line, 28);
    ASSERT_EQ(values->values.size(), 2u);
    EXPECT_EQ(values->values[0].text, "1, 2");
    EXPECT_EQ(values->values[1].text, "3, 4");
}

TEST(LibertyParser, KeepsBusRangeColonInsideName)
{
    Group library = parse("library (x) {\n  pin (D[3:0]) {\n    a:b;\n  }\n}\n", "bus.lib");
    ASSERT_EQ(library.groups.size(), 1u);
    EXPECT_EQ(library.groups[0].names[0].text, "D[3:0]");
    EXPECT_EQ(library.groups[0].attributes[0].name, "a");
    EXPECT_EQ(library.groups[0].attributes[0].values[0].text, "b");
}

TEST(LibertyParser, UnclosedGroupFailsAtItsOpeningLine)
{
    expect_parse_error("library (x) {\n"
                       "  cell (a) {\n"
                       "    area : 1;\n"
                       "  }\n"
                       "  cell (b) {\n"
                       "    area : 2;\n",
                       5, "not closed");
}

TEST(LibertyParser, UnclosedStringFailsAtItsLine)
{
    expect_parse_error("library (x) {\n"
                       "  time_unit : \"1ns\";\n"
                       "  comment : \"never closed;\n"
                       "  nom_voltage : 1.8;\n"
                       "}\n",
                       3, "string is not closed");
}

TEST(LibertyParser, StringOpenAtEndOfFileFails)
{
    expect_parse_error("library (x) {\n  comment : \"open", 2, "string is not closed");
}

TEST(LibertyParser, UnclosedCommentFailsAtItsLine)
{
    expect_parse_error("library (x) {\n"
                       "  time_unit : \"1ns\";\n"
                       "  /* never closed\n"
                       "  nom_voltage : 1.8;\n"
                       "}\n",
                       3, "comment is not closed");
}

TEST(LibertyParser, MissingValueFailsAtItsLine)
{
    expect_parse_error("library (x) {\n"
                       "  time_unit : \"1ns\";\n"
                       "  nom_voltage : 1.8;\n"
                       "  nom_process : ;\n"
                       "}\n",
                       4, "missing value for attribute nom_process");
}

TEST(LibertyParser, MissingColonFailsAtItsLine)
{
    expect_parse_error("library (x) {\n"
                       "  nom_voltage 1.8;\n"
                       "}\n",
                       2, "expected ':' or '('");
}

TEST(LibertyParser, StrayTokenFailsAtItsLine)
{
    expect_parse_error("library (x) {\n"
                       "  nom_voltage : 1.8;\n"
                       "  cell (a) {\n"
                       "    area : 1 2;\n"
                       "  }\n"
                       "}\n",
                       4, "expected ';'");
    expect_parse_error("library (x) {\n"
                       "  nom_voltage : 1.8;\n"
                       "  ) \n"
                       "}\n",
                       3, "unexpected ')'");
    expect_parse_error("library (x) {\n"
                       "}\n"
                       "}\n",
                       3, "after the library group");
}

TEST(LibertyParser, EndOfFileInsideComplexAttributeFails)
{
    expect_parse_error("library (x) {\n"
                       "  cell (a) {\n"
                       "    index_1 (\"1, 2\"",
                       3, "end of file inside index_1");
}

TEST(LibertyParser, TopGroupMustBeLibrary)
{
    expect_parse_error("cell (x) {\n  area : 1;\n}\n", 1, "expected library");
    expect_parse_error("", 1, "expected a library group");
}

TEST(LibertyParser, MissingFileFailsNamingIt)
{
    try {
        parse_file(cases + "absent.lib");
        FAIL() << "parse_file accepted a missing file";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "absent.lib")) << error.what();
    }
}

TEST(LibertyParser, ParsesWholeKitFile)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set, so the sky130 kit Liberty file cannot be found";
    std::string path = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

    Group library = parse_file(path);
    EXPECT_EQ(library.names.at(0).text, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_GT(library.groups_of("cell").size(), 400u);
    const Group* inverter = library.group("cell", "sky130_fd_sc_hd__inv_1");
    ASSERT_NE(inverter, nullptr);
    EXPECT_NE(inverter->group("pin", "Y"), nullptr);
}

// Header

TEST(LibertyHeader, ReadsUnitsAndThresholds)
{
    Group library = parse(header_text() + "}\n", "header.lib");
    Header header = read_header(library, "header.lib");
    EXPECT_EQ(header.input_threshold_pct_rise, 50);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80);
    EXPECT_EQ(header.slew_derate_from_library, 1);
    EXPECT_EQ(header.time_unit_text, "1ns");
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_EQ(header.capacitive_load_text, "pf");
    EXPECT_EQ(header.capacitive_load_value, 1);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_EQ(header.nom_voltage, 1.8);
    EXPECT_EQ(header.nom_temperature, 25);
    EXPECT_EQ(header.nom_process, 1);
}

TEST(LibertyHeader, ConvertsTimeAndCapacitanceUnits)
{
    EXPECT_DOUBLE_EQ(time_unit_seconds("1ns"), 1e-9);
    EXPECT_DOUBLE_EQ(time_unit_seconds("1ps"), 1e-12);
    EXPECT_DOUBLE_EQ(time_unit_seconds("10ps"), 1e-11);
    EXPECT_DOUBLE_EQ(time_unit_seconds("100ps"), 1e-10);
    EXPECT_DOUBLE_EQ(capacitance_unit_farads(1, "ff"), 1e-15);
    EXPECT_DOUBLE_EQ(capacitance_unit_farads(1, "pf"), 1e-12);
    EXPECT_DOUBLE_EQ(capacitance_unit_farads(10, "ff"), 1e-14);
    EXPECT_THROW(time_unit_seconds("1 parsec"), std::runtime_error);
    EXPECT_THROW(time_unit_seconds("ns"), std::runtime_error);
    EXPECT_THROW(capacitance_unit_farads(1, "nh"), std::runtime_error);
}

TEST(LibertyHeader, MissingDerateFailsNamingIt)
{
    Group library = parse(header_text("slew_derate_from_library") + "}\n", "derate.lib");
    try {
        read_header(library, "derate.lib");
        FAIL() << "a header without slew_derate_from_library was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "slew_derate_from_library")) << error.what();
        EXPECT_TRUE(contains(error.what(), "derate.lib")) << error.what();
    }
}

TEST(LibertyHeader, MissingInputThresholdFailsNamingIt)
{
    Group library = parse(header_text("input_threshold_pct_rise") + "}\n", "threshold.lib");
    try {
        read_header(library, "threshold.lib");
        FAIL() << "a header without input_threshold_pct_rise was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "input_threshold_pct_rise")) << error.what();
        EXPECT_TRUE(contains(error.what(), "threshold.lib")) << error.what();
    }
}

TEST(LibertyHeader, MissingUnitsFail)
{
    for (const char* name : {"time_unit", "capacitive_load_unit", "nom_voltage"}) {
        Group library = parse(header_text(name) + "}\n", "units.lib");
        try {
            read_header(library, "units.lib");
            ADD_FAILURE() << "a header without " << name << " was accepted";
        } catch (const std::runtime_error& error) {
            EXPECT_TRUE(contains(error.what(), name)) << error.what();
        }
    }
}

TEST(LibertyHeader, NonNumericValueFailsWithLine)
{
    std::string text = header_text("nom_voltage") + "  nom_voltage : high;\n}\n";
    Group library = parse(text, "word.lib");
    try {
        read_header(library, "word.lib");
        FAIL() << "nom_voltage : high was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "word.lib:15:")) << error.what();
        EXPECT_TRUE(contains(error.what(), "nom_voltage")) << error.what();
    }
}

TEST(LibertyHeader, KitHeaderHasSky130Values)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set, so the sky130 kit Liberty file cannot be found";
    std::string path = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

    Header header = read_kit_header(path);
    EXPECT_EQ(header.input_threshold_pct_rise, 50);
    EXPECT_EQ(header.input_threshold_pct_fall, 50);
    EXPECT_EQ(header.output_threshold_pct_rise, 50);
    EXPECT_EQ(header.output_threshold_pct_fall, 50);
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);
    EXPECT_EQ(header.slew_derate_from_library, 1);
    EXPECT_EQ(header.time_unit_text, "1ns");
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_EQ(header.capacitive_load_text, "pf");
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_EQ(header.nom_voltage, 1.8);
    EXPECT_EQ(header.nom_temperature, 25);
    EXPECT_EQ(header.nom_process, 1);
}

TEST(LibertyHeader, KitHeaderFailsForMissingFile)
{
    std::string path = cases + "absent_kit.lib";
    try {
        read_kit_header(path);
        FAIL() << "read_kit_header accepted a missing file";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), path)) << error.what();
    }
}

TEST(LibertyHeader, KitHeaderFailsWithoutCellLine)
{
    std::string path = cases + "no_cells.lib";
    try {
        read_kit_header(path);
        FAIL() << "read_kit_header accepted a file with no cell group";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), path)) << error.what();
        EXPECT_TRUE(contains(error.what(), "no cell group")) << error.what();
    }
}

// Table lookup

TEST(LibertyTable, ReturnsGridValuesExactly)
{
    Table table = bent_table();
    EXPECT_DOUBLE_EQ(table.lookup(1, 10), 5);
    EXPECT_DOUBLE_EQ(table.lookup(2, 20), 11);
    EXPECT_DOUBLE_EQ(table.lookup(4, 20), 19);
    EXPECT_DOUBLE_EQ(table.lookup(4, 40), 30);
}

TEST(LibertyTable, InterpolatesOffGridInFirstAxisOnly)
{
    // Column 20 between rows 1 and 2: 7 + 0.5 * (11 - 7)
    EXPECT_DOUBLE_EQ(bent_table().lookup(1.5, 20), 9.0);
}

TEST(LibertyTable, InterpolatesOffGridInSecondAxisOnly)
{
    // Row 2 between columns 20 and 40: 11 + 0.5 * (17 - 11)
    EXPECT_DOUBLE_EQ(bent_table().lookup(2, 30), 14.0);
}

TEST(LibertyTable, InterpolatesOffGridInBothAxes)
{
    // Fractions 0.25 and 0.25 in the first cell
    // row 1: 5 + 0.25 * (7 - 5) = 5.5
    // row 2: 8 + 0.25 * (11 - 8) = 8.75
    // result: 5.5 + 0.25 * (8.75 - 5.5) = 6.3125
    EXPECT_DOUBLE_EQ(bent_table().lookup(1.25, 12.5), 6.3125);

    // Fractions 0.5 and 0.5: rows give 6 and 9.5, then 7.75
    EXPECT_DOUBLE_EQ(bent_table().lookup(1.5, 15), 7.75);
}

TEST(LibertyTable, InterpolatesInLastIntervalOfEachAxis)
{
    // Fractions 0.25 and 0.25 in the cell between rows 2, 4 and columns 20, 40
    // row 2: 11 + 0.25 * (17 - 11) = 12.5
    // row 4: 19 + 0.25 * (30 - 19) = 21.75
    // result: 12.5 + 0.25 * (21.75 - 12.5) = 14.8125
    EXPECT_DOUBLE_EQ(bent_table().lookup(2.5, 25), 14.8125);
}

TEST(LibertyTable, ExtrapolatesLinearlyOutsideEachSide)
{
    Table table = bent_table();

    // Below index_1 on column 10: 5 + (0.5 - 1) / (2 - 1) * (8 - 5) = 3.5
    EXPECT_DOUBLE_EQ(table.lookup(0.5, 10), 3.5);

    // Above index_1 on column 40: 17 + (5 - 2) / (4 - 2) * (30 - 17) = 36.5
    EXPECT_DOUBLE_EQ(table.lookup(5, 40), 36.5);

    // Below index_2 on row 1: 5 + (5 - 10) / (20 - 10) * (7 - 5) = 4
    EXPECT_DOUBLE_EQ(table.lookup(1, 5), 4.0);

    // Above index_2 on row 4: 19 + (50 - 20) / (40 - 20) * (30 - 19) = 35.5
    EXPECT_DOUBLE_EQ(table.lookup(4, 50), 35.5);

    // Below both, fractions -1 and -1
    // row 1: 5 - (7 - 5) = 3
    // row 2: 8 - (11 - 8) = 5
    // result: 3 - (5 - 3) = 1
    EXPECT_DOUBLE_EQ(table.lookup(0, 0), 1.0);

    // Above both, fractions 2 and 2 in the last cell
    // row 2: 11 + 2 * (17 - 11) = 23
    // row 4: 19 + 2 * (30 - 19) = 41
    // result: 23 + 2 * (41 - 23) = 59
    EXPECT_DOUBLE_EQ(table.lookup(6, 60), 59.0);
}

TEST(LibertyTable, SinglePointAxisIsConstant)
{
    Table table;
    table.index_1 = {1};
    table.index_2 = {10, 20};
    table.values = {5, 7};
    EXPECT_DOUBLE_EQ(table.lookup(99, 15), 6.0);
    EXPECT_DOUBLE_EQ(table.lookup(-3, 30), 9.0);

    Table single;
    single.index_1 = {1};
    single.index_2 = {10};
    single.values = {4.25};
    EXPECT_DOUBLE_EQ(single.lookup(0, 1000), 4.25);
}

TEST(LibertyTable, MismatchedValuesSizeThrows)
{
    Table table = bent_table();
    table.values.pop_back();
    EXPECT_THROW(table.lookup(1.5, 15), std::invalid_argument);
    table.values = {};
    EXPECT_THROW(table.lookup(1.5, 15), std::invalid_argument);
}

TEST(LibertyTable, NonIncreasingIndexThrows)
{
    Table repeated = bent_table();
    repeated.index_1 = {1, 2, 2};
    EXPECT_THROW(repeated.lookup(1.5, 15), std::invalid_argument);

    Table falling = bent_table();
    falling.index_2 = {10, 40, 20};
    EXPECT_THROW(falling.lookup(1.5, 15), std::invalid_argument);

    Table empty;
    EXPECT_THROW(empty.lookup(1, 1), std::invalid_argument);
}

TEST(LibertyTable, NonFiniteQueryThrows)
{
    EXPECT_THROW(bent_table().lookup(std::nan(""), 15), std::invalid_argument);
}

// Writer and reader

TEST(LibertyRoundTrip, WrittenLibraryReadsBackEveryValue)
{
    Library expected = two_cell_library();
    std::string text = write(expected);
    Library actual = read_library(parse(text, "roundtrip.lib"), "roundtrip.lib");

    EXPECT_EQ(actual.name, expected.name);
    EXPECT_EQ(actual.operating_conditions, expected.operating_conditions);
    expect_close(expected.process, actual.process, "process");
    expect_close(expected.voltage, actual.voltage, "voltage");
    expect_close(expected.temperature, actual.temperature, "temperature");
    ASSERT_EQ(actual.voltage_map.size(), expected.voltage_map.size());
    for (std::size_t k = 0; k < expected.voltage_map.size(); ++k) {
        EXPECT_EQ(actual.voltage_map[k].first, expected.voltage_map[k].first);
        EXPECT_EQ(actual.voltage_map[k].second, expected.voltage_map[k].second);
    }

    // Compare the header
    const Header& want = expected.header;
    const Header& got = actual.header;
    EXPECT_EQ(got.input_threshold_pct_rise, want.input_threshold_pct_rise);
    EXPECT_EQ(got.input_threshold_pct_fall, want.input_threshold_pct_fall);
    EXPECT_EQ(got.output_threshold_pct_rise, want.output_threshold_pct_rise);
    EXPECT_EQ(got.output_threshold_pct_fall, want.output_threshold_pct_fall);
    EXPECT_EQ(got.slew_lower_threshold_pct_rise, want.slew_lower_threshold_pct_rise);
    EXPECT_EQ(got.slew_lower_threshold_pct_fall, want.slew_lower_threshold_pct_fall);
    EXPECT_EQ(got.slew_upper_threshold_pct_rise, want.slew_upper_threshold_pct_rise);
    EXPECT_EQ(got.slew_upper_threshold_pct_fall, want.slew_upper_threshold_pct_fall);
    EXPECT_EQ(got.slew_derate_from_library, want.slew_derate_from_library);
    EXPECT_EQ(got.time_unit_text, want.time_unit_text);
    EXPECT_DOUBLE_EQ(got.time_unit, want.time_unit);
    EXPECT_EQ(got.capacitive_load_text, want.capacitive_load_text);
    EXPECT_EQ(got.capacitive_load_value, want.capacitive_load_value);
    EXPECT_DOUBLE_EQ(got.capacitance_unit, want.capacitance_unit);
    EXPECT_EQ(got.nom_voltage, want.nom_voltage);
    EXPECT_EQ(got.nom_temperature, want.nom_temperature);
    EXPECT_EQ(got.nom_process, want.nom_process);

    // Compare cells, pins and arcs
    ASSERT_EQ(actual.cells.size(), expected.cells.size());
    for (std::size_t c = 0; c < expected.cells.size(); ++c) {
        const Cell& cell = expected.cells[c];
        const Cell& read = actual.cells[c];
        EXPECT_EQ(read.name, cell.name);
        expect_close(cell.area, read.area, cell.name + " area");
        ASSERT_EQ(read.pg_pins.size(), cell.pg_pins.size());
        for (std::size_t k = 0; k < cell.pg_pins.size(); ++k) {
            EXPECT_EQ(read.pg_pins[k].name, cell.pg_pins[k].name);
            EXPECT_EQ(read.pg_pins[k].pg_type, cell.pg_pins[k].pg_type);
        }
        ASSERT_EQ(read.pins.size(), cell.pins.size());
        for (std::size_t p = 0; p < cell.pins.size(); ++p) {
            const Pin& pin = cell.pins[p];
            const Pin& got_pin = read.pins[p];
            std::string what = cell.name + "/" + pin.name;
            EXPECT_EQ(got_pin.name, pin.name);
            EXPECT_EQ(got_pin.direction, pin.direction);
            expect_close(pin.rise_capacitance, got_pin.rise_capacitance, what + " rise_capacitance");
            expect_close(pin.fall_capacitance, got_pin.fall_capacitance, what + " fall_capacitance");
            expect_close(pin.max_transition, got_pin.max_transition, what + " max_transition");
            expect_close(pin.max_capacitance, got_pin.max_capacitance, what + " max_capacitance");
            EXPECT_EQ(got_pin.function, pin.function);
            ASSERT_EQ(got_pin.timing.size(), pin.timing.size()) << what;
            for (std::size_t a = 0; a < pin.timing.size(); ++a) {
                const TimingArc& arc = pin.timing[a];
                const TimingArc& got_arc = got_pin.timing[a];
                std::string label = what + " arc " + std::to_string(a);
                EXPECT_EQ(got_arc.related_pin, arc.related_pin) << label;
                EXPECT_EQ(got_arc.timing_sense, arc.timing_sense) << label;
                EXPECT_EQ(got_arc.when, arc.when) << label;
                EXPECT_EQ(got_arc.sdf_cond, arc.sdf_cond) << label;
                expect_table(arc.cell_rise, got_arc.cell_rise, label + " cell_rise");
                expect_table(arc.cell_fall, got_arc.cell_fall, label + " cell_fall");
                expect_table(arc.rise_transition, got_arc.rise_transition, label + " rise_transition");
                expect_table(arc.fall_transition, got_arc.fall_transition, label + " fall_transition");
            }
        }
    }
}

TEST(LibertyRoundTrip, WrittenTextHasExpectedLayout)
{
    std::string text = write(two_cell_library());

    // Check that comments come first, one per line
    EXPECT_EQ(text.rfind("/* Written by the Liberty unit test */\n/* Second comment line */\nlibrary (", 0), 0u);
    EXPECT_TRUE(contains(text, "  delay_model : table_lookup;\n"));
    EXPECT_TRUE(contains(text, "  time_unit : \"1ns\";\n"));
    EXPECT_TRUE(contains(text, "  capacitive_load_unit (1, \"pf\");\n"));
    EXPECT_TRUE(contains(text, "  default_operating_conditions : \"tt_025C_1v80\";\n"));
    EXPECT_TRUE(contains(text, "  voltage_map (\"VPWR\", 1.8);\n"));

    // Check that two index pairs give two templates
    EXPECT_TRUE(contains(text, "lu_table_template (\"kept_4x3_1\")"));
    EXPECT_TRUE(contains(text, "lu_table_template (\"kept_2x2_2\")"));
    EXPECT_FALSE(contains(text, "kept_4x3_3"));

    // Check that input capacitance is the larger of rise and fall
    EXPECT_TRUE(contains(text, "capacitance : 0.0023456789;\n"));
    EXPECT_TRUE(contains(text, "related_power_pin : \"VPWR\";\n"));
    EXPECT_TRUE(contains(text, "related_ground_pin : \"VGND\";\n"));
    EXPECT_TRUE(contains(text, "when : \"!B\";\n"));
    EXPECT_TRUE(contains(text, "sdf_cond : \"B == 1'b0\";\n"));
    EXPECT_FALSE(contains(text, "when : \"\""));

    // Check that each row of values is on its own line
    EXPECT_TRUE(contains(text, "\", \\\n"));
    std::size_t values = text.find("values (");
    ASSERT_NE(values, std::string::npos);
    std::size_t first_end = text.find('\n', values);
    EXPECT_EQ(text.substr(first_end - 3, 3), ", \\");
}

TEST(LibertyRoundTrip, WriterRejectsBrokenModel)
{
    Library bad_table = two_cell_library();
    bad_table.cells[0].pins[1].timing[0].cell_fall.values.pop_back();
    EXPECT_THROW(write(bad_table), std::invalid_argument);

    Library bad_unit = two_cell_library();
    bad_unit.header.time_unit = 1e-12;
    EXPECT_THROW(write(bad_unit), std::invalid_argument);

    Library bad_sense = two_cell_library();
    bad_sense.cells[1].pins[2].timing[0].timing_sense.clear();
    EXPECT_THROW(write(bad_sense), std::invalid_argument);

    Library infinite = two_cell_library();
    infinite.cells[0].area = HUGE_VAL;
    EXPECT_THROW(write(infinite), std::invalid_argument);
}

TEST(LibertyReader, ConvertsPicosecondsAndFemtofaradsToSI)
{
    std::string body = "    index_1 (\"10, 20\");\n"
                       "    index_2 (\"1, 2, 4\");\n"
                       "    values (\"100, 200, 400\", \\\n"
                       "            \"150, 250, 450\");\n";
    std::string text = inverter_library(plain_template, body);
    text.replace(text.find("\"1ns\""), 5, "\"1ps\"");
    text.replace(text.find("(1, \"pf\")"), 9, "(1, \"ff\")");
    text.replace(text.find("capacitance : 0.002;"), 20, "capacitance : 1.5;\n      max_transition : 1500;");

    Library library = read_library(parse(text, "ps.lib"), "ps.lib");
    EXPECT_DOUBLE_EQ(library.header.time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(library.header.capacitance_unit, 1e-15);
    ASSERT_EQ(library.cells.size(), 1u);
    const Pin& input = library.cells[0].pins[0];
    EXPECT_DOUBLE_EQ(input.rise_capacitance, 1.5e-15);
    EXPECT_DOUBLE_EQ(input.fall_capacitance, 1.5e-15);
    EXPECT_DOUBLE_EQ(input.max_transition, 1.5e-9);

    const Table& table = library.cells[0].pins[1].timing.at(0).cell_rise;
    ASSERT_EQ(table.index_1.size(), 2u);
    ASSERT_EQ(table.index_2.size(), 3u);
    EXPECT_DOUBLE_EQ(table.index_1[0], 10e-12);
    EXPECT_DOUBLE_EQ(table.index_1[1], 20e-12);
    EXPECT_DOUBLE_EQ(table.index_2[0], 1e-15);
    EXPECT_DOUBLE_EQ(table.index_2[2], 4e-15);
    EXPECT_DOUBLE_EQ(table.at(0, 0), 100e-12);
    EXPECT_DOUBLE_EQ(table.at(0, 2), 400e-12);
    EXPECT_DOUBLE_EQ(table.at(1, 1), 250e-12);
}

TEST(LibertyReader, TemplateWithLoadFirstIsTransposed)
{
    std::string swapped = "    variable_1 : total_output_net_capacitance;\n"
                          "    variable_2 : input_net_transition;\n";
    std::string body = "    index_1 (\"0.001, 0.002, 0.004\");\n"
                       "    index_2 (\"0.1, 0.2\");\n"
                       "    values (\"1, 2\", \\\n"
                       "            \"3, 4\", \\\n"
                       "            \"5, 6\");\n";
    Library library = read_library(parse(inverter_library(swapped, body), "swap.lib"), "swap.lib");
    const Table& table = library.cells.at(0).pins.at(1).timing.at(0).cell_fall;
    ASSERT_EQ(table.index_1.size(), 2u);
    ASSERT_EQ(table.index_2.size(), 3u);
    EXPECT_DOUBLE_EQ(table.index_1[1], 0.2e-9);
    EXPECT_DOUBLE_EQ(table.index_2[2], 0.004e-12);

    // Transition 0.2 ns with load 0.002 pF is the second entry of the second row as written
    EXPECT_DOUBLE_EQ(table.at(1, 1), 4e-9);
    EXPECT_DOUBLE_EQ(table.at(0, 2), 5e-9);
}

TEST(LibertyReader, TableIndicesComeFromTemplateWhenAbsent)
{
    std::string body = "    values (\"1, 2, 3\", \\\n"
                       "            \"4, 5, 6\");\n";
    Library library = read_library(parse(inverter_library(plain_template, body), "tpl.lib"), "tpl.lib");
    const Table& table = library.cells.at(0).pins.at(1).timing.at(0).rise_transition;
    ASSERT_EQ(table.index_2.size(), 3u);
    EXPECT_DOUBLE_EQ(table.index_2[2], 0.04e-12);
    EXPECT_DOUBLE_EQ(table.at(1, 2), 6e-9);
}

TEST(LibertyReader, UnknownTemplateVariableFails)
{
    std::string other = "    variable_1 : related_pin_transition;\n"
                        "    variable_2 : total_output_net_capacitance;\n"
                        "    index_1 (\"0.1, 0.2\");\n"
                        "    index_2 (\"0.01, 0.02, 0.04\");\n";
    std::string body = "    values (\"1, 2, 3\", \\\n"
                       "            \"4, 5, 6\");\n";
    std::string message = read_error(inverter_library(other, body));
    EXPECT_TRUE(contains(message, "case.lib:21:")) << message;
    EXPECT_TRUE(contains(message, "related_pin_transition")) << message;
}

TEST(LibertyReader, ValuesNotMatchingIndexFailNamingLine)
{
    // Expect the line of the first values attribute
    std::string short_row = "          index_1 (\"0.1, 0.2\");\n"
                            "          values (\"1, 2, 3\", \\\n"
                            "                  \"4, 5\");\n";
    std::string message = read_error(inverter_library(plain_template, short_row));
    EXPECT_TRUE(contains(message, "case.lib:41:")) << message;
    EXPECT_TRUE(contains(message, "cell_rise")) << message;
    EXPECT_TRUE(contains(message, "index_2")) << message;

    std::string extra_row = "          index_1 (\"0.1, 0.2\");\n"
                            "          values (\"1, 2, 3\", \\\n"
                            "                  \"4, 5, 6\", \\\n"
                            "                  \"7, 8, 9\");\n";
    message = read_error(inverter_library(plain_template, extra_row));
    EXPECT_TRUE(contains(message, "case.lib:41:")) << message;
    EXPECT_TRUE(contains(message, "index_1")) << message;
}

TEST(LibertyReader, NonIncreasingIndexFailsNamingLine)
{
    std::string body = "          index_1 (\"0.2, 0.1\");\n"
                       "          values (\"1, 2, 3\", \\\n"
                       "                  \"4, 5, 6\");\n";
    std::string message = read_error(inverter_library(plain_template, body));
    EXPECT_TRUE(contains(message, "case.lib:40:")) << message;
    EXPECT_TRUE(contains(message, "strictly increasing")) << message;
}

TEST(LibertyReader, TimingWithoutRelatedPinFailsNamingLine)
{
    std::string body = "    values (\"1, 2, 3\", \\\n"
                       "            \"4, 5, 6\");\n";
    std::string text = inverter_library(plain_template, body);
    text.erase(text.find("        related_pin : \"A\";\n"), 28);
    std::string message = read_error(text);
    EXPECT_TRUE(contains(message, "case.lib:36:")) << message;
    EXPECT_TRUE(contains(message, "related_pin")) << message;
}

TEST(LibertyReader, PinWithoutDirectionFailsNamingLine)
{
    std::string body = "    values (\"1, 2, 3\", \\\n"
                       "            \"4, 5, 6\");\n";
    std::string text = inverter_library(plain_template, body);
    text.erase(text.find("      direction : input;\n"), 25);
    std::string message = read_error(text);
    EXPECT_TRUE(contains(message, "case.lib:29:")) << message;
    EXPECT_TRUE(contains(message, "direction")) << message;
}

TEST(LibertyReader, InputWithoutCapacitanceFails)
{
    std::string body = "    values (\"1, 2, 3\", \\\n"
                       "            \"4, 5, 6\");\n";
    std::string text = inverter_library(plain_template, body);
    text.erase(text.find("      capacitance : 0.002;\n"), 27);
    std::string message = read_error(text);
    EXPECT_TRUE(contains(message, "case.lib:29:")) << message;
    EXPECT_TRUE(contains(message, "capacitance")) << message;
}
