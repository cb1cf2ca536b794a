// Cell characterisation in ngspice
#include "characterize/characterize.hpp"

#include "common/strings.hpp"

#include "common/files.hpp"

#include "kit/corner.hpp"
#include "kit/lef.hpp"
#include "kit/netlist.hpp"
#include "kit/paths.hpp"
#include "kit/sensitize.hpp"
#include "kit/verilog.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "spice/vectors.hpp"
#include "stage/calibrate.hpp"
#include "stage/evaluate.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <future>
#include <optional>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace kept::characterize {

static constexpr double start_time = 20e-12;

static std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::vector<ArcState> arc_states(const kit::CellView& view) {
    std::vector<ArcState> arcs;
    for (const auto& arc : kit::sensitize(view)) {
        auto function = kit::parse_expression(view.functions.at(arc.output));
        for (const auto& state : arc.states) {
            auto values = state.values;
            values[arc.input] = false;
            arcs.push_back({arc.input, arc.output, state, function.evaluate(values)});
        }
    }
    return arcs;
}

static double percent(double value) { return value / 100.0; }

// Full swing time of a Liberty transition, by the header's slew thresholds and derate
double ramp_time(const liberty::Header& header, double transition, bool rising) {
    double span = rising ? header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise
                         : header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall;
    return transition * header.slew_derate_from_library / percent(span);
}

static std::string edge_name(bool rises) { return rises ? "rise" : "fall"; }

static std::string arc_name(const ArcState& arc) {
    std::string when = kit::when_text(arc.side);
    return arc.input + "-" + arc.output + (when.empty() ? "" : "[" + when + "]");
}

static spice::Point make_point(const Bench& bench, const Sample& sample, double stop) {
    const auto& header = bench.header;
    const ArcState& arc = bench.arcs.at(sample.arc);
    bool output_rises = sample.input_rises != arc.inverting;
    auto level = [&bench](double pct) { return bench.vdd * percent(pct); };
    double vin = level(sample.input_rises ? header.input_threshold_pct_rise : header.input_threshold_pct_fall);
    double vout = level(output_rises ? header.output_threshold_pct_rise : header.output_threshold_pct_fall);
    double low = level(output_rises ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall);
    double high = level(output_rises ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall);

    spice::Point point;
    point.key = arc_name(arc) + "/" + edge_name(sample.input_rises) + "/" + number(sample.transition) +
                "s/" + number(sample.load) + "F";
    point.values = {number(ramp_time(header, sample.transition, sample.input_rises)),
                    number(sample.load),
                    number((sample.span > 0 ? sample.span : stop) / bench.settings->steps),
                    number(stop),
                    strings::lower(arc.input),
                    number(vin),
                    number(vout),
                    number(output_rises ? low : high),
                    number(output_rises ? high : low)};
    for (const auto& pin : bench.inputs) {
        double start = 0, end = 0;
        if (pin == arc.input) {
            start = sample.input_rises ? 0 : bench.vdd;
            end = sample.input_rises ? bench.vdd : 0;
        } else {
            start = end = arc.side.values.at(pin) ? bench.vdd : 0;
        }
        point.values.push_back(number(start));
        point.values.push_back(number(end));
    }
    return point;
}

Bench make_bench(const Settings& settings, const liberty::Header& header, const kit::Corner& corner,
                 const std::string& cell, const kit::CellView& view, const std::vector<std::string>& ports,
                 const std::string& models, const std::string& netlist, const std::string& deck_template) {
    Bench bench{&settings, header, corner.voltage, cell, view.inputs, "", arc_states(view), deck_template, {}, {}};
    if (view.outputs.size() != 1) throw std::runtime_error(cell + ": only single-output cells can be characterised");
    bench.output = view.outputs.front();

    std::string port_nodes, supplies, params, sources, alters;
    for (const auto& port : ports) {
        port_nodes += (port_nodes.empty() ? "" : " ") + strings::lower(port);
        bool is_signal = std::find(view.inputs.begin(), view.inputs.end(), port) != view.inputs.end() ||
                         port == bench.output;
        if (is_signal) continue;
        double level = 0;
        if (port == "VPWR" || port == "VPB")
            level = corner.voltage;
        else if (port != "VGND" && port != "VNB")
            throw std::runtime_error(cell + ": port " + port + " is neither a signal nor a known supply");
        supplies += "v" + strings::lower(port) + " " + strings::lower(port) + " 0 " + number(level) + "\n";
    }
    bench.columns = {"ramp", "load", "step", "stop", "pin", "vin", "vout", "vfirst", "vsecond"};
    for (const auto& pin : view.inputs) {
        std::string name = strings::lower(pin);
        params += ".param start_" + name + "=0 end_" + name + "=0\n";
        sources += "v" + name + " " + name + " 0 pwl(0 {start_" + name + "} {t0} {start_" + name + "} {t0+ramp} {end_" +
                   name + "})\n";
        alters += "  alterparam start_" + name + " = $start_" + name + "[$i]\n";
        alters += "  alterparam end_" + name + " = $end_" + name + "[$i]\n";
        bench.columns.push_back("start_" + name);
        bench.columns.push_back("end_" + name);
    }
    bench.fields = {{"cell", cell},
                      {"corner", corner.name},
                      {"models", models},
                      {"process", corner.process},
                      {"netlist", netlist},
                      {"temperature", number(corner.temperature)},
                      {"t0", number(start_time)},
                      {"ports", port_nodes},
                      {"supplies", supplies},
                      {"input_params", params},
                      {"input_sources", sources},
                      {"input_alters", alters},
                      {"output", strings::lower(bench.output)}};
    return bench;
}

