#include "kit/liberty_parse.h"

#include "common/error.h"
#include "common/files.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <string_view>

namespace unripple {

const LibAttr* LibGroup::find(const std::string& name) const
{
    for (const LibAttr& attr : attrs)
        if (attr.name == name)
            return &attr;
    return nullptr;
}

static std::string describe(const LibGroup& group)
{
    std::string text = group.type;
    if (!group.args.empty())
        text += " (" + group.args.front() + ")";
    return text + " at line " + std::to_string(group.line);
}

std::string LibGroup::value(const std::string& name) const
{
    const LibAttr* attr = find(name);
    if (!attr)
        throw Error(describe(*this) + " has no attribute '" + name + "'");
    if (attr->values.empty())
        throw Error("line " + std::to_string(attr->line) + ": attribute '" + name + "' has no value");
    return attr->values.front();
}

bool read_double(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && errno != ERANGE && std::isfinite(value);
}

double LibGroup::number(const std::string& name) const
{
    std::string text = trim(value(name));
    double result = 0;
    if (!read_double(text, result))
        throw Error("line " + std::to_string(find(name)->line) + ": attribute '" + name +
                    "' is not a number: '" + text + "'");
    return result;
}

std::vector<const LibGroup*> LibGroup::children(const std::string& kind) const
{
    std::vector<const LibGroup*> found;
    for (const LibGroup& group : groups)
        if (group.type == kind)
            found.push_back(&group);
    return found;
}

const LibGroup* LibGroup::child(const std::string& kind, const std::string& arg) const
{
    for (const LibGroup& group : groups)
        if (group.type == kind && !group.args.empty() && group.args.front() == arg)
            return &group;
    return nullptr;
}

namespace {

enum class Kind { Word, String, Punct, End };

struct Token {
    Kind kind = Kind::End;
    std::string text;
    char punct = 0;
    int line = 0;
};

bool is_punct_char(char c)
{
    switch (c) {
    case '(': case ')': case '{': case '}': case ':': case ';': case ',':
        return true;
    default:
        return false;
    }
}

bool is_word_char(char c)
{
    return c > ' ' && c < 127 && !is_punct_char(c) && c != '"' && c != '\\';
}

class Parser {
public:
    Parser(std::string_view text, const std::string& origin, const std::set<std::string>* cells)
        : text_(text), origin_(origin), cells_(cells)
    {
    }

    LibGroup parse_top()
    {
        Token name = next();
        if (name.kind == Kind::End)
            fail(name.line, "no library group");
        if (name.kind != Kind::Word)
            fail(name.line, "expected a group name, found " + show(name));
        Token open = next();
        if (!is_punct(open, '('))
            fail(open.line, "expected '(' after '" + name.text + "', found " + show(open));
        LibGroup top;
        top.type = name.text;
        top.line = name.line;
        top.args = arguments();
        Token brace = next();
        if (!is_punct(brace, '{'))
            fail(brace.line, "expected '{' to open group '" + name.text + "', found " + show(brace));
        body(top, 0);

        Token rest = next();
        if (rest.kind != Kind::End)
            fail(rest.line, "unexpected " + show(rest) + " after the closing brace of '" + top.type + "'");
        return top;
    }

private:
    std::string_view text_;
    const std::string& origin_;
    const std::set<std::string>* cells_;
    size_t pos_ = 0;
    int line_ = 1;
    bool peeked_ = false;
    Token peek_;
    std::vector<const LibGroup*> open_;

    [[noreturn]] void fail(int line, const std::string& what) const
    {
        // the groups open at the fault, without the library around them
        std::string where;
        for (size_t k = 1; k < open_.size(); ++k) {
            const LibGroup& group = *open_[k];
            where += group.type + (group.args.empty() ? "" : " (" + group.args.front() + ")") + ", ";
        }
        if (!where.empty())
            where.replace(where.size() - 2, 2, ": ");
        throw Error(origin_ + ":" + std::to_string(line) + ": " + where + what);
    }

    static bool is_punct(const Token& token, char c)
    {
        return token.kind == Kind::Punct && token.punct == c;
    }

