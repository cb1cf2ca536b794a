// kept command line
#include "characterize/characterize.hpp"
#include "check/compare.hpp"
#include "check/pending.hpp"
#include "liberty/parser.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"

#include <boost/program_options.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace {

const char* const usage =
    "usage: kept COMMAND [options]\n"
    "\n"
    "commands:\n"
    "  characterize   simulate cells in ngspice and write KEPT's Liberty\n"
    "  check pending  read signoff/pending and fail on a row that names an accuracy gate\n"
    "  compare        largest relative table difference between two KEPT libraries\n"
    "\n"
    "kept COMMAND --help lists the options of a command.\n";

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_atomically(const fs::path& path, const std::string& text) {
    if (path.has_parent_path()) fs::create_directories(path.parent_path());
    fs::path temporary = path;
    temporary += ".tmp";
    {
        std::ofstream out(temporary);
        out << text;
        if (!out.flush()) throw std::runtime_error("cannot write " + temporary.string());
    }
    fs::rename(temporary, path);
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
    std::string cells = "inv_1,buf_8";
    std::string output;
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
        ("no-cache", "simulate every shard again");
    po::variables_map values;
    po::store(po::command_line_parser(arguments).options(options).run(), values);
    po::notify(values);
    if (values.count("help")) {
        std::cout << options;
        return 0;
    }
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

    auto report = kept::characterize::run(settings);
    std::cout << "\ncharacterisation at " << settings.corner << "\n";
    std::printf("%-26s %-6s %8s %10s %18s %22s\n", "cell", "state", "points", "simulated", "max_capacitance",
                "transition there");
    bool all_ok = true;
    for (const auto& cell : report.cells) {
        std::printf("%-26s %-6s %8zu %10zu %15.1f fF %19.1f ps\n", cell.cell.c_str(), cell.ok ? "ok" : "FAILED",
                    cell.points, cell.simulated, cell.max_capacitance * 1e15, cell.corner_transition * 1e12);
        for (const auto& failure : cell.failures) std::printf("    failed point: %s\n", failure.c_str());
        all_ok = all_ok && cell.ok;
    }
    std::printf("ngspice points: %zu (%zu simulated now, %zu from the cache), %.1f s\n", report.points,
                report.simulated, report.points - report.simulated, report.seconds);

    // Leave failed cells out of the library, and fail the command
    write_atomically(output, kept::liberty::write(report.library));
    std::cout << "wrote " << output << " with " << report.library.cells.size() << " cells" << std::endl;
    return all_ok ? 0 : 1;
}

int check_pending(const std::vector<std::string>& arguments) {
    std::string path = arguments.empty() ? "signoff/pending" : arguments.front();
    if (!fs::exists(path)) throw std::runtime_error(path + " is missing");
    auto rows = kept::check::read_pending(read_text(path), path);
    auto messages = kept::check::gate_rows(rows, path);
    for (const auto& message : messages) std::cerr << message << "\n";
    std::cout << path << ": " << rows.size() << " rows, " << messages.size() << " name an accuracy gate" << std::endl;
    return messages.empty() ? 0 : 1;
}

int compare(const std::vector<std::string>& arguments) {
    std::vector<std::string> files;
    double bound = -1;
    po::options_description options("kept compare REFERENCE.lib OTHER.lib");
    options.add_options()
        ("help", "list the options")
        ("bound", po::value(&bound), "fail when a difference exceeds this percentage")
        ("files", po::value(&files), "the two libraries");
    po::positional_options_description positional;
    positional.add("files", 2);
    po::variables_map values;
    po::store(po::command_line_parser(arguments).options(options).positional(positional).run(), values);
    po::notify(values);
    if (values.count("help")) {
        std::cout << options;
        return 0;
    }
    if (files.size() != 2) throw std::runtime_error("compare needs two Liberty files");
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
    bool within = 100 * result.delay.relative < bound && 100 * result.transition.relative < bound;
    std::printf("%s: every entry moved by less than %g%%\n", within ? "PASS" : "FAIL", bound);
    return within ? 0 : 1;
}

}  // namespace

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
        if (command == "check" && !arguments.empty() && arguments[0] == "pending")
            return check_pending({arguments.begin() + 1, arguments.end()});
        std::cerr << "kept: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "kept: " << error.what() << std::endl;
        return 1;
    }
}