// Run one stage of a cell and fill the samples that came back
bool measure(const Bench& bench, const std::string& stage, std::vector<Sample>& samples,
              const std::vector<double>& stops, CellReport& report) {
    spice::Sweep sweep;
    auto prefix = bench.cell.rfind("__");
    std::string short_name = prefix == std::string::npos ? bench.cell : bench.cell.substr(prefix + 2);
    sweep.name = short_name + "-" + bench.settings->corner + "-" + stage;
    sweep.deck_template = bench.deck_template;
    sweep.fields = bench.fields;
    sweep.columns = bench.columns;
    sweep.measures = {"delay", "transition", "charge"};
    sweep.shard_points = bench.settings->shard_points;
    for (std::size_t index = 0; index < samples.size(); ++index)
        sweep.points.push_back(make_point(bench, samples[index], stops[index]));

    auto outcome = spice::run(sweep, bench.settings->run);
    report.points += samples.size();
    report.simulated += outcome.simulated;
    report.ngspice_seconds += outcome.ngspice_seconds;
    bool all_ok = true;
    for (std::size_t index = 0; index < samples.size(); ++index) {
        const auto& result = outcome.results[index];
        if (!result.ok) {
            report.failures.push_back(stage + " " + result.key + ": " + result.reason);
            all_ok = false;
            continue;
        }
        samples[index].delay = result.values.at("delay");
        samples[index].output_transition = result.values.at("transition") / bench.header.slew_derate_from_library;
        samples[index].charge = result.values.at("charge");
    }
    return all_ok;
}

double interpolate_log(const std::vector<double>& loads, const std::vector<double>& values, double load) {
    if (loads.size() < 2 || loads.size() != values.size()) throw std::runtime_error("interpolate_log needs matching curves");
    std::size_t segment = 0;
    while (segment + 2 < loads.size() && load > loads[segment + 1]) ++segment;
    double x0 = std::log(loads[segment]), x1 = std::log(loads[segment + 1]);
    double y0 = std::log(std::max(values[segment], 1e-15)), y1 = std::log(std::max(values[segment + 1], 1e-15));
    return std::exp(y0 + (y1 - y0) * (std::log(load) - x0) / (x1 - x0));
}

double least_crossing(const std::vector<Curve>& curves, double limit) {
    double least = std::numeric_limits<double>::quiet_NaN();
    for (const auto& curve : curves) {
        double load = crossing_load(curve.loads, curve.transitions, limit);
        if (std::isfinite(load) && !(load >= least)) least = load;
    }
    return least;
}

std::vector<double> geometric(double first, double last, std::size_t count) {
    if (count < 2 || !(first > 0) || !(last > first)) throw std::runtime_error("geometric index needs 0 < first < last and two points");
    std::vector<double> values(count);
    for (std::size_t index = 0; index < count; ++index)
        values[index] = first * std::pow(last / first, static_cast<double>(index) / static_cast<double>(count - 1));
    values.back() = last;
    return values;
}

double crossing_load(const std::vector<double>& loads, const std::vector<double>& transitions, double limit) {
    if (loads.size() != transitions.size() || loads.size() < 2) throw std::runtime_error("crossing_load needs matching curves");
    for (std::size_t index = 0; index + 1 < loads.size(); ++index) {
        double a = transitions[index], b = transitions[index + 1];
        if (a >= limit) return index == 0 ? std::numeric_limits<double>::quiet_NaN() : loads[index];
        if (b >= limit) return loads[index] + (loads[index + 1] - loads[index]) * (limit - a) / (b - a);
    }
    return std::numeric_limits<double>::quiet_NaN();
}

double round_down(double value, int digits) {
    if (!(value > 0) || digits < 1) throw std::runtime_error("round_down needs a positive value and digits");
    double scale = std::pow(10.0, std::floor(std::log10(value)) - (digits - 1));
    // Guard against a mantissa such as 140.99999 that stands for 141
    return std::floor(value / scale * (1 + 1e-12)) * scale;
}

std::string check_max_capacitance(const std::vector<double>& corner_transitions, double limit) {
    if (corner_transitions.empty()) return "no point at the grid corner";
    double slowest = *std::max_element(corner_transitions.begin(), corner_transitions.end());
    double ratio = slowest / limit;
    if (ratio < max_capacitance_low || ratio > max_capacitance_high) {
        char text[160];
        std::snprintf(text, sizeof text, "the slowest transition at max_capacitance is %.4g s, %.2f%% of the %.4g s limit",
                      slowest, 100 * ratio, limit);
        return text;
    }
    return "";
}

double step_span(const Settings& settings, const Sample& sample, double stop) {
    if (!std::isfinite(sample.delay) || !(sample.output_transition > 0) || !std::isfinite(sample.output_transition) ||
        !(stop > 0))
        throw std::runtime_error("a point needs a finite delay, a positive transition and a run to set its step");
    double shortest = std::min(std::abs(sample.delay), sample.output_transition);
    return std::min(stop, std::max(settings.figure_span * shortest, stop / settings.finest));
}

