// kept command line
#include "characterize/characterize.hpp"
#include "common/files.hpp"
#include "common/strings.hpp"
#include "fit/fitting.hpp"
#include "fit/grid.hpp"
#include "fit/report.hpp"
#include "kit/corner.hpp"
#include "kit/paths.hpp"
#include "spice/cell_net.hpp"
#include "liberty/header.hpp"
#include "check/compare.hpp"
#include "check/dcalc.hpp"
#include "check/paths.hpp"
#include "check/nets.hpp"
#include "check/pending.hpp"
#include "design/design.hpp"
#include "design/timing.hpp"
#include "design/views.hpp"
#include "stage/drive_file.hpp"
#include "stage/driven.hpp"
#include "stage/evaluate.hpp"
#include "stage/pi_load.hpp"
#include "liberty/parser.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "moments/line.hpp"
#include "moments/tree.hpp"
#include "net/netfile.hpp"
#include "net/sinks.hpp"
#include "net/units.hpp"
#include "paper/paper.hpp"
#include "poles/net_figures.hpp"
#include "poles/poles.hpp"

#include <boost/program_options.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <chrono>
#include <ctime>
#include <optional>
#include <set>
#include <algorithm>
#include <cctype>
#include <map>
#include <cmath>
#include <sstream>
#include <string>
#include <thread>
#include <tuple>
#include <vector>

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace kept::app {
extern const char* const default_models;
}

namespace {

using kept::app::default_models;

const char* const usage =
    "usage: kept COMMAND [options]\n"
    "\n"
    "commands:\n"
    "  bench          time per net of KEPT's figures for a line and a tree of growing size\n"
    "  characterize   simulate cells in ngspice and write KEPT's Liberty\n"
    "  check nets     run driven nets at transistor level and judge KEPT's stage and wire against them\n"
    "  check pending  read signoff/pending and fail on a row that names an accuracy gate\n"
    "  check sdf      hold an SDF's figures of a design net to its transistor-level run\n"
    "  check dcalc    set OpenSTA's delay calculators beside KEPT and ngspice on driven nets\n"
    "  check paths    time a design's paths in OpenSTA on KEPT's SDF and at transistor level, and judge them\n"
    "  compare        largest relative table difference between two KEPT libraries\n"
    "  design FILE    time a design's stages and wires, check its design rules, and write its SDF and Verilog\n"
    "  check fit      run the grid and the draw, refit, and judge the committed delay tables\n"
    "  fit            run the grid and the draw and fit the delay tables (--write to replace them)\n"
    "  line           b1, b2, pole class and delays of one line\n"
    "  net FILE       b1, b2, pole class and delays of every sink of a net file, and its worst sink\n"
    "  paper          run the reference document's line and tree cases against ngspice\n"
    "  stage          stage delay and pin transition of a driver cell into a pi load or a net, with two baselines\n"
    "\n"
    "kept COMMAND --help lists the options of a command.\n";

// Parse a command's options; true when the user asked for --help, which is then printed
bool parse_options(const std::vector<std::string>& arguments, const po::options_description& options,
                   po::variables_map& values, const po::positional_options_description* positional = nullptr) {
    auto parser = po::command_line_parser(arguments).options(options);
    if (positional) parser.positional(*positional);
    po::store(parser.run(), values);
    po::notify(values);
    if (!values.count("help")) return false;
    std::cout << options;
    return true;
}

std::vector<std::string> split_list(const std::string& text) {
    std::vector<std::string> items;
    std::string item;
    std::istringstream in(text);
    while (std::getline(in, item, ','))
        if (!item.empty()) items.push_back(item);
    return items;
}

int characterize(const std::vector<std::string>& arguments) {
    kept::characterize::Settings settings;
    std::string cells = "inv_1,nor2_2,a22o_1,mux2_4,clkbuf_4,buf_8";
    std::string output, pending, drive_output;
    const char* pdk_root = std::getenv("PDK_ROOT");
    po::options_description options("kept characterize");
    options.add_options()
        ("help", "list the options")
        ("corner", po::value(&settings.corner)->default_value(settings.corner), "kit corner")
        ("cells", po::value(&cells)->default_value(cells), "cells, comma separated")
        ("jobs,j", po::value(&settings.run.jobs)->default_value(0), "ngspice workers (0: one a core)")
        ("steps", po::value(&settings.steps)->default_value(settings.steps), "transient steps a point")
        ("build", po::value(&settings.run.build_dir)->default_value("build"), "build folder")
        ("template", po::value(&settings.deck_template)->default_value(settings.deck_template), "deck template")
        ("out", po::value(&output), "Liberty file (default build/lib/kept_hd__CORNER.lib)")
        ("grids-from", po::value(&settings.grids_from), "simulate the index values of this KEPT library, adding none")
        ("no-drive", "leave out the driver current tables")
        ("drive-out", po::value(&drive_output), "driver current tables (default build/drive/kept_hd__CORNER.drive)")
        ("drive-steps", po::value(&settings.drive_steps)->default_value(settings.drive_steps),
         "transient steps a drive run, from its convergence run")
        ("pending", po::value(&pending), "list of open items that must name every edge that misses between points")
        ("no-cache", "simulate every shard again");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    if (!pdk_root) throw std::runtime_error("PDK_ROOT is not set");
    settings.pdk_root = pdk_root;
    settings.cells = split_list(cells);
    settings.run.use_cache = !values.count("no-cache");
    static std::mutex progress_lock;
    settings.run.progress = [](const std::string& line) {
        std::lock_guard<std::mutex> guard(progress_lock);
        std::cout << line << std::endl;
    };
    if (output.empty()) output = settings.run.build_dir + "/lib/kept_hd__" + settings.corner + ".lib";
    if (drive_output.empty()) drive_output = settings.run.build_dir + "/drive/kept_hd__" + settings.corner + ".drive";
    settings.drive = !values.count("no-drive");

    auto report = kept::characterize::run(settings);
    std::cout << "\ncharacterisation at " << settings.corner << "\n";
    std::printf("%-26s %-6s %8s %10s %12s %18s %22s\n", "cell", "state", "points", "simulated", "ngspice time",
                "max_capacitance", "transition there");
    bool all_ok = true;
    for (const auto& cell : report.cells) {
        std::printf("%-26s %-6s %8zu %10zu %10.1f s %15.1f fF %19.1f ps\n", cell.cell.c_str(),
                    cell.ok ? "ok" : "FAILED", cell.points, cell.simulated, cell.ngspice_seconds,
                    cell.max_capacitance * 1e15, cell.corner_transition * 1e12);
        for (const auto& failure : cell.failures) std::printf("    failed point: %s\n", failure.c_str());
        all_ok = all_ok && cell.ok;
    }
    std::printf("ngspice points: %zu (%zu simulated now, %zu from the cache), %.1f s of ngspice in %.1f s on %d workers\n",
                report.points, report.simulated, report.points - report.simulated, report.ngspice_seconds, report.seconds,
                settings.run.jobs > 0 ? settings.run.jobs : static_cast<int>(std::thread::hardware_concurrency()));

    // Print what the refinement and the finer steps cost
    std::cout << "\nindex points added where a cell's centre misses " << 100 * settings.rule.split_share
              << "% of the bound, at most " << settings.rule.splits << " times"
              << (settings.grids_from.empty() ? "" : " (none: the grids come from " + settings.grids_from + ")") << "\n";
    std::printf("%-26s %8s %12s %10s %12s %12s %10s %12s   %s\n", "cell", "centres", "transitions", "loads",
                "grid points", "ngspice time", "finer", "ngspice time", "worst centre");
    std::size_t centres = 0, added = 0, fine = 0;
    double refine_seconds = 0, fine_seconds = 0;
    std::vector<kept::check::Verdict> verdicts;
    for (const auto& cell : report.cells) {
        const auto& refinement = cell.refinement;
        std::string worst = "none";
        const kept::characterize::EdgeVerdict* worst_edge = nullptr;
        for (const auto& verdict : cell.verdicts) {
            verdicts.push_back({verdict.id, verdict.pass});
            if (!worst_edge || verdict.worst.share > worst_edge->worst.share) worst_edge = &verdict;
        }
        if (worst_edge) worst = worst_edge->id + " " + kept::characterize::check_text(worst_edge->worst);
        std::printf("%-26s %8zu %12zu %10zu %12zu %10.1f s %10zu %10.1f s   %s\n", cell.cell.c_str(), refinement.centres,
                    refinement.added_transitions, refinement.added_loads, refinement.added_points,
                    cell.refinement_seconds, cell.fine_points, cell.fine_seconds, worst.c_str());
        centres += refinement.centres;
        added += refinement.added_points;
        fine += cell.fine_points;
        refine_seconds += cell.refinement_seconds;
        fine_seconds += cell.fine_seconds;
        for (const auto& verdict : cell.verdicts)
            if (!verdict.pass)
                std::printf("    left out: %s, %s\n", verdict.id.c_str(),
                            kept::characterize::check_text(verdict.worst).c_str());
    }
    std::printf("refinement: %zu centres and %zu added grid points in %.1f s of ngspice; "
                "%zu points run again with a finer step in %.1f s\n",
                centres, added, refine_seconds, fine, fine_seconds);

    // Print what the driver current tables cost
    if (settings.drive) {
        std::cout << "\ndriver current tables: one transient for each kept group, output edge and index transition\n";
        std::printf("%-26s %12s %14s %12s %16s %12s   %s\n", "cell", "transients", "ngspice time", "wall time",
                    "C_out runs time", "C_out fit", "fitted C_out over the small-signal value");
        std::size_t runs = 0;
        double drive_seconds = 0, capacitance_seconds = 0, began = 0, ended = 0;
        for (const auto& cell : report.cells) {
            std::string ratios;
            for (const auto& table : cell.drive) {
                char text[48];
                std::snprintf(text, sizeof text, "%s%s %s %.2f", ratios.empty() ? "" : ", ", table.related_pin.c_str(),
                              table.output_rises ? "rise" : "fall", table.c_out / table.c_out_ac);
                ratios += text;
            }
            std::printf("%-26s %12zu %12.1f s %10.1f s %14.1f s %10.1f s   %s\n", cell.cell.c_str(), cell.drive_runs,
                        cell.drive_seconds, cell.drive_ended - cell.drive_began, cell.capacitance_seconds,
                        cell.calibration_seconds, ratios.c_str());
            if (began == 0 || cell.drive_began < began) began = cell.drive_began;
            ended = std::max(ended, cell.drive_ended);
            runs += cell.drive_runs;
            drive_seconds += cell.drive_seconds;
            capacitance_seconds += cell.capacitance_seconds;
        }
        std::printf("driver current tables: %zu transients of %zu loads in %.1f s of ngspice, from the first drive sweep's "
                    "start to the last one's end %.1f s, output capacitance in %.1f s\n",
                    runs, (settings.load_points - 1) * settings.drive_loads_between + 1, drive_seconds, ended - began,
                    capacitance_seconds);
    }

    // Leave failed cells out of the library, and fail the command
    kept::files::write_atomically(output, kept::liberty::write(report.library));
    std::cout << "wrote " << output << " with " << report.library.cells.size() << " cells" << std::endl;
    if (settings.drive) {
        kept::files::write_atomically(drive_output, kept::stage::write_drive(report.drive, report.library.comments));
        std::cout << "wrote " << drive_output << " with " << report.drive.size() << " tables" << std::endl;
    }

    // Hold every edge that misses to the pending list, and every listed edge to a miss
    if (!pending.empty()) {
        auto rows = kept::check::read_pending(kept::files::read_text(pending), pending);
        auto messages = kept::check::unlisted_misses(verdicts, rows, "kept:arc:", pending);
        for (const auto& message : messages) std::cout << "pending: " << message << "\n";
        if (!messages.empty()) all_ok = false;
    }
    return all_ok ? 0 : 1;
}

int check_pending(const std::vector<std::string>& arguments) {
    std::string path = arguments.empty() ? "signoff/pending" : arguments.front();
    if (!fs::exists(path)) throw std::runtime_error(path + " is missing");
    auto rows = kept::check::read_pending(kept::files::read_text(path), path);
    auto messages = kept::check::gate_rows(rows, path);
    for (const auto& message : messages) std::cerr << message << "\n";
    std::cout << path << ": " << rows.size() << " rows, " << messages.size() << " name an accuracy gate" << std::endl;
    return messages.empty() ? 0 : 1;
}

int compare(const std::vector<std::string>& arguments) {
    std::vector<std::string> files;
    double bound = -1;
    std::string drive_files, net_files;
    po::options_description options("kept compare REFERENCE.lib OTHER.lib");
    options.add_options()
        ("help", "list the options")
        ("bound", po::value(&bound), "fail when a difference exceeds this percentage")
        ("drive", po::value(&drive_files), "also compare two driver current table files, REFERENCE,OTHER")
        ("nets", po::value(&net_files), "compare the ngspice figures of two kept check nets runs instead, "
                                        "REFERENCE,OTHER figures.csv")
        ("files", po::value(&files), "the two libraries");
    po::positional_options_description positional;
    positional.add("files", 2);
    po::variables_map values;
    if (parse_options(arguments, options, values, &positional)) return 0;
    if (!net_files.empty()) {
        auto names = split_list(net_files);
        if (names.size() != 2 || !files.empty()) throw std::runtime_error("--nets needs two figure files and no library");
        auto reference = kept::check::read_net_figures(kept::files::read_text(names[0]), names[0]);
        auto other = kept::check::read_net_figures(kept::files::read_text(names[1]), names[1]);
        bool within = true;
        std::printf("%zu figures compared, %s against %s\n", reference.size(), names[1].c_str(), names[0].c_str());
        for (const auto& [kind, worst] : kept::check::compare_net_figures(reference, other)) {
            std::printf("largest %s difference: %.4f%% at %s (%.6g ps against %.6g ps)\n", kind.c_str(),
                        100 * worst.relative, worst.where.c_str(), worst.value * 1e12, worst.reference * 1e12);
            within = within && 100 * worst.relative < bound;
        }
        if (bound < 0) return 0;
        std::printf("%s: every figure moved by less than %g%%\n", within ? "PASS" : "FAIL", bound);
        return within ? 0 : 1;
    }
    if (files.size() != 2) throw std::runtime_error("compare needs two Liberty files");
    bool drive_within = true;
    if (!drive_files.empty()) {
        auto names = split_list(drive_files);
        if (names.size() != 2) throw std::runtime_error("--drive needs two files, REFERENCE,OTHER");
        auto header = kept::liberty::read_library_file(files[0]).header;
        auto drive = kept::check::compare_drive(
            kept::stage::read_drive(kept::files::read_text(names[0]), names[0]),
            kept::stage::read_drive(kept::files::read_text(names[1]), names[1]),
            kept::stage::output_levels(header, true), kept::stage::output_levels(header, false));
        std::printf("%zu drive curves compared, %s against %s\n", drive.curves, names[1].c_str(), names[0].c_str());
        for (const auto& [kind, worst] : {std::pair{"delay", drive.delay}, std::pair{"transition", drive.transition},
                                          std::pair{"C_out", drive.c_out}})
            std::printf("largest drive %s difference: %.4f%% at %s (%.6g against %.6g)\n", kind, 100 * worst.relative,
                        worst.where.c_str(), worst.value, worst.reference);
        std::printf("largest absolute drive difference: %.4g ps in a delay, %.4g ps in a transition\n",
                    drive.delay_absolute * 1e12, drive.transition_absolute * 1e12);
        drive_within = 100 * drive.delay.relative < bound && 100 * drive.transition.relative < bound &&
                       100 * drive.c_out.relative < bound;
    }
    auto reference = kept::liberty::read_library_file(files[0]);
    auto other = kept::liberty::read_library_file(files[1]);
    auto result = kept::check::compare(reference, other);
    auto line = [](const char* kind, const kept::check::Difference& worst) {
        std::printf("largest %s difference: %.4f%% at %s (%.6g ns against %.6g ns)\n", kind, 100 * worst.relative,
                    worst.where.c_str(), worst.value * 1e9, worst.reference * 1e9);
    };
    std::printf("%zu entries compared, %s against %s\n", result.entries, files[1].c_str(), files[0].c_str());
    line("delay", result.delay);
    line("transition", result.transition);
    if (bound < 0) return 0;
    bool within = 100 * result.delay.relative < bound && 100 * result.transition.relative < bound && drive_within;
    std::printf("%s: every entry moved by less than %g%%\n", within ? "PASS" : "FAIL", bound);
    return within ? 0 : 1;
}

// The library's thresholds for the corner, read from the kit's Liberty header
kept::poles::Levels kit_levels(const std::string& corner_name) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root) throw std::runtime_error("PDK_ROOT is not set");
    auto kit = kept::kit::locate(pdk_root);
    auto corner = kept::kit::parse_corner(corner_name);
    return kept::poles::levels_from(kept::liberty::read_kit_header(kit.liberty(corner)));
}

