#include "char/boolexpr.h"
#include "common/error.h"

#include <cctype>

namespace unripple {

namespace {

bool name_start(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

bool name_char(char c)
{
    return name_start(c) || c == '[' || c == ']' || c == '.';
}

// keep the message on one line whatever the expression holds
std::string one_line(std::string text)
{
    for (char& c : text)
        if (c == '\n' || c == '\r' || c == '\t')
            c = ' ';
    return "\"" + text + "\"";
}

// the truth of an expression under one assignment of its names
class Evaluation {
public:
    using Value = bool;

    explicit Evaluation(const std::map<std::string, int>& values) : values_(values) {}

    bool constant(bool value) const { return value; }
    bool name(const std::string& text, const std::string& expression) const
    {
        auto found = values_.find(text);
        if (found == values_.end())
            throw Error("unknown name '" + text + "' in boolean expression " + one_line(expression));
        return found->second != 0;
    }
    bool negation(bool operand) const { return !operand; }
    bool binary(char op, bool left, bool right) const
    {
        return op == '&' ? left && right : op == '|' ? left || right : left != right;
    }

private:
    const std::map<std::string, int>& values_;
};

// Verilog text, with the operator that joins it at the top (0 for a name, constant or negation)
struct VerilogTerm {
    std::string text;
    char op = 0;
};

// Liberty binds xor tighter than and, and Verilog binds & tighter than ^, so every operand that
// is joined by another operator than its parent's is put in parentheses.
class Translation {
public:
    using Value = VerilogTerm;

    VerilogTerm constant(bool value) const { return {value ? "1'b1" : "1'b0", 0}; }
    VerilogTerm name(const std::string& text, const std::string&) const { return {text, 0}; }
    VerilogTerm negation(const VerilogTerm& operand) const { return {"!" + enclosed(operand, 0), 0}; }
    VerilogTerm binary(char op, const VerilogTerm& left, const VerilogTerm& right) const
    {
        return {enclosed(left, op) + " " + op + " " + enclosed(right, op), op};
    }

private:
    static std::string enclosed(const VerilogTerm& term, char op)
    {
        return term.op && term.op != op ? "(" + term.text + ")" : term.text;
    }
};

template <typename Semantics>
class Parser {
public:
    using Value = typename Semantics::Value;

    Parser(const std::string& text, const Semantics& semantics)
        : text_(text), semantics_(semantics)
    {
    }

    Value parse()
    {
        skip_space();
        if (at_end())
            throw Error("empty boolean expression " + one_line(text_));
        Value result = parse_or();
        skip_space();
        if (!at_end())
            fail(std::string("unexpected '") + text_[position_] + "'");
        return result;
    }

private:
    Value parse_or()
    {
        Value result = parse_and();
        while (true) {
            skip_space();
            if (at_end() || (peek() != '|' && peek() != '+'))
                return result;
            ++position_;
            Value right = parse_and();
            result = semantics_.binary('|', result, right);
        }
    }

    // two operands side by side, with or without a space, are an and
    Value parse_and()
    {
        Value result = parse_xor();
        while (true) {
            skip_space();
            if (at_end())
                return result;
            char c = peek();
            if (c == '&' || c == '*')
                ++position_;
            else if (!(c == '!' || c == '(' || name_start(c)))
                return result;
            Value right = parse_xor();
            result = semantics_.binary('&', result, right);
        }
    }

    Value parse_xor()
    {
        Value result = parse_not();
        while (true) {
            skip_space();
            if (at_end() || peek() != '^')
                return result;
            ++position_;
            Value right = parse_not();
            result = semantics_.binary('^', result, right);
        }
    }

    Value parse_not()
    {
        skip_space();
        if (!at_end() && peek() == '!') {
            ++position_;
            return semantics_.negation(parse_not());
        }
        Value result = parse_primary();
        while (true) {
            skip_space();
            if (at_end() || peek() != '\'')
                return result;
            ++position_;
            result = semantics_.negation(result);
        }
    }

    Value parse_primary()
    {
        skip_space();
        if (at_end())
            fail("operand missing");

        char c = peek();
        if (c == '(') {
            ++position_;
            Value result = parse_or();
            skip_space();
            if (at_end() || peek() != ')')
                fail("unbalanced '('");
            ++position_;
            return result;
        }
        if (!name_start(c))
            fail(std::string("operand missing before '") + c + "'");

        size_t start = position_;
        while (!at_end() && name_char(peek()))
            ++position_;
        std::string name = text_.substr(start, position_ - start);
        if (name == "0" || name == "1")
            return semantics_.constant(name == "1");
        if (std::isdigit(static_cast<unsigned char>(name[0])))
            fail("bad constant '" + name + "'");
        return semantics_.name(name, text_);
    }

    void skip_space()
    {
        while (!at_end() && std::isspace(static_cast<unsigned char>(peek())))
            ++position_;
    }

    bool at_end() const { return position_ >= text_.size(); }
    char peek() const { return text_[position_]; }

    [[noreturn]] void fail(const std::string& problem) const
    {
        throw Error("bad boolean expression " + one_line(text_) + ": " + problem + " at column "
                    + std::to_string(position_ + 1));
    }

    const std::string& text_;
    const Semantics& semantics_;
    size_t position_ = 0;
};

}

bool eval_bool(const std::string& expression, const std::map<std::string, int>& values)
{
    Evaluation evaluation(values);
    return Parser<Evaluation>(expression, evaluation).parse();
}

std::string verilog_expression(const std::string& expression)
{
    Translation translation;
    return Parser<Translation>(expression, translation).parse().text;
}

}