// Run the points, then run again with a finer step every point whose delay or transition is short against its run
static bool simulate_points(const Bench& bench, const std::string& stage, std::vector<Sample>& samples,
                            const std::function<double(const Sample&)>& stop_of, CellReport& report) {
    const Settings& settings = *bench.settings;
    std::vector<double> stops;
    for (const auto& sample : samples) stops.push_back(stop_of(sample));
    if (!measure(bench, stage, samples, stops, report)) return false;

    std::vector<Sample> fine;
    std::vector<double> fine_stops;
    std::vector<std::size_t> where;
    for (std::size_t index = 0; index < samples.size(); ++index) {
        double span = step_span(settings, samples[index], stops[index]);
        if (!(span < stops[index])) continue;
        Sample again = samples[index];
        again.span = span;
        fine.push_back(again);
        fine_stops.push_back(stops[index]);
        where.push_back(index);
        if (span <= stops[index] / settings.finest) ++report.finest_points;
    }
    if (fine.empty()) return true;
    double before = report.ngspice_seconds;
    bool ok = measure(bench, stage + "-fine", fine, fine_stops, report);
    report.fine_points += fine.size();
    report.fine_seconds += report.ngspice_seconds - before;
    if (!ok) return false;
    for (std::size_t index = 0; index < fine.size(); ++index) samples[where[index]] = fine[index];
    return true;
}

double pin_capacitance(const std::vector<double>& charges, double swing) {
    if (charges.empty() || !(swing > 0)) throw std::runtime_error("pin capacitance needs charges and a swing");
    double largest = 0;
    for (double charge : charges) largest = std::max(largest, std::abs(charge));
    return largest / swing;
}

struct CellResult {
    CellReport report;
    std::optional<liberty::Cell> cell;
};

// What the kit says of one cell, read before any simulation
struct KitCell {
    std::string name;
    kit::CellView view;
    std::vector<std::string> ports;
    double area = 0;
};

std::vector<double> drive_levels() {
    std::vector<double> levels{0.002, 0.005, 0.01};
    for (int step = 1; step <= 49; ++step) levels.push_back(0.02 * step);
    return levels;
}

std::vector<double> drive_loads(const std::vector<double>& table_loads, std::size_t between) {
    if (table_loads.size() < 2 || between < 1) throw std::runtime_error("drive loads need two table loads and a count");
    std::vector<double> loads;
    for (std::size_t index = 0; index + 1 < table_loads.size(); ++index) {
        double low = table_loads[index], high = table_loads[index + 1];
        if (!(low > 0) || !(high > low)) throw std::runtime_error("drive loads need increasing positive table loads");
        for (std::size_t part = 0; part < between; ++part)
            loads.push_back(low * std::pow(high / low, static_cast<double>(part) / static_cast<double>(between)));
    }
    loads.push_back(table_loads.back());
    return loads;
}

// A sweep of a cell on another deck template, with the cell's fields
static spice::Sweep make_sweep(const Bench& bench, const std::string& stage, const std::string& deck_template,
                               const std::map<std::string, std::string>& fields, const std::vector<std::string>& columns,
                               const std::vector<std::string>& measures, std::vector<spice::Point> points,
                               std::size_t shard_points, std::size_t group_points) {
    spice::Sweep sweep;
    auto prefix = bench.cell.rfind("__");
    std::string short_name = prefix == std::string::npos ? bench.cell : bench.cell.substr(prefix + 2);
    sweep.name = short_name + "-" + bench.settings->corner + "-" + stage;
    sweep.deck_template = deck_template;
    sweep.fields = bench.fields;
    for (const auto& [name, value] : fields) sweep.fields[name] = value;
    sweep.columns = columns;
    sweep.measures = measures;
    sweep.shard_points = shard_points;
    sweep.group_points = group_points;
    sweep.points = std::move(points);
    return sweep;
}

// Run a sweep and count its points, time and failures into the cell's report
static spice::Outcome run_counted(const Bench& bench, const std::string& stage, const spice::Sweep& sweep,
                                  CellReport& report) {
    auto outcome = spice::run(sweep, bench.settings->run);
    report.points += sweep.points.size();
    report.simulated += outcome.simulated;
    report.ngspice_seconds += outcome.ngspice_seconds;
    for (const auto& result : outcome.results)
        if (!result.ok) report.failures.push_back(stage + " " + result.key + ": " + result.reason);
    return outcome;
}

// Run a sweep of a cell on another deck template, with the cell's fields
static spice::Outcome run_sweep(const Bench& bench, const std::string& stage, const std::string& deck_template,
                                const std::map<std::string, std::string>& fields, const std::vector<std::string>& columns,
                                const std::vector<std::string>& measures, std::vector<spice::Point> points,
                                std::size_t shard_points, std::size_t group_points, CellReport& report) {
    auto sweep = make_sweep(bench, stage, deck_template, fields, columns, measures, std::move(points), shard_points,
                            group_points);
    return run_counted(bench, stage, sweep, report);
}

