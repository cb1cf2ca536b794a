// LEF cell sizes
#include "kit/lef.hpp"

#include <sstream>
#include <stdexcept>
#include <vector>

#include "common/files.hpp"
#include "common/strings.hpp"

namespace kept::kit {

namespace {

std::vector<std::string> lef_tokens(const std::string& text)
{
    std::vector<std::string> tokens;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        for (auto& word : strings::split_words(line)) {
            // Split a trailing semicolon off its word
            if (word.size() > 1 && word.back() == ';') {
                tokens.push_back(word.substr(0, word.size() - 1));
                tokens.push_back(";");
            } else {
                tokens.push_back(word);
            }
        }
    }
    return tokens;
}

double positive_number(const std::string& word, const std::string& cell, const std::string& path)
{
    double value = 0;
    if (!strings::parse_number(word, value) || !(value > 0))
        throw std::runtime_error("MACRO " + cell + " in '" + path + "' has a bad SIZE value '" + word + "'");
    return value;
}

}  // namespace

double cell_area(const std::string& lef_path, const std::string& cell)
{
    auto tokens = lef_tokens(files::read_text(lef_path));

    // Find the MACRO statement
    std::size_t at = 0;
    while (at + 1 < tokens.size() && !(tokens[at] == "MACRO" && tokens[at + 1] == cell))
        ++at;
    if (at + 1 >= tokens.size())
        throw std::runtime_error("cell " + cell + " has no MACRO in '" + lef_path + "'");

    // Scan the MACRO body up to its END for SIZE w BY h
    for (std::size_t i = at + 2; i < tokens.size(); ++i) {
        if (tokens[i] == "END" && i + 1 < tokens.size() && tokens[i + 1] == cell)
            break;
        if (tokens[i] == "MACRO")
            break;
        if (tokens[i] != "SIZE")
            continue;
        if (i + 4 >= tokens.size() || tokens[i + 2] != "BY" || tokens[i + 4] != ";")
            throw std::runtime_error("MACRO " + cell + " in '" + lef_path + "' has a garbled SIZE statement");
        double width = positive_number(tokens[i + 1], cell, lef_path);
        double height = positive_number(tokens[i + 3], cell, lef_path);
        return width * height;
    }
    throw std::runtime_error("MACRO " + cell + " in '" + lef_path + "' has no SIZE statement");
}

}  // namespace kept::kit
