#include "logic.hpp"

#include <algorithm>
#include <cctype>
#include <stdexcept>

#include "template.hpp"

namespace hasp {

bool Expression::evaluate(const std::map<std::string, bool>& values) const {
    switch (op) {
        case '0':
            return false;
        case '1':
            return true;
        case 0: {
            auto found = values.find(input);
            if (found == values.end()) throw InputError("no value for input " + input);
            return found->second;
        }
        case '!':
            return !operands[0]->evaluate(values);
        case '&':
            return std::all_of(operands.begin(), operands.end(), [&](const auto& one) { return one->evaluate(values); });
        case '|':
            return std::any_of(operands.begin(), operands.end(), [&](const auto& one) { return one->evaluate(values); });
        default: {
            bool result = false;
            for (const auto& one : operands) result ^= one->evaluate(values);
            return result;
        }
    }
}

void Expression::inputs(std::vector<std::string>& found) const {
    if (op == 0 && std::find(found.begin(), found.end(), input) == found.end()) found.push_back(input);
    for (const auto& one : operands) one->inputs(found);
}

namespace {

struct Parser {
    std::string text;
    size_t at = 0;

    [[noreturn]] void fail(const std::string& message) const {
        throw InputError("function '" + text + "': " + message + " at character " + std::to_string(at + 1));
    }

    char peek() {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at]))) ++at;
        return at < text.size() ? text[at] : 0;
    }

    std::shared_ptr<Expression> binary(char op, std::shared_ptr<Expression> (Parser::*next)()) {
        auto first = (this->*next)();
        if (peek() != op) return first;
        auto node = std::make_shared<Expression>();
        node->op = op;
        node->operands.push_back(first);
        while (peek() == op) {
            ++at;
            node->operands.push_back((this->*next)());
        }
        return node;
    }

    // Liberty's order: ^ binds tighter than &, and & tighter than |
    std::shared_ptr<Expression> any() { return binary('|', &Parser::product); }
    std::shared_ptr<Expression> product() { return binary('&', &Parser::exclusive); }
    std::shared_ptr<Expression> exclusive() { return binary('^', &Parser::unary); }

    std::shared_ptr<Expression> unary() {
        char next = peek();
        if (next == '!') {
            ++at;
            auto node = std::make_shared<Expression>();
            node->op = '!';
            node->operands.push_back(unary());
            return node;
        }
        if (next == '(') {
            ++at;
            auto inner = any();
            if (peek() != ')') fail("expected ')'");
            ++at;
            return inner;
        }
        size_t begin = at;
        while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_')) ++at;
        if (at == begin) fail(next ? std::string("unexpected '") + next + "'" : "expression ends early");
        auto node = std::make_shared<Expression>();
        std::string word = text.substr(begin, at - begin);
        if (word == "0" || word == "1") node->op = word[0];
        else if (std::isdigit(static_cast<unsigned char>(word[0]))) fail("'" + word + "' is neither a pin nor 0 or 1");
        else node->input = word;
        return node;
    }
};

}  // namespace

std::shared_ptr<Expression> parse_expression(const std::string& text) {
    Parser parser{text};
    auto result = parser.any();
    if (parser.peek()) parser.fail("unexpected text");
    return result;
}

std::string liberty_text(const Expression& expression) {
    if (expression.op == 0) return expression.input;
    if (expression.op == '0' || expression.op == '1') return std::string(1, expression.op);
    if (expression.op == '!') {
        const Expression& inner = *expression.operands[0];
        std::string text = liberty_text(inner);
        return inner.operands.empty() || inner.op == '!' ? "!" + text : "!(" + text + ")";
    }
    std::string result;
    for (const auto& one : expression.operands) {
        std::string text = liberty_text(*one);
        if (!one->operands.empty() && one->op != '!') text = "(" + text + ")";
        if (!result.empty()) result += std::string(" ") + expression.op + " ";
        result += text;
    }
    return result;
}

}  // namespace hasp