// Start and end level of each input: the switching input ramps, or holds its final level once settled
static std::vector<std::string> input_levels(const Bench& bench, const ArcState& arc, bool input_rises, bool settled) {
    std::vector<std::string> values;
    for (const auto& pin : bench.inputs) {
        double start = 0, end = 0;
        if (pin == arc.input) {
            end = input_rises ? bench.vdd : 0;
            start = settled ? end : bench.vdd - end;
        } else {
            start = end = arc.side.values.at(pin) ? bench.vdd : 0;
        }
        values.push_back(number(start));
        values.push_back(number(end));
    }
    return values;
}

DriveSweep drive_sweep(const Bench& bench, const std::vector<std::string>& ports, const std::vector<Grid>& grids,
                       const std::vector<bool>& group_passes, double max_capacitance,
                       const std::function<double(const Sample&)>& estimate_stop) {
    const Settings& settings = *bench.settings;
    const auto& header = bench.header;
    DriveSweep drive;
    auto table_loads = geometric(settings.min_load, max_capacitance, settings.load_points);
    drive.loads = drive_loads(table_loads, settings.drive_loads_between);
    drive.calibration = {settings.min_load, settings.calibration_resistance, table_loads.at(4)};
    const auto& loads = drive.loads;
    const auto& calibration = drive.calibration;
    std::size_t runs_per_transient = loads.size() + 1;
    std::string output = strings::lower(bench.output);

    // Place one instance and one load for each drive load, and one more on the calibration load
    std::string instances, pins;
    for (std::size_t load = 0; load < runs_per_transient; ++load) {
        std::string index = std::to_string(load + 1), node = "y" + index;
        std::string port_nodes;
        for (const auto& port : ports) {
            std::string name = strings::lower(port);
            port_nodes += (port_nodes.empty() ? "" : " ") + (name == output ? node : name);
        }
        instances += "x" + index + " " + port_nodes + " " + bench.cell + "\n";
        if (load < loads.size()) {
            instances += "c" + index + " " + node + " 0 " + number(loads[load]) + "\n";
        } else {
            instances += "c" + index + " " + node + " 0 " + number(calibration.c1) + "\n";
            instances += "r" + index + " " + node + " far" + index + " " + number(calibration.r) + "\n";
            instances += "cfar" + index + " far" + index + " 0 " + number(calibration.c2) + "\n";
        }
        pins += " v(" + node + ")";
    }

    // One transient for each kept group, input edge and index transition, its loads as consecutive points
    std::vector<std::string> columns{"ramp", "step", "stop", "pin", "vin", "first", "node", "vstart", "vswing", "edge"};
    for (const auto& pin : bench.inputs) {
        columns.push_back("start_" + strings::lower(pin));
        columns.push_back("end_" + strings::lower(pin));
    }
    std::vector<spice::Point> points;
    for (std::size_t index = 0; index < grids.size(); ++index) {
        const ArcState& arc = bench.arcs[index / 2];
        if (!group_passes[index / 2]) continue;
        bool input_rises = index % 2 == 0;
        bool output_rises = input_rises != arc.inverting;
        for (double transition : grids[index].transitions) {
            Sample heaviest{index / 2, input_rises, transition, loads.back()};
            double stop = estimate_stop(heaviest) + ramp_time(header, transition, input_rises);
            double vin = bench.vdd * percent(input_rises ? header.input_threshold_pct_rise : header.input_threshold_pct_fall);
            drive.runs.push_back({index, transition});
            for (std::size_t load = 0; load < runs_per_transient; ++load) {
                spice::Point point;
                point.key = arc_name(arc) + "/" + edge_name(input_rises) + "/" + number(transition) + "s/" +
                            (load < loads.size() ? "load" + std::to_string(load + 1) : std::string("calibration"));
                double start = output_rises ? 0 : bench.vdd;
                double swing = output_rises ? bench.vdd : -bench.vdd;
                point.values = {number(ramp_time(header, transition, input_rises)),
                                number(stop / settings.drive_steps),
                                number(stop),
                                strings::lower(arc.input),
                                number(vin),
                                load == 0 ? "1" : "0",
                                std::to_string(load + 1),
                                number(start),
                                number(swing),
                                output_rises ? "rise" : "fall"};
                for (const auto& value : input_levels(bench, arc, input_rises, false)) point.values.push_back(value);
                points.push_back(point);
                drive.pins.push_back({load == 0, load + 1, start, swing});
            }
        }
    }
    drive.sweep = make_sweep(bench, "drive", files::read_text(settings.drive_template),
                             {{"instances", instances}, {"pins", pins}}, columns, {"tin"}, std::move(points),
                             settings.drive_shard_runs * runs_per_transient, runs_per_transient);
    return drive;
}

