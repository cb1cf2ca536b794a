// OpenSTA's delay calculators beside KEPT and ngspice
#include "check/dcalc.hpp"

#include "common/strings.hpp"
#include "kit/paths.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kept::check {

namespace json = boost::json;

const std::vector<std::string> calculators{"dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima"};

namespace {

// A receiver's load on its output, as in the transistor-level deck
constexpr double receiver_load = 2e-15;

std::string module_name(const std::string& net) {
    std::string name = "stage_";
    for (char c : net) name += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    return name;
}

// Tie every input of a cell but its switching pin to the values of a when text
void tie_inputs(design::Instance& instance, const liberty::Cell& cell, const std::string& pin, const std::string& when,
                std::set<std::string>& ties) {
    auto values = when_values(when);
    for (const auto& item : cell.pins) {
        if (item.name == pin || item.direction != "input") continue;
        auto found = values.find(item.name);
        if (found == values.end())
            throw std::runtime_error(cell.name + " " + pin + ": the state '" + when + "' does not give input " + item.name);
        std::string tie = found->second ? "tie1" : "tie0";
        instance.pins[item.name] = tie;
        ties.insert(tie);
    }
}

}  // namespace

std::map<std::string, int> when_values(const std::string& when) {
    std::map<std::string, int> values;
    std::istringstream in(when);
    for (std::string term; std::getline(in, term, '&');) {
        bool low = !term.empty() && term.front() == '!';
        std::string pin = low ? term.substr(1) : term;
        if (pin.empty() || !std::all_of(pin.begin(), pin.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)); }))
            throw std::runtime_error("the state '" + when + "' holds a term '" + term + "' that is not a pin");
        if (!values.emplace(pin, low ? 0 : 1).second) throw std::runtime_error("the state '" + when + "' names " + pin + " twice");
    }
    return values;
}

StageDesign stage_design(const net::Net& net, const liberty::Library& library) {
    if (!net.driver) throw std::runtime_error(net.name + " has no driver");
    const net::Driver& driver = *net.driver;
    StageDesign stage;
    design::Design& result = stage.design;
    result.name = module_name(net.name);
    result.file = net.file;
    std::set<std::string> ties;

    // Place the driver in its group's state
    const liberty::Cell& driver_cell = design::library_cell(library, driver.cell);
    design::Instance driver_instance{"u0", driver_cell.name, {{driver.pin, "in"}}, ""};
    for (const auto& pin : driver_cell.pins)
        if (pin.direction == "output") driver_instance.output = pin.name;
    driver_instance.pins[driver_instance.output] = "w";
    tie_inputs(driver_instance, driver_cell, driver.pin, driver.when, ties);
    result.instances.push_back(driver_instance);

    // A receiver for every pin sink, in the first state of its arc, and a port for every capacitance
    design::Net wire;
    wire.name = "w";
    wire.driver = {"u0", driver_instance.output};
    wire.tree = net;
    std::map<std::string, std::string> renamed{{net.source.node, wire.driver.name()}};
    std::vector<std::string> sink_list;
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        const net::Sink& sink = net.sinks[index];
        std::string number = std::to_string(index + 1);
        if (sink.pin.empty()) {
            design::Terminal port{"", "s" + number};
            result.outputs.push_back({port.pin, sink.load});
            wire.sinks.push_back(port);
            sink_list.push_back(port.pin + "=" + strings::shortest(sink.load * 1e15));
            stage.sinks.push_back(port.pin);
        } else {
            std::size_t slash = sink.pin.find('/');
            const liberty::Cell& cell = design::library_cell(library, sink.pin.substr(0, slash));
            std::string pin = sink.pin.substr(slash + 1);
            design::Instance receiver{"u" + number, cell.name, {{pin, "w"}}, ""};
            const liberty::TimingArc* first = nullptr;
            for (const auto& item : cell.pins) {
                if (item.direction != "output") continue;
                receiver.output = item.name;
                for (const auto& arc : item.timing)
                    if (arc.related_pin == pin && !first) first = &arc;
            }
            if (!first) throw std::runtime_error(cell.name + " has no arc from " + pin);
            receiver.pins[receiver.output] = "o" + number;
            tie_inputs(receiver, cell, pin, first->when, ties);
            result.instances.push_back(receiver);
            result.outputs.push_back({"o" + number, receiver_load});
            design::Terminal terminal{receiver.name, pin};
            wire.sinks.push_back(terminal);
            sink_list.push_back(terminal.name() + ">o" + number);
            stage.sinks.push_back(terminal.name());
        }
        if (!renamed.emplace(sink.node, wire.sinks.back().name()).second)
            throw std::runtime_error(net.name + ": two sinks or the driver share the node " + sink.node);
    }

    // Name the tree's nodes after the pins and ports they stand for
    auto rename = [&](std::string& node) {
        auto found = renamed.find(node);
        if (found != renamed.end()) node = found->second;
    };
    rename(wire.tree.source.node);
    for (auto& edge : wire.tree.edges) {
        rename(edge.from);
        rename(edge.to);
        wire.layers.push_back("");
    }
    for (auto& sink : wire.tree.sinks) rename(sink.node);
    result.nets.push_back(wire);

    // Ports
    result.inputs.push_back({"in", driver.transition, driver.transition});
    for (const auto& tie : ties) {
        result.inputs.push_back({tie, driver.transition, driver.transition});
        result.constants.push_back({tie, tie == "tie1" ? 1 : 0});
    }
    for (const auto& item : sink_list) stage.manifest_sinks += (stage.manifest_sinks.empty() ? "" : ",") + item;
    for (const auto& constant : result.constants)
        stage.constants += (stage.constants.empty() ? "" : ",") + constant.port + "=" + std::to_string(constant.value);
    if (stage.constants.empty()) stage.constants = "-";
    return stage;
}

