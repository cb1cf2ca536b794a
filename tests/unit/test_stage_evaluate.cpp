// Stage queries against a library and current tables of the test's own
#include "common/strings.hpp"
#include "stage/calibrate.hpp"
#include "stage/drive_file.hpp"
#include "stage/evaluate.hpp"
#include "stage/stage_run.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <stdexcept>
#include <string>

using namespace kept::stage;

namespace {

const double femto = 1e-15, pico = 1e-12;

// An inverter whose pull-down and pull-up are ideal 2 kohm and 3 kohm resistors, switched at 5 ps
DriveTable resistor_table(bool output_rises) {
    DriveTable table;
    table.cell = "sky130_fd_sc_hd__inv_1";
    table.related_pin = "A";
    table.output_rises = output_rises;
    table.c_out = 2 * femto;
    double resistance = output_rises ? 3000 : 2000;
    for (double transition : {10 * pico, 100 * pico}) {
        DriveCurves curves;
        curves.transition = transition;
        for (int load = 0; load < 8; ++load) curves.loads.push_back(0.5 * femto * std::pow(2.0, load));
        for (int level = 1; level < 50; ++level) curves.levels.push_back(0.02 * level);
        for (double load : curves.loads) {
            std::vector<double> times;
            for (double level : curves.levels)
                times.push_back(5 * pico + transition / 10 - resistance * (load + table.c_out) * std::log1p(-level));
            curves.times.push_back(times);
        }
        table.transitions.push_back(curves);
    }
    return table;
}

kept::liberty::Table flat(double value) {
    kept::liberty::Table table;
    table.index_1 = {10 * pico, 100 * pico};
    table.index_2 = {0.5 * femto, 64 * femto};
    table.values = {value, value, value, value};
    return table;
}

kept::liberty::Library inverter_library() {
    kept::liberty::Library library;
    library.name = "test_library";
    auto& header = library.header;
    header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 80;
    header.slew_derate_from_library = 1;

    kept::liberty::Cell cell;
    cell.name = "sky130_fd_sc_hd__inv_1";
    kept::liberty::Pin input;
    input.name = "A";
    input.direction = "input";
    kept::liberty::Pin output;
    output.name = "Y";
    output.direction = "output";
    kept::liberty::TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.cell_rise = arc.cell_fall = flat(20 * pico);
    arc.rise_transition = arc.fall_transition = flat(30 * pico);
    output.timing.push_back(arc);
    cell.pins = {input, output};
    library.cells.push_back(cell);
    return library;
}

}  // namespace

TEST(StageEvaluate, InverterFollowsItsResistorInBothEdges) {
    std::printf("a rising input gives the falling pin of the 2 kohm pull-down, a falling one the 3 kohm pull-up\n");
    auto library = inverter_library();
    std::vector<DriveTable> tables{resistor_table(true), resistor_table(false)};
    for (bool input_rises : {true, false}) {
        StageQuery query{"inv_1", "A", "", input_rises, 10 * pico, {8 * femto, 0, 0}, kept::stage::default_steps};
        auto figures = evaluate(library, tables, query);
        double resistance = input_rises ? 2000 : 3000;
        double tau = resistance * 10 * femto;
        EXPECT_EQ(figures.output_rises, !input_rises);
        EXPECT_NEAR(figures.model.delay, 5 * pico + 1 * pico + tau * std::log(2.0), 1e-3 * tau);
        EXPECT_NEAR(figures.model.transition, tau * std::log(4.0), 1e-3 * tau);
        EXPECT_DOUBLE_EQ(figures.lumped.delay, 20 * pico);
        EXPECT_DOUBLE_EQ(figures.effective.transition, 30 * pico);
    }
}

TEST(StageEvaluate, OutputLevelsOfEachEdge) {
    std::printf("10%%/90%% slews and 40%%/60%% delay thresholds as shares of the swing moved\n");
    kept::liberty::Header header;
    header.output_threshold_pct_rise = 40;
    header.output_threshold_pct_fall = 60;
    header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 10;
    header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 90;
    header.slew_derate_from_library = 0.5;
    auto rising = output_levels(header, true);
    auto falling = output_levels(header, false);
    EXPECT_DOUBLE_EQ(rising.delay, 0.4);
    EXPECT_DOUBLE_EQ(falling.delay, 0.4);
    EXPECT_DOUBLE_EQ(rising.first, 0.1);
    EXPECT_DOUBLE_EQ(falling.first, 1 - 0.9);
    EXPECT_DOUBLE_EQ(falling.second, 0.9);
    EXPECT_DOUBLE_EQ(rising.derate, 0.5);
}

