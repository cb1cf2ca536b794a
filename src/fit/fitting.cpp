// Fitting and judging KEPT's delay tables
#include "fit/fitting.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace kept::fit {

namespace {

const poles::Output every_output[] = {poles::Output::delay, poles::Output::delay90, poles::Output::transition};

// Nodes from first to last of one axis, inclusive
std::vector<double> span(const std::vector<double>& nodes, std::size_t first, std::size_t last) {
    return {nodes.begin() + static_cast<long>(first), nodes.begin() + static_cast<long>(last) + 1};
}

// The rows of a joint table from one zeta node to another
fit::Table part(const fit::Table& joint, std::size_t first, std::size_t last) {
    const auto& axes = joint.axes();
    std::size_t columns = axes[1].size();
    std::vector<double> values(joint.values().begin() + static_cast<long>(first * columns),
                               joint.values().begin() + static_cast<long>((last + 1) * columns));
    return fit::Table(joint.names(), {span(axes[0], first, last), axes[1]}, values);
}

}  // namespace

std::vector<poles::Output> outputs_of(const Sample& sample) {
    if (sample.step) return {poles::Output::delay90};
    return {every_output, every_output + 3};
}

Fitted fit_model(const std::vector<Measured>& measured, const FitSettings& settings, const poles::Levels& levels) {
    const auto& zeta_nodes = settings.zeta_nodes;
    auto split = std::find(zeta_nodes.begin(), zeta_nodes.end(), 0.0);
    if (split == zeta_nodes.end() || split == zeta_nodes.begin() || split + 1 == zeta_nodes.end())
        throw std::invalid_argument("the zeta axis needs a node at zeta = 1 with nodes on both sides");
    if (settings.slew_nodes.front() != 0 || settings.slew_nodes.back() != 1)
        throw std::invalid_argument("the slew axis must run from 0 to 1");
    std::size_t edge = static_cast<std::size_t>(split - zeta_nodes.begin());
    const std::vector<std::string> names{"log10_zeta", "slew"};

    Fitted fitted;
    std::map<std::string, fit::Table> tables;
    for (auto output : every_output) {
        std::vector<std::vector<double>> points;
        std::vector<double> values;
        for (const auto& item : measured) {
            const auto& sample = item.sample;
            if (sample.role != Role::train) continue;
            auto outputs = outputs_of(sample);
            if (std::find(outputs.begin(), outputs.end(), output) == outputs.end()) continue;
            if (!item.ok) throw std::runtime_error("training sample " + sample.key + " failed: " + item.reason);
            if (!poles::domain(sample.path, sample.transition, levels, output).inside) continue;
            double core = poles::core_figure(output, sample.path.b1, sample.path.b2, sample.transition, levels);
            points.push_back(poles::coordinates(sample.path.b1, sample.path.b2, sample.transition));
            values.push_back(item.reference.at(output) / core - 1);
        }
        if (points.empty()) throw std::runtime_error("no training sample lies inside the domain for " + poles::output_name(output));

        // Hold the closed end of the slew axis, and every node that no training point reaches
        fit::Table shape(names, {zeta_nodes, settings.slew_nodes},
                         std::vector<double>(zeta_nodes.size() * settings.slew_nodes.size(), 0.0));
        std::vector<double> reach(shape.size(), 0.0);
        std::vector<std::size_t> nodes;
        std::vector<double> weights;
        for (const auto& point : points) {
            shape.weights(point, nodes, weights);
            for (std::size_t corner = 0; corner < nodes.size(); ++corner) reach[nodes[corner]] += weights[corner];
        }
        OutputFit fit;
        fit.output = output;
        std::vector<bool> held(shape.size(), false);
        std::size_t columns = settings.slew_nodes.size();
        char text[160];
        for (std::size_t node = 0; node < shape.size(); ++node) {
            bool closed = node % columns == columns - 1;
            if (!closed && reach[node] > 0) continue;
            held[node] = true;
            std::snprintf(text, sizeof text, "log10 zeta %g, slew %g: %s", zeta_nodes[node / columns],
                          settings.slew_nodes[node % columns], closed ? "q = 0 by the slow-ramp limit" : "no training point");
            fit.held.push_back(text);
        }
        fit.result = fit_table(names, {zeta_nodes, settings.slew_nodes}, points, values, settings.max_condition, held);
        tables.emplace(poles::table_name(true, output), part(fit.result.table, 0, edge));
        tables.emplace(poles::table_name(false, output), part(fit.result.table, edge, zeta_nodes.size() - 1));
        fitted.outputs.push_back(fit);
    }
    fitted.model = poles::DelayModel(tables, {});
    return fitted;
}

