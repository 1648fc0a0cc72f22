#include "char/boolexpr.h"
#include "common/error.h"

#include <gtest/gtest.h>

#include <functional>

using namespace unripple;

namespace {

std::map<std::string, int> pins(int a, int b, int c = 0)
{
    return {{"A", a}, {"B", b}, {"C", c}};
}

// compares an expression with a reference over every assignment of A, B and C
void expect_same(const std::string& expression, const std::function<bool(bool, bool, bool)>& reference)
{
    for (int row = 0; row < 8; ++row) {
        int a = (row >> 2) & 1, b = (row >> 1) & 1, c = row & 1;
        EXPECT_EQ(eval_bool(expression, pins(a, b, c)), reference(a, b, c))
            << expression << " at A=" << a << " B=" << b << " C=" << c;
    }
}

}

TEST(EvalBool, Operators)
{
    expect_same("!A", [](bool a, bool, bool) { return !a; });
    expect_same("A'", [](bool a, bool, bool) { return !a; });
    expect_same("A&B", [](bool a, bool b, bool) { return a && b; });
    expect_same("A*B", [](bool a, bool b, bool) { return a && b; });
    expect_same("A B", [](bool a, bool b, bool) { return a && b; });
    expect_same("A|B", [](bool a, bool b, bool) { return a || b; });
    expect_same("A+B", [](bool a, bool b, bool) { return a || b; });
    expect_same("A^B", [](bool a, bool b, bool) { return a != b; });
    expect_same("(A)", [](bool a, bool, bool) { return a; });
}

TEST(EvalBool, Constants)
{
    EXPECT_TRUE(eval_bool("1", {}));
    EXPECT_FALSE(eval_bool("0", {}));
    EXPECT_TRUE(eval_bool("!0", {}));
    expect_same("A|1", [](bool, bool, bool) { return true; });
    expect_same("A&0", [](bool, bool, bool) { return false; });
}

TEST(EvalBool, Precedence)
{
    expect_same("A|B&C", [](bool a, bool b, bool c) { return a || (b && c); });
    expect_same("A&B|C", [](bool a, bool b, bool c) { return (a && b) || c; });
    expect_same("A&B^C", [](bool a, bool b, bool c) { return a && (b != c); });
    expect_same("A^B&C", [](bool a, bool b, bool c) { return (a != b) && c; });
    expect_same("A^B|C", [](bool a, bool b, bool c) { return (a != b) || c; });
    expect_same("!A&B", [](bool a, bool b, bool) { return !a && b; });
    expect_same("!(A&B)", [](bool a, bool b, bool) { return !(a && b); });
    expect_same("(A|B)&C", [](bool a, bool b, bool c) { return (a || b) && c; });
    expect_same("A+B*C", [](bool a, bool b, bool c) { return a || (b && c); });
}

TEST(EvalBool, PostfixNot)
{
    expect_same("A'&B", [](bool a, bool b, bool) { return !a && b; });
    expect_same("(A|B)'", [](bool a, bool b, bool) { return !(a || b); });
    expect_same("A''", [](bool a, bool, bool) { return a; });
    expect_same("!A'", [](bool a, bool, bool) { return a; });
    expect_same("A' B'", [](bool a, bool b, bool) { return !a && !b; });
}

TEST(EvalBool, Juxtaposition)
{
    expect_same("A B C", [](bool a, bool b, bool c) { return a && b && c; });
    expect_same("A B | C", [](bool a, bool b, bool c) { return (a && b) || c; });
    expect_same("A B^C", [](bool a, bool b, bool c) { return a && (b != c); });
    expect_same("A (B|C)", [](bool a, bool b, bool c) { return a && (b || c); });
    expect_same("A(B|C)", [](bool a, bool b, bool c) { return a && (b || c); });
    expect_same("A !B", [](bool a, bool b, bool) { return a && !b; });
    // a free-standing ! is still a prefix not, so this reads as A & !B
    expect_same("A ! B", [](bool a, bool b, bool) { return a && !b; });
}

TEST(EvalBool, CellPinNames)
{
    std::map<std::string, int> values = {{"A1_N", 0}, {"A2_N", 0}, {"B1", 1}, {"B2", 0}, {"D[0]", 1}};
    EXPECT_TRUE(eval_bool("(!A1_N&!A2_N) | (B1&B2)", values));
    EXPECT_FALSE(eval_bool("(A1_N|A2_N) | (B1&B2)", values));
    EXPECT_TRUE(eval_bool("D[0] & B1", values));
    EXPECT_TRUE(eval_bool("  \tB1  ", values));
}

TEST(EvalBool, SyntaxErrorsThrow)
{
    for (const char* text : {"", "   ", "A &", "(A", "A)", "&A", "A | | B", "A^", "!", "()", "A B)", "2",
                             "A ~ B", "A & 10"})
        EXPECT_THROW(eval_bool(text, pins(1, 1, 1)), Error) << '"' << text << '"';
}

TEST(EvalBool, UnknownNameThrows)
{
    EXPECT_THROW(eval_bool("A & Q", pins(1, 1)), Error);
    EXPECT_THROW(eval_bool("a", pins(1, 1)), Error);
    try {
        eval_bool("A &\nQ", pins(1, 1));
        FAIL() << "no exception";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("Q"), std::string::npos);
        EXPECT_EQ(message.find('\n'), std::string::npos);
    }
}

TEST(EvalBool, ErrorNamesTheExpression)
{
    try {
        eval_bool("(A|B", pins(0, 1));
        FAIL() << "no exception";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("(A|B"), std::string::npos);
    }
}
