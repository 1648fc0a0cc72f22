#include "views/sdf_condition.h"

#include "common/error.h"

#include <algorithm>
#include <cctype>

namespace unripple {

namespace {

bool name_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool name_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
}

std::string one_line(std::string text)
{
    for (char& c : text)
        if (c == '\n' || c == '\r' || c == '\t')
            c = ' ';
    return "\"" + text + "\"";
}

class Parser {
public:
    Parser(const std::string& text, const std::map<std::string, int>& values) : text_(text), values_(values) {}

    bool parse()
    {
        skip_space();
        if (at_end())
            throw Error("empty SDF condition " + one_line(text_));
        int result = logical_or();
        skip_space();
        if (!at_end())
            fail(std::string("unexpected '") + text_[position_] + "'");
        return result != 0;
    }

private:
    const std::string& text_;
    const std::map<std::string, int>& values_;
    size_t position_ = 0;

    // from the loosest binding to the tightest
    int logical_or()
    {
        int result = logical_and();
        while (take("||"))
            result = logical_and() | result;
        return result;
    }

    int logical_and()
    {
        int result = bitwise_or();
        while (take("&&"))
            result = bitwise_or() & result;
        return result;
    }

    int bitwise_or()
    {
        int result = bitwise_xor();
        while (peek_single('|'))
            result = bitwise_xor() | result;
        return result;
    }

    int bitwise_xor()
    {
        int result = bitwise_and();
        while (true) {
            if (take("~^") || take("^~"))
                result = 1 - (bitwise_and() ^ result);
            else if (peek_single('^'))
                result = bitwise_and() ^ result;
            else
                return result;
        }
    }

    int bitwise_and()
    {
        int result = equality();
        while (peek_single('&'))
            result = equality() & result;
        return result;
    }

    int equality()
    {
        int result = unary();
        while (true) {
            if (take("===") || take("=="))
                result = unary() == result;
            else if (take("!==") || take("!="))
                result = unary() != result;
            else
                return result;
        }
    }

    int unary()
    {
        skip_space();
        if (!at_end() && (peek() == '!' || peek() == '~') && !starts("!=") && !starts("~^")) {
            ++position_;
            return 1 - unary();
        }
        return primary();
    }

    int primary()
    {
        skip_space();
        if (at_end())
            fail("operand missing");
        char c = peek();
        if (c == '(') {
            ++position_;
            int result = logical_or();
            skip_space();
            if (at_end() || peek() != ')')
                fail("unbalanced '('");
            ++position_;
            return result;
        }
        if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'')
            return constant();
        if (!name_start(c))
            fail(std::string("operand missing before '") + c + "'");

        size_t start = position_;
        while (!at_end() && name_char(peek()))
            ++position_;
        std::string name = text_.substr(start, position_ - start);
        auto found = values_.find(name);
        if (found == values_.end())
            throw Error("unknown name '" + name + "' in SDF condition " + one_line(text_));
        return found->second != 0;
    }

    // 0, 1, or a sized or unsized binary constant of one bit
    int constant()
    {
        size_t start = position_;
        while (!at_end() && std::isdigit(static_cast<unsigned char>(peek())))
            ++position_;
        std::string size = text_.substr(start, position_ - start);
        if (at_end() || peek() != '\'') {
            if (size != "0" && size != "1")
                fail("bad constant '" + size + "'");
            return size == "1";
        }
        ++position_;
        if (at_end() || (peek() != 'b' && peek() != 'B'))
            fail("constant is not binary");
        ++position_;
        size_t digits = position_;
        while (!at_end() && name_char(peek()))
            ++position_;
        std::string bit = text_.substr(digits, position_ - digits);
        if ((size != "" && size != "1") || (bit != "0" && bit != "1"))
            fail("bad constant '" + text_.substr(start, position_ - start) + "'");
        return bit == "1";
    }

    // a single & | or ^, not the first of && || ^~
    bool peek_single(char c)
    {
        skip_space();
        if (at_end() || peek() != c)
            return false;
        if (position_ + 1 < text_.size()) {
            char next = text_[position_ + 1];
            if ((c == '&' && next == '&') || (c == '|' && next == '|') || (c == '^' && next == '~'))
                return false;
        }
        ++position_;
        return true;
    }

    bool starts(const char* token) const { return text_.compare(position_, std::char_traits<char>::length(token), token) == 0; }

    bool take(const char* token)
    {
        skip_space();
        if (!starts(token))
            return false;
        position_ += std::char_traits<char>::length(token);
        return true;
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
        throw Error("bad SDF condition " + one_line(text_) + ": " + problem + " at column " +
                    std::to_string(position_ + 1));
    }
};

}

bool eval_sdf_condition(const std::string& expression, const std::map<std::string, int>& values)
{
    return Parser(expression, values).parse();
}

std::vector<std::string> condition_names(const std::string& expression)
{
    std::vector<std::string> names;
    size_t position = 0;
    while (position < expression.size()) {
        if (!name_char(expression[position])) {
            ++position;
            continue;
        }
        size_t start = position;
        while (position < expression.size() && name_char(expression[position]))
            ++position;
        // the digits of 1'b0 sit after a quote, and a constant starts with a digit
        bool after_quote = start > 0 && expression[start - 1] == '\'';
        std::string word = expression.substr(start, position - start);
        if (!after_quote && name_start(word[0]) && std::find(names.begin(), names.end(), word) == names.end())
            names.push_back(word);
    }
    return names;
}

}