void read_drive_vectors(const std::filesystem::path& folder, const std::vector<DrivePin>& pins,
                        const std::vector<std::size_t>& members, std::vector<spice::Result>& results) {
    const auto levels = drive_levels();
    std::optional<spice::Vectors> vectors;
    std::string failure;
    for (std::size_t place = 0; place < members.size(); ++place) {
        const DrivePin& pin = pins.at(members[place]);
        spice::Result& result = results[place];

        // Read the file that the group's transient wrote, then let it go
        if (pin.first) {
            auto path = folder / ("vectors-" + std::to_string(place + 1) + ".txt");
            vectors.reset();
            failure.clear();
            try {
                vectors = spice::read_vectors(path.string());
            } catch (const std::exception& error) {
                failure = error.what();
            }
            std::filesystem::remove(path);
        }
        auto fail = [&result](const std::string& reason) {
            result.ok = false;
            result.values.clear();
            result.reason = reason;
        };
        if (!vectors) {
            fail(failure.empty() ? "no vector file of its transient before it" : failure);
            continue;
        }

        // Time the last crossing of every level in the edge's direction, past the input's start
        try {
            const auto& volts = vectors->column("v(y" + std::to_string(pin.node) + ")");
            auto direction = pin.swing > 0 ? spice::Direction::rising : spice::Direction::falling;
            for (std::size_t level = 0; level < levels.size(); ++level) {
                double value = pin.start + pin.swing * levels[level];
                auto time = spice::crossing(vectors->time, volts, value, direction, spice::Which::last, start_time);
                if (!time) {
                    fail("the pin never crosses level " + number(levels[level]) + " (" + number(value) + " V)");
                    break;
                }
                result.values["x" + std::to_string(level + 1)] = *time;
            }
        } catch (const std::exception& error) {
            fail(error.what());
        }
    }
}

// Driver current tables and output capacitance of every kept timing group and edge
static bool drive_cell(const Bench& bench, const KitCell& kit_cell, const std::vector<Grid>& grids,
                       const std::vector<bool>& group_passes, double max_capacitance,
                       const std::function<double(const Sample&)>& estimate_stop, CellReport& report) {
    const Settings& settings = *bench.settings;
    const auto& header = bench.header;
    auto drive = drive_sweep(bench, kit_cell.ports, grids, group_passes, max_capacitance, estimate_stop);
    drive.sweep.read_files = [&drive](const std::filesystem::path& folder, const std::vector<std::size_t>& members,
                                      std::vector<spice::Result>& results) {
        read_drive_vectors(folder, drive.pins, members, results);
    };
    const auto& loads = drive.loads;
    const auto& calibration = drive.calibration;
    const auto& runs = drive.runs;
    std::size_t runs_per_transient = loads.size() + 1;
    auto levels = drive_levels();
    double before = report.ngspice_seconds;
    auto clock = [] { return std::chrono::duration<double>(std::chrono::steady_clock::now().time_since_epoch()).count(); };
    report.drive_began = clock();
    auto outcome = run_counted(bench, "drive", drive.sweep, report);
    report.drive_ended = clock();
    report.drive_runs = runs.size();
    report.drive_seconds = report.ngspice_seconds - before;
    if (outcome.failed > 0) return false;

    // Hold the output at each level in the settled state of each kept group and edge
    std::vector<std::string> capacitance_columns{"vlevel"};
    for (const auto& pin : bench.inputs) {
        capacitance_columns.push_back("start_" + strings::lower(pin));
        capacitance_columns.push_back("end_" + strings::lower(pin));
    }
    std::vector<spice::Point> held;
    std::vector<std::size_t> held_grid;
    for (std::size_t index = 0; index < grids.size(); ++index) {
        if (!group_passes[index / 2]) continue;
        const ArcState& arc = bench.arcs[index / 2];
        bool input_rises = index % 2 == 0;
        for (double share : settings.capacitance_levels) {
            spice::Point point;
            point.key = arc_name(arc) + "/" + edge_name(input_rises) + "/" + number(share);
            point.values = {number(share * bench.vdd)};
            for (const auto& value : input_levels(bench, arc, input_rises, true)) point.values.push_back(value);
            held.push_back(point);
            held_grid.push_back(index);
        }
    }
    before = report.ngspice_seconds;
    auto capacitance = run_sweep(bench, "cout", files::read_text(settings.capacitance_template),
                                 {{"frequency", "1e9"}}, capacitance_columns, {"cap"}, held, settings.shard_points, 1,
                                 report);
    report.capacitance_seconds = report.ngspice_seconds - before;
    if (capacitance.failed > 0) return false;
    std::map<std::size_t, std::vector<double>> caps;
    for (std::size_t index = 0; index < held.size(); ++index)
        caps[held_grid[index]].push_back(capacitance.results[index].values.at("cap"));

    // Gather the tables, with times after the input's delay threshold
    std::map<std::size_t, stage::DriveTable> tables;
    for (std::size_t run = 0; run < runs.size(); ++run) {
        std::size_t index = runs[run].first;
        const ArcState& arc = bench.arcs[index / 2];
        auto& table = tables[index];
        if (table.cell.empty()) {
            table.cell = bench.cell;
            table.related_pin = arc.input;
            table.when = kit::when_text(arc.side);
            table.output_rises = (index % 2 == 0) != arc.inverting;
            const auto& values = caps.at(index);
            double sum = 0;
            for (double value : values) sum += value;
            table.c_out_ac = sum / static_cast<double>(values.size());
            table.calibration_load = calibration;
        }
        stage::DriveCurves curves;
        curves.transition = runs[run].second;
        curves.loads = loads;
        curves.levels = levels;
        for (std::size_t load = 0; load < runs_per_transient; ++load) {
            const auto& result = outcome.results[run * runs_per_transient + load];
            double input = result.values.at("tin");
            std::vector<double> times;
            for (std::size_t level = 0; level < levels.size(); ++level) {
                times.push_back(result.values.at("x" + std::to_string(level + 1)) - input);
                if (level > 0 && !(times[level] > times[level - 1])) {
                    report.failures.push_back("drive " + result.key + ": the pin crosses level " +
                                              number(levels[level]) + " no later than the level below");
                    return false;
                }
            }
            (load < loads.size() ? curves.times.emplace_back() : curves.calibration) = times;
        }
        table.transitions.push_back(curves);
    }

    // Fit each table's C_out on its calibration load
    auto started = std::chrono::steady_clock::now();
    for (auto& [index, table] : tables) {
        std::string name = bench.cell + " " + table.related_pin + (table.when.empty() ? "" : " when " + table.when) +
                           (table.output_rises ? " rise" : " fall");
        try {
            table.c_out = stage::fit_output_capacitance(table, stage::output_levels(header, table.output_rises), name);
        } catch (const std::exception& error) {
            report.failures.push_back(std::string("calibration: ") + error.what());
            return false;
        }
        report.drive.push_back(table);
    }
    report.calibration_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return true;
}