// KEPT's figure with its place against the domain, as one line of text
std::string figure_text(const kept::poles::Figure& figure, const std::string& unit) {
    std::string text = kept::units::format(figure.value, unit);
    if (figure.domain.inside) return text + ", inside the domain";
    char worst[80];
    std::snprintf(worst, sizeof worst, "; worst error measured outside it %.1f%%", 100 * figure.outside_error);
    return text + ", the core's figure outside the domain (" + figure.domain.reason + ")" + worst;
}

int line(const std::vector<std::string>& arguments) {
    std::map<std::string, std::string> text;
    double level = 0.5;
    std::string transition_text = "0", models = default_models, corner = "tt_025C_1v80";
    po::options_description options("kept line (every value takes SI prefixes and an optional unit word)");
    options.add_options()
        ("help", "list the options")
        ("length", po::value(&text["length"]), "line length, e.g. 400um")
        ("r", po::value(&text["r"]), "resistance per length, e.g. 0.075ohm/um")
        ("l", po::value(&text["l"]), "inductance per length, e.g. 0.123pH/um")
        ("c", po::value(&text["c"]), "capacitance per length, e.g. 8.8fF/um")
        ("rs", po::value(&text["rs"]), "source resistance, e.g. 10ohm")
        ("ls", po::value(&text["ls"]), "source inductance, e.g. 0pH")
        ("ct", po::value(&text["ct"]), "load capacitance, e.g. 2pF")
        ("threshold", po::value(&level)->default_value(level), "output threshold as a fraction of the swing")
        ("ramp", po::value(&transition_text)->default_value(transition_text), "full ramp time of the input (0: a step)")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables")
        ("corner", po::value(&corner)->default_value(corner), "kit corner whose thresholds the tables use");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    for (const char* field : {"length", "r", "l", "c", "rs", "ls", "ct"})
        if (!values.count(field)) throw std::runtime_error("field " + std::string(field) + ": no value given");
    if (!(level > 0 && level < 1)) throw std::runtime_error("field threshold: must lie between 0 and 1");

    using kept::units::parse;
    double length = parse(text["length"], "m", "length").si;
    if (!(length > 0)) throw std::runtime_error("field length: must be positive");
    kept::moments::Line input;
    input.r = parse(text["r"], "ohm", "r", true).si * length;
    input.l = parse(text["l"], "H", "l", true).si * length;
    input.c = parse(text["c"], "F", "c", true).si * length;
    input.rs = parse(text["rs"], "ohm", "rs").si;
    input.ls = parse(text["ls"], "H", "ls").si;
    input.ct = parse(text["ct"], "F", "ct").si;
    double ramp = parse(transition_text, "s", "ramp").si;
    for (auto [name, value] : {std::pair{"r", input.r}, {"l", input.l}, {"c", input.c}, {"rs", input.rs},
                               {"ls", input.ls}, {"ct", input.ct}, {"ramp", ramp}})
        if (value < 0) throw std::runtime_error("field " + std::string(name) + ": must not be negative");

    auto k = kept::moments::line_coefficients(input);
    auto pole_class = kept::poles::classify(k.b1, k.b2);
    using kept::units::format;
    std::printf("R = %s, L = %s, C = %s, R_S = %s, L_S = %s, C_T = %s\n", format(input.r, "ohm").c_str(),
                format(input.l, "H").c_str(), format(input.c, "F").c_str(), format(input.rs, "ohm").c_str(),
                format(input.ls, "H").c_str(), format(input.ct, "F").c_str());
    std::printf("b1 = %s\nb2 = %.6g s^2\nM1 = %s\nM2 = %.6g s^2\n", format(k.b1, "s").c_str(), k.b2,
                format(k.m1(), "s").c_str(), k.m2());
    std::printf("zeta = %.6g, %s poles\n", kept::poles::damping(k.b1, k.b2),
                kept::poles::class_name(pole_class).c_str());
    std::printf("input: %s, output threshold %.3g\n", ramp > 0 ? ("ramp of " + format(ramp, "s")).c_str() : "step",
                level);
    auto levels = kit_levels(corner);
    auto model = kept::poles::DelayModel::load(models);
    auto path = kept::poles::line_path(input);
    double transition = ramp * (levels.high - levels.low) / levels.derate;
    double core = kept::poles::exact_delay(k.b1, k.b2, ramp, levels.input, level);
    std::printf("exact two-pole delay  %s\n", format(core, "s").c_str());
    auto output = kept::poles::output_at(level, levels);
    if (output) {
        auto figure = model.figure(*output, path, transition, levels);
        std::printf("KEPT delay            %s\n", figure_text(figure, "s").c_str());
        double constant = figure.value / kept::poles::time_scale(k.b1, k.b2);
        if (ramp == 0 && level == 0.9)
            std::printf("K                     %.4g, the document's %.3g for %s poles\n", constant,
                        kept::poles::document_constant(pole_class), kept::poles::class_name(pole_class).c_str());
        else
            std::printf("K                     %.4g (the document gives K for a step at 90%% only)\n", constant);
    } else {
        std::printf("KEPT delay            n/a, KEPT has tables at the library's delay threshold and at 90%% only\n");
    }
    auto slew = model.figure(kept::poles::Output::transition, path, transition, levels);
    std::printf("KEPT transition       %s\n", figure_text(slew, "s").c_str());
    if (ramp == 0) {
        try {
            std::printf("document's form       %s\n", format(kept::poles::document_delay(k.b1, k.b2, level), "s").c_str());
        } catch (const std::invalid_argument& error) {
            std::printf("document's form       n/a (%s)\n", error.what());
        }
        std::printf("Elmore                %s\n", format(kept::poles::elmore_delay(k.b1, level), "s").c_str());
        if (level == 0.9)
            std::printf("Sakurai               %s\n",
                        format(kept::poles::sakurai_delay_90(input.r, input.c, input.rs, input.ct), "s").c_str());
        else
            std::printf("Sakurai               n/a (the document gives it at 90%% only)\n");
    } else {
        std::printf("document's form, Elmore and Sakurai are step forms and are not given for a ramp\n");
    }
    return 0;
}

