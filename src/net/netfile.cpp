// Net files
#include "net/netfile.hpp"

#include "common/json_fields.hpp"
#include "common/strings.hpp"

#include "net/units.hpp"

#include <boost/json.hpp>
#include <boost/json/basic_parser_impl.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <map>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kept::net {

namespace json = boost::json;

namespace {

using json_fields::Context;
using json_fields::element;
using json_fields::Entry;
using json_fields::kind_of;
using json_fields::load;
using json_fields::member;
using json_fields::parse;
using json_fields::text_of;

bool same_word(const std::string& left, const std::string& right) {
    return strings::lower(left) == strings::lower(right);
}

using strings::shortest;

// Unit of a key: the word written after a number, the unit that units::parse
// checks, and the scale suffix that ngspice gets
struct Unit {
    const char* word;
    const char* si_unit;
    bool per_length;
    const char* spice_suffix;
};

const Unit ohm_per_um{"ohm/um", "ohm", true, ""};
const Unit ph_per_um{"pH/um", "H", true, "p"};
const Unit ff_per_um{"fF/um", "F", true, "f"};
const Unit um{"um", "m", false, ""};
const Unit ohm{"ohm", "ohm", false, ""};
const Unit ph{"pH", "H", false, "p"};
const Unit ff{"fF", "F", false, "f"};
const Unit ps{"ps", "s", false, "p"};

struct Quantity {
    double si = 0;
    std::string spice;
};

// Split "20fF" or "20 fF", refusing any unit word but the key's own
double number_with_unit(const Context& context, const std::string& text, const std::string& field, const Unit& unit) {
    std::size_t end = std::min(text.find_first_not_of("0123456789+-.eE"), text.size());
    std::string number_text = text.substr(0, end);
    std::string word = text.substr(end);
    word.erase(0, std::min(word.find_first_not_of(" \t"), word.size()));

    char* stop = nullptr;
    double number = std::strtod(number_text.c_str(), &stop);
    if (number_text.empty() || *stop != '\0')
        context.fail(field, "'" + text + "' does not start with a plain decimal number");
    if (word.empty())
        context.fail(field, "'" + text + "' has no unit, where a plain number or a number with " + unit.word +
                                " is expected");
    if (!same_word(word, unit.word))
        context.fail(field, "'" + text + "' has the unit '" + word + "', where " + unit.word + " is expected");
    return number;
}

// Read a value in the unit that its key names, given as a number or as text with that unit
Quantity read_quantity(const Context& context, const json::value& value, const std::string& field, const Unit& unit,
                       bool positive) {
    double number = 0;
    if (value.is_number())
        number = value.to_number<double>();
    else if (value.is_string())
        number = number_with_unit(context, text_of(value.get_string()), field, unit);
    else
        context.fail(field, "is " + kind_of(value) + ", where a number in " + unit.word + " is expected");

    if (!std::isfinite(number)) context.fail(field, "is not a finite number");
    if (positive && number <= 0) context.fail(field, "must be positive, not " + shortest(number));
    if (number < 0) context.fail(field, "must not be negative, not " + shortest(number));
    // Drop the sign of a negative zero, which would reach the deck as "-0"
    if (number == 0) number = 0;

    // Convert through the units module, so that a number and a string of the same value agree exactly
    std::string text = shortest(number);
    Quantity quantity;
    try {
        quantity.si = units::parse(text + unit.word, unit.si_unit, field, unit.per_length).si;
    } catch (const std::exception& error) {
        context.fail(field, error.what());
    }
    quantity.spice = text + unit.spice_suffix;

    // ngspice drops a scale letter after an exponent, so such a value goes in scaled out
    if (text.find_first_of("eE") != std::string::npos && *unit.spice_suffix) {
        std::string suffix = unit.spice_suffix;
        if (suffix != "p" && suffix != "f") throw std::logic_error("no scale for the suffix " + suffix);
        quantity.spice = shortest(number * (suffix == "p" ? 1e-12 : 1e-15));
    }
    return quantity;
}

// A quantity of an entry in the unit that its key names
Quantity quantity(const Entry& entry, const char* key, const Unit& unit, bool positive = false) {
    return read_quantity(entry.context(), entry.get(key), entry.field(key), unit, positive);
}

// Handler for a second pass that finds keys given twice in one object.
// Boost.JSON keeps only the last of them, so a second "source" would vanish unseen.
class KeyCheck {
public:
    static constexpr std::size_t max_array_size = static_cast<std::size_t>(-1);
    static constexpr std::size_t max_object_size = static_cast<std::size_t>(-1);
    static constexpr std::size_t max_string_size = static_cast<std::size_t>(-1);
    static constexpr std::size_t max_key_size = static_cast<std::size_t>(-1);