TEST(StageEvaluate, RefusesBadInputByName) {
    std::printf("a cell the kit lacks, an output pin, an unknown pin, an unknown when, a transition off the index\n");
    auto library = inverter_library();
    std::vector<DriveTable> tables{resistor_table(true), resistor_table(false)};
    auto refused = [&](StageQuery query, const std::string& named) {
        try {
            evaluate(library, tables, query);
        } catch (const std::exception& error) {
            std::string message = error.what();
            EXPECT_NE(message.find(named), std::string::npos) << message;
            return;
        }
        ADD_FAILURE() << "accepted a query that names " << named;
    };
    StageQuery good{"inv_1", "A", "", true, 50 * pico, {8 * femto, 0, 0}, kept::stage::default_steps};
    ASSERT_NO_THROW(evaluate(library, tables, good));

    StageQuery query = good;
    query.cell = "nokit_inv_1";
    refused(query, "nokit_inv_1");
    query = good;
    query.pin = "Y";
    refused(query, "Y is not an input");
    query = good;
    query.pin = "B";
    refused(query, "B is not an input");
    query = good;
    query.when = "!B";
    refused(query, "'!B'");
    query = good;
    query.transition = 100.1 * pico;
    refused(query, "stage sky130_fd_sc_hd__inv_1 A rise");
    query = good;
    query.transition = 9.9 * pico;
    refused(query, "stage sky130_fd_sc_hd__inv_1 A rise");

    // A load that needs more steps than the count allows
    query = good;
    query.load = {8 * femto, 1000, 50 * femto};
    query.steps = 1000;
    refused(query, "stage sky130_fd_sc_hd__inv_1 A rise");
    query.steps = kept::stage::default_steps;
    EXPECT_NO_THROW(evaluate(library, tables, query));

    // A table that the file lacks
    std::vector<DriveTable> rising_only{resistor_table(true)};
    EXPECT_THROW(evaluate(library, rising_only, good), std::runtime_error);
}

TEST(StageEvaluate, DriveFileRoundTripAndGarbledLines) {
    std::printf("the tables written and read back, then a file with each kind of fault\n");
    std::vector<DriveTable> tables{resistor_table(true), resistor_table(false)};
    tables[1].when = "B&!C";
    std::string text = write_drive(tables, {"written by the test"});
    auto back = read_drive(text, "round.drive");
    ASSERT_EQ(back.size(), 2u);
    EXPECT_EQ(back[1].when, "B&!C");
    EXPECT_EQ(back[0].when, "");
    EXPECT_FALSE(back[1].output_rises);
    EXPECT_NEAR(back[0].c_out, 2 * femto, 1e-9 * femto);
    ASSERT_EQ(back[0].transitions.size(), 2u);
    double time = tables[0].transitions[1].times[7][48];
    EXPECT_NEAR(back[0].transitions[1].times[7][48], time, 1e-9 * time);
    EXPECT_NO_THROW(find_drive(back, "sky130_fd_sc_hd__inv_1", "A", "B&!C", false));
    EXPECT_THROW(find_drive(back, "sky130_fd_sc_hd__inv_1", "A", "B&!C", true), std::runtime_error);

    // Break one line at a time
    auto fails = [&](const std::string& from, const std::string& to) {
        std::string broken = text;
        auto at = broken.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        broken.replace(at, from.size(), to);
        EXPECT_THROW(read_drive(broken, "broken.drive"), std::runtime_error) << to;
    };
    fails(" rise ", " up ");
    fails("transition 1e-11", "transition -1e-11");
    fails("transition 1e-10", "transition 1e-12");
    fails("levels 0.02", "levels 0.5");
    fails("times ", "times 1e-9 ");
    fails("times ", "times x");
    fails("end\n", "");
    EXPECT_THROW(read_drive("", "empty.drive"), std::runtime_error);
    EXPECT_THROW(read_drive(text.substr(0, text.size() / 4), "cut.drive"), std::runtime_error);
}

TEST(StageCalibration, FitRecoversTheOutputCapacitance) {
    std::printf("a calibration load run by the model at C_out = 2 fF gives back 2 fF from a small-signal 3 fF\n");
    DriveTable table = resistor_table(false);
    table.c_out_ac = 3 * femto;
    table.calibration_load = {0.5 * femto, 2000, 20 * femto};
    auto levels = output_levels(inverter_library().header, false);
    for (auto& curves : table.transitions) {
        auto run = run_stage(curves, 2 * femto, table.calibration_load, levels, default_steps, "calibration");
        curves.calibration = run.times;
    }
    double fitted = fit_output_capacitance(table, levels, "calibration");
    EXPECT_NEAR(fitted, 2 * femto, 1e-3 * femto);
    EXPECT_NEAR(calibration_error(table, 2 * femto, levels, "calibration"), 0, 1e-12);
    EXPECT_GT(calibration_error(table, 3 * femto, levels, "calibration"), calibration_error(table, 2.5 * femto, levels, "calibration"));

    // A fit at the range's end, a table with no calibration run, no calibration load, or no small-signal value
    table.c_out_ac = 0.8 * femto;
    EXPECT_NEAR(fit_output_capacitance(table, levels, "calibration"), 1.6 * femto, 1e-3 * femto);
    table.c_out_ac = 3 * femto;
    DriveTable missing = table;
    missing.transitions[1].calibration.clear();
    EXPECT_THROW(fit_output_capacitance(missing, levels, "calibration"), std::runtime_error);
    DriveTable unloaded = table;
    unloaded.calibration_load = {};
    EXPECT_THROW(fit_output_capacitance(unloaded, levels, "calibration"), std::runtime_error);
    DriveTable no_value = table;
    no_value.c_out_ac = 0;
    EXPECT_THROW(fit_output_capacitance(no_value, levels, "calibration"), std::runtime_error);
}

TEST(StageEvaluate, NumbersAreWholeFiniteWords) {
    double value = 0;
    EXPECT_TRUE(kept::strings::parse_number("1.5e-12", value));
    EXPECT_DOUBLE_EQ(value, 1.5e-12);
    EXPECT_TRUE(kept::strings::parse_number("-3", value));
    EXPECT_FALSE(kept::strings::parse_number("1.5x", value));
    EXPECT_FALSE(kept::strings::parse_number("", value));
    EXPECT_FALSE(kept::strings::parse_number("nan", value));
    EXPECT_FALSE(kept::strings::parse_number("inf", value));
    EXPECT_FALSE(kept::strings::parse_number("1e999", value));
}
