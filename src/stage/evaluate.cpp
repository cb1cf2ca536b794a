// A driver stage with its baselines
#include "stage/evaluate.hpp"

#include "kit/paths.hpp"
#include "net/netfile.hpp"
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

Group find_group(const liberty::Library& library, const std::string& cell, const std::string& pin,
                 const std::string& when) {
    std::string cell_name = kit::full_name(cell);
    Group group;
    for (const auto& candidate : library.cells)
        if (candidate.name == cell_name) group.cell = &candidate;
    if (!group.cell) throw net::FieldError("cell", "the library " + library.name + " has no cell " + cell);
    const liberty::Pin* input = nullptr;
    for (const auto& candidate : group.cell->pins) {
        if (candidate.name == pin) input = &candidate;
        if (candidate.direction == "output") group.output = &candidate;
    }
    if (!input || input->direction != "input") throw net::FieldError("pin", pin + " is not an input of " + cell_name);
    if (!group.output) throw net::FieldError("cell", cell_name + " has no output pin");
    std::string whens;
    for (const auto& timing : group.output->timing) {
        if (timing.related_pin != pin) continue;
        whens += (whens.empty() ? "" : ", ") + (timing.when.empty() ? std::string("none") : "'" + timing.when + "'");
        if (timing.when == when) group.timing = &timing;
    }
    if (!group.timing)
        throw net::FieldError("when", "no timing group of " + cell_name + " " + pin + " has when '" + when +
                                          "' (its groups: " + (whens.empty() ? "none" : whens) + ")");
    group.inverting = group.timing->timing_sense == "negative_unate";
    if (!group.inverting && group.timing->timing_sense != "positive_unate")
        throw net::FieldError("when", cell_name + " " + pin + ": a " + group.timing->timing_sense +
                                          " group has no single sense");
    return group;
}

StageFigures evaluate(const liberty::Library& library, const std::vector<DriveTable>& tables, const StageQuery& query) {
    // Find the cell, its input and the timing group
    Group found = find_group(library, query.cell, query.pin, query.when);
    const std::string& cell_name = found.cell->name;
    const liberty::TimingArc* group = found.timing;
    bool inverting = found.inverting;

    // Run the stage on the current tables of the group's output edge
    StageFigures figures;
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
