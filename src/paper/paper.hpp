// The reference document's line cases
#pragma once

#include "moments/line.hpp"
#include "moments/tree.hpp"
#include "net/net.hpp"
#include "poles/model.hpp"
#include "poles/poles.hpp"
#include "spice/runner.hpp"

#include <map>
#include <string>
#include <vector>

namespace kept::paper {

// One line case: its values as text for ngspice, in SI for KEPT, and the document's figures
struct Case {
    std::string id;
    std::string note;
    std::map<std::string, std::string> spice;   // rpu lpu cpu length rs ls ct
    moments::Line line;
    double document_spice = 0;                   // s, NaN where the document gives none
    double document_elmore = 0;
    double document_model = 0;
};

struct Row {
    Case input;
    moments::Coefficients coefficients;
    poles::PoleClass pole_class = poles::PoleClass::real;
    double zeta = 0;
    double exact = 0;         // the exact two-pole core's t90
    double model = 0;         // KEPT's t90: the core, corrected by the 90% table inside the domain
    bool inside = false;
    std::string outside;      // why the case lies outside the domain
    double outside_error = 0; // worst error measured outside the domain, printed beside the figure
    double document = 0;      // the document's closed form
    double elmore = 0;
    double sakurai = 0;
    double ladder = 0;        // ngspice references, NaN when the run failed
    double ltra = 0;
    std::string failure;      // why KEPT or the ladder gave no delay
    double error = 0;         // KEPT against the ladder
    double bound = 0;
    bool pass = false;
};

// A Table 4 row: the Figure 5 tree with the row's line, driver and load, timed to N4
struct TreeRow {
    std::string id;
    net::Net net;
    moments::Coefficients coefficients;        // KEPT: main path, pi segments
    moments::Coefficients document_path;       // the document's two L segments an edge
    moments::Coefficients full;                // whole network, off-path R and L kept
    poles::PoleClass pole_class = poles::PoleClass::real;
    double zeta = 0;
    double exact = 0;          // the exact two-pole core on the main path
    double model = 0;          // KEPT's t90
    bool inside = false;
    std::string outside;
    double outside_error = 0;
    double document = 0;       // the document's closed form on its two-L main path
    double elmore = 0;         // 2.3 b1 on the same path
    double full_exact = 0;     // exact two-pole delay of the whole network's b1 and b2
    double ladder = 0;
    double ltra = 0;
    double document_spice = 0, document_elmore = 0, document_model = 0;
    std::string failure;
    double error = 0;
    double bound = 0;
    bool pass = false;
};

struct Settings {
    std::string fixture = "tests/fixtures/paper_tables.csv";
    std::string own_cases = "tests/cases/paper/double_pole.csv";
    std::string ladder_template = "spice/ideal_ladder.sp.in";
    std::string ltra_template = "spice/ideal_ltra.sp.in";
    int segments = 200;       // pi segments of the ladder, from the convergence run
    int steps = 4000;         // transient steps a point, from the convergence run
    bool ltra = true;
    poles::Levels levels;            // the library's thresholds; the document's cases add 90%
    poles::DelayModel delay_model;   // KEPT's fitted tables
    std::string tree = "tests/cases/figure5_tree.json";
    std::string tree_cases = "tests/fixtures/paper_table4.csv";
    std::string tree_ladder_template = "spice/tree_ladder.sp.in";
    std::string tree_ltra_template = "spice/tree_ltra.sp.in";
    std::string tree_sink = "N4";
    int tree_segments = 50;          // pi segments an edge in the tree ladder, from the convergence run
    moments::Segment model = moments::Segment::pi;
    int model_segments = 2;          // segments an edge on KEPT's main path
    std::vector<std::string> only;   // case ids to judge; empty for all
    spice::Options run;
};

constexpr double threshold = 0.9;
constexpr double overdamped_bound = 0.05;
constexpr double underdamped_bound = 0.10;

std::vector<Case> read_cases(const std::string& path);
double solve_double_pole_rs(const moments::Line& line);
double bound_for(poles::PoleClass pole_class);
std::vector<Row> run(const Settings& settings);
std::vector<TreeRow> run_trees(const Settings& settings);
std::string report(const std::vector<Row>& rows, const std::vector<TreeRow>& trees, const std::string& made_by);

}  // namespace kept::paper
