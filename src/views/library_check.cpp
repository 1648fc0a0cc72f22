#include "views/library_check.h"
#include "common/error.h"
#include "common/files.h"
#include "views/liberty_writer.h"

#include <algorithm>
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

std::string describe(const LibGroup& group)
{
    return group.args.empty() ? group.type : group.type + " (" + group.args.front() + ")";
}

class Checker {
public:
    explicit Checker(const std::string& origin) : origin_(origin) {}

    void library(const LibGroup& top)
    {
        if (top.type != "library")
            fail(top.line, "the top group is '" + top.type + "', not a library");
        for (const LibGroup& group : top.groups) {
            const std::string tail = "_template";
            bool is_template = group.type.size() > tail.size() &&
                               group.type.compare(group.type.size() - tail.size(), tail.size(), tail) == 0;
            if (!is_template)
                continue;
            if (group.args.size() != 1)
                fail(group.line, group.type + " without one name");
            templates_[group.args.front()] = &group;
        }
        check(top);
    }

private:
    const std::string& origin_;
    std::map<std::string, const LibGroup*> templates_;

    [[noreturn]] void fail(int line, const std::string& what) const
    {
        throw Error(origin_ + ":" + std::to_string(line) + ": " + what);
    }

    double number(const std::string& text, int line, const std::string& what) const
    {
        double value = 0;
        if (!read_double(trim(text), value))
            fail(line, what + " is not a number: '" + trim(text) + "'");
        return value;
    }

    // each quoted argument is one row of comma-separated numbers
    std::vector<std::vector<double>> rows(const LibAttr& attr) const
    {
        std::vector<std::vector<double>> result;
        for (const std::string& row : attr.values) {
            std::vector<double> entries;
            size_t start = 0;
            while (true) {
                size_t comma = row.find(',', start);
                std::string entry = trim(row.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
                if (entry.empty())
                    fail(attr.line, "empty entry in " + attr.name);
                entries.push_back(number(entry, attr.line, attr.name + " entry"));
                if (comma == std::string::npos)
                    break;
                start = comma + 1;
            }
            result.push_back(entries);
        }
        if (result.empty())
            fail(attr.line, attr.name + " has no entries");
        return result;
    }

    std::vector<double> index(const LibAttr& attr) const
    {
        std::vector<std::vector<double>> list = rows(attr);
        if (list.size() != 1)
            fail(attr.line, attr.name + " is " + std::to_string(list.size()) + " quoted lists instead of one");
        for (size_t i = 1; i < list[0].size(); ++i)
            if (!(list[0][i] > list[0][i - 1]))
                fail(attr.line, attr.name + " does not increase at entry " + std::to_string(i + 1));
        return list[0];
    }

    void check(const LibGroup& group) const
    {
        std::set<std::string> simple;
        for (const LibAttr& attr : group.attrs) {
            if (!attr.complex && !simple.insert(attr.name).second)
                fail(attr.line, attr.name + " is given twice in " + describe(group));
            if (numeric_attributes.count(attr.name)) {
                if (attr.complex || attr.values.size() != 1)
                    fail(attr.line, attr.name + " must be a simple attribute with one value");
                double value = number(attr.values.front(), attr.line, attr.name);
                if (attr.name == "area" && !(value > 0))
                    fail(attr.line, "area is not positive: " + trim(attr.values.front()));
            } else if (attr.name == "values") {
                rows(attr);
            } else if (std::find(index_names.begin(), index_names.end(), attr.name) != index_names.end()) {
                index(attr);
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
        if (table_groups.count(group.type) || group.has("values"))
            table(group);
        for (const LibGroup& child : group.groups)
            check(child);
    }

    // index lengths from the table, or from its template where the table has none, and
    // values as rows over every index but the last
    void table(const LibGroup& group) const
    {
        if (group.args.size() != 1)
            fail(group.line, group.type + " names no template");
        const std::string& name = group.args.front();
        const LibAttr* values = group.find("values");
        if (!values)
            fail(group.line, describe(group) + " has no values");

        std::vector<size_t> lengths;
        if (name != "scalar") {
            auto found = templates_.find(name);
            if (found == templates_.end())
                fail(group.line, describe(group) + " names a template that the library does not define");
            const LibGroup& base = *found->second;
            for (size_t d = 0; d < index_names.size(); ++d) {
                const LibAttr* own = group.find(index_names[d]);
                const LibAttr* shared = base.find(index_names[d]);
                if (!base.has("variable_" + std::to_string(d + 1))) {
                    if (own)
                        fail(own->line, index_names[d] + " of a table whose template " + name + " has no variable_" +
                                            std::to_string(d + 1));
                    break;
                }
                if (!own && !shared)
                    fail(group.line, describe(group) + " and its template have no " + index_names[d]);
                size_t length = index(own ? *own : *shared).size();
                if (own && shared && length != index(*shared).size())
                    fail(own->line, index_names[d] + " has " + std::to_string(length) + " entries where template " +
                                        name + " has " + std::to_string(index(*shared).size()));
                lengths.push_back(length);
            }
            if (lengths.empty())
                fail(base.line, "template " + name + " has no variable_1");
        }

        size_t expected_rows = 1, expected_columns = lengths.empty() ? 1 : lengths.back();
        for (size_t d = 0; d + 1 < lengths.size(); ++d)
            expected_rows *= lengths[d];
        std::vector<std::vector<double>> table_rows = rows(*values);
        if (table_rows.size() != expected_rows)
            fail(values->line, describe(group) + " has " + std::to_string(table_rows.size()) +
                                   " values rows where its template gives " + std::to_string(expected_rows));
        for (size_t row = 0; row < table_rows.size(); ++row)
            if (table_rows[row].size() != expected_columns)
                fail(values->line, describe(group) + " has " + std::to_string(table_rows[row].size()) +
                                       " values in row " + std::to_string(row + 1) + " where its template gives " +
                                       std::to_string(expected_columns));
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
