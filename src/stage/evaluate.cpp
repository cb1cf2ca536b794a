// A driver stage with its baselines
#include "stage/evaluate.hpp"

#include "kit/paths.hpp"
#include "stage/drive_file.hpp"
#include "stage/stage_run.hpp"

#include <stdexcept>

namespace kept::stage {

Levels output_levels(const liberty::Header& header, bool output_rises) {
    Levels levels;
    if (output_rises) {
        levels.delay = header.output_threshold_pct_rise / 100;
        levels.first = header.slew_lower_threshold_pct_rise / 100;
        levels.second = header.slew_upper_threshold_pct_rise / 100;
    } else {
        levels.delay = 1 - header.output_threshold_pct_fall / 100;
        levels.first = 1 - header.slew_upper_threshold_pct_fall / 100;
        levels.second = 1 - header.slew_lower_threshold_pct_fall / 100;
    }
    levels.derate = header.slew_derate_from_library;
    return levels;
}

StageFigures evaluate(const liberty::Library& library, const std::vector<DriveTable>& tables, const StageQuery& query) {
    // Find the cell, its input and the timing group
    std::string cell_name = kit::full_name(query.cell);
    const liberty::Cell* cell = nullptr;
    for (const auto& candidate : library.cells)
        if (candidate.name == cell_name) cell = &candidate;
    if (!cell) throw std::runtime_error("the library " + library.name + " has no cell " + query.cell);
    const liberty::Pin* input = nullptr;
    const liberty::Pin* output = nullptr;
    for (const auto& pin : cell->pins) {
        if (pin.name == query.pin) input = &pin;
        if (pin.direction == "output") output = &pin;
    }
    if (!input || input->direction != "input")
        throw std::runtime_error(query.pin + " is not an input of " + cell_name);
    if (!output) throw std::runtime_error(cell_name + " has no output pin");
    const liberty::TimingArc* group = nullptr;
    std::string whens;
    for (const auto& timing : output->timing) {
        if (timing.related_pin != query.pin) continue;
        whens += (whens.empty() ? "" : ", ") + (timing.when.empty() ? std::string("none") : "'" + timing.when + "'");
        if (timing.when == query.when) group = &timing;
    }
    if (!group)
        throw std::runtime_error("no timing group of " + cell_name + " " + query.pin + " has when '" + query.when +
                                 "' (its groups: " + (whens.empty() ? "none" : whens) + ")");

    // Run the stage on the current tables of the group's output edge
    StageFigures figures;
    bool inverting = group->timing_sense == "negative_unate";
    if (!inverting && group->timing_sense != "positive_unate")
        throw std::runtime_error(cell_name + " " + query.pin + ": a " + group->timing_sense + " group has no single sense");
    figures.output_rises = query.input_rises != inverting;
    figures.name = cell_name + " " + query.pin + (query.when.empty() ? "" : " when " + query.when) + " " +
                   (query.input_rises ? "rise" : "fall");
    const DriveTable& table = find_drive(tables, cell_name, query.pin, query.when, figures.output_rises);
    figures.c_out = table.c_out;
    Levels levels = output_levels(library.header, figures.output_rises);
    figures.model = stage(table, query.transition, query.load, levels, query.steps, figures.name);

    // Look up both baselines in the same group's tables
    const liberty::Table& delay = figures.output_rises ? group->cell_rise : group->cell_fall;
    const liberty::Table& slew = figures.output_rises ? group->rise_transition : group->fall_transition;
    figures.lumped = lumped_baseline(delay, slew, query.transition, query.load, figures.name);
    figures.effective = effective_capacitance(delay, slew, query.transition, query.load, levels, figures.name);
    return figures;
}

}  // namespace kept::stage
