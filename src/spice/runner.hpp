// ngspice sweep runner
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace kept::spice {

// One simulation point. Its values line up with Sweep::columns and are
// written as ngspice reads them.
struct Point {
    std::string key;
    std::vector<std::string> values;
};

struct Result {
    std::string key;
    bool ok = false;
    std::map<std::string, double> values;   // every measure, and any further value of its line
    std::string reason;
    std::string files;                       // folder of the files kept from its shard's run, if any
};

// Read the files that a shard's run wrote into its folder, adding values to the results of its points in order.
// A point whose file is missing or garbled is failed with a reason. Files that must outlive the run go into the
// folder's keep/, which is cached with the shard.
using FileReader = std::function<void(const std::filesystem::path& folder, const std::vector<std::size_t>& members,
                                      std::vector<Result>& results)>;

// A deck template and its points. The template holds {{NAME}} fields, a
// {{lists}} field that becomes one `set` line per column, and {{indices}},
// the words of the `foreach` loop. The loop must echo one line per point:
// `KEPT_POINT $i name=value ...`.
struct Sweep {
    std::string name;
    std::string deck_template;
    std::map<std::string, std::string> fields;
    std::vector<std::string> columns;
    std::vector<Point> points;
    std::vector<std::string> measures;
    FileReader read_files;           // values read from files after the run, as well as from the echo lines
    std::size_t shard_points = 100;
    std::size_t group_points = 1;    // consecutive points that share one transient

    // Shards as lists of points, in place of the cut by count
    std::vector<std::vector<std::size_t>> shards;

    // Fields of one shard's deck, added to the sweep's own, for circuits that differ from shard to shard
    std::function<std::map<std::string, std::string>(const std::vector<std::size_t>& members)> shard_fields;
};

struct Options {
    std::string build_dir = "build";
    int jobs = 0;  // 0: the number of cores
    std::string ngspice = "ngspice";
    bool use_cache = true;
    std::function<void(const std::string&)> progress;
};

struct Outcome {
    std::vector<Result> results;  // in the order of Sweep::points
    std::size_t failed = 0;
    std::size_t simulated = 0;     // points run now, not taken from the cache
    std::size_t shards = 0;
    std::size_t cached_shards = 0;
    double seconds = 0;
    double ngspice_seconds = 0;    // summed over the shards simulated now
};

// Most points a shard may hold: ngspice's set takes no list of more values
constexpr std::size_t max_shard_points = 998;

// Lines of the .spiceinit that every run folder gets
extern const char* const spiceinit_text;

std::string fill(const std::string& text, const std::map<std::string, std::string>& fields);
// Shards of about shard_points points; each run of `group` consecutive points stays in one shard, in order
std::vector<std::vector<std::size_t>> shard_plan(std::size_t points, std::size_t shard_points, std::size_t group = 1);
std::string shard_deck(const Sweep& sweep, const std::vector<std::size_t>& members);
std::vector<Result> parse_output(const std::string& output, const Sweep& sweep,
                                 const std::vector<std::size_t>& members);
// Result lines of the points as parse_output reads them, every value at full precision
std::string result_lines(const std::vector<Result>& results);
std::string ngspice_version(const std::string& ngspice);
std::vector<std::string> included_files(const std::string& deck_text);
std::string cache_key(const std::string& deck_text, const std::string& version);

Outcome run(const Sweep& sweep, const Options& options);

// Levels of the measured crossings, as fractions of a rising swing
struct Crossings {
    double input = 0.5;
    double low = 0.2;
    double delay = 0.5;
    double high = 0.8;
};

// meas lines from the input's crossing to each node's first crossing of low, delay, high and 90%,
// with the echo line of the point. One node gives the names low, delay, high and d90; several
// add _1, _2 and so on in node order.
std::string crossing_block(const std::vector<std::string>& nodes, const Crossings& levels);
std::vector<std::string> crossing_names(std::size_t nodes);

}  // namespace kept::spice
