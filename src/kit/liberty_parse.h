#pragma once

#include <set>
#include <string>
#include <vector>

namespace unripple {

// a simple attribute (name : value;) has one value; a complex one (name (a, b);) has its arguments
struct LibAttr {
    std::string name;
    std::vector<std::string> values;   // unquoted
    bool complex = false;
    int line = 0;
};

struct LibGroup {
    std::string type;                  // library, cell, pin, timing, cell_rise ...
    std::vector<std::string> args;     // unquoted group arguments
    std::vector<LibAttr> attrs;
    std::vector<LibGroup> groups;
    int line = 0;

    const LibAttr* find(const std::string& name) const;
    bool has(const std::string& name) const { return find(name) != nullptr; }
    // the first value of an attribute; throws Error naming the group and line when absent
    std::string value(const std::string& name) const;
    double number(const std::string& name) const;
    std::vector<const LibGroup*> children(const std::string& type) const;
    // the child of that type whose first argument is arg, or nullptr
    const LibGroup* child(const std::string& type, const std::string& arg) const;
};

// throws Error with the origin and line number on any syntax it cannot read
LibGroup parse_liberty(const std::string& text, const std::string& origin);
LibGroup parse_liberty_file(const std::string& path);

// the library group with its header and only the named cells; the kit's files hold
// hundreds of cells, and skipping the others keeps a read under a second
LibGroup parse_liberty_file_cells(const std::string& path, const std::set<std::string>& cells);

// false unless the whole text is one finite number, with no suffix or unit
bool read_double(const std::string& text, double& value);

// "0.01, 0.023, 0.05" -> numbers; throws on a garbled entry
std::vector<double> parse_number_list(const std::string& text);

}