std::string git_commit() {
    FILE* pipe = ::popen("git rev-parse --short HEAD 2>/dev/null && git status --porcelain 2>/dev/null | head -n 1", "r");
    if (!pipe) return "unknown";
    char buffer[256];
    std::string commit, dirty;
    if (std::fgets(buffer, sizeof buffer, pipe)) commit = buffer;
    if (std::fgets(buffer, sizeof buffer, pipe)) dirty = buffer;
    ::pclose(pipe);
    while (!commit.empty() && std::isspace(static_cast<unsigned char>(commit.back()))) commit.pop_back();
    if (commit.empty()) return "unknown";
    return commit + (dirty.empty() ? "" : " with uncommitted changes");
}

// The larger of a cell input's rise and fall capacitance in KEPT's Liberty
double pin_load(const kept::liberty::Library& library, const std::string& path, const std::string& cell,
                const std::string& pin) {
    for (const auto& item : library.cells) {
        if (item.name != kept::kit::full_name(cell)) continue;
        for (const auto& candidate : item.pins)
            if (candidate.name == pin && candidate.direction == "input")
                return std::max(candidate.rise_capacitance, candidate.fall_capacitance);
        throw std::runtime_error("cell " + cell + " has no input pin " + pin + " in " + path);
    }
    throw std::runtime_error("cell " + cell + " is not in " + path);
}

// A driven net: the stage with both baselines, then every sink's wire, arrival and transition
int driven_net(const kept::net::Net& net, const std::string& file, const kept::liberty::Library& library,
               const std::string& drive_path, const std::string& models, int segments) {
    auto tables = kept::stage::read_drive(kept::files::read_text(drive_path), drive_path);
    auto delay_model = kept::poles::DelayModel::load(models);
    auto result = kept::stage::evaluate_net(library, tables, delay_model, net, segments);

    // Build the whole text first, so that an error leaves no part of it
    using kept::units::format;
    auto si = [](double value, const char* unit) { return format(value, unit); };
    const auto& driver = *net.driver;
    const auto& stage = result.stage;
    const auto& load = result.load;
    std::ostringstream out;
    char text[400];
    std::snprintf(text, sizeof text, "net %s from %s: driver %s %s%s, input %s at %s, output %s; %zu edges, %zu sinks, "
                  "pi segments (%d an edge)\n", net.name.c_str(), file.c_str(), driver.cell.c_str(), driver.pin.c_str(),
                  driver.when.empty() ? "" : (" when " + driver.when).c_str(), driver.input_rises ? "rise" : "fall",
                  si(driver.transition, "s").c_str(), stage.output_rises ? "rise" : "fall", net.edges.size(),
                  net.sinks.size(), segments);
    out << text;
    out << "pi load: C1 " << si(load.c1, "F") << ", R " << si(load.r, "ohm") << ", C2 " << si(load.c2, "F") << " (total "
        << si(load.c1 + load.c2, "F") << "); C_out " << si(stage.c_out, "F") << "\n";
    std::snprintf(text, sizeof text, "%-22s %12s %15s %15s\n", "stage", "delay", "pin transition", "load looked up");
    out << text;
    std::snprintf(text, sizeof text, "%-22s %12s %15s %15s\n", "current source", si(stage.model.delay, "s").c_str(),
                  si(stage.model.transition, "s").c_str(), "");
    out << text;
    std::snprintf(text, sizeof text, "%-22s %12s %15s %15s\n", "total capacitance", si(stage.lumped.delay, "s").c_str(),
                  si(stage.lumped.transition, "s").c_str(), si(stage.lumped.capacitance, "F").c_str());
    out << text;
    std::snprintf(text, sizeof text, "%-22s %12s %15s %15s\n", "effective capacitance",
                  si(stage.effective.delay, "s").c_str(), si(stage.effective.transition, "s").c_str(),
                  si(stage.effective.capacitance, "F").c_str());
    out << text;

    // One row a sink: KEPT's wire, then each baseline's
    std::snprintf(text, sizeof text, "%-8s %12s %14s %8s %-8s %12s %12s %12s %-8s %12s %12s %12s %12s %12s %12s\n",
                  "sink", "b1", "b2 (s^2)", "zeta", "class", "wire", "arrival", "transition", "domain", "total: wire",
                  "arrival", "transition", "eff.: wire", "arrival", "transition");
    out << text;
    std::vector<std::string> notes;
    for (const auto& sink : result.sinks) {
        double b1 = sink.path.b1, b2 = sink.path.b2;
        bool inside = sink.delay_domain.inside && sink.transition_domain.inside;
        std::snprintf(text, sizeof text, "%-8s %12s %14.6g %8.4f %-8s %12s %12s %12s %-8s %12s %12s %12s %12s %12s %12s\n",
                      sink.node.c_str(), si(b1, "s").c_str(), b2, kept::poles::damping(b1, b2),
                      kept::poles::class_name(kept::poles::classify(b1, b2)).c_str(), si(sink.wire_delay, "s").c_str(),
                      si(sink.arrival, "s").c_str(), si(sink.transition, "s").c_str(), inside ? "inside" : "outside",
                      si(sink.lumped.wire_delay, "s").c_str(), si(sink.lumped.arrival, "s").c_str(),
                      si(sink.lumped.transition, "s").c_str(), si(sink.effective.wire_delay, "s").c_str(),
                      si(sink.effective.arrival, "s").c_str(), si(sink.effective.transition, "s").c_str());
        out << text;
        if (!sink.delay_domain.inside) notes.push_back(sink.node + ": delay outside the domain, " + sink.delay_domain.reason);
        if (!sink.transition_domain.inside)
            notes.push_back(sink.node + ": transition outside the domain, " + sink.transition_domain.reason);
    }
    const auto& worst = result.sinks[result.worst];
    out << "worst sink: " << worst.node << ", arrival " << si(worst.arrival, "s") << "\n";
    for (const auto& note : notes) out << note << "\n";
    out << "the wire is the pin waveform through each sink's two-pole response at R_S = 0; the domain is the delay "
           "tables' with the pin transition as the ramp; each baseline drives the wire with its own transition as a "
           "ramp through the delay tables\n";
    std::cout << out.str() << std::flush;
    return 0;
}

int net_command(const std::vector<std::string>& arguments) {
    std::string file, model_name = "pi", liberty_path = "build/lib/kept_hd__tt_025C_1v80.lib";
    std::string drive_path = "build/drive/kept_hd__tt_025C_1v80.drive";
    std::string models = default_models, corner = "tt_025C_1v80";
    int segments = 2;
    double level = 0.5;
    po::options_description options("kept net FILE");
    options.add_options()
        ("help", "list the options")
        ("segments", po::value(&segments), "segments an edge (2 for a net with a source, 32 for a driven net)")
        ("model", po::value(&model_name)->default_value(model_name), "segment model: L, T or pi")
        ("threshold", po::value(&level)->default_value(level), "output threshold as a fraction of the swing")
        ("liberty", po::value(&liberty_path)->default_value(liberty_path), "KEPT's Liberty, for drivers and pin loads")
        ("drive", po::value(&drive_path)->default_value(drive_path), "KEPT's driver current tables, for a driven net")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables")
        ("corner", po::value(&corner)->default_value(corner), "kit corner whose thresholds the tables use")
        ("file", po::value(&file), "the net file");
    po::positional_options_description positional;
    positional.add("file", 1);
    po::variables_map values;
    if (parse_options(arguments, options, values, &positional)) return 0;
    if (file.empty()) throw std::runtime_error("net needs a net file");
    if (!(level > 0 && level < 1)) throw std::runtime_error("field threshold: must lie between 0 and 1");
    auto model = kept::moments::parse_segment(model_name);

    // Drivers and pin loads come from KEPT's own Liberty, read only when the net names a cell
    std::optional<kept::liberty::Library> library;
    auto cells_of = [&]() {
        if (!library) library = kept::liberty::read_library_file(liberty_path);
        return kept::stage::library_cells(*library);
    };
    kept::net::CellLookup cells;
    cells.pin_capacitance = [&](const std::string& cell, const std::string& pin, std::optional<bool> rising) {
        return cells_of().pin_capacitance(cell, pin, rising);
    };
    cells.output_rises = [&](kept::net::Driver& driver) { return cells_of().output_rises(driver); };
    auto net = kept::net::read_net(file, cells);
    if (net.driver) {
        if (model_name != "pi") throw std::runtime_error("a driven net is cut into pi segments, not " + model_name);
        if (!values["threshold"].defaulted())
            throw std::runtime_error("a driven net is timed at the library's thresholds; --threshold does not apply");
        return driven_net(net, file, *library, drive_path, models, values.count("segments") ? segments : 32);
    }
    double ramp = net.source.ramp;
    auto levels = kit_levels(corner);
    auto delay_model = kept::poles::DelayModel::load(models);

    // Every sink's row first, so that an error leaves no partial table
    auto figures = kept::poles::net_figures(net, model, segments, level, delay_model, levels);
    using kept::units::format;
    std::vector<double> delays;
    std::vector<std::string> rows, notes;
    char text[400];
    for (std::size_t index = 0; index < figures.size(); ++index) {
        const auto& sink = net.sinks[index];
        const auto& figure = figures[index];
        double b1 = figure.path.b1, b2 = figure.path.b2;
        auto pole_class = kept::poles::classify(b1, b2);
        double delay = figure.core;
        std::string domain = "n/a";
        if (figure.delay) {
            delay = figure.delay->value;
            domain = figure.delay->domain.inside ? "inside" : "outside";
            if (!figure.delay->domain.inside) {
                std::snprintf(text, sizeof text, "%s: delay outside the domain, %s; the core's figure, worst error "
                              "measured outside %.1f%%", sink.node.c_str(), figure.delay->domain.reason.c_str(),
                              100 * figure.delay->outside_error);
                notes.push_back(text);
            }
        }
        const auto& slew = figure.transition;
        if (!slew.domain.inside) {
            std::snprintf(text, sizeof text, "%s: transition outside the domain, %s; worst error measured outside %.1f%%",
                          sink.node.c_str(), slew.domain.reason.c_str(), 100 * slew.outside_error);
            notes.push_back(text);
        }
        std::string document = "n/a";
        if (ramp == 0) {
            try {
                document = format(kept::poles::document_delay(b1, b2, level), "s");
            } catch (const std::invalid_argument&) {
            }
        }
        std::string elmore = ramp == 0 ? format(kept::poles::elmore_delay(b1, level), "s") : "n/a";
        std::snprintf(text, sizeof text, "%-8s %12s %14.6g %8.4f %-8s %12s %-8s %12s %12s %12s %12s", sink.node.c_str(),
                      format(b1, "s").c_str(), b2, kept::poles::damping(b1, b2),
                      kept::poles::class_name(pole_class).c_str(), format(delay, "s").c_str(), domain.c_str(),
                      format(slew.value, "s").c_str(), format(figure.core, "s").c_str(), document.c_str(),
                      elmore.c_str());
        std::string row = text;
        if (figure.whole.b2 > 0) {
            std::snprintf(text, sizeof text, " %12s %+8.2f%%", format(figure.whole_delay, "s").c_str(),
                          100 * (figure.core - figure.whole_delay) / figure.whole_delay);
        } else {
            std::snprintf(text, sizeof text, " %12s %9s", "b2 <= 0", "none");
            char note[240];
            std::snprintf(note, sizeof note, "%s: whole-network b2 = %.6g s^2 is not positive, because the sink's "
                          "transfer function has zeros, so there is no whole-net delay or lumping error; KEPT's "
                          "figures use the main path", sink.node.c_str(), figure.whole.b2);
            notes.push_back(note);
        }
        rows.push_back(row + text);
        delays.push_back(delay);
    }
    auto worst = kept::net::worst_sink(delays);

    // Print the table in one piece
    std::ostringstream out;
    std::snprintf(text, sizeof text, "net %s from %s: %zu edges, %zu sinks, %s segments (%d an edge), %s input, "
                  "threshold %.3g\n", net.name.c_str(), file.c_str(), net.edges.size(), net.sinks.size(),
                  model_name.c_str(), segments, ramp > 0 ? ("a ramp of " + format(ramp, "s")).c_str() : "a step", level);
    out << text;
    std::snprintf(text, sizeof text, "%-8s %12s %14s %8s %-8s %12s %-8s %12s %12s %12s %12s %12s %9s\n", "sink", "b1",
                  "b2 (s^2)", "zeta", "class", "KEPT", "domain", "transition", "core", "document", "Elmore",
                  "whole net", "lumping");
    out << text;
    for (const auto& row : rows) out << row << "\n";
    out << "worst sink: " << net.sinks[worst].node << ", " << format(delays[worst], "s") << "\n";
    for (const auto& note : notes) out << note << "\n";
    out << "lumping is the core's main-path delay against the whole network's b1 and b2, off-path resistance "
           "and inductance kept\n";
    std::cout << out.str() << std::flush;
    return 0;
}

