// Driven nets at transistor level
#include "spice/cell_net.hpp"

#include "common/files.hpp"
#include "common/strings.hpp"
#include "kit/netlist.hpp"
#include "kit/sensitize.hpp"
#include "kit/verilog.hpp"
#include "net/units.hpp"
#include "spice/vectors.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace kept::spice {

namespace fs = std::filesystem;

namespace {

std::string number(double value) { return spice_number(value); }

// Side state of an input's arc: the one whose when text is given, or the first that sensitises it
const kit::SideState& side_state(const KitCell& cell, const std::string& cell_name, const std::string& pin,
                                 const std::string* when) {
    for (const auto& arc : cell.arcs) {
        if (arc.input != pin) continue;
        for (const auto& state : arc.states)
            if (!when || kit::when_text(state) == *when) return state;
    }
    throw std::runtime_error(cell_name + ": no arc from " + pin +
                             (when ? " has the side state '" + *when + "'" : std::string(" is sensitised")));
}

// An instance line with the switching pin, the side inputs tied to the rails and the output on its node
std::string instance(const std::string& name, const std::string& cell_name, const KitCell& cell, const std::string& pin,
                     const std::string& pin_node, const kit::SideState& state, const std::string& output_node) {
    std::string line = name;
    for (const auto& port : cell.ports) {
        std::string node;
        if (port == pin) {
            node = pin_node;
        } else if (port == cell.view.outputs.front()) {
            node = output_node;
        } else if (std::find(cell.view.inputs.begin(), cell.view.inputs.end(), port) != cell.view.inputs.end()) {
            node = state.values.at(port) ? "vpwr" : "vgnd";
        } else if (port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB") {
            node = strings::lower(port);
        } else {
            throw std::runtime_error(cell_name + ": port " + port + " is neither a signal nor a known supply");
        }
        line += " " + node;
    }
    return line + " " + cell_name + "\n";
}

double text_value(const std::string& text, const std::string& unit, const std::string& what) {
    return units::parse(text, unit, what).si;
}

// The circuit of one net, its nodes prefixed by its place in the shard
struct NetCircuit {
    std::string text;
    std::vector<std::string> vectors;   // input, pin and a sink each
};

NetCircuit net_circuit(const net::Net& net, std::size_t place, const liberty::Library& library, KitCells& cells,
                       double vdd, int segments) {
    const net::Driver& driver = *net.driver;
    const std::string tag = std::to_string(place);
    std::map<std::string, std::string> nodes;
    for (std::size_t index = 0; index < net.nodes.size(); ++index)
        nodes[net.nodes[index]] = "n" + tag + "_" + std::to_string(index);
    std::ostringstream out;
    out << "* " << net.name << "\n";

    // Drive the input from rail to rail over the Liberty ramp
    const std::string input = "i" + tag;
    double start = driver.input_rises ? 0 : vdd;
    std::string ramp = "ramp" + tag;
    out << ".param " << ramp << "={" << driver.transition_text << "*" << number(ramp_share(library.header, driver.input_rises))
        << "}\n";
    out << "v" << input << " " << input << " 0 pwl(0 " << number(start) << " " << number(net_start_time) << " "
        << number(start) << " {" << number(net_start_time) << "+" << ramp << "} " << number(vdd - start) << ")\n";

    // Place the driver in its side state
    const KitCell& driver_cell = cells.get(driver.cell);
    const kit::SideState& driver_state = side_state(driver_cell, driver.cell, driver.pin, &driver.when);
    out << instance("xd" + tag, driver.cell, driver_cell, driver.pin, input, driver_state, nodes.at(net.source.node));

    // Cut every edge into pi segments, with the values as the net file wrote them
    for (std::size_t index = 0; index < net.edges.size(); ++index) {
        const net::Edge& edge = net.edges[index];
        out << ladder_text(edge, tag + "_" + std::to_string(index), segments, nodes.at(edge.from), nodes.at(edge.to),
                           net.name);
    }

    // Load each sink with its capacitor, or with its receiver cell in a state that passes the edge
    NetCircuit circuit;
    circuit.vectors = {"v(" + input + ")", "v(" + nodes.at(net.source.node) + ")"};
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        const net::Sink& sink = net.sinks[index];
        const std::string node = nodes.at(sink.node);
        const std::string name = tag + "_" + std::to_string(index);
        circuit.vectors.push_back("v(" + node + ")");
        if (sink.pin.empty()) {
            out << "cs" << name << " " << node << " 0 " << sink.load_text << "\n";
            continue;
        }
        std::size_t slash = sink.pin.find('/');
        std::string cell_name = kit::full_name(sink.pin.substr(0, slash));
        std::string pin = sink.pin.substr(slash + 1);
        const KitCell& cell = cells.get(cell_name);
        out << instance("xr" + name, cell_name, cell, pin, node, side_state(cell, cell_name, pin, nullptr), "o" + name);
        out << "co" << name << " o" << name << " 0 " << number(receiver_load) << "\n";
    }
    circuit.text = out.str();
    return circuit;
}

