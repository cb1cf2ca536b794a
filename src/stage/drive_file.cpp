// Driver current table files
#include "stage/drive_file.hpp"

#include "common/strings.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace kept::stage {

namespace {

std::string number(double value) { return strings::shortest(value); }

std::string join(const std::vector<double>& values) {
    std::string text;
    for (double value : values) text += " " + number(value);
    return text;
}

std::vector<double> numbers(std::istringstream& words, const std::string& where) {
    std::vector<double> values;
    std::string word;
    while (words >> word) {
        double value = 0;
        if (!strings::parse_number(word, value)) throw std::runtime_error(where + ": '" + word + "' is not a number");
        values.push_back(value);
    }
    return values;
}

void check_increasing(const std::vector<double>& values, const std::string& what, const std::string& where) {
    if (values.size() < 2) throw std::runtime_error(where + ": " + what + " needs two values at least");
    for (std::size_t index = 1; index < values.size(); ++index)
        if (!(values[index] > values[index - 1])) throw std::runtime_error(where + ": " + what + " must increase");
}

}  // namespace

std::string write_drive(const std::vector<DriveTable>& tables, const std::vector<std::string>& comments) {
    std::ostringstream out;
    for (const auto& comment : comments) out << "# " << comment << "\n";
    for (const auto& table : tables) {
        out << "table " << table.cell << " " << table.related_pin << " " << (table.when.empty() ? "-" : table.when) << " "
            << (table.output_rises ? "rise" : "fall") << " " << number(table.c_out) << " " << number(table.c_out_ac)
            << "\n";
        out << "calibration " << number(table.calibration_load.c1) << " " << number(table.calibration_load.r) << " "
            << number(table.calibration_load.c2) << "\n";
        for (const auto& curves : table.transitions) {
            out << "transition " << number(curves.transition) << "\n";
            out << "levels" << join(curves.levels) << "\n";
            out << "loads" << join(curves.loads) << "\n";
            for (const auto& times : curves.times) out << "times" << join(times) << "\n";
            if (!curves.calibration.empty()) out << "calibrated" << join(curves.calibration) << "\n";
        }
        out << "end\n";
    }
    return out.str();
}

std::vector<DriveTable> read_drive(const std::string& text, const std::string& source) {
    std::vector<DriveTable> tables;
    std::istringstream in(text);
    std::string line;
    int number_of_line = 0;
    bool open = false;
    bool calibrated = false;
    auto finish_curves = [&](const std::string& where) {
        if (!open || tables.back().transitions.empty()) return;
        const auto& curves = tables.back().transitions.back();
        if (curves.times.size() != curves.loads.size())
            throw std::runtime_error(where + ": transition " + number(curves.transition) + " has " +
                                     std::to_string(curves.times.size()) + " curves for " +
                                     std::to_string(curves.loads.size()) + " loads");
    };
    while (std::getline(in, line)) {
        ++number_of_line;
        std::string where = source + ":" + std::to_string(number_of_line);
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        if (keyword == "table") {
            if (open) throw std::runtime_error(where + ": a table starts before the last one ended");
            DriveTable table;
            std::string edge;
            if (!(words >> table.cell >> table.related_pin >> table.when >> edge))
                throw std::runtime_error(where + ": a table line needs a cell, a pin, a when, an edge and two C_out");
            if (table.when == "-") table.when.clear();
            if (edge != "rise" && edge != "fall") throw std::runtime_error(where + ": the edge '" + edge + "' is neither rise nor fall");
            table.output_rises = edge == "rise";
            auto parsed = numbers(words, where);
            if (parsed.size() != 2 || parsed[0] < 0 || parsed[1] < 0)
                throw std::runtime_error(where + ": a table line ends in C_out and its small-signal value, each 0 or more");
            table.c_out = parsed[0];
            table.c_out_ac = parsed[1];
            tables.push_back(table);
            open = true;
            calibrated = false;
        } else if (!open) {
            throw std::runtime_error(where + ": '" + keyword + "' stands outside a table");
        } else if (keyword == "calibration") {
            auto values = numbers(words, where);
            if (values.size() != 3 || values[0] < 0 || values[1] < 0 || values[2] < 0 || calibrated)
                throw std::runtime_error(where + ": a table has one calibration line of C1, R and C2, each 0 or more");
            tables.back().calibration_load = {values[0], values[1], values[2]};
            calibrated = true;
        } else if (keyword == "transition") {
            if (!calibrated) throw std::runtime_error(where + ": the table has no calibration line");
            finish_curves(where);
            auto values = numbers(words, where);
            if (values.size() != 1 || !(values[0] > 0)) throw std::runtime_error(where + ": a transition must be one positive number");
            auto& list = tables.back().transitions;
            if (!list.empty() && !(values[0] > list.back().transition))
                throw std::runtime_error(where + ": transitions must increase");
            DriveCurves curves;
            curves.transition = values[0];
            list.push_back(curves);
        } else if (keyword == "levels" || keyword == "loads" || keyword == "times" || keyword == "calibrated") {
            auto& list = tables.back().transitions;
            if (list.empty()) throw std::runtime_error(where + ": '" + keyword + "' comes before any transition");
            auto values = numbers(words, where);
            auto& curves = list.back();
            if (keyword == "levels") {
                check_increasing(values, "levels", where);
                if (!(values.front() > 0) || !(values.back() < 1)) throw std::runtime_error(where + ": levels must lie between 0 and 1");
                curves.levels = values;
            } else if (keyword == "loads") {
                check_increasing(values, "loads", where);
                if (!(values.front() > 0)) throw std::runtime_error(where + ": loads must be positive");
                curves.loads = values;
            } else if (keyword == "calibrated") {
                if (values.size() != curves.levels.size() || !curves.calibration.empty())
                    throw std::runtime_error(where + ": a transition has one calibrated line, a time for each level");
                check_increasing(values, "calibrated times", where);
                curves.calibration = values;
            } else {
                if (curves.levels.empty() || curves.loads.empty())
                    throw std::runtime_error(where + ": times come before the levels and loads");
                if (values.size() != curves.levels.size())
                    throw std::runtime_error(where + ": " + std::to_string(values.size()) + " times for " +
                                             std::to_string(curves.levels.size()) + " levels");
                check_increasing(values, "times", where);
                if (curves.times.size() == curves.loads.size()) throw std::runtime_error(where + ": more curves than loads");
                curves.times.push_back(values);
            }
        } else if (keyword == "end") {
            finish_curves(where);
            if (tables.back().transitions.empty()) throw std::runtime_error(where + ": a table has no transition");
            open = false;
        } else {
            throw std::runtime_error(where + ": unknown word '" + keyword + "'");
        }
    }
    if (open) throw std::runtime_error(source + ": the last table has no end");
    if (tables.empty()) throw std::runtime_error(source + ": no table");
    return tables;
}

const DriveTable& find_drive(const std::vector<DriveTable>& tables, const std::string& cell,
                             const std::string& related_pin, const std::string& when, bool output_rises) {
    for (const auto& table : tables)
        if (table.cell == cell && table.related_pin == related_pin && table.when == when &&
            table.output_rises == output_rises)
            return table;
    throw std::runtime_error("no driver current table of " + cell + " " + related_pin +
                             (when.empty() ? "" : " when " + when) + " with a " + (output_rises ? "rising" : "falling") +
                             " output");
}

}  // namespace kept::stage
