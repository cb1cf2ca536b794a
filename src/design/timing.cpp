// Stages and wires of a design
#include "design/timing.hpp"

#include "common/strings.hpp"
#include "net/sinks.hpp"
#include "net/units.hpp"
#include "stage/evaluate.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kept::design {

namespace {

using units::format;

std::string edge_name(bool rises) { return rises ? "rise" : "fall"; }

// Transitions that reach a pin or port, by edge
struct PinTransition {
    double rise = 0;
    double fall = 0;

    double at(bool rises) const { return rises ? rise : fall; }
    double& at(bool rises) { return rises ? rise : fall; }
};

// The driver of a net's tree in one timing group
net::Driver group_driver(const net::Net& tree, const std::string& cell, const std::string& pin, const std::string& when,
                         bool input_rises, bool output_rises, double transition) {
    net::Driver driver;
    driver.node = tree.source.node;
    driver.cell = cell;
    driver.pin = pin;
    driver.when = when;
    driver.input_rises = input_rises;
    driver.output_rises = output_rises;
    driver.transition = transition;
    driver.transition_text = strings::shortest(transition);
    return driver;
}

// The smallest input transition that the cell's tables hold
double first_index(const liberty::Cell& cell) {
    double first = 0;
    for (const auto& pin : cell.pins)
        for (const auto& timing : pin.timing)
            for (const auto* table : {&timing.cell_rise, &timing.cell_fall})
                if (!table->index_1.empty() && (first == 0 || table->index_1.front() < first))
                    first = table->index_1.front();
    if (first == 0) throw std::runtime_error(cell.name + " has no delay table");
    return first;
}

class Timer {
public:
    Timer(const Design& design, const liberty::Library& library, const std::vector<stage::DriveTable>& tables,
          const poles::DelayModel& delay_model, const TimingSettings& settings)
        : design_(design), library_(library), tables_(tables), delay_model_(delay_model), settings_(settings) {
        for (const auto& instance : design.instances) instances_[instance.name] = &instance;
        for (const auto& net : design.nets) nets_[net.name] = &net;
        for (const auto& output : design.outputs) output_loads_[output.port] = output.load;
    }

    DesignTiming run() {
        for (const auto& input : design_.inputs) {
            transitions_[input.port] = {input.rise, input.fall};
            check_input(input);
        }
        for (const auto& input : design_.inputs) input_net(*nets_.at(input.port));
        for (const Instance* instance : instance_order(design_)) cell_net(*instance);
        return std::move(result_);
    }

private:
    void rule(const std::string& net, const std::string& text) { result_.breaks.push_back({net, text}); }

    const liberty::Pin& pin_of(const Terminal& terminal) const {
        const Instance& instance = *instances_.at(terminal.instance);
        return library_pin(library_cell(library_, instance.cell), terminal.pin);
    }

    // An input port's transition against every pin that it drives
    void check_input(const Input& input) {
        const Net& net = *nets_.at(input.port);
        for (const auto& sink : net.sinks) {
            if (sink.port()) continue;
            const liberty::Pin& pin = pin_of(sink);
            for (bool rises : {true, false}) {
                double value = rises ? input.rise : input.fall;
                if (pin.max_transition > 0 && !within(value, pin.max_transition))
                    rule(net.name, "input " + input.port + " has a " + edge_name(rises) + " transition of " +
                                       format(value, "s", 7) + ", over the max_transition " +
                                       format(pin.max_transition, "s", 7) + " of " + sink.name());
            }
        }
    }

    // The net's tree with the loads of one edge
    NetEdge edge_of(const Net& net, bool rises) const {
        NetEdge edge;
        edge.rises = rises;
        edge.tree = net.tree;
        for (std::size_t index = 0; index < net.sinks.size(); ++index) {
            const Terminal& sink = net.sinks[index];
            net::Sink& load = edge.tree.sinks[index];
            if (sink.port()) {
                load.load = output_loads_.at(sink.pin);
            } else {
                const liberty::Pin& pin = pin_of(sink);
                load.load = rises ? pin.rise_capacitance : pin.fall_capacitance;
                load.pin = instances_.at(sink.instance)->cell + "/" + sink.pin;
            }
            load.load_text = strings::shortest(load.load);
        }
        edge.capacitance = 0;
        for (const auto& line : edge.tree.edges) edge.capacitance += line.c;
        for (const auto& load : edge.tree.sinks) edge.capacitance += load.load;
        return edge;
    }