// A name that is safe as a file name
std::string file_name(const std::string& name) {
    std::string safe = name;
    for (char& letter : safe)
        if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '.' && letter != '_' && letter != '-')
            letter = '_';
    return safe;
}

// Share of the swing moved, from 0 at the starting rail
std::vector<double> shares(const std::vector<double>& volts, double vdd, bool rising) {
    std::vector<double> share;
    share.reserve(volts.size());
    for (double volt : volts) share.push_back(rising ? volt / vdd : 1 - volt / vdd);
    return share;
}

// Measure one net from the shard's vectors and keep its waveforms
void measure_net(const net::Net& net, std::size_t place, const liberty::Header& header, double vdd,
                 const Vectors& vectors, const fs::path& keep, Result& result) {
    const net::Driver& driver = *net.driver;
    const std::string tag = std::to_string(place);
    const std::vector<double>& time = vectors.time;
    auto column = [&](std::size_t index) -> const std::vector<double>& {
        return vectors.column(index == 0 ? "v(i" + tag + ")" : "v(n" + tag + "_" + std::to_string(index - 1) + ")");
    };
    std::vector<std::size_t> sink_nodes;
    for (const auto& sink : net.sinks)
        sink_nodes.push_back(static_cast<std::size_t>(std::find(net.nodes.begin(), net.nodes.end(), sink.node) -
                                                      net.nodes.begin()));

    // Keep the voltages of the input, the pin and every sink
    {
        std::ostringstream out;
        out << "time,in,pin";
        for (const auto& sink : net.sinks) out << "," << sink.node;
        out << "\n";
        const auto& input = column(0);
        const auto& pin = column(1);
        char text[32];
        for (std::size_t row = 0; row < time.size(); ++row) {
            std::snprintf(text, sizeof text, "%.10g", time[row]);
            out << text;
            for (const std::vector<double>* values : {&input, &pin}) {
                std::snprintf(text, sizeof text, ",%.10g", (*values)[row]);
                out << text;
            }
            for (std::size_t node : sink_nodes) {
                std::snprintf(text, sizeof text, ",%.10g", column(node + 1)[row]);
                out << text;
            }
            out << "\n";
        }
        files::write_atomically((keep / (file_name(net.name) + ".csv")).string(), out.str());
    }

    // Time everything from the input's delay threshold, first crossings after the ramp starts
    auto fail = [&](const std::string& reason) {
        result.ok = false;
        result.values.clear();
        result.reason = net.name + ": " + reason;
    };
    double input_level = driver.input_rises ? header.input_threshold_pct_rise / 100 : 1 - header.input_threshold_pct_fall / 100;
    auto input_time = crossing(time, shares(column(0), vdd, driver.input_rises), input_level, Direction::rising,
                               Which::first, net_start_time);
    if (!input_time) return fail("the input never crosses its delay threshold");

    bool rises = driver.output_rises;
    double delay = rises ? header.output_threshold_pct_rise / 100 : 1 - header.output_threshold_pct_fall / 100;
    double first = rises ? header.slew_lower_threshold_pct_rise / 100 : 1 - header.slew_upper_threshold_pct_fall / 100;
    double second = rises ? header.slew_upper_threshold_pct_rise / 100 : 1 - header.slew_lower_threshold_pct_fall / 100;
    struct Figures {
        double delay = 0;
        double transition = 0;
    };
    auto figures = [&](std::size_t index, const std::string& what, Figures& out) {
        auto share = shares(column(index), vdd, rises);
        auto at_delay = crossing(time, share, delay, Direction::rising, Which::first, net_start_time);
        auto at_first = crossing(time, share, first, Direction::rising, Which::first, net_start_time);
        auto at_second = crossing(time, share, second, Direction::rising, Which::first, net_start_time);
        if (!at_delay || !at_first || !at_second) {
            fail(what + " does not cross every threshold within the run");
            return false;
        }
        out.delay = *at_delay - *input_time;
        out.transition = (*at_second - *at_first) / header.slew_derate_from_library;
        return true;
    };
    Figures pin;
    if (!figures(1, "the pin", pin)) return;
    result.values["stage_delay"] = pin.delay;
    result.values["pin_transition"] = pin.transition;
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        Figures sink;
        if (!figures(sink_nodes[index] + 1, "sink " + net.sinks[index].node, sink)) return;
        result.values["arrival_" + std::to_string(index + 1)] = sink.delay;
        result.values["transition_" + std::to_string(index + 1)] = sink.transition;
    }
}

}  // namespace

