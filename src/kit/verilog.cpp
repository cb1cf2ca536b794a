// Cell functions from the Verilog models
#include "kit/verilog.hpp"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "kit/expression.hpp"
#include "common/files.hpp"
#include "common/strings.hpp"

namespace kept::kit {

namespace {

const std::set<std::string> supply_names = {"VPWR", "VGND", "VPB", "VNB", "KAPWR", "VPWRIN", "LOWLVPWR"};

const std::set<std::string> gate_types = {"and", "nand", "or", "nor", "xor", "xnor", "not", "buf"};

const std::set<std::string> unsupported_keywords = {
    "reg",     "assign",   "always",  "initial", "parameter", "localparam", "function", "task",
    "tri",     "tri0",     "tri1",    "wand",    "wor",       "trireg",     "integer",  "real",
    "time",    "event",    "genvar",  "generate", "defparam", "inout"};

const std::size_t most_inputs = 16;

struct Token {
    std::string text;
    int line = 0;
    std::size_t offset = 0;
};

// Source text after comment removal and conditional compilation
struct Source {
    std::string path;
    std::string text;
    std::vector<Token> tokens;
};

[[noreturn]] void fail_at(const std::string& path, int line, const std::string& message)
{
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + message);
}

bool is_identifier(const std::string& word)
{
    if (word.empty())
        return false;
    unsigned char first = static_cast<unsigned char>(word[0]);
    return std::isalpha(first) || first == '_' || first == '\\';
}

// Blank out comments, keeping line breaks so line numbers hold
std::string strip_comments(const std::string& text, const std::string& path)
{
    std::string result = text;
    std::size_t i = 0;
    while (i < result.size()) {
        if (result.compare(i, 2, "//") == 0) {
            while (i < result.size() && result[i] != '\n')
                result[i++] = ' ';
        } else if (result.compare(i, 2, "/*") == 0) {
            std::size_t close = result.find("*/", i + 2);
            if (close == std::string::npos)
                fail_at(path, 1 + static_cast<int>(std::count(result.begin(), result.begin() + i, '\n')),
                        "unterminated block comment");
            for (; i < close + 2; ++i)
                if (result[i] != '\n')
                    result[i] = ' ';
        } else if (result[i] == '"') {
            std::size_t close = result.find('"', i + 1);
            i = close == std::string::npos ? result.size() : close + 1;
        } else {
            ++i;
        }
    }
    return result;
}

// Resolve `ifdef, `ifndef, `elsif, `else and `endif, blanking inactive lines
std::string preprocess(const std::string& text, std::set<std::string> defines, const std::string& path)
{
    struct Branch {
        bool parent_active;
        bool active;
        bool taken;
        bool seen_else;
    };
    std::vector<Branch> stack;
    bool active = true;

    std::string result;
    result.reserve(text.size());
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        auto words = strings::split_words(line);
        if (words.empty() || words[0][0] != '`') {
            result += active ? line : std::string();
            result += '\n';
            continue;
        }

        const std::string directive = words[0].substr(1);
        auto argument = [&]() -> std::string {
            if (words.size() < 2)
                fail_at(path, number, "`" + directive + " needs a macro name");
            return words[1];
        };
        if (directive == "ifdef" || directive == "ifndef") {
            bool defined = defines.count(argument()) != 0;
            bool condition = directive == "ifdef" ? defined : !defined;
            stack.push_back(Branch{active, active && condition, condition, false});
            active = stack.back().active;
        } else if (directive == "elsif") {
            if (stack.empty() || stack.back().seen_else)
                fail_at(path, number, "`elsif without `ifdef");
            Branch& branch = stack.back();
            bool condition = !branch.taken && defines.count(argument()) != 0;
            branch.active = branch.parent_active && condition;
            branch.taken = branch.taken || condition;
            active = branch.active;
        } else if (directive == "else") {
            if (stack.empty() || stack.back().seen_else)
                fail_at(path, number, "`else without `ifdef");
            Branch& branch = stack.back();
            branch.active = branch.parent_active && !branch.taken;
            branch.taken = true;
            branch.seen_else = true;
            active = branch.active;
        } else if (directive == "endif") {
            if (stack.empty())
                fail_at(path, number, "`endif without `ifdef");
            active = stack.back().parent_active;
            stack.pop_back();
        } else if (active && directive == "define") {
            defines.insert(argument());
        } else if (active && directive == "undef") {
            defines.erase(argument());
        } else if (active && directive == "include") {
            fail_at(path, number, "`include is not supported");
        }
        result += '\n';
    }
    if (!stack.empty())
        fail_at(path, number, "`ifdef without `endif at end of file");
    return result;
}

