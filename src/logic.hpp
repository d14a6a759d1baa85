// Boolean functions of a cell's outputs, in Liberty's operators
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace hasp {

struct Expression {
    char op = 0;  // 0 input, '0' or '1' constant, '!' not, '&' and, '|' or, '^' xor
    std::string input;
    std::vector<std::shared_ptr<Expression>> operands;

    bool evaluate(const std::map<std::string, bool>& values) const;
    void inputs(std::vector<std::string>& found) const;
};

// Operators by precedence as in Liberty: ! before ^ before & before |, with parentheses
std::shared_ptr<Expression> parse_expression(const std::string& text);

// The Liberty text: operators and names separated as written, fully parenthesised where needed
std::string liberty_text(const Expression& expression);

}  // namespace hasp
