// Pending list rules
#include "check/pending.hpp"

#include "common/strings.hpp"

#include <algorithm>
#include <cctype>
#include <map>
#include <sstream>
#include <stdexcept>

namespace kept::check {

namespace {

// Checks of signoff that judge an accuracy gate of kind models
const char* const gate_checks[] = {"reference", "arcs"};

// Names under which the gates are known in the project
const char* const gate_names[] = {
    "kit median", "median error", "reference median", "unseen points", "judged half",
    "delay-table gate", "delay table gate", "timed paths", "path gate", "paths gate", "accuracy gate",
};

}  // namespace

std::vector<PendingRow> read_pending(const std::string& text, const std::string& source) {
    std::vector<PendingRow> rows;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string trimmed = line;
        trimmed.erase(0, trimmed.find_first_not_of(" \t\r"));
        if (trimmed.empty() || trimmed[0] == '#') continue;

        std::istringstream words(trimmed);
        PendingRow row;
        row.line = number;
        words >> row.key;
        std::string word;
        int count = 0;
        while (words >> word) {
            row.reason += (count ? " " : "") + word;
            ++count;
        }
        if (std::count(row.key.begin(), row.key.end(), ':') < 1 || row.key.front() == ':' || row.key.back() == ':')
            throw std::runtime_error(source + ":" + std::to_string(number) + ": key '" + row.key +
                                     "' is not NAME:CHECK or NAME:CHECK:ITEM");
        if (count < 3)
            throw std::runtime_error(source + ":" + std::to_string(number) + ": row " + row.key +
                                     " needs a reason of three words or more");
        rows.push_back(row);
    }
    return rows;
}

std::vector<std::string> gate_rows(const std::vector<PendingRow>& rows, const std::string& source) {
    std::vector<std::string> messages;
    for (const auto& row : rows) {
        std::string key = strings::lower(row.key);
        std::string check = key.substr(key.find(':') + 1);
        check = check.substr(0, check.find(':'));
        std::string named;
        for (const char* gate : gate_checks)
            if (check == gate) named = std::string("the check ") + gate;
        std::string text = key + " " + strings::lower(row.reason);
        for (const char* gate : gate_names)
            if (named.empty() && text.find(gate) != std::string::npos) named = std::string("'") + gate + "'";
        if (!named.empty())
            messages.push_back(source + ":" + std::to_string(row.line) + ": " + row.key + " names an accuracy gate (" +
                               named + "); a gate is never pending");
    }
    return messages;
}

std::vector<std::string> unlisted_misses(const std::vector<Verdict>& verdicts, const std::vector<PendingRow>& rows,
                                         const std::string& prefix, const std::string& source) {
    std::map<std::string, int> listed;
    for (const auto& row : rows)
        if (row.key.rfind(prefix, 0) == 0) listed[row.key.substr(prefix.size())] = row.line;

    std::vector<std::string> messages;
    for (const auto& verdict : verdicts) {
        auto found = listed.find(verdict.id);
        bool on_list = found != listed.end();
        if (on_list) listed.erase(found);
        if (!verdict.pass && !on_list)
            messages.push_back(verdict.id + " misses and is not listed as " + prefix + verdict.id + " in " + source);
        if (verdict.pass && on_list)
            messages.push_back(verdict.id + " passes but stands on " + source + ": remove the row");
    }
    for (const auto& [id, line] : listed)
        messages.push_back(source + ":" + std::to_string(line) + ": " + prefix + id + " names no judged case");
    return messages;
}

}  // namespace kept::check
