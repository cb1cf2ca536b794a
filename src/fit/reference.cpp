// ngspice references of the grid and the draw
#include "fit/reference.hpp"

#include "common/files.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>

namespace kept::fit {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double start_time = 1e-15;

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// A step reaches ngspice as a ramp of 1e-4 b1
double ramp_of(const Sample& sample, const poles::Levels& levels) {
    return sample.step ? 1e-4 * sample.path.b1 : poles::full_ramp(sample.transition, levels);
}

void take(Measured& item, const spice::Result& result, const std::string& suffix, const poles::Levels& levels) {
    item.ok = result.ok;
    item.reason = result.reason;
    if (!result.ok) return;
    double low = result.values.at("low" + suffix), high = result.values.at("high" + suffix);
    item.reference[poles::Output::delay] = result.values.at("delay" + suffix);
    item.reference[poles::Output::delay90] = result.values.at("d90" + suffix);
    item.reference[poles::Output::transition] = (high - low) / levels.derate;
}

// Every edge of a drawn tree as a ladder with its own values, and every sink with its load
std::string tree_lines(const net::Net& net, int segments) {
    std::ostringstream out;
    for (const auto& edge : net.edges) {
        const std::string& length = edge.length_um_text;
        for (int segment = 0; segment < segments; ++segment) {
            std::string a = segment == 0 ? edge.from : edge.name + "_" + std::to_string(segment);
            std::string b = segment + 1 == segments ? edge.to : edge.name + "_" + std::to_string(segment + 1);
            out << "x" << edge.name << "_" << segment << " " << a << " " << b << " segment r={" << edge.r_per_um_text
                << "*" << length << "/" << segments << "} l={" << edge.l_per_um_text << "*" << length << "/"
                << segments << "} c={" << edge.c_per_um_text << "*" << length << "/" << segments << "}\n";
        }
    }
    for (const auto& sink : net.sinks) out << "c_" << sink.node << " " << sink.node << " 0 " << sink.load_text << "\n";
    return out.str();
}

}  // namespace

spice::Crossings crossings(const poles::Levels& levels) { return {levels.input, levels.low, levels.delay, levels.high}; }

spice::Sweep ladder_sweep(const std::string& name, const std::string& deck_template, int segments,
                          const std::string& options, double start_time, const poles::Levels& levels) {
    std::ostringstream ladder;
    for (int segment = 0; segment < segments; ++segment)
        ladder << "x" << segment + 1 << " n" << segment << " n" << segment + 1 << " segment r={rpu*length/" << segments
               << "} l={lpu*length/" << segments << "} c={cpu*length/" << segments << "}\n";
    spice::Sweep sweep;
    sweep.name = name;
    sweep.deck_template = deck_template;
    sweep.fields = {{"segments", std::to_string(segments)},
                    {"options", options},
                    {"ladder", ladder.str()},
                    {"far", "n" + std::to_string(segments)},
                    {"t0", number(start_time)},
                    {"vin", number(levels.input)},
                    {"vlow", number(levels.low)},
                    {"vdelay", number(levels.delay)},
                    {"vhigh", number(levels.high)}};
    sweep.columns = {"rpu", "lpu", "cpu", "length", "rs", "ls", "ct", "ramp", "step", "stop"};
    sweep.measures = {"low", "delay", "high", "d90"};
    return sweep;
}

double window(const Sample& sample, const poles::Levels& levels) {
    return ramp_of(sample, levels) + 10 * sample.path.b1 + 4 * 2 * pi * std::sqrt(sample.path.b2);
}