std::vector<Token> tokenize(const std::string& text)
{
    std::vector<Token> tokens;
    int line = 1;
    std::size_t i = 0;
    auto word_char = [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
    };
    while (i < text.size()) {
        char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
            continue;
        }
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
            continue;
        }

        std::size_t begin = i;
        if (c == '\\') {
            while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i])))
                ++i;
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])))
                ++i;
            // Take a sized constant such as 1'b0 whole
            if (i + 1 < text.size() && text[i] == '\'' && std::isalpha(static_cast<unsigned char>(text[i + 1]))) {
                i += 2;
                while (i < text.size() && std::isalnum(static_cast<unsigned char>(text[i])))
                    ++i;
            }
        } else if (word_char(c)) {
            while (i < text.size() && word_char(text[i]))
                ++i;
        } else {
            ++i;
        }
        tokens.push_back(Token{text.substr(begin, i - begin), line, begin});
    }
    return tokens;
}

Source load(const std::string& path, const std::set<std::string>& defines)
{
    Source source;
    source.path = path;
    source.text = preprocess(strip_comments(files::read_text(path), path), defines, path);
    source.tokens = tokenize(source.text);
    return source;
}

// A module or primitive: its header ports and the token range of its body
struct Declaration {
    std::string name;
    int line = 0;
    bool ansi = false;
    std::vector<std::string> ports;
    std::size_t body_begin = 0;
    std::size_t body_end = 0;
};

std::vector<Declaration> find_declarations(const Source& source, const std::string& keyword,
                                           const std::string& name)
{
    const std::string closing = "end" + keyword;
    const auto& tokens = source.tokens;
    std::vector<Declaration> found;
    for (std::size_t i = 0; i + 1 < tokens.size(); ++i) {
        if (tokens[i].text != keyword || (!name.empty() && tokens[i + 1].text != name))
            continue;

        Declaration declaration;
        declaration.name = tokens[i + 1].text;
        declaration.line = tokens[i].line;
        std::size_t at = i + 2;

        // Read the header port list
        if (at < tokens.size() && tokens[at].text == "(") {
            ++at;
            while (at < tokens.size() && tokens[at].text != ")") {
                const std::string& word = tokens[at].text;
                if (word == "input" || word == "output" || word == "inout")
                    declaration.ansi = true;
                else if (is_identifier(word))
                    declaration.ports.push_back(word);
                else if (word != ",")
                    fail_at(source.path, tokens[at].line,
                            "unexpected '" + word + "' in the port list of " + declaration.name);
                ++at;
            }
            ++at;
        }
        if (at >= tokens.size() || tokens[at].text != ";")
            fail_at(source.path, declaration.line, keyword + " " + declaration.name + " has a garbled header");
        declaration.body_begin = at + 1;

        at = declaration.body_begin;
        while (at < tokens.size() && tokens[at].text != closing)
            ++at;
        if (at >= tokens.size())
            fail_at(source.path, declaration.line, keyword + " " + declaration.name + " has no " + closing);
        declaration.body_end = at;
        found.push_back(declaration);
        i = at;
    }
    return found;
}

// Names up to the semicolon of an input, output, wire or supply statement
std::vector<std::string> name_list(const Source& source, std::size_t& at, std::size_t end)
{
    const auto& tokens = source.tokens;
    std::string keyword = tokens[at].text;
    int line = tokens[at].line;
    std::vector<std::string> names;
    for (++at; at < end && tokens[at].text != ";"; ++at) {
        const std::string& word = tokens[at].text;
        if (word == "[")
            fail_at(source.path, tokens[at].line, "bus declarations are not supported");
        if (word == "wire" && keyword != "wire")
            continue;
        if (word == ",")
            continue;
        if (!is_identifier(word))
            fail_at(source.path, tokens[at].line, "unexpected '" + word + "' in " + keyword + " statement");
        names.push_back(word);
    }
    if (at >= end)
        fail_at(source.path, line, keyword + " statement has no ';'");
    ++at;
    if (names.empty())
        fail_at(source.path, line, keyword + " statement names nothing");
    return names;
}

