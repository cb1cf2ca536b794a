// The reference document's line cases
#include "paper/paper.hpp"

#include "common/files.hpp"
#include "fit/reference.hpp"
#include "net/netfile.hpp"
#include "net/units.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace kept::paper {

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();
constexpr double start_time = 1e-15;

const char* const columns[] = {"case", "length_um", "r_ohm_per_um", "l_ph_per_um", "c_ff_per_um", "rs_ohm",
                               "ls_ph", "ct_pf", "spice_ps", "elmore_ps", "model_ps", "note"};

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> cells;
    std::string cell;
    std::istringstream in(line);
    while (std::getline(in, cell, ',')) cells.push_back(cell);
    if (!line.empty() && line.back() == ',') cells.emplace_back();
    return cells;
}

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

double document_time(const std::string& text, const std::string& field) {
    if (text.empty()) return nan;
    return units::parse(text + "ps", "s", field).si;
}

std::string picoseconds(double seconds) {
    if (!std::isfinite(seconds)) return "n/a";
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", seconds * 1e12);
    return text;
}

std::string percent(double value, double reference) {
    if (!std::isfinite(value) || !std::isfinite(reference)) return "n/a";
    char text[32];
    std::snprintf(text, sizeof text, "%+.1f%%", 100 * (value - reference) / reference);
    return text;
}

// Rows of a fixture table whose header must read exactly as expected
struct CsvRow {
    std::string where;
    std::vector<std::string> cells;
};

template <std::size_t Count>
std::vector<CsvRow> read_csv(const std::string& path, const char* const (&expected)[Count]) {
    std::vector<CsvRow> rows;
    std::istringstream in(files::read_text(path));
    std::string line;
    bool header = false;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (line.empty() || line[0] == '#') continue;
        auto cells = split(line);
        std::string where = path + ":" + std::to_string(line_number);
        if (cells.size() != Count) throw std::runtime_error(where + ": expected " + std::to_string(Count) + " columns");
        if (!header) {
            for (std::size_t index = 0; index < Count; ++index)
                if (cells[index] != expected[index]) throw std::runtime_error(where + ": unexpected column " + cells[index]);
            header = true;
            continue;
        }
        rows.push_back({where, cells});
    }
    if (!header) throw std::runtime_error(path + " holds no header");
    return rows;
}

// KEPT's figure, with its place against the domain
template <class RowType>
void take_figure(RowType& row, const poles::Figure& figure) {
    row.model = figure.value;
    row.inside = figure.domain.inside;
    row.outside = figure.domain.reason;
    row.outside_error = figure.outside_error;
}

// Take the 90% delays of the references and judge KEPT's delay against the ladder
template <class Rows>
void judge_against(Rows& rows, const spice::Outcome& ladder, const spice::Outcome* ltra) {
    for (std::size_t index = 0; index < rows.size(); ++index) {
        auto& row = rows[index];
        const auto& reference = ladder.results[index];
        row.ladder = reference.ok ? reference.values.at("d90") : nan;
        row.ltra = ltra && ltra->results[index].ok ? ltra->results[index].values.at("d90") : nan;
        if (!reference.ok && row.failure.empty()) row.failure = "the ladder run failed: " + reference.reason;
        row.error = (row.model - row.ladder) / row.ladder;
        row.pass = row.failure.empty() && std::isfinite(row.error) && std::abs(row.error) <= row.bound;
    }
}

}  // namespace

