#include "views/liberty_input.h"

#include "char/boolexpr.h"
#include "common/error.h"
#include "common/files.h"

#include <map>
#include <vector>

namespace unripple {

namespace {

struct CellNames {
    std::map<std::string, int> inputs;      // the names a when may hold, each at 0
    std::map<std::string, int> all;         // the names a function may hold
};

void collect_names(const LibGroup& group, CellNames& names)
{
    for (const LibGroup& child : group.groups) {
        if (child.args.empty())
            continue;
        if (child.type == "pin" || child.type == "bus" || child.type == "bundle") {
            const LibAttr* direction = child.find("direction");
            std::string way = direction && !direction->values.empty() ? direction->values.front() : "";
            for (const std::string& name : child.args) {
                names.all[name] = 0;
                if (way == "input" || way == "inout")
                    names.inputs[name] = 0;
            }
            collect_names(child, names);
        } else if (child.type == "ff" || child.type == "latch" || child.type == "ff_bank" ||
                   child.type == "latch_bank") {
            for (const std::string& name : child.args)
                names.all[name] = 0;
        }
    }
}

class Checker {
public:
    Checker(const LibGroup& library, const std::string& origin, const CellNames& names)
        : library_(library), origin_(origin), names_(names)
    {
    }

    void walk(const LibGroup& group)
    {
        path_.push_back(&group);
        for (const LibAttr& attr : group.attrs)
            if (attr.name == "when" || attr.name == "function")
                expression(attr);
        if (group.has("values"))
            table(group);
        for (const LibGroup& child : group.groups)
            walk(child);
        path_.pop_back();
    }

private:
    const LibGroup& library_;
    const std::string& origin_;
    const CellNames& names_;
    std::vector<const LibGroup*> path_;

    [[noreturn]] void fail(int line, const std::string& what) const
    {
        std::string where;
        for (const LibGroup* group : path_) {
            where += where.empty() ? "" : ", ";
            where += group->type + (group->args.empty() ? "" : " (" + group->args.front() + ")");
        }
        throw Error(origin_ + ":" + std::to_string(line) + ": " + where + ": " + what);
    }

    void expression(const LibAttr& attr)
    {
        if (attr.values.size() != 1)
            fail(attr.line, attr.name + " holds " + std::to_string(attr.values.size()) + " values, not one");
        try {
            eval_bool(attr.values.front(), attr.name == "when" ? names_.inputs : names_.all);
        } catch (const Error& error) {
            fail(attr.line, attr.name + ": " + error.what());
        }
    }

    // entry by entry, so that the message names the bad entry and not the whole row
    std::vector<double> numbers(const LibAttr& attr, const std::string& text, const std::string& row) const
    {
        std::vector<double> result;
        size_t start = 0, entry = 1;
        while (true) {
            size_t comma = text.find(',', start);
            std::string part = trim(text.substr(start, comma == std::string::npos ? comma : comma - start));
            std::string where = attr.name + row + ", entry " + std::to_string(entry);
            if (part.empty() && (comma != std::string::npos || entry > 1))
                fail(attr.line, where + " is empty");
            for (const std::string& word : split_words(part)) {
                double value = 0;
                if (!read_double(word, value))
                    fail(attr.line, where + " '" + part + "' is not a number");
                result.push_back(value);
            }
            if (comma == std::string::npos)
                return result;
            start = comma + 1;
            ++entry;
        }
    }

    std::vector<double> joined(const LibAttr& attr) const
    {
        std::string text;
        for (const std::string& value : attr.values)
            text += (text.empty() ? "" : ", ") + value;
        return numbers(attr, text, "");
    }

    // from the table itself, or else from its template
    const LibAttr* index(const LibGroup& group, const std::string& name) const
    {
        if (const LibAttr* attr = group.find(name))
            return attr;
        if (group.args.empty())
            return nullptr;
        for (const LibGroup& pattern : library_.groups)
            if (!pattern.args.empty() && pattern.args.front() == group.args.front() &&
                pattern.type.find("template") != std::string::npos)
                return pattern.find(name);
        return nullptr;
    }

    void table(const LibGroup& group)
    {
        std::vector<size_t> sizes;
        for (int k = 1; const LibAttr* attr = index(group, "index_" + std::to_string(k)); ++k) {
            std::vector<double> points = joined(*attr);
            if (points.empty())
                fail(attr->line, attr->name + " is empty");
            for (size_t i = 1; i < points.size(); ++i)
                if (!(points[i] > points[i - 1]))
                    fail(attr->line, attr->name + " does not rise at point " + std::to_string(i + 1));
            sizes.push_back(points.size());
        }

        const LibAttr& values = *group.find("values");
        std::vector<size_t> rows;
        size_t total = 0;
        for (const std::string& row : values.values) {
            std::string name = values.values.size() > 1 ? " row " + std::to_string(rows.size() + 1) : "";
            rows.push_back(numbers(values, row, name).size());
            total += rows.back();
        }
        if (total == 0)
            fail(values.line, "values holds no number");
        if (sizes.empty())
            return;

        size_t expected = 1;
        for (size_t size : sizes)
            expected *= size;
        size_t columns = sizes.back();
        bool shaped = total == expected;
        if (rows.size() > 1)
            for (size_t row : rows)
                shaped = shaped && row == columns;
        if (!shaped) {
            std::string shape;
            for (size_t size : sizes)
                shape += (shape.empty() ? "" : " by ") + std::to_string(size);
            fail(values.line, "values holds " + std::to_string(total) + " numbers in " + std::to_string(rows.size()) +
                                  " rows, where the index is " + shape);
        }
    }
};

}

void check_liberty_cell(const LibGroup& library, const LibGroup& cell, const std::string& origin)
{
    CellNames names;
    collect_names(cell, names);
    Checker(library, origin, names).walk(cell);
}

LibertyHeader read_liberty_header(const LibGroup& library, const std::string& origin)
{
    try {
        return read_header(library);
    } catch (const Error& error) {
        throw Error(origin + ": " + error.what());
    }
}

}
