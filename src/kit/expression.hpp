// Boolean expressions in Liberty function syntax
#pragma once

#include <map>
#include <string>
#include <vector>

namespace kept::kit {

class Expression {
public:
    enum class Kind { constant, pin, negation, conjunction, exclusive, disjunction };

    Expression() = default;

    static Expression constant(bool value);
    static Expression pin(const std::string& name);
    static Expression negation(Expression operand);
    // An empty list gives the identity constant, a single operand itself
    static Expression conjunction(std::vector<Expression> operands);
    static Expression exclusive(std::vector<Expression> operands);
    static Expression disjunction(std::vector<Expression> operands);

    Kind kind() const { return kind_; }
    bool value() const { return value_; }
    const std::string& name() const { return name_; }
    const std::vector<Expression>& operands() const { return operands_; }

    // Throws naming the first pin that has no value in the map
    bool evaluate(const std::map<std::string, bool>& values) const;

    // Pins in order of first appearance, each once
    std::vector<std::string> pins() const;

    // Fully parenthesised Liberty text, e.g. ((A1&A2)|(B1&B2))
    std::string text() const;

    // Copy with each mapped pin replaced by its expression
    Expression substitute(const std::map<std::string, Expression>& replacements) const;

private:
    Kind kind_ = Kind::constant;
    bool value_ = false;
    std::string name_;
    std::vector<Expression> operands_;
};

// Operators by precedence: ! and postfix ', then & or *, then ^, then | or +.
// Throws on garbled text.
Expression parse_expression(const std::string& text);

// Output column over every vector of the pins, the first pin being the most
// significant bit of the row number.
std::vector<bool> truth_table(const Expression& expression, const std::vector<std::string>& pins);

// Sum of prime implicants covering the table (Quine-McCluskey), literals
// and products in pin order.
Expression sum_of_products(const std::vector<std::string>& pins, const std::vector<bool>& table);

}  // namespace kept::kit