PathPoints path_points(const std::string& text, const std::string& driver_pin, const std::string& sink,
                       double time_unit, const std::string& name) {
    json::value document;
    try {
        document = json::parse(text);
    } catch (const std::exception& error) {
        throw std::runtime_error(name + ": not JSON: " + error.what());
    }
    auto fail = [&](const std::string& message) -> PathPoints { throw std::runtime_error(name + ": " + message); };
    const json::object* top = document.if_object();
    const json::value* checks = top ? top->if_contains("checks") : nullptr;
    if (!checks || !checks->is_array()) return fail("no checks list");
    if (checks->get_array().size() != 1)
        return fail(std::to_string(checks->get_array().size()) + " paths, where one is expected");
    const json::value& check = checks->get_array().front();
    const json::value* points = check.is_object() ? check.get_object().if_contains("source_path") : nullptr;
    if (!points || !points->is_array()) return fail("the path has no source_path");

    // Take the arrival and slew of a pin, which must appear once
    auto number = [&](const json::object& point, const char* key, const std::string& pin) {
        const json::value* value = point.if_contains(key);
        if (!value || !value->is_number()) fail("point " + pin + " has no number " + key);
        double result = value->to_number<double>() * time_unit;
        if (!std::isfinite(result)) fail("point " + pin + " has a " + key + " that is not finite");
        return result;
    };
    std::optional<PathPoints> found;
    bool driver_seen = false, sink_seen = false;
    PathPoints result;
    for (const auto& item : points->get_array()) {
        const json::object* point = item.if_object();
        const json::value* pin = point ? point->if_contains("pin") : nullptr;
        if (!pin || !pin->is_string()) return fail("a point without a pin");
        std::string pin_name(pin->get_string().data(), pin->get_string().size());
        if (pin_name == driver_pin) {
            if (driver_seen) fail("the driver pin " + driver_pin + " appears twice");
            driver_seen = true;
            result.driver_arrival = number(*point, "arrival", pin_name);
        }
        if (pin_name == sink) {
            if (sink_seen) fail("the sink " + sink + " appears twice");
            if (!driver_seen) fail("the sink " + sink + " comes before the driver pin " + driver_pin);
            sink_seen = true;
            result.sink_arrival = number(*point, "arrival", pin_name);
            result.sink_slew = number(*point, "slew", pin_name);
        }
    }
    if (!driver_seen) return fail("the path does not pass the driver pin " + driver_pin);
    if (!sink_seen) return fail("the path does not pass the sink " + sink);
    return result;
}

