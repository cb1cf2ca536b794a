// Timed paths at transistor level
#include "spice/path_deck.hpp"

#include "common/files.hpp"
#include "common/strings.hpp"
#include "spice/cell_net.hpp"
#include "spice/vectors.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kept::spice {

namespace fs = std::filesystem;

namespace {

std::string number(double value) { return spice_number(value); }

// Node of every pin and port of the design in one copy of it
using NodeMap = std::map<std::string, std::string>;

std::string copy_tag(bool rises) { return rises ? "r" : "f"; }

// One copy of the design with every path start on the given edge
std::string design_copy(const design::Design& design, const std::set<std::string>& starts, bool rises,
                        const liberty::Library& library, KitCells& cells, double vdd, int segments, NodeMap& nodes) {
    const std::string tag = copy_tag(rises);
    std::ostringstream out;
    out << "* " << design.name << ", every path start " << (rises ? "rising" : "falling") << "\n";

    // Cut every net into its ladder
    for (std::size_t k = 0; k < design.nets.size(); ++k) {
        const design::Net& net = design.nets[k];
        std::map<std::string, std::string> tree_nodes;
        for (std::size_t j = 0; j < net.tree.nodes.size(); ++j)
            tree_nodes[net.tree.nodes[j]] = tag + "n" + std::to_string(k) + "_" + std::to_string(j);
        nodes[net.driver.name()] = tree_nodes.at(net.tree.source.node);
        for (const auto& sink : net.sinks) nodes[sink.name()] = tree_nodes.at(sink.name());
        for (std::size_t j = 0; j < net.tree.edges.size(); ++j) {
            const net::Edge& edge = net.tree.edges[j];
            out << ladder_text(edge, tag + std::to_string(k) + "_" + std::to_string(j), segments,
                               tree_nodes.at(edge.from), tree_nodes.at(edge.to), net.name);
        }
    }

    // Drive the starts over their Liberty ramps and hold the constants
    double low = rises ? 0 : vdd;
    for (std::size_t k = 0; k < design.inputs.size(); ++k) {
        const design::Input& input = design.inputs[k];
        std::string source = "v" + tag + "in" + std::to_string(k) + " " + nodes.at(input.port) + " 0 ";
        auto constant = std::find_if(design.constants.begin(), design.constants.end(),
                                     [&](const design::Constant& item) { return item.port == input.port; });
        if (constant != design.constants.end()) {
            out << source << "dc " << number(constant->value ? vdd : 0) << "\n";
            continue;
        }
        if (!starts.count(input.port))
            throw std::runtime_error(design.name + ": input " + input.port + " is neither a path start nor held constant");
        double ramp = (rises ? input.rise : input.fall) * ramp_share(library.header, rises);
        out << source << "pwl(0 " << number(low) << " " << number(net_start_time) << " " << number(low) << " "
            << number(net_start_time + ramp) << " " << number(vdd - low) << ")\n";
    }

    // Place every instance on its nets and load every output port
    for (const auto& instance : design.instances) {
        const KitCell& cell = cells.get(instance.cell);
        out << "x" << tag << "_" << instance.name;
        for (const auto& port : cell.ports) {
            if (port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB") {
                out << " " << strings::lower(port);
                continue;
            }
            if (!instance.pins.count(port))
                throw std::runtime_error(instance.cell + ": port " + port + " is neither a pin of the design nor a supply");
            out << " " << nodes.at(instance.name + "/" + port);
        }
        out << " " << instance.cell << "\n";
    }
    for (std::size_t k = 0; k < design.outputs.size(); ++k)
        out << "c" << tag << "out" << k << " " << nodes.at(design.outputs[k].port) << " 0 "
            << number(design.outputs[k].load) << "\n";
    return out.str();
}

// Crossing of a node at its threshold, in the direction it moves over the run
std::optional<double> node_crossing(const Vectors& vectors, const std::string& node, double vdd, double rise_level,
                                    double fall_level, std::string& reason) {
    const std::vector<double>& volts = vectors.column("v(" + node + ")");
    if (volts.size() < 2 || std::fabs(volts.back() - volts.front()) < vdd / 2) {
        reason = node + " does not switch within the run";
        return std::nullopt;
    }
    bool rises = volts.back() > volts.front();
    std::vector<double> share;
    for (double volt : volts) share.push_back(rises ? volt / vdd : 1 - volt / vdd);
    auto at = crossing(vectors.time, share, rises ? rise_level : 1 - fall_level, Direction::rising, Which::first,
                       net_start_time);
    if (!at) reason = node + " never crosses its threshold";
    return at;
}

}  // namespace

