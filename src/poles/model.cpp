// KEPT's delay model: the exact two-pole core and its fitted corrections
#include "poles/model.hpp"

#include "common/files.hpp"
#include "common/strings.hpp"
#include "poles/poles.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <stdexcept>

namespace kept::poles {

namespace {

constexpr double pi = 3.14159265358979323846;
const Output outputs[] = {Output::delay, Output::delay90, Output::transition};

Path path_of(const moments::PathMoments& moments) {
    Path path;
    path.b1 = moments.coefficients.b1;
    path.b2 = moments.coefficients.b2;
    path.flight_time = moments.flight_time;
    path.inductive_b2 = moments.coefficients.b2 - moments.resistive_b2;
    path.lumped_b2 = moments.lumped_b2;
    return path;
}

}  // namespace

Levels levels_from(const liberty::Header& header) {
    Levels levels;
    levels.input = header.input_threshold_pct_rise / 100;
    levels.delay = header.output_threshold_pct_rise / 100;
    levels.low = header.slew_lower_threshold_pct_rise / 100;
    levels.high = header.slew_upper_threshold_pct_rise / 100;
    levels.derate = header.slew_derate_from_library;
    if (!(levels.low > 0 && levels.low < levels.high && levels.high < 1 && levels.derate > 0))
        throw std::invalid_argument("the library's slew thresholds or derate are not usable");
    return levels;
}

double full_ramp(double transition, const Levels& levels) {
    if (!(transition >= 0) || !std::isfinite(transition)) throw std::invalid_argument("a transition must be 0 or more");
    return transition * levels.derate / (levels.high - levels.low);
}

std::string output_name(Output output) {
    switch (output) {
    case Output::delay:
        return "delay";
    case Output::delay90:
        return "delay90";
    case Output::transition:
        return "transition";
    }
    return "?";
}

double core_figure(Output output, double b1, double b2, double transition, const Levels& levels) {
    double ramp = full_ramp(transition, levels);
    switch (output) {
    case Output::delay:
        return exact_delay(b1, b2, ramp, levels.input, levels.delay);
    case Output::delay90:
        return exact_delay(b1, b2, ramp, levels.input, 0.9);
    case Output::transition:
        return exact_transition(b1, b2, ramp, levels.low, levels.high) / levels.derate;
    }
    throw std::invalid_argument("unknown output");
}

Path line_path(const moments::Line& line) {
    auto full = moments::line_coefficients(line);
    moments::Line resistive = line;
    resistive.l = 0;
    resistive.ls = 0;
    Path path;
    path.b1 = full.b1;
    path.b2 = full.b2;
    path.flight_time = std::sqrt(line.l * line.c);
    path.inductive_b2 = full.b2 - moments::line_coefficients(resistive).b2;
    return path;
}

Path tree_path(const net::Net& net, const std::string& sink_node, moments::Segment model, int segments) {
    return path_of(moments::main_paths(net, {sink_node}, model, segments).front());
}

std::vector<Path> tree_paths(const net::Net& net, moments::Segment model, int segments) {
    std::vector<std::string> nodes;
    for (const auto& sink : net.sinks) nodes.push_back(sink.node);
    std::vector<Path> paths;
    for (const auto& moments : moments::main_paths(net, nodes, model, segments)) paths.push_back(path_of(moments));
    return paths;
}

double document_constant(PoleClass pole_class) {
    switch (pole_class) {
    case PoleClass::real:
        return document_k_real;
    case PoleClass::complex:
        return document_k_complex;
    case PoleClass::double_pole:
        return k_double(0.9);
    }
    return 0;
}

double net_time_scale(double b1, double b2) { return std::max(b1, 2 * pi * std::sqrt(b2)); }

double slew_coordinate(double transition, double b1, double b2) {
    return transition / (transition + net_time_scale(b1, b2));
}

std::vector<double> coordinates(double b1, double b2, double transition) {
    return {std::log10(damping(b1, b2)), slew_coordinate(transition, b1, b2)};
}

bool underdamped(double b1, double b2) { return damping(b1, b2) < 1; }

std::string table_name(bool under, Output output) {
    return std::string(under ? "underdamped_" : "overdamped_") + output_name(output);
}

Domain domain(const Path& path, double transition, const Levels& levels, Output output) {
    Domain result;
    auto outside = [&result](const char* format, double a = 0, double b = 0) {
        char text[240];
        std::snprintf(text, sizeof text, format, a, b);
        result.reason = text;
        return result;
    };
    double zeta = damping(path.b1, path.b2);
    if (!(zeta >= domain_lowest_zeta && zeta <= domain_highest_zeta))
        return outside("zeta %.4g lies beyond the tables' axis, %.3g to 100", zeta, domain_lowest_zeta);
    if (path.lumped_b2 > domain_lumped_share * path.b2)
        return outside("lumping the off-path subtrees adds %.3g s^2 to b2, more than 5%% of %.3g s^2", path.lumped_b2,
                       path.b2);

    // A step is held only at 90%, on overdamped paths much shorter than their b1
    if (transition == 0) {
        if (output != Output::delay90) return outside("a step is held at 90%% only");
        if (zeta < 1) return outside("a step on an underdamped path (zeta %.4g)", zeta);
        if (path.flight_time > domain_step_flight * path.b1)
            return outside("a step with a flight time of %.3g s, more than 0.2 b1 (%.3g s)", path.flight_time,
                           domain_step_flight * path.b1);
        result.inside = true;
        return result;
    }

    double ramp = full_ramp(transition, levels);
    if (zeta < 1) {
        double decay = 2 * path.b2 / path.b1;
        if (ramp / 2 < domain_ringing_times * decay)
            return outside("half the ramp (%.3g s) is less than 4 times the ringing's decay time 2 b2 / b1 (%.3g s)",
                           ramp / 2, decay);
    } else if (path.inductive_b2 > domain_inductive_share * path.b2 && ramp < domain_flight_times * path.flight_time) {
        return outside("inductance holds more than 5%% of b2 and the ramp (%.3g s) is shorter than 4 flight times "
                       "(%.3g s)",
                       ramp, domain_flight_times * path.flight_time);
    }
    result.inside = true;
    return result;
}

DelayModel DelayModel::load(const std::string& folder) {
    std::map<std::string, fit::Table> tables;
    for (bool under : {true, false})
        for (Output output : outputs) {
            std::string name = table_name(under, output);
            std::string path = (std::filesystem::path(folder) / (name + ".table")).string();
            std::string read_name;
            auto table = fit::read_table(files::read_text(path), path, read_name);
            if (read_name != name) throw std::runtime_error(path + " holds the table " + read_name + ", not " + name);
            tables.emplace(name, table);
        }

    // Worst errors outside the domain: "NAME FRACTION" lines after comments
    std::map<std::string, double> outside;
    std::string path = (std::filesystem::path(folder) / "outside.txt").string();
    std::istringstream in(files::read_text(path));
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto words = strings::split_words(line);
        if (words.empty() || words.front()[0] == '#') continue;
        char* end = nullptr;
        double value = words.size() == 2 ? std::strtod(words[1].c_str(), &end) : 0;
        if (words.size() != 2 || *end != '\0' || !tables.count(words[0]) || !(value >= 0))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected a table name and an error");
        outside[words[0]] = value;
    }
    for (const auto& [name, table] : tables)
        if (!outside.count(name)) throw std::runtime_error(path + ": no outside error for " + name);
    return DelayModel(tables, outside);
}

double DelayModel::correction(Output output, double b1, double b2, double transition) const {
    auto read = [&](bool under, std::vector<double> point) {
        auto found = tables_.find(table_name(under, output));
        if (found == tables_.end()) throw std::runtime_error("the model has no table " + table_name(under, output));
        return found->second.lookup(point);
    };
    auto point = coordinates(b1, b2, transition);
    if (classify(b1, b2) != PoleClass::double_pole) return read(underdamped(b1, b2), point);
    point[0] = 0;
    return 0.5 * (read(true, point) + read(false, point));
}

Figure DelayModel::figure(Output output, const Path& path, double transition, const Levels& levels) const {
    Figure result;
    result.core = core_figure(output, path.b1, path.b2, transition, levels);
    result.value = result.core;
    result.domain = domain(path, transition, levels, output);
    if (result.domain.inside) {
        result.value = result.core * (1 + correction(output, path.b1, path.b2, transition));
        result.corrected = true;
    } else {
        auto found = outside_.find(table_name(underdamped(path.b1, path.b2), output));
        result.outside_error = found == outside_.end() ? 0 : found->second;
    }
    if (!std::isfinite(result.value)) throw std::runtime_error("the model gave a figure that is not finite");
    return result;
}

}  // namespace kept::poles
