// Reports of the delay-table fit
#include "fit/report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <numeric>
#include <sstream>

namespace kept::fit {

namespace {

const poles::Output every_output[] = {poles::Output::delay, poles::Output::delay90, poles::Output::transition};
const poles::PoleClass every_class[] = {poles::PoleClass::real, poles::PoleClass::double_pole, poles::PoleClass::complex};
const double bin_edges[] = {0.005, 0.01, 0.02, 0.03, 0.05, 0.10};

std::string percent(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f%%", 100 * value);
    return text;
}

std::string signed_percent(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%+.2f%%", 100 * value);
    return text;
}

struct Summary {
    std::size_t count = 0;
    double worst = 0;
    std::string worst_key;
    std::vector<double> errors;
};

template <class Keep>
Summary summarise(const std::vector<Judged>& judged, Keep keep, bool core) {
    Summary summary;
    for (const auto& entry : judged) {
        if (!keep(entry)) continue;
        double error = std::abs(core ? entry.core_error : entry.error);
        ++summary.count;
        summary.errors.push_back(error);
        if (error > summary.worst || summary.worst_key.empty()) {
            summary.worst = error;
            summary.worst_key = entry.key;
        }
    }
    std::sort(summary.errors.begin(), summary.errors.end());
    return summary;
}

double median(const std::vector<double>& sorted) {
    if (sorted.empty()) return 0;
    std::size_t middle = sorted.size() / 2;
    return sorted.size() % 2 ? sorted[middle] : 0.5 * (sorted[middle - 1] + sorted[middle]);
}

std::size_t bin_of(double error) {
    std::size_t bin = 0;
    while (bin < std::size(bin_edges) && error >= bin_edges[bin]) ++bin;
    return bin;
}

std::string bin_label(std::size_t bin) {
    char text[40];
    if (bin == 0)
        std::snprintf(text, sizeof text, "below %.1f%%", 100 * bin_edges[0]);
    else if (bin == std::size(bin_edges))
        std::snprintf(text, sizeof text, "%.0f%% or more", 100 * bin_edges[bin - 1]);
    else
        std::snprintf(text, sizeof text, "%.1f%% to %.1f%%", 100 * bin_edges[bin - 1], 100 * bin_edges[bin]);
    return text;
}

std::string worst_cell(const Summary& summary) {
    if (summary.count == 0) return "none";
    return percent(summary.worst) + " (" + summary.worst_key + ")";
}

const char* const groups[] = {"document", "met1", "met3", "met5", "draw line", "draw tree"};

}  // namespace

Verdict gate(const std::vector<Judged>& judged) {
    Verdict verdict;
    for (const auto& entry : judged) {
        if (!entry.judged || entry.output == poles::Output::delay90 || std::abs(entry.error) <= entry.bound) continue;
        verdict.pass = false;
        char text[300];
        std::snprintf(text, sizeof text, "%s %s %s: %+.2f%% against a bound of %.0f%% (zeta %.4g, slew %.4g)",
                      entry.key.c_str(), poles::class_name(entry.pole_class).c_str(),
                      poles::output_name(entry.output).c_str(), 100 * entry.error, 100 * entry.bound, entry.zeta,
                      entry.slew);
        verdict.misses.push_back(text);
    }
    return verdict;
}

std::vector<check::Verdict> delay90_verdicts(const std::vector<Judged>& judged) {
    std::vector<check::Verdict> verdicts;
    for (const auto& entry : judged)
        if (entry.judged && entry.output == poles::Output::delay90)
            verdicts.push_back({entry.key, std::abs(entry.error) <= entry.bound});
    return verdicts;
}

std::vector<check::Verdict> probe_verdicts(const std::vector<Judged>& judged) {
    std::vector<check::Verdict> verdicts;
    for (const auto& entry : judged) {
        if (entry.role != Role::probe || !entry.inside || entry.slew > poles::judged_slew_limit) continue;
        std::string id = entry.key.substr(0, entry.key.find('/')) + "-" + poles::output_name(entry.output);
        verdicts.push_back({id, std::abs(entry.error) <= entry.bound});
    }
    return verdicts;
}

std::string outside_text(const std::map<std::string, double>& worst, const std::vector<std::string>& comments) {
    std::ostringstream out;
    for (const auto& comment : comments) out << "# " << comment << "\n";
    char text[120];
    for (const auto& [name, value] : worst) {
        std::snprintf(text, sizeof text, "%s %.6f\n", name.c_str(), value);
        out << text;
    }
    return out.str();
}

RowCounts count_rows(const std::vector<double>& errors) {
    RowCounts counts;
    for (double error : errors) {
        counts.over5 += std::abs(error) > 0.05;
        counts.over10 += std::abs(error) > 0.10;
    }
    return counts;
}

std::vector<std::size_t> bin_counts(const std::vector<Judged>& judged, poles::PoleClass pole_class,
                                    poles::Output output) {
    std::vector<std::size_t> counts(std::size(bin_edges) + 1, 0);
    for (const auto& entry : judged)
        if (entry.judged && entry.pole_class == pole_class && entry.output == output)
            ++counts[bin_of(std::abs(entry.error))];
    return counts;
}

std::string fit_report(const std::vector<Judged>& judged, const Fitted& fitted, const Verdict& verdict,
                       const std::string& made_by) {
    std::ostringstream out;
    out << "# Delay tables\n\n";
    out << made_by << "\n\n";
    out << "KEPT's figure is the exact two-pole response to the ramp, corrected by q = t / t_core - 1 from a table "
           "over log10 zeta and the slew axis S / (S + max(b1, 2 pi sqrt(b2))). Each output has one table fitted "
           "across both pole classes and stored split at zeta = 1, so the two classes share their nodes there. The "
           "fit uses the grid's training half inside the domain. The gate holds the delay and the transition of "
           "every other figure inside the domain, from the grid's judged half and from the draw, to 5% on overdamped "
           "and double-pole paths and 10% on underdamped ones, with no picosecond floor. The delay to 90% is held to "
           "the same bounds as the document's cases are, and each miss stands on the pending list by name. Outside "
           "the domain KEPT gives the core's figure.\n\n";
    out << "The gate: " << (verdict.pass ? "pass" : "FAIL") << ".\n\n";

    // Fit of each output
    out << "## Fit\n\n";
    out << "| Output | Training figures | Free nodes | Held nodes | Rank | Condition | Worst residual (q) | "
           "Regularisation |\n|---|---|---|---|---|---|---|---|\n";
    char text[400];
    for (const auto& fit : fitted.outputs) {
        std::snprintf(text, sizeof text, "| %s | %zu | %zu | %zu | %zu | %.3g | %.4f | none |\n",
                      poles::output_name(fit.output).c_str(), fit.result.samples, fit.result.free_nodes,
                      fit.held.size(), fit.result.rank, fit.result.condition, fit.result.worst_residual);
        out << text;
    }
    out << "\nHeld nodes stay at q = 0: the slow-ramp end of the slew axis, and nodes that no training figure "
           "reaches, which no judged figure inside the domain reaches either unless a training figure shares its "
           "cell.\n\n";
    for (const auto& fit : fitted.outputs) {
        std::size_t limit = 0;
        for (const auto& line : fit.held)
            if (line.find("no training point") != std::string::npos) ++limit;
        out << "- " << poles::output_name(fit.output) << ": " << limit << " nodes with no training figure";
        std::string list;
        for (const auto& line : fit.held)
            if (line.find("no training point") != std::string::npos) list += (list.empty() ? "" : "; ") + line.substr(0, line.find(':'));
        out << (list.empty() ? "" : " (" + list + ")") << "\n";
    }
    out << "\n";

    // Reach of the domain
    out << "## Domain\n\n";
    out << "Figures of every sample, inside and outside the domain, with the worst error of the core's figure that "
           "KEPT gives outside it.\n\n";
    out << "| Group | Output | Inside | Outside | Worst error outside |\n|---|---|---|---|---|\n";
    for (const char* group : groups)
        for (auto output : every_output) {
            auto in = summarise(judged, [&](const Judged& e) { return e.group == group && e.output == output && e.inside; }, false);
            auto away = summarise(judged, [&](const Judged& e) { return e.group == group && e.output == output && !e.inside; }, true);
            if (in.count + away.count == 0) continue;
            out << "| " << group << " | " << poles::output_name(output) << " | " << in.count << " | " << away.count
                << " | " << worst_cell(away) << " |\n";
        }
    out << "\n";

    // The gate
    out << "## Gate\n\n";
    out << "| Population | Class | Output | Judged | Median | Worst | Core alone, worst | Bound |\n"
           "|---|---|---|---|---|---|---|---|\n";
    for (const char* population : {"grid", "draw"})
        for (auto pole_class : every_class)
            for (auto output : every_output) {
                bool draw = std::string(population) == "draw";
                auto keep = [&](const Judged& e) {
                    return e.judged && e.pole_class == pole_class && e.output == output && (e.role == Role::draw) == draw;
                };
                auto model = summarise(judged, keep, false);
                auto core = summarise(judged, keep, true);
                if (model.count == 0) continue;
                out << "| " << population << " | " << poles::class_name(pole_class) << " | "
                    << poles::output_name(output) << " | " << model.count << " | " << percent(median(model.errors))
                    << " | " << worst_cell(model) << " | " << worst_cell(core) << " | "
                    << (pole_class == poles::PoleClass::complex ? "10%" : "5%")
                    << (output == poles::Output::delay90 ? ", misses listed" : "") << " |\n";
            }
    out << "\n";
    std::vector<std::string> listed;
    for (const auto& entry : judged)
        if (entry.judged && entry.output == poles::Output::delay90 && std::abs(entry.error) > entry.bound) {
            std::snprintf(text, sizeof text, "- listed miss, delay to 90%%: %s %s %+.2f%% against %.0f%% (core %+.2f%%)\n",
                          entry.key.c_str(), poles::class_name(entry.pole_class).c_str(), 100 * entry.error,
                          100 * entry.bound, 100 * entry.core_error);
            listed.push_back(text);
        }
    for (const auto& line : listed) out << line;
    if (!listed.empty()) out << "\n";
    if (verdict.misses.empty())
        out << "Every judged delay and transition lies within its bound.\n\n";
    else
        for (const auto& miss : verdict.misses) out << "- MISS " << miss << "\n";

    // Probe cases
    out << "## Probe cases\n\n";
    out << "Nets that a design review or a probe found, outside the grid and the draw. They are held to the same "
           "bounds, and a miss inside the domain stands on the pending list by name.\n\n";
    out << "| Case | Output | Class | zeta | Slew | Domain | ngspice | KEPT | Core | Error | Bound |\n"
           "|---|---|---|---|---|---|---|---|---|---|---|\n";
    bool any = false;
    for (const auto& entry : judged) {
        if (entry.role != Role::probe) continue;
        any = true;
        std::snprintf(text, sizeof text, "| %s | %s | %s | %.4f | %.3f | %s | %.4g ps | %.4g ps | %.4g ps | %s | %.0f%% |\n",
                      entry.key.c_str(), poles::output_name(entry.output).c_str(),
                      poles::class_name(entry.pole_class).c_str(), entry.zeta, entry.slew,
                      entry.inside ? "inside" : "outside", entry.reference * 1e12, entry.model * 1e12,
                      entry.core * 1e12, signed_percent(entry.error).c_str(), 100 * entry.bound);
        out << text;
    }
    if (!any) out << "| none | | | | | | | | | | |\n";
    out << "\n";

    // Histograms
    out << "## Histograms\n\n";
    out << "Counts of judged figures by relative error, the grid's judged half and the draw together.\n\n";
    out << "| Class | Output |";
    for (std::size_t bin = 0; bin <= std::size(bin_edges); ++bin) out << " " << bin_label(bin) << " |";
    out << "\n|---|---|";
    for (std::size_t bin = 0; bin <= std::size(bin_edges); ++bin) out << "---|";
    out << "\n";
    for (auto pole_class : every_class)
        for (auto output : every_output) {
            auto counts = bin_counts(judged, pole_class, output);
            if (std::accumulate(counts.begin(), counts.end(), std::size_t{0}) == 0) continue;
            out << "| " << poles::class_name(pole_class) << " | " << poles::output_name(output) << " |";
            for (auto count : counts) out << " " << count << " |";
            out << "\n";
        }
    return out.str();
}

std::string truncation_report(const std::vector<Judged>& judged, const std::vector<paper::Row>& rows,
                              const std::vector<paper::TreeRow>& trees, const std::string& made_by) {
    std::ostringstream out;
    out << "# Two-pole truncation\n\n";
    out << made_by << "\n\n";
    out << "The error of the bare exact two-pole core, with no table, against the ngspice ladder. It is the part of "
           "KEPT's error that no correction on b1 and b2 can remove, and the underdamped bound of 10% rests on it.\n\n";
    out << "## Grid and draw\n\n";
    out << "| Population | Class | Output | Inside: figures | Inside: median | Inside: worst | Outside: figures | "
           "Outside: worst |\n|---|---|---|---|---|---|---|---|\n";
    for (const char* population : {"grid", "draw"})
        for (auto pole_class : every_class)
            for (auto output : every_output) {
                bool draw = std::string(population) == "draw";
                auto keep = [&](bool inside) {
                    return [&, inside](const Judged& e) {
                        return e.inside == inside && e.pole_class == pole_class && e.output == output &&
                               (e.role == Role::draw) == draw;
                    };
                };
                auto in = summarise(judged, keep(true), true);
                auto away = summarise(judged, keep(false), true);
                if (in.count + away.count == 0) continue;
                out << "| " << population << " | " << poles::class_name(pole_class) << " | "
                    << poles::output_name(output) << " | " << in.count << " | " << percent(median(in.errors)) << " | "
                    << worst_cell(in) << " | " << away.count << " | " << worst_cell(away) << " |\n";
            }
    out << "\n## Paper cases\n\n";
    out << "The document's cases, a step timed to 90%, the core against the 200-segment ladder (lines) and the "
           "50-segment-an-edge tree ladder (Table 4, at N4).\n\n";
    out << "| Class | Rows | Worst | Rows over 5% | Rows over 10% |\n|---|---|---|---|---|\n";
    for (auto pole_class : every_class) {
        std::vector<double> errors;
        double worst = 0;
        std::string worst_id;
        auto add = [&](const std::string& id, poles::PoleClass row_class, double exact, double ladder) {
            if (row_class != pole_class || !std::isfinite(exact) || !std::isfinite(ladder)) return;
            double error = exact / ladder - 1;
            errors.push_back(error);
            if (std::abs(error) > std::abs(worst) || worst_id.empty()) worst = error, worst_id = id;
        };
        for (const auto& row : rows) add(row.input.id, row.pole_class, row.exact, row.ladder);
        for (const auto& row : trees) add(row.id, row.pole_class, row.exact, row.ladder);
        if (errors.empty()) continue;
        auto counts = count_rows(errors);
        out << "| " << poles::class_name(pole_class) << " | " << errors.size() << " | " << signed_percent(worst)
            << " (" << worst_id << ") | " << counts.over5 << " | " << counts.over10 << " |\n";
    }
    return out.str();
}

std::string histogram_csv(const std::vector<Judged>& judged) {
    std::ostringstream out;
    out << "class,output,bin,count\n";
    for (auto pole_class : every_class)
        for (auto output : every_output) {
            auto counts = bin_counts(judged, pole_class, output);
            for (std::size_t bin = 0; bin < counts.size(); ++bin)
                out << poles::class_name(pole_class) << "," << poles::output_name(output) << "," << bin_label(bin)
                    << "," << counts[bin] << "\n";
        }
    return out.str();
}

}  // namespace kept::fit
