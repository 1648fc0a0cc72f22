#include "views/library_check.h"
#include "common/error.h"
#include "common/files.h"
#include "views/liberty_input.h"
#include "views/liberty_writer.h"

#include <map>
#include <set>
#include <vector>

namespace unripple {

namespace {

const std::set<std::string> numeric_attributes = {
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power", "value",
    "max_capacitance", "min_capacitance", "max_transition", "fanout_load", "max_fanout",
    "nom_process", "nom_temperature", "nom_voltage", "process", "temperature", "voltage",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "default_cell_leakage_power", "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap",
    "default_fanout_load", "default_max_transition", "default_max_capacitance"};

const std::set<std::string> table_groups = {"cell_rise",   "cell_fall",  "rise_transition",
                                            "fall_transition", "rise_power", "fall_power"};

const std::vector<std::string> index_names = {"index_1", "index_2", "index_3"};

class Checker {
public:
    explicit Checker(const std::string& origin) : origin_(origin) {}

    void library(const LibGroup& top)
    {
        if (top.type != "library")
            fail(top.line, "the top group is '" + top.type + "', not a library");
        for (const LibGroup& group : top.groups)
            if (is_template(group))
                add_template(group);

        attributes(top);
        for (const LibGroup& group : top.groups)
            check(group);
        for (const LibGroup* cell : top.children("cell"))
            check_liberty_cell(top, *cell, origin_);
    }

private:
    const std::string& origin_;
    std::map<std::string, const LibGroup*> templates_;
    std::vector<const LibGroup*> path_;

    [[noreturn]] void fail(int line, const std::string& what) const
    {
        std::string groups = liberty_groups(path_);
        throw Error(origin_ + ":" + std::to_string(line) + ": " + (groups.empty() ? "" : groups + ": ") + what);
    }

    static bool is_template(const LibGroup& group)
    {
        const std::string tail = "_template";
        return group.type.size() > tail.size() &&
               group.type.compare(group.type.size() - tail.size(), tail.size(), tail) == 0;
    }

    void add_template(const LibGroup& group)
    {
        if (group.args.size() != 1)
            fail(group.line, group.type + " without one name");
        path_.push_back(&group);
        if (!group.has("variable_1"))
            fail(group.line, "the template has no variable_1");
        for (const std::string& name : index_names)
            if (const LibAttr* index = group.find(name))
                points(*index);
        path_.pop_back();
        templates_[group.args.front()] = &group;
    }

    size_t points(const LibAttr& index) const
    {
        return read_liberty_index(index, origin_, liberty_groups(path_)).size();
    }

    double number(const std::string& text, int line, const std::string& what) const
    {
        double value = 0;
        if (!read_double(trim(text), value))
            fail(line, what + " is not a number: '" + trim(text) + "'");
        return value;
    }

    void attributes(const LibGroup& group) const
    {
        std::set<std::string> simple;
        for (const LibAttr& attr : group.attrs) {
            if (!attr.complex && !simple.insert(attr.name).second)
                fail(attr.line, attr.name + " is given twice");
            if (numeric_attributes.count(attr.name)) {
                if (attr.complex || attr.values.size() != 1)
                    fail(attr.line, attr.name + " must be a simple attribute with one value");
                double value = number(attr.values.front(), attr.line, attr.name);
                if (attr.name == "area" && !(value > 0))
                    fail(attr.line, "area is not positive: " + trim(attr.values.front()));
            } else if (attr.name == "capacitive_load_unit") {
                if (attr.values.size() != 2)
                    fail(attr.line, "capacitive_load_unit needs a value and a unit");
                number(attr.values[0], attr.line, "capacitive_load_unit");
            } else if (attr.name == "voltage_map") {
                if (attr.values.size() != 2)
                    fail(attr.line, "voltage_map needs a supply and a voltage");
                number(attr.values[1], attr.line, "voltage_map of " + attr.values[0]);
            }
        }
    }

    void check(const LibGroup& group)
    {
        path_.push_back(&group);
        attributes(group);
        if (table_groups.count(group.type) || group.has("values"))
            table(group);
        for (const LibGroup& child : group.groups)
            check(child);
        path_.pop_back();
    }

    // a template that the library defines, with a variable for each index the table gives and
    // an index of the same length; check_liberty_cell reads the numbers and the values' shape
    void table(const LibGroup& group) const
    {
        if (group.args.size() != 1)
            fail(group.line, "the table names no template");
        if (!group.has("values"))
            fail(group.line, "the table has no values");
        const std::string& name = group.args.front();
        if (name == "scalar")
            return;
        auto found = templates_.find(name);
        if (found == templates_.end())
            fail(group.line, "the library defines no template " + name);

        const LibGroup& base = *found->second;
        for (size_t d = 0; d < index_names.size(); ++d) {
            const std::string& index = index_names[d];
            const LibAttr* own = group.find(index);
            const LibAttr* shared = base.find(index);
            if (!base.has("variable_" + std::to_string(d + 1))) {
                if (own)
                    fail(own->line, index + " where template " + name + " has no variable_" + std::to_string(d + 1));
                break;
            }
            if (!own && !shared)
                fail(group.line, "neither the table nor template " + name + " has " + index);
            if (!own || !shared)
                continue;
            size_t length = points(*own), expected = points(*shared);
            if (length != expected)
                fail(own->line, index + " has " + std::to_string(length) + " entries where template " + name +
                                    " has " + std::to_string(expected));
        }
    }
};

}

LibGroup read_written_library(const std::string& text, const std::string& origin)
{
    LibGroup top = parse_liberty(text, origin);
    Checker(origin).library(top);
    return top;
}

std::string read_cell_file(const std::string& text, const std::string& path, const std::string& cell)
{
    LibGroup library = read_written_library(text, path);
    std::vector<const LibGroup*> cells = library.children("cell");
    std::string names;
    for (const LibGroup* group : cells)
        names += (names.empty() ? "" : ", ") + (group->args.empty() ? std::string("a cell without a name")
                                                                    : group->args.front());
    if (cells.size() != 1 || names != cell)
        throw Error(path + ": holds " + (cells.empty() ? std::string("no cell") : names) + " where it should hold " +
                    cell + " alone");
    const LibAttr* hash = cells.front()->find(inputs_hash_attribute);
    return hash && hash->values.size() == 1 ? hash->values.front() : "";
}

}