// A net of met3 lines from a 100 ohm source with a 100 ps ramp, each sink 10 fF
using BenchEdge = std::tuple<std::string, std::string, double>;   // from, to and length in um

kept::net::Net bench_net(const std::string& name, const std::vector<BenchEdge>& edges,
                         const std::vector<std::string>& sinks) {
    constexpr double micron = 1e-6;
    kept::net::Net net;
    net.name = name;
    net.source.node = std::get<0>(edges.front());
    net.source.rs = 100;
    net.source.ramp = 100e-12;
    net.nodes.push_back(net.source.node);
    for (const auto& [from, to, length_um] : edges) {
        kept::net::Edge edge;
        edge.name = from + "-" + to;
        edge.from = from;
        edge.to = to;
        edge.length = length_um * micron;
        edge.r = 0.1567 * length_um;
        edge.l = 0.246e-12 * length_um;
        edge.c = 0.215e-15 * length_um;
        net.edges.push_back(edge);
        net.nodes.push_back(to);
    }
    for (const auto& node : sinks) {
        kept::net::Sink sink;
        sink.node = node;
        sink.load = 10e-15;
        net.sinks.push_back(sink);
    }
    return net;
}

// Time per net of KEPT's figures at every sink, in process, for a line and a tree of growing size
int bench_command(const std::vector<std::string>& arguments) {
    std::string models = default_models, corner = "tt_025C_1v80";
    po::options_description options("kept bench");
    options.add_options()
        ("help", "list the options")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables")
        ("corner", po::value(&corner)->default_value(corner), "kit corner whose thresholds the tables use");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;

    // Load the thresholds and the tables once. The loads are capacitors, so no Liberty is read.
    auto levels = kit_levels(corner);
    auto delay_model = kept::poles::DelayModel::load(models);
    const double level = 0.5;
    const auto model = kept::moments::Segment::pi;
    const std::vector<kept::net::Net> nets{
        bench_net("line", {{"a", "b", 1000}}, {"b"}),
        bench_net("tree", {{"a", "m", 500}, {"m", "b", 500}, {"b", "c", 500}, {"b", "d", 700}}, {"c", "d"})};

    // Time a fixed count of nets, so that every run does the same work
    auto time_per_net = [&](const kept::net::Net& net, int segments, int repetitions, double& worst) {
        auto started = std::chrono::steady_clock::now();
        for (int count = 0; count < repetitions; ++count) {
            auto figures = kept::poles::net_figures(net, model, segments, level, delay_model, levels);
            worst = 0;
            for (const auto& figure : figures)
                worst = std::max(worst, figure.delay ? figure.delay->value : figure.core);
        }
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count() / repetitions;
    };

    using kept::units::format;
    std::printf("time per net of KEPT's figures (b1, b2, delay and transition at every sink, with the whole-network "
                "column), pi segments, threshold %.3g, one thread\n", level);
    std::printf("the thresholds and the tables are loaded once, and no Liberty is read because the loads are "
                "capacitors\n");
    std::printf("%-6s %6s %9s %6s %12s %14s %9s %12s\n", "net", "edges", "segments", "sinks", "repetitions",
                "time per net", "ratio", "worst delay");
    const std::pair<int, int> sizes[] = {{8, 40000}, {64, 20000}, {512, 5000}, {4096, 1000}};
    for (const auto& net : nets) {
        double previous = 0;
        for (const auto& [total, repetitions] : sizes) {
            const int edges = static_cast<int>(net.edges.size());
            double worst = 0;
            double seconds = time_per_net(net, total / edges, repetitions, worst);
            char ratio[16] = "";
            if (previous > 0) std::snprintf(ratio, sizeof ratio, "%.2f", seconds / previous);
            std::printf("%-6s %6d %9d %6zu %12d %14s %9s %12s\n", net.name.c_str(), edges, total, net.sinks.size(),
                        repetitions, format(seconds, "s").c_str(), ratio, format(worst, "s").c_str());
            previous = seconds;
        }
    }

    // Hold a 60-segment net to the goal, as a note
    for (const auto& net : nets) {
        double worst = 0;
        double seconds = time_per_net(net, 60 / static_cast<int>(net.edges.size()), 40000, worst);
        std::printf("%s of 60 segments: %s a net, against a goal of 7 us (%s)\n", net.name.c_str(),
                    format(seconds, "s").c_str(), seconds <= 7e-6 ? "met" : "not met");
    }
    return 0;
}

// Run the grid and the draw, fit the tables, and judge the committed ones
int stage_command(const std::vector<std::string>& arguments) {
    kept::stage::StageQuery query;
    std::string edge = "rise", net_file;
    std::string liberty_path = "build/lib/kept_hd__tt_025C_1v80.lib";
    std::string drive_path = "build/drive/kept_hd__tt_025C_1v80.drive";
    double transition_ps = 0, c1_ff = 0, r_ohm = 0, c2_ff = 0;
    int segments = 8;
    po::options_description options("kept stage");
    options.add_options()
        ("help", "list the options")
        ("cell", po::value(&query.cell), "driver cell, short or full name")
        ("pin", po::value(&query.pin), "the driver's switching input")
        ("when", po::value(&query.when)->default_value(""), "the timing group's when, empty for none")
        ("edge", po::value(&edge)->default_value(edge), "input edge: rise or fall")
        ("transition-ps", po::value(&transition_ps), "Liberty transition at the input, ps")
        ("c1-ff", po::value(&c1_ff), "pi load: capacitance at the pin, fF")
        ("r-ohm", po::value(&r_ohm), "pi load: resistance, ohm")
        ("c2-ff", po::value(&c2_ff), "pi load: far capacitance, fF")
        ("net", po::value(&net_file), "net file whose source node the driver drives, instead of a pi load")
        ("segments", po::value(&segments)->default_value(segments), "pi segments an edge for the net's pi load")
        ("steps", po::value(&query.steps)->default_value(query.steps), "integration steps of the stage")
        ("liberty", po::value(&liberty_path)->default_value(liberty_path), "KEPT's Liberty")
        ("drive", po::value(&drive_path)->default_value(drive_path), "KEPT's driver current tables");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    for (const char* required : {"cell", "pin", "transition-ps"})
        if (!values.count(required)) throw std::runtime_error(std::string("kept stage needs --") + required);
    if (edge != "rise" && edge != "fall") throw std::runtime_error("the edge '" + edge + "' is neither rise nor fall");
    if (!(transition_ps > 0)) throw std::runtime_error("the input transition must be positive");
    query.input_rises = edge == "rise";
    query.transition = transition_ps * 1e-12;

    // Read the library and the tables, then the load
    auto library = kept::liberty::read_library_file(liberty_path);
    auto tables = kept::stage::read_drive(kept::files::read_text(drive_path), drive_path);
    bool pi_given = values.count("c1-ff") || values.count("r-ohm") || values.count("c2-ff");
    if (pi_given == !net_file.empty()) throw std::runtime_error("kept stage needs either a pi load or --net, not both");
    if (pi_given) {
        if (!values.count("c1-ff")) throw std::runtime_error("a pi load needs --c1-ff");
        if (!(c1_ff >= 0) || !(r_ohm >= 0) || !(c2_ff >= 0)) throw std::runtime_error("a pi load's values must be 0 or more");
        query.load = {c1_ff * 1e-15, r_ohm, c2_ff * 1e-15};
    } else {
        auto pin_capacitance = [&](const std::string& cell, const std::string& pin) {
            return pin_load(library, liberty_path, cell, pin);
        };
        auto net = kept::net::read_net(net_file, pin_capacitance);
        query.load = kept::stage::pi_load(net, segments, net.name);
    }
    auto figures = kept::stage::evaluate(library, tables, query);

    // Print the load and the three models side by side
    auto format_si = [](double value, const std::string& unit) { return kept::units::format(value, unit); };
    const auto& load = query.load;
    std::ostringstream out;
    out << "stage " << figures.name << " at " << format_si(query.transition, "s") << ", output "
        << (figures.output_rises ? "rise" : "fall") << "\n";
    out << "pi load: C1 " << format_si(load.c1, "F") << ", R " << format_si(load.r, "ohm") << ", C2 "
        << format_si(load.c2, "F") << " (total " << format_si(load.c1 + load.c2, "F") << "); C_out "
        << format_si(figures.c_out, "F") << "\n\n";
    char line[200];
    std::snprintf(line, sizeof line, "%-24s %-14s %-14s %s\n", "model", "stage delay", "pin transition", "load looked up");
    out << line;
    std::snprintf(line, sizeof line, "%-24s %-14s %-14s %s\n", "current source", format_si(figures.model.delay, "s").c_str(),
                  format_si(figures.model.transition, "s").c_str(), "");
    out << line;
    std::snprintf(line, sizeof line, "%-24s %-14s %-14s %s\n", "total capacitance",
                  format_si(figures.lumped.delay, "s").c_str(), format_si(figures.lumped.transition, "s").c_str(),
                  format_si(figures.lumped.capacitance, "F").c_str());
    out << line;
    std::snprintf(line, sizeof line, "%-24s %-14s %-14s %s\n", "effective capacitance",
                  format_si(figures.effective.delay, "s").c_str(), format_si(figures.effective.transition, "s").c_str(),
                  format_si(figures.effective.capacitance, "F").c_str());
    out << line;
    std::cout << out.str();
    return 0;
}

