// The grid of ideal-source nets and the fixed draw
#include "fit/grid.hpp"

#include "common/files.hpp"
#include "common/strings.hpp"
#include "moments/tree.hpp"
#include "net/netfile.hpp"
#include "net/units.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <stdexcept>

namespace kept::fit {

namespace json = boost::json;

namespace {

using strings::shortest;

class Reader {
public:
    explicit Reader(std::string file) : file_(std::move(file)) {}

    [[noreturn]] void fail(const std::string& key, const std::string& message) const {
        throw std::runtime_error(file_ + ": " + key + ": " + message);
    }

    const json::object& object(const json::value& value, const std::string& key) const {
        if (!value.is_object()) fail(key, "an object is expected");
        return value.get_object();
    }

    const json::value& get(const json::object& object, const std::string& key, const std::string& where) const {
        const json::value* value = object.if_contains(key);
        if (!value) fail(where + key, "missing");
        return *value;
    }

    std::string text(const json::object& object, const std::string& key, const std::string& where = "") const {
        const json::value& value = get(object, key, where);
        if (!value.is_string() || value.get_string().empty()) fail(where + key, "a non-empty string is expected");
        return std::string(value.get_string().c_str());
    }

    // A list of numbers, each above zero unless zero_allowed, kept as the shortest text that reads back the same
    std::vector<std::string> numbers(const json::object& object, const std::string& key, const std::string& where = "",
                                     bool zero_allowed = false) const {
        const json::value& value = get(object, key, where);
        if (!value.is_array() || value.get_array().empty()) fail(where + key, "a non-empty array of numbers is expected");
        std::vector<std::string> texts;
        for (const auto& item : value.get_array()) {
            if (!item.is_number()) fail(where + key, "holds something other than a number");
            double number = item.to_number<double>();
            if (!std::isfinite(number) || number < 0 || (number == 0 && !zero_allowed))
                fail(where + key, "holds " + shortest(number) + ", where " + (zero_allowed ? "0 or more" : "a positive number") +
                                      " is expected");
            texts.push_back(shortest(number));
        }
        return texts;
    }

    std::string number(const json::object& object, const std::string& key, const std::string& where) const {
        const json::value& value = get(object, key, where);
        if (!value.is_number()) fail(where + key, "a number is expected");
        double number = value.to_number<double>();
        if (!std::isfinite(number) || number < 0) fail(where + key, "must not be negative");
        return shortest(number);
    }