std::string spice_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

const KitCell& KitCells::get(const std::string& cell) {
    auto found = cells_.find(cell);
    if (found != cells_.end()) return found->second;
    KitCell item;
    item.ports = kit::subckt_ports(kit_.spice_netlist(), cell);
    item.view = kit::read_cell(kit_.verilog(), kit_.primitives(), cell);
    item.arcs = kit::sensitize(item.view);
    if (item.view.outputs.size() != 1) throw std::runtime_error(cell + ": a net's cells must have one output");
    return cells_.emplace(cell, item).first->second;
}

double ramp_share(const liberty::Header& header, bool input_rises) {
    double span = input_rises ? header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise
                              : header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall;
    return header.slew_derate_from_library / (span / 100);
}

std::string ladder_text(const net::Edge& edge, const std::string& name, int segments, const std::string& from,
                        const std::string& to, const std::string& net_name) {
    std::ostringstream out;
    const std::string length = edge.length_um_text;
    bool inductive = units::parse(edge.l_per_um_text, "H", "l").si > 0;
    if (!(units::parse(edge.r_per_um_text, "ohm", "r").si > 0) && !inductive)
        throw std::runtime_error(net_name + ": edge " + edge.name + " has neither resistance nor inductance");
    std::string resistance = "{" + edge.r_per_um_text + "*" + length + "/" + std::to_string(segments) + "}";
    std::string inductance = "{" + edge.l_per_um_text + "*" + length + "/" + std::to_string(segments) + "}";
    std::string half = "{" + edge.c_per_um_text + "*" + length + "/" + std::to_string(2 * segments) + "}";
    for (int segment = 0; segment < segments; ++segment) {
        std::string near = segment == 0 ? from : "e" + name + "_" + std::to_string(segment);
        std::string far = segment + 1 == segments ? to : "e" + name + "_" + std::to_string(segment + 1);
        std::string element = name + "_" + std::to_string(segment);
        out << "ca" << element << " " << near << " 0 " << half << "\n";
        if (inductive) {
            std::string middle = "m" + element;
            out << "r" << element << " " << near << " " << middle << " " << resistance << "\n";
            out << "l" << element << " " << middle << " " << far << " " << inductance << "\n";
        } else {
            out << "r" << element << " " << near << " " << far << " " << resistance << "\n";
        }
        out << "cb" << element << " " << far << " 0 " << half << "\n";
    }
    return out.str();
}