int fit_command(const std::vector<std::string>& arguments, bool checking) {
    kept::fit::ReferenceSettings settings;
    kept::fit::FitSettings fit_settings;
    std::string grid_path = "tests/cases/fit/grid.json", draw_path = "tests/cases/fit/draw", corner = "tt_025C_1v80";
    std::string probe_path = "tests/cases/fit/probe", pending_path = "signoff/pending";
    std::string models = default_models, report_dir, dump;
    int model_segments = 32;
    po::options_description options(checking ? "kept check fit" : "kept fit");
    options.add_options()
        ("help", "list the options")
        ("jobs,j", po::value(&settings.run.jobs)->default_value(0), "ngspice workers (0: one a core)")
        ("build", po::value(&settings.run.build_dir)->default_value("build"), "build folder")
        ("corner", po::value(&corner)->default_value(corner), "kit corner whose thresholds the tables use")
        ("grid", po::value(&grid_path)->default_value(grid_path), "grid definition")
        ("draw", po::value(&draw_path)->default_value(draw_path), "folder of drawn nets")
        ("probe", po::value(&probe_path)->default_value(probe_path), "folder of probe nets")
        ("pending", po::value(&pending_path)->default_value(pending_path), "the pending list that names the misses")
        ("segments", po::value(&settings.segments)->default_value(settings.segments), "pi segments of a line")
        ("tree-segments", po::value(&settings.tree_segments)->default_value(settings.tree_segments),
         "pi segments an edge of a drawn tree")
        ("steps", po::value(&settings.steps)->default_value(settings.steps), "transient steps a ramp")
        ("step-steps", po::value(&settings.step_steps)->default_value(settings.step_steps),
         "transient steps a step input")
        ("spice-options", po::value(&settings.options)->default_value(settings.options), "an .option line for the ladder decks")
        ("model-segments", po::value(&model_segments)->default_value(model_segments),
         "pi segments an edge on KEPT's main path of a drawn net")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables")
        ("report-dir", po::value(&report_dir), "folder for fit.md and truncation.md (default BUILD/reports)")
        ("dump", po::value(&dump), "write every sample to this CSV file");
    if (!checking) options.add_options()("write", "write the refitted tables into --models instead of comparing");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    bool write = values.count("write") > 0;
    if (report_dir.empty()) report_dir = settings.run.build_dir + "/reports";
    static std::mutex progress_lock;
    settings.run.progress = [](const std::string& text) {
        std::lock_guard<std::mutex> guard(progress_lock);
        std::cout << text << std::endl;
    };

    // References of the grid and the draw
    auto levels = kit_levels(corner);
    auto started = std::chrono::steady_clock::now();
    auto grid = kept::fit::read_grid(grid_path);
    auto samples = kept::fit::grid_samples(grid);
    auto draw = kept::fit::read_draw(draw_path);
    auto drawn = kept::fit::draw_samples(draw, levels, model_segments);
    samples.insert(samples.end(), drawn.begin(), drawn.end());
    auto probes = kept::fit::read_draw(probe_path);
    auto probed = kept::fit::draw_samples(probes, levels, model_segments, kept::fit::Role::probe, draw.size());
    samples.insert(samples.end(), probed.begin(), probed.end());
    auto nets = draw;
    nets.insert(nets.end(), probes.begin(), probes.end());
    auto measured = kept::fit::measure(samples, nets, settings, levels);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::size_t failed = 0;
    for (const auto& item : measured) failed += !item.ok;
    std::printf("fit references: %zu samples (%zu grid, %zu sinks of %zu drawn nets, %zu probe sinks), %zu failed, "
                "%.1f s\n",
                measured.size(), measured.size() - drawn.size() - probed.size(), drawn.size(), draw.size(),
                probed.size(), failed, seconds);
    if (!dump.empty()) kept::files::write_atomically(dump, kept::fit::samples_csv(measured, levels));
    for (const auto& item : measured)
        if (!item.ok) std::printf("failed reference: %s: %s\n", item.sample.key.c_str(), item.reason.c_str());
    if (failed) return 1;

    // Fit afresh
    auto fitted = kept::fit::fit_model(measured, fit_settings, levels);
    for (const auto& fit : fitted.outputs)
        std::printf("table %-10s %4zu training figures, %3zu free nodes, %3zu held, rank %zu, condition %.3g, worst "
                    "residual %.4f\n",
                    kept::poles::output_name(fit.output).c_str(), fit.result.samples, fit.result.free_nodes,
                    fit.held.size(), fit.result.rank, fit.result.condition, fit.result.worst_residual);
    std::string made_by = "Made by `kept " + std::string(checking ? "check fit" : write ? "fit --write" : "fit") +
                          "` at commit " + git_commit() + ", from " + std::to_string(measured.size()) +
                          " ngspice samples: lines as " + std::to_string(settings.segments) +
                          " pi segments and drawn trees as " + std::to_string(settings.tree_segments) +
                          " an edge, at " + std::to_string(settings.steps) + " steps a ramp and " +
                          std::to_string(settings.step_steps) + " a step, KEPT's main path of a drawn net "
                          "at " + std::to_string(model_segments) + " pi segments an edge.";

    // Write the tables, or hold the committed ones to the refit
    int status = 0;
    kept::poles::DelayModel model;
    if (write) {
        auto judged = kept::fit::judge(fitted.model, measured, levels);
        std::vector<std::string> header{"Generated by kept fit --write; do not edit.", made_by};
        for (const auto& [name, table] : fitted.model.tables())
            kept::files::write_atomically(models + "/" + name + ".table", kept::fit::write_table(name, table, header));
        auto outside = kept::fit::outside_errors(judged);
        kept::files::write_atomically(models + "/outside.txt", kept::fit::outside_text(outside, header));
        std::printf("wrote the tables and outside.txt into %s\n", models.c_str());
    }
    model = kept::poles::DelayModel::load(models);
    if (!write) {
        std::string where;
        double difference = kept::fit::largest_node_difference(model, fitted.model, where);
        bool same = difference <= 1e-3;
        std::printf("refit against %s: largest node difference %.3g in q at %s (bound 0.001): %s\n", models.c_str(),
                    difference, where.c_str(), same ? "pass" : "FAIL");
        if (!same) status = 1;
    }

    // Judge the committed tables, with the paper cases' core errors for the truncation report
    auto judged = kept::fit::judge(model, measured, levels);
    auto verdict = kept::fit::gate(judged);
    kept::paper::Settings paper_settings;
    paper_settings.run = settings.run;
    paper_settings.run.progress = nullptr;
    paper_settings.ltra = false;
    paper_settings.levels = levels;
    paper_settings.delay_model = model;
    auto rows = kept::paper::run(paper_settings);
    auto trees = kept::paper::run_trees(paper_settings);
    kept::files::write_atomically(report_dir + "/fit.md", kept::fit::fit_report(judged, fitted, verdict, made_by));
    kept::files::write_atomically(report_dir + "/truncation.md",
                                  kept::fit::truncation_report(judged, rows, trees, made_by));
    kept::files::write_atomically(settings.run.build_dir + "/reports/fit_errors.csv", kept::fit::histogram_csv(judged));
    // Hold every probe miss to a row of the pending list, and every listed probe to a miss
    auto probe_verdicts = kept::fit::probe_verdicts(judged);
    for (const auto& entry : judged)
        if (entry.role == kept::fit::Role::probe)
            std::printf("probe %-14s %-10s %s  KEPT %+.2f%%  core %+.2f%%  bound %.0f%%\n", entry.key.c_str(),
                        kept::poles::output_name(entry.output).c_str(), entry.inside ? "inside " : "outside",
                        100 * entry.error, 100 * entry.core_error, 100 * entry.bound);
    if (!fs::exists(pending_path)) throw std::runtime_error(pending_path + " is missing");
    auto pending = kept::check::read_pending(kept::files::read_text(pending_path), pending_path);
    auto messages = kept::check::unlisted_misses(probe_verdicts, pending, "kept:probe:", pending_path);
    auto listed = kept::check::unlisted_misses(kept::fit::delay90_verdicts(judged), pending, "kept:fit:delay90:",
                                               pending_path);
    messages.insert(messages.end(), listed.begin(), listed.end());
    for (const auto& message : messages) std::printf("%s\n", message.c_str());
    if (!messages.empty()) status = 1;

    std::size_t count = 0;
    for (const auto& entry : judged) count += entry.judged;
    for (const auto& miss : verdict.misses) std::printf("fit gate miss: %s\n", miss.c_str());
    std::printf("fit gate: %s, %zu judged figures, reports in %s\n", verdict.pass ? "pass" : "FAIL", count,
                report_dir.c_str());
    if (!verdict.pass) status = 1;
    return status;
}

int paper(const std::vector<std::string>& arguments) {
    kept::paper::Settings settings;
    std::string only, report_path, pending_path = "signoff/pending", models = default_models;
    po::options_description options("kept paper");
    options.add_options()
        ("help", "list the options")
        ("jobs,j", po::value(&settings.run.jobs)->default_value(0), "ngspice workers (0: one a core)")
        ("build", po::value(&settings.run.build_dir)->default_value("build"), "build folder")
        ("segments", po::value(&settings.segments)->default_value(settings.segments), "pi segments of the line ladder")
        ("tree-segments", po::value(&settings.tree_segments)->default_value(settings.tree_segments),
         "pi segments an edge of the tree ladder")
        ("steps", po::value(&settings.steps)->default_value(settings.steps), "transient steps a point")
        ("only", po::value(&only), "judge only these cases, comma separated")
        ("no-ltra", "leave out the LTRA runs")
        ("report", po::value(&report_path), "write the Markdown report here")
        ("pending", po::value(&pending_path)->default_value(pending_path), "the pending list that names the misses")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    settings.ltra = !values.count("no-ltra");
    settings.levels = kit_levels("tt_025C_1v80");
    settings.delay_model = kept::poles::DelayModel::load(models);
    settings.only = split_list(only);
    static std::mutex progress_lock;
    settings.run.progress = [](const std::string& text) {
        std::lock_guard<std::mutex> guard(progress_lock);
        std::cout << text << std::endl;
    };

    auto rows = kept::paper::run(settings);
    auto trees = kept::paper::run_trees(settings);

    // One verdict a case, lines and trees alike
    struct Judged {
        std::string id;
        kept::poles::PoleClass pole_class;
        double zeta, ladder, model, error, bound;
        bool pass;
        std::string failure;
    };
    std::vector<Judged> judged;
    for (const auto& row : rows)
        judged.push_back({row.input.id, row.pole_class, row.zeta, row.ladder, row.model, row.error, row.bound, row.pass,
                          row.failure});
    for (const auto& row : trees)
        judged.push_back({row.id, row.pole_class, row.zeta, row.ladder, row.model, row.error, row.bound, row.pass,
                          row.failure});
    if (!settings.only.empty()) {
        std::vector<Judged> chosen;
        for (const auto& id : settings.only) {
            auto found = std::find_if(judged.begin(), judged.end(), [&](const auto& item) { return item.id == id; });
            if (found == judged.end()) throw std::runtime_error("no paper case named " + id);
            chosen.push_back(*found);
        }
        judged = chosen;
    }

    // Print every case, and every miss in the form that the fault entries look for
    std::size_t misses = 0;
    for (const auto& item : judged) {
        std::printf("%-12s %-7s zeta %8.4f  ladder %10s ps  KEPT %10s ps  %+7.2f%%  bound %2.0f%%  %s\n",
                    item.id.c_str(), kept::poles::class_name(item.pole_class).c_str(), item.zeta,
                    std::isfinite(item.ladder) ? std::to_string(item.ladder * 1e12).c_str() : "n/a",
                    std::isfinite(item.model) ? std::to_string(item.model * 1e12).c_str() : "n/a", 100 * item.error,
                    100 * item.bound, item.pass ? "pass" : "MISS");
        if (!item.pass) {
            ++misses;
            std::printf("%s outside tolerance: %s\n", item.id.c_str(),
                        item.failure.empty() ? "KEPT's delay misses its bound against the ladder" : item.failure.c_str());
        }
    }
    if (!report_path.empty()) {
        std::string made_by = "Made by `kept paper --report " + report_path + "` at commit " + git_commit() +
                              ", with " + std::to_string(settings.segments) + " pi segments a line, " +
                              std::to_string(settings.tree_segments) + " an edge of the tree, and " +
                              std::to_string(settings.steps) + " steps a run.";
        kept::files::write_atomically(report_path, kept::paper::report(rows, trees, made_by));
        std::cout << "wrote " << report_path << std::endl;
    }

    // Every miss must stand on the pending list by name, and every listed case must still miss
    if (!settings.only.empty()) return misses == 0 ? 0 : 1;
    if (!fs::exists(pending_path)) throw std::runtime_error(pending_path + " is missing");
    auto pending = kept::check::read_pending(kept::files::read_text(pending_path), pending_path);
    std::vector<kept::check::Verdict> verdicts;
    for (const auto& item : judged) verdicts.push_back({item.id, item.pass});
    auto messages = kept::check::unlisted_misses(verdicts, pending, "kept:paper:", pending_path);
    for (const auto& message : messages) std::printf("%s\n", message.c_str());
    int status = messages.empty() ? 0 : 1;
    std::printf("paper cases: %zu rows, %zu misses, all listed: %s\n", judged.size(), misses, status == 0 ? "yes" : "no");
    return status;
}

