// Driven nets against ngspice
#include "check/nets.hpp"

#include "common/strings.hpp"
#include "poles/poles.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace kept::check {

namespace {

std::string picoseconds(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", seconds * 1e12);
    return text;
}

std::string signed_percent(double share) {
    char text[32];
    std::snprintf(text, sizeof text, "%+.2f%%", 100 * share);
    return text;
}

double relative(double value, double reference) { return (value - reference) / std::abs(reference); }

}  // namespace

double net_bound(double reference, bool underdamped) {
    double share = underdamped ? net_underdamped_share : net_bound_share;
    return std::max(share * std::abs(reference), net_bound_floor);
}

std::string NetFigure::id() const { return net + "/" + figure + (sink.empty() ? "" : "/" + sink); }

double NetFigure::error() const { return relative(kept, ngspice); }

std::vector<NetFigure> net_figures(const NetCase& item) {
    std::vector<NetFigure> figures;
    if (!item.failure.empty() || !item.measured.ok) return figures;
    const auto& model = item.model;
    const auto& stage = model.stage;

    // Add a figure of ngspice, KEPT and both baselines
    figures.reserve(2 + 2 * model.sinks.size());
    auto add = [&](const std::string& name, const std::string& sink, bool judged, double ngspice, double kept,
                   double lumped, double effective) -> NetFigure& {
        NetFigure figure;
        figure.net = item.net.name;
        figure.sink = sink;
        figure.figure = name;
        figure.judged = judged;
        figure.ngspice = ngspice;
        figure.kept = kept;
        figure.lumped = lumped;
        figure.effective = effective;
        figures.push_back(figure);
        return figures.back();
    };
    add("stage_delay", "", true, item.measured.stage_delay, stage.model.delay, stage.lumped.delay,
        stage.effective.delay);
    add("pin_transition", "", false, item.measured.pin_transition, stage.model.transition, stage.lumped.transition,
        stage.effective.transition);
    for (std::size_t index = 0; index < model.sinks.size(); ++index) {
        const auto& sink = model.sinks[index];
        bool underdamped = poles::classify(sink.path.b1, sink.path.b2) == poles::PoleClass::complex;
        double wire = item.measured.arrivals.at(index) - item.measured.stage_delay;
        NetFigure& delay = add("wire_delay", sink.node, true, wire, sink.wire_delay, sink.lumped.wire_delay,
                               sink.effective.wire_delay);
        delay.underdamped = underdamped;
        delay.inside = sink.delay_domain.inside;
        NetFigure& transition = add("transition", sink.node, true, item.measured.transitions.at(index), sink.transition,
                                    sink.lumped.transition, sink.effective.transition);
        transition.underdamped = underdamped;
        transition.inside = sink.transition_domain.inside;
    }
    // Judge each figure that the bound holds
    for (auto& figure : figures) {
        figure.bound = net_bound(figure.ngspice, figure.underdamped);
        figure.pass = !figure.judged || std::abs(figure.kept - figure.ngspice) <= figure.bound;
    }
    return figures;
}

std::vector<Verdict> net_verdicts(const std::vector<NetFigure>& figures) {
    std::vector<Verdict> verdicts;
    for (const auto& figure : figures)
        if (figure.judged) verdicts.push_back({figure.id(), figure.pass});
    return verdicts;
}

