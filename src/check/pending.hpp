// Pending list rules
#pragma once

#include <string>
#include <vector>

namespace kept::check {

struct PendingRow {
    int line = 0;
    std::string key;
    std::string reason;
};

// Rows of signoff/pending; a row without a key and a reason of three words or more is an error
std::vector<PendingRow> read_pending(const std::string& text, const std::string& source);

// One message for every row that names an accuracy gate, which may never stand on the list
std::vector<std::string> gate_rows(const std::vector<PendingRow>& rows, const std::string& source);

// A judged member and whether it met its bound
struct Verdict {
    std::string id;
    bool pass = false;
};

// Every miss must stand on the list as PREFIX + id, and every such row must still miss
std::vector<std::string> unlisted_misses(const std::vector<Verdict>& verdicts, const std::vector<PendingRow>& rows,
                                         const std::string& prefix, const std::string& source);

}  // namespace kept::check
