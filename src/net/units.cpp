// Values with SI prefixes and unit words
#include "net/units.hpp"

#include "common/strings.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

namespace kept::units {

namespace {

struct Prefix {
    const char* text;
    double scale;
};

// SPICE scale factors, longest first so that meg wins over m
const Prefix prefixes[] = {{"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
                           {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}};

// Split a prefix off the front of a word; the rest must then be a unit word or empty
bool take_prefix(const std::string& word, double& scale, std::string& prefix, std::string& rest) {
    for (const auto& candidate : prefixes) {
        std::string text = candidate.text;
        if (word.compare(0, text.size(), text) == 0) {
            scale = candidate.scale;
            prefix = text;
            rest = word.substr(text.size());
            return true;
        }
    }
    return false;
}

bool is_unit(const std::string& word, const std::string& unit) {
    std::string expected = strings::lower(unit);
    return word == expected || (expected == "ohm" && word == "ohms");
}

[[noreturn]] void fail(const std::string& field, const std::string& text, const std::string& why) {
    throw std::runtime_error("field " + field + ": '" + text + "' " + why);
}

}  // namespace

Value parse(const std::string& text, const std::string& unit, const std::string& field, bool per_length) {
    if (text.empty()) fail(field, text, "is empty");
    const char* begin = text.c_str();
    char* end = nullptr;
    double number = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(number)) fail(field, text, "does not start with a number");
    std::string number_text = text.substr(0, static_cast<std::size_t>(end - begin));
    // Refuse what strtod takes and ngspice does not (hex, leading blanks), since the text goes into the deck
    if (number_text.find_first_not_of("0123456789+-.eE") != std::string::npos)
        fail(field, text, "is not a plain decimal number");
    std::string word = strings::lower(std::string(end));

    // Split off the per-length part
    std::string length_word;
    if (per_length) {
        auto slash = word.find('/');
        if (slash != std::string::npos) {
            length_word = word.substr(slash + 1);
            word = word.substr(0, slash);
            if (length_word.empty()) fail(field, text, "has no length unit after the slash");
        }
    } else if (word.find('/') != std::string::npos) {
        fail(field, text, "has a per-length unit where " + unit + " is expected");
    }

    // Read the scale and check the unit word
    double scale = 1;
    std::string prefix, rest;
    // A leading scale letter wins, as in SPICE, so 1f is 1e-15 whatever the unit
    if (!word.empty()) {
        bool scaled = take_prefix(word, scale, prefix, rest) && (rest.empty() || is_unit(rest, unit));
        if (!scaled) {
            scale = 1;
            prefix.clear();
            if (!is_unit(word, unit)) fail(field, text, "has the unit '" + word + "' where " + unit + " is expected");
        }
    }

    Value value;
    value.si = number * scale;
    value.spice = number_text + prefix;

    // ngspice drops a scale letter after an exponent (1e-6f reads as 1e-6), so such a value goes in scaled out
    if (!prefix.empty() && number_text.find_first_of("eE") != std::string::npos) {
        char spice[48];
        std::snprintf(spice, sizeof spice, "%.15g", number * scale);
        value.spice = spice;
    }
    if (per_length) {
        double length_scale = 1e-6;
        if (!length_word.empty()) {
            double metre_scale = 1;
            std::string length_prefix, length_rest;
            if (length_word == "m")
                metre_scale = 1;
            else if (take_prefix(length_word, metre_scale, length_prefix, length_rest) && length_rest == "m")
                ;
            else
                fail(field, text, "has the length unit '" + length_word + "' where a length in m is expected");
            length_scale = metre_scale;
            if (length_scale != 1e-6) {
                // Keep the deck's values per um, as the net files give them
                char spice[48];
                std::snprintf(spice, sizeof spice, "%.12g", number * scale * 1e-6 / length_scale);
                value.spice = spice;
            }
        }
        value.si = number * scale / length_scale;
    }
    if (!std::isfinite(value.si)) fail(field, text, "is out of range");
    return value;
}

std::string format(double si, const std::string& unit, int digits) {
    static const struct {
        double scale;
        const char* prefix;
    } steps[] = {{1e12, "T"}, {1e9, "G"}, {1e6, "M"}, {1e3, "k"}, {1, ""},     {1e-3, "m"},
                 {1e-6, "u"}, {1e-9, "n"}, {1e-12, "p"}, {1e-15, "f"}, {1e-18, "a"}};
    char text[64];
    if (!std::isfinite(si)) {
        std::snprintf(text, sizeof text, "%g %s", si, unit.c_str());
        return text;
    }
    if (si == 0) {
        std::snprintf(text, sizeof text, "0 %s", unit.c_str());
        return text;
    }
    // Judge each prefix by the rounded mantissa, so 999.96 ps at four digits prints as 1 ns
    for (const auto& step : steps) {
        char mantissa[32];
        std::snprintf(mantissa, sizeof mantissa, "%.*g", digits, si / step.scale);
        if (std::abs(std::strtod(mantissa, nullptr)) >= 1) {
            std::snprintf(text, sizeof text, "%s %s%s", mantissa, step.prefix, unit.c_str());
            return text;
        }
    }
    std::snprintf(text, sizeof text, "%.*g %s", digits, si, unit.c_str());
    return text;
}

}  // namespace kept::units
