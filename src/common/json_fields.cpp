// Fields of JSON input files
#include "common/json_fields.hpp"

#include "common/strings.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace kept::json_fields {

namespace json = boost::json;

void Context::fail(const std::string& field, const std::string& message) const {
    std::string where = file + ": " + kind + " " + name + ": ";
    if (!field.empty()) where += field + ": ";
    throw std::runtime_error(where + message);
}

std::string member(const std::string& object, const std::string& key) {
    return object.empty() ? key : object + "." + key;
}

std::string element(const std::string& array, std::size_t index) {
    return array + "[" + std::to_string(index) + "]";
}

std::string text_of(json::string_view text) { return std::string(text.data(), text.size()); }

std::string kind_of(const json::value& value) {
    switch (value.kind()) {
        case json::kind::null:
            return "null";
        case json::kind::bool_:
            return "a boolean";
        case json::kind::int64:
        case json::kind::uint64:
        case json::kind::double_:
            return "a number";
        case json::kind::string:
            return "a string";
        case json::kind::array:
            return "an array";
        case json::kind::object:
            return "an object";
    }
    return "an unknown value";
}

std::string load(const Context& context) {
    std::error_code error;
    if (!std::filesystem::is_regular_file(context.file, error)) context.fail("", "cannot open the file");
    std::ifstream in(context.file, std::ios::binary);
    if (!in) context.fail("", "cannot open the file");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) context.fail("", "cannot read the file");
    return text.str();
}

json::value parse(const Context& context, const std::string& text) {
    json::stream_parser parser;
    json::error_code error;
    std::size_t offset = parser.write(text.data(), text.size(), error);
    if (!error) parser.finish(error);
    if (!error) return parser.release();

    // Turn Boost.JSON's byte offset into a line and column
    offset = std::min(offset, text.size());
    std::size_t line = 1 + static_cast<std::size_t>(std::count(text.begin(), text.begin() + offset, '\n'));
    std::size_t line_start = offset == 0 ? std::string::npos : text.rfind('\n', offset - 1);
    line_start = line_start == std::string::npos ? 0 : line_start + 1;
    context.fail("line " + std::to_string(line) + ", column " + std::to_string(offset - line_start + 1),
                 "not valid JSON, " + error.message() + " (byte " + std::to_string(offset) + ")");
}

Entry::Entry(const Context& context, const json::value& value, std::string field)
    : context_(context), field_(std::move(field)) {
    if (!value.is_object()) context_.fail(field_, "is " + kind_of(value) + ", where an object is expected");
    object_ = &value.get_object();
}

const json::value& Entry::get(const char* key) const {
    const json::value* value = find(key);
    if (!value) context_.fail(field(key), "missing");
    return *value;
}

std::string Entry::text(const char* key) const {
    const json::value& value = get(key);
    if (!value.is_string()) context_.fail(field(key), "is " + kind_of(value) + ", where a string is expected");
    std::string text = text_of(value.get_string());
    if (text.empty()) context_.fail(field(key), "is empty");
    return text;
}

double Entry::number(const char* key) const {
    const json::value& value = get(key);
    if (!value.is_number()) context_.fail(field(key), "is " + kind_of(value) + ", where a number is expected");
    double number = value.to_number<double>();
    if (!std::isfinite(number)) context_.fail(field(key), "is not a finite number");
    return number;
}

double Entry::positive(const char* key) const {
    double value = number(key);
    if (!(value > 0)) context_.fail(field(key), "must be positive, not " + strings::shortest(value));
    return value;
}

const json::array& Entry::array(const char* key) const {
    const json::value& value = get(key);
    if (!value.is_array()) context_.fail(field(key), "is " + kind_of(value) + ", where an array is expected");
    return value.get_array();
}

const json::object& Entry::object(const char* key) const {
    const json::value& value = get(key);
    if (!value.is_object()) context_.fail(field(key), "is " + kind_of(value) + ", where an object is expected");
    return value.get_object();
}

void Entry::allow(std::initializer_list<const char*> keys) const {
    for (const auto& item : *object_) {
        std::string key = text_of(item.key());
        if (std::find_if(keys.begin(), keys.end(), [&](const char* known) { return key == known; }) != keys.end())
            continue;
        std::string list;
        for (const char* known : keys) list += (list.empty() ? "" : ", ") + std::string(known);
        context_.fail(member(field_, key), "unknown key (the keys here are " + list + ")");
    }
}

}  // namespace kept::json_fields
