// Liberty parser
#include "liberty/parser.hpp"

#include <cstdio>
#include <fstream>
#include <sstream>
#include <utility>

namespace kept::liberty {

const Attribute* Group::attribute(std::string_view name) const
{
    for (const Attribute& item : attributes)
        if (item.name == name)
            return &item;
    return nullptr;
}

std::vector<const Group*> Group::groups_of(std::string_view wanted) const
{
    std::vector<const Group*> found;
    for (const Group& item : groups)
        if (item.type == wanted)
            found.push_back(&item);
    return found;
}

const Group* Group::group(std::string_view wanted, std::string_view name) const
{
    for (const Group& item : groups)
        if (item.type == wanted && !item.names.empty() && item.names.front().text == name)
            return &item;
    return nullptr;
}

ParseError::ParseError(std::string source_name, int line_number, const std::string& message)
    : std::runtime_error(source_name + ":" + std::to_string(line_number) + ": " + message),
      source(std::move(source_name)),
      line(line_number)
{
}

namespace {

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;
};

bool is_blank(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

bool is_word(char c)
{
    switch (c) {
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"': case '\\':
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
        return false;
    default:
        return true;
    }
}

std::string describe(const Token& token)
{
    switch (token.kind) {
    case Kind::word:
        return "'" + token.text + "'";
    case Kind::string:
        return token.text.size() > 40 ? "string \"" + token.text.substr(0, 40) + "...\""
                                      : "string \"" + token.text + "\"";
    case Kind::end:
        return "end of file";
    default:
        return "'" + token.text + "'";
    }
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& source) : text_(text), source_(source)
    {
        // Skip a UTF-8 byte order mark
        if (text_.size() >= 3 && text_.substr(0, 3) == "\xEF\xBB\xBF")
            position_ = 3;
    }

    Token next()
    {
        if (held_) {
            held_ = false;
            return std::move(lookahead_);
        }
        return scan();
    }

    const Token& peek()
    {
        if (!held_) {
            lookahead_ = scan();
            held_ = true;
        }
        return lookahead_;
    }

    [[noreturn]] void fail(int line, const std::string& message) const { throw ParseError(source_, line, message); }

private:
    char at(std::size_t offset) const
    {
        return position_ + offset < text_.size() ? text_[position_ + offset] : '\0';
    }

    bool at_end() const { return position_ >= text_.size(); }

    // Consume a backslash and the rest of its line when only blanks follow it
    bool continuation()
    {
        std::size_t probe = position_ + 1;
        while (probe < text_.size() && is_blank(text_[probe]))
            ++probe;
        if (probe < text_.size() && text_[probe] == '\n') {
            position_ = probe + 1;
            ++line_;
            return true;
        }
        return false;
    }

    void skip_space()
    {
        while (!at_end()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (is_blank(c)) {
                ++position_;
            } else if (c == '\\') {
                if (!continuation())
                    fail(line_, "stray backslash outside a string");
            } else if (c == '/' && at(1) == '*') {
                int start = line_;
                std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string_view::npos)
                    fail(start, "comment is not closed");
                for (std::size_t k = position_; k < close; ++k)
                    if (text_[k] == '\n')
                        ++line_;
                position_ = close + 2;
            } else if (c == '/' && at(1) == '/') {
                while (!at_end() && text_[position_] != '\n')
                    ++position_;
            } else {
                return;
            }
        }
    }

    Token scan()
    {
        skip_space();

        Token token;
        token.line = line_;
        if (at_end())
            return token;

        char c = text_[position_];
        auto single = [&](Kind kind) {
            token.kind = kind;
            token.text.assign(1, c);
            ++position_;
            return token;
        };
        switch (c) {
        case '(': return single(Kind::open_paren);
        case ')': return single(Kind::close_paren);
        case '{': return single(Kind::open_brace);
        case '}': return single(Kind::close_brace);
        case ':': return single(Kind::colon);
        case ';': return single(Kind::semicolon);
        case ',': return single(Kind::comma);
        case '"': return quoted();
        default: break;
        }

        // Scan a name, number or bare value
        std::size_t start = position_;
        int depth = 0;
        while (!at_end()) {
            char w = text_[position_];
            if (w == '/' && (at(1) == '*' || at(1) == '/'))
                break;
            if (w == '[')
                ++depth;
            else if (w == ']' && depth > 0)
                --depth;
            if (is_word(w) || (w == ':' && depth > 0))
                ++position_;
            else
                break;
        }
        if (position_ == start) {
            char text[32];
            std::snprintf(text, sizeof text, "unexpected character 0x%02x", static_cast<unsigned char>(c));
            fail(line_, text);
        }
        token.kind = Kind::word;
        token.text.assign(text_.substr(start, position_ - start));
        return token;
    }

    Token quoted()
    {
        Token token;
        token.kind = Kind::string;
        token.line = line_;
        ++position_;

        std::size_t run = position_;
        while (true) {
            if (at_end())
                fail(token.line, "string is not closed");
            char c = text_[position_];
            if (c == '"') {
                token.text.append(text_.substr(run, position_ - run));
                ++position_;
                return token;
            }
            if (c == '\n')
                fail(token.line, "string is not closed before the end of the line");
            if (c != '\\') {
                ++position_;
                continue;
            }

            // Resolve an escape or a continuation
            token.text.append(text_.substr(run, position_ - run));
            if (position_ + 1 >= text_.size())
                fail(token.line, "string is not closed");
            if (text_[position_ + 1] == '"') {
                token.text += '"';
                position_ += 2;
            } else if (!continuation()) {
                token.text.append(text_.substr(position_, 2));
                position_ += 2;
            }
            run = position_;
        }
    }