std::string nets_report(const std::string& title, const std::vector<NetCase>& cases,
                        const std::vector<NetFigure>& figures, const std::string& made_by) {
    std::ostringstream out;
    out << "# " << title << "\n\n" << made_by << "\n\n";
    out << "Each net is simulated at transistor level on `spice/cell_net.sp.in` and timed at the library's thresholds. "
           "KEPT's stage is the driver's current source into the net's pi load, and its wire is the pin waveform through "
           "each sink's two-pole response at R_S = 0. The baselines look the driver's tables up at the total "
           "capacitance and at one effective capacitance, and drive the wire with the table's transition as a ramp "
           "through KEPT's delay tables. Times are in ps, and each error is against ngspice. The bound is 5% or 2 ps, "
           "whichever is larger (10% or 2 ps on an underdamped path), and it holds KEPT's stage delay, wire delay and "
           "sink transition; the pin transition is given for reference.\n\n";

    std::size_t judged = 0, misses = 0;
    for (const auto& figure : figures)
        if (figure.judged) {
            ++judged;
            if (!figure.pass) ++misses;
        }
    std::size_t failed = 0;
    for (const auto& item : cases)
        if (!item.failure.empty() || !item.measured.ok) ++failed;
    out << cases.size() << " nets, " << judged << " judged figures, " << misses << " outside the bound, " << failed
        << " nets without figures.\n\n";

    // Sum up each kind of figure: KEPT's worst error against its bound, and how many figures miss it for each model
    const char* const kinds[][2] = {{"stage_delay", "Stage delay"}, {"pin_transition", "Pin transition"},
                                    {"wire_delay", "Wire delay"}, {"transition", "Sink transition"}};
    out << "| Figure | Figures | KEPT's largest error | Share of its bound | Outside the bound: KEPT | Total capacitance "
           "| Effective capacitance |\n| --- | ---: | ---: | ---: | ---: | ---: | ---: |\n";
    for (const auto& kind : kinds) {
        std::size_t count = 0, kept_out = 0, lumped_out = 0, effective_out = 0;
        const NetFigure* worst = nullptr;
        for (const auto& figure : figures) {
            if (figure.figure != kind[0]) continue;
            ++count;
            auto outside = [&](double value) { return std::abs(value - figure.ngspice) > figure.bound; };
            kept_out += outside(figure.kept);
            lumped_out += outside(figure.lumped);
            effective_out += outside(figure.effective);
            if (!worst || std::abs(figure.kept - figure.ngspice) / figure.bound >
                              std::abs(worst->kept - worst->ngspice) / worst->bound)
                worst = &figure;
        }
        if (!worst) continue;
        char share[32];
        std::snprintf(share, sizeof share, "%.2f", std::abs(worst->kept - worst->ngspice) / worst->bound);
        out << "| " << kind[1] << (worst->judged ? "" : " (not judged)") << " | " << count
            << " | " << signed_percent(worst->error()) << " (" << worst->net << (worst->sink.empty() ? "" : " " + worst->sink)
            << ") | " << share << " | " << kept_out << " | " << lumped_out << " | " << effective_out << " |\n";
    }
    out << "\n";

    auto table = [&](const std::string& heading, const std::string& name, bool with_sink) {
        out << "## " << heading << "\n\n| Net |" << (with_sink ? " Sink |" : "")
            << " ngspice | KEPT | Error | Total capacitance | Error | Effective capacitance | Error | Bound |"
            << (with_sink ? " Domain |" : "") << "\n";
        out << "| --- |" << (with_sink ? " --- |" : "") << " ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
            << (with_sink ? " --- |" : "") << "\n";
        for (const auto& figure : figures) {
            if (figure.figure != name) continue;
            out << "| " << figure.net << " |" << (with_sink ? " " + figure.sink + " |" : "") << " "
                << picoseconds(figure.ngspice) << " | " << picoseconds(figure.kept) << " | "
                << signed_percent(figure.error()) << (figure.judged && !figure.pass ? " (miss)" : "") << " | "
                << picoseconds(figure.lumped) << " | " << signed_percent(relative(figure.lumped, figure.ngspice))
                << " | " << picoseconds(figure.effective) << " | "
                << signed_percent(relative(figure.effective, figure.ngspice)) << " | "
                << (figure.judged ? picoseconds(figure.bound) : std::string("none")) << " |"
                << (with_sink ? std::string(" ") + (figure.inside ? "inside" : "outside") + " |" : "") << "\n";
        }
        out << "\n";
    };
    table("Stage delay", "stage_delay", false);
    table("Pin transition", "pin_transition", false);
    table("Wire delay", "wire_delay", true);
    table("Sink transition", "transition", true);

    if (failed > 0) {
        out << "## Nets without figures\n\n";
        for (const auto& item : cases)
            if (!item.failure.empty() || !item.measured.ok)
                out << "- " << item.net.name << ": " << (item.failure.empty() ? item.measured.reason : item.failure)
                    << "\n";
        out << "\n";
    }
    return out.str();
}

std::string nets_csv(const std::vector<NetFigure>& figures) {
    std::ostringstream out;
    out << "net,sink,figure,ngspice,kept,lumped,effective,underdamped,inside,judged,bound,pass\n";
    char line[400];
    for (const auto& figure : figures) {
        std::snprintf(line, sizeof line, "%s,%s,%s,%.9g,%.9g,%.9g,%.9g,%d,%d,%d,%.9g,%d\n", figure.net.c_str(),
                      figure.sink.c_str(), figure.figure.c_str(), figure.ngspice, figure.kept, figure.lumped,
                      figure.effective, figure.underdamped, figure.inside, figure.judged, figure.bound, figure.pass);
        out << line;
    }
    return out.str();
}

std::map<std::string, double> read_net_figures(const std::string& text, const std::string& source) {
    std::istringstream in(text);
    std::string line;
    if (!std::getline(in, line) || line.rfind("net,sink,figure,ngspice,", 0) != 0)
        throw std::runtime_error(source + ":1: not a figures file of kept check nets");
    std::map<std::string, double> figures;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        std::vector<std::string> fields;
        std::istringstream row(line);
        for (std::string field; std::getline(row, field, ',');) fields.push_back(field);
        double value = 0;
        if (fields.size() != 12 || fields[0].empty() || fields[2].empty() || !strings::parse_number(fields[3], value))
            throw std::runtime_error(source + ":" + std::to_string(number) + ": garbled row");
        NetFigure figure;
        figure.net = fields[0];
        figure.sink = fields[1];
        figure.figure = fields[2];
        if (!figures.emplace(figure.id(), value).second)
            throw std::runtime_error(source + ":" + std::to_string(number) + ": " + figure.id() + " is given twice");
    }
    if (figures.empty()) throw std::runtime_error(source + ": no figures");
    return figures;
}

std::map<std::string, Difference> compare_net_figures(const std::map<std::string, double>& reference,
                                                      const std::map<std::string, double>& other) {
    if (reference.size() != other.size()) throw std::runtime_error("the two runs hold different figures");
    std::map<std::string, Difference> largest;
    for (const auto& [id, value] : reference) {
        auto found = other.find(id);
        if (found == other.end()) throw std::runtime_error("the second run has no figure " + id);
        std::string kind = id.substr(id.find('/') + 1);
        kind = kind.substr(0, kind.find('/'));
        Difference difference{id, value, found->second, std::abs(found->second - value) / std::abs(value)};
        auto [entry, added] = largest.emplace(kind, difference);
        if (!added && difference.relative > entry->second.relative) entry->second = difference;
    }
    return largest;
}

}  // namespace kept::check
