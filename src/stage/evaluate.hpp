// A driver stage with its baselines
#pragma once

#include "liberty/model.hpp"
#include "stage/baselines.hpp"
#include "stage/stage.hpp"
#include "stage/stage_run.hpp"

#include <string>
#include <vector>

namespace kept::stage {

struct StageQuery {
    std::string cell;            // short or full name
    std::string pin;             // the switching input
    std::string when;            // the timing group's when, empty for a group without one
    bool input_rises = true;
    double transition = 0;       // Liberty transition at the input, s
    PiLoad load;
    int steps = default_steps;
};

struct StageFigures {
    std::string name;            // cell pin edge, for messages
    bool output_rises = true;
    double c_out = 0;
    StageResult model;
    TableFigures lumped;         // the tables at the total capacitance
    TableFigures effective;      // the tables at one effective capacitance
};

// A timing group of a cell's input in one side state
struct Group {
    const liberty::Cell* cell = nullptr;
    const liberty::Pin* output = nullptr;
    const liberty::TimingArc* timing = nullptr;
    bool inverting = false;
};

// Find the group; a cell the library lacks, a pin that is not an input, a when that no group of the arc has and a
// group without a single sense each throw net::FieldError naming cell, pin or when
Group find_group(const liberty::Library& library, const std::string& cell, const std::string& pin,
                 const std::string& when);

// Output thresholds of an edge as shares of the swing moved
Levels output_levels(const liberty::Header& header, bool output_rises);

// Check the query against the library and the tables, and run the stage and both baselines
StageFigures evaluate(const liberty::Library& library, const std::vector<DriveTable>& tables, const StageQuery& query);

}  // namespace kept::stage