// Write a file whole, or fail naming it
void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    out.close();
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

int design_command(const std::vector<std::string>& arguments) {
    std::string file, out_dir, driven_net, driven_dir;
    std::string liberty_path = "build/lib/kept_hd__tt_025C_1v80.lib";
    std::string drive_path = "build/drive/kept_hd__tt_025C_1v80.drive";
    std::string models = default_models;
    kept::design::TimingSettings settings;
    po::options_description options("kept design FILE");
    options.add_options()
        ("help", "list the options")
        ("out", po::value(&out_dir), "write NAME.sdf, NAME.v, NAME.spef and NAME.wires.csv here")
        ("driven-net", po::value(&driven_net), "also write this net as driven-net files, one an output edge")
        ("driven-out", po::value(&driven_dir), "folder of the driven-net files and their SDF figures")
        ("segments", po::value(&settings.segments)->default_value(settings.segments), "pi segments an edge")
        ("liberty", po::value(&liberty_path)->default_value(liberty_path), "KEPT's Liberty")
        ("drive", po::value(&drive_path)->default_value(drive_path), "KEPT's driver current tables")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables")
        ("file", po::value(&file), "the design file");
    po::positional_options_description positional;
    positional.add("file", 1);
    po::variables_map values;
    if (parse_options(arguments, options, values, &positional)) return 0;
    if (file.empty()) throw std::runtime_error("design needs a design file");
    if (driven_net.empty() != driven_dir.empty())
        throw std::runtime_error("--driven-net and --driven-out go together");

    // Load the library and the tables, then time the design in process
    auto library = kept::liberty::read_library_file(liberty_path);
    auto tables = kept::stage::read_drive(kept::files::read_text(drive_path), drive_path);
    auto delay_model = kept::poles::DelayModel::load(models);
    auto start = std::chrono::steady_clock::now();
    auto design = kept::design::read_design(file, library);
    auto timing = kept::design::time_design(design, library, tables, delay_model, settings);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // Refuse a design that breaks a rule, naming every break found
    if (!timing.breaks.empty()) {
        for (const auto& item : timing.breaks) std::cout << "design rule: net " << item.net << ": " << item.text << "\n";
        std::cout << design.name << ": " << timing.breaks.size() << " design rule breaks; " << timing.skipped.size()
                  << " nets behind them were not timed; nothing written" << std::endl;
        return 1;
    }

    // Build every text before anything is written
    using kept::units::format;
    std::ostringstream out;
    char text[400];
    std::snprintf(text, sizeof text, "%-12s %-22s %-5s %-22s %12s %12s %12s\n", "net", "driver", "edge", "worst sink",
                  "stage", "wire", "transition");
    out << text;
    for (const auto& net : design.nets) {
        const kept::design::NetTiming* found = nullptr;
        for (const auto& item : timing.nets)
            if (item.net == &net) found = &item;
        if (!found) throw std::logic_error("net " + net.name + " was not timed");
        bool rises = true;
        std::size_t worst = 0;
        double latest = 0;
        for (bool edge_rises : {true, false}) {
            const auto& edge = found->edge(edge_rises);
            for (std::size_t index = 0; index < edge.sinks.size(); ++index)
                if ((index == 0 && edge_rises) || edge.sinks[index].arrival > latest) {
                    latest = edge.sinks[index].arrival;
                    rises = edge_rises;
                    worst = index;
                }
        }
        const auto& edge = found->edge(rises);
        std::string driver = net.driver.name();
        std::string stage = "input";
        if (!net.driver.port()) stage = format(edge.groups.at(edge.worst).delay, "s");
        std::snprintf(text, sizeof text, "%-12s %-22s %-5s %-22s %12s %12s %12s\n", net.name.c_str(), driver.c_str(),
                      rises ? "rise" : "fall", net.sinks[worst].name().c_str(), stage.c_str(),
                      format(edge.sinks[worst].wire_delay, "s").c_str(),
                      format(edge.sinks[worst].transition, "s").c_str());
        out << text;
    }
    std::snprintf(text, sizeof text, "%s: %zu instances, %zu nets timed in %.3f s in process\n", design.name.c_str(),
                  design.instances.size(), design.nets.size(), seconds);
    out << text;
    std::string sdf = kept::design::sdf_text(design, timing);
    std::string verilog = kept::design::verilog_text(design, library);
    std::time_t now = std::time(nullptr);
    char date[40];
    std::strftime(date, sizeof date, "%Y-%m-%d %H:%M:%S UTC", std::gmtime(&now));
    std::string spef = kept::design::spef_text(design, settings.segments, date);
    std::string spef_figures = kept::design::spef_figures_csv(design, timing, settings.segments);
    kept::design::DrivenFiles driven;
    if (!driven_net.empty()) driven = kept::design::driven_files(design, timing, driven_net);

    // Write the views
    if (!out_dir.empty()) {
        fs::create_directories(out_dir);
        write_file(fs::path(out_dir) / (design.name + ".sdf"), sdf);
        write_file(fs::path(out_dir) / (design.name + ".v"), verilog);
        write_file(fs::path(out_dir) / (design.name + ".spef"), spef);
        write_file(fs::path(out_dir) / (design.name + ".wires.csv"), spef_figures);
        out << "wrote " << design.name << ".sdf, .v, .spef and .wires.csv in " << out_dir << "\n";
    }
    if (!driven_net.empty()) {
        fs::remove_all(driven_dir);
        fs::create_directories(driven_dir);
        for (const auto& [name, body] : driven.nets) write_file(fs::path(driven_dir) / name, body);
        write_file(fs::path(driven_dir) / "sdf_figures.csv", kept::design::figures_csv(driven.figures));
        out << "wrote net " << driven_net << " as " << driven.nets.size() << " driven-net files in " << driven_dir << "\n";
    }
    std::cout << out.str() << std::flush;
    return 0;
}

// The SDF's figures of a design net against the transistor-level run of its driven-net files
int check_sdf(const std::vector<std::string>& arguments) {
    std::string sdf_path, map_path, figures_path;
    po::options_description options("kept check sdf");
    options.add_options()
        ("help", "list the options")
        ("sdf", po::value(&sdf_path), "the design's SDF")
        ("map", po::value(&map_path), "sdf_figures.csv that kept design --driven-out wrote")
        ("figures", po::value(&figures_path), "figures.csv that kept check nets wrote for the driven-net files");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    if (sdf_path.empty() || map_path.empty() || figures_path.empty())
        throw std::runtime_error("check sdf needs --sdf, --map and --figures");
    auto delays = kept::design::read_sdf(kept::files::read_text(sdf_path), sdf_path);
    auto wanted = kept::design::read_figures_csv(kept::files::read_text(map_path), map_path);
    auto measured = kept::check::read_net_figures(kept::files::read_text(figures_path), figures_path);

    int misses = 0;
    std::printf("%-28s %-10s %-12s %-5s %12s %12s %9s  %s\n", "net", "sink", "figure", "edge", "SDF", "ngspice",
                "error", "SDF entry");
    for (const auto& figure : wanted) {
        const auto& table = figure.figure == "stage_delay" ? delays.iopaths : delays.interconnects;
        auto entry = table.find(figure.key);
        if (entry == table.end()) throw std::runtime_error(sdf_path + " has no entry " + figure.key);
        double value = figure.rises ? entry->second.first : entry->second.second;
        kept::check::NetFigure id;
        id.net = figure.net;
        id.sink = figure.sink;
        id.figure = figure.figure;
        auto reference = measured.find(id.id());
        if (reference == measured.end())
            throw std::runtime_error(figures_path + " has no ngspice " + figure.figure + " of " + figure.net +
                                     (figure.sink.empty() ? "" : " sink " + figure.sink));
        double ngspice = reference->second;
        double error = value - ngspice;
        bool pass = std::fabs(error) <= kept::check::net_bound(ngspice, false);
        misses += !pass;
        std::printf("%-28s %-10s %-12s %-5s %12s %12s %+8.2f%%  %s%s\n", figure.net.c_str(), figure.sink.c_str(),
                    figure.figure.c_str(), figure.rises ? "rise" : "fall",
                    kept::units::format(value, "s").c_str(), kept::units::format(ngspice, "s").c_str(),
                    100 * error / ngspice, figure.key.c_str(), pass ? "" : "  outside 5% and 2 ps");
    }
    std::printf("%zu SDF figures against ngspice, %d outside 5%% and 2 ps\n", wanted.size(), misses);
    return misses ? 1 : 0;
}