    static std::string show(const Token& token)
    {
        switch (token.kind) {
        case Kind::Word: return "'" + token.text + "'";
        case Kind::String: return "string \"" + token.text + "\"";
        case Kind::Punct: return std::string("'") + token.punct + "'";
        default: return "end of file";
        }
    }

    // a backslash at the end of a line joins the next one
    bool skip_continuation()
    {
        size_t at = pos_ + 1;
        while (at < text_.size() && (text_[at] == ' ' || text_[at] == '\t' || text_[at] == '\r'))
            ++at;
        if (at < text_.size() && text_[at] != '\n')
            return false;
        pos_ = at < text_.size() ? at + 1 : at;
        if (at < text_.size())
            ++line_;
        return true;
    }

    void skip_space()
    {
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++pos_;
            } else if (c == '\\') {
                if (!skip_continuation())
                    return;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                int start = line_;
                size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string_view::npos)
                    fail(start, "comment is not closed");
                count_lines(pos_, close + 2);
                pos_ = close + 2;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
                size_t close = text_.find('\n', pos_);
                pos_ = close == std::string_view::npos ? text_.size() : close;
            } else {
                return;
            }
        }
    }

    void count_lines(size_t from, size_t to)
    {
        for (size_t i = from; i < to; ++i)
            if (text_[i] == '\n')
                ++line_;
    }

    Token scan()
    {
        skip_space();
        Token token;
        token.line = line_;
        if (pos_ >= text_.size())
            return token;

        char c = text_[pos_];
        if (is_punct_char(c)) {
            token.kind = Kind::Punct;
            token.punct = c;
            ++pos_;
            return token;
        }
        if (c == '"') {
            token.kind = Kind::String;
            ++pos_;
            while (true) {
                if (pos_ >= text_.size())
                    fail(token.line, "string is not closed");
                char d = text_[pos_];
                if (d == '"') {
                    ++pos_;
                    break;
                }
                if (d == '\\') {
                    if (skip_continuation())
                        continue;
                    char escaped = text_[pos_ + 1];
                    if (escaped == '"' || escaped == '\\')
                        token.text += escaped;
                    else
                        token.text.append(text_.substr(pos_, 2));
                    pos_ += 2;
                    continue;
                }
                if (d == '\n')
                    ++line_;
                token.text += d;
                ++pos_;
            }
            return token;
        }
        if (is_word_char(c)) {
            // a bus range such as din0[31:0] keeps its colon
            size_t start = pos_;
            bool in_range = false;
            while (pos_ < text_.size()) {
                char d = text_[pos_];
                if (d == ':' && in_range) {
                    ++pos_;
                    continue;
                }
                if (!is_word_char(d))
                    break;
                if (d == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/'))
                    break;
                if (d == '[')
                    in_range = true;
                else if (d == ']')
                    in_range = false;
                ++pos_;
            }
            token.kind = Kind::Word;
            token.text = std::string(text_.substr(start, pos_ - start));
            return token;
        }
        if (c == '\\')
            fail(line_, "stray backslash");
        fail(line_, "unexpected character (code " + std::to_string(static_cast<unsigned char>(c)) + ")");
    }

    Token next()
    {
        if (peeked_) {
            peeked_ = false;
            return std::move(peek_);
        }
        return scan();
    }

    const Token& peek()
    {
        if (!peeked_) {
            peek_ = scan();
            peeked_ = true;
        }
        return peek_;
    }

    // the opening parenthesis is already taken
    std::vector<std::string> arguments()
    {
        std::vector<std::string> args;
        Token token = next();
        if (is_punct(token, ')'))
            return args;
        while (true) {
            if (token.kind != Kind::Word && token.kind != Kind::String)
                fail(token.line, "expected a value, found " + show(token));
            args.push_back(std::move(token.text));
            Token separator = next();
            if (is_punct(separator, ')'))
                return args;
            if (!is_punct(separator, ','))
                fail(separator.line, "expected ',' or ')', found " + show(separator));
            token = next();
        }
    }

    void body(LibGroup& group, int depth)
    {
        open_.push_back(&group);
        while (true) {
            Token name = next();
            if (is_punct(name, '}')) {
                open_.pop_back();
                return;
            }
            if (name.kind == Kind::End)
                fail(name.line, "end of file inside group '" + group.type + "' opened at line " +
                                    std::to_string(group.line));
            if (name.kind != Kind::Word)
                fail(name.line, "expected an attribute or group name, found " + show(name));

            Token mark = next();
            if (is_punct(mark, ':')) {
                Token value = next();
                if (value.kind != Kind::Word && value.kind != Kind::String)
                    fail(value.line, "expected a value for '" + name.text + "', found " + show(value));
                Token end = next();
                if (!is_punct(end, ';'))
                    fail(end.line, "expected ';' after '" + name.text + " : " + value.text + "', found " +
                                       show(end));
                group.attrs.push_back({name.text, {std::move(value.text)}, false, name.line});
                continue;
            }
            if (!is_punct(mark, '('))
                fail(mark.line, "expected ':' or '(' after '" + name.text + "', found " + show(mark));

            std::vector<std::string> args = arguments();
            Token end = next();
            if (is_punct(end, ';')) {
                group.attrs.push_back({name.text, std::move(args), true, name.line});
                continue;
            }
            if (!is_punct(end, '{'))
                fail(end.line, "expected ';' or '{' after '" + name.text + " (...)', found " + show(end));

            if (depth == 0 && cells_ && name.text == "cell" &&
                (args.empty() || !cells_->count(args.front()))) {
                skip_group(name.line);
                continue;
            }
            LibGroup inner;
            inner.type = std::move(name.text);
            inner.args = std::move(args);
            inner.line = name.line;
            body(inner, depth + 1);
            group.groups.push_back(std::move(inner));
        }
    }

    // strings and comments may hold braces, so both are stepped over whole while a
    // skipped cell is scanned for its closing brace
    void skip_group(int opened)
    {
        int level = 1;
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
            } else if (c == '{') {
                ++level;
            } else if (c == '}') {
                if (--level == 0) {
                    ++pos_;
                    return;
                }
            } else if (c == '"') {
                int start = line_;
                ++pos_;
                while (pos_ < text_.size() && text_[pos_] != '"') {
                    if (text_[pos_] == '\\' && pos_ + 1 < text_.size()) {
                        if (text_[pos_ + 1] == '\n')
                            ++line_;
                        ++pos_;
                    } else if (text_[pos_] == '\n') {
                        ++line_;
                    }
                    ++pos_;
                }
                if (pos_ >= text_.size())
                    fail(start, "string is not closed");
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                int start = line_;
                size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string_view::npos)
                    fail(start, "comment is not closed");
                count_lines(pos_, close + 2);
                pos_ = close + 1;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
                size_t close = text_.find('\n', pos_);
                pos_ = (close == std::string_view::npos ? text_.size() : close) - 1;
            }
            ++pos_;
        }
        fail(line_, "end of file inside group 'cell' opened at line " + std::to_string(opened));
    }
};

}

LibGroup parse_liberty(const std::string& text, const std::string& origin)
{
    return Parser(text, origin, nullptr).parse_top();
}

LibGroup parse_liberty_file(const std::string& path)
{
    std::string text = read_file(path);
    return Parser(text, path, nullptr).parse_top();
}

LibGroup parse_liberty_file_cells(const std::string& path, const std::set<std::string>& cells)
{
    std::string text = read_file(path);
    return Parser(text, path, &cells).parse_top();
}

std::vector<double> parse_number_list(const std::string& text)
{
    // rows joined from several quoted strings carry their quotes and continuations along
    std::string plain = text;
    for (char& c : plain)
        if (c == '"' || c == '\\')
            c = ' ';

    std::vector<double> numbers;
    if (trim(plain).empty())
        return numbers;

    size_t start = 0;
    while (true) {
        size_t comma = plain.find(',', start);
        std::string entry = plain.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        std::vector<std::string> words = split_words(entry);
        if (words.empty())
            throw Error("empty entry in number list '" + trim(text) + "'");
        for (const std::string& word : words) {
            double value = 0;
            if (!read_double(word, value))
                throw Error("bad number '" + word + "' in list '" + trim(text) + "'");
            numbers.push_back(value);
        }
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    return numbers;
}

}