// The table of one input edge of a timing group in a KEPT library
static const liberty::Table& library_table(const liberty::Library& library, const std::string& cell,
                                           const std::string& output, const ArcState& state, bool input_rises) {
    std::string when = kit::when_text(state.side);
    for (const auto& candidate : library.cells) {
        if (candidate.name != cell) continue;
        for (const auto& pin : candidate.pins) {
            if (pin.name != output) continue;
            for (const auto& timing : pin.timing)
                if (timing.related_pin == state.input && timing.when == when)
                    return input_rises != state.inverting ? timing.cell_rise : timing.cell_fall;
        }
    }
    throw std::runtime_error(library.name + " has no timing group " + arc_name(state) + " of " + cell);
}

static CellResult characterize_cell(const Settings& settings, const kit::Kit& kit, const kit::Corner& corner,
                                    const liberty::Header& header, const std::string& deck_template,
                                    const KitCell& kit_cell, const liberty::Library* grids_from) {
    auto say = [&settings](const std::string& line) {
        if (settings.run.progress) settings.run.progress(line);
    };
    const std::string& cell = kit_cell.name;
    const kit::CellView& view = kit_cell.view;
    CellReport cell_report;
    cell_report.cell = cell;
    Bench bench = make_bench(settings, header, corner, cell, view, kit_cell.ports, kit.model_library(),
                             kit.spice_netlist(), deck_template);
    std::size_t arc_count = bench.arcs.size();
    say(cell + ": " + std::to_string(arc_count) + " timing groups");

    // Sweep the load at the slowest input transition
    auto coarse_loads = geometric(settings.min_load, 10e-12, 14);
    std::vector<Sample> coarse;
    std::vector<double> stops;
    for (std::size_t arc = 0; arc < arc_count; ++arc)
        for (bool rises : {true, false})
            for (double load : coarse_loads) {
                Sample sample{arc, rises, settings.max_transition, load};
                coarse.push_back(sample);
                stops.push_back(start_time + ramp_time(header, sample.transition, rises) + 2e-9 + 4e4 * load);
            }
    if (!measure(bench, "load", coarse, stops, cell_report)) {
        return {cell_report, std::nullopt};
    }
    std::map<std::pair<std::size_t, bool>, Curve> curves;
    for (const auto& sample : coarse) {
        auto& curve = curves[{sample.arc, sample.input_rises}];
        curve.loads.push_back(sample.load);
        curve.delays.push_back(sample.delay);
        curve.transitions.push_back(sample.output_transition);
    }
    auto estimate_stop = [&](const Sample& sample) {
        const auto& curve = curves.at({sample.arc, sample.input_rises});
        double delay = std::abs(interpolate_log(curve.loads, curve.delays, sample.load));
        double transition = interpolate_log(curve.loads, curve.transitions, sample.load);
        return start_time + ramp_time(header, sample.transition, sample.input_rises) + 2 * (delay + transition) + 100e-12;
    };

    // Refine between the two coarse loads around the transition limit
    std::vector<Curve> all_curves;
    for (const auto& entry : curves) all_curves.push_back(entry.second);
    double coarse_limit = least_crossing(all_curves, settings.transition_limit);
    if (!std::isfinite(coarse_limit)) {
        cell_report.failures.push_back("load: no output transition reaches the limit between " +
                                       number(coarse_loads.front()) + " and " + number(coarse_loads.back()) + " F");
        return {cell_report, std::nullopt};
    }
    auto above = std::lower_bound(coarse_loads.begin(), coarse_loads.end(), coarse_limit);
    double bracket_high = *above;
    double bracket_low = *(above - 1);
    std::vector<Sample> fine;
    stops.clear();
    for (std::size_t arc = 0; arc < arc_count; ++arc)
        for (bool rises : {true, false})
            for (int step = 0; step <= 5; ++step) {
                Sample sample{arc, rises, settings.max_transition, bracket_low + (bracket_high - bracket_low) * step / 5.0};
                fine.push_back(sample);
                stops.push_back(estimate_stop(sample));
            }
    if (!measure(bench, "limit", fine, stops, cell_report)) {
        return {cell_report, std::nullopt};
    }
    std::map<std::pair<std::size_t, bool>, Curve> fine_curves;
    for (const auto& sample : fine) {
        auto& curve = fine_curves[{sample.arc, sample.input_rises}];
        curve.loads.push_back(sample.load);
        curve.transitions.push_back(sample.output_transition);
    }
    all_curves.clear();
    for (const auto& entry : fine_curves) all_curves.push_back(entry.second);
    double max_capacitance = least_crossing(all_curves, settings.transition_limit);
    if (!std::isfinite(max_capacitance)) {
        cell_report.failures.push_back("limit: the refined loads do not reach the transition limit");
        return {cell_report, std::nullopt};
    }
    max_capacitance = round_down(max_capacitance, 3);
    cell_report.max_capacitance = max_capacitance;
    say(cell + ": max_capacitance " + number(max_capacitance * 1e15) + " fF");

    // Grids of every timing group and input edge, from the settings or from a library
    auto transitions = geometric(settings.min_transition, settings.max_transition, settings.transition_points);
    auto loads = geometric(settings.min_load, max_capacitance, settings.load_points);
    std::vector<Grid> grids;
    for (std::size_t arc = 0; arc < arc_count; ++arc)
        for (bool rises : {true, false}) {
            Grid grid{transitions, loads, {}};
            if (grids_from) {
                const liberty::Table& table = library_table(*grids_from, cell, bench.output, bench.arcs[arc], rises);
                grid.transitions = table.index_1;
                grid.loads = table.index_2;
            }
            grids.push_back(grid);
        }

    // Simulate the grids and the pin capacitance points
    std::vector<Sample> grid;
    for (std::size_t index = 0; index < grids.size(); ++index)
        for (double transition : grids[index].transitions)
            for (double load : grids[index].loads) grid.push_back({index / 2, index % 2 == 0, transition, load});
    for (std::size_t arc = 0; arc < arc_count; ++arc)
        for (bool rises : {true, false}) grid.push_back({arc, rises, settings.capacitance_transition, settings.min_load});
    if (!simulate_points(bench, "grid", grid, estimate_stop, cell_report)) {
        return {cell_report, std::nullopt};
    }
    std::size_t grid_points = grid.size() - 2 * arc_count;
    for (std::size_t index = 0; index < grid_points; ++index) {
        const Sample& point = grid[index];
        grids[2 * point.arc + (point.input_rises ? 0 : 1)].entries[{point.transition, point.load}] = {
            point.delay, point.output_transition};
    }

    // Add index points where the centre of a cell misses, unless the grids were given
    auto simulate = [&](const std::string& stage, const std::vector<Query>& queries, std::vector<Entry>& entries) {
        std::vector<Sample> samples;
        for (const auto& query : queries) samples.push_back({query.grid / 2, query.grid % 2 == 0, query.transition, query.load});
        double before = cell_report.ngspice_seconds - cell_report.fine_seconds;
        bool ok = simulate_points(bench, stage, samples, estimate_stop, cell_report);
        cell_report.refinement_seconds += cell_report.ngspice_seconds - cell_report.fine_seconds - before;
        entries.clear();
        for (const auto& sample : samples) entries.push_back({sample.delay, sample.output_transition});
        return ok;
    };
    if (!grids_from) {
        cell_report.refinement = refine(grids, simulate, settings.rule);
        if (!cell_report.refinement.ok) return {cell_report, std::nullopt};
        say(cell + ": " + std::to_string(cell_report.refinement.centres) + " centres, " +
            std::to_string(cell_report.refinement.added_transitions) + " transitions and " +
            std::to_string(cell_report.refinement.added_loads) + " loads added");
    }

    // Check the transition limit again at the grid corner, a run of its own
    std::vector<double> corner_transitions;
    for (const auto& edge : grids) corner_transitions.push_back(edge.at(edge.transitions.back(), edge.loads.back()).transition);
    std::string limit_error = check_max_capacitance(corner_transitions, settings.transition_limit);
    if (!limit_error.empty()) {
        cell_report.failures.push_back("max_capacitance: " + limit_error);
        return {cell_report, std::nullopt};
    }
    cell_report.corner_transition = *std::max_element(corner_transitions.begin(), corner_transitions.end());

    // Judge each edge by its worst centre; a group with an edge that misses is left out
    std::vector<bool> group_passes(arc_count, true);
    auto prefix = cell.rfind("__");
    std::string short_name = prefix == std::string::npos ? cell : cell.substr(prefix + 2);
    if (!grids_from)
        for (std::size_t index = 0; index < grids.size(); ++index) {
            const ArcState& state = bench.arcs[index / 2];
            bool output_rises = (index % 2 == 0) != state.inverting;
            const CellCheck& worst = cell_report.refinement.worst.at(index);
            bool pass = meets_bound(worst);
            cell_report.verdicts.push_back({short_name + "/" + arc_name(state) + "/" + edge_name(output_rises), pass, worst});
            if (!pass) group_passes[index / 2] = false;
        }

    // Assemble the cell
    liberty::Cell out;
    out.name = cell;
    out.area = kit_cell.area;
    for (const auto& port : kit_cell.ports) {
        if (port == "VGND") out.pg_pins.push_back({port, "primary_ground"});
        if (port == "VNB") out.pg_pins.push_back({port, "pwell"});
        if (port == "VPB") out.pg_pins.push_back({port, "nwell"});
        if (port == "VPWR") out.pg_pins.push_back({port, "primary_power"});
    }
    for (const auto& input : view.inputs) {
        liberty::Pin pin;
        pin.name = input;
        pin.direction = "input";
        pin.max_transition = settings.max_transition;
        std::vector<double> rising, falling;
        for (std::size_t index = grid_points; index < grid.size(); ++index) {
            const Sample& point = grid[index];
            if (bench.arcs[point.arc].input != input) continue;
            (point.input_rises ? rising : falling).push_back(point.charge);
        }
        pin.rise_capacitance = pin_capacitance(rising, corner.voltage);
        pin.fall_capacitance = pin_capacitance(falling, corner.voltage);
        out.pins.push_back(pin);
    }
    liberty::Pin output;
    output.name = bench.output;
    output.direction = "output";
    output.function = view.functions.at(bench.output);
    output.max_capacitance = max_capacitance;
    for (std::size_t arc = 0; arc < arc_count; ++arc) {
        if (!group_passes[arc]) continue;
        const ArcState& state = bench.arcs[arc];
        liberty::TimingArc timing;
        timing.related_pin = state.input;
        timing.timing_sense = state.inverting ? "negative_unate" : "positive_unate";
        timing.when = kit::when_text(state.side);
        timing.sdf_cond = kit::sdf_cond_text(state.side);
        for (int edge = 0; edge < 2; ++edge) {
            bool output_rises = (edge == 0) != state.inverting;
            const Grid& source = grids[2 * arc + edge];
            liberty::Table delay{source.transitions, source.loads, {}};
            liberty::Table slew{source.transitions, source.loads, {}};
            for (double transition : source.transitions)
                for (double load : source.loads) {
                    delay.values.push_back(source.at(transition, load).delay);
                    slew.values.push_back(source.at(transition, load).transition);
                }
            (output_rises ? timing.cell_rise : timing.cell_fall) = delay;
            (output_rises ? timing.rise_transition : timing.fall_transition) = slew;
        }
        output.timing.push_back(timing);
    }
    cell_report.groups = output.timing.size();
    if (output.timing.empty()) {
        cell_report.failures.push_back("every timing group misses between index points");
        return {cell_report, std::nullopt};
    }

    // Run the driver into its lumped loads for the stage model
    if (settings.drive && !drive_cell(bench, kit_cell, grids, group_passes, max_capacitance, estimate_stop, cell_report))
        return {cell_report, std::nullopt};
    out.pins.push_back(output);
    cell_report.ok = true;
    return {cell_report, out};
}