    std::string_view text_;
    const std::string& source_;
    std::size_t position_ = 0;
    int line_ = 1;
    Token lookahead_;
    bool held_ = false;
};

class Parser {
public:
    Parser(std::string_view text, const std::string& source) : lexer_(text, source) {}

    Group library()
    {
        Token first = lexer_.next();
        if (first.kind != Kind::word)
            lexer_.fail(first.line, "expected a library group, found " + describe(first));

        Group top;
        top.type = first.text;
        top.line = first.line;
        Token open = lexer_.next();
        if (open.kind != Kind::open_paren)
            lexer_.fail(open.line, "expected '(' after " + first.text + ", found " + describe(open));
        top.names = values(top.type, open.line);
        Token brace = lexer_.next();
        if (brace.kind != Kind::open_brace)
            lexer_.fail(brace.line, "expected '{' to open group " + top.type + ", found " + describe(brace));
        body(top);
        if (top.type != "library")
            lexer_.fail(top.line, "top-level group is " + top.type + ", expected library");

        Token rest = lexer_.next();
        if (rest.kind != Kind::end)
            lexer_.fail(rest.line, "unexpected " + describe(rest) + " after the library group");
        return top;
    }

private:
    // Read comma-separated values up to the closing parenthesis
    std::vector<Value> values(const std::string& owner, int open_line)
    {
        std::vector<Value> list;
        if (lexer_.peek().kind == Kind::close_paren) {
            lexer_.next();
            return list;
        }
        while (true) {
            Token item = lexer_.next();
            if (item.kind == Kind::end)
                lexer_.fail(open_line, "end of file inside " + owner + "(...) opened here");
            if (item.kind != Kind::word && item.kind != Kind::string)
                lexer_.fail(item.line, "expected a value in " + owner + "(...), found " + describe(item));
            list.push_back({std::move(item.text), item.kind == Kind::string});

            Token separator = lexer_.next();
            if (separator.kind == Kind::close_paren)
                return list;
            if (separator.kind == Kind::end)
                lexer_.fail(open_line, "end of file inside " + owner + "(...) opened here");
            if (separator.kind != Kind::comma)
                lexer_.fail(separator.line,
                            "expected ',' or ')' in " + owner + "(...), found " + describe(separator));
        }
    }

    void body(Group& group)
    {
        while (true) {
            Token token = lexer_.next();
            if (token.kind == Kind::close_brace) {
                if (lexer_.peek().kind == Kind::semicolon)
                    lexer_.next();
                return;
            }
            if (token.kind == Kind::end) {
                std::string label = group.type;
                if (!group.names.empty())
                    label += " (" + group.names.front().text + ")";
                lexer_.fail(group.line, "group " + label + " opened here is not closed at end of file");
            }
            if (token.kind != Kind::word)
                lexer_.fail(token.line, "unexpected " + describe(token) + " in group " + group.type);
            statement(group, std::move(token));
        }
    }

    void statement(Group& parent, Token name)
    {
        Token mark = lexer_.next();

        // Take a simple attribute
        if (mark.kind == Kind::colon) {
            Token value = lexer_.next();
            if (value.kind != Kind::word && value.kind != Kind::string)
                lexer_.fail(mark.line, "missing value for attribute " + name.text + ", found " + describe(value));
            Token close = lexer_.next();
            if (close.kind != Kind::semicolon)
                lexer_.fail(value.line, "expected ';' after attribute " + name.text + ", found " + describe(close));
            Attribute attribute;
            attribute.name = std::move(name.text);
            attribute.values.push_back({std::move(value.text), value.kind == Kind::string});
            attribute.line = name.line;
            parent.attributes.push_back(std::move(attribute));
            return;
        }

        if (mark.kind != Kind::open_paren)
            lexer_.fail(mark.line, "expected ':' or '(' after " + name.text + ", found " + describe(mark));
        std::vector<Value> list = values(name.text, mark.line);

        // Take a group
        if (lexer_.peek().kind == Kind::open_brace) {
            lexer_.next();
            Group child;
            child.type = std::move(name.text);
            child.names = std::move(list);
            child.line = name.line;
            body(child);
            parent.groups.push_back(std::move(child));
            return;
        }

        // Take a complex attribute, with or without a semicolon
        if (lexer_.peek().kind == Kind::semicolon)
            lexer_.next();
        Attribute attribute;
        attribute.name = std::move(name.text);
        attribute.values = std::move(list);
        attribute.complex = true;
        attribute.line = name.line;
        parent.attributes.push_back(std::move(attribute));
    }

    Lexer lexer_;
};

}  // namespace

Group parse(std::string_view text, const std::string& source)
{
    Parser parser(text, source);
    return parser.library();
}

Group parse_file(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error("cannot open Liberty file " + path);
    std::ostringstream buffer;
    buffer << file.rdbuf();
    if (file.bad())
        throw std::runtime_error("cannot read Liberty file " + path);
    return parse(buffer.str(), path);
}

}  // namespace kept::liberty