// OpenSTA's calculators and KEPT against the transistor runs of a folder of driven nets
int check_dcalc(const std::vector<std::string>& arguments) {
    std::string cases, figures_path, work = "build/dcalc", report_path, script = "sta/compare_dcalc.sh";
    std::string liberty_path = "build/lib/kept_hd__tt_025C_1v80.lib";
    std::string drive_path = "build/drive/kept_hd__tt_025C_1v80.drive";
    std::string models = default_models, title;
    int segments = 32, repeats = 20;
    po::options_description options("kept check dcalc");
    options.add_options()
        ("help", "list the options")
        ("cases", po::value(&cases), "folder of driven net files")
        ("figures", po::value(&figures_path), "figures.csv that kept check nets wrote for the folder")
        ("work", po::value(&work)->default_value(work), "folder of the one-stage designs and OpenSTA's output")
        ("report", po::value(&report_path), "write the Markdown report here")
        ("title", po::value(&title), "the report's line on the run that made it")
        ("script", po::value(&script)->default_value(script), "the OpenSTA compare script")
        ("segments", po::value(&segments)->default_value(segments), "pi segments an edge, for KEPT and the SPEF")
        ("repeats", po::value(&repeats)->default_value(repeats), "delay calculations a net that each time is taken over")
        ("liberty", po::value(&liberty_path)->default_value(liberty_path), "KEPT's Liberty")
        ("drive", po::value(&drive_path)->default_value(drive_path), "KEPT's driver current tables")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    if (cases.empty() || figures_path.empty()) throw std::runtime_error("check dcalc needs --cases and --figures");
    if (repeats < 1) throw std::runtime_error("--repeats must be 1 or more");

    // Read the nets and write each as a one-stage design
    auto library = kept::liberty::read_library_file(liberty_path);
    auto cells = kept::stage::library_cells(library);
    std::vector<std::string> paths;
    for (const auto& entry : fs::directory_iterator(cases))
        if (entry.path().extension() == ".json") paths.push_back(entry.path().string());
    std::sort(paths.begin(), paths.end());
    if (paths.empty()) throw std::runtime_error(cases + " holds no net file");
    fs::remove_all(work);
    fs::create_directories(work);
    std::vector<kept::net::Net> nets;
    std::map<std::string, kept::check::StageDesign> designs;
    std::ostringstream manifest;
    for (const auto& path : paths) {
        nets.push_back(kept::net::read_net(path, cells));
        const auto& net = nets.back();
        auto stage = kept::check::stage_design(net, library);
        fs::path verilog = fs::path(work) / (stage.design.name + ".v");
        fs::path spef = fs::path(work) / (stage.design.name + ".spef");
        write_file(verilog, kept::design::verilog_text(stage.design, library));
        write_file(spef, kept::design::spef_text(stage.design, segments, "kept check dcalc"));
        manifest << net.name << "\t" << stage.design.name << "\t" << fs::absolute(verilog).string() << "\t"
                 << fs::absolute(spef).string() << "\t" << (net.driver->input_rises ? "rise" : "fall") << "\t"
                 << kept::strings::shortest(net.driver->transition * 1e12) << "\t" << stage.constants << "\t"
                 << stage.manifest_sinks << "\n";
        designs.emplace(net.name, std::move(stage));
    }
    fs::path manifest_path = fs::path(work) / "manifest.tsv";
    fs::path output_path = fs::path(work) / "calculators.tsv";
    write_file(manifest_path, manifest.str());

    // Run every calculator in one OpenSTA process
    std::string command = script + " '" + manifest_path.string() + "' '" + liberty_path + "' '" + output_path.string() +
                          "' " + std::to_string(repeats);
    std::cout << "running " << command << std::endl;
    int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error(script + " failed with status " + std::to_string(status));
    auto calculated = kept::check::read_dcalc_output(kept::files::read_text(output_path), output_path.string(), designs, 1);

    // KEPT's figures and its time a net, and ngspice's figures
    auto tables = kept::stage::read_drive(kept::files::read_text(drive_path), drive_path);
    auto delay_model = kept::poles::DelayModel::load(models);
    auto measured = kept::check::read_net_figures(kept::files::read_text(figures_path), figures_path);
    auto ngspice = [&](const std::string& net, const std::string& figure, const std::string& sink) {
        kept::check::NetFigure id;
        id.net = net;
        id.figure = figure;
        id.sink = sink;
        auto found = measured.find(id.id());
        if (found == measured.end()) throw std::runtime_error(figures_path + " has no figure " + id.id());
        return found->second;
    };
    std::vector<kept::check::DcalcNet> rows;
    for (const auto& net : nets) {
        kept::check::DcalcNet row;
        row.net = net.name;
        row.driver = net.driver->cell.substr(net.driver->cell.find("__") == std::string::npos ? 0 : net.driver->cell.find("__") + 2);
        auto start = std::chrono::steady_clock::now();
        kept::stage::DrivenNet model;
        for (int k = 0; k < repeats; ++k) model = kept::stage::evaluate_net(library, tables, delay_model, net, segments);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() / repeats;
        kept::check::CalculatorNet kept_figures;
        kept_figures.stage_delay = model.stage.model.delay;
        kept_figures.seconds = seconds;
        row.stage_delay = ngspice(net.name, "stage_delay", "");
        for (const auto& sink : model.sinks) {
            row.sinks.push_back(sink.node);
            row.classes.push_back(kept::poles::class_name(kept::poles::classify(sink.path.b1, sink.path.b2)));
            row.wire_delays.push_back(ngspice(net.name, "wire_delay", sink.node));
            row.transitions.push_back(ngspice(net.name, "transition", sink.node));
            kept_figures.wire_delays.push_back(sink.wire_delay);
            kept_figures.transitions.push_back(sink.transition);
        }
        row.models = calculated.at(net.name);
        row.models["KEPT"] = kept_figures;
        rows.push_back(row);
    }
    std::vector<std::string> models_shown = kept::check::calculators;
    models_shown.insert(models_shown.begin(), "KEPT");
    if (title.empty()) title = "Run of kept check dcalc on " + cases + ".";
    std::string report = kept::check::dcalc_report(rows, models_shown, title);
    std::cout << report << std::flush;
    if (!report_path.empty()) {
        fs::create_directories(fs::path(report_path).parent_path());
        write_file(report_path, report);
    }
    return 0;
}

// A design's paths: OpenSTA on KEPT's SDF and on the SPEF against the transistor run, and the path gate
int check_paths(const std::vector<std::string>& arguments) {
    std::string design_path, paths_path, views, work = "build/paths", report_path, script = "sta/time_paths.sh", title;
    std::string liberty_path = "build/lib/kept_hd__tt_025C_1v80.lib";
    std::string drive_path = "build/drive/kept_hd__tt_025C_1v80.drive";
    std::string models = default_models, corner = "tt_025C_1v80";
    kept::spice::PathSettings reference;
    po::options_description options("kept check paths");
    options.add_options()
        ("help", "list the options")
        ("design", po::value(&design_path), "the design file")
        ("paths", po::value(&paths_path), "its path list")
        ("views", po::value(&views), "folder of the design's Verilog, SDF and SPEF from kept design --out")
        ("work", po::value(&work)->default_value(work), "folder of the path list for OpenSTA and its output")
        ("report", po::value(&report_path), "write the Markdown report here")
        ("title", po::value(&title), "the report's line on the run that made it")
        ("script", po::value(&script)->default_value(script), "the OpenSTA path script")
        ("jobs,j", po::value(&reference.run.jobs)->default_value(0), "ngspice workers (0: one a core)")
        ("build", po::value(&reference.run.build_dir)->default_value("build"), "build folder")
        ("steps", po::value(&reference.steps)->default_value(reference.steps), "most transient steps of the run")
        ("liberty", po::value(&liberty_path)->default_value(liberty_path), "KEPT's Liberty")
        ("drive", po::value(&drive_path)->default_value(drive_path), "KEPT's driver current tables")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables")
        ("corner", po::value(&corner)->default_value(corner), "kit corner");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    if (design_path.empty() || paths_path.empty() || views.empty())
        throw std::runtime_error("check paths needs --design, --paths and --views");
    reference.run.progress = [](const std::string& line) { std::cout << line << std::endl; };

    // Read and time the design as kept design does
    auto library = kept::liberty::read_library_file(liberty_path);
    auto tables = kept::stage::read_drive(kept::files::read_text(drive_path), drive_path);
    auto delay_model = kept::poles::DelayModel::load(models);
    auto design = kept::design::read_design(design_path, library);
    auto timing = kept::design::time_design(design, library, tables, delay_model);
    if (!timing.breaks.empty()) throw std::runtime_error(design_path + " breaks a design rule; run kept design on it");
    auto list = kept::check::read_path_list(paths_path);
    if (list.design != design.name) throw std::runtime_error(paths_path + " lists the paths of " + list.design);

    // Hand every path and start edge to OpenSTA
    std::string constants, loads;
    for (const auto& constant : design.constants)
        constants += (constants.empty() ? "" : ",") + constant.port + "=" + std::to_string(constant.value);
    for (const auto& output : design.outputs)
        loads += (loads.empty() ? "" : ",") + output.port + "=" + kept::strings::shortest(output.load * 1e15);
    std::ostringstream lines;
    for (const auto& path : list.paths) {
        auto input = std::find_if(design.inputs.begin(), design.inputs.end(),
                                  [&](const auto& item) { return item.port == path.from; });
        if (input == design.inputs.end()) throw std::runtime_error(path.name + " starts at " + path.from + ", no input");
        std::string through;
        for (const auto& pin : path.through) through += (through.empty() ? "" : ",") + pin;
        for (bool rises : {true, false})
            lines << path.name << "\t" << (rises ? "rise" : "fall") << "\t" << path.from << "\t" << path.to << "\t"
                  << through << "\t" << kept::strings::shortest((rises ? input->rise : input->fall) * 1e12) << "\t"
                  << (constants.empty() ? "-" : constants) << "\t" << loads << "\n";
    }
    fs::remove_all(work);
    fs::create_directories(work);
    fs::path list_path = fs::path(work) / "paths.tsv";
    fs::path output_path = fs::path(work) / "time_paths.tsv";
    write_file(list_path, lines.str());
    fs::path base = fs::path(views) / design.name;
    std::string command = script + " '" + liberty_path + "' '" + base.string() + ".v' '" + base.string() + ".sdf' '" +
                          base.string() + ".spef' " + design.name + " '" + list_path.string() + "' '" +
                          output_path.string() + "'";
    std::cout << "running " << command << std::endl;
    int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error(script + " failed with status " + std::to_string(status));
    auto sta = kept::check::read_time_paths(kept::files::read_text(output_path), output_path.string(), list.paths);

    // Simulate the design at transistor level, with a window of twice the longest path on the SDF
    double longest = 0, slowest = 0;
    for (const auto& [name, path] : sta.at("sdf")) longest = std::max(longest, path.delay);
    for (const auto& input : design.inputs) slowest = std::max({slowest, input.rise, input.fall});
    reference.stop = kept::spice::net_start_time + 2 * slowest + 2 * longest + 1e-9;
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root) throw std::runtime_error("PDK_ROOT is not set");
    auto kit = kept::kit::locate(pdk_root);
    auto run = kept::spice::run_paths("paths-" + design.name, design, list.paths, library, kit,
                                      kept::kit::parse_corner(corner), reference);
    std::printf("%zu paths and edges in %zu shard (%zu from the cache), %.1f s of ngspice\n", run.paths.size(),
                run.outcome.shards, run.outcome.cached_shards, run.outcome.ngspice_seconds);
    std::map<std::string, double> ngspice;
    for (std::size_t index = 0; index < run.paths.size(); ++index) {
        const auto& measured = run.paths[index];
        std::string name = list.paths[index / 2].name + (index % 2 ? " fall" : " rise");
        if (!measured.ok) throw std::runtime_error("no ngspice figure of " + name + ": " + measured.reason);
        ngspice[name] = measured.delay;
    }

    // Judge, and set the baseline and KEPT's selected-state delay beside
    auto verdicts = kept::check::judge_paths(ngspice, sta.at("sdf"));
    using kept::units::format;
    std::ostringstream report;
    report << "# Timed paths\n\n" << (title.empty() ? "Run of kept check paths on " + design_path + "." : title)
           << "\n\nThe path gate holds OpenSTA's path delay on KEPT's SDF within 10% of the transistor-level run. The "
              "baseline is OpenSTA's dmp_ceff_elmore on KEPT's Liberty and SPEF with no SDF. KEPT, selected states is "
              "KEPT's own path delay with every stage in the group that the constants select, at the transitions "
              "that those groups give, where the SDF was computed at the largest transition of all groups; the "
              "difference is the pessimism of propagating the worst transition. OpenSTA's JSON report gives times "
              "to four significant digits.\n\n"
              "| Path | ngspice | OpenSTA on KEPT's SDF | Error | dmp_ceff_elmore | Error | KEPT, selected states | "
              "SDF less selected |\n| --- | --- | --- | --- | --- | --- | --- | --- |\n";
    char text[400];
    int misses = 0;
    for (std::size_t index = 0; index < list.paths.size() * 2; ++index) {
        const auto& path = list.paths[index / 2];
        bool rises = index % 2 == 0;
        std::string name = path.name + (rises ? " rise" : " fall");
        const auto& verdict = *std::find_if(verdicts.begin(), verdicts.end(), [&](const auto& item) { return item.path == name; });
        double elmore = sta.at("elmore").at(name).delay;
        auto selected = kept::design::selected_path(design, timing, library, tables, delay_model, path.from,
                                                    path.through, path.to, rises);
        misses += !verdict.pass;
        std::snprintf(text, sizeof text, "| %s | %s | %s | %+.2f%%%s | %s | %+.2f%% | %s | %s |\n", name.c_str(),
                      format(verdict.ngspice, "s").c_str(), format(verdict.sta, "s").c_str(), 100 * verdict.error,
                      verdict.pass ? "" : " (miss)", format(elmore, "s").c_str(),
                      100 * (elmore - verdict.ngspice) / verdict.ngspice, format(selected.delay, "s").c_str(),
                      format(verdict.sta - selected.delay, "s").c_str());
        report << text;
    }
    auto worst = verdicts[kept::check::worst_path(verdicts)];

    // Every stage's arrival beside ngspice's
    report << "\n## Arrivals along the paths\n\nEach pin's arrival from the path's start, ngspice against OpenSTA on "
              "KEPT's SDF.\n";
    for (std::size_t index = 0; index < list.paths.size() * 2; ++index) {
        const auto& path = list.paths[index / 2];
        std::string name = path.name + (index % 2 ? " fall" : " rise");
        const auto& measured = run.paths[index];
        const auto& annotated = sta.at("sdf").at(name);
        report << "\n### " << name << "\n\n| Pin | ngspice | OpenSTA on KEPT's SDF | Difference |\n| --- | --- | --- | --- |\n";
        for (std::size_t k = 0; k < path.through.size(); ++k) {
            std::snprintf(text, sizeof text, "| %s | %s | %s | %s |\n", path.through[k].c_str(),
                          format(measured.arrivals.at(k), "s").c_str(), format(annotated.arrivals.at(k), "s").c_str(),
                          format(annotated.arrivals[k] - measured.arrivals[k], "s").c_str());
            report << text;
        }
    }
    std::snprintf(text, sizeof text, "%zu paths and edges judged, %d outside 10%%; the worst is %s at %+.2f%%\n",
                  verdicts.size(), misses, worst.path.c_str(), 100 * worst.error);
    report << "\n" << text;
    std::cout << report.str() << std::flush;
    if (!report_path.empty()) {
        fs::create_directories(fs::path(report_path).parent_path());
        write_file(report_path, report.str());
    }
    return misses ? 1 : 0;
}

}  // namespace

