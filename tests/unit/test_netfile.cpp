// Net file tests
#include "net/netfile.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <limits>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

using namespace kept::net;

namespace {

std::string good(const std::string& name) { return std::string(kept::test::source_dir) + "/tests/cases/nets/good/" + name; }

std::string bad(const std::string& name) { return std::string(kept::test::source_dir) + "/tests/cases/nets/bad/" + name; }

void expect_relative(double actual, double expected, const std::string& what) {
    EXPECT_NEAR(actual, expected, 1e-12 * std::abs(expected)) << what;
}

// Read a file that must fail, and give back the message
std::string failure(const std::string& path, const PinCapacitance& pin_capacitance = {}) {
    try {
        Net net = read_net(path, pin_capacitance);
        ADD_FAILURE() << path << " was read as net " << net.name;
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

void expect_names(const std::string& message, const std::string& path, const std::string& net,
                  const std::string& field) {
    EXPECT_EQ(message.rfind(path + ": ", 0), 0u) << message;
    EXPECT_NE(message.find(": net " + net + ": "), std::string::npos) << message;
    if (!field.empty()) {
        EXPECT_NE(message.find(": " + field + ": "), std::string::npos) << message;
    }
}

struct EdgeValues {
    const char* name;
    const char* from;
    const char* to;
    double length;
    double r;
    double l;
    double c;
    const char* length_um_text;
    const char* r_per_um_text;
    const char* l_per_um_text;
    const char* c_per_um_text;
};

struct SinkValues {
    const char* node;
    double load;
    const char* load_text;
};

// Hand values of three_level.json, with W2 and W5 turned away from the source
const EdgeValues three_level_edges[] = {
    {"W1", "N1", "N2", 120e-6, 15, 42e-12, 24e-15, "120", "0.125", "0.35p", "0.2f"},
    {"W2", "N2", "N3", 80.5e-6, 1.2075, 19.803e-12, 14.168e-15, "80.5", "0.015", "0.246p", "0.176f"},
    {"N2-N4", "N2", "N4", 200e-6, 2.5, 100e-12, 50e-15, "200", "0.0125", "0.5p", "0.25f"},
    {"W4", "N4", "N5", 45e-6, 0, 0, 13.5e-15, "45", "0", "0p", "0.3f"},
    {"W5", "N4", "N6", 30e-6, 0.6, 12e-12, 4.5e-15, "30", "0.02", "0.4p", "0.15f"},
};

const SinkValues three_level_sinks[] = {
    {"N5", 3.5e-15, "3.5f"},
    {"N3", 12e-15, "12f"},
    {"N4", 0.75e-15, "0.75f"},
};

void expect_three_level(const Net& net, const std::string& path) {
    EXPECT_EQ(net.file, path);
    EXPECT_EQ(net.name, "three_level");
    EXPECT_FALSE(net.note.empty());

    EXPECT_EQ(net.source.node, "N1");
    expect_relative(net.source.rs, 25, "source r");
    expect_relative(net.source.ls, 12.3e-12, "source l");
    expect_relative(net.source.ramp, 40e-12, "source ramp");
    EXPECT_EQ(net.source.rs_text, "25");
    EXPECT_EQ(net.source.ls_text, "12.3p");

    EXPECT_EQ(net.nodes, (std::vector<std::string>{"N1", "N2", "N3", "N4", "N5", "N6"}));

    ASSERT_EQ(net.edges.size(), std::size(three_level_edges));
    for (std::size_t index = 0; index < net.edges.size(); ++index) {
        const Edge& edge = net.edges[index];
        const EdgeValues& expected = three_level_edges[index];
        std::cout << "[ netfile  ] " << edge.name << " " << edge.from << " -> " << edge.to << ": " << edge.length
                  << " m, " << edge.r << " ohm, " << edge.l << " H, " << edge.c << " F" << std::endl;
        EXPECT_EQ(edge.name, expected.name);
        EXPECT_EQ(edge.from, expected.from) << expected.name;
        EXPECT_EQ(edge.to, expected.to) << expected.name;
        expect_relative(edge.length, expected.length, std::string(expected.name) + " length");
        expect_relative(edge.r, expected.r, std::string(expected.name) + " r");
        expect_relative(edge.l, expected.l, std::string(expected.name) + " l");
        expect_relative(edge.c, expected.c, std::string(expected.name) + " c");
        EXPECT_EQ(edge.length_um_text, expected.length_um_text) << expected.name;
        EXPECT_EQ(edge.r_per_um_text, expected.r_per_um_text) << expected.name;
        EXPECT_EQ(edge.l_per_um_text, expected.l_per_um_text) << expected.name;
        EXPECT_EQ(edge.c_per_um_text, expected.c_per_um_text) << expected.name;
    }

    ASSERT_EQ(net.sinks.size(), std::size(three_level_sinks));
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        const Sink& sink = net.sinks[index];
        const SinkValues& expected = three_level_sinks[index];
        EXPECT_EQ(sink.node, expected.node);
        expect_relative(sink.load, expected.load, std::string(expected.node) + " load");
        EXPECT_EQ(sink.load_text, expected.load_text) << expected.node;
        EXPECT_TRUE(sink.pin.empty()) << expected.node;
    }
}

}  // namespace

TEST(NetFileGood, EveryValue) {
    std::string path = good("three_level.json");
    std::cout << "[ netfile  ] reading " << path << std::endl;
    expect_three_level(read_net(path), path);
}

TEST(NetFileGood, UnitStrings) {
    std::string path = good("three_level_units.json");
    std::cout << "[ netfile  ] reading " << path << std::endl;
    Net text = read_net(path);
    expect_three_level(text, path);

    // Compare exactly with the plain numbers, since both go through the same conversion
    Net plain = read_net(good("three_level.json"));
    EXPECT_EQ(text.source.rs, plain.source.rs);
    EXPECT_EQ(text.source.ls, plain.source.ls);
    EXPECT_EQ(text.source.ramp, plain.source.ramp);
    for (std::size_t index = 0; index < plain.edges.size(); ++index) {
        EXPECT_EQ(text.edges[index].length, plain.edges[index].length) << plain.edges[index].name;
        EXPECT_EQ(text.edges[index].r, plain.edges[index].r) << plain.edges[index].name;
        EXPECT_EQ(text.edges[index].l, plain.edges[index].l) << plain.edges[index].name;
        EXPECT_EQ(text.edges[index].c, plain.edges[index].c) << plain.edges[index].name;
    }
    for (std::size_t index = 0; index < plain.sinks.size(); ++index)
        EXPECT_EQ(text.sinks[index].load, plain.sinks[index].load) << plain.sinks[index].node;
}

TEST(NetFileGood, ExponentsReachTheDeckScaledOut) {
    // Read values that print with an exponent
    Net net = read_net(good("exponent_values.json"));
    const Edge& edge = net.edges.front();
    std::cout << "[ netfile  ] deck texts: l " << edge.l_per_um_text << ", L_S " << net.source.ls_text << ", C_T "
              << net.sinks.front().load_text << std::endl;

    // Expect no scale letter after an exponent, and the values that ngspice then reads
    auto spice_value = [](const std::string& text) {
        EXPECT_FALSE(text.find_first_of("eE") != std::string::npos && std::isalpha(static_cast<unsigned char>(text.back())))
            << text;
        double scale = text.back() == 'p' ? 1e-12 : text.back() == 'f' ? 1e-15 : 1;
        return std::stod(text) * scale;
    };
    EXPECT_NEAR(spice_value(edge.l_per_um_text), 3e-17, 1e-30);
    EXPECT_NEAR(spice_value(net.source.ls_text), 2e-17, 1e-30);
    EXPECT_NEAR(spice_value(net.sinks.front().load_text), 4e-20, 1e-33);
    expect_relative(edge.l, 3e-17 * 100, "L");
}

TEST(NetFileGood, PinLoadThroughCallback) {
    std::string path = good("pin_load.json");
    std::vector<std::string> asked;
    auto library = [&](const std::string& cell, const std::string& pin) {
        asked.push_back(cell + " " + pin);
        if (cell == "sky130_fd_sc_hd__inv_1" && pin == "A") return 2.3e-15;
        throw std::runtime_error("no pin " + pin + " on " + cell);
    };
    Net net = read_net(path, library);
    std::cout << "[ netfile  ] " << net.sinks[1].pin << " -> " << net.sinks[1].load << " F, '" << net.sinks[1].load_text
              << "'" << std::endl;

    EXPECT_EQ(asked, (std::vector<std::string>{"sky130_fd_sc_hd__inv_1 A"}));
    ASSERT_EQ(net.sinks.size(), 2u);
    EXPECT_EQ(net.sinks[0].node, "B");
    EXPECT_TRUE(net.sinks[0].pin.empty());
    expect_relative(net.sinks[0].load, 5e-15, "B load");
    EXPECT_EQ(net.sinks[1].node, "C");
    EXPECT_EQ(net.sinks[1].pin, "sky130_fd_sc_hd__inv_1/A");
    EXPECT_EQ(net.sinks[1].load, 2.3e-15);
    EXPECT_EQ(net.sinks[1].load_text, "2.3e-15");

    // Take a missing ramp as a step, and zero source values as written
    EXPECT_EQ(net.source.ramp, 0);
    EXPECT_EQ(net.source.rs_text, "0");
    EXPECT_EQ(net.source.ls_text, "0p");
    EXPECT_TRUE(net.note.empty());
}

TEST(NetFileBad, PinWithoutCallback) {
    std::string path = good("pin_load.json");
    std::string message = failure(path);
    std::cout << "[ netfile  ] no library: " << message << std::endl;
    expect_names(message, path, "pin_load", "sinks[1].pin");
    EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1/A"), std::string::npos) << message;
}

TEST(NetFileBad, PinCallbackThrows) {
    std::string path = good("pin_load.json");
    auto library = [](const std::string& cell, const std::string&) -> double {
        throw std::runtime_error("cell " + cell + " is not in the library");
    };
    std::string message = failure(path, library);
    std::cout << "[ netfile  ] library refuses: " << message << std::endl;
    expect_names(message, path, "pin_load", "sinks[1].pin");
    EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1/A"), std::string::npos) << message;
    EXPECT_NE(message.find("is not in the library"), std::string::npos) << message;
}

TEST(NetFileBad, PinCallbackGivesNoNumber) {
    std::string path = good("pin_load.json");
    for (double value : {std::numeric_limits<double>::quiet_NaN(), 0.0, -1e-15}) {
        std::string message = failure(path, [value](const std::string&, const std::string&) { return value; });
        std::cout << "[ netfile  ] library gives " << value << ": " << message << std::endl;
        expect_names(message, path, "pin_load", "sinks[1].pin");
    }
}

TEST(NetFileBad, MissingFile) {
    std::string path = bad("absent.json");
    ASSERT_FALSE(std::filesystem::exists(path));
    std::string message = failure(path);
    std::cout << "[ netfile  ] " << message << std::endl;
    expect_names(message, path, "?", "");
}

TEST(NetFilePath, ThreeLevelTree) {
    Net net = read_net(good("three_level.json"));
    struct Case {
        const char* node;
        std::vector<std::string> path;
    };
    const Case cases[] = {
        {"N1", {}},
        {"N2", {"W1"}},
        {"N3", {"W1", "W2"}},
        {"N4", {"W1", "N2-N4"}},
        {"N5", {"W1", "N2-N4", "W4"}},
        {"N6", {"W1", "N2-N4", "W5"}},
    };
    for (const Case& item : cases) {
        std::vector<std::string> path = path_to(net, item.node);
        std::string text;
        for (const std::string& name : path) text += " " + name;
        std::cout << "[ netfile  ] path to " << item.node << ":" << text << std::endl;
        EXPECT_EQ(path, item.path) << item.node;
    }
    EXPECT_THROW(path_to(net, "N7"), std::runtime_error);
    EXPECT_THROW(path_to(net, ""), std::runtime_error);
}

// One bad file a fault, with the net and the field that the message must name
struct BadFile {
    const char* file;
    const char* net;
    const char* field;
};

class NetFileBadFile : public testing::TestWithParam<BadFile> {};

TEST_P(NetFileBadFile, FailsNamingFileNetAndField) {
    const BadFile& item = GetParam();
    std::string path = bad(std::string(item.file) + ".json");
    ASSERT_TRUE(std::filesystem::exists(path)) << path;
    std::string message = failure(path);
    std::cout << "[ netfile  ] " << item.file << ": " << message << std::endl;
    expect_names(message, path, item.net, item.field);
}

INSTANTIATE_TEST_SUITE_P(
    NetFile, NetFileBadFile,
    testing::Values(BadFile{"syntax_error", "?", "line 5, column 62"},
                    BadFile{"missing_net_name", "?", "net"},
                    BadFile{"missing_field", "missing_field", "edges[1].c_ff_per_um"},
                    BadFile{"missing_source_l", "missing_source_l", "source.l_ph"},
                    BadFile{"unknown_key", "unknown_key", "edges[0].lenght_um"},
                    BadFile{"wrong_type", "wrong_type", "edges[0].length_um"},
                    BadFile{"zero_length", "zero_length", "edges[1].length_um"},
                    BadFile{"negative_length", "negative_length", "edges[0].length_um"},
                    BadFile{"negative_r", "negative_r", "edges[1].r_ohm_per_um"},
                    BadFile{"negative_l", "negative_l", "source.l_ph"},
                    BadFile{"negative_c", "negative_c", "sinks[0].c_ff"},
                    BadFile{"wrong_unit_c", "wrong_unit_c", "sinks[0].c_ff"},
                    BadFile{"wrong_unit_l", "wrong_unit_l", "edges[0].l_ph_per_um"},
                    BadFile{"wrong_unit_length", "wrong_unit_length", "edges[1].length_um"},
                    BadFile{"unit_word_missing", "unit_word_missing", "sinks[0].c_ff"},
                    BadFile{"non_finite", "non_finite", "edges[0].c_ff_per_um"},
                    BadFile{"non_finite_text", "non_finite_text", "edges[1].length_um"},
                    BadFile{"cycle", "cycle", "edges[3]"},
                    BadFile{"second_path", "second_path", "edges[2]"},
                    BadFile{"self_loop", "self_loop", "edges[1].to"},
                    BadFile{"second_source_array", "second_source_array", "source"},
                    BadFile{"second_source_key", "second_source_key", "source"},
                    BadFile{"edge_into_source", "edge_into_source", "edges[2]"},
                    BadFile{"unreachable_node", "unreachable_node", "edges[2]"},
                    BadFile{"source_off_tree", "source_off_tree", "source.node"},
                    BadFile{"sink_off_tree", "sink_off_tree", "sinks[1].node"},
                    BadFile{"two_sinks_one_node", "two_sinks_one_node", "sinks[1].node"},
                    BadFile{"no_sinks", "no_sinks", "sinks"},
                    BadFile{"no_edges", "no_edges", "edges"},
                    BadFile{"sink_two_loads", "sink_two_loads", "sinks[0]"},
                    BadFile{"sink_no_load", "sink_no_load", "sinks[0].c_ff"},
                    BadFile{"pin_form", "pin_form", "sinks[0].pin"},
                    BadFile{"edge_name_twice", "edge_name_twice", "edges[1].name"}),
    [](const testing::TestParamInfo<BadFile>& info) { return std::string(info.param.file); });

namespace {

// A library of inv_1 and a22o_1 for the reader: inv_1 A inverts, a22o_1 A1 has one group in A2&!B1&!B2, and the
// inputs are 2 fF rising and 3 fF falling so that the edge shows
CellLookup stub_cells(std::vector<std::string>* asked = nullptr) {
    CellLookup cells;
    cells.pin_capacitance = [asked](const std::string& cell, const std::string& pin, std::optional<bool> rising) {
        if (asked) asked->push_back(cell + "/" + pin + (rising ? (*rising ? " rise" : " fall") : " either"));
        if (cell != "sky130_fd_sc_hd__inv_1" || pin != "A") throw std::runtime_error("no input " + pin + " of " + cell);
        return !rising ? 3e-15 : *rising ? 2e-15 : 3e-15;
    };
    cells.output_rises = [](Driver& driver) {
        std::string cell = driver.cell.find("__") == std::string::npos ? "sky130_fd_sc_hd__" + driver.cell : driver.cell;
        if (cell != "sky130_fd_sc_hd__inv_1" && cell != "sky130_fd_sc_hd__a22o_1")
            throw FieldError("cell", "the library has no cell " + driver.cell);
        bool inverter = cell == "sky130_fd_sc_hd__inv_1";
        if (driver.pin != (inverter ? "A" : "A1")) throw FieldError("pin", driver.pin + " is not an input of " + cell);
        if (driver.when != (inverter ? "" : "A2&!B1&!B2"))
            throw FieldError("when", "no timing group of " + cell + " " + driver.pin + " has when '" + driver.when + "'");
        driver.cell = cell;
        return inverter ? !driver.input_rises : driver.input_rises;
    };
    return cells;
}

// Read a file that must fail, with the stub library
std::string driven_failure(const std::string& path) {
    try {
        Net net = read_net(path, stub_cells());
        ADD_FAILURE() << path << " was read as net " << net.name;
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(NetFileDriven, DriverAndPinLoadsOfTheOutputEdge) {
    std::string path = bad("driver_edge_word.json");
    std::string text = kept::test::read_text(path);
    auto folder = kept::test::scratch("driven");

    // A rising input into inv_1 gives a falling output, so the sink takes its fall capacitance
    for (const char* edge : {"rise", "fall"}) {
        std::string written = text;
        written.replace(written.find("\"up\""), 4, std::string("\"") + edge + "\"");
        std::string file = (folder / (std::string(edge) + ".json")).string();
        std::ofstream(file) << written;
        std::vector<std::string> asked;
        Net net = read_net(file, stub_cells(&asked));
        std::cout << "[ netfile  ] input " << edge << ": driver " << net.driver->cell << " " << net.driver->pin
                  << ", sink load " << net.sinks[0].load << " F" << std::endl;
        ASSERT_TRUE(net.driver.has_value());
        bool input_rises = std::string(edge) == "rise";
        EXPECT_EQ(net.driver->cell, "sky130_fd_sc_hd__inv_1");
        EXPECT_EQ(net.driver->input_rises, input_rises);
        EXPECT_EQ(net.driver->output_rises, !input_rises);
        EXPECT_DOUBLE_EQ(net.driver->transition, 85.6e-12);
        EXPECT_EQ(net.driver->transition_text, "85.6p");
        EXPECT_EQ(net.source.node, "pin");
        EXPECT_EQ(net.source.rs, 0);
        EXPECT_EQ(net.source.ls, 0);
        EXPECT_EQ(asked, std::vector<std::string>{std::string("sky130_fd_sc_hd__inv_1/A") + (input_rises ? " fall" : " rise")});
        EXPECT_DOUBLE_EQ(net.sinks[0].load, input_rises ? 3e-15 : 2e-15);
    }

    // A net with a source asks for either edge
    std::vector<std::string> asked;
    read_net(good("pin_load.json"), stub_cells(&asked));
    EXPECT_EQ(asked, std::vector<std::string>{"sky130_fd_sc_hd__inv_1/A either"});

    // A driver cannot be read without a library to check it against
    std::string rising = (folder / "rise.json").string();
    std::string message = failure(rising);
    expect_names(message, rising, "driven", "driver");
    EXPECT_NE(message.find("no cell library"), std::string::npos) << message;
}

TEST(NetFileDriven, EveryFaultIsRefusedByField) {
    struct Case {
        const char* file;
        const char* field;
        const char* text;
    };
    const Case cases[] = {{"driver_and_source", "driver", "either"},
                          {"driver_missing", "source", "no driver"},
                          {"driver_unknown_cell", "driver.cell", "nokit_inv_1"},
                          {"driver_output_pin", "driver.pin", "Y is not an input"},
                          {"driver_unknown_when", "driver.when", "A2&B1&B2"},
                          {"driver_edge_word", "driver.edge", "'up' is neither rise nor fall"},
                          {"driver_negative_transition", "driver.transition_ps", "must not be negative"},
                          {"driver_missing_transition", "driver.transition_ps", "missing"}};
    for (const auto& item : cases) {
        std::string path = bad(std::string(item.file) + ".json");
        ASSERT_TRUE(std::filesystem::exists(path)) << path;
        std::string message = driven_failure(path);
        std::cout << "[ netfile  ] " << item.file << ": " << message << std::endl;
        expect_names(message, path, "driven", item.field);
        EXPECT_NE(message.find(item.text), std::string::npos) << message;
    }
}
