// Design files
#include "design/design.hpp"

#include "common/json_fields.hpp"
#include "common/strings.hpp"
#include "kit/paths.hpp"
#include "net/netfile.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kept::design {

namespace json = boost::json;

namespace {

using json_fields::Context;
using json_fields::element;
using json_fields::Entry;
using json_fields::kind_of;
using json_fields::load;
using json_fields::parse;
using json_fields::text_of;

// Names of ports and instances end up in Verilog and SDF as they are
void check_name(const Context& context, const std::string& field, const std::string& name, bool port) {
    for (char c : name) {
        bool plain = std::isalnum(static_cast<unsigned char>(c)) || c == '_';
        if (plain || (port && (c == '[' || c == ']'))) continue;
        context.fail(field, "'" + name + "' holds '" + std::string(1, c) + "', where a name is letters, digits, _" +
                                (port ? " and a bit index" : ""));
    }
    if (std::isdigit(static_cast<unsigned char>(name.front())))
        context.fail(field, "'" + name + "' starts with a digit");
}

}  // namespace

const liberty::Cell& library_cell(const liberty::Library& library, const std::string& cell) {
    std::string name = kit::full_name(cell);
    for (const auto& item : library.cells)
        if (item.name == name) return item;
    throw std::runtime_error("the library " + library.name + " has no cell " + cell);
}

const liberty::Pin& library_pin(const liberty::Cell& cell, const std::string& pin) {
    for (const auto& item : cell.pins)
        if (item.name == pin) return item;
    throw std::runtime_error(cell.name + " has no pin " + pin);
}

