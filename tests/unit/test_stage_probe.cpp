// The stage model on the probe cases, against one transistor-level deck for each quarter of them
#include "check/pending.hpp"
#include "kit/netlist.hpp"
#include "kit/paths.hpp"
#include "liberty/reader.hpp"
#include "stage/drive_file.hpp"
#include "stage/evaluate.hpp"
#include "stage/stage_run.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

using kept::test::read_text;
using kept::test::source;

const double femto = 1e-15, pico = 1e-12;

struct Case {
    std::string id;
    std::string cell;
    std::string pin;
    std::string when;
    bool input_rises = true;
    double transition = 0;
    kept::stage::PiLoad load;
};

std::vector<Case> read_cases() {
    std::vector<Case> cases;
    std::istringstream in(read_text(source("tests/cases/stage/probe.csv")));
    std::string line;
    bool header = true;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        if (header) {
            header = false;
            continue;
        }
        std::vector<std::string> fields;
        std::stringstream row(line);
        for (std::string field; std::getline(row, field, ',');) fields.push_back(field);
        if (line.back() == ',') fields.push_back("");
        if (fields.size() != 9) throw std::runtime_error("probe case line has " + std::to_string(fields.size()) + " fields: " + line);
        if (fields[4] != "rise" && fields[4] != "fall") throw std::runtime_error("probe case edge: " + line);
        cases.push_back({fields[0], fields[1], fields[2], fields[3], fields[4] == "rise", std::stod(fields[5]) * pico,
                         {std::stod(fields[6]) * femto, std::stod(fields[7]), std::stod(fields[8]) * femto}});
    }
    return cases;
}

// Level of a side input that the when text names, as it stands in the text
bool side_level(const std::string& when, const std::string& pin) {
    std::stringstream terms(when);
    for (std::string term; std::getline(terms, term, '&');) {
        if (term == pin) return true;
        if (term == "!" + pin) return false;
    }
    throw std::runtime_error("the when '" + when + "' does not name " + pin);
}

// One instance for each case, each with its own input ramp and pi load, and its measures
std::string probe_deck(const std::vector<Case>& cases, const std::vector<bool>& output_rises) {
    auto kit = kept::kit::locate(std::getenv("PDK_ROOT"));
    std::ostringstream deck;
    deck << "* stage probe cases at transistor level\n.lib \"" << kit.model_library() << "\" tt\n.include \""
         << kit.spice_netlist() << "\"\n.temp 25\nvhigh vhigh 0 1.8\n";
    double stop = 0;
    for (std::size_t index = 0; index < cases.size(); ++index) {
        const Case& item = cases[index];
        std::string cell = kept::kit::full_name(item.cell), k = std::to_string(index);
        double ramp = item.transition / 0.6;
        stop = std::max(stop, 100 * pico + ramp + 3e-9);
        deck << "vin" << k << " in" << k << " 0 pwl(0 " << (item.input_rises ? 0 : 1.8) << " 100p "
             << (item.input_rises ? 0 : 1.8) << " " << 100 * pico + ramp << " " << (item.input_rises ? 1.8 : 0) << ")\n";
        deck << "x" << k;
        for (const auto& port : kept::kit::subckt_ports(kit.spice_netlist(), cell)) {
            if (port == "VGND" || port == "VNB") deck << " 0";
            else if (port == "VPWR" || port == "VPB") deck << " vhigh";
            else if (port == item.pin) deck << " in" << k;
            else if (port == "X" || port == "Y") deck << " pin" << k;
            else deck << (side_level(item.when, port) ? " vhigh" : " 0");
        }
        deck << " " << cell << "\n";
        deck << "cnear" << k << " pin" << k << " 0 " << item.load.c1 << "\n";
        deck << "rpi" << k << " pin" << k << " far" << k << " " << std::max(item.load.r, 1e-3) << "\n";
        deck << "cfar" << k << " far" << k << " 0 " << item.load.c2 << "\n";
        std::string in_edge = item.input_rises ? "rise" : "fall", out_edge = output_rises[index] ? "rise" : "fall";
        deck << ".meas tran delay" << k << " trig v(in" << k << ") val=0.9 " << in_edge << "=1 targ v(pin" << k
             << ") val=0.9 " << out_edge << "=1\n";
        double first = output_rises[index] ? 0.36 : 1.44, second = output_rises[index] ? 1.44 : 0.36;
        deck << ".meas tran slew" << k << " trig v(pin" << k << ") val=" << first << " " << out_edge << "=1 targ v(pin"
             << k << ") val=" << second << " " << out_edge << "=1\n";
    }
    deck << ".options method=gear reltol=1e-4\n.tran 0.05p " << stop << " 0 0.2p\n.end\n";
    return deck.str();
}

