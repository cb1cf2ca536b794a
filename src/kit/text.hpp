// Text helpers for the kit readers
#pragma once

#include <string>
#include <vector>

namespace kept::kit {

// Whole file as one string; throws naming the file when it cannot be read.
std::string read_text(const std::string& path);

std::vector<std::string> split_words(const std::string& line);

std::string lower(std::string text);

}  // namespace kept::kit