CalculatorFigures read_dcalc_output(const std::string& text, const std::string& name,
                                    const std::map<std::string, StageDesign>& designs, double time_unit) {
    CalculatorFigures figures;
    std::map<std::string, std::map<std::string, std::map<std::string, PathPoints>>> paths;   // net, calculator, sink
    std::istringstream in(text);
    std::string line;
    bool done = false;
    for (int number = 1; std::getline(in, line); ++number) {
        std::string where = name + ":" + std::to_string(number);
        if (done) throw std::runtime_error(where + ": a line after the last one");
        std::vector<std::string> fields = strings::split_tabs(line, 5);
        if (fields[0] == "done" && fields.size() == 2) {
            if (fields[1] != std::to_string(designs.size()))
                throw std::runtime_error(where + ": the script timed " + fields[1] + " nets of " +
                                         std::to_string(designs.size()));
            done = true;
            continue;
        }
        if (fields.size() < 4 || !designs.count(fields[1]) ||
            std::find(calculators.begin(), calculators.end(), fields[2]) == calculators.end())
            throw std::runtime_error(where + ": garbled line '" + line.substr(0, 80) + "'");
        const std::string& net = fields[1];
        const std::string& calculator = fields[2];
        if (fields[0] == "time" && fields.size() == 4) {
            double seconds = 0;
            if (!strings::parse_number(fields[3], seconds) || !(seconds > 0))
                throw std::runtime_error(where + ": the time '" + fields[3] + "' is not a positive number");
            figures[net][calculator].seconds = seconds;
            continue;
        }
        if (fields[0] != "path" || fields.size() != 5) throw std::runtime_error(where + ": garbled line '" + line.substr(0, 80) + "'");
        const StageDesign& stage = designs.at(net);
        const std::string& driver = stage.design.nets.front().driver.name();
        if (std::find(stage.sinks.begin(), stage.sinks.end(), fields[3]) == stage.sinks.end())
            throw std::runtime_error(where + ": " + fields[3] + " is not a sink of " + net);
        if (!paths[net][calculator].emplace(fields[3], path_points(fields[4], driver, fields[3], time_unit, where)).second)
            throw std::runtime_error(where + ": a second path to " + fields[3]);
    }
    if (!done) throw std::runtime_error(name + ": the last line is missing, so the script did not finish");

    // Every net, calculator and sink, and a time for each
    for (const auto& [net, stage] : designs)
        for (const auto& calculator : calculators) {
            auto& item = figures[net][calculator];
            if (!(item.seconds > 0)) throw std::runtime_error(name + ": no time of " + calculator + " on " + net);
            const auto& sinks = paths[net][calculator];
            for (const auto& sink : stage.sinks) {
                auto found = sinks.find(sink);
                if (found == sinks.end())
                    throw std::runtime_error(name + ": no path of " + calculator + " to " + sink + " of " + net);
                const PathPoints& points = found->second;
                if (item.wire_delays.empty()) item.stage_delay = points.driver_arrival;
                if (points.driver_arrival != item.stage_delay)
                    throw std::runtime_error(name + ": " + calculator + " gives " + net + " two stage delays");
                double wire = points.sink_arrival - points.driver_arrival;
                item.wire_delays.push_back(wire == 0 ? std::nullopt : std::optional<double>(wire));
                item.transitions.push_back(points.sink_slew);
            }
        }
    return figures;
}

namespace {

struct Errors {
    std::vector<double> values;
    double worst = 0;
    int none = 0;

    void add(double error) {
        if (values.empty() || worse_error(worst, error) == 1) worst = error;
        values.push_back(error);
    }
};

std::string percent(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%+.2f%%", 100 * value);
    return text;
}

std::string cell_text(const Errors& errors) {
    if (errors.values.empty()) return errors.none ? "none (" + std::to_string(errors.none) + ")" : "";
    std::string text = percent(median(errors.values)) + " / " + percent(errors.worst);
    if (errors.none) text += ", none on " + std::to_string(errors.none);
    return text;
}

}  // namespace