Report run(const Settings& settings) {
    auto started = std::chrono::steady_clock::now();
    auto kit = kit::locate(settings.pdk_root.c_str());
    auto corner = kit::parse_corner(settings.corner);
    auto header = liberty::read_kit_header(kit.liberty(corner));
    std::string deck_template = files::read_text(settings.deck_template);
    Report report;
    auto& library = report.library;
    library.name = "kept_hd__" + corner.name;
    std::string cell_list;
    for (const auto& cell : settings.cells) cell_list += (cell_list.empty() ? "" : ",") + cell;
    std::string grids_note = settings.grids_from.empty() ? "" : " --grids-from " + settings.grids_from;
    library.comments = {"Generated by kept characterize --corner " + settings.corner + " --cells " + cell_list +
                            " --steps " + std::to_string(settings.steps) + grids_note + " from KEPT's own ngspice runs.",
                        "Do not edit. Rebuild it with make run."};
    std::optional<liberty::Library> grids_from;
    if (!settings.grids_from.empty()) grids_from = liberty::read_library_file(settings.grids_from);
    library.header = header;
    library.operating_conditions = corner.name;
    library.voltage = corner.voltage;
    library.temperature = corner.temperature;
    library.process = 1;
    library.voltage_map = {{"VPWR", corner.voltage}, {"VGND", 0}, {"VPB", corner.voltage}, {"VNB", 0}};

    // Read every cell from the kit first, so that a cell it lacks is refused before any simulation
    std::vector<KitCell> kit_cells;
    for (const auto& name : settings.cells) {
        std::string cell = kit::full_name(name);
        kit_cells.push_back({cell, kit::read_cell(kit.verilog(), kit.primitives(), cell),
                             kit::subckt_ports(kit.spice_netlist(), cell), kit::cell_area(kit.lef(), cell)});
    }

    // Characterise the cells side by side; the runner caps the ngspice processes at -j
    std::vector<std::future<CellResult>> results;
    for (const auto& kit_cell : kit_cells)
        results.push_back(std::async(std::launch::async, characterize_cell, std::cref(settings), std::cref(kit),
                                     std::cref(corner), std::cref(header), std::cref(deck_template),
                                     std::cref(kit_cell), grids_from ? &*grids_from : nullptr));
    for (auto& result : results) {
        auto cell = result.get();
        if (cell.cell) {
            library.cells.push_back(*cell.cell);
            report.drive.insert(report.drive.end(), cell.report.drive.begin(), cell.report.drive.end());
        }
        report.cells.push_back(cell.report);
    }

    for (const auto& cell : report.cells) {
        report.points += cell.points;
        report.simulated += cell.simulated;
        report.ngspice_seconds += cell.ngspice_seconds;
    }
    report.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return report;
}

}  // namespace kept::characterize
