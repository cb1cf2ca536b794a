// SDF, Verilog and driven-net files of a design
#pragma once

#include "design/timing.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace kept::design {

// SDF 3.0 in ps: every timing group's IOPATH under its sdf_cond, and every net's INTERCONNECT
std::string sdf_text(const Design& design, const DesignTiming& timing);

// Structural Verilog, with bus ports grouped and constants as primary inputs
std::string verilog_text(const Design& design, const liberty::Library& library);

// SPEF (IEEE 1481) of every net as a ladder of pi segments an edge, with R and C and no inductance; the pins take
// their capacitance from the Liberty, so the SPEF holds the wire's alone
std::string spef_text(const Design& design, int segments, const std::string& date);

// For the SPEF read check: each net's wire capacitance, and each sink's b1 at R_S = 0 from the wire alone and with
// the loads of either edge
std::string spef_figures_csv(const Design& design, const DesignTiming& timing, int segments);

// The delays of an SDF file, in s, as (rise, fall)
struct SdfDelays {
    std::map<std::string, std::pair<double, double>> iopaths;         // iopath_key
    std::map<std::string, std::pair<double, double>> interconnects;   // interconnect_key
};

std::string iopath_key(const std::string& instance, const std::string& cond, const std::string& input,
                       const std::string& output);
std::string interconnect_key(const std::string& from, const std::string& to);

// Read the delays of an SDF text; a construct it does not know, a value that is no number and unbalanced
// parentheses are errors naming the line
SdfDelays read_sdf(const std::string& text, const std::string& name);

// One figure of a driven-net file against the SDF entry that carries it
struct SdfFigure {
    std::string net;       // the driven net's name
    std::string sink;      // its sink node, empty for the stage delay
    std::string figure;    // stage_delay or wire_delay
    std::string key;       // iopath_key or interconnect_key
    bool rises = true;     // the SDF value's edge: the output's for an IOPATH, the sink's for an INTERCONNECT
};

struct DrivenFiles {
    std::vector<std::pair<std::string, std::string>> nets;   // file name and text
    std::vector<SdfFigure> figures;
};

// Driven-net files of one net of the design, one an output edge, each with its worst group's driver
DrivenFiles driven_files(const Design& design, const DesignTiming& timing, const std::string& net_name);

// The figures as CSV, and back
std::string figures_csv(const std::vector<SdfFigure>& figures);
std::vector<SdfFigure> read_figures_csv(const std::string& text, const std::string& name);

}  // namespace kept::design
