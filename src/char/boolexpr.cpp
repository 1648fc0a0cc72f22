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

class Parser {
public:
    Parser(const std::string& text, const std::map<std::string, int>& values)
        : text_(text), values_(values)
    {
    }

    bool parse()
    {
        skip_space();
        if (at_end())
            throw Error("empty boolean expression " + one_line(text_));
        bool result = parse_or();
        skip_space();
        if (!at_end())
            fail(std::string("unexpected '") + text_[position_] + "'");
        return result;
    }

private:
    bool parse_or()
    {
        bool result = parse_and();
        while (true) {
            skip_space();
            if (at_end() || (peek() != '|' && peek() != '+'))
                return result;
            ++position_;
            result = parse_and() | result;
        }
    }

    // two operands side by side, with or without a space, are an and
    bool parse_and()
    {
        bool result = parse_xor();
        while (true) {
            skip_space();
            if (at_end())
                return result;
            char c = peek();
            if (c == '&' || c == '*')
                ++position_;
            else if (!(c == '!' || c == '(' || name_start(c)))
                return result;
            result = parse_xor() & result;
        }
    }

    bool parse_xor()
    {
        bool result = parse_not();
        while (true) {
            skip_space();
            if (at_end() || peek() != '^')
                return result;
            ++position_;
            result = parse_not() ^ result;
        }
    }

    bool parse_not()
    {
        skip_space();
        if (!at_end() && peek() == '!') {
            ++position_;
            return !parse_not();
        }
        bool result = parse_primary();
        while (true) {
            skip_space();
            if (at_end() || peek() != '\'')
                return result;
            ++position_;
            result = !result;
        }
    }

    bool parse_primary()
    {
        skip_space();
        if (at_end())
            fail("operand missing");

        char c = peek();
        if (c == '(') {
            ++position_;
            bool result = parse_or();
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
            return name == "1";
        if (std::isdigit(static_cast<unsigned char>(name[0])))
            fail("bad constant '" + name + "'");

        auto found = values_.find(name);
        if (found == values_.end())
            throw Error("unknown name '" + name + "' in boolean expression " + one_line(text_));
        return found->second != 0;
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
    const std::map<std::string, int>& values_;
    size_t position_ = 0;
};

}

bool eval_bool(const std::string& expression, const std::map<std::string, int>& values)
{
    return Parser(expression, values).parse();
}

}
