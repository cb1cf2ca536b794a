// Liberty library model
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace kept::liberty {

// Header values that KEPT reads from a library and writes into its own.
// Percentages are as Liberty gives them; units are SI per Liberty unit.
struct Header {
    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 1;
    std::string time_unit_text;          // as written, e.g. "1ns"
    double time_unit = 0;                // seconds per time unit
    double capacitive_load_value = 0;    // the number of capacitive_load_unit
    std::string capacitive_load_text;    // its unit word, e.g. "pf"
    double capacitance_unit = 0;         // farads per capacitance unit
    double nom_voltage = 0;
    double nom_temperature = 0;
    double nom_process = 0;
};

// NLDM table in SI units: index_1 is input transition (s), index_2 is
// total output capacitance (F), values are row-major with index_1 outer.
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<double> values;

    double at(std::size_t i, std::size_t j) const { return values.at(i * index_2.size() + j); }
    double lookup(double transition, double capacitance) const;
};

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate or non_unate
    std::string when;          // empty for an arc without side inputs
    std::string sdf_cond;
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

struct Pin {
    std::string name;
    std::string direction;          // input or output
    double rise_capacitance = 0;    // F, inputs only
    double fall_capacitance = 0;
    double max_transition = 0;      // s, 0 when not written
    std::string function;           // outputs only, Liberty syntax
    double max_capacitance = 0;     // F, outputs only
    std::vector<TimingArc> timing;  // outputs only
};

struct PgPin {
    std::string name;
    std::string pg_type;  // primary_power, primary_ground, nwell, pwell
};

struct Cell {
    std::string name;
    double area = 0;  // um^2
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;
};

struct Library {
    std::string name;
    std::vector<std::string> comments;  // written at the top, one per line
    Header header;
    std::string operating_conditions;   // corner name
    double process = 1;
    double voltage = 0;
    double temperature = 0;
    std::vector<std::pair<std::string, double>> voltage_map;
    std::vector<Cell> cells;
};

}  // namespace kept::liberty
