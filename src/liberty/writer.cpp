// KEPT Liberty writer
#include "liberty/writer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <stdexcept>
#include <utility>

#include "liberty/header.hpp"

namespace kept::liberty {

namespace {

std::string number(double value)
{
    if (!std::isfinite(value))
        throw std::invalid_argument("cannot write a number that is not finite");
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string quote(const std::string& text)
{
    std::string result = "\"";
    for (char c : text) {
        if (c == '\n' || c == '\r')
            throw std::invalid_argument("cannot write a line break inside a Liberty string");
        if (c == '"')
            result += '\\';
        result += c;
    }
    result += '"';
    return result;
}

std::string join(const std::vector<double>& list, double scale)
{
    std::string text;
    for (std::size_t k = 0; k < list.size(); ++k) {
        if (k > 0)
            text += ", ";
        text += number(list[k] / scale);
    }
    return text;
}

void require(const std::string& text, const std::string& what)
{
    if (text.empty())
        throw std::invalid_argument("cannot write " + what + ": it is empty");
}

bool close_to(double a, double b)
{
    return std::fabs(a - b) <= 1e-12 * std::max(std::fabs(a), std::fabs(b));
}

void check_table(const Table& table, const std::string& what)
{
    if (table.index_1.empty() || table.index_2.empty())
        throw std::invalid_argument(what + " has an empty index");
    if (table.values.size() != table.index_1.size() * table.index_2.size())
        throw std::invalid_argument(what + " has " + std::to_string(table.values.size()) + " values, expected "
                                    + std::to_string(table.index_1.size() * table.index_2.size()));
    for (const std::vector<double>* axis : {&table.index_1, &table.index_2})
        for (std::size_t k = 1; k < axis->size(); ++k)
            if (!((*axis)[k] > (*axis)[k - 1]))
                throw std::invalid_argument(what + " has an index that is not strictly increasing");
}

class Writer {
public:
    explicit Writer(const Library& library) : library_(library), header_(library.header) {}

    std::string run()
    {
        check_units();
        collect_templates();

        // Write comments above the library
        for (const std::string& comment : library_.comments) {
            std::size_t start = 0;
            while (true) {
                std::size_t end = comment.find('\n', start);
                std::string line = comment.substr(start, end == std::string::npos ? std::string::npos : end - start);
                for (std::size_t at = line.find("*/"); at != std::string::npos; at = line.find("*/"))
                    line.replace(at, 2, "* /");
                out_ += "/* " + line + " */\n";
                if (end == std::string::npos)
                    break;
                start = end + 1;
            }
        }

        require(library_.name, "library name");
        out_ += "library (" + quote(library_.name) + ") {\n";
        write_header();
        for (const auto& [key, name] : template_order_)
            write_template(name, key);
        for (const Cell& cell : library_.cells)
            write_cell(cell);
        out_ += "}\n";
        return std::move(out_);
    }

private:
    void line(int depth, const std::string& text)
    {
        out_.append(static_cast<std::size_t>(depth) * 2, ' ');
        out_ += text;
        out_ += '\n';
    }

    void simple(int depth, const std::string& name, const std::string& value)
    {
        line(depth, name + " : " + value + ";");
    }

    // Check that the numeric units agree with the unit text
    void check_units()
    {
        double seconds = 0;
        double farads = 0;
        try {
            seconds = time_unit_seconds(header_.time_unit_text);
            farads = capacitance_unit_farads(header_.capacitive_load_value, header_.capacitive_load_text);
        } catch (const std::runtime_error& error) {
            throw std::invalid_argument(std::string("cannot write the header: ") + error.what());
        }
        if (!close_to(seconds, header_.time_unit))
            throw std::invalid_argument("header time_unit " + number(header_.time_unit) + " s does not match '"
                                        + header_.time_unit_text + "'");
        if (!close_to(farads, header_.capacitance_unit))
            throw std::invalid_argument("header capacitance_unit " + number(header_.capacitance_unit)
                                        + " F does not match capacitive_load_unit("
                                        + number(header_.capacitive_load_value) + ", " + header_.capacitive_load_text
                                        + ")");
    }

    std::pair<std::string, std::string> key(const Table& table) const
    {
        return {join(table.index_1, header_.time_unit), join(table.index_2, header_.capacitance_unit)};
    }

    // Name one template per distinct index pair, in order of first use
    void collect_templates()
    {
        for (const Cell& cell : library_.cells)
            for (const Pin& pin : cell.pins)
                for (const TimingArc& arc : pin.timing)
                    for (const Table* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition,
                                               &arc.fall_transition}) {
                        check_table(*table, "a table of pin " + pin.name + " in cell " + cell.name);
                        auto pair = key(*table);
                        if (templates_.count(pair))
                            continue;
                        std::string name = "kept_" + std::to_string(table->index_1.size()) + "x"
                                           + std::to_string(table->index_2.size()) + "_"
                                           + std::to_string(templates_.size() + 1);
                        templates_.emplace(pair, name);
                        template_order_.emplace_back(pair, name);
                    }
    }

    void write_header()
    {
        line(1, "technology (\"cmos\");");
        simple(1, "delay_model", "table_lookup");
        simple(1, "time_unit", quote(header_.time_unit_text));
        simple(1, "voltage_unit", "\"1V\"");
        simple(1, "current_unit", "\"1mA\"");
        simple(1, "pulling_resistance_unit", "\"1kohm\"");
        simple(1, "leakage_power_unit", "\"1nW\"");
        line(1, "capacitive_load_unit (" + number(header_.capacitive_load_value) + ", "
                    + quote(header_.capacitive_load_text) + ");");
        simple(1, "nom_process", number(header_.nom_process));
        simple(1, "nom_temperature", number(header_.nom_temperature));
        simple(1, "nom_voltage", number(header_.nom_voltage));

        // Write operating conditions ahead of the default that names them,
        // because OpenSTA looks the default up as soon as it reads it
        require(library_.operating_conditions, "operating_conditions name");
        line(1, "operating_conditions (" + quote(library_.operating_conditions) + ") {");
        simple(2, "process", number(library_.process));
        simple(2, "temperature", number(library_.temperature));
        simple(2, "voltage", number(library_.voltage));
        line(1, "}");
        simple(1, "default_operating_conditions", quote(library_.operating_conditions));

        // Write thresholds and derate
        simple(1, "input_threshold_pct_rise", number(header_.input_threshold_pct_rise));
        simple(1, "input_threshold_pct_fall", number(header_.input_threshold_pct_fall));
        simple(1, "output_threshold_pct_rise", number(header_.output_threshold_pct_rise));
        simple(1, "output_threshold_pct_fall", number(header_.output_threshold_pct_fall));
        simple(1, "slew_lower_threshold_pct_rise", number(header_.slew_lower_threshold_pct_rise));
        simple(1, "slew_lower_threshold_pct_fall", number(header_.slew_lower_threshold_pct_fall));
        simple(1, "slew_upper_threshold_pct_rise", number(header_.slew_upper_threshold_pct_rise));
        simple(1, "slew_upper_threshold_pct_fall", number(header_.slew_upper_threshold_pct_fall));
        simple(1, "slew_derate_from_library", number(header_.slew_derate_from_library));

        for (const auto& [name, voltage] : library_.voltage_map) {
            require(name, "voltage_map name");
            line(1, "voltage_map (" + quote(name) + ", " + number(voltage) + ");");
        }
    }

    void write_template(const std::string& name, const std::pair<std::string, std::string>& indices)
    {
        line(1, "lu_table_template (" + quote(name) + ") {");
        simple(2, "variable_1", "input_net_transition");
        simple(2, "variable_2", "total_output_net_capacitance");
        line(2, "index_1 (" + quote(indices.first) + ");");
        line(2, "index_2 (" + quote(indices.second) + ");");
        line(1, "}");
    }

    void write_cell(const Cell& cell)
    {
        require(cell.name, "cell name");
        line(1, "cell (" + quote(cell.name) + ") {");
        simple(2, "area", number(cell.area));

        // Write power pins
        std::string power;
        std::string ground;
        for (const PgPin& pg : cell.pg_pins) {
            require(pg.name, "pg_pin name in cell " + cell.name);
            require(pg.pg_type, "pg_type of " + pg.name + " in cell " + cell.name);
            if (pg.pg_type == "primary_power" && power.empty())
                power = pg.name;
            if (pg.pg_type == "primary_ground" && ground.empty())
                ground = pg.name;
            line(2, "pg_pin (" + quote(pg.name) + ") {");
            simple(3, "pg_type", pg.pg_type);
            simple(3, "voltage_name", quote(pg.name));
            line(2, "}");
        }

        for (const Pin& pin : cell.pins)
            write_pin(cell, pin, power, ground);
        line(1, "}");
    }

    void write_pin(const Cell& cell, const Pin& pin, const std::string& power, const std::string& ground)
    {
        require(pin.name, "pin name in cell " + cell.name);
        require(pin.direction, "direction of pin " + pin.name + " in cell " + cell.name);
        double unit = header_.capacitance_unit;
        line(2, "pin (" + quote(pin.name) + ") {");
        simple(3, "direction", pin.direction);
        if (pin.direction != "output" || pin.rise_capacitance != 0 || pin.fall_capacitance != 0) {
            simple(3, "capacitance", number(std::max(pin.rise_capacitance, pin.fall_capacitance) / unit));
            simple(3, "rise_capacitance", number(pin.rise_capacitance / unit));
            simple(3, "fall_capacitance", number(pin.fall_capacitance / unit));
        }
        if (pin.max_transition != 0)
            simple(3, "max_transition", number(pin.max_transition / header_.time_unit));
        if (!pin.function.empty())
            simple(3, "function", quote(pin.function));
        if (pin.max_capacitance != 0)
            simple(3, "max_capacitance", number(pin.max_capacitance / unit));
        if (!power.empty())
            simple(3, "related_power_pin", quote(power));
        if (!ground.empty())
            simple(3, "related_ground_pin", quote(ground));

        for (const TimingArc& arc : pin.timing) {
            require(arc.related_pin, "related_pin of an arc to " + pin.name + " in cell " + cell.name);
            require(arc.timing_sense, "timing_sense of the arc " + arc.related_pin + " to " + pin.name);
            line(3, "timing () {");
            simple(4, "related_pin", quote(arc.related_pin));
            simple(4, "timing_sense", arc.timing_sense);
            simple(4, "timing_type", "combinational");
            if (!arc.when.empty())
                simple(4, "when", quote(arc.when));
            if (!arc.sdf_cond.empty())
                simple(4, "sdf_cond", quote(arc.sdf_cond));
            write_table("cell_rise", arc.cell_rise);
            write_table("cell_fall", arc.cell_fall);
            write_table("rise_transition", arc.rise_transition);
            write_table("fall_transition", arc.fall_transition);
            line(3, "}");
        }
        line(2, "}");
    }

    void write_table(const std::string& type, const Table& table)
    {
        auto indices = key(table);
        line(4, type + " (" + quote(templates_.at(indices)) + ") {");
        line(5, "index_1 (" + quote(indices.first) + ");");
        line(5, "index_2 (" + quote(indices.second) + ");");

        // Write one row per line, joined by backslash continuations
        std::string lead = "values (";
        std::string indent(lead.size(), ' ');
        std::size_t columns = table.index_2.size();
        for (std::size_t row = 0; row < table.index_1.size(); ++row) {
            std::vector<double> entries(table.values.begin() + static_cast<std::ptrdiff_t>(row * columns),
                                        table.values.begin() + static_cast<std::ptrdiff_t>((row + 1) * columns));
            bool last = row + 1 == table.index_1.size();
            line(5, (row == 0 ? lead : indent) + quote(join(entries, header_.time_unit)) + (last ? ");" : ", \\"));
        }
        line(4, "}");
    }

    const Library& library_;
    const Header& header_;
    std::string out_;
    std::map<std::pair<std::string, std::string>, std::string> templates_;
    std::vector<std::pair<std::pair<std::string, std::string>, std::string>> template_order_;
};

}  // namespace

std::string write(const Library& library)
{
    Writer writer(library);
    return writer.run();
}

void write_file(const Library& library, const std::string& path)
{
    std::string text = write(library);
    std::ofstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error("cannot open " + path + " for writing");
    file << text;
    file.close();
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

}  // namespace kept::liberty
