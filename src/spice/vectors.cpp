// ngspice vector files
#include "spice/vectors.hpp"

#include "common/strings.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>

namespace kept::spice {

namespace {

// Read with strtod rather than strings::parse_number, because std::stod refuses a subnormal value and
// ngspice can write one for a node that has all but settled. Hex and inf or nan words are refused.
bool read_number(const std::string& word, double& value) {
    if (word.empty() || word.find_first_not_of("0123456789+-.eE") != std::string::npos) return false;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && std::isfinite(value);
}

}  // namespace

const std::vector<double>& Vectors::column(const std::string& name) const {
    std::string wanted = strings::lower(name);
    if (wanted == "time") return time;
    for (std::size_t index = 0; index < names.size(); ++index)
        if (strings::lower(names[index]) == wanted) return values[index];

    std::string known = "time";
    for (const auto& known_name : names) known += " " + known_name;
    throw std::runtime_error(path + ": no vector named " + name + " (the file has " + known + ")");
}

Vectors read_vectors(const std::string& path) {
    auto fail = [&path](std::size_t line, const std::string& message) {
        throw std::runtime_error(path + ":" + std::to_string(line) + ": " + message);
    };

    std::ifstream in(path);
    if (!in) fail(1, "cannot open the vector file");

    Vectors vectors;
    vectors.path = path;
    std::string line, last_time;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto words = strings::split_words(line);

        // Take the names from the header
        if (number == 1) {
            if (words.empty()) fail(number, "no header of vector names");
            if (strings::lower(words[0]) != "time")
                fail(number, "the header begins with '" + words[0] + "', not time, as wr_vecnames would write it");
            vectors.names.assign(words.begin() + 1, words.end());
            vectors.values.resize(vectors.names.size());
            continue;
        }

        // Refuse a row without its line break, because a file cut inside the last number still reads
        if (in.eof()) fail(number, "the last row has no line break, so the file was cut short");
        if (words.size() != vectors.names.size() + 1)
            fail(number, "the header names " + std::to_string(vectors.names.size() + 1) + " columns but the row has " +
                             std::to_string(words.size()));

        // Read the row
        std::vector<double> row(words.size());
        for (std::size_t index = 0; index < words.size(); ++index)
            if (!read_number(words[index], row[index]))
                fail(number, "'" + words[index] + "' is not a finite number");
        if (!vectors.time.empty() && row[0] < vectors.time.back())
            fail(number, "time " + words[0] + " goes back from " + last_time);

        // Keep repeated time points, which ngspice writes at breakpoints
        vectors.time.push_back(row[0]);
        for (std::size_t index = 1; index < row.size(); ++index) vectors.values[index - 1].push_back(row[index]);
        last_time = words[0];
    }

    if (in.bad()) fail(number + 1, "cannot read the vector file");
    if (number == 0) fail(1, "the file is empty, with no header");
    if (vectors.time.empty()) fail(number + 1, "no rows after the header");
    return vectors;
}

std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& values, double level,
                               Direction direction, Which which, double after) {
    if (time.size() != values.size())
        throw std::invalid_argument("crossing: " + std::to_string(time.size()) + " times but " +
                                    std::to_string(values.size()) + " values");
    if (time.size() < 2) throw std::invalid_argument("crossing: fewer than 2 samples");
    if (!std::isfinite(level)) throw std::invalid_argument("crossing: the level is not finite");
    if (std::isnan(after)) throw std::invalid_argument("crossing: the start time is not a number");

    // Interpolate in ngspice's own order of operations, so that the same samples give the same bits
    auto interpolate = [&](std::size_t from, std::size_t to) -> std::optional<double> {
        double at = time[from] + (level - values[from]) * (time[to] - time[from]) / (values[to] - values[from]);
        if (!std::isfinite(at)) return std::nullopt;
        return at;
    };

    std::size_t kept = 0, previous = 0;
    bool above = false;
    std::optional<std::pair<std::size_t, std::size_t>> found;
    for (std::size_t index = 0; index < time.size(); ++index) {
        if (time[index] < after) continue;

        // Set the side from the second kept sample
        if (kept == 1) {
            above = values[index] >= level;
            bool entered = values[previous] <= level && values[index] >= level;
            if (entered && direction == Direction::rising && which == Which::first)
                return interpolate(previous, index);
        }

        // Follow the side, with a sample on the level crossing over
        if (kept > 1) {
            bool rise = !above && values[index] >= level;
            bool fall = above && values[index] <= level;
            if (rise || fall) {
                above = rise;
                if (rise == (direction == Direction::rising)) {
                    if (which == Which::first) return interpolate(previous, index);
                    found = {previous, index};
                }
            }
        }

        ++kept;
        previous = index;
    }

    if (!found) return std::nullopt;
    return interpolate(found->first, found->second);
}

}  // namespace kept::spice