// Combinational UDP: inputs, table rows and the sum of products it gives
struct Udp {
    std::string name;
    std::string output;
    std::vector<std::string> inputs;
    std::vector<std::string> rows;   // one symbol per input
    std::vector<char> results;       // 0, 1 or x
    Expression function;
};

std::string describe(const std::vector<std::string>& names, const std::vector<bool>& values)
{
    std::string text;
    for (std::size_t i = 0; i < names.size(); ++i)
        text += (i ? " " : "") + names[i] + "=" + (values[i] ? "1" : "0");
    return text;
}

// Output of the table for 0/1 inputs; a row with x in an input never
// matches, ? and b match both values
bool udp_output(const Udp& udp, const std::vector<bool>& values)
{
    char result = 0;
    for (std::size_t row = 0; row < udp.rows.size(); ++row) {
        bool match = true;
        for (std::size_t i = 0; i < values.size() && match; ++i) {
            char symbol = udp.rows[row][i];
            match = symbol == '?' || symbol == 'b' || (symbol == '1' && values[i]) || (symbol == '0' && !values[i]);
        }
        if (!match)
            continue;
        if (result != 0 && result != udp.results[row])
            throw std::runtime_error("UDP " + udp.name + " has conflicting rows for " +
                                     describe(udp.inputs, values));
        result = udp.results[row];
    }
    if (result == 0)
        throw std::runtime_error("UDP " + udp.name + " has no row for " + describe(udp.inputs, values));
    if (result == 'x')
        throw std::runtime_error("UDP " + udp.name + " gives x for " + describe(udp.inputs, values));
    return result == '1';
}

Udp read_udp(const Source& source, const Declaration& declaration)
{
    const auto& tokens = source.tokens;
    const std::string& path = source.path;
    Udp udp;
    udp.name = declaration.name;
    if (declaration.ansi || declaration.ports.size() < 2)
        fail_at(path, declaration.line, "UDP " + udp.name + " has an unsupported header");
    udp.output = declaration.ports.front();
    udp.inputs.assign(declaration.ports.begin() + 1, declaration.ports.end());

    bool table_seen = false;
    std::set<std::string> declared_inputs;
    std::size_t at = declaration.body_begin;
    while (at < declaration.body_end) {
        const Token& token = tokens[at];
        if (token.text == "output" || token.text == "input") {
            for (const auto& name : name_list(source, at, declaration.body_end)) {
                if (token.text == "input")
                    declared_inputs.insert(name);
                else if (name != udp.output)
                    fail_at(path, token.line, "UDP " + udp.name + " output " + name + " is not its first port");
            }
        } else if (token.text == "reg" || token.text == "initial") {
            fail_at(path, token.line, "UDP " + udp.name + " is sequential, which is not supported");
        } else if (token.text == "table") {
            std::size_t close = at + 1;
            while (close < declaration.body_end && tokens[close].text != "endtable")
                ++close;
            if (close >= declaration.body_end)
                fail_at(path, token.line, "UDP " + udp.name + " table has no endtable");

            // Read rows as raw text because symbols may be written without blanks
            std::string body = source.text.substr(token.offset + token.text.size(),
                                                  tokens[close].offset - token.offset - token.text.size());
            std::istringstream rows(body);
            std::string row;
            while (std::getline(rows, row, ';')) {
                row.erase(std::remove_if(row.begin(), row.end(),
                                         [](unsigned char c) { return std::isspace(c) != 0; }),
                          row.end());
                if (row.empty())
                    continue;
                auto colon = row.find(':');
                if (colon == std::string::npos)
                    fail_at(path, token.line, "UDP " + udp.name + " table row '" + row + "' has no ':'");
                if (row.find(':', colon + 1) != std::string::npos)
                    fail_at(path, token.line, "UDP " + udp.name + " is sequential, which is not supported");
                std::string inputs = strings::lower(row.substr(0, colon));
                std::string output = strings::lower(row.substr(colon + 1));
                if (inputs.find_first_not_of("01x?b") != std::string::npos)
                    fail_at(path, token.line, "UDP " + udp.name + " row '" + row +
                                                  "' has edge or unknown symbols, which is not supported");
                if (inputs.size() != udp.inputs.size())
                    fail_at(path, token.line, "UDP " + udp.name + " row '" + row + "' has " +
                                                  std::to_string(inputs.size()) + " inputs, expected " +
                                                  std::to_string(udp.inputs.size()));
                if (output.size() != 1 || std::string("01x").find(output[0]) == std::string::npos)
                    fail_at(path, token.line, "UDP " + udp.name + " row '" + row + "' has a bad output");
                udp.rows.push_back(inputs);
                udp.results.push_back(output[0]);
            }
            table_seen = true;
            at = close + 1;
        } else {
            fail_at(path, token.line, "unexpected '" + token.text + "' in UDP " + udp.name);
        }
    }
    if (!table_seen || udp.rows.empty())
        fail_at(path, declaration.line, "UDP " + udp.name + " has no table");
    for (const auto& input : udp.inputs)
        if (declared_inputs.count(input) == 0)
            fail_at(path, declaration.line, "UDP " + udp.name + " port " + input + " is not declared input");

    // Turn the table into a sum of products over the UDP's own inputs
    std::size_t width = udp.inputs.size();
    if (width > most_inputs)
        fail_at(path, declaration.line, "UDP " + udp.name + " has too many inputs");
    std::vector<bool> table(std::size_t{1} << width);
    for (std::size_t row = 0; row < table.size(); ++row) {
        std::vector<bool> values(width);
        for (std::size_t i = 0; i < width; ++i)
            values[i] = ((row >> (width - 1 - i)) & 1) != 0;
        table[row] = udp_output(udp, values);
    }
    udp.function = sum_of_products(udp.inputs, table);
    return udp;
}