Design read_design(const std::string& path, const liberty::Library& library) {
    Context context{path, "design"};
    std::string text = load(context);
    json::value document = parse(context, text);
    Entry top(context, document, "");
    context.name = top.text("design");
    std::string duplicate = net::duplicate_key(text);
    if (!duplicate.empty()) context.fail(duplicate, "given more than once");
    top.allow({"design", "note", "inputs", "constants", "outputs", "instances", "nets"});
    check_name(context, "design", context.name, false);

    Design design;
    design.file = path;
    design.name = context.name;
    if (const json::value* note = top.find("note")) {
        if (!note->is_string()) context.fail("note", "is " + kind_of(*note) + ", where a string is expected");
        design.note = text_of(note->get_string());
    }

    // Ports
    std::map<std::string, std::string> ports;   // port to its field
    auto add_port = [&](const std::string& port, const std::string& field) {
        check_name(context, field, port, true);
        auto [found, added] = ports.emplace(port, field);
        if (!added) context.fail(field, port + " is already given as " + found->second);
    };
    const json::array& inputs = top.array("inputs");
    for (std::size_t index = 0; index < inputs.size(); ++index) {
        Entry entry(context, inputs[index], element("inputs", index));
        entry.allow({"port", "rise_ps", "fall_ps"});
        Input input{entry.text("port"), entry.positive("rise_ps") * 1e-12, entry.positive("fall_ps") * 1e-12};
        add_port(input.port, entry.field("port"));
        design.inputs.push_back(input);
    }
    if (const json::value* constants = top.find("constants")) {
        if (!constants->is_array()) context.fail("constants", "is " + kind_of(*constants) + ", where an array is expected");
        std::set<std::string> held;
        for (std::size_t index = 0; index < constants->get_array().size(); ++index) {
            Entry entry(context, constants->get_array()[index], element("constants", index));
            entry.allow({"port", "value"});
            Constant constant{entry.text("port"), 0};
            double value = entry.number("value");
            if (value != 0 && value != 1) context.fail(entry.field("value"), "must be 0 or 1");
            constant.value = static_cast<int>(value);
            if (std::none_of(design.inputs.begin(), design.inputs.end(),
                             [&](const Input& input) { return input.port == constant.port; }))
                context.fail(entry.field("port"), constant.port + " is not a primary input");
            if (!held.insert(constant.port).second) context.fail(entry.field("port"), constant.port + " is held twice");
            design.constants.push_back(constant);
        }
    }
    const json::array& outputs = top.array("outputs");
    for (std::size_t index = 0; index < outputs.size(); ++index) {
        Entry entry(context, outputs[index], element("outputs", index));
        entry.allow({"port", "c_ff"});
        Output output{entry.text("port"), entry.positive("c_ff") * 1e-15};
        add_port(output.port, entry.field("port"));
        design.outputs.push_back(output);
    }
    if (design.inputs.empty()) context.fail("inputs", "is empty");
    if (design.outputs.empty()) context.fail("outputs", "is empty");

    // Instances and their pins
    std::map<std::string, std::vector<Terminal>> drivers, loads;   // net to its pins
    std::map<std::string, std::string> net_field;                  // net to the first field that names it
    std::set<std::string> instance_names;
    const json::array& instances = top.array("instances");
    if (instances.empty()) context.fail("instances", "is empty");
    for (std::size_t index = 0; index < instances.size(); ++index) {
        std::string field = element("instances", index);
        Entry entry(context, instances[index], field);
        entry.allow({"name", "cell", "pins"});
        Instance instance;
        instance.name = entry.text("name");
        check_name(context, entry.field("name"), instance.name, false);
        if (!instance_names.insert(instance.name).second)
            context.fail(entry.field("name"), instance.name + " is the name of an earlier instance");
        std::string cell_text = entry.text("cell");
        const liberty::Cell* cell = nullptr;
        try {
            cell = &library_cell(library, cell_text);
        } catch (const std::exception& error) {
            context.fail(entry.field("cell"), error.what());
        }
        instance.cell = cell->name;
        for (const auto& item : entry.object("pins")) {
            std::string pin = text_of(item.key());
            std::string pin_field = entry.field("pins") + "." + pin;
            const liberty::Pin* library_pin = nullptr;
            for (const auto& candidate : cell->pins)
                if (candidate.name == pin) library_pin = &candidate;
            if (!library_pin) context.fail(pin_field, pin + " is not a pin of " + cell->name);
            if (!item.value().is_string() || item.value().get_string().empty())
                context.fail(pin_field, "is " + kind_of(item.value()) + ", where a net name is expected");
            std::string net = text_of(item.value().get_string());
            instance.pins[pin] = net;
            net_field.emplace(net, pin_field);
            Terminal terminal{instance.name, pin};
            if (library_pin->direction == "output") {
                instance.output = pin;
                drivers[net].push_back(terminal);
            } else {
                loads[net].push_back(terminal);
            }
        }
        for (const auto& pin : cell->pins)
            if (!instance.pins.count(pin.name))
                context.fail(entry.field("pins"), (pin.direction == "output" ? "output pin " : "input pin ") + pin.name +
                                                      " of " + instance.name + " is on no net");
        design.instances.push_back(instance);
    }
    for (const auto& input : design.inputs) {
        drivers[input.port].insert(drivers[input.port].begin(), Terminal{"", input.port});
        net_field.emplace(input.port, ports[input.port]);
    }
    for (const auto& output : design.outputs) {
        loads[output.port].push_back(Terminal{"", output.port});
        net_field.emplace(output.port, ports[output.port]);
    }

    // Every net with exactly one driver and at least one sink
    for (const auto& [net, field] : net_field) {
        const auto& found = drivers[net];
        if (found.empty()) context.fail(field, "net " + net + " has no driver");
        if (found.size() > 1)
            context.fail(field, "net " + net + " has two drivers, " + found[0].name() + " and " + found[1].name());
        if (loads[net].empty()) context.fail(field, "net " + net + " has no sink");
    }

    // The tree of every net
    std::set<std::string> trees;
    const json::array& nets = top.array("nets");
    for (std::size_t index = 0; index < nets.size(); ++index) {
        std::string field = element("nets", index);
        Entry entry(context, nets[index], field);
        entry.allow({"net", "edges"});
        Net net;
        net.name = entry.text("net");
        if (!net_field.count(net.name))
            context.fail(entry.field("net"), net.name + " is neither a port nor on any instance's pin");
        if (!trees.insert(net.name).second) context.fail(entry.field("net"), net.name + " is given twice");
        net.driver = drivers[net.name].front();
        std::map<std::string, Terminal> terminals;
        terminals[net.driver.name()] = net.driver;
        for (const auto& sink : loads[net.name]) terminals[sink.name()] = sink;

        // Turn it into the net-file form, so that the tree gets the net reader's checks
        json::array edges;
        std::map<std::string, int> degree;
        const json::array& written = entry.array("edges");
        for (std::size_t edge = 0; edge < written.size(); ++edge) {
            std::string edge_field = element(entry.field("edges"), edge);
            Entry line(context, written[edge], edge_field);
            json::object copy = written[edge].get_object();
            std::string layer;
            if (const json::value* value = line.find("layer")) {
                if (!value->is_string()) context.fail(line.field("layer"), "is " + kind_of(*value) + ", where a string is expected");
                layer = text_of(value->get_string());
                copy.erase("layer");
            }
            for (const char* end : {"from", "to"}) {
                std::string node = line.text(end);
                bool named = terminals.count(node) > 0;
                if (!named && (node.find('/') != std::string::npos || ports.count(node)))
                    context.fail(line.field(end), node + " is not a pin or port of net " + net.name);
                ++degree[node];
            }
            net.layers.push_back(layer);
            edges.push_back(copy);
        }
        for (const auto& [name, terminal] : terminals)
            if (!degree.count(name)) context.fail(entry.field("edges"), name + " of net " + net.name + " is on no edge");
        for (const auto& [node, count] : degree)
            if (count == 1 && !terminals.count(node))
                context.fail(entry.field("edges"), "the branch node " + node + " of net " + net.name + " ends in no pin");

        json::object form;
        form["net"] = net.name;
        form["source"] = json::object{{"node", net.driver.name()}, {"r_ohm", 0}, {"l_ph", 0}};
        form["edges"] = std::move(edges);
        json::array sinks;
        for (const auto& sink : loads[net.name]) {
            sinks.push_back(json::object{{"node", sink.name()}, {"c_ff", 1}});
            net.sinks.push_back(sink);
        }
        form["sinks"] = std::move(sinks);
        net.tree = net::read_net_json(path + ": design " + design.name, form, net::CellLookup{});
        for (auto& sink : net.tree.sinks) sink.load = 0;
        design.nets.push_back(std::move(net));
    }
    for (const auto& [net, field] : net_field)
        if (!trees.count(net)) context.fail("nets", "net " + net + " has no tree (named by " + field + ")");
    return design;
}

}  // namespace kept::design
