// Cell characterisation in ngspice
#pragma once

#include "kit/corner.hpp"
#include "kit/sensitize.hpp"
#include "kit/verilog.hpp"
#include "liberty/model.hpp"
#include "characterize/refine.hpp"
#include "spice/runner.hpp"
#include "stage/stage.hpp"

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace kept::characterize {

struct Settings {
    std::string pdk_root;
    std::string corner = "tt_025C_1v80";
    std::vector<std::string> cells;            // short or full names
    std::string deck_template = "spice/cell_arc.sp.in";
    std::size_t transition_points = 8;
    std::size_t load_points = 8;
    double min_transition = 10e-12;            // s
    double max_transition = 1.5e-9;            // s
    double min_load = 0.5e-15;                 // F
    double transition_limit = 1.5e-9;          // output transition that sets max_capacitance
    double capacitance_transition = 50e-12;    // input transition of the pin capacitance point
    int steps = 2000;                          // transient steps a point, from the convergence run
    double figure_span = 64;                   // the steps span at most this many times a point's shorter figure
    double finest = 16;                        // and never less than the run over this factor
    Rule rule;                                 // index points added between points
    std::string grids_from;                    // a KEPT library whose index values are simulated as they stand
    bool drive = true;                         // driver current tables and output capacitance
    std::string drive_template = "spice/cell_drive.sp.in";
    std::string capacitance_template = "spice/cell_cout.sp.in";
    int drive_steps = 500;                     // transient steps a drive run, from its convergence run
    std::size_t drive_loads_between = 3;       // drive loads in each interval of the first grid's loads
    std::size_t drive_shard_runs = 20;         // drive transients a shard, each shard loading the models once
    std::vector<double> capacitance_levels{0.25, 0.5, 0.75};   // output held at these shares of the supply
    double calibration_resistance = 2000;      // ohm, from 0.5 fF at the pin to the fifth table load
    std::size_t shard_points = 200;            // each shard loads the models once, about 5 s
    spice::Options run;
};

// Delay and transition against load, for one timing group and edge
struct Curve {
    std::vector<double> loads, delays, transitions;
};

// One timing group: an input, the output, a side state and the sense in it
struct ArcState {
    std::string input;
    std::string output;
    kit::SideState side;
    bool inverting = false;
};

// Input edge, transition and load of one point, and what it measured
struct Sample {
    std::size_t arc = 0;
    bool input_rises = true;
    double transition = 0;
    double load = 0;
    double delay = 0;
    double output_transition = 0;
    double charge = 0;
    double span = 0;                           // time that the step count covers; 0 for the whole run
};

// A cell's deck: its fields, point columns and timing groups
struct Bench {
    const Settings* settings = nullptr;
    liberty::Header header;
    double vdd = 0;
    std::string cell;
    std::vector<std::string> inputs;
    std::string output;
    std::vector<ArcState> arcs;
    std::string deck_template;
    std::map<std::string, std::string> fields;
    std::vector<std::string> columns;
};

// The worst centre of one output edge of a timing group, after refinement
struct EdgeVerdict {
    std::string id;                      // cell/arc[when]/table, as a pending row names it
    bool pass = false;
    CellCheck worst;
};

struct CellReport {
    std::string cell;
    bool ok = false;
    std::vector<std::string> failures;   // point keys with their reasons
    std::size_t points = 0;
    std::size_t simulated = 0;
    double ngspice_seconds = 0;          // spent simulating now, summed over its shards
    double max_capacitance = 0;
    double corner_transition = 0;        // slowest transition at max_capacitance, from the grid
    std::size_t groups = 0;              // timing groups written
    Refinement refinement;
    double refinement_seconds = 0;       // ngspice time of the centre and added grid stages
    std::size_t fine_points = 0;         // points run again with a finer step
    std::size_t finest_points = 0;       // of which at the finest step allowed
    double fine_seconds = 0;
    std::vector<EdgeVerdict> verdicts;
    std::size_t drive_runs = 0;          // transients of the driver current tables
    double drive_seconds = 0;
    double drive_began = 0;              // steady clock seconds at the start and end of the drive sweep
    double drive_ended = 0;
    double capacitance_seconds = 0;
    double calibration_seconds = 0;      // fitting C_out, not ngspice
    std::vector<stage::DriveTable> drive;
};

struct Report {
    liberty::Library library;            // only the cells that passed
    std::vector<stage::DriveTable> drive;   // of the cells that passed
    std::vector<CellReport> cells;
    std::size_t points = 0;
    std::size_t simulated = 0;
    double ngspice_seconds = 0;
    double seconds = 0;
};

// One point of a drive sweep as its transient's vector file is read
struct DrivePin {
    bool first = false;        // the point whose transient writes the group's vectors
    std::size_t node = 0;      // instance, 1 on
    double start = 0;          // pin voltage before the edge, V
    double swing = 0;          // V, negative on a falling edge
};

// The drive sweep of a cell: one transient for each kept timing group, input edge and index transition, with the
// drive loads and the calibration load as consecutive points
struct DriveSweep {
    spice::Sweep sweep;
    std::vector<DrivePin> pins;                          // a point each
    std::vector<std::pair<std::size_t, double>> runs;    // grid and input transition of each transient
    std::vector<double> loads;
    stage::PiLoad calibration;
};

std::vector<ArcState> arc_states(const kit::CellView& view);
Bench make_bench(const Settings& settings, const liberty::Header& header, const kit::Corner& corner,
                 const std::string& cell, const kit::CellView& view, const std::vector<std::string>& ports,
                 const std::string& models, const std::string& netlist, const std::string& deck_template);
bool measure(const Bench& bench, const std::string& stage, std::vector<Sample>& samples,
             const std::vector<double>& stops, CellReport& report);
double ramp_time(const liberty::Header& header, double transition, bool rising);

std::vector<double> geometric(double first, double last, std::size_t count);
// Shares of the swing at which a drive run times the pin
std::vector<double> drive_levels();
DriveSweep drive_sweep(const Bench& bench, const std::vector<std::string>& ports, const std::vector<Grid>& grids,
                       const std::vector<bool>& group_passes, double max_capacitance,
                       const std::function<double(const Sample&)>& estimate_stop);
// Every level's last crossing in the edge's direction after the input starts, as x1 on, for the points of a drive
// shard, from the vector files that their transients wrote; each file is deleted once read, and a missing or
// garbled file or a level never crossed fails the point by name
void read_drive_vectors(const std::filesystem::path& folder, const std::vector<DrivePin>& pins,
                        const std::vector<std::size_t>& members, std::vector<spice::Result>& results);
// The first grid's loads with each interval cut geometrically into equal ratios
std::vector<double> drive_loads(const std::vector<double>& table_loads, std::size_t between);
// Log-log interpolation in load, with the end segments extended
double interpolate_log(const std::vector<double>& loads, const std::vector<double>& values, double load);
// Smallest load at which any curve's transition reaches the limit; NaN when none does
double least_crossing(const std::vector<Curve>& curves, double limit);
double crossing_load(const std::vector<double>& loads, const std::vector<double>& transitions, double limit);
// Rounding max_capacitance down to three digits costs under 1% of the limit
constexpr double max_capacitance_low = 0.98;
constexpr double max_capacitance_high = 1.001;
double round_down(double value, int digits);
std::string check_max_capacitance(const std::vector<double>& corner_transitions, double limit);
// Time that a point's step count covers on its second run: its run or less where a figure is short
double step_span(const Settings& settings, const Sample& sample, double stop);
double pin_capacitance(const std::vector<double>& charges, double swing);

Report run(const Settings& settings);

}  // namespace kept::characterize