    // Keep every stage behind a net's sinks from running
    void mark_sinks(const Net& net) {
        for (const auto& sink : net.sinks)
            if (!sink.port()) broken_.insert(sink.name());
    }

    // Record the sink transitions and check them; a pin past a limit stops the stages behind it
    void reach_sinks(const Net& net, const NetEdge& edge) {
        for (std::size_t index = 0; index < net.sinks.size(); ++index) {
            const Terminal& sink = net.sinks[index];
            if (sink.port()) continue;
            double value = edge.sinks[index].transition;
            transitions_[sink.name()].at(edge.rises) = value;
            const liberty::Pin& pin = pin_of(sink);
            const liberty::Cell& cell = library_cell(library_, instances_.at(sink.instance)->cell);
            if (pin.max_transition > 0 && !within(value, pin.max_transition)) {
                rule(net.name, "pin " + sink.name() + " sees a " + edge_name(edge.rises) + " transition of " +
                                   format(value, "s", 7) + ", over its max_transition " + format(pin.max_transition, "s", 7));
                broken_.insert(sink.name());
            }
            double first = first_index(cell);
            if (!within(first, value)) {
                rule(net.name, "pin " + sink.name() + " sees a " + edge_name(edge.rises) + " transition of " +
                                   format(value, "s", 7) + ", under the first index " + format(first, "s", 7) + " of " +
                                   cell.name);
                broken_.insert(sink.name());
            }
        }
    }

    // An input port's net, driven by the Liberty ramp
    void input_net(const Net& net) {
        NetTiming timing;
        timing.net = &net;
        for (bool rises : {true, false}) {
            NetEdge edge = edge_of(net, rises);
            stage::Levels levels = stage::output_levels(library_.header, rises);
            double span = levels.second - levels.first;
            double ramp = transitions_.at(net.driver.pin).at(rises) * levels.derate / span;
            stage::Waveform waveform{{0, ramp}, {0, 1}};
            double start = ramp * levels.delay;
            auto paths = poles::tree_paths(edge.tree, moments::Segment::pi, settings_.segments);
            for (std::size_t index = 0; index < paths.size(); ++index) {
                auto figures = stage::wire(waveform, paths[index].b1, paths[index].b2, levels,
                                           net.name + " sink " + net.sinks[index].name());
                edge.sinks.push_back({figures.delay, figures.transition, figures.crossing - start});
            }
            reach_sinks(net, edge);
            (rises ? timing.rise : timing.fall) = std::move(edge);
        }
        result_.nets.push_back(std::move(timing));
    }