    std::string duplicate;   // field of the first key given twice

    bool on_document_begin(json::error_code&) { return true; }
    bool on_document_end(json::error_code&) { return true; }
    bool on_array_begin(json::error_code&) { return open(true); }
    bool on_array_end(std::size_t, json::error_code&) { return close(); }
    bool on_object_begin(json::error_code&) { return open(false); }
    bool on_object_end(std::size_t, json::error_code&) { return close(); }
    bool on_string_part(json::string_view, std::size_t, json::error_code&) { return true; }
    bool on_string(json::string_view, std::size_t, json::error_code&) { return done(); }
    bool on_number_part(json::string_view, json::error_code&) { return true; }
    bool on_int64(std::int64_t, json::string_view, json::error_code&) { return done(); }
    bool on_uint64(std::uint64_t, json::string_view, json::error_code&) { return done(); }
    bool on_double(double, json::string_view, json::error_code&) { return done(); }
    bool on_bool(bool, json::error_code&) { return done(); }
    bool on_null(json::error_code&) { return done(); }
    bool on_comment_part(json::string_view, json::error_code&) { return true; }
    bool on_comment(json::string_view, json::error_code&) { return true; }

    bool on_key_part(json::string_view part, std::size_t, json::error_code&) {
        key_.append(part.data(), part.size());
        return true;
    }

    bool on_key(json::string_view part, std::size_t, json::error_code&) {
        key_.append(part.data(), part.size());
        Frame& top = frames_.back();
        top.key = key_;
        key_.clear();
        if (!top.keys.insert(top.key).second && duplicate.empty()) duplicate = path();
        return true;
    }

private:
    struct Frame {
        bool array = false;
        std::size_t index = 0;
        std::string key;
        std::set<std::string> keys;
    };

    bool open(bool array) {
        frames_.push_back(Frame{array, 0, {}, {}});
        return true;
    }

    bool close() {
        frames_.pop_back();
        return done();
    }

    // Step to the next element once a value inside an array is complete
    bool done() {
        if (!frames_.empty() && frames_.back().array) ++frames_.back().index;
        return true;
    }

    std::string path() const {
        std::string field;
        for (const Frame& frame : frames_)
            field = frame.array ? element(field, frame.index) : member(field, frame.key);
        return field;
    }

    std::vector<Frame> frames_;
    std::string key_;
};

void check_duplicate_keys(const Context& context, const std::string& text) {
    json::basic_parser<KeyCheck> parser{json::parse_options{}};
    json::error_code error;
    parser.write_some(false, text.data(), text.size(), error);
    if (error) context.fail("", "not valid JSON on the second pass, " + error.message());
    const std::string& duplicate = parser.handler().duplicate;
    if (!duplicate.empty()) context.fail(duplicate, "given more than once");
}

// Read a driver and check it against the library, naming the field of any fault
Driver read_driver(const Context& context, const json::value& value, const CellLookup& cells) {
    if (value.is_array()) context.fail("driver", "is an array, and a net has exactly one driver");
    Entry entry(context, value, "driver");
    entry.allow({"node", "cell", "pin", "when", "edge", "transition_ps"});
    Driver driver;
    driver.node = entry.text("node");
    driver.cell = entry.text("cell");
    driver.pin = entry.text("pin");
    if (const json::value* when = entry.find("when")) {
        if (!when->is_string())
            context.fail(entry.field("when"), "is " + kind_of(*when) + ", where a string is expected");
        driver.when = text_of(when->get_string());
    }
    std::string edge = entry.text("edge");
    if (edge != "rise" && edge != "fall") context.fail(entry.field("edge"), "'" + edge + "' is neither rise nor fall");
    driver.input_rises = edge == "rise";
    Quantity transition = quantity(entry, "transition_ps", ps);
    driver.transition = transition.si;
    driver.transition_text = transition.spice;

    if (!cells.output_rises) context.fail("driver", "cannot be checked, because no cell library was given");
    try {
        driver.output_rises = cells.output_rises(driver);
    } catch (const FieldError& error) {
        context.fail(entry.field(error.field().c_str()), error.what());
    }
    return driver;
}

}  // namespace

