// String helpers
#pragma once

#include <string>
#include <vector>

namespace kept::strings {

std::string lower(std::string text);

// Words of a line, split at white space
std::vector<std::string> split_words(const std::string& line);

// Fields of a line at its tabs, at most `most` of them; the last keeps any further tabs
std::vector<std::string> split_tabs(const std::string& line, std::size_t most);

// Shortest decimal text that reads back as the same double
std::string shortest(double number);

// A whole word read as a finite number; false for anything else
bool parse_number(const std::string& word, double& value);

}  // namespace kept::strings