PathRun run_paths(const std::string& name, const design::Design& design, const std::vector<PathSpec>& paths,
                  const liberty::Library& library, const kit::Kit& kit, const kit::Corner& corner,
                  const PathSettings& settings) {
    if (paths.empty()) throw std::invalid_argument(design.name + ": no path to run");
    if (settings.segments < 1 || settings.steps < 10 || !(settings.stop > 0))
        throw std::invalid_argument("a path run needs a segment, 10 steps and a stop time");
    const double vdd = corner.voltage;
    std::set<std::string> starts;
    for (const auto& path : paths) starts.insert(path.from);

    // Build each copy with the vectors of every path, a shard each so that the two run side by side
    KitCells cells(kit);
    NodeMap rise_nodes, fall_nodes;
    std::map<bool, std::map<std::string, std::string>> copy_fields;
    for (bool rises : {true, false}) {
        NodeMap& nodes = rises ? rise_nodes : fall_nodes;
        std::string circuit = design_copy(design, starts, rises, library, cells, vdd, settings.segments, nodes);
        std::vector<std::string> vectors;
        for (const auto& path : paths) {
            std::vector<std::string> names{path.from};
            names.insert(names.end(), path.through.begin(), path.through.end());
            names.push_back(path.to);
            for (const auto& item : names) {
                auto found = nodes.find(item);
                if (found == nodes.end()) throw std::runtime_error(path.name + ": " + item + " is not a pin of " + design.name);
                std::string vector = "v(" + found->second + ")";
                if (std::find(vectors.begin(), vectors.end(), vector) == vectors.end()) vectors.push_back(vector);
            }
        }
        std::string vector_list;
        for (const auto& vector : vectors) vector_list += " " + vector;
        copy_fields[rises] = {{"circuit", circuit}, {"vectors", vector_list}, {"edge", rises ? "rising" : "falling"}};
    }

    Sweep sweep;
    sweep.name = name;
    sweep.deck_template = files::read_text(settings.deck_template);
    sweep.fields = {{"design", design.name},
                    {"corner", corner.name},
                    {"models", kit.model_library()},
                    {"process", corner.process},
                    {"netlist", kit.spice_netlist()},
                    {"temperature", number(corner.temperature)},
                    {"supplies", "vvpwr vpwr 0 " + number(vdd) + "\nvvpb vpb 0 " + number(vdd) +
                                     "\nvvgnd vgnd 0 0\nvvnb vnb 0 0"},
                    {"stop", number(settings.stop)},
                    {"step", number(settings.stop / settings.steps)}};
    std::vector<std::size_t> rising, falling;
    for (const auto& path : paths)
        for (const char* edge : {"rise", "fall"}) {
            (sweep.points.size() % 2 ? falling : rising).push_back(sweep.points.size());
            sweep.points.push_back({path.name + " " + edge, {}});
        }
    sweep.shards = {rising, falling};
    sweep.shard_points = paths.size();
    sweep.shard_fields = [&copy_fields](const std::vector<std::size_t>& members) {
        return copy_fields.at(members.front() % 2 == 0);
    };
    const liberty::Header header = library.header;
    sweep.read_files = [&](const fs::path& folder, const std::vector<std::size_t>& points, std::vector<Result>& results) {
        Vectors written = read_vectors((folder / "vectors.txt").string());
        for (std::size_t place = 0; place < points.size(); ++place) {
            const PathSpec& path = paths[points[place] / 2];
            const NodeMap& nodes = points[place] % 2 == 0 ? rise_nodes : fall_nodes;
            Result& result = results[place];
            result.ok = true;
            std::string reason;
            auto start = node_crossing(written, nodes.at(path.from), vdd, header.input_threshold_pct_rise / 100,
                                       header.input_threshold_pct_fall / 100, reason);
            for (std::size_t k = 0; start && k <= path.through.size(); ++k) {
                bool end = k == path.through.size();
                const std::string& pin = end ? path.to : path.through[k];
                bool output_pin = end || k % 2 == 1;
                auto at = node_crossing(written, nodes.at(pin), vdd,
                                        (output_pin ? header.output_threshold_pct_rise : header.input_threshold_pct_rise) / 100,
                                        (output_pin ? header.output_threshold_pct_fall : header.input_threshold_pct_fall) / 100,
                                        reason);
                if (!at) {
                    start.reset();
                    break;
                }
                result.values[end ? "delay" : "arrival_" + std::to_string(k + 1)] = *at - *start;
            }
            if (!start) {
                result.ok = false;
                result.values.clear();
                result.reason = path.name + ": " + reason;
            }
        }
        fs::remove(folder / "vectors.txt");
    };

    PathRun run;
    run.outcome = spice::run(sweep, settings.run);
    for (std::size_t index = 0; index < run.outcome.results.size(); ++index) {
        const Result& result = run.outcome.results[index];
        const PathSpec& path = paths[index / 2];
        PathMeasures measures;
        measures.ok = result.ok;
        measures.reason = result.reason;
        if (result.ok) {
            auto delay = result.values.find("delay");
            if (delay == result.values.end()) throw std::logic_error(path.name + ": a measured path has no delay");
            measures.delay = delay->second;
            for (std::size_t k = 1; k <= path.through.size(); ++k)
                measures.arrivals.push_back(result.values.at("arrival_" + std::to_string(k)));
        }
        run.paths.push_back(measures);
    }
    return run;
}

}  // namespace kept::spice