    // A cell's output net: every group of every arc into the output at its own input transition
    void cell_net(const Instance& instance) {
        const Net& net = *nets_.at(instance.pins.at(instance.output));
        const liberty::Cell& cell = library_cell(library_, instance.cell);
        const liberty::Pin& output = library_pin(cell, instance.output);

        // Skip a net behind a break
        for (const auto& timing : output.timing) {
            std::string pin = instance.name + "/" + timing.related_pin;
            if (!transitions_.count(pin) || broken_.count(pin)) {
                result_.skipped.push_back(net.name);
                return;
            }
        }

        // Check the load on both edges before any stage
        NetTiming timing;
        timing.net = &net;
        timing.rise = edge_of(net, true);
        timing.fall = edge_of(net, false);
        bool broken = false;
        for (NetEdge* edge : {&timing.rise, &timing.fall}) {
            if (within(edge->capacitance, output.max_capacitance)) continue;
            rule(net.name, "total capacitance " + format(edge->capacitance, "F", 7) + " (" + edge_name(edge->rises) +
                               ") is over the max_capacitance " + format(output.max_capacitance, "F", 7) + " of " +
                               net.driver.name());
            broken = true;
        }
        if (broken) {
            mark_sinks(net);
            result_.skipped.push_back(net.name);
            return;
        }

        for (bool rises : {true, false}) {
            NetEdge& edge = rises ? timing.rise : timing.fall;
            for (const auto& arc : output.timing) {
                stage::Group group = stage::find_group(library_, cell.name, arc.related_pin, arc.when);
                GroupEdge figures;
                figures.related_pin = arc.related_pin;
                figures.when = arc.when;
                figures.sdf_cond = arc.sdf_cond;
                figures.output_rises = rises;
                figures.input_rises = rises != group.inverting;
                figures.input_transition = transitions_.at(instance.name + "/" + arc.related_pin).at(figures.input_rises);

                net::Net tree = edge.tree;
                tree.driver = group_driver(tree, cell.name, arc.related_pin, arc.when, figures.input_rises, rises,
                                           figures.input_transition);
                figures.figures = stage::evaluate_net(library_, tables_, delay_model_, tree, settings_.segments,
                                                      settings_.steps);
                figures.delay = figures.figures.stage.model.delay;
                figures.pin_transition = figures.figures.stage.model.transition;
                edge.groups.push_back(std::move(figures));
                if (edge.groups.size() > 1 &&
                    larger_transition(edge.groups[edge.worst].pin_transition, edge.groups.back().pin_transition) == 1)
                    edge.worst = edge.groups.size() - 1;
            }
            if (edge.groups.empty()) throw std::runtime_error(cell.name + " " + output.name + " has no timing group");

            // Drive the wire by the worst group's pin waveform
            const GroupEdge& worst = edge.groups[edge.worst];
            edge.tree.driver = group_driver(edge.tree, cell.name, worst.related_pin, worst.when, worst.input_rises, rises,
                                            worst.input_transition);
            for (const auto& sink : worst.figures.sinks)
                edge.sinks.push_back({sink.wire_delay, sink.transition, sink.arrival});
            reach_sinks(net, edge);
        }
        result_.nets.push_back(std::move(timing));
    }

    const Design& design_;
    const liberty::Library& library_;
    const std::vector<stage::DriveTable>& tables_;
    const poles::DelayModel& delay_model_;
    TimingSettings settings_;
    std::map<std::string, const Instance*> instances_;
    std::map<std::string, const Net*> nets_;
    std::map<std::string, double> output_loads_;
    std::map<std::string, PinTransition> transitions_;
    std::set<std::string> broken_;
    DesignTiming result_;
};

}  // namespace

std::size_t larger_transition(double first, double second) { return second > first ? 1 : 0; }

bool within(double value, double limit) {
    // Allow the rounding of a value that was summed to meet a limit written with fewer digits
    return value <= limit * (1 + 1e-12);
}

std::vector<const Instance*> instance_order(const Design& design) {
    std::map<std::string, const Instance*> driver_of;   // net to its driving instance
    for (const auto& instance : design.instances) driver_of[instance.pins.at(instance.output)] = &instance;

    // Count each instance's inputs driven by instances, then peel off the ready ones
    std::map<const Instance*, int> waiting;
    std::map<const Instance*, std::vector<const Instance*>> loads;
    for (const auto& instance : design.instances) {
        waiting[&instance] = 0;
        for (const auto& [pin, net] : instance.pins) {
            if (pin == instance.output) continue;
            auto found = driver_of.find(net);
            if (found == driver_of.end()) continue;
            ++waiting[&instance];
            loads[found->second].push_back(&instance);
        }
    }
    std::vector<const Instance*> order;
    for (const auto& instance : design.instances)
        if (waiting[&instance] == 0) order.push_back(&instance);
    for (std::size_t next = 0; next < order.size(); ++next)
        for (const Instance* load : loads[order[next]])
            if (--waiting[load] == 0) order.push_back(load);
    if (order.size() == design.instances.size()) return order;

    // Walk back from an instance left over through inputs that are left over too, until the walk meets itself
    const Instance* at = nullptr;
    for (const auto& instance : design.instances)
        if (waiting[&instance] > 0 && !at) at = &instance;
    std::vector<const Instance*> walk;
    while (std::find(walk.begin(), walk.end(), at) == walk.end()) {
        walk.push_back(at);
        const Instance* before = nullptr;
        for (const auto& [pin, net] : at->pins) {
            auto found = driver_of.find(net);
            if (pin != at->output && found != driver_of.end() && waiting[found->second] > 0) before = found->second;
        }
        if (!before) throw std::logic_error("design " + design.name + ": an instance left over has no input left over");
        at = before;
    }
    std::string names;
    for (auto item = std::find(walk.begin(), walk.end(), at); item != walk.end(); ++item)
        names = (*item)->name + (names.empty() ? "" : ", ") + names;
    throw std::runtime_error(design.file + ": design " + design.name + ": a combinational loop through " + names);
}