std::vector<Case> read_cases(const std::string& path) {
    std::vector<Case> cases;
    for (const auto& [where, cells] : read_csv(path, columns)) {
        Case item;
        item.id = cells[0];
        item.note = cells[11];
        auto field = [&](std::size_t index) { return where + " " + item.id + " " + columns[index]; };
        auto length = units::parse(cells[1] + "um", "m", field(1));
        auto r = units::parse(cells[2] + "ohm/um", "ohm", field(2), true);
        auto l = units::parse(cells[3] + "pH/um", "H", field(3), true);
        auto c = units::parse(cells[4] + "fF/um", "F", field(4), true);
        auto ls = units::parse(cells[6] + "pH", "H", field(6));
        auto ct = units::parse(cells[7] + "pF", "F", field(7));
        if (!(length.si > 0)) throw std::runtime_error(field(1) + " must be positive");

        // Per-um values and a length in um keep the deck's products in the net file's terms
        item.spice = {{"rpu", r.spice}, {"lpu", l.spice}, {"cpu", c.spice}, {"length", cells[1]},
                      {"ls", ls.spice}, {"ct", ct.spice}};
        item.line = {r.si * length.si, l.si * length.si, c.si * length.si, 0, ls.si, ct.si};
        if (cells[5] == "solve") {
            item.line.rs = solve_double_pole_rs(item.line);
            item.spice["rs"] = number(item.line.rs);
        } else {
            auto rs = units::parse(cells[5] + "ohm", "ohm", field(5));
            item.line.rs = rs.si;
            item.spice["rs"] = rs.spice;
        }
        item.document_spice = document_time(cells[8], field(8));
        item.document_elmore = document_time(cells[9], field(9));
        item.document_model = document_time(cells[10], field(10));
        cases.push_back(item);
    }
    return cases;
}

double solve_double_pole_rs(const moments::Line& line) {
    // b1 and b2 are linear in R_S, so b1^2 = 4 b2 is a quadratic in it
    auto at = [&line](double rs) {
        auto copy = line;
        copy.rs = rs;
        return moments::line_coefficients(copy);
    };
    auto zero = at(0), one = at(1);
    double a1 = one.b1 - zero.b1, a0 = zero.b1;
    double c1 = one.b2 - zero.b2, c0 = zero.b2;
    double qa = a1 * a1, qb = 2 * a1 * a0 - 4 * c1, qc = a0 * a0 - 4 * c0;
    double discriminant = qb * qb - 4 * qa * qc;
    if (!(discriminant >= 0)) throw std::runtime_error("no source resistance gives this line a double pole");
    double root = (-qb + std::sqrt(discriminant)) / (2 * qa);
    if (!(root > 0)) throw std::runtime_error("the double-pole source resistance is not positive");
    return root;
}

double bound_for(poles::PoleClass pole_class) {
    return pole_class == poles::PoleClass::complex ? underdamped_bound : overdamped_bound;
}

std::vector<Row> run(const Settings& settings) {
    auto cases = read_cases(settings.fixture);
    if (!settings.own_cases.empty())
        for (auto& item : read_cases(settings.own_cases)) cases.push_back(item);

    // Model figures first, since the runs' windows follow from the exact t90
    std::vector<Row> rows;
    for (const auto& item : cases) {
        Row row;
        row.input = item;
        row.coefficients = moments::line_coefficients(item.line);
        double b1 = row.coefficients.b1, b2 = row.coefficients.b2;
        row.zeta = poles::damping(b1, b2);
        row.pole_class = poles::classify(b1, b2);
        row.bound = bound_for(row.pole_class);
        row.elmore = poles::elmore_delay(b1, threshold);
        row.sakurai = poles::sakurai_delay_90(item.line.r, item.line.c, item.line.rs, item.line.ct);
        try {
            row.document = poles::document_delay(b1, b2, threshold);
            row.exact = poles::exact_delay(b1, b2, 0, 0.5, threshold);
            auto figure = settings.delay_model.figure(poles::Output::delay90, poles::line_path(item.line), 0, settings.levels);
            take_figure(row, figure);
        } catch (const std::exception& error) {
            row.exact = row.model = nan;
            row.failure = std::string("KEPT gives no delay: ") + error.what();
        }
        rows.push_back(row);
    }

    // Reference runs: the ladder in small shards, LTRA in a shard a case
    auto sweep_for = [&](const std::string& name, const std::string& template_path,
                         const std::function<double(const Row&)>& window, std::size_t shard_points) {
        auto sweep = fit::ladder_sweep(name, files::read_text(template_path), settings.segments, "", start_time,
                                       settings.levels);
        sweep.shard_points = shard_points;
        for (const auto& row : rows) {
            double b1 = row.coefficients.b1;
            double stop = start_time + window(row);
            const auto& text_of = row.input.spice;
            sweep.points.push_back({row.input.id,
                                    {text_of.at("rpu"), text_of.at("lpu"), text_of.at("cpu"), text_of.at("length"),
                                     text_of.at("rs"), text_of.at("ls"), text_of.at("ct"), number(1e-4 * b1),
                                     number(stop / settings.steps), number(stop)}});
        }
        return sweep;
    };

    // The ladder's window follows b1 alone, so that a fault in b2 or the classes leaves the reference unchanged
    auto ladder_window = [](const Row& row) { return 4 * poles::elmore_delay(row.coefficients.b1, threshold); };
    auto ltra_window = [](const Row& row) {
        return 1.5 * (std::isfinite(row.exact) ? row.exact : poles::elmore_delay(row.coefficients.b1, threshold));
    };
    auto ladder = spice::run(sweep_for("paper-ladder-" + std::to_string(settings.segments), settings.ladder_template,
                                       ladder_window, 10),
                             settings.run);
    spice::Outcome ltra;
    if (settings.ltra) ltra = spice::run(sweep_for("paper-ltra", settings.ltra_template, ltra_window, 1), settings.run);

    judge_against(rows, ladder, settings.ltra ? &ltra : nullptr);
    return rows;
}

