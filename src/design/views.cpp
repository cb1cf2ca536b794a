// SDF, Verilog and driven-net files of a design
#include "design/views.hpp"

#include "common/strings.hpp"
#include "poles/model.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace kept::design {

namespace json = boost::json;

namespace {

std::string picoseconds(double seconds) {
    char text[40];
    std::snprintf(text, sizeof text, "%.3f", seconds * 1e12);
    return std::string(text) == "-0.000" ? "0.000" : text;
}

std::map<std::string, const NetTiming*> timing_by_net(const DesignTiming& timing) {
    std::map<std::string, const NetTiming*> found;
    for (const auto& item : timing.nets) found[item.net->name] = &item;
    return found;
}

const NetTiming& net_timing(const std::map<std::string, const NetTiming*>& found, const std::string& net) {
    auto item = found.find(net);
    if (item == found.end()) throw std::runtime_error("net " + net + " has no figures");
    return *item->second;
}

// A port bit's bus and index, or the name itself with no index
std::pair<std::string, int> bus_bit(const std::string& port) {
    std::size_t open = port.find('[');
    if (open == std::string::npos || port.back() != ']') return {port, -1};
    return {port.substr(0, open), std::stoi(port.substr(open + 1, port.size() - open - 2))};
}

// A node name that ngspice and the net reader take as it is
std::string node_name(const std::string& name) {
    std::string node;
    for (char c : name) node += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    return node;
}

// A per-um value as the net file wrote it, without ngspice's scale letter
double per_um(const std::string& spice_text, char scale) {
    std::string text = spice_text;
    double factor = 1;
    if (!text.empty() && text.back() == scale) {
        text.pop_back();
    } else if (scale != 0) {
        factor = scale == 'p' ? 1e12 : 1e15;
    }
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0') throw std::logic_error("the line value '" + spice_text + "' is no number");
    return value * factor;
}

}  // namespace

std::string iopath_key(const std::string& instance, const std::string& cond, const std::string& input,
                       const std::string& output) {
    return instance + " (" + cond + ") " + input + " -> " + output;
}

std::string interconnect_key(const std::string& from, const std::string& to) { return from + " -> " + to; }

std::string sdf_text(const Design& design, const DesignTiming& timing) {
    auto found = timing_by_net(timing);
    std::ostringstream out;
    out << "(DELAYFILE\n  (SDFVERSION \"3.0\")\n  (DESIGN \"" << design.name << "\")\n  (VENDOR \"KEPT\")\n"
        << "  (PROGRAM \"kept design\")\n  (DIVIDER /)\n  (TIMESCALE 1ps)\n";

    // Interconnects of every net
    out << "  (CELL\n    (CELLTYPE \"" << design.name << "\")\n    (INSTANCE)\n    (DELAY\n      (ABSOLUTE\n";
    for (const auto& net : design.nets) {
        const NetTiming& figures = net_timing(found, net.name);
        for (std::size_t index = 0; index < net.sinks.size(); ++index)
            out << "        (INTERCONNECT " << net.driver.name() << " " << net.sinks[index].name() << " ("
                << picoseconds(figures.rise.sinks.at(index).wire_delay) << ") ("
                << picoseconds(figures.fall.sinks.at(index).wire_delay) << "))\n";
    }
    out << "      )\n    )\n  )\n";

    // Every timing group of every instance
    for (const auto& instance : design.instances) {
        const NetTiming& figures = net_timing(found, instance.pins.at(instance.output));
        if (figures.rise.groups.size() != figures.fall.groups.size())
            throw std::logic_error(instance.name + ": the edges hold different groups");
        out << "  (CELL\n    (CELLTYPE \"" << instance.cell << "\")\n    (INSTANCE " << instance.name
            << ")\n    (DELAY\n      (ABSOLUTE\n";
        for (std::size_t index = 0; index < figures.rise.groups.size(); ++index) {
            const GroupEdge& rise = figures.rise.groups[index];
            const GroupEdge& fall = figures.fall.groups[index];
            if (rise.related_pin != fall.related_pin || rise.when != fall.when)
                throw std::logic_error(instance.name + ": the edges hold their groups in different orders");
            std::string path = "(IOPATH " + rise.related_pin + " " + instance.output + " (" + picoseconds(rise.delay) +
                               ") (" + picoseconds(fall.delay) + "))";
            if (rise.when.empty())
                out << "        " << path << "\n";
            else
                out << "        (COND " << rise.sdf_cond << " " << path << ")\n";
        }
        out << "      )\n    )\n  )\n";
    }
    out << ")\n";
    return out.str();
}

