// Fields of JSON input files, with their place for messages
#pragma once

#include <boost/json/value.hpp>

#include <initializer_list>
#include <string>

namespace kept::json_fields {

// File, kind and name that every message starts with: "FILE: net NAME: FIELD: message"
struct Context {
    std::string file;
    std::string kind;
    std::string name = "?";

    [[noreturn]] void fail(const std::string& field, const std::string& message) const;
};

std::string member(const std::string& object, const std::string& key);
std::string element(const std::string& array, std::size_t index);
std::string text_of(boost::json::string_view text);
std::string kind_of(const boost::json::value& value);

// The whole file, or an error that names it
std::string load(const Context& context);

// The document, or an error with the line, the column and the byte
boost::json::value parse(const Context& context, const std::string& text);

// One object of a file
class Entry {
public:
    Entry(const Context& context, const boost::json::value& value, std::string field);

    const Context& context() const { return context_; }
    std::string field(const std::string& key) const { return member(field_, key); }
    const boost::json::value* find(const char* key) const { return object_->if_contains(key); }
    const boost::json::value& get(const char* key) const;
    std::string text(const char* key) const;                   // a string that is not empty
    double number(const char* key) const;                      // a finite number
    double positive(const char* key) const;
    const boost::json::array& array(const char* key) const;
    const boost::json::object& object(const char* key) const;

    // Refuse keys outside the list, to catch misspelt names
    void allow(std::initializer_list<const char*> keys) const;

private:
    const Context& context_;
    std::string field_;
    const boost::json::object* object_ = nullptr;
};

}  // namespace kept::json_fields