namespace {

const char* const tree_columns[] = {"case", "r_ohm_per_um", "l_ph_per_um", "c_ff_per_um", "rs_ohm", "ct_pf",
                                    "spice_ps", "elmore_ps", "model_ps", "note"};

// Netlist lines of a tree whose edges all take the deck's per-um parameters
std::string tree_circuit(const net::Net& net, int segments, bool ltra) {
    std::ostringstream out;
    for (const auto& edge : net.edges) {
        const std::string& length = edge.length_um_text;
        if (ltra) {
            out << "o" << edge.name << " " << edge.from << " 0 " << edge.to << " 0 line_" << edge.name << "\n";
            out << ".model line_" << edge.name << " ltra r={rpu} l={lpu} c={cpu} len=" << length << "\n";
            continue;
        }
        for (int segment = 0; segment < segments; ++segment) {
            std::string a = segment == 0 ? edge.from : edge.name + "_" + std::to_string(segment);
            std::string b = segment + 1 == segments ? edge.to : edge.name + "_" + std::to_string(segment + 1);
            out << "x" << edge.name << "_" << segment << " " << a << " " << b << " segment r={rpu*" << length << "/"
                << segments << "} l={lpu*" << length << "/" << segments << "} c={cpu*" << length << "/" << segments
                << "}\n";
        }
    }
    for (const auto& sink : net.sinks) out << "c_" << sink.node << " " << sink.node << " 0 {ct}\n";
    return out.str();
}

// The tree with one Table 4 row's line on every edge, its driver and its load at every sink
net::Net with_row(const net::Net& base, const std::vector<std::string>& cells, const std::string& where) {
    net::Net net = base;
    auto r = units::parse(cells[1] + "ohm/um", "ohm", where + " r_ohm_per_um", true);
    auto l = units::parse(cells[2] + "pH/um", "H", where + " l_ph_per_um", true);
    auto c = units::parse(cells[3] + "fF/um", "F", where + " c_ff_per_um", true);
    auto rs = units::parse(cells[4] + "ohm", "ohm", where + " rs_ohm");
    auto ct = units::parse(cells[5] + "pF", "F", where + " ct_pf");
    for (auto& edge : net.edges) {
        edge.r = r.si * edge.length;
        edge.l = l.si * edge.length;
        edge.c = c.si * edge.length;
        edge.r_per_um_text = r.spice;
        edge.l_per_um_text = l.spice;
        edge.c_per_um_text = c.spice;
    }
    net.source.rs = rs.si;
    net.source.rs_text = rs.spice;
    for (auto& sink : net.sinks) {
        sink.load = ct.si;
        sink.load_text = ct.spice;
    }
    return net;
}

}  // namespace