double net_stop_time(const net::Net& net, const liberty::Library& library) {
    if (!net.driver) throw std::invalid_argument(net.name + ": a cell net needs a driver");
    const net::Driver& driver = *net.driver;

    // Add up the lines and the loads as ngspice will read them
    double resistance = 0, capacitance = 0;
    for (const auto& edge : net.edges) {
        double length = text_value(edge.length_um_text, "m", "length");
        resistance += text_value(edge.r_per_um_text, "ohm", "r") * length;
        capacitance += text_value(edge.c_per_um_text, "F", "c") * length;
    }
    for (const auto& sink : net.sinks) {
        if (sink.pin.empty()) {
            capacitance += text_value(sink.load_text, "F", "c");
            continue;
        }
        std::size_t slash = sink.pin.find('/');
        std::string cell = kit::full_name(sink.pin.substr(0, slash));
        double pin_load = 0;
        for (const auto& item : library.cells)
            if (item.name == cell)
                for (const auto& pin : item.pins)
                    if (pin.name == sink.pin.substr(slash + 1) && pin.direction == "input")
                        pin_load = std::max(pin.rise_capacitance, pin.fall_capacitance);
        if (!(pin_load > 0)) throw std::runtime_error(net.name + ": the library has no capacitance for " + sink.pin);
        capacitance += pin_load;
    }

    // Look the driver's group up at that capacitance
    const liberty::TimingArc* group = nullptr;
    for (const auto& item : library.cells)
        if (item.name == driver.cell)
            for (const auto& pin : item.pins)
                for (const auto& timing : pin.timing)
                    if (timing.related_pin == driver.pin && timing.when == driver.when) group = &timing;
    if (!group) throw std::runtime_error(net.name + ": the library has no timing group of " + driver.cell + " " + driver.pin);
    double transition = text_value(driver.transition_text, "s", "transition");
    const liberty::Table& delay = driver.output_rises ? group->cell_rise : group->cell_fall;
    const liberty::Table& slew = driver.output_rises ? group->rise_transition : group->fall_transition;
    double stage = std::abs(delay.lookup(transition, capacitance)) + slew.lookup(transition, capacitance);
    double ramp = transition * ramp_share(library.header, driver.input_rises);
    return net_start_time + ramp + 2 * stage + 3 * resistance * capacitance + 100e-12;
}

std::vector<std::vector<std::size_t>> net_shards(const std::vector<net::Net>& nets, std::size_t shard_nets) {
    if (shard_nets < 1) throw std::invalid_argument("a shard needs at least one net");
    std::vector<std::size_t> order(nets.size());
    for (std::size_t index = 0; index < order.size(); ++index) order[index] = index;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        double left = nets[a].driver ? nets[a].driver->transition : 0;
        double right = nets[b].driver ? nets[b].driver->transition : 0;
        return left != right ? left < right : nets[a].name < nets[b].name;
    });
    std::vector<std::vector<std::size_t>> shards;
    for (std::size_t start = 0; start < order.size(); start += shard_nets)
        shards.emplace_back(order.begin() + start, order.begin() + std::min(order.size(), start + shard_nets));
    return shards;
}

