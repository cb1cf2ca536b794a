// Boolean expressions in Liberty function syntax
#include "kit/expression.hpp"

#include <algorithm>
#include <cctype>
#include <cstdint>
#include <set>
#include <stdexcept>
#include <tuple>
#include <utility>

namespace kept::kit {

Expression Expression::constant(bool value)
{
    Expression result;
    result.kind_ = Kind::constant;
    result.value_ = value;
    return result;
}

Expression Expression::pin(const std::string& name)
{
    if (name.empty())
        throw std::runtime_error("empty pin name in expression");
    Expression result;
    result.kind_ = Kind::pin;
    result.name_ = name;
    return result;
}

Expression Expression::negation(Expression operand)
{
    Expression result;
    result.kind_ = Kind::negation;
    result.operands_.push_back(std::move(operand));
    return result;
}

Expression Expression::conjunction(std::vector<Expression> operands)
{
    if (operands.empty())
        return constant(true);
    if (operands.size() == 1)
        return std::move(operands.front());
    Expression result;
    result.kind_ = Kind::conjunction;
    result.operands_ = std::move(operands);
    return result;
}

Expression Expression::exclusive(std::vector<Expression> operands)
{
    if (operands.empty())
        return constant(false);
    if (operands.size() == 1)
        return std::move(operands.front());
    Expression result;
    result.kind_ = Kind::exclusive;
    result.operands_ = std::move(operands);
    return result;
}

Expression Expression::disjunction(std::vector<Expression> operands)
{
    if (operands.empty())
        return constant(false);
    if (operands.size() == 1)
        return std::move(operands.front());
    Expression result;
    result.kind_ = Kind::disjunction;
    result.operands_ = std::move(operands);
    return result;
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const
{
    switch (kind_) {
    case Kind::constant:
        return value_;
    case Kind::pin: {
        auto found = values.find(name_);
        if (found == values.end())
            throw std::runtime_error("pin " + name_ + " has no value for evaluating " + text());
        return found->second;
    }
    case Kind::negation:
        return !operands_.front().evaluate(values);
    case Kind::conjunction: {
        // Evaluate every operand so a missing pin is always reported
        bool result = true;
        for (const auto& operand : operands_)
            result = operand.evaluate(values) && result;
        return result;
    }
    case Kind::exclusive: {
        bool result = false;
        for (const auto& operand : operands_)
            result = result != operand.evaluate(values);
        return result;
    }
    case Kind::disjunction: {
        bool result = false;
        for (const auto& operand : operands_)
            result = operand.evaluate(values) || result;
        return result;
    }
    }
    throw std::logic_error("bad expression kind");
}

std::vector<std::string> Expression::pins() const
{
    std::vector<std::string> names;
    std::vector<const Expression*> pending{this};
    while (!pending.empty()) {
        const Expression* node = pending.back();
        pending.pop_back();
        if (node->kind_ == Kind::pin) {
            if (std::find(names.begin(), names.end(), node->name_) == names.end())
                names.push_back(node->name_);
            continue;
        }
        for (auto operand = node->operands_.rbegin(); operand != node->operands_.rend(); ++operand)
            pending.push_back(&*operand);
    }
    return names;
}

std::string Expression::text() const
{
    switch (kind_) {
    case Kind::constant:
        return value_ ? "1" : "0";
    case Kind::pin:
        return name_;
    case Kind::negation: {
        const Expression& operand = operands_.front();
        if (operand.kind_ == Kind::negation)
            return "!(" + operand.text() + ")";
        return "!" + operand.text();
    }
    case Kind::conjunction:
    case Kind::exclusive:
    case Kind::disjunction: {
        const char* symbol = kind_ == Kind::conjunction ? "&" : kind_ == Kind::exclusive ? "^" : "|";
        std::string result = "(";
        for (std::size_t i = 0; i < operands_.size(); ++i) {
            if (i > 0)
                result += symbol;
            result += operands_[i].text();
        }
        return result + ")";
    }
    }
    throw std::logic_error("bad expression kind");
}

Expression Expression::substitute(const std::map<std::string, Expression>& replacements) const
{
    if (kind_ == Kind::pin) {
        auto found = replacements.find(name_);
        return found == replacements.end() ? *this : found->second;
    }
    Expression result = *this;
    for (auto& operand : result.operands_)
        operand = operand.substitute(replacements);
    return result;
}

namespace {

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    Expression parse()
    {
        Expression result = disjunction();
        skip_blanks();
        if (at_ < text_.size())
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return result;
    }

private:
    const std::string& text_;
    std::size_t at_ = 0;

    [[noreturn]] void fail(const std::string& reason) const
    {
        throw std::runtime_error("garbled expression '" + text_ + "': " + reason + " at column " +
                                 std::to_string(at_ + 1));
    }

    void skip_blanks()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool take(const char* symbols)
    {
        skip_blanks();
        if (at_ < text_.size() && std::string(symbols).find(text_[at_]) != std::string::npos) {
            ++at_;
            return true;
        }
        return false;
    }

    Expression disjunction()
    {
        std::vector<Expression> operands{exclusive()};
        while (take("|+"))
            operands.push_back(exclusive());
        return Expression::disjunction(std::move(operands));
    }

    Expression exclusive()
    {
        std::vector<Expression> operands{conjunction()};
        while (take("^"))
            operands.push_back(conjunction());
        return Expression::exclusive(std::move(operands));
    }

    Expression conjunction()
    {
        std::vector<Expression> operands{unary()};
        while (take("&*"))
            operands.push_back(unary());
        return Expression::conjunction(std::move(operands));
    }

    Expression unary()
    {
        if (take("!"))
            return Expression::negation(unary());
        Expression result = primary();
        while (take("'"))
            result = Expression::negation(std::move(result));
        return result;
    }

    Expression primary()
    {
        skip_blanks();
        if (at_ >= text_.size())
            fail("operand missing");
        char c = text_[at_];

        if (c == '(') {
            ++at_;
            Expression inner = disjunction();
            if (!take(")"))
                fail("')' missing");
            return inner;
        }

        if (std::isdigit(static_cast<unsigned char>(c))) {
            std::size_t begin = at_;
            while (at_ < text_.size() && std::isalnum(static_cast<unsigned char>(text_[at_])))
                ++at_;
            std::string word = text_.substr(begin, at_ - begin);
            if (word != "0" && word != "1") {
                at_ = begin;
                fail("constant '" + word + "' is neither 0 nor 1");
            }
            return Expression::constant(word == "1");
        }

        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            std::size_t begin = at_;
            while (at_ < text_.size() &&
                   (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
                ++at_;

            // Keep a bus subscript such as D[3] with its pin
            if (at_ < text_.size() && text_[at_] == '[') {
                std::size_t close = text_.find(']', at_);
                if (close == std::string::npos || close == at_ + 1)
                    fail("bad subscript");
                for (std::size_t i = at_ + 1; i < close; ++i)
                    if (!std::isdigit(static_cast<unsigned char>(text_[i])))
                        fail("bad subscript");
                at_ = close + 1;
            }
            return Expression::pin(text_.substr(begin, at_ - begin));
        }

        fail("unexpected '" + std::string(1, c) + "'");
    }
};

struct Cube {
    std::uint32_t bits = 0;   // literal values where cared
    std::uint32_t care = 0;   // set where the variable is a literal

    bool operator<(const Cube& other) const
    {
        return std::tie(care, bits) < std::tie(other.care, other.bits);
    }
    bool covers(std::uint32_t row) const { return (row & care) == bits; }
};

int literal_count(const Cube& cube)
{
    int count = 0;
    for (std::uint32_t rest = cube.care; rest != 0; rest &= rest - 1)
        ++count;
    return count;
}

// Key for ordering products: per pin in order, 0 for a true literal,
// 1 for a complemented one and 2 when absent
std::vector<int> order_key(const Cube& cube, std::size_t width)
{
    std::vector<int> key;
    for (std::size_t i = 0; i < width; ++i) {
        std::uint32_t bit = 1u << (width - 1 - i);
        key.push_back((cube.care & bit) == 0 ? 2 : (cube.bits & bit) != 0 ? 0 : 1);
    }
    return key;
}

std::vector<Cube> prime_implicants(const std::vector<std::uint32_t>& rows, std::size_t width)
{
    std::uint32_t full = width == 32 ? ~0u : (1u << width) - 1;
    std::set<Cube> current;
    for (auto row : rows)
        current.insert(Cube{row, full});

    std::vector<Cube> primes;
    while (!current.empty()) {
        std::set<Cube> merged;
        std::set<Cube> used;
        std::vector<Cube> list(current.begin(), current.end());
        for (std::size_t i = 0; i < list.size(); ++i) {
            for (std::size_t j = i + 1; j < list.size(); ++j) {
                if (list[i].care != list[j].care)
                    continue;
                std::uint32_t difference = list[i].bits ^ list[j].bits;
                if (difference == 0 || (difference & (difference - 1)) != 0)
                    continue;
                merged.insert(Cube{list[i].bits & ~difference, list[i].care & ~difference});
                used.insert(list[i]);
                used.insert(list[j]);
            }
        }
        for (const auto& cube : list)
            if (used.count(cube) == 0)
                primes.push_back(cube);
        current = std::move(merged);
    }
    return primes;
}

}  // namespace

Expression parse_expression(const std::string& text)
{
    return Parser(text).parse();
}

std::vector<bool> truth_table(const Expression& expression, const std::vector<std::string>& pins)
{
    if (pins.size() > 20)
        throw std::runtime_error("truth table over " + std::to_string(pins.size()) + " pins is too large");
    std::size_t rows = std::size_t{1} << pins.size();
    std::vector<bool> table(rows);
    std::map<std::string, bool> values;
    for (std::size_t row = 0; row < rows; ++row) {
        for (std::size_t i = 0; i < pins.size(); ++i)
            values[pins[i]] = ((row >> (pins.size() - 1 - i)) & 1) != 0;
        table[row] = expression.evaluate(values);
    }
    return table;
}

Expression sum_of_products(const std::vector<std::string>& pins, const std::vector<bool>& table)
{
    std::size_t width = pins.size();
    if (width > 16)
        throw std::runtime_error("sum of products over " + std::to_string(width) + " pins is too large");
    if (table.size() != (std::size_t{1} << width))
        throw std::runtime_error("truth table has " + std::to_string(table.size()) + " rows for " +
                                 std::to_string(width) + " pins");

    std::vector<std::uint32_t> ones;
    for (std::uint32_t row = 0; row < table.size(); ++row)
        if (table[row])
            ones.push_back(row);
    if (ones.empty())
        return Expression::constant(false);
    if (ones.size() == table.size())
        return Expression::constant(true);

    auto primes = prime_implicants(ones, width);

    // Take essential primes first, then the prime that covers most of what is left
    std::vector<Cube> chosen;
    std::set<std::uint32_t> uncovered(ones.begin(), ones.end());
    auto choose = [&](const Cube& cube) {
        chosen.push_back(cube);
        for (auto it = uncovered.begin(); it != uncovered.end();)
            it = cube.covers(*it) ? uncovered.erase(it) : std::next(it);
    };
    for (auto row : ones) {
        const Cube* only = nullptr;
        int count = 0;
        for (const auto& prime : primes)
            if (prime.covers(row)) {
                only = &prime;
                ++count;
            }
        if (count == 1 && uncovered.count(row) != 0)
            choose(*only);
    }
    while (!uncovered.empty()) {
        const Cube* best = nullptr;
        std::size_t best_gain = 0;
        for (const auto& prime : primes) {
            std::size_t gain = 0;
            for (auto row : uncovered)
                gain += prime.covers(row) ? 1 : 0;
            if (gain == 0)
                continue;
            bool better = best == nullptr || gain > best_gain ||
                          (gain == best_gain && (literal_count(prime) < literal_count(*best) ||
                                                 (literal_count(prime) == literal_count(*best) &&
                                                  order_key(prime, width) < order_key(*best, width))));
            if (better) {
                best = &prime;
                best_gain = gain;
            }
        }
        choose(*best);
    }

    // Write products in pin order
    std::sort(chosen.begin(), chosen.end(), [width](const Cube& a, const Cube& b) {
        return order_key(a, width) < order_key(b, width);
    });
    std::vector<Expression> products;
    for (const auto& cube : chosen) {
        std::vector<Expression> literals;
        for (std::size_t i = 0; i < width; ++i) {
            std::uint32_t bit = 1u << (width - 1 - i);
            if ((cube.care & bit) == 0)
                continue;
            Expression literal = Expression::pin(pins[i]);
            literals.push_back((cube.bits & bit) != 0 ? literal : Expression::negation(literal));
        }
        products.push_back(Expression::conjunction(std::move(literals)));
    }
    return Expression::disjunction(std::move(products));
}

}  // namespace kept::kit
