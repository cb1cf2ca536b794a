// SPICE subcircuit ports
#include "kit/netlist.hpp"

#include <sstream>
#include <stdexcept>

#include "common/files.hpp"
#include "common/strings.hpp"

namespace kept::kit {

namespace {

// Drop an inline comment, which ngspice starts with ; or a $ after a blank
std::string strip_comment(const std::string& line)
{
    for (std::size_t i = 0; i < line.size(); ++i) {
        if (line[i] == ';')
            return line.substr(0, i);
        if (line[i] == '$' && (i == 0 || line[i - 1] == ' ' || line[i - 1] == '\t'))
            return line.substr(0, i);
    }
    return line;
}

std::vector<std::string> logical_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        line = strip_comment(line);
        if (line.find_first_not_of(" \t") == std::string::npos)
            continue;
        if (line[first] == '+') {
            if (lines.empty())
                throw std::runtime_error("continuation line without a statement: '" + line + "'");
            lines.back() += " " + line.substr(first + 1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

}  // namespace

std::vector<std::string> subckt_ports(const std::string& spice_path, const std::string& cell)
{
    std::vector<std::string> ports;
    bool found = false;
    for (const auto& line : logical_lines(files::read_text(spice_path))) {
        auto words = strings::split_words(line);
        if (words.size() < 2 || strings::lower(words[0]) != ".subckt" || strings::lower(words[1]) != strings::lower(cell))
            continue;
        if (found)
            throw std::runtime_error("cell " + cell + " has more than one .subckt in '" + spice_path + "'");
        found = true;

        // Collect ports up to the first parameter
        for (std::size_t i = 2; i < words.size(); ++i) {
            if (words[i].find('=') != std::string::npos || strings::lower(words[i]) == "params:")
                break;
            ports.push_back(words[i]);
        }
    }
    if (!found)
        throw std::runtime_error("cell " + cell + " has no .subckt in '" + spice_path + "'");
    if (ports.empty())
        throw std::runtime_error(".subckt " + cell + " in '" + spice_path + "' has no ports");
    return ports;
}

}  // namespace kept::kit