Net read_net(const std::string& path, const PinCapacitance& pin_capacitance) {
    CellLookup cells;
    if (pin_capacitance)
        cells.pin_capacitance = [pin_capacitance](const std::string& cell, const std::string& pin, std::optional<bool>) {
            return pin_capacitance(cell, pin);
        };
    return read_net(path, cells);
}

Net read_net(const std::string& path, const CellLookup& cells) {
    Context context{path, "net"};
    std::string text = load(context);
    json::value document = parse(context, text);
    if (!document.is_object())
        context.fail("", "the file holds " + kind_of(document) + ", where one net object is expected");

    // Name the net first, so that every later message carries it
    context.name = Entry(context, document, "").text("net");
    check_duplicate_keys(context, text);
    return read_net_json(path, document, cells);
}

std::string duplicate_key(const std::string& text) {
    json::basic_parser<KeyCheck> parser{json::parse_options{}};
    json::error_code error;
    parser.write_some(false, text.data(), text.size(), error);
    if (error) return "";
    return parser.handler().duplicate;
}

Net read_net_json(const std::string& path, const json::value& document, const CellLookup& cells) {
    Context context{path, "net"};
    Entry top(context, document, "");
    context.name = top.text("net");
    top.allow({"net", "note", "source", "driver", "edges", "sinks"});

    Net net;
    net.file = path;
    net.name = context.name;
    if (const json::value* note = top.find("note")) {
        if (!note->is_string()) context.fail("note", "is " + kind_of(*note) + ", where a string is expected");
        net.note = text_of(note->get_string());
    }

    // Read the source or the driver, never both
    bool has_source = top.find("source") != nullptr;
    bool has_driver = top.find("driver") != nullptr;
    if (has_source && has_driver) context.fail("driver", "given with a source, where a net has either one");
    if (!has_source && !has_driver) context.fail("source", "missing, and no driver is given instead");
    if (!has_driver) {
        const json::value& source_value = top.get("source");
        if (source_value.is_array()) context.fail("source", "is an array, and a net has exactly one source");
        Entry source(context, source_value, "source");
        source.allow({"node", "r_ohm", "l_ph", "ramp_ps"});
        net.source.node = source.text("node");
        Quantity rs = quantity(source, "r_ohm", ohm);
        Quantity ls = quantity(source, "l_ph", ph);
        net.source.rs = rs.si;
        net.source.rs_text = rs.spice;
        net.source.ls = ls.si;
        net.source.ls_text = ls.spice;
        if (source.find("ramp_ps")) net.source.ramp = quantity(source, "ramp_ps", ps).si;
    } else {
        net.driver = read_driver(context, top.get("driver"), cells);
        net.source.node = net.driver->node;
        net.source.rs_text = "0";
        net.source.ls_text = "0";
    }

    // Read the edges as written
    const json::array& edges = top.array("edges");
    if (edges.empty()) context.fail("edges", "is empty, and a net needs at least one edge");
    for (std::size_t index = 0; index < edges.size(); ++index) {
        Entry entry(context, edges[index], element("edges", index));
        entry.allow({"name", "from", "to", "length_um", "r_ohm_per_um", "l_ph_per_um", "c_ff_per_um"});
        Edge edge;
        if (entry.find("name")) edge.name = entry.text("name");
        edge.from = entry.text("from");
        edge.to = entry.text("to");
        if (edge.to == edge.from) context.fail(entry.field("to"), edge.to + " is the same node as from");

        Quantity length = quantity(entry, "length_um", um, true);
        Quantity r = quantity(entry, "r_ohm_per_um", ohm_per_um);
        Quantity l = quantity(entry, "l_ph_per_um", ph_per_um);
        Quantity c = quantity(entry, "c_ff_per_um", ff_per_um);
        edge.length = length.si;
        edge.r = r.si * length.si;
        edge.l = l.si * length.si;
        edge.c = c.si * length.si;
        edge.length_um_text = length.spice;
        edge.r_per_um_text = r.spice;
        edge.l_per_um_text = l.spice;
        edge.c_per_um_text = c.spice;
        net.edges.push_back(edge);
    }

    // Read the sinks, leaving pin loads for later
    const json::array& sinks = top.array("sinks");
    if (sinks.empty()) context.fail("sinks", "is empty, and a net needs at least one sink");
    for (std::size_t index = 0; index < sinks.size(); ++index) {
        Entry entry(context, sinks[index], element("sinks", index));
        entry.allow({"node", "c_ff", "pin"});
        Sink sink;
        sink.node = entry.text("node");
        bool has_load = entry.find("c_ff") != nullptr;
        bool has_pin = entry.find("pin") != nullptr;
        if (has_load && has_pin)
            context.fail(element("sinks", index), "has both c_ff and pin, where exactly one is expected");
        if (!has_load && !has_pin) context.fail(entry.field("c_ff"), "missing, and no pin is given instead");
        if (has_load) {
            Quantity load = quantity(entry, "c_ff", ff);
            sink.load = load.si;
            sink.load_text = load.spice;
        } else {
            sink.pin = entry.text("pin");
            std::size_t slash = sink.pin.find('/');
            if (slash == 0 || slash == std::string::npos || slash + 1 == sink.pin.size() ||
                sink.pin.find('/', slash + 1) != std::string::npos)
                context.fail(entry.field("pin"), "'" + sink.pin + "' is not of the form CELL/PIN");
        }
        net.sinks.push_back(sink);
    }

    // Number the nodes, source first, then by first appearance in the edges
    std::map<std::string, std::size_t> node_index;
    auto add_node = [&](const std::string& node) {
        if (node_index.emplace(node, net.nodes.size()).second) net.nodes.push_back(node);
    };
    add_node(net.source.node);
    for (const Edge& edge : net.edges) {
        add_node(edge.from);
        add_node(edge.to);
    }

    // Find the first edge, in file order, whose ends are already joined
    std::vector<std::size_t> group(net.nodes.size());
    std::iota(group.begin(), group.end(), 0);
    auto root = [&](std::size_t node) {
        while (group[node] != node) node = group[node] = group[group[node]];
        return node;
    };
    for (std::size_t index = 0; index < net.edges.size(); ++index) {
        const Edge& edge = net.edges[index];
        std::size_t from = root(node_index[edge.from]);
        std::size_t to = root(node_index[edge.to]);
        if (from != to) {
            group[from] = to;
            continue;
        }
        const std::string& source_node = net.source.node;
        if (edge.from == source_node || edge.to == source_node) {
            const std::string& other = edge.from == source_node ? edge.to : edge.from;
            context.fail(element("edges", index), "gives " + other + " a second path to the source node " +
                                                      source_node + ", so the source is no longer the only root");
        }
        context.fail(element("edges", index), "closes a cycle, because " + edge.from + " and " + edge.to +
                                                  " are already joined by earlier edges");
    }

    // Turn every edge away from the source, walking out from it
    std::vector<std::vector<std::size_t>> touching(net.nodes.size());
    for (std::size_t index = 0; index < net.edges.size(); ++index) {
        touching[node_index[net.edges[index].from]].push_back(index);
        touching[node_index[net.edges[index].to]].push_back(index);
    }
    if (touching[0].empty()) context.fail("source.node", net.source.node + " is on no edge");
    std::vector<bool> oriented(net.edges.size(), false);
    std::vector<std::size_t> queue{0};
    for (std::size_t next = 0; next < queue.size(); ++next) {
        const std::string& nearer = net.nodes[queue[next]];
        for (std::size_t index : touching[queue[next]]) {
            if (oriented[index]) continue;
            oriented[index] = true;
            Edge& edge = net.edges[index];
            if (edge.from != nearer) std::swap(edge.from, edge.to);
            queue.push_back(node_index[edge.to]);
        }
    }
    for (std::size_t index = 0; index < net.edges.size(); ++index) {
        const Edge& edge = net.edges[index];
        if (!oriented[index])
            context.fail(element("edges", index), edge.from + " and " + edge.to +
                                                      " cannot be reached from the source node " + net.source.node);
    }

    // Name unnamed edges after their ends, and refuse a name used twice
    std::map<std::string, std::size_t> edge_index;
    for (std::size_t index = 0; index < net.edges.size(); ++index) {
        Edge& edge = net.edges[index];
        if (edge.name.empty()) edge.name = edge.from + "-" + edge.to;
        auto [found, added] = edge_index.emplace(edge.name, index);
        if (!added)
            context.fail(member(element("edges", index), "name"),
                         edge.name + " is already the name of " + element("edges", found->second));
    }

    // Check that every sink sits on the tree, one to a node
    std::map<std::string, std::size_t> sink_index;
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        const std::string& node = net.sinks[index].node;
        std::string field = member(element("sinks", index), "node");
        if (!node_index.count(node))
            context.fail(field, node + " is on no edge, so no path leads to it from the source");
        auto [found, added] = sink_index.emplace(node, index);
        if (!added) context.fail(field, node + " already has a sink, " + element("sinks", found->second));
    }

    // Look up the pin loads
    for (std::size_t index = 0; index < net.sinks.size(); ++index) {
        Sink& sink = net.sinks[index];
        if (sink.pin.empty()) continue;
        std::string field = member(element("sinks", index), "pin");
        if (!cells.pin_capacitance)
            context.fail(field, "no capacitance for " + sink.pin + ", because no cell library was given");
        std::size_t slash = sink.pin.find('/');
        double load = 0;
        std::optional<bool> rising;
        if (net.driver) rising = net.driver->output_rises;
        try {
            load = cells.pin_capacitance(sink.pin.substr(0, slash), sink.pin.substr(slash + 1), rising);
        } catch (const std::exception& error) {
            context.fail(field, "no capacitance for " + sink.pin + ": " + error.what());
        } catch (...) {
            context.fail(field, "no capacitance for " + sink.pin);
        }
        if (!std::isfinite(load) || load <= 0)
            context.fail(field, "the capacitance of " + sink.pin + " is " + shortest(load) +
                                    " F, where a positive value is expected");
        sink.load = load;
        sink.load_text = shortest(load);
    }

    return net;
}

std::vector<std::string> path_to(const Net& net, const std::string& node) {
    std::map<std::string, const Edge*> edge_into;
    for (const Edge& edge : net.edges) edge_into[edge.to] = &edge;
    if (node != net.source.node && !edge_into.count(node))
        throw std::runtime_error(net.file + ": net " + net.name + ": no node " + node);

    // Walk back to the source, giving up after as many steps as there are edges
    std::vector<std::string> path;
    for (std::string at = node; at != net.source.node;) {
        auto found = edge_into.find(at);
        if (found == edge_into.end() || path.size() == net.edges.size())
            throw std::runtime_error(net.file + ": net " + net.name + ": no path from the source to " + node);
        path.push_back(found->second->name);
        at = found->second->from;
    }
    std::reverse(path.begin(), path.end());
    return path;
}

}  // namespace kept::net
