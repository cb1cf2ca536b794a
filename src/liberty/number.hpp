// Liberty number conversion
#pragma once

#include <charconv>
#include <cmath>
#include <string_view>
#include <system_error>

namespace kept::liberty {

// Parse a whole field as a finite number; false on any leftover text.
inline bool to_number(std::string_view text, double& number)
{
    while (!text.empty() && (text.front() == ' ' || text.front() == '\t'))
        text.remove_prefix(1);
    while (!text.empty() && (text.back() == ' ' || text.back() == '\t'))
        text.remove_suffix(1);

    // Drop a leading plus, which from_chars does not take
    if (text.size() > 1 && text.front() == '+' && text[1] != '-')
        text.remove_prefix(1);
    if (text.empty())
        return false;

    double parsed = 0;
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), parsed);
    if (error != std::errc() || end != text.data() + text.size() || !std::isfinite(parsed))
        return false;
    number = parsed;
    return true;
}

}  // namespace kept::liberty
