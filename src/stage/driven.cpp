// Driven nets
#include "stage/driven.hpp"

#include "kit/paths.hpp"
#include "net/sinks.hpp"
#include "stage/pi_load.hpp"

#include <algorithm>
#include <stdexcept>

namespace kept::stage {

net::CellLookup library_cells(const liberty::Library& library) {
    net::CellLookup cells;
    cells.pin_capacitance = [&library](const std::string& cell, const std::string& pin, std::optional<bool> rising) {
        std::string name = kit::full_name(cell);
        for (const auto& item : library.cells) {
            if (item.name != name) continue;
            for (const auto& candidate : item.pins) {
                if (candidate.name != pin || candidate.direction != "input") continue;
                if (!rising) return std::max(candidate.rise_capacitance, candidate.fall_capacitance);
                return *rising ? candidate.rise_capacitance : candidate.fall_capacitance;
            }
            throw std::runtime_error("cell " + cell + " has no input pin " + pin + " in the library " + library.name);
        }
        throw std::runtime_error("cell " + cell + " is not in the library " + library.name);
    };
    cells.output_rises = [&library](net::Driver& driver) {
        Group group = find_group(library, driver.cell, driver.pin, driver.when);
        driver.cell = group.cell->name;
        return driver.input_rises != group.inverting;
    };
    return cells;
}

poles::Levels wire_levels(const Levels& levels) {
    poles::Levels wire;
    wire.input = levels.delay;
    wire.delay = levels.delay;
    wire.low = levels.first;
    wire.high = levels.second;
    wire.derate = levels.derate;
    return wire;
}

DrivenNet evaluate_net(const liberty::Library& library, const std::vector<DriveTable>& tables,
                       const poles::DelayModel& delay_model, const net::Net& net, int segments, int steps) {
    if (!net.driver) throw std::invalid_argument(net.file + ": net " + net.name + " has no driver");
    const net::Driver& driver = *net.driver;
    if (net.source.rs != 0 || net.source.ls != 0)
        throw std::invalid_argument(net.file + ": net " + net.name + ": a driven net's pin has no R_S or L_S");

    // Run the stage into the pi load
    DrivenNet result;
    result.load = pi_load(net, segments, net.name);
    StageQuery query{driver.cell, driver.pin, driver.when, driver.input_rises, driver.transition, result.load, steps};
    result.stage = evaluate(library, tables, query);
    if (result.stage.output_rises != driver.output_rises)
        throw std::logic_error(net.name + ": the stage's output edge differs from the net reader's");
    Levels levels = output_levels(library.header, result.stage.output_rises);
    poles::Levels table_levels = wire_levels(levels);
    result.pin = pin_waveform(result.stage.model, result.stage.name);

    // Drive every sink's path at R_S = 0 by the pin waveform, and by each baseline's ramp
    const std::vector<poles::Path> paths = poles::tree_paths(net, moments::Segment::pi, segments);
    std::vector<double> arrivals;
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        DrivenSink sink;
        sink.node = net.sinks[index].node;
        sink.path = paths[index];
        WireFigures figures = wire(result.pin, sink.path.b1, sink.path.b2, levels, net.name + " sink " + sink.node);
        sink.wire_delay = figures.delay;
        sink.arrival = result.stage.model.delay + figures.delay;
        sink.transition = figures.transition;
        double pin_transition = result.stage.model.transition;
        sink.delay_domain = poles::domain(sink.path, pin_transition, table_levels, poles::Output::delay);
        sink.transition_domain = poles::domain(sink.path, pin_transition, table_levels, poles::Output::transition);

        auto baseline = [&](const TableFigures& table) {
            BaselineSink figures;
            figures.wire_delay = delay_model.figure(poles::Output::delay, sink.path, table.transition, table_levels).value;
            figures.arrival = table.delay + figures.wire_delay;
            figures.transition =
                delay_model.figure(poles::Output::transition, sink.path, table.transition, table_levels).value;
            return figures;
        };
        sink.lumped = baseline(result.stage.lumped);
        sink.effective = baseline(result.stage.effective);
        arrivals.push_back(sink.arrival);
        result.sinks.push_back(sink);
    }
    result.worst = net::worst_sink(arrivals);
    return result;
}

}  // namespace kept::stage