std::vector<Judged> judge(const poles::DelayModel& model, const std::vector<Measured>& measured,
                          const poles::Levels& levels) {
    std::vector<Judged> judged;
    for (const auto& item : measured) {
        const auto& sample = item.sample;
        if (!item.ok) throw std::runtime_error("the reference of " + sample.key + " failed: " + item.reason);
        for (auto output : outputs_of(sample)) {
            Judged entry;
            entry.key = sample.key;
            entry.role = sample.role;
            entry.group = sample.group;
            entry.pole_class = poles::classify(sample.path.b1, sample.path.b2);
            entry.output = output;
            entry.zeta = poles::damping(sample.path.b1, sample.path.b2);
            entry.slew = poles::slew_coordinate(sample.transition, sample.path.b1, sample.path.b2);
            auto figure = model.figure(output, sample.path, sample.transition, levels);
            entry.inside = figure.domain.inside;
            entry.reason = figure.domain.reason;
            entry.reference = item.reference.at(output);
            entry.model = figure.value;
            entry.core = figure.core;
            entry.error = entry.model / entry.reference - 1;
            entry.core_error = entry.core / entry.reference - 1;
            entry.bound = entry.pole_class == poles::PoleClass::complex ? 0.10 : 0.05;
            entry.judged = entry.inside && (sample.role == Role::judge || sample.role == Role::draw) &&
                           entry.slew <= poles::judged_slew_limit;
            if (!std::isfinite(entry.error) || !std::isfinite(entry.core_error))
                throw std::runtime_error(sample.key + " gives no finite error for " + poles::output_name(output));
            judged.push_back(entry);
        }
    }
    return judged;
}

std::map<std::string, double> outside_errors(const std::vector<Judged>& judged) {
    std::map<std::string, double> worst;
    for (bool under : {true, false})
        for (auto output : every_output) worst[poles::table_name(under, output)] = 0;
    for (const auto& entry : judged) {
        if (entry.inside) continue;
        auto& value = worst[poles::table_name(entry.zeta < 1, entry.output)];
        value = std::max(value, std::abs(entry.core_error));
    }
    return worst;
}

double largest_node_difference(const poles::DelayModel& a, const poles::DelayModel& b, std::string& where) {
    double largest = 0;
    where.clear();
    for (const auto& [name, table] : a.tables()) {
        auto other = b.tables().find(name);
        if (other == b.tables().end()) throw std::runtime_error("table " + name + " is missing");
        if (other->second.axes() != table.axes()) throw std::runtime_error("table " + name + " has other axes");
        for (std::size_t index = 0; index < table.values().size(); ++index) {
            double difference = std::abs(table.values()[index] - other->second.values()[index]);
            if (difference > largest || where.empty()) {
                largest = difference;
                where = name + "[" + std::to_string(index) + "]";
            }
        }
    }
    if (a.tables().size() != b.tables().size()) throw std::runtime_error("the two models hold different tables");
    return largest;
}

std::string samples_csv(const std::vector<Measured>& measured, const poles::Levels& levels) {
    std::ostringstream out;
    out << "key,role,group,step,transition,b1,b2,zeta,flight_time,inductive_b2,lumped_b2,slew,ok,ref_delay,ref_delay90,"
           "ref_transition,core_delay,core_delay90,core_transition\n";
    char text[64];
    auto put = [&](double value) {
        std::snprintf(text, sizeof text, ",%.10g", value);
        out << text;
    };
    for (const auto& item : measured) {
        const auto& sample = item.sample;
        const auto& path = sample.path;
        out << sample.key << "," << role_name(sample.role) << "," << sample.group << "," << sample.step;
        put(sample.transition);
        put(path.b1);
        put(path.b2);
        put(poles::damping(path.b1, path.b2));
        put(path.flight_time);
        put(path.inductive_b2);
        put(path.lumped_b2);
        put(poles::slew_coordinate(sample.transition, path.b1, path.b2));
        out << "," << item.ok;
        for (auto output : every_output) {
            auto found = item.reference.find(output);
            put(found == item.reference.end() ? NAN : found->second);
        }
        for (auto output : every_output) {
            auto outputs = outputs_of(sample);
            bool used = std::find(outputs.begin(), outputs.end(), output) != outputs.end();
            put(used ? poles::core_figure(output, path.b1, path.b2, sample.transition, levels) : NAN);
        }
        out << "\n";
    }
    return out.str();
}

}  // namespace kept::fit
