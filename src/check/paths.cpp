// Timed paths and the path gate
#include "check/paths.hpp"

#include "check/dcalc.hpp"
#include "common/files.hpp"
#include "common/strings.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kept::check {

namespace json = boost::json;

namespace {

std::string text_of(const json::value& value) {
    return std::string(value.get_string().data(), value.get_string().size());
}

}  // namespace

PathList read_path_list(const std::string& path) {
    json::value document;
    try {
        document = json::parse(files::read_text(path));
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
    auto fail = [&](const std::string& message) -> PathList { throw std::runtime_error(path + ": " + message); };
    auto text = [&](const json::object& object, const char* key, const std::string& where) {
        const json::value* value = object.if_contains(key);
        if (!value || !value->is_string() || value->get_string().empty()) fail(where + key + ": missing or not a name");
        return text_of(*value);
    };
    const json::object* top = document.if_object();
    if (!top) return fail("not one object");
    PathList list;
    list.design = text(*top, "design", "");
    const json::value* paths = top->if_contains("paths");
    if (!paths || !paths->is_array() || paths->get_array().empty()) return fail("paths: missing or empty");
    std::set<std::string> names;
    for (std::size_t index = 0; index < paths->get_array().size(); ++index) {
        std::string where = "paths[" + std::to_string(index) + "].";
        const json::object* item = paths->get_array()[index].if_object();
        if (!item) return fail(where + " not an object");
        spice::PathSpec spec;
        spec.name = text(*item, "name", where);
        spec.from = text(*item, "from", where);
        spec.to = text(*item, "to", where);
        const json::value* through = item->if_contains("through");
        if (!through || !through->is_array() || through->get_array().empty() || through->get_array().size() % 2)
            return fail(where + "through: missing, or not an input and an output pin for every cell");
        for (const auto& pin : through->get_array()) {
            if (!pin.is_string() || pin.get_string().empty()) return fail(where + "through: a pin that is no name");
            spec.through.push_back(text_of(pin));
        }
        if (!names.insert(spec.name).second) return fail(where + "name: " + spec.name + " is given twice");
        list.paths.push_back(spec);
    }
    return list;
}

std::vector<double> path_arrivals(const std::string& text, const std::vector<std::string>& pins,
                                  const std::string& name) {
    json::value document;
    try {
        document = json::parse(text);
    } catch (const std::exception& error) {
        throw std::runtime_error(name + ": not JSON: " + error.what());
    }
    auto fail = [&](const std::string& message) { throw std::runtime_error(name + ": " + message); };
    const json::object* top = document.if_object();
    const json::value* checks = top ? top->if_contains("checks") : nullptr;
    if (!checks || !checks->is_array()) fail("no checks list");
    if (checks->get_array().size() != 1)
        fail(std::to_string(checks->get_array().size()) + " paths, where one is expected");
    const json::value& check = checks->get_array().front();
    const json::value* points = check.is_object() ? check.get_object().if_contains("source_path") : nullptr;
    if (!points || !points->is_array()) fail("the path has no source_path");

    // Walk the points in order, taking each pin's arrival where the path passes it
    std::vector<double> arrivals;
    std::size_t next = 0;
    for (const auto& item : points->get_array()) {
        const json::object* point = item.if_object();
        const json::value* pin = point ? point->if_contains("pin") : nullptr;
        if (!pin || !pin->is_string()) fail("a point without a pin");
        if (next == pins.size() || text_of(*pin) != pins[next]) continue;
        const json::value* arrival = point->if_contains("arrival");
        if (!arrival || !arrival->is_number()) fail("point " + pins[next] + " has no arrival");
        arrivals.push_back(arrival->to_number<double>());
        ++next;
    }
    if (next != pins.size()) fail("the path does not pass " + pins[next] + " in its place");
    return arrivals;
}

std::map<std::string, std::map<std::string, StaPath>> read_time_paths(const std::string& text, const std::string& name,
                                                                     const std::vector<spice::PathSpec>& paths) {
    std::map<std::string, const spice::PathSpec*> specs;
    for (const auto& path : paths) specs[path.name] = &path;
    std::map<std::string, std::map<std::string, StaPath>> figures;
    std::istringstream in(text);
    std::string line;
    bool done = false;
    for (int number = 1; std::getline(in, line); ++number) {
        std::string where = name + ":" + std::to_string(number);
        if (done) throw std::runtime_error(where + ": a line after the last one");
        std::vector<std::string> fields = strings::split_tabs(line, 4);
        if (fields.size() == 2 && fields[0] == "done") {
            if (fields[1] != std::to_string(2 * paths.size()))
                throw std::runtime_error(where + ": the script timed " + fields[1] + " paths and edges of " +
                                         std::to_string(2 * paths.size()));
            done = true;
            continue;
        }
        if (fields.size() != 4 || (fields[0] != "sdf" && fields[0] != "elmore") || !specs.count(fields[1]) ||
            (fields[2] != "rise" && fields[2] != "fall"))
            throw std::runtime_error(where + ": garbled line '" + line.substr(0, 80) + "'");
        const spice::PathSpec& spec = *specs.at(fields[1]);
        std::vector<std::string> pins{spec.from};
        pins.insert(pins.end(), spec.through.begin(), spec.through.end());
        pins.push_back(spec.to);
        auto arrivals = path_arrivals(fields[3], pins, where);
        StaPath path;
        path.delay = arrivals.back() - arrivals.front();
        for (std::size_t k = 1; k + 1 < arrivals.size(); ++k) path.arrivals.push_back(arrivals[k] - arrivals.front());
        if (!figures[fields[0]].emplace(fields[1] + " " + fields[2], path).second)
            throw std::runtime_error(where + ": a second report of " + fields[1] + " " + fields[2]);
    }
    if (!done) throw std::runtime_error(name + ": the last line is missing, so the script did not finish");
    for (const char* kind : {"sdf", "elmore"})
        for (const auto& path : paths)
            for (const char* edge : {" rise", " fall"})
                if (!figures[kind].count(path.name + edge))
                    throw std::runtime_error(name + ": no " + kind + " report of " + path.name + edge);
    return figures;
}

std::vector<PathVerdict> judge_paths(const std::map<std::string, double>& ngspice,
                                     const std::map<std::string, StaPath>& sta) {
    if (ngspice.size() != sta.size()) throw std::runtime_error("ngspice and OpenSTA time different paths");
    std::vector<PathVerdict> verdicts;
    for (const auto& [path, reference] : ngspice) {
        auto found = sta.find(path);
        if (found == sta.end()) throw std::runtime_error("OpenSTA has no figure of path " + path);
        if (!(std::fabs(reference) > 0)) throw std::runtime_error("ngspice gives path " + path + " no delay");
        PathVerdict verdict{path, reference, found->second.delay, (found->second.delay - reference) / reference, false};
        verdict.pass = std::fabs(verdict.error) <= path_bound * (1 + 1e-12);
        verdicts.push_back(verdict);
    }
    return verdicts;
}

std::size_t worst_path(const std::vector<PathVerdict>& verdicts) {
    if (verdicts.empty()) throw std::invalid_argument("no path verdicts");
    std::size_t worst = 0;
    for (std::size_t index = 1; index < verdicts.size(); ++index)
        if (worse_error(verdicts[worst].error, verdicts[index].error) == 1) worst = index;
    return worst;
}

}  // namespace kept::check