NetRun run_cell_nets(const std::string& name, const std::vector<net::Net>& nets, const liberty::Library& library,
                     const kit::Kit& kit, const kit::Corner& corner, const CellNetSettings& settings) {
    if (settings.segments < 1 || settings.steps < 10)
        throw std::invalid_argument("a cell net run needs at least one segment and 10 steps");
    std::vector<double> stops;
    for (const auto& net : nets) stops.push_back(net_stop_time(net, library));
    const double vdd = corner.voltage;

    // Build each shard's circuit once, in the order of its nets
    KitCells cells(kit);
    std::vector<NetCircuit> circuits(nets.size());
    auto plan = net_shards(nets, settings.shard_nets);
    std::map<std::vector<std::size_t>, std::map<std::string, std::string>> shard_fields;
    for (const auto& members : plan) {
        std::string text, vectors, title;
        double stop = 0;
        for (std::size_t place = 0; place < members.size(); ++place) {
            const net::Net& net = nets[members[place]];
            circuits[members[place]] = net_circuit(net, place + 1, library, cells, vdd, settings.segments);
            text += circuits[members[place]].text;
            for (const auto& vector : circuits[members[place]].vectors) vectors += " " + vector;
            title += (title.empty() ? "" : ", ") + net.name;
            stop = std::max(stop, stops[members[place]]);
        }
        shard_fields[members] = {{"circuit", text},
                                 {"vectors", vectors},
                                 {"shard", title},
                                 {"stop", number(stop)},
                                 {"step", number(stop / settings.steps)}};
    }

    Sweep sweep;
    sweep.name = name;
    sweep.deck_template = files::read_text(settings.deck_template);
    sweep.fields = {{"corner", corner.name},
                    {"models", kit.model_library()},
                    {"process", corner.process},
                    {"netlist", kit.spice_netlist()},
                    {"temperature", number(corner.temperature)},
                    {"supplies", "vvpwr vpwr 0 " + number(vdd) + "\nvvpb vpb 0 " + number(vdd) +
                                     "\nvvgnd vgnd 0 0\nvvnb vnb 0 0"}};
    sweep.measures = {"stage_delay", "pin_transition"};
    sweep.shards = plan;
    sweep.shard_fields = [&shard_fields](const std::vector<std::size_t>& members) { return shard_fields.at(members); };
    for (const auto& net : nets) sweep.points.push_back({net.name, {}});
    const liberty::Header header = library.header;
    sweep.read_files = [&nets, header, vdd](const fs::path& folder, const std::vector<std::size_t>& members,
                                            std::vector<Result>& results) {
        fs::path path = folder / "vectors.txt";
        Vectors vectors = read_vectors(path.string());
        for (std::size_t place = 0; place < members.size(); ++place)
            measure_net(nets[members[place]], place + 1, header, vdd, vectors, folder / "keep", results[place]);
        fs::remove(path);
    };

    NetRun run;
    run.outcome = spice::run(sweep, settings.run);
    for (std::size_t index = 0; index < nets.size(); ++index) {
        const Result& result = run.outcome.results[index];
        NetMeasures measures;
        measures.ok = result.ok;
        measures.reason = result.reason;
        if (result.ok) {
            measures.stage_delay = result.values.at("stage_delay");
            measures.pin_transition = result.values.at("pin_transition");
            for (std::size_t sink = 1; sink <= nets[index].sinks.size(); ++sink) {
                auto arrival = result.values.find("arrival_" + std::to_string(sink));
                auto transition = result.values.find("transition_" + std::to_string(sink));
                if (arrival == result.values.end() || transition == result.values.end()) {
                    measures.ok = false;
                    measures.reason = nets[index].name + ": no figures of sink " + std::to_string(sink);
                    break;
                }
                measures.arrivals.push_back(arrival->second);
                measures.transitions.push_back(transition->second);
            }
            measures.waveforms = (fs::path(result.files) / (file_name(nets[index].name) + ".csv")).string();
        }
        run.nets.push_back(measures);
    }
    return run;
}

NetWaveforms read_net_waveforms(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open the waveform file");
    std::string line;
    if (!std::getline(in, line) || line.rfind("time,in,pin", 0) != 0)
        throw std::runtime_error(path + ":1: the header is not time,in,pin and the sinks");
    std::size_t columns = static_cast<std::size_t>(std::count(line.begin(), line.end(), ',')) + 1;
    NetWaveforms waves;
    waves.sinks.resize(columns - 3);
    int number_of_line = 1;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::vector<double> row;
        std::istringstream fields(line);
        std::string field;
        while (std::getline(fields, field, ',')) {
            double value = 0;
            if (!strings::parse_number(field, value))
                throw std::runtime_error(path + ":" + std::to_string(number_of_line) + ": '" + field + "' is not a number");
            row.push_back(value);
        }
        if (row.size() != columns)
            throw std::runtime_error(path + ":" + std::to_string(number_of_line) + ": " + std::to_string(row.size()) +
                                     " values for " + std::to_string(columns) + " columns");
        waves.time.push_back(row[0]);
        waves.input.push_back(row[1]);
        waves.pin.push_back(row[2]);
        for (std::size_t sink = 0; sink + 3 < columns; ++sink) waves.sinks[sink].push_back(row[sink + 3]);
    }
    if (waves.time.size() < 2) throw std::runtime_error(path + ": fewer than two rows");
    return waves;
}

}  // namespace kept::spice