// One gate or UDP instance; a multi-output buf or not becomes one gate per output
struct Gate {
    std::string type;
    std::string name;
    std::string output;
    std::vector<std::string> inputs;
    int line = 0;
    const Udp* udp = nullptr;
};

bool is_constant(const std::string& net)
{
    return net == "1'b0" || net == "1'b1";
}

std::string constant_net(const std::string& word)
{
    std::string text = strings::lower(word);
    if (text == "0" || text == "1'b0" || text == "1'h0" || text == "1'd0")
        return "1'b0";
    if (text == "1" || text == "1'b1" || text == "1'h1" || text == "1'd1")
        return "1'b1";
    return {};
}

class CellReader {
public:
    CellReader(const Source& cells, const Source& primitives, const std::string& cell)
        : cells_(cells), primitives_(primitives), cell_(cell)
    {
    }

    CellView read()
    {
        select_module();
        parse_body();
        check_nets();

        CellView view;
        view.name = cell_;
        view.inputs = inputs_;
        view.outputs = outputs_;
        if (inputs_.size() > most_inputs)
            fail("has " + std::to_string(inputs_.size()) + " inputs, more than " + std::to_string(most_inputs));

        for (const auto& output : outputs_) {
            std::set<std::string> visiting;
            Expression composed = compose(output, visiting);

            // Compare the composed expression with gate-level evaluation
            std::vector<bool> table(std::size_t{1} << inputs_.size());
            for (std::size_t row = 0; row < table.size(); ++row) {
                std::map<std::string, bool> values;
                for (std::size_t i = 0; i < inputs_.size(); ++i)
                    values[inputs_[i]] = ((row >> (inputs_.size() - 1 - i)) & 1) != 0;
                std::map<std::string, bool> known;
                table[row] = simulate(output, values, known);
                if (composed.evaluate(values) != table[row])
                    fail("output " + output + " composed function " + composed.text() +
                         " disagrees with the gates at row " + std::to_string(row));
            }

            // Write a sum of products and check it reads back to the same table
            std::string text = sum_of_products(inputs_, table).text();
            if (truth_table(parse_expression(text), inputs_) != table)
                fail("output " + output + " function " + text + " does not read back");
            view.functions[output] = text;
        }
        return view;
    }

private:
    const Source& cells_;
    const Source& primitives_;
    std::string cell_;
    Declaration module_;
    std::vector<std::string> inputs_;
    std::vector<std::string> outputs_;
    std::set<std::string> wires_;
    std::map<std::string, bool> supplies_;
    std::vector<Gate> gates_;
    std::map<std::string, Udp> udps_;
    std::map<std::string, std::size_t> drivers_;   // net -> gate index
    std::map<std::string, Expression> composed_;