DesignTiming time_design(const Design& design, const liberty::Library& library,
                         const std::vector<stage::DriveTable>& tables, const poles::DelayModel& delay_model,
                         const TimingSettings& settings) {
    return Timer(design, library, tables, delay_model, settings).run();
}

SelectedPath selected_path(const Design& design, const DesignTiming& timing, const liberty::Library& library,
                           const std::vector<stage::DriveTable>& tables, const poles::DelayModel& delay_model,
                           const std::string& from, const std::vector<std::string>& through, const std::string& to,
                           bool start_rises, const TimingSettings& settings) {
    if (through.empty() || through.size() % 2) throw std::invalid_argument("a path needs an input and output pin a cell");
    std::map<std::string, const NetTiming*> nets;
    for (const auto& item : timing.nets) nets[item.net->name] = &item;
    std::map<std::string, int> held;
    for (const auto& constant : design.constants) held[constant.port] = constant.value;
    std::map<std::string, const Instance*> instances;
    for (const auto& instance : design.instances) instances[instance.name] = &instance;

    // Find a sink's index on its net
    auto sink_index = [](const Net& net, const std::string& name) {
        for (std::size_t index = 0; index < net.sinks.size(); ++index)
            if (net.sinks[index].name() == name) return index;
        throw std::runtime_error("net " + net.name + " has no sink " + name);
    };

    // Start with the input's own net, which no group drives
    const NetTiming& start = *nets.at(from);
    std::size_t first = sink_index(*start.net, through.front());
    SelectedPath result;
    result.delay = start.edge(start_rises).sinks.at(first).wire_delay;
    double transition = start.edge(start_rises).sinks.at(first).transition;
    bool rises = start_rises;

    for (std::size_t k = 0; k < through.size(); k += 2) {
        std::size_t slash = through[k].find('/');
        const Instance& instance = *instances.at(through[k].substr(0, slash));
        std::string pin = through[k].substr(slash + 1);
        const liberty::Cell& cell = library_cell(library, instance.cell);
        const liberty::Pin& output = library_pin(cell, instance.output);

        // Pick the group whose state the constants give
        const liberty::TimingArc* chosen = nullptr;
        for (const auto& arc : output.timing) {
            if (arc.related_pin != pin) continue;
            bool matches = true;
            std::istringstream terms(arc.when);
            for (std::string term; std::getline(terms, term, '&');) {
                bool low = !term.empty() && term.front() == '!';
                std::string side = low ? term.substr(1) : term;
                auto net = instance.pins.find(side);
                auto value = net == instance.pins.end() ? held.end() : held.find(net->second);
                if (value == held.end())
                    throw std::runtime_error(instance.name + "/" + side + " is held by no constant, so no group of " +
                                             instance.name + " " + pin + " is selected");
                matches = matches && value->second == (low ? 0 : 1);
            }
            if (matches) chosen = &arc;
        }
        if (!chosen) throw std::runtime_error("no group of " + instance.name + " " + pin + " matches the constants");
        stage::Group group = stage::find_group(library, cell.name, pin, chosen->when);
        bool output_rises = rises != group.inverting;

        // Run the stage into its net with this edge's loads, and the wire to the next pin of the path
        const NetTiming& net = *nets.at(instance.pins.at(instance.output));
        net::Net tree = net.edge(output_rises).tree;
        tree.driver = group_driver(tree, cell.name, pin, chosen->when, rises, output_rises, transition);
        auto figures = stage::evaluate_net(library, tables, delay_model, tree, settings.segments, settings.steps);
        std::size_t next = sink_index(*net.net, k + 2 < through.size() ? through[k + 2] : to);
        result.delay += figures.stage.model.delay + figures.sinks.at(next).wire_delay;
        transition = figures.sinks.at(next).transition;
        rises = output_rises;
        result.groups.push_back(chosen->when);
    }
    return result;
}

}  // namespace kept::design
