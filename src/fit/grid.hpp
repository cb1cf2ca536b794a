// The grid of ideal-source nets and the fixed draw
#pragma once

#include "moments/line.hpp"
#include "net/net.hpp"
#include "poles/model.hpp"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace kept::fit {

// How a sample is used: fitted, judged from the grid's other half, judged from the draw, or a probe
// case whose misses must stand on the pending list
enum class Role { train, judge, draw, probe };
std::string role_name(Role role);

// One path from an ideal source to a sink
struct Sample {
    std::string key;
    Role role = Role::train;
    std::string group;              // the grid's line, "draw line" or "draw tree"
    bool step = false;
    double transition = 0;          // Liberty transition, s, 0 for a step
    poles::Path path;

    // A grid net or a drawn line: totals, and the texts that ngspice gets
    moments::Line line;
    std::map<std::string, std::string> spice;   // rpu lpu cpu length rs ls ct
    std::array<int, 4> index{};                 // length, R_S, C_T and input; the step is input 0

    // A drawn tree: its position in the draw and the sink
    std::size_t net = 0;
    std::string sink;
};

struct GridLine {
    std::string name;
    std::string r_per_um, l_per_um, c_per_um;   // as written, in ohm/um, pH/um and fF/um
    std::vector<std::string> ls;                // pH
};

struct Grid {
    std::string file;
    std::vector<GridLine> lines;
    std::vector<std::string> lengths, rs, ct, transitions;   // um, ohm, fF, ps
    std::string step_line;
    std::vector<std::string> step_lengths, step_rs;
};

// Read a grid definition (tests/cases/fit/grid.json); any fault names the file and the key
Grid read_grid(const std::string& path);

// The checkerboard on the grid's indices: a net trains when their sum is even
bool trains(const std::array<int, 4>& index);

// Every net of the grid, ramps first, then the step column
std::vector<Sample> grid_samples(const Grid& grid);

// The draw: every net file of a folder, in name order, and one sample a sink
std::vector<net::Net> read_draw(const std::string& folder);
std::vector<Sample> draw_samples(const std::vector<net::Net>& nets, const poles::Levels& levels, int segments,
                                 Role role = Role::draw, std::size_t first = 0);

}  // namespace kept::fit