    [[noreturn]] void fail(const std::string& message, int line = 0) const
    {
        fail_at(cells_.path, line ? line : module_.line, "cell " + cell_ + " " + message);
    }

    void select_module()
    {
        auto candidates = find_declarations(cells_, "module", cell_);
        if (candidates.empty())
            throw std::runtime_error("cell " + cell_ + " is not in '" + cells_.path + "'");

        std::vector<Declaration> plain;
        for (const auto& candidate : candidates) {
            bool powered = std::any_of(candidate.ports.begin(), candidate.ports.end(),
                                       [](const std::string& port) { return supply_names.count(port) != 0; });
            if (!powered)
                plain.push_back(candidate);
        }
        if (plain.empty())
            fail_at(cells_.path, candidates.front().line,
                    "cell " + cell_ + " has no model without power pins");
        if (plain.size() > 1)
            fail_at(cells_.path, plain[1].line, "cell " + cell_ + " has more than one model without power pins");
        module_ = plain.front();
        if (module_.ansi)
            fail("has an ANSI port list, which is not supported");
        if (module_.ports.empty())
            fail("has no ports");
    }

    const Udp* find_udp(const std::string& type, int line)
    {
        auto known = udps_.find(type);
        if (known != udps_.end())
            return &known->second;
        auto declarations = find_declarations(primitives_, "primitive", type);
        if (declarations.empty())
            fail("uses unknown primitive " + type + " (not a gate and not in '" + primitives_.path + "')", line);
        Udp udp = read_udp(primitives_, declarations.front());
        return &udps_.emplace(type, std::move(udp)).first->second;
    }

    void parse_body()
    {
        const auto& tokens = cells_.tokens;
        std::set<std::string> input_set;
        std::set<std::string> output_set;
        std::size_t at = module_.body_begin;
        std::size_t end = module_.body_end;
        while (at < end) {
            const Token& token = tokens[at];
            const std::string& word = token.text;
            if (word == ";") {
                ++at;
            } else if (word == "input" || word == "output") {
                for (const auto& name : name_list(cells_, at, end)) {
                    if (std::find(module_.ports.begin(), module_.ports.end(), name) == module_.ports.end())
                        fail("declares " + word + " " + name + " that is not in its port list", token.line);
                    (word == "input" ? input_set : output_set).insert(name);
                }
            } else if (word == "wire") {
                for (const auto& name : name_list(cells_, at, end))
                    wires_.insert(name);
            } else if (word == "supply0" || word == "supply1") {
                for (const auto& name : name_list(cells_, at, end))
                    supplies_[name] = word == "supply1";
            } else if (word == "specify") {
                while (at < end && tokens[at].text != "endspecify")
                    ++at;
                if (at >= end)
                    fail("has specify without endspecify", token.line);
                ++at;
            } else if (unsupported_keywords.count(word) != 0) {
                fail("uses '" + word + "', which is not supported", token.line);
            } else if (is_identifier(word)) {
                parse_instances(at, end);
            } else {
                fail("has unexpected '" + word + "'", token.line);
            }
        }

        // Order pins as in the header
        for (const auto& port : module_.ports) {
            bool input = input_set.count(port) != 0;
            bool output = output_set.count(port) != 0;
            if (input == output)
                fail("port " + port + " is not declared exactly once as input or output");
            if (supply_names.count(port) != 0)
                continue;
            (input ? inputs_ : outputs_).push_back(port);
        }
        if (outputs_.empty())
            fail("has no outputs");
    }