    void allow(const json::object& object, std::initializer_list<const char*> keys, const std::string& where) const {
        for (const auto& item : object)
            if (std::find_if(keys.begin(), keys.end(), [&](const char* known) { return item.key() == known; }) ==
                keys.end())
                fail(where + std::string(item.key()), "unknown key");
    }

private:
    std::string file_;
};

int position(const std::vector<std::string>& list, const std::string& value) {
    return static_cast<int>(std::find(list.begin(), list.end(), value) - list.begin());
}

units::Value quantity(const std::string& text, const std::string& word, const std::string& unit, const std::string& key,
                      bool per_length = false) {
    return units::parse(text + word, unit, key, per_length);
}

}  // namespace

std::string role_name(Role role) {
    switch (role) {
    case Role::train:
        return "train";
    case Role::judge:
        return "judge";
    case Role::draw:
        return "draw";
    case Role::probe:
        return "probe";
    }
    return "?";
}

Grid read_grid(const std::string& path) {
    Reader reader(path);
    json::value document;
    std::string text = files::read_text(path);
    json::error_code error;
    document = json::parse(text, error);
    if (error) reader.fail("top level", "not valid JSON, " + error.message());
    const auto& top = reader.object(document, "top level");
    reader.allow(top, {"note", "lines", "length_um", "rs_ohm", "ct_ff", "transition_ps", "step"}, "");

    Grid grid;
    grid.file = path;
    const json::value& lines = reader.get(top, "lines", "");
    if (!lines.is_array() || lines.get_array().empty()) reader.fail("lines", "a non-empty array is expected");
    for (std::size_t index = 0; index < lines.get_array().size(); ++index) {
        std::string where = "lines[" + std::to_string(index) + "].";
        const auto& entry = reader.object(lines.get_array()[index], where);
        reader.allow(entry, {"name", "r_ohm_per_um", "l_ph_per_um", "c_ff_per_um", "ls_ph"}, where);
        GridLine line;
        line.name = reader.text(entry, "name", where);
        line.r_per_um = reader.number(entry, "r_ohm_per_um", where);
        line.l_per_um = reader.number(entry, "l_ph_per_um", where);
        line.c_per_um = reader.number(entry, "c_ff_per_um", where);
        line.ls = reader.numbers(entry, "ls_ph", where, true);
        for (const auto& other : grid.lines)
            if (other.name == line.name) reader.fail(where + "name", "'" + line.name + "' is given twice");
        grid.lines.push_back(line);
    }
    grid.lengths = reader.numbers(top, "length_um");
    grid.rs = reader.numbers(top, "rs_ohm");
    grid.ct = reader.numbers(top, "ct_ff");
    grid.transitions = reader.numbers(top, "transition_ps");

    const auto& step = reader.object(reader.get(top, "step", ""), "step");
    reader.allow(step, {"line", "length_um", "rs_ohm"}, "step.");
    grid.step_line = reader.text(step, "line", "step.");
    grid.step_lengths = reader.numbers(step, "length_um", "step.");
    grid.step_rs = reader.numbers(step, "rs_ohm", "step.");
    if (std::none_of(grid.lines.begin(), grid.lines.end(), [&](const GridLine& line) { return line.name == grid.step_line; }))
        reader.fail("step.line", "'" + grid.step_line + "' is not one of the lines");
    for (const auto& length : grid.step_lengths)
        if (position(grid.lengths, length) == static_cast<int>(grid.lengths.size()))
            reader.fail("step.length_um", length + " is not one of the grid's lengths");
    for (const auto& rs : grid.step_rs)
        if (position(grid.rs, rs) == static_cast<int>(grid.rs.size()))
            reader.fail("step.rs_ohm", rs + " is not one of the grid's source resistances");
    return grid;
}

bool trains(const std::array<int, 4>& index) { return (index[0] + index[1] + index[2] + index[3]) % 2 == 0; }

std::vector<Sample> grid_samples(const Grid& grid) {
    std::vector<Sample> samples;
    auto add = [&](const GridLine& kind, const std::string& ls, const std::string& length, const std::string& rs,
                   const std::string& ct, const std::string& transition, int input) {
        std::string key = kind.name + "/" + length + "um/" + rs + "ohm/" + ls + "pH/" + ct + "fF/" +
                          (input == 0 ? std::string("step") : transition + "ps");
        auto r = quantity(kind.r_per_um, "ohm/um", "ohm", key, true);
        auto l = quantity(kind.l_per_um, "pH/um", "H", key, true);
        auto c = quantity(kind.c_per_um, "fF/um", "F", key, true);
        auto metres = quantity(length, "um", "m", key);
        auto source_r = quantity(rs, "ohm", "ohm", key);
        auto source_l = quantity(ls, "pH", "H", key);
        auto load = quantity(ct, "fF", "F", key);

        Sample sample;
        sample.key = key;
        sample.group = kind.name;
        sample.step = input == 0;
        sample.transition = input == 0 ? 0 : quantity(transition, "ps", "s", key).si;
        sample.line = {r.si * metres.si, l.si * metres.si, c.si * metres.si, source_r.si, source_l.si, load.si};
        sample.path = poles::line_path(sample.line);
        sample.spice = {{"rpu", r.spice}, {"lpu", l.spice}, {"cpu", c.spice}, {"length", length},
                        {"rs", source_r.spice}, {"ls", source_l.spice}, {"ct", load.spice}};
        sample.index = {position(grid.lengths, length), position(grid.rs, rs), position(grid.ct, ct), input};
        sample.role = trains(sample.index) ? Role::train : Role::judge;
        samples.push_back(sample);
    };

    // Ramps on every line, then the step on its own span
    for (const auto& kind : grid.lines)
        for (const auto& ls : kind.ls)
            for (const auto& length : grid.lengths)
                for (const auto& rs : grid.rs)
                    for (const auto& ct : grid.ct)
                        for (std::size_t input = 0; input < grid.transitions.size(); ++input)
                            add(kind, ls, length, rs, ct, grid.transitions[input], static_cast<int>(input) + 1);
    for (const auto& kind : grid.lines) {
        if (kind.name != grid.step_line) continue;
        for (const auto& ls : kind.ls)
            for (const auto& length : grid.step_lengths)
                for (const auto& rs : grid.step_rs)
                    for (const auto& ct : grid.ct) add(kind, ls, length, rs, ct, "", 0);
    }
    return samples;
}

std::vector<net::Net> read_draw(const std::string& folder) {
    std::vector<std::string> paths;
    std::error_code error;
    if (!std::filesystem::is_directory(folder, error)) throw std::runtime_error(folder + ": no such folder of drawn nets");
    for (const auto& entry : std::filesystem::directory_iterator(folder))
        if (entry.path().extension() == ".json") paths.push_back(entry.path().string());
    std::sort(paths.begin(), paths.end());
    if (paths.empty()) throw std::runtime_error(folder + ": holds no net files");
    std::vector<net::Net> nets;
    for (const auto& path : paths) {
        auto net = net::read_net(path);
        for (const auto& sink : net.sinks)
            if (!sink.pin.empty()) throw std::runtime_error(path + ": a drawn net must load its sinks with c_ff");
        nets.push_back(net);
    }
    return nets;
}

std::vector<Sample> draw_samples(const std::vector<net::Net>& nets, const poles::Levels& levels, int segments,
                                 Role role, std::size_t first) {
    std::vector<Sample> samples;
    for (std::size_t index = 0; index < nets.size(); ++index) {
        const auto& net = nets[index];

        for (const auto& sink : net.sinks) {
            Sample sample;
            sample.key = net.name + "/" + sink.node;
            sample.role = role;
            sample.group = role == Role::probe ? "probe" : net.edges.size() == 1 ? "draw line" : "draw tree";
            sample.step = net.source.ramp == 0;
            if (sample.step) throw std::runtime_error(net.file + ": a drawn net needs a ramp");
            // A net file gives the full ramp, and the thresholds turn it into a Liberty transition
            sample.transition = net.source.ramp * (levels.high - levels.low) / levels.derate;
            sample.net = first + index;
            sample.sink = sink.node;
            sample.path = poles::tree_path(net, sink.node, moments::Segment::pi, segments);
            if (net.edges.size() == 1) {
                const auto& edge = net.edges.front();
                sample.line = {edge.r, edge.l, edge.c, net.source.rs, net.source.ls, sink.load};
                sample.spice = {{"rpu", edge.r_per_um_text}, {"lpu", edge.l_per_um_text}, {"cpu", edge.c_per_um_text},
                                {"length", edge.length_um_text}, {"rs", net.source.rs_text},
                                {"ls", net.source.ls_text}, {"ct", sink.load_text}};
            }
            samples.push_back(sample);
        }
    }
    return samples;
}

}  // namespace kept::fit