// Run driven nets at transistor level, compute KEPT's figures and judge them
int check_nets(const std::vector<std::string>& arguments) {
    kept::spice::CellNetSettings reference;
    std::string cases, only, report_path, pending_path, corner = "tt_025C_1v80", models = default_models;
    std::string liberty_path = "build/lib/kept_hd__tt_025C_1v80.lib";
    std::string drive_path = "build/drive/kept_hd__tt_025C_1v80.drive";
    std::string title = "Driven nets";
    int segments = 32;
    po::options_description options("kept check nets");
    options.add_options()
        ("help", "list the options")
        ("cases", po::value(&cases), "folder of driven net files")
        ("only", po::value(&only), "judge only these nets, comma separated; the whole folder is still simulated")
        ("jobs,j", po::value(&reference.run.jobs)->default_value(0), "ngspice workers (0: one a core)")
        ("build", po::value(&reference.run.build_dir)->default_value("build"), "build folder")
        ("liberty", po::value(&liberty_path)->default_value(liberty_path), "KEPT's Liberty")
        ("drive", po::value(&drive_path)->default_value(drive_path), "KEPT's driver current tables")
        ("models", po::value(&models)->default_value(models), "folder of the fitted tables")
        ("corner", po::value(&corner)->default_value(corner), "kit corner")
        ("segments", po::value(&segments)->default_value(segments), "KEPT's pi segments an edge")
        ("reference-segments", po::value(&reference.segments)->default_value(reference.segments),
         "pi segments an edge of the transistor-level ladder")
        ("steps", po::value(&reference.steps)->default_value(reference.steps), "most transient steps of a shard's run")
        ("shard-nets", po::value(&reference.shard_nets)->default_value(reference.shard_nets), "nets a shard")
        ("report", po::value(&report_path), "write the Markdown report here")
        ("title", po::value(&title)->default_value(title), "title of the report")
        ("pending", po::value(&pending_path), "pending list: every miss must stand on it as kept:net:ID");
    po::variables_map values;
    if (parse_options(arguments, options, values)) return 0;
    if (cases.empty()) throw std::runtime_error("check nets needs --cases");
    if (!fs::is_directory(cases)) throw std::runtime_error(cases + " is not a folder");
    reference.run.progress = [](const std::string& line) { std::cout << line << std::endl; };

    // Read the library, the tables and every net of the folder
    auto library = kept::liberty::read_library_file(liberty_path);
    auto delay_model = kept::poles::DelayModel::load(models);
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root) throw std::runtime_error("PDK_ROOT is not set");
    auto kit = kept::kit::locate(pdk_root);
    auto kit_corner = kept::kit::parse_corner(corner);
    std::vector<std::string> paths;
    for (const auto& entry : fs::directory_iterator(cases))
        if (entry.path().extension() == ".json") paths.push_back(entry.path().string());
    std::sort(paths.begin(), paths.end());
    if (paths.empty()) throw std::runtime_error(cases + " holds no net file");
    auto cells = kept::stage::library_cells(library);
    std::vector<kept::net::Net> nets;
    for (const auto& path : paths) {
        nets.push_back(kept::net::read_net(path, cells));
        if (!nets.back().driver) throw std::runtime_error(path + ": net " + nets.back().name + " has no driver");
    }
    std::set<std::string> chosen;
    for (const auto& name : split_list(only)) chosen.insert(name);
    for (const auto& name : chosen)
        if (std::none_of(nets.begin(), nets.end(), [&](const auto& net) { return net.name == name; }))
            throw std::runtime_error("--only names " + name + ", which is not a net of " + cases);

    // Simulate the whole folder, so that its shards are the same whatever is judged
    std::string folder_name = fs::path(cases).lexically_normal().filename().string();
    if (folder_name.empty()) folder_name = fs::path(cases).lexically_normal().parent_path().filename().string();
    auto run = kept::spice::run_cell_nets("nets-" + folder_name, nets, library, kit, kit_corner, reference);
    std::printf("%zu nets in %zu shards (%zu from the cache), %.1f s of ngspice in %.1f s\n", nets.size(),
                run.outcome.shards, run.outcome.cached_shards, run.outcome.ngspice_seconds, run.outcome.seconds);

    // Compute KEPT's figures and judge them
    auto tables = kept::stage::read_drive(kept::files::read_text(drive_path), drive_path);
    std::vector<kept::check::NetCase> judged;
    std::vector<kept::check::NetFigure> figures;
    int status = 0;
    fs::path keep = fs::path(reference.run.build_dir) / "nets" / folder_name;
    fs::create_directories(keep);
    for (std::size_t index = 0; index < nets.size(); ++index) {
        if (!chosen.empty() && !chosen.count(nets[index].name)) continue;
        kept::check::NetCase item{nets[index], run.nets[index], {}, ""};
        try {
            item.model = kept::stage::evaluate_net(library, tables, delay_model, item.net, segments);
        } catch (const std::exception& error) {
            item.failure = error.what();
        }
        if (!item.measured.ok) {
            std::printf("%s: no ngspice figures: %s\n", item.net.name.c_str(), item.measured.reason.c_str());
            status = 1;
        } else {
            fs::copy_file(item.measured.waveforms, keep / (item.net.name + ".csv"), fs::copy_options::overwrite_existing);
        }
        if (!item.failure.empty()) {
            std::printf("%s: no KEPT figures: %s\n", item.net.name.c_str(), item.failure.c_str());
            status = 1;
        }
        auto net_figures = kept::check::net_figures(item);
        for (const auto& figure : net_figures) {
            std::printf("%-34s %-15s %-4s ngspice %9.2f ps  KEPT %9.2f ps %+7.2f%%  total C %+7.2f%%  effective C "
                        "%+7.2f%%%s\n", item.net.name.c_str(), figure.figure.c_str(), figure.sink.c_str(),
                        figure.ngspice * 1e12, figure.kept * 1e12, 100 * figure.error(),
                        100 * (figure.lumped - figure.ngspice) / std::abs(figure.ngspice),
                        100 * (figure.effective - figure.ngspice) / std::abs(figure.ngspice),
                        figure.judged ? (figure.pass ? "" : "  miss") : "  (not judged)");
        }
        figures.insert(figures.end(), net_figures.begin(), net_figures.end());
        judged.push_back(item);
    }

    // Name every miss, and hold the misses to the pending list when one is given
    for (const auto& figure : figures)
        if (!figure.pass)
            std::printf("%s %s%s outside tolerance: KEPT %.2f ps against ngspice %.2f ps (%+.2f%%, bound %.2f ps)\n",
                        figure.net.c_str(), figure.figure.c_str(), figure.sink.empty() ? "" : (" " + figure.sink).c_str(),
                        figure.kept * 1e12, figure.ngspice * 1e12, 100 * figure.error(), figure.bound * 1e12);
    auto verdicts = kept::check::net_verdicts(figures);
    if (!pending_path.empty()) {
        if (!fs::exists(pending_path)) throw std::runtime_error(pending_path + " is missing");
        // Hold only the rows of the nets judged here
        auto rows = kept::check::read_pending(kept::files::read_text(pending_path), pending_path);
        std::vector<kept::check::PendingRow> own;
        for (const auto& row : rows)
            for (const auto& item : judged)
                if (row.key.rfind("kept:net:" + item.net.name + "/", 0) == 0) own.push_back(row);
        auto messages = kept::check::unlisted_misses(verdicts, own, "kept:net:", pending_path);
        for (const auto& message : messages) std::printf("%s\n", message.c_str());
        if (!messages.empty()) status = 1;
    } else if (std::any_of(verdicts.begin(), verdicts.end(), [](const auto& verdict) { return !verdict.pass; })) {
        status = 1;
    }

    // Write the figures and the report
    kept::files::write_atomically((keep / "figures.csv").string(), kept::check::nets_csv(figures));
    if (!report_path.empty()) {
        std::string made_by = "Made by `kept check nets --cases " + cases + "` at commit " + git_commit() + ", with " +
                              std::to_string(reference.segments) + " pi segments an edge and at most " +
                              std::to_string(reference.steps) + " steps a run at transistor level, and KEPT at " +
                              std::to_string(segments) + " pi segments an edge.";
        kept::files::write_atomically(report_path, kept::check::nets_report(title, judged, figures, made_by));
    }
    std::size_t misses = std::count_if(verdicts.begin(), verdicts.end(), [](const auto& verdict) { return !verdict.pass; });
    std::printf("nets of %s: %zu judged figures, %zu outside the bound: %s\n", cases.c_str(), verdicts.size(), misses,
                status == 0 ? "pass" : "FAIL");
    return status;
}

int main(int argc, char** argv) {
    std::vector<std::string> arguments(argv + 1, argv + argc);
    if (arguments.empty() || arguments[0] == "--help" || arguments[0] == "help") {
        std::cout << usage;
        return arguments.empty() ? 2 : 0;
    }
    try {
        std::string command = arguments[0];
        arguments.erase(arguments.begin());
        if (command == "characterize") return characterize(arguments);
        if (command == "compare") return compare(arguments);
        if (command == "line") return line(arguments);
        if (command == "paper") return paper(arguments);
        if (command == "net") return net_command(arguments);
        if (command == "bench") return bench_command(arguments);
        if (command == "stage") return stage_command(arguments);
        if (command == "fit") return fit_command(arguments, false);
        if (command == "check" && !arguments.empty() && arguments[0] == "fit")
            return fit_command({arguments.begin() + 1, arguments.end()}, true);
        if (command == "check" && !arguments.empty() && arguments[0] == "nets")
            return check_nets({arguments.begin() + 1, arguments.end()});
        if (command == "design") return design_command(arguments);
        if (command == "check" && !arguments.empty() && arguments[0] == "paths")
            return check_paths({arguments.begin() + 1, arguments.end()});
        if (command == "check" && !arguments.empty() && arguments[0] == "dcalc")
            return check_dcalc({arguments.begin() + 1, arguments.end()});
        if (command == "check" && !arguments.empty() && arguments[0] == "sdf")
            return check_sdf({arguments.begin() + 1, arguments.end()});
        if (command == "check" && !arguments.empty() && arguments[0] == "pending")
            return check_pending({arguments.begin() + 1, arguments.end()});
        std::cerr << "kept: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "kept: " << error.what() << std::endl;
        return 1;
    }
}
