// Liberty syntax tree
#pragma once

#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace kept::liberty {

struct Value {
    std::string text;
    bool quoted = false;
};

// Simple (name : value ;) or complex (name(v1, v2, ...) ;) attribute.
struct Attribute {
    std::string name;
    std::vector<Value> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<Value> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    // First match, or null
    const Attribute* attribute(std::string_view name) const;
    std::vector<const Group*> groups_of(std::string_view type) const;
    const Group* group(std::string_view type, std::string_view name) const;
};

class ParseError : public std::runtime_error {
public:
    ParseError(std::string source, int line, const std::string& message);

    std::string source;
    int line = 0;
};

// The text must hold exactly one top-level group, of type library.
Group parse(std::string_view text, const std::string& source);
Group parse_file(const std::string& path);

}  // namespace kept::liberty