std::vector<TreeRow> run_trees(const Settings& settings) {
    auto base = net::read_net(settings.tree);
    std::vector<TreeRow> rows;
    for (const auto& [where, cells] : read_csv(settings.tree_cases, tree_columns)) {
        TreeRow row;
        row.id = cells[0];
        row.net = with_row(base, cells, where + " " + row.id);
        row.document_spice = document_time(cells[6], where + " spice_ps");
        row.document_elmore = document_time(cells[7], where + " elmore_ps");
        row.document_model = document_time(cells[8], where + " model_ps");

        // KEPT's main path, the document's two-L path and the whole network
        row.coefficients = moments::main_path(row.net, settings.tree_sink, settings.model, settings.model_segments);
        row.document_path = moments::main_path(row.net, settings.tree_sink, moments::Segment::l, 2);
        row.full = moments::whole_network(row.net, settings.tree_sink, settings.model, settings.model_segments);
        double b1 = row.coefficients.b1, b2 = row.coefficients.b2;
        row.zeta = poles::damping(b1, b2);
        row.pole_class = poles::classify(b1, b2);
        row.bound = bound_for(row.pole_class);
        row.elmore = poles::elmore_delay(row.document_path.b1, threshold);
        try {
            row.document = poles::document_delay(row.document_path.b1, row.document_path.b2, threshold);
            row.exact = poles::exact_delay(b1, b2, 0, 0.5, threshold);
            row.full_exact = poles::exact_delay(row.full.b1, row.full.b2, 0, 0.5, threshold);
            auto path = poles::tree_path(row.net, settings.tree_sink, settings.model, settings.model_segments);
            take_figure(row, settings.delay_model.figure(poles::Output::delay90, path, 0, settings.levels));
        } catch (const std::exception& error) {
            row.exact = row.model = nan;
            row.failure = std::string("KEPT gives no delay: ") + error.what();
        }
        rows.push_back(row);
    }
    if (rows.empty()) throw std::runtime_error(settings.tree_cases + " holds no rows");

    // Reference runs timed to the sink, the ladder in one shard and LTRA in a shard a row
    auto sweep_for = [&](const std::string& name, const std::string& template_path, bool ltra,
                         const std::function<double(const TreeRow&)>& window, std::size_t shard_points) {
        spice::Sweep sweep;
        sweep.name = name;
        sweep.deck_template = files::read_text(template_path);
        sweep.fields = {{"segments", std::to_string(settings.tree_segments)},
                        {"circuit", tree_circuit(base, settings.tree_segments, ltra)},
                        {"root", base.source.node},
                        {"target", settings.tree_sink},
                        {"t0", number(start_time)},
                        {"options", ""},
                        {"measures", spice::crossing_block({settings.tree_sink}, fit::crossings(settings.levels))}};
        sweep.columns = {"rpu", "lpu", "cpu", "rs", "ls", "ct", "ramp", "step", "stop"};
        sweep.measures = {"low", "delay", "high", "d90"};
        sweep.shard_points = shard_points;
        for (const auto& row : rows) {
            const auto& edge = row.net.edges.front();
            double stop = start_time + window(row);
            sweep.points.push_back({row.id,
                                    {edge.r_per_um_text, edge.l_per_um_text, edge.c_per_um_text, row.net.source.rs_text,
                                     base.source.ls_text, row.net.sinks.front().load_text,
                                     number(1e-4 * row.full.b1), number(stop / settings.steps), number(stop)}});
        }
        return sweep;
    };
    // The ladder's window follows the whole network's b1, which no main-path fault can move
    auto ladder_window = [](const TreeRow& row) { return 4 * poles::elmore_delay(row.full.b1, threshold); };
    auto ltra_window = [](const TreeRow& row) {
        return 1.5 * (std::isfinite(row.exact) ? row.exact : poles::elmore_delay(row.coefficients.b1, threshold));
    };
    auto ladder = spice::run(sweep_for("tree-ladder-" + std::to_string(settings.tree_segments),
                                       settings.tree_ladder_template, false, ladder_window, 10),
                             settings.run);
    spice::Outcome ltra;
    if (settings.ltra)
        ltra = spice::run(sweep_for("tree-ltra", settings.tree_ltra_template, true, ltra_window, 1), settings.run);

    judge_against(rows, ladder, settings.ltra ? &ltra : nullptr);
    return rows;
}

namespace {

// Inside, or outside with the worst error measured there
template <class RowType>
std::string domain_cell(const RowType& row) {
    if (row.inside) return "inside";
    char text[64];
    std::snprintf(text, sizeof text, "outside, worst %.1f%% there", 100 * row.outside_error);
    return text;
}

// K = t / tau with the class's own time scale
std::string constant(double delay, double b1, double b2) {
    if (!std::isfinite(delay)) return "n/a";
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", delay / poles::time_scale(b1, b2));
    return text;
}

std::string constant_of(poles::PoleClass pole_class) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", poles::document_constant(pole_class));
    return text;
}

}  // namespace