std::string verilog_text(const Design& design, const liberty::Library& library) {
    // Group the port bits into buses, in order of first appearance
    struct Bus {
        std::string name;
        bool input = true;
        int low = -1;
        int high = -1;
    };
    std::vector<Bus> buses;
    auto add = [&](const std::string& port, bool input) {
        auto [name, bit] = bus_bit(port);
        auto found = std::find_if(buses.begin(), buses.end(), [&](const Bus& bus) { return bus.name == name; });
        if (found == buses.end()) {
            buses.push_back({name, input, bit, bit});
            return;
        }
        if (found->input != input) throw std::runtime_error("port " + name + " is both an input and an output");
        if ((bit < 0) != (found->low < 0)) throw std::runtime_error("port " + name + " is both a bus and a single bit");
        found->low = std::min(found->low, bit);
        found->high = std::max(found->high, bit);
    };
    for (const auto& input : design.inputs) add(input.port, true);
    for (const auto& output : design.outputs) add(output.port, false);

    std::ostringstream out;
    out << "// Structural netlist of " << design.name << ", written by kept from " << design.file << "\n";
    if (!design.constants.empty()) {
        out << "// Held constant:";
        for (const auto& constant : design.constants) out << " " << constant.port << "=" << constant.value;
        out << "\n";
    }
    out << "module " << design.name << " (";
    for (std::size_t index = 0; index < buses.size(); ++index) out << (index ? ", " : "") << buses[index].name;
    out << ");\n";
    for (const auto& bus : buses) {
        out << "  " << (bus.input ? "input " : "output ");
        if (bus.low >= 0) out << "[" << bus.high << ":" << bus.low << "] ";
        out << bus.name << ";\n";
    }
    for (const auto& net : design.nets)
        if (!net.driver.port() && !std::any_of(design.outputs.begin(), design.outputs.end(),
                                                [&](const Output& output) { return output.port == net.name; }))
            out << "  wire " << net.name << ";\n";
    for (const auto& net : design.nets)
        for (const auto& sink : net.sinks)
            if (sink.port() && sink.pin != net.name) out << "  assign " << sink.pin << " = " << net.name << ";\n";
    for (const auto& instance : design.instances) {
        const liberty::Cell& cell = library_cell(library, instance.cell);
        out << "  " << instance.cell << " " << instance.name << " (";
        bool first = true;
        for (const auto& pin : cell.pins) {
            out << (first ? "" : ", ") << "." << pin.name << "(" << instance.pins.at(pin.name) << ")";
            first = false;
        }
        out << ");\n";
    }
    out << "endmodule\n";
    return out.str();
}

std::string spef_text(const Design& design, int segments, const std::string& date) {
    if (segments < 1) throw std::invalid_argument("a SPEF ladder needs at least one segment an edge");

    // Name every port, instance and net once
    std::map<std::string, int> names;
    std::ostringstream map;
    auto name = [&](const std::string& item) {
        auto [found, added] = names.emplace(item, static_cast<int>(names.size()) + 1);
        if (added) map << "*" << found->second << " " << item << "\n";
        return "*" + std::to_string(found->second);
    };
    std::ostringstream ports;
    for (const auto& input : design.inputs) ports << name(input.port) << " I\n";
    for (const auto& output : design.outputs) ports << name(output.port) << " O\n";
    for (const auto& instance : design.instances) name(instance.name);

    std::ostringstream nets;
    char text[200];
    for (const auto& net : design.nets) {
        std::string net_name = name(net.name);

        // Terminals by node, and a number for every other node of the ladder
        std::map<std::string, std::string> node_names;
        auto terminal = [&](const Terminal& item) {
            return item.port() ? name(item.pin) : name(item.instance) + ":" + item.pin;
        };
        node_names[net.driver.name()] = terminal(net.driver);
        for (const auto& sink : net.sinks) node_names[sink.name()] = terminal(sink);
        int inner = 0;
        auto node = [&](const std::string& tree_node) {
            auto found = node_names.find(tree_node);
            if (found != node_names.end()) return found->second;
            return node_names[tree_node] = net_name + ":" + std::to_string(++inner);
        };

        // Cut every edge into pi segments
        std::vector<std::pair<std::string, double>> caps;   // in order of first appearance
        std::map<std::string, std::size_t> cap_index;
        auto add_cap = [&](const std::string& at, double value) {
            auto [found, added] = cap_index.emplace(at, caps.size());
            if (added) caps.emplace_back(at, 0);
            caps[found->second].second += value;
        };
        std::vector<std::tuple<std::string, std::string, double>> resistors;
        double total = 0;
        for (const auto& edge : net.tree.edges) {
            std::string from = node(edge.from);
            for (int k = 1; k <= segments; ++k) {
                std::string to = k == segments ? node(edge.to) : net_name + ":" + std::to_string(++inner);
                add_cap(from, edge.c / segments / 2);
                add_cap(to, edge.c / segments / 2);
                resistors.emplace_back(from, to, edge.r / segments);
                from = to;
            }
            total += edge.c;
        }

        std::snprintf(text, sizeof text, "*D_NET %s %.9g\n", net_name.c_str(), total * 1e15);
        nets << "\n" << text << "*CONN\n";
        auto connection = [&](const Terminal& item, bool drives) {
            nets << (item.port() ? "*P " : "*I ") << terminal(item) << " " << (drives == item.port() ? "I" : "O")
                 << "\n";
        };
        connection(net.driver, true);
        for (const auto& sink : net.sinks) connection(sink, false);
        nets << "*CAP\n";
        for (std::size_t index = 0; index < caps.size(); ++index) {
            std::snprintf(text, sizeof text, "%zu %s %.9g\n", index + 1, caps[index].first.c_str(), caps[index].second * 1e15);
            nets << text;
        }
        nets << "*RES\n";
        for (std::size_t index = 0; index < resistors.size(); ++index) {
            const auto& [from, to, value] = resistors[index];
            std::snprintf(text, sizeof text, "%zu %s %s %.9g\n", index + 1, from.c_str(), to.c_str(), value);
            nets << text;
        }
        nets << "*END\n";
    }

    std::ostringstream out;
    out << "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"" << design.name << "\"\n*DATE \"" << date << "\"\n*VENDOR \"KEPT\"\n"
        << "*PROGRAM \"kept design\"\n*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\" \"NAME_SCOPE LOCAL\"\n"
        << "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
        << "*NAME_MAP\n" << map.str() << "\n*PORTS\n" << ports.str() << nets.str();
    return out.str();
}