    std::string terminal(std::size_t& at, std::size_t end)
    {
        const auto& tokens = cells_.tokens;
        if (at >= end)
            fail("has an unterminated instance");
        const Token& token = tokens[at];
        if (token.text == "," || token.text == ")")
            fail("has an unconnected instance terminal", token.line);
        if (token.text == ".")
            fail("uses named port connections, which are not supported", token.line);
        std::string constant = constant_net(token.text);
        if (constant.empty() && !is_identifier(token.text))
            fail("has unsupported terminal '" + token.text + "'", token.line);
        ++at;
        if (at < end && tokens[at].text == "[")
            fail("uses bit selects, which are not supported", token.line);
        return constant.empty() ? token.text : constant;
    }

    void parse_instances(std::size_t& at, std::size_t end)
    {
        const auto& tokens = cells_.tokens;
        const std::string type = tokens[at].text;
        const int line = tokens[at].line;
        ++at;

        // Skip a delay, which does not change the function
        if (at < end && tokens[at].text == "#") {
            ++at;
            if (at < end && tokens[at].text == "(") {
                int depth = 0;
                do {
                    depth += tokens[at].text == "(" ? 1 : tokens[at].text == ")" ? -1 : 0;
                    ++at;
                } while (at < end && depth > 0);
            } else {
                ++at;
            }
        }

        const bool gate = gate_types.count(type) != 0;
        const Udp* udp = gate ? nullptr : find_udp(type, line);
        while (true) {
            std::string name;
            if (at < end && is_identifier(tokens[at].text))
                name = tokens[at++].text;
            if (at >= end || tokens[at].text != "(")
                fail("has a garbled " + type + " instance", line);
            ++at;
            std::vector<std::string> terminals{terminal(at, end)};
            while (at < end && tokens[at].text == ",") {
                ++at;
                terminals.push_back(terminal(at, end));
            }
            if (at >= end || tokens[at].text != ")")
                fail("has a garbled " + type + " instance " + name, line);
            ++at;
            add_gates(type, name, terminals, udp, line);

            if (at < end && tokens[at].text == ",") {
                ++at;
                continue;
            }
            if (at < end && tokens[at].text == ";") {
                ++at;
                return;
            }
            fail("has a " + type + " instance without ';'", line);
        }
    }

    void add_gates(const std::string& type, const std::string& name, const std::vector<std::string>& terminals,
                   const Udp* udp, int line)
    {
        const std::string label = type + " " + (name.empty() ? std::string("(unnamed)") : name);
        if (type == "buf" || type == "not") {
            if (terminals.size() < 2)
                fail("has " + label + " with fewer than two terminals", line);
            for (std::size_t i = 0; i + 1 < terminals.size(); ++i)
                gates_.push_back(Gate{type, name, terminals[i], {terminals.back()}, line, nullptr});
            return;
        }
        if (udp != nullptr && terminals.size() != udp->inputs.size() + 1)
            fail("has " + label + " with " + std::to_string(terminals.size()) + " terminals, expected " +
                     std::to_string(udp->inputs.size() + 1),
                 line);
        if (udp == nullptr && terminals.size() < 2)
            fail("has " + label + " with fewer than two terminals", line);
        gates_.push_back(Gate{type, name, terminals.front(),
                              std::vector<std::string>(terminals.begin() + 1, terminals.end()), line, udp});
    }

    void check_nets()
    {
        auto declared = [&](const std::string& net) {
            return is_constant(net) || wires_.count(net) != 0 || supplies_.count(net) != 0 ||
                   std::find(module_.ports.begin(), module_.ports.end(), net) != module_.ports.end();
        };
        auto is_input = [&](const std::string& net) {
            return std::find(inputs_.begin(), inputs_.end(), net) != inputs_.end();
        };

        // Check that each net has one driver and that gates drive only wires and outputs
        std::set<std::string> read;
        for (std::size_t g = 0; g < gates_.size(); ++g) {
            const Gate& gate = gates_[g];
            for (const auto& net : gate.inputs) {
                if (!declared(net))
                    fail("uses undeclared net " + net + " in " + gate.type + " " + gate.name, gate.line);
                read.insert(net);
            }
            if (!declared(gate.output))
                fail("uses undeclared net " + gate.output + " in " + gate.type + " " + gate.name, gate.line);
            if (is_constant(gate.output) || is_input(gate.output) || supplies_.count(gate.output) != 0 ||
                supply_names.count(gate.output) != 0)
                fail("drives input, supply or constant " + gate.output + " from " + gate.type + " " + gate.name,
                     gate.line);
            if (!drivers_.emplace(gate.output, g).second)
                fail("net " + gate.output + " has more than one driver", gate.line);
        }

        for (const auto& wire : wires_) {
            bool driven = drivers_.count(wire) != 0;
            bool used = read.count(wire) != 0 ||
                        std::find(outputs_.begin(), outputs_.end(), wire) != outputs_.end();
            if (!driven && !used)
                fail("wire " + wire + " is not connected");
            if (!driven)
                fail("wire " + wire + " is not connected: nothing drives it");
            if (!used)
                fail("wire " + wire + " is not connected: it drives nothing");
        }
        for (const auto& net : read)
            if (drivers_.count(net) == 0 && !is_input(net) && !is_constant(net) && supplies_.count(net) == 0)
                fail("net " + net + " is not connected: nothing drives it");
        for (const auto& output : outputs_)
            if (drivers_.count(output) == 0)
                fail("output " + output + " is not driven");
    }

