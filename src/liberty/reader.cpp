// KEPT Liberty reader
#include "liberty/reader.hpp"

#include <map>
#include <sstream>
#include <stdexcept>

#include "liberty/header.hpp"
#include "liberty/number.hpp"

namespace kept::liberty {

namespace {

const char* const transition_variable = "input_net_transition";
const char* const capacitance_variable = "total_output_net_capacitance";

struct Template {
    const Group* group = nullptr;
    std::string variable_1;
    std::string variable_2;
};

std::string group_label(const Group& group)
{
    return group.names.empty() ? group.type : group.type + " " + group.names.front().text;
}

class Reader {
public:
    explicit Reader(const std::string& source) : source_(source) {}

    Library read(const Group& top)
    {
        Library library;
        if (top.names.size() != 1)
            fail(top.line, "library group must have exactly one name");
        library.name = top.names.front().text;
        library.header = read_header(top, source_);
        time_ = library.header.time_unit;
        capacitance_ = library.header.capacitance_unit;

        read_conditions(top, library);

        // Read the voltage map
        for (const Attribute& attribute : top.attributes) {
            if (attribute.name != "voltage_map")
                continue;
            if (!attribute.complex || attribute.values.size() != 2)
                fail(attribute.line, "voltage_map must be written as (name, voltage)");
            library.voltage_map.emplace_back(attribute.values[0].text,
                                             to_value(attribute.values[1].text, attribute, "voltage_map"));
        }

        // Index the table templates
        for (const Group* group : top.groups_of("lu_table_template")) {
            if (group->names.size() != 1)
                fail(group->line, "lu_table_template must have exactly one name");
            Template entry;
            entry.group = group;
            entry.variable_1 = optional_text(*group, "variable_1");
            entry.variable_2 = optional_text(*group, "variable_2");
            if (!templates_.emplace(group->names.front().text, entry).second)
                fail(group->line, "lu_table_template " + group->names.front().text + " is defined twice");
        }

        for (const Group* group : top.groups_of("cell"))
            library.cells.push_back(read_cell(*group));
        return library;
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + message);
    }

    const Attribute* simple(const Group& group, const std::string& name) const
    {
        const Attribute* attribute = group.attribute(name);
        if (attribute && (attribute->complex || attribute->values.size() != 1))
            fail(attribute->line, name + " must be a simple attribute");
        return attribute;
    }

    double to_value(const std::string& text, const Attribute& attribute, const std::string& what) const
    {
        double value = 0;
        if (!to_number(text, value))
            fail(attribute.line, what + " value '" + text + "' is not a number");
        return value;
    }

    double required_number(const Group& group, const std::string& name) const
    {
        const Attribute* attribute = simple(group, name);
        if (!attribute)
            fail(group.line, group_label(group) + " has no " + name + " attribute");
        return to_value(attribute->values.front().text, *attribute, name);
    }

    double optional_number(const Group& group, const std::string& name, double fallback) const
    {
        const Attribute* attribute = simple(group, name);
        return attribute ? to_value(attribute->values.front().text, *attribute, name) : fallback;
    }

    std::string required_text(const Group& group, const std::string& name) const
    {
        const Attribute* attribute = simple(group, name);
        if (!attribute)
            fail(group.line, group_label(group) + " has no " + name + " attribute");
        return attribute->values.front().text;
    }

    std::string optional_text(const Group& group, const std::string& name) const
    {
        const Attribute* attribute = simple(group, name);
        return attribute ? attribute->values.front().text : std::string();
    }

    void read_conditions(const Group& top, Library& library) const
    {
        const Group* conditions = nullptr;
        std::vector<const Group*> all = top.groups_of("operating_conditions");
        if (const Attribute* chosen = simple(top, "default_operating_conditions")) {
            conditions = top.group("operating_conditions", chosen->values.front().text);
            if (!conditions)
                fail(chosen->line, "default_operating_conditions " + chosen->values.front().text
                                       + " names no operating_conditions group");
        } else if (all.size() == 1) {
            conditions = all.front();
        } else {
            fail(top.line, all.empty() ? "library has no operating_conditions group"
                                       : "library has several operating_conditions groups and no default");
        }
        if (conditions->names.size() != 1)
            fail(conditions->line, "operating_conditions group must have exactly one name");

        library.operating_conditions = conditions->names.front().text;
        library.process = required_number(*conditions, "process");
        library.voltage = required_number(*conditions, "voltage");
        library.temperature = required_number(*conditions, "temperature");
    }