std::string spef_figures_csv(const Design& design, const DesignTiming& timing, int segments) {
    auto found = timing_by_net(timing);
    std::ostringstream out;
    out << "net,driver,sink,wire_capacitance_ff,b1_wire_ps,b1_rise_ps,b1_fall_ps\n";
    char text[400];
    for (const auto& net : design.nets) {
        const NetTiming& figures = net_timing(found, net.name);
        net::Net wire = figures.rise.tree;
        for (auto& sink : wire.sinks) sink.load = 0;
        auto bare = poles::tree_paths(wire, moments::Segment::pi, segments);
        auto rise = poles::tree_paths(figures.rise.tree, moments::Segment::pi, segments);
        auto fall = poles::tree_paths(figures.fall.tree, moments::Segment::pi, segments);
        double capacitance = 0;
        for (const auto& edge : net.tree.edges) capacitance += edge.c;
        for (std::size_t index = 0; index < net.sinks.size(); ++index) {
            std::snprintf(text, sizeof text, "%s,%s,%s,%.9g,%.9g,%.9g,%.9g\n", net.name.c_str(),
                          net.driver.name().c_str(), net.sinks[index].name().c_str(), capacitance * 1e15,
                          bare[index].b1 * 1e12, rise[index].b1 * 1e12, fall[index].b1 * 1e12);
            out << text;
        }
    }
    return out.str();
}

// SDF reader: a tree of parenthesised lists
namespace {

struct Node {
    std::string atom;                          // empty for a list
    std::vector<std::unique_ptr<Node>> items;
    int line = 0;
};

std::unique_ptr<Node> parse_sdf(const std::string& text, const std::string& name) {
    auto root = std::make_unique<Node>();
    std::vector<Node*> open{root.get()};
    int line = 1;
    for (std::size_t at = 0; at < text.size();) {
        char c = text[at];
        if (c == '\n') ++line;
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
            continue;
        }
        if (c == '(') {
            auto node = std::make_unique<Node>();
            node->line = line;
            Node* added = node.get();
            open.back()->items.push_back(std::move(node));
            open.push_back(added);
            ++at;
            continue;
        }
        if (c == ')') {
            if (open.size() == 1) throw std::runtime_error(name + ": line " + std::to_string(line) + ": a ')' closes nothing");
            open.pop_back();
            ++at;
            continue;
        }
        std::size_t end = at;
        if (c == '"') {
            end = text.find('"', at + 1);
            if (end == std::string::npos) throw std::runtime_error(name + ": line " + std::to_string(line) + ": a string is not closed");
            ++end;
        } else {
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
                   text[end] != ')')
                ++end;
        }
        auto node = std::make_unique<Node>();
        node->atom = text.substr(at, end - at);
        node->line = line;
        open.back()->items.push_back(std::move(node));
        at = end;
    }
    if (open.size() != 1) throw std::runtime_error(name + ": the file ends inside an open '(' ");
    return root;
}