std::string dcalc_report(const std::vector<DcalcNet>& nets, const std::vector<std::string>& models,
                         const std::string& made_by) {
    if (nets.empty()) throw std::invalid_argument("a calculator report of no nets");
    enum Figure { stage, wire, transition };
    const char* const titles[] = {"Stage delay", "Wire delay", "Sink transition"};

    // Gather each model's errors by figure and by group
    std::map<std::string, std::map<std::string, Errors>> errors[3];   // group, model
    std::vector<std::string> groups{"all nets"};
    auto group_of = [&](const std::string& group) {
        if (std::find(groups.begin(), groups.end(), group) == groups.end()) groups.push_back(group);
        return group;
    };
    for (const auto& net : nets) group_of("driver " + net.driver);
    for (const auto& net : nets)
        for (const auto& pole : net.classes) group_of("class " + pole);
    for (const auto& net : nets) {
        for (const auto& model : models) {
            auto found = net.models.find(model);
            if (found == net.models.end()) throw std::runtime_error(net.net + " has no figures of " + model);
            const CalculatorNet& figures = found->second;
            if (figures.wire_delays.size() != net.sinks.size() || figures.transitions.size() != net.sinks.size())
                throw std::runtime_error(net.net + ": " + model + " gives another count of sinks");
            double stage_error = (figures.stage_delay - net.stage_delay) / net.stage_delay;
            for (const auto& group : {std::string("all nets"), "driver " + net.driver})
                errors[stage][group][model].add(stage_error);
            for (std::size_t index = 0; index < net.sinks.size(); ++index) {
                for (const auto& group : {std::string("all nets"), "driver " + net.driver, "class " + net.classes[index]}) {
                    Errors& item = errors[wire][group][model];
                    if (figures.wire_delays[index])
                        item.add((*figures.wire_delays[index] - net.wire_delays[index]) / net.wire_delays[index]);
                    else
                        ++item.none;
                    errors[transition][group][model].add((figures.transitions[index] - net.transitions[index]) /
                                                         net.transitions[index]);
                }
            }
        }
    }

    std::ostringstream out;
    out << "# OpenSTA's delay calculators beside KEPT\n\n" << made_by << "\n\n";
    out << "Each cell is the median and the worst error against ngspice, relative. A wire delay is a sink's arrival "
           "less the driver pin's, and a calculator that puts a sink's arrival on the driver pin's gives that sink "
           "no wire delay; such sinks are counted as none and left out of its errors. OpenSTA reads no inductance "
           "from SPEF, so every calculator sees the nets as RC ladders, while ngspice and KEPT see R, L and C. "
           "OpenSTA's JSON report gives times to four significant digits.\n";
    // Name a calculator that gives another's figures on every net
    for (std::size_t a = 0; a < models.size(); ++a)
        for (std::size_t b = a + 1; b < models.size(); ++b) {
            bool same = true;
            for (const auto& net : nets) {
                const CalculatorNet& first = net.models.at(models[a]);
                const CalculatorNet& second = net.models.at(models[b]);
                same = same && first.stage_delay == second.stage_delay && first.wire_delays == second.wire_delays &&
                       first.transitions == second.transitions;
            }
            if (same)
                out << "\n" << models[b] << " gives exactly the figures of " << models[a] << " on every net.\n";
        }

    for (int figure : {stage, wire, transition}) {
        out << "\n## " << titles[figure] << "\n\n| Group (figures) |";
        for (const auto& model : models) out << " " << model << " |";
        out << "\n| --- |";
        for (std::size_t k = 0; k < models.size(); ++k) out << " --- |";
        out << "\n";
        for (const auto& group : groups) {
            auto found = errors[figure].find(group);
            if (found == errors[figure].end()) continue;
            out << "| " << group << " (" << found->second.begin()->second.values.size() + found->second.begin()->second.none
                << ") |";
            for (const auto& model : models) out << " " << cell_text(found->second[model]) << " |";
            out << "\n";
        }
    }

    // Time a net
    out << "\n## Time a net\n\n| Model | Time a net |\n| --- | --- |\n";
    char text[80];
    for (const auto& model : models) {
        double total = 0;
        for (const auto& net : nets) total += net.models.at(model).seconds;
        std::snprintf(text, sizeof text, "%.2f us", 1e6 * total / static_cast<double>(nets.size()));
        out << "| " << model << " | " << text << " |\n";
    }
    return out.str();
}

std::size_t worse_error(double first, double second) { return std::fabs(second) > std::fabs(first) ? 1 : 0; }

double median(std::vector<double> values) {
    if (values.empty()) throw std::invalid_argument("a median of no values");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

}  // namespace kept::check