    Expression compose(const std::string& net, std::set<std::string>& visiting)
    {
        if (is_constant(net))
            return Expression::constant(net == "1'b1");
        auto supply = supplies_.find(net);
        if (supply != supplies_.end())
            return Expression::constant(supply->second);
        auto driver = drivers_.find(net);
        if (driver == drivers_.end())
            return Expression::pin(net);
        auto known = composed_.find(net);
        if (known != composed_.end())
            return known->second;
        if (!visiting.insert(net).second)
            fail("has a combinational loop through net " + net);

        const Gate& gate = gates_[driver->second];
        std::vector<Expression> operands;
        for (const auto& input : gate.inputs)
            operands.push_back(compose(input, visiting));

        Expression result;
        if (gate.udp != nullptr) {
            std::map<std::string, Expression> replacements;
            for (std::size_t i = 0; i < operands.size(); ++i)
                replacements[gate.udp->inputs[i]] = operands[i];
            result = gate.udp->function.substitute(replacements);
        } else if (gate.type == "and" || gate.type == "nand") {
            result = Expression::conjunction(operands);
        } else if (gate.type == "or" || gate.type == "nor") {
            result = Expression::disjunction(operands);
        } else if (gate.type == "xor" || gate.type == "xnor") {
            result = Expression::exclusive(operands);
        } else {
            result = operands.front();
        }
        if (gate.type == "nand" || gate.type == "nor" || gate.type == "xnor" || gate.type == "not")
            result = Expression::negation(result);

        visiting.erase(net);
        composed_[net] = result;
        return result;
    }

    bool simulate(const std::string& net, const std::map<std::string, bool>& inputs, std::map<std::string, bool>& known)
    {
        if (is_constant(net))
            return net == "1'b1";
        auto supply = supplies_.find(net);
        if (supply != supplies_.end())
            return supply->second;
        auto input = inputs.find(net);
        if (input != inputs.end())
            return input->second;
        auto done = known.find(net);
        if (done != known.end())
            return done->second;

        const Gate& gate = gates_.at(drivers_.at(net));
        std::vector<bool> values;
        for (const auto& name : gate.inputs)
            values.push_back(simulate(name, inputs, known));

        bool result = false;
        if (gate.udp != nullptr) {
            result = udp_output(*gate.udp, values);
        } else if (gate.type == "and" || gate.type == "nand") {
            result = std::all_of(values.begin(), values.end(), [](bool v) { return v; });
        } else if (gate.type == "or" || gate.type == "nor") {
            result = std::any_of(values.begin(), values.end(), [](bool v) { return v; });
        } else if (gate.type == "xor" || gate.type == "xnor") {
            result = std::count(values.begin(), values.end(), true) % 2 == 1;
        } else {
            result = values.front();
        }
        if (gate.type == "nand" || gate.type == "nor" || gate.type == "xnor" || gate.type == "not")
            result = !result;
        known[net] = result;
        return result;
    }
};

}  // namespace

CellView read_cell(const std::string& verilog_path, const std::string& primitives_path, const std::string& cell)
{
    Source cells = load(verilog_path, {"FUNCTIONAL"});
    Source primitives = load(primitives_path, {});
    return CellReader(cells, primitives, cell).read();
}

}  // namespace kept::kit