[[noreturn]] void fail(const std::string& name, const Node& node, const std::string& message) {
    throw std::runtime_error(name + ": line " + std::to_string(node.line) + ": " + message);
}

const std::string& head(const Node& node) {
    static const std::string none;
    return !node.items.empty() && !node.items.front()->atom.empty() ? node.items.front()->atom : none;
}

double sdf_value(const std::string& name, const Node& node) {
    if (!node.atom.empty() || node.items.size() != 1 || node.items.front()->atom.empty())
        fail(name, node, "a delay is not one value in parentheses");
    std::string text = node.items.front()->atom;
    std::size_t colon = text.find(':');
    if (colon != std::string::npos) {
        std::size_t second = text.find(':', colon + 1);
        if (second == std::string::npos) fail(name, node, "the triple '" + text + "' has two values");
        text = text.substr(colon + 1, second - colon - 1);
    }
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) fail(name, node, "'" + text + "' is not a number");
    return value;
}

}  // namespace

SdfDelays read_sdf(const std::string& text, const std::string& name) {
    auto root = parse_sdf(text, name);
    if (root->items.size() != 1 || head(*root->items.front()) != "DELAYFILE")
        throw std::runtime_error(name + ": the file is not one DELAYFILE");
    const Node& file = *root->items.front();
    double scale = 0;
    SdfDelays delays;
    for (std::size_t index = 1; index < file.items.size(); ++index) {
        const Node& entry = *file.items[index];
        const std::string& kind = head(entry);
        if (kind == "TIMESCALE") {
            std::string unit;
            for (std::size_t k = 1; k < entry.items.size(); ++k) unit += entry.items[k]->atom;
            if (unit == "1ps") scale = 1e-12;
            else if (unit == "1ns") scale = 1e-9;
            else fail(name, entry, "the time scale '" + unit + "' is neither 1ps nor 1ns");
            continue;
        }
        if (kind != "CELL") continue;
        if (scale == 0) fail(name, entry, "a CELL comes before the TIMESCALE");
        std::string instance;
        bool named = false;
        for (std::size_t k = 1; k < entry.items.size(); ++k) {
            const Node& part = *entry.items[k];
            if (head(part) == "INSTANCE") {
                named = true;
                if (part.items.size() > 2) fail(name, part, "an INSTANCE with more than one name");
                if (part.items.size() == 2) instance = part.items[1]->atom;
                continue;
            }
            if (head(part) != "DELAY") continue;
            if (!named) fail(name, part, "a DELAY before the cell's INSTANCE");
            for (std::size_t m = 1; m < part.items.size(); ++m) {
                const Node& absolute = *part.items[m];
                if (head(absolute) != "ABSOLUTE") fail(name, absolute, "a delay other than ABSOLUTE");
                for (std::size_t n = 1; n < absolute.items.size(); ++n) {
                    const Node* path = absolute.items[n].get();
                    std::string cond;
                    if (head(*path) == "COND") {
                        if (path->items.size() < 3) fail(name, *path, "a COND without an expression and a path");
                        for (std::size_t k2 = 1; k2 + 1 < path->items.size(); ++k2) {
                            if (path->items[k2]->atom.empty()) fail(name, *path, "a COND expression with a list in it");
                            cond += path->items[k2]->atom;
                        }
                        path = path->items.back().get();
                    }
                    const std::string& what = head(*path);
                    if (what != "IOPATH" && what != "INTERCONNECT") fail(name, *path, "'" + what + "' is not read here");
                    if (path->items.size() != 5 || path->items[1]->atom.empty() || path->items[2]->atom.empty())
                        fail(name, *path, what + " needs two ports and a rise and a fall delay");
                    std::pair<double, double> value{sdf_value(name, *path->items[3]) * scale,
                                                    sdf_value(name, *path->items[4]) * scale};
                    std::string key = what == "IOPATH"
                                          ? iopath_key(instance, cond, path->items[1]->atom, path->items[2]->atom)
                                          : interconnect_key(path->items[1]->atom, path->items[2]->atom);
                    auto& table = what == "IOPATH" ? delays.iopaths : delays.interconnects;
                    if (!table.emplace(key, value).second) fail(name, *path, what + " " + key + " is given twice");
                }
            }
        }
    }
    if (scale == 0) throw std::runtime_error(name + ": no TIMESCALE");
    return delays;
}