    Cell read_cell(const Group& group) const
    {
        Cell cell;
        if (group.names.size() != 1)
            fail(group.line, "cell group must have exactly one name");
        cell.name = group.names.front().text;
        cell.area = required_number(group, "area");

        for (const Group& child : group.groups) {
            if (child.type == "pg_pin") {
                if (child.names.size() != 1)
                    fail(child.line, "pg_pin group must have exactly one name");
                cell.pg_pins.push_back({child.names.front().text, required_text(child, "pg_type")});
            } else if (child.type == "pin") {
                if (child.names.empty())
                    fail(child.line, "pin group in cell " + cell.name + " has no name");
                for (const Value& name : child.names)
                    cell.pins.push_back(read_pin(child, name.text));
            } else if (child.type == "bus" || child.type == "bundle") {
                fail(child.line, child.type + " groups are not supported (cell " + cell.name + ")");
            }
        }
        return cell;
    }

    Pin read_pin(const Group& group, const std::string& name) const
    {
        Pin pin;
        pin.name = name;
        pin.direction = required_text(group, "direction");
        if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout"
            && pin.direction != "internal")
            fail(simple(group, "direction")->line, "pin " + name + " has unknown direction " + pin.direction);

        // Read capacitance, letting rise and fall override it
        const Attribute* both = simple(group, "capacitance");
        const Attribute* rise = simple(group, "rise_capacitance");
        const Attribute* fall = simple(group, "fall_capacitance");
        if (pin.direction != "output" && !both && !(rise && fall))
            fail(group.line, "pin " + name + " has no capacitance");
        double common = both ? to_value(both->values.front().text, *both, "capacitance") : 0;
        pin.rise_capacitance = (rise ? to_value(rise->values.front().text, *rise, "rise_capacitance") : common)
                               * capacitance_;
        pin.fall_capacitance = (fall ? to_value(fall->values.front().text, *fall, "fall_capacitance") : common)
                               * capacitance_;

        pin.max_transition = optional_number(group, "max_transition", 0) * time_;
        pin.max_capacitance = optional_number(group, "max_capacitance", 0) * capacitance_;
        pin.function = optional_text(group, "function");

        for (const Group* timing : group.groups_of("timing"))
            read_timing(*timing, pin);
        return pin;
    }

    void read_timing(const Group& group, Pin& pin) const
    {
        TimingArc arc;
        std::string related = required_text(group, "related_pin");
        arc.timing_sense = required_text(group, "timing_sense");
        if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate"
            && arc.timing_sense != "non_unate")
            fail(simple(group, "timing_sense")->line, "unknown timing_sense " + arc.timing_sense);
        if (const Attribute* type = simple(group, "timing_type"))
            if (type->values.front().text != "combinational")
                fail(type->line, "timing_type " + type->values.front().text + " is not supported");
        arc.when = optional_text(group, "when");
        arc.sdf_cond = optional_text(group, "sdf_cond");

        std::string owner = "pin " + pin.name;
        arc.cell_rise = read_table(group, "cell_rise", owner);
        arc.cell_fall = read_table(group, "cell_fall", owner);
        arc.rise_transition = read_table(group, "rise_transition", owner);
        arc.fall_transition = read_table(group, "fall_transition", owner);