// Run a quarter of the cases, and hold every miss to the pending list and every listed case to a miss
void run_quarter(std::size_t quarter) {
    auto cases = read_cases();
    ASSERT_EQ(cases.size(), 83u);
    std::vector<Case> part;
    for (std::size_t index = quarter; index < cases.size(); index += 4) part.push_back(cases[index]);

    auto library = kept::liberty::read_library_file(source("build/lib/kept_hd__tt_025C_1v80.lib"));
    std::string drive_path = source("build/drive/kept_hd__tt_025C_1v80.drive");
    auto tables = kept::stage::read_drive(read_text(drive_path), drive_path);

    // Run KEPT first: it also gives each case's output edge
    std::vector<kept::stage::StageFigures> figures;
    std::vector<bool> output_rises;
    for (const auto& item : part) {
        kept::stage::StageQuery query{item.cell, item.pin, item.when, item.input_rises, item.transition, item.load, kept::stage::default_steps};
        figures.push_back(kept::stage::evaluate(library, tables, query));
        output_rises.push_back(figures.back().output_rises);
    }

    // Run the deck and read every measure
    auto folder = kept::test::scratch("stage-probe-" + std::to_string(quarter));
    std::ofstream(folder / "deck.sp") << probe_deck(part, output_rises);
    std::ofstream(folder / ".spiceinit") << kept::spice::spiceinit_text;
    std::cout << "  running ngspice on " << part.size() << " probe cases" << std::endl;
    auto run = kept::test::run_shell("cd '" + folder.string() + "' && HOME='" + folder.string() +
                                     "' OMP_NUM_THREADS=1 ngspice -b deck.sp");
    ASSERT_EQ(run.status, 0) << run.output.substr(0, 2000);
    std::map<std::string, double> measures;
    std::istringstream lines(run.output);
    for (std::string line; std::getline(lines, line);) {
        char name[64];
        double value = 0;
        if (std::sscanf(line.c_str(), " %63[a-z0-9] = %lf", name, &value) == 2) measures[name] = value;
    }

    // Judge each case by 5% or 2 ps on the stage delay and the pin transition
    std::vector<kept::check::Verdict> verdicts;
    std::set<std::string> ids;
    for (std::size_t index = 0; index < part.size(); ++index) {
        std::string k = std::to_string(index);
        ASSERT_EQ(measures.count("delay" + k), 1u) << part[index].id;
        ASSERT_EQ(measures.count("slew" + k), 1u) << part[index].id;
        double delay = measures["delay" + k], slew = measures["slew" + k];
        double delay_error = figures[index].model.delay - delay, slew_error = figures[index].model.transition - slew;
        bool pass = std::abs(delay_error) <= std::max(0.05 * std::abs(delay), 2 * pico) &&
                    std::abs(slew_error) <= std::max(0.05 * slew, 2 * pico);
        std::printf("  probe-%s %s %s %s %s: delay %.2f against %.2f ps (%+.2f ps), transition %.2f against %.2f ps "
                    "(%+.2f ps) %s\n",
                    part[index].id.c_str(), part[index].cell.c_str(), part[index].pin.c_str(), part[index].when.c_str(),
                    part[index].input_rises ? "rise" : "fall", figures[index].model.delay / pico, delay / pico,
                    delay_error / pico, figures[index].model.transition / pico, slew / pico, slew_error / pico,
                    pass ? "" : "MISS");
        verdicts.push_back({"probe-" + part[index].id, pass});
        ids.insert("probe-" + part[index].id);
    }
    auto rows = kept::check::read_pending(read_text(source("signoff/pending")), "signoff/pending");
    std::vector<kept::check::PendingRow> mine;
    for (const auto& row : rows)
        if (row.key.rfind("kept:stage:", 0) == 0 && ids.count(row.key.substr(11))) mine.push_back(row);
    for (const auto& message : kept::check::unlisted_misses(verdicts, mine, "kept:stage:", "signoff/pending"))
        ADD_FAILURE() << message;
}

}  // namespace

TEST(StageProbe, FirstQuarter) { run_quarter(0); }
TEST(StageProbe, SecondQuarter) { run_quarter(1); }
TEST(StageProbe, ThirdQuarter) { run_quarter(2); }
TEST(StageProbe, FourthQuarter) { run_quarter(3); }

TEST(StageProbe, PendingRowsNameProbeCases) {
    std::set<std::string> ids;
    for (const auto& item : read_cases()) ids.insert("probe-" + item.id);
    auto rows = kept::check::read_pending(read_text(source("signoff/pending")), "signoff/pending");
    for (const auto& row : rows)
        if (row.key.rfind("kept:stage:", 0) == 0) {
            EXPECT_EQ(ids.count(row.key.substr(11)), 1u) << row.key << " names no probe case";
        }
}
