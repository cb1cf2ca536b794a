// Shared test helpers
#pragma once

#include "kit/paths.hpp"
#include "spice/runner.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

namespace kept::test {

extern const char* const source_dir;
extern const char* const program;

// An empty folder of the test's own under the system's temporary folder
inline std::filesystem::path scratch(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / ("kept-test-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// A path under the source tree
inline std::string source(const std::string& path) {
    return (std::filesystem::path(source_dir) / path).string();
}

inline std::string read_text(const std::filesystem::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

struct Run {
    int status = -1;
    std::string output;
};

// Run a shell command and keep its exit status and its output with stderr
inline Run run_shell(const std::string& command) {
    Run run;
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (!pipe) return run;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) run.output += buffer;
    int status = ::pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

// Replace every @FIELD@ of a deck
inline void replace(std::string& text, const std::string& field, const std::string& value) {
    for (auto at = text.find(field); at != std::string::npos; at = text.find(field, at + value.size()))
        text.replace(at, field.size(), value);
}

// Run a deck of tests/cases/spice with the kit's models and netlist and its fields filled, and read its measures
inline std::map<std::string, double> run_deck(const std::string& name, const std::map<std::string, double>& values) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root) throw std::runtime_error("PDK_ROOT is not set");
    auto kit = kept::kit::locate(pdk_root);
    auto folder = scratch(name);
    std::string deck = read_text(source("tests/cases/spice/" + name + ".sp"));
    if (deck.empty()) throw std::runtime_error("the deck " + name + " is empty");
    replace(deck, "@MODELS@", kit.model_library());
    replace(deck, "@NETLIST@", kit.spice_netlist());
    for (const auto& [field, value] : values) {
        char number[32];
        std::snprintf(number, sizeof number, "%.9g", value);
        replace(deck, "@" + field + "@", number);
    }
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);)
        if (!line.empty() && line[0] != '*' && line.find('@') != std::string::npos)
            throw std::runtime_error("the deck " + name + " has a field left unfilled: " + line);
    std::ofstream(folder / "deck.sp") << deck;

    // Keep ngspice to one thread, as every run of the project does: two decks side by side with a thread each a core
    // ran 60 times slower
    std::ofstream(folder / ".spiceinit") << kept::spice::spiceinit_text;
    std::string command = "cd '" + folder.string() + "' && HOME='" + folder.string() +
                          "' OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed on " + name);
    std::string log = read_text(folder / "ngspice.log");
    std::map<std::string, double> measures;
    std::regex line(R"((\w+)\s*=\s*([-+0-9.eE]+))");
    for (auto match = std::sregex_iterator(log.begin(), log.end(), line); match != std::sregex_iterator(); ++match)
        measures[(*match)[1]] = std::stod((*match)[2]);
    return measures;
}

}  // namespace kept::test