        // Add one arc per related pin
        std::istringstream names(related);
        std::string name;
        int count = 0;
        while (names >> name) {
            arc.related_pin = name;
            pin.timing.push_back(arc);
            ++count;
        }
        if (count == 0)
            fail(simple(group, "related_pin")->line, "related_pin of " + owner + " is empty");
    }

    std::vector<double> numbers(const Attribute& attribute, const std::string& text, const std::string& what) const
    {
        std::vector<double> list;
        std::size_t start = 0;
        while (true) {
            std::size_t comma = text.find(',', start);
            std::string field = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
            double value = 0;
            if (!to_number(field, value))
                fail(attribute.line, what + " entry '" + field + "' is not a number");
            list.push_back(value);
            if (comma == std::string::npos)
                return list;
            start = comma + 1;
        }
    }

    std::vector<double> axis(const Group& table, const Group& pattern, const std::string& name,
                             const std::string& what) const
    {
        const Attribute* attribute = table.attribute(name);
        if (!attribute)
            attribute = pattern.attribute(name);
        if (!attribute)
            fail(table.line, what + " has no " + name + " and neither has its template");
        if (!attribute->complex || attribute->values.size() != 1)
            fail(attribute->line, what + " " + name + " must be written as (\"v1, v2, ...\")");
        std::vector<double> list = numbers(*attribute, attribute->values.front().text, what + " " + name);
        for (std::size_t k = 1; k < list.size(); ++k)
            if (!(list[k] > list[k - 1]))
                fail(attribute->line, what + " " + name + " is not strictly increasing");
        return list;
    }

    Table read_table(const Group& timing, const std::string& type, const std::string& owner) const
    {
        std::vector<const Group*> found = timing.groups_of(type);
        if (found.empty())
            fail(timing.line, "timing group of " + owner + " has no " + type + " table");
        if (found.size() > 1)
            fail(found[1]->line, "timing group of " + owner + " has more than one " + type + " table");
        const Group& table = *found.front();
        std::string what = type + " of " + owner;

        // Check the template variables
        if (table.names.size() != 1)
            fail(table.line, what + " must name exactly one template");
        auto entry = templates_.find(table.names.front().text);
        if (entry == templates_.end())
            fail(table.line, what + " uses unknown template " + table.names.front().text);
        const Template& pattern = entry->second;
        bool swapped = false;
        if (pattern.variable_1 == transition_variable && pattern.variable_2 == capacitance_variable)
            swapped = false;
        else if (pattern.variable_1 == capacitance_variable && pattern.variable_2 == transition_variable)
            swapped = true;
        else
            fail(pattern.group->line, "template " + entry->first + " has variables '" + pattern.variable_1 + "' and '"
                                          + pattern.variable_2 + "', expected " + transition_variable + " and "
                                          + capacitance_variable);

        std::vector<double> first = axis(table, *pattern.group, "index_1", what);
        std::vector<double> second = axis(table, *pattern.group, "index_2", what);

        // Read values, one string per index_1 point
        const Attribute* values = table.attribute("values");
        if (!values)
            fail(table.line, what + " has no values");
        if (!values->complex)
            fail(values->line, what + " values must be written as (\"row\", ...)");
        if (values->values.size() != first.size())
            fail(values->line, what + " has " + std::to_string(values->values.size()) + " rows of values, expected "
                                   + std::to_string(first.size()) + " to match index_1");
        std::vector<double> grid;
        grid.reserve(first.size() * second.size());
        for (std::size_t row = 0; row < values->values.size(); ++row) {
            std::vector<double> entries = numbers(*values, values->values[row].text, what + " values");
            if (entries.size() != second.size())
                fail(values->line, what + " values row " + std::to_string(row + 1) + " has "
                                       + std::to_string(entries.size()) + " entries, expected "
                                       + std::to_string(second.size()) + " to match index_2");
            grid.insert(grid.end(), entries.begin(), entries.end());
        }

        // Convert to SI with transition on index_1
        Table result;
        const std::vector<double>& transitions = swapped ? second : first;
        const std::vector<double>& loads = swapped ? first : second;
        for (double value : transitions)
            result.index_1.push_back(value * time_);
        for (double value : loads)
            result.index_2.push_back(value * capacitance_);
        result.values.resize(grid.size());
        for (std::size_t i = 0; i < transitions.size(); ++i)
            for (std::size_t j = 0; j < loads.size(); ++j) {
                std::size_t from = swapped ? j * transitions.size() + i : i * loads.size() + j;
                result.values[i * loads.size() + j] = grid[from] * time_;
            }
        return result;
    }

    const std::string& source_;
    double time_ = 0;
    double capacitance_ = 0;
    std::map<std::string, Template> templates_;
};

}  // namespace

Library read_library(const Group& library, const std::string& source)
{
    Reader reader(source);
    return reader.read(library);
}

Library read_library_file(const std::string& path)
{
    return read_library(parse_file(path), path);
}

}  // namespace kept::liberty
