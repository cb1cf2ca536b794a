// Timed paths: OpenSTA on KEPT's SDF against the transistor runs, and the path gate
#pragma once

#include "spice/path_deck.hpp"

#include <map>
#include <string>
#include <vector>

namespace kept::check {

// The path gate: OpenSTA's path delay on KEPT's SDF within 10% of ngspice's
constexpr double path_bound = 0.10;

struct PathList {
    std::string design;                  // the design's name
    std::vector<spice::PathSpec> paths;
};

// Read a path list; a missing field, a path of no pins or two paths of one name are errors naming the file
PathList read_path_list(const std::string& path);

// Arrivals of a report_checks -format json path at each of the pins, in s; a pin that the path does not pass, a
// path that is not exactly one, and a garbled text are errors
std::vector<double> path_arrivals(const std::string& json, const std::vector<std::string>& pins,
                                  const std::string& name);

// OpenSTA's figures of one path and start edge: its delay to the end port and the arrival at every through pin
struct StaPath {
    double delay = 0;
    std::vector<double> arrivals;
};

// The time_paths script's output: by "sdf" or "elmore", then by path and edge ("p1 rise"). A missing path or
// edge, a garbled line and a missing last line are errors.
std::map<std::string, std::map<std::string, StaPath>> read_time_paths(const std::string& text, const std::string& name,
                                                                     const std::vector<spice::PathSpec>& paths);

struct PathVerdict {
    std::string path;                    // "p1 rise"
    double ngspice = 0;
    double sta = 0;
    double error = 0;                    // relative
    bool pass = false;
};

// Judge every path and edge; a path with no ngspice or no OpenSTA figure is an error
std::vector<PathVerdict> judge_paths(const std::map<std::string, double>& ngspice,
                                     const std::map<std::string, StaPath>& sta);

// Index of the verdict of the largest error by size, the first of equal ones
std::size_t worst_path(const std::vector<PathVerdict>& verdicts);

}  // namespace kept::check
