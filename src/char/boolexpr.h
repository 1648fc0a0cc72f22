#pragma once

#include <map>
#include <string>

namespace unripple {

// Liberty boolean expression: ! and postfix ' for not, & * and a space for and,
// | + for or, ^ for xor, parentheses, 0 and 1. Precedence: not, xor, and, or.
// throws Error on a syntax error or a name absent from values
bool eval_bool(const std::string& expression, const std::map<std::string, int>& values);

// The same expression in Verilog, with ! & | ^ and the constants 1'b0 and 1'b1, parenthesised for
// Verilog's precedence. Names are not checked, and a syntax error throws as in eval_bool.
std::string verilog_expression(const std::string& expression);

}