std::vector<Measured> measure(const std::vector<Sample>& samples, const std::vector<net::Net>& draw,
                              const ReferenceSettings& settings, const poles::Levels& levels) {
    std::vector<Measured> measured(samples.size());
    for (std::size_t index = 0; index < samples.size(); ++index) measured[index].sample = samples[index];

    // Lines on the ladder deck
    auto sweep = ladder_sweep("fit-ladder-" + std::to_string(settings.segments) + "-" + std::to_string(settings.steps) +
                                  "-" + std::to_string(settings.step_steps),
                              files::read_text(settings.ladder_template), settings.segments, settings.options,
                              start_time, levels);
    sweep.shard_points = 50;
    std::vector<std::size_t> lines;
    for (std::size_t index = 0; index < samples.size(); ++index) {
        const auto& sample = samples[index];
        if (sample.spice.empty()) continue;
        double stop = start_time + window(sample, levels);
        int steps = sample.step ? settings.step_steps : settings.steps;
        const auto& text = sample.spice;
        sweep.points.push_back({sample.key,
                                {text.at("rpu"), text.at("lpu"), text.at("cpu"), text.at("length"), text.at("rs"),
                                 text.at("ls"), text.at("ct"), number(ramp_of(sample, levels)),
                                 number(stop / steps), number(stop)}});
        lines.push_back(index);
    }
    if (!lines.empty()) {
        auto outcome = spice::run(sweep, settings.run);
        for (std::size_t point = 0; point < lines.size(); ++point)
            take(measured[lines[point]], outcome.results[point], "", levels);
    }

    // Drawn trees, a sweep each, run side by side; the runner bounds the ngspice processes
    std::map<std::size_t, std::vector<std::size_t>> trees;
    for (std::size_t index = 0; index < samples.size(); ++index)
        if (samples[index].spice.empty()) trees[samples[index].net].push_back(index);
    std::vector<std::pair<std::size_t, std::vector<std::size_t>>> work(trees.begin(), trees.end());
    std::string tree_template = work.empty() ? "" : files::read_text(settings.tree_template);
    std::atomic<std::size_t> next{0}, done{0};
    std::mutex lock;
    std::vector<std::string> errors;
    auto worker = [&]() {
        while (true) {
            std::size_t slot = next++;
            if (slot >= work.size()) return;
            const auto& [net_index, members] = work[slot];
            try {
                const auto& net = draw.at(net_index);
                std::vector<std::string> nodes;
                double stop = 0;
                for (auto member : members) {
                    nodes.push_back(samples[member].sink);
                    stop = std::max(stop, start_time + window(samples[member], levels));
                }
                spice::Sweep tree;
                tree.name = "fit-tree-" + net.name + "-" + std::to_string(settings.tree_segments) + "-" +
                            std::to_string(settings.steps);
                tree.deck_template = tree_template;
                tree.fields = {{"segments", std::to_string(settings.tree_segments)},
                               {"circuit", tree_lines(net, settings.tree_segments)},
                               {"root", net.source.node},
                               {"t0", number(start_time)},
                               {"options", settings.options},
                               {"measures", spice::crossing_block(nodes, crossings(levels))}};
                tree.columns = {"rpu", "lpu", "cpu", "rs", "ls", "ct", "ramp", "step", "stop"};
                tree.measures = spice::crossing_names(nodes.size());
                tree.points.push_back({net.name,
                                       {"0", "0", "0", net.source.rs_text, net.source.ls_text, "0",
                                        number(ramp_of(samples[members.front()], levels)),
                                        number(stop / settings.steps), number(stop)}});
                spice::Options options = settings.run;
                options.progress = nullptr;
                auto outcome = spice::run(tree, options);
                std::lock_guard<std::mutex> guard(lock);
                for (std::size_t position = 0; position < members.size(); ++position)
                    take(measured[members[position]], outcome.results.front(),
                         members.size() == 1 ? "" : "_" + std::to_string(position + 1), levels);
                ++done;
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                errors.push_back(error.what());
            }
        }
    };
    int jobs = settings.run.jobs > 0 ? settings.run.jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    std::vector<std::thread> threads;
    for (int index = 0; index < std::min<int>(jobs, static_cast<int>(work.size())); ++index) threads.emplace_back(worker);
    for (auto& thread : threads) thread.join();
    if (!errors.empty()) throw std::runtime_error(errors.front());
    if (!work.empty() && settings.run.progress)
        settings.run.progress("fit-trees: " + std::to_string(done) + " drawn trees simulated or taken from the cache");
    return measured;
}

}  // namespace kept::fit
