// Liberty header reader
#include "liberty/header.hpp"

#include "common/strings.hpp"

#include <cctype>
#include <fstream>
#include <stdexcept>

#include "liberty/number.hpp"

namespace kept::liberty {

namespace {

std::string where(const std::string& source, int line)
{
    return line > 0 ? source + ":" + std::to_string(line) + ": " : source + ": ";
}

std::string library_name(const Group& library)
{
    return library.names.empty() ? std::string("library") : "library " + library.names.front().text;
}

const Attribute& require(const Group& library, const std::string& source, const std::string& name)
{
    const Attribute* attribute = library.attribute(name);
    if (!attribute)
        throw std::runtime_error(where(source, library.line) + library_name(library) + " has no " + name
                                 + " attribute");
    if (attribute->complex || attribute->values.size() != 1)
        throw std::runtime_error(where(source, attribute->line) + name + " must be a simple attribute");
    return *attribute;
}

double number(const Group& library, const std::string& source, const std::string& name)
{
    const Attribute& attribute = require(library, source, name);
    double value = 0;
    if (!to_number(attribute.values.front().text, value))
        throw std::runtime_error(where(source, attribute.line) + name + " value '" + attribute.values.front().text
                                 + "' is not a number");
    return value;
}

}  // namespace

double time_unit_seconds(const std::string& text)
{
    std::size_t split = 0;
    while (split < text.size() && !std::isalpha(static_cast<unsigned char>(text[split])))
        ++split;

    double count = 0;
    if (!to_number(std::string_view(text).substr(0, split), count) || count <= 0)
        throw std::runtime_error("time_unit '" + text + "' has no positive number");

    std::string unit = strings::lower(text.substr(split));
    if (unit == "s")
        return count;
    if (unit == "ms")
        return count * 1e-3;
    if (unit == "us")
        return count * 1e-6;
    if (unit == "ns")
        return count * 1e-9;
    if (unit == "ps")
        return count * 1e-12;
    if (unit == "fs")
        return count * 1e-15;
    throw std::runtime_error("time_unit '" + text + "' has an unknown unit");
}

double capacitance_unit_farads(double value, const std::string& unit)
{
    if (!(value > 0))
        throw std::runtime_error("capacitive_load_unit value must be positive");
    std::string word = strings::lower(unit);
    if (word == "ff")
        return value * 1e-15;
    if (word == "pf")
        return value * 1e-12;
    throw std::runtime_error("capacitive_load_unit unit '" + unit + "' is neither ff nor pf");
}

Header read_header(const Group& library, const std::string& source)
{
    Header header;

    // Read thresholds and derate
    header.input_threshold_pct_rise = number(library, source, "input_threshold_pct_rise");
    header.input_threshold_pct_fall = number(library, source, "input_threshold_pct_fall");
    header.output_threshold_pct_rise = number(library, source, "output_threshold_pct_rise");
    header.output_threshold_pct_fall = number(library, source, "output_threshold_pct_fall");
    header.slew_lower_threshold_pct_rise = number(library, source, "slew_lower_threshold_pct_rise");
    header.slew_lower_threshold_pct_fall = number(library, source, "slew_lower_threshold_pct_fall");
    header.slew_upper_threshold_pct_rise = number(library, source, "slew_upper_threshold_pct_rise");
    header.slew_upper_threshold_pct_fall = number(library, source, "slew_upper_threshold_pct_fall");
    header.slew_derate_from_library = number(library, source, "slew_derate_from_library");

    // Convert the time unit
    const Attribute& time = require(library, source, "time_unit");
    header.time_unit_text = time.values.front().text;
    try {
        header.time_unit = time_unit_seconds(header.time_unit_text);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(where(source, time.line) + error.what());
    }

    // Convert the capacitance unit
    const Attribute* load = library.attribute("capacitive_load_unit");
    if (!load)
        throw std::runtime_error(where(source, library.line) + library_name(library)
                                 + " has no capacitive_load_unit attribute");
    if (!load->complex || load->values.size() != 2)
        throw std::runtime_error(where(source, load->line) + "capacitive_load_unit must be written as (value, unit)");
    if (!to_number(load->values[0].text, header.capacitive_load_value))
        throw std::runtime_error(where(source, load->line) + "capacitive_load_unit value '" + load->values[0].text
                                 + "' is not a number");
    header.capacitive_load_text = load->values[1].text;
    try {
        header.capacitance_unit = capacitance_unit_farads(header.capacitive_load_value, header.capacitive_load_text);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(where(source, load->line) + error.what());
    }

    // Read the nominal corner
    header.nom_voltage = number(library, source, "nom_voltage");
    header.nom_temperature = number(library, source, "nom_temperature");
    header.nom_process = number(library, source, "nom_process");
    return header;
}

Header read_kit_header(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open kit Liberty file " + path);

    // Collect lines up to the first cell group
    std::string text;
    std::string line;
    bool found = false;
    while (std::getline(file, line)) {
        std::size_t first = line.find_first_not_of(" \t\r");
        if (first != std::string::npos && line.compare(first, 4, "cell") == 0) {
            std::size_t after = line.find_first_not_of(" \t", first + 4);
            if (after != std::string::npos && line[after] == '(') {
                found = true;
                break;
            }
        }
        text += line;
        text += '\n';
    }
    if (!found)
        throw std::runtime_error(path + ": no cell group found, so the library header has no end");

    // Close the library group where the cells would begin
    text += "}\n";
    Group library = parse(text, path);
    return read_header(library, path);
}

}  // namespace kept::liberty
