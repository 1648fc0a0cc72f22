#pragma once

#include <map>
#include <string>
#include <vector>

namespace unripple {

// An SDF COND expression, as Liberty's sdf_cond holds it: Verilog's ! and ~, == != === !==,
// & ^ ~^ ^~ |, && and ||, with Verilog's precedence, over single bits and the constants 0, 1,
// 1'b0, 1'b1, 'b0 and 'b1. Throws Error on a syntax error or a name absent from values.
bool eval_sdf_condition(const std::string& expression, const std::map<std::string, int>& values);

// the names in a when or an sdf_cond, in order of first use, without constants
std::vector<std::string> condition_names(const std::string& expression);

}