DrivenFiles driven_files(const Design& design, const DesignTiming& timing, const std::string& net_name) {
    auto found = timing_by_net(timing);
    const NetTiming& figures = net_timing(found, net_name);
    const Net& net = *figures.net;
    if (net.driver.port()) throw std::runtime_error("net " + net_name + " is driven by an input port, not a cell");
    const Instance* driver = nullptr;
    for (const auto& instance : design.instances)
        if (instance.name == net.driver.instance) driver = &instance;

    DrivenFiles files;
    for (bool rises : {true, false}) {
        const NetEdge& edge = figures.edge(rises);
        const GroupEdge& worst = edge.groups.at(edge.worst);
        std::string name = design.name + "_" + node_name(net.name) + "_" + (rises ? "rise" : "fall");

        json::object file;
        file["net"] = name;
        file["note"] = "Net " + net.name + " of design " + design.name + " at its output " +
                       (rises ? "rise" : "fall") + ", driven by its group of the largest pin transition. Written by "
                       "kept design --driven-net; do not edit.";
        file["driver"] = json::object{{"node", node_name(net.driver.name())},
                                      {"cell", driver->cell},
                                      {"pin", worst.related_pin},
                                      {"when", worst.when},
                                      {"edge", worst.input_rises ? "rise" : "fall"},
                                      {"transition_ps", worst.input_transition * 1e12}};
        json::array edges;
        for (const auto& line : edge.tree.edges) {
            double length = per_um(line.length_um_text, 0);
            edges.push_back(json::object{{"name", node_name(line.name)},
                                         {"from", node_name(line.from)},
                                         {"to", node_name(line.to)},
                                         {"length_um", length},
                                         {"r_ohm_per_um", per_um(line.r_per_um_text, 0)},
                                         {"l_ph_per_um", per_um(line.l_per_um_text, 'p')},
                                         {"c_ff_per_um", per_um(line.c_per_um_text, 'f')}});
        }
        file["edges"] = std::move(edges);
        files.figures.push_back({name, "", "stage_delay",
                                 iopath_key(driver->name, worst.sdf_cond, worst.related_pin, driver->output), rises});
        json::array sinks;
        for (std::size_t index = 0; index < net.sinks.size(); ++index) {
            const Terminal& sink = net.sinks[index];
            const net::Sink& load = edge.tree.sinks[index];
            if (sink.port())
                sinks.push_back(json::object{{"node", node_name(sink.name())}, {"c_ff", load.load * 1e15}});
            else
                sinks.push_back(json::object{{"node", node_name(sink.name())}, {"pin", load.pin}});
            files.figures.push_back({name, node_name(sink.name()), "wire_delay",
                                     interconnect_key(net.driver.name(), sink.name()), rises});
        }
        file["sinks"] = std::move(sinks);
        files.nets.emplace_back(name + ".json", json::serialize(file) + "\n");
    }
    return files;
}

std::string figures_csv(const std::vector<SdfFigure>& figures) {
    std::string text = "net,sink,figure,edge,key\n";
    for (const auto& figure : figures)
        text += figure.net + "," + figure.sink + "," + figure.figure + "," + (figure.rises ? "rise" : "fall") + "," +
                figure.key + "\n";
    return text;
}

std::vector<SdfFigure> read_figures_csv(const std::string& text, const std::string& name) {
    std::istringstream in(text);
    std::string line;
    if (!std::getline(in, line) || line != "net,sink,figure,edge,key")
        throw std::runtime_error(name + ": the header is not net,sink,figure,edge,key");
    std::vector<SdfFigure> figures;
    for (int number = 2; std::getline(in, line); ++number) {
        std::vector<std::string> fields;
        std::size_t start = 0;
        for (int k = 0; k < 4; ++k) {
            std::size_t comma = line.find(',', start);
            if (comma == std::string::npos) throw std::runtime_error(name + ": line " + std::to_string(number) + " has too few fields");
            fields.push_back(line.substr(start, comma - start));
            start = comma + 1;
        }
        fields.push_back(line.substr(start));
        if ((fields[2] != "stage_delay" && fields[2] != "wire_delay") || (fields[3] != "rise" && fields[3] != "fall") ||
            fields[0].empty() || fields[4].empty())
            throw std::runtime_error(name + ": line " + std::to_string(number) + " is not a figure of the SDF");
        figures.push_back({fields[0], fields[1], fields[2], fields[4], fields[3] == "rise"});
    }
    if (figures.empty()) throw std::runtime_error(name + ": no figure");
    return figures;
}

}  // namespace kept::design
