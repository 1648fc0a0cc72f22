#pragma once

#include <map>
#include <string>
#include <vector>

namespace unripple {

// Row v of a truth table gives input k the value (v >> (n - 1 - k)) & 1, so the
// first input is the most significant bit. values[v][o] is 0 or 1.
struct TruthTable {
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::vector<int>> values;

    int rows() const { return 1 << inputs.size(); }
    int input_value(int row, size_t input) const;
    std::map<std::string, int> state(int row) const;
    int row_of(const std::map<std::string, int>& state) const;
};

// minimal sum of products in Liberty syntax: "(!A) | (!B)", "(A&!B) | (C)"; "0" or "1" for a constant.
// Among covers with the fewest products the one with the fewest literals is taken,
// and ties go to the first in a fixed order, so the text is deterministic.
std::string minimal_sop(const std::vector<std::string>& inputs, const std::vector<int>& column);

enum class Edge { rise, fall };
const char* edge_name(Edge edge);
// throws Error on a name that is neither "rise" nor "fall"
Edge edge_from_name(const std::string& name);

// one input pin, one edge and one assignment of the other inputs
struct Event {
    std::string pin;
    Edge edge = Edge::rise;
    std::map<std::string, int> side;           // the other inputs
    int from_row = 0, to_row = 0;
    std::map<std::string, Edge> switching;     // outputs that switch, with their edge
    bool hidden() const { return switching.empty(); }
};

// an output that moves with its input is a positive_unate arc, against it a negative_unate one
enum class Sense { positive, negative };
Sense arc_sense(const Event& event, const std::string& output);
const char* sense_name(Sense sense);

// The output that the most events switch, ties to the earlier in outputs. An event that switches
// two outputs keeps its energy at the other output's reference load under this one's group.
std::string primary_output(const std::vector<Event>& events, const std::vector<std::string>& outputs);

// every pin, edge and side state, in input order, rise before fall, side states in row order
std::vector<Event> enumerate_events(const TruthTable& table);

// Liberty when text of a side state, in input order: "!B&C"; "1" when there is no other input
std::string state_condition(const std::vector<std::string>& inputs, const std::map<std::string, int>& state);

// "A rise !B&CIN", with " hidden" for an event that switches no output
std::string event_name(const Event& event, const std::vector<std::string>& inputs);

// the same state in SDF's condition syntax, as sdf_cond holds it: "B == 1'b0 && C == 1'b1";
// "1'b1" when there is no other input
std::string sdf_condition(const std::vector<std::string>& inputs, const std::map<std::string, int>& state);

}