std::string report(const std::vector<Row>& rows, const std::vector<TreeRow>& trees, const std::string& made_by) {
    std::ostringstream out;
    out << "# Paper cases\n\n";
    out << "The line cases of \"An Analytical Delay Model for RLC Interconnects\" (sections 1 and 3), run as the "
           "document gives them: an ideal step through R_S and L_S into the line, loaded by C_T, timed from the "
           "input's 50% point to the far end's first 90% crossing. The reference is ngspice on a ladder of pi "
           "segments. LTRA is a second reference. KEPT's figure is the exact two-pole core, corrected by the fitted "
           "90% table where the case lies inside the model's domain. Outside it KEPT gives the core's figure, with "
           "the worst error measured outside the domain beside it. Every row is judged, inside or not: KEPT's error "
           "against the ladder is bounded by 5% on overdamped and double-pole rows and 10% on underdamped rows, "
           "relative and with no picosecond floor. K is KEPT's delay over the class's time scale, beside the "
           "document's 2.36, 1.66 and 3.89, which are never pass marks.\n\n";
    out << made_by << "\n\n";

    std::size_t passed = 0;
    for (const auto& row : rows) passed += row.pass;
    for (const auto& row : trees) passed += row.pass;
    out << passed << " of " << rows.size() + trees.size() << " rows pass.\n\n";

    const char* groups[][2] = {{"figure1", "Figure 1"}, {"table1", "Table 1"}, {"table2", "Table 2"},
                               {"double", "Double pole"}};
    for (const auto& group : groups) {
        out << "## " << group[1] << "\n\n";
        out << "| Case | R_S (ohm) | L_S (pH) | C_T (pF) | Class | zeta | Document SPICE (ps) | Ladder (ps) | LTRA (ps) "
               "| Elmore (ps) | Document's form (ps) | Core (ps) | KEPT (ps) | Domain | K, KEPT | K, document | "
               "Document SPICE | LTRA | Elmore | Document's form | Core | KEPT | Bound | Verdict |\n";
        out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
        for (const auto& row : rows) {
            if (row.input.id.rfind(group[0], 0) != 0) continue;
            char zeta[32];
            std::snprintf(zeta, sizeof zeta, "%.3f", row.zeta);
            out << "| " << row.input.id << " | " << number(row.input.line.rs) << " | "
                << number(row.input.line.ls * 1e12) << " | " << number(row.input.line.ct * 1e12) << " | "
                << poles::class_name(row.pole_class) << " | " << zeta << " | " << picoseconds(row.input.document_spice)
                << " | " << picoseconds(row.ladder) << " | " << picoseconds(row.ltra) << " | "
                << picoseconds(row.elmore) << " | " << picoseconds(row.document) << " | " << picoseconds(row.exact)
                << " | " << picoseconds(row.model) << " | " << domain_cell(row) << " | "
                << constant(row.model, row.coefficients.b1, row.coefficients.b2) << " | "
                << constant_of(row.pole_class) << " | " << percent(row.input.document_spice, row.ladder) << " | "
                << percent(row.ltra, row.ladder) << " | " << percent(row.elmore, row.ladder) << " | "
                << percent(row.document, row.ladder) << " | " << percent(row.exact, row.ladder) << " | "
                << percent(row.model, row.ladder) << " | " << static_cast<int>(row.bound * 100) << "% | "
                << (row.pass ? "pass" : "MISS") << " |\n";
        }
        out << "\n";
    }

    if (!trees.empty()) {
        out << "## Table 4\n\n";
        out << "The Figure 5 tree as read in `" << trees.front().net.file << "`, timed to N4 with the row's line on every "
               "edge and its load at all five sinks. KEPT's model is that of the main path with each edge cut into "
               "two pi segments and each off-path subtree lumped. The document's form and Elmore "
               "use its own two L segments an edge. The whole network's column keeps the off-path resistance and "
               "inductance, and shows what lumping costs.\n\n";
        out << "| Case | R (ohm/um) | L (pH/um) | R_S (ohm) | C_T (pF) | Class | zeta | Document SPICE (ps) | Ladder (ps) | "
               "LTRA (ps) | Elmore (ps) | Document's form (ps) | Core (ps) | KEPT (ps) | Whole network (ps) | Domain | "
               "Document SPICE | LTRA | Elmore | Document's form | Core | KEPT | Whole network | Bound | Verdict |\n";
        out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
        for (const auto& row : trees) {
            char zeta[32];
            std::snprintf(zeta, sizeof zeta, "%.3f", row.zeta);
            const auto& edge = row.net.edges.front();
            out << "| " << row.id << " | " << number(edge.r / (edge.length * 1e6)) << " | "
                << number(edge.l / (edge.length * 1e6) * 1e12) << " | " << number(row.net.source.rs) << " | "
                << number(row.net.sinks.front().load * 1e12) << " | " << poles::class_name(row.pole_class) << " | "
                << zeta << " | " << picoseconds(row.document_spice) << " | " << picoseconds(row.ladder) << " | "
                << picoseconds(row.ltra) << " | " << picoseconds(row.elmore) << " | " << picoseconds(row.document)
                << " | " << picoseconds(row.exact) << " | " << picoseconds(row.model) << " | "
                << picoseconds(row.full_exact) << " | " << domain_cell(row) << " | "
                << percent(row.document_spice, row.ladder) << " | " << percent(row.ltra, row.ladder) << " | "
                << percent(row.elmore, row.ladder) << " | " << percent(row.document, row.ladder) << " | "
                << percent(row.exact, row.ladder) << " | " << percent(row.model, row.ladder) << " | "
                << percent(row.full_exact, row.ladder) << " | " << static_cast<int>(row.bound * 100) << "% | "
                << (row.pass ? "pass" : "MISS") << " |\n";
        }
        out << "\n";
        double worst_elmore = 0, worst_spice = 0;
        std::string elmore_case, spice_case;
        for (const auto& row : trees) {
            double elmore_gap = std::abs(row.elmore - row.document_elmore) / row.document_elmore;
            double spice_gap = std::abs(row.document_spice - row.ladder) / row.ladder;
            if (elmore_gap > worst_elmore) worst_elmore = elmore_gap, elmore_case = row.id;
            if (spice_gap > worst_spice) worst_spice = spice_gap, spice_case = row.id;
        }
        char text[400];
        std::snprintf(text, sizeof text,
                      "With this reading of Figure 5, the Elmore delay on the document's two-L path lies at most "
                      "%.1f%% from the document's Elmore column (%s), and the ladder at most %.1f%% from its SPICE "
                      "column (%s).\n\n",
                      100 * worst_elmore, elmore_case.c_str(), 100 * worst_spice, spice_case.c_str());
        out << text;
    }

    out << "## Notes\n\n";
    out << "A note marks every row whose document SPICE value lies more than 5% from the ladder, and every row whose "
           "printed model value lies more than 1% from the document's own form as KEPT evaluates it.\n\n";
    bool any = false;
    for (const auto& row : rows) {
        std::string text = row.input.note;
        auto add = [&text](const std::string& more) { text += (text.empty() ? "" : "; ") + more; };
        if (std::isfinite(row.input.document_spice) && std::isfinite(row.ladder) &&
            std::abs(row.input.document_spice - row.ladder) > 0.05 * row.ladder)
            add("the document's SPICE value " + picoseconds(row.input.document_spice) + " ps is " +
                percent(row.input.document_spice, row.ladder) + " from the ladder's " + picoseconds(row.ladder) +
                " ps, and LTRA gives " + picoseconds(row.ltra) + " ps");
        if (std::isfinite(row.input.document_model) && std::isfinite(row.document) &&
            std::abs(row.input.document_model - row.document) > 0.01 * row.document)
            add("the document prints " + picoseconds(row.input.document_model) + " ps for its model, and its form gives " +
                picoseconds(row.document) + " ps");
        if (!row.failure.empty()) add(row.failure);
        if (text.empty()) continue;
        out << "- " << row.input.id << ": " << text << "\n";
        any = true;
    }
    if (!any) out << "None.\n";
    return out.str();
}

}  // namespace kept::paper
