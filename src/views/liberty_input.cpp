#include "views/liberty_input.h"

#include "char/boolexpr.h"
#include "common/error.h"
#include "common/files.h"
#include "views/sdf_condition.h"

#include <algorithm>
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

// a fault at a line of the file, after the groups around it
struct Place {
    const std::string& origin;
    std::string groups;

    [[noreturn]] void fail(int line, const std::string& what) const
    {
        throw Error(origin + ":" + std::to_string(line) + ": " + (groups.empty() ? "" : groups + ": ") + what);
    }
};

// entry by entry, so that the message names the bad entry and not the whole row
std::vector<double> numbers(const LibAttr& attr, const std::string& text, const std::string& row, const Place& place)
{
    std::vector<double> result;
    size_t start = 0, entry = 1;
    while (true) {
        size_t comma = text.find(',', start);
        std::string part = trim(text.substr(start, comma == std::string::npos ? comma : comma - start));
        std::string where = attr.name + row + ", entry " + std::to_string(entry);
        if (part.empty() && (comma != std::string::npos || entry > 1))
            place.fail(attr.line, where + " is empty");
        for (const std::string& word : split_words(part)) {
            double value = 0;
            if (!read_double(word, value))
                place.fail(attr.line, where + " '" + part + "' is not a number");
            result.push_back(value);
        }
        if (comma == std::string::npos)
            return result;
        start = comma + 1;
        ++entry;
    }
}

std::vector<double> index_points(const LibAttr& attr, const Place& place)
{
    std::string text;
    for (const std::string& value : attr.values)
        text += (text.empty() ? "" : ", ") + value;
    std::vector<double> points = numbers(attr, text, "", place);
    if (points.empty())
        place.fail(attr.line, attr.name + " is empty");
    for (size_t i = 1; i < points.size(); ++i)
        if (!(points[i] > points[i - 1]))
            place.fail(attr.line, attr.name + " does not rise at point " + std::to_string(i + 1));
    return points;
}

std::string counted(size_t count, const std::string& noun)
{
    return std::to_string(count) + " " + noun + (count == 1 ? "" : "s");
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

    Place place() const { return {origin_, liberty_groups(path_)}; }

    void expression(const LibAttr& attr) const
    {
        if (attr.values.size() != 1)
            place().fail(attr.line, attr.name + " holds " + std::to_string(attr.values.size()) + " values, not one");
        try {
            eval_bool(attr.values.front(), attr.name == "when" ? names_.inputs : names_.all);
        } catch (const Error& error) {
            place().fail(attr.line, attr.name + ": " + error.what());
        }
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

    // one quoted row for each point of every index but the last, each as long as the last
    void table(const LibGroup& group) const
    {
        Place where = place();
        std::vector<size_t> sizes;
        for (int k = 1; const LibAttr* attr = index(group, "index_" + std::to_string(k)); ++k)
            sizes.push_back(index_points(*attr, where).size());
        size_t rows = 1, columns = sizes.empty() ? 1 : sizes.back();
        for (size_t d = 0; d + 1 < sizes.size(); ++d)
            rows *= sizes[d];

        const LibAttr& values = *group.find("values");
        std::vector<size_t> counts;
        size_t total = 0;
        for (const std::string& row : values.values) {
            std::string name = values.values.size() > 1 ? " row " + std::to_string(counts.size() + 1) : "";
            counts.push_back(numbers(values, row, name, where).size());
            total += counts.back();
        }
        if (total == 0)
            where.fail(values.line, "values holds no number");

        bool shaped = counts.size() == rows;
        for (size_t count : counts)
            shaped = shaped && count == columns;
        if (shaped)
            return;
        std::string shape = "a table without an index holds one value";
        if (!sizes.empty()) {
            shape = "the index is ";
            for (size_t d = 0; d < sizes.size(); ++d)
                shape += (d == 0 ? "" : " by ") + std::to_string(sizes[d]);
            shape += ", so " + counted(rows, "row") + " of " + std::to_string(columns);
        }
        where.fail(values.line, "values holds " + counted(total, "number") + " in " + counted(counts.size(), "row") +
                                    ", where " + shape);
    }
};

}

// one timing group with a when, of one arc
struct Conditional {
    const LibAttr* when;
    std::vector<const LibGroup*> path;
};

// the input vectors over the inputs that two conditions name, every other input at 0
class Vectors {
public:
    Vectors(const std::map<std::string, int>& inputs, const std::string& first, const std::string& second)
        : values_(inputs)
    {
        std::vector<std::string> used = condition_names(first + " " + second);
        for (const auto& [name, value] : inputs)
            if (std::find(used.begin(), used.end(), name) != used.end())
                names_.push_back(name);
    }

    size_t count() const { return size_t(1) << names_.size(); }

    const std::map<std::string, int>& at(size_t vector)
    {
        for (size_t k = 0; k < names_.size(); ++k)
            values_[names_[k]] = int(vector >> (names_.size() - 1 - k) & 1);
        return values_;
    }

    std::string text(size_t vector) const
    {
        if (names_.empty())
            return "every input";
        std::string result;
        for (size_t k = 0; k < names_.size(); ++k)
            result += (k == 0 ? "" : " ") + names_[k] + "=" + std::to_string(vector >> (names_.size() - 1 - k) & 1);
        return result;
    }

private:
    std::map<std::string, int> values_;
    std::vector<std::string> names_;
};

std::string quoted(const LibAttr& attr)
{
    return "\"" + attr.values.front() + "\"";
}

// An sdf_cond must hold in exactly the input vectors where its when holds, and two whens of one
// arc (related pin, output, sense and type) must never hold together, because OpenSTA takes every
// conditional group whose when holds and keeps the slowest.
void check_conditions(const LibGroup& cell, const std::map<std::string, int>& inputs, const std::string& origin)
{
    std::map<std::string, std::vector<Conditional>> arcs;
    std::vector<std::pair<const LibGroup*, std::vector<const LibGroup*>>> pins;
    for (const LibGroup& group : cell.groups)
        if (group.type == "pin")
            pins.push_back({&group, {&cell, &group}});
        else if (group.type == "bus" || group.type == "bundle")
            for (const LibGroup& member : group.groups)
                if (member.type == "pin")
                    pins.push_back({&member, {&cell, &group, &member}});

    for (const auto& [pin, around] : pins) {
        for (const LibGroup& timing : pin->groups) {
            if (timing.type != "timing")
                continue;
            std::vector<const LibGroup*> here = around;
            here.push_back(&timing);
            Place place{origin, liberty_groups(here)};
            const LibAttr* when = timing.find("when");
            const LibAttr* sdf = timing.find("sdf_cond");
            if (sdf && sdf->values.size() != 1)
                place.fail(sdf->line, "sdf_cond holds " + std::to_string(sdf->values.size()) + " values, not one");
            if (sdf && !when)
                place.fail(sdf->line, "sdf_cond " + quoted(*sdf) + " has no when beside it");
            if (!when)
                continue;

            std::string sense = timing.find("timing_sense") ? timing.value("timing_sense") : "";
            std::string type = timing.find("timing_type") ? timing.value("timing_type") : "combinational";
            std::string related = timing.find("related_pin") ? timing.value("related_pin") : "";
            std::string arc_name = " to " + pin->args.front() + (sense.empty() ? "" : ", " + sense) + ", " + type;

            if (sdf) {
                Vectors vectors(inputs, when->values.front(), sdf->values.front());
                for (size_t vector = 0; vector < vectors.count(); ++vector) {
                    bool state = false, condition = false;
                    try {
                        state = eval_bool(when->values.front(), vectors.at(vector));
                        condition = eval_sdf_condition(sdf->values.front(), vectors.at(vector));
                    } catch (const Error& error) {
                        place.fail(sdf->line, std::string("sdf_cond: ") + error.what());
                    }
                    if (state != condition)
                        place.fail(sdf->line, "arc " + related + arc_name + ": sdf_cond " + quoted(*sdf) +
                                                  (condition ? " holds" : " does not hold") + " at " +
                                                  vectors.text(vector) + ", where when " + quoted(*when) +
                                                  (state ? " holds" : " does not"));
                }
            }
            for (const std::string& from : split_words(related))
                arcs[from + arc_name].push_back({when, here});
        }
    }

    for (const auto& [arc, groups] : arcs)
        for (size_t second = 1; second < groups.size(); ++second)
            for (size_t first = 0; first < second; ++first) {
                const LibAttr& earlier = *groups[first].when;
                const LibAttr& later = *groups[second].when;
                Vectors vectors(inputs, earlier.values.front(), later.values.front());
                for (size_t vector = 0; vector < vectors.count(); ++vector)
                    if (eval_bool(earlier.values.front(), vectors.at(vector)) &&
                        eval_bool(later.values.front(), vectors.at(vector)))
                        Place{origin, liberty_groups(groups[second].path)}.fail(
                            later.line, "arc " + arc + ": when " + quoted(later) + " overlaps when " +
                                            quoted(earlier) + " at line " + std::to_string(earlier.line) +
                                            ", both hold at " + vectors.text(vector));
            }
}


std::string liberty_groups(const std::vector<const LibGroup*>& path)
{
    std::string text;
    for (const LibGroup* group : path) {
        text += text.empty() ? "" : ", ";
        text += group->type + (group->args.empty() ? "" : " (" + group->args.front() + ")");
    }
    return text;
}

std::vector<double> read_liberty_index(const LibAttr& index, const std::string& origin, const std::string& groups)
{
    return index_points(index, {origin, groups});
}

void check_liberty_cell(const LibGroup& library, const LibGroup& cell, const std::string& origin)
{
    CellNames names;
    collect_names(cell, names);
    Checker(library, origin, names).walk(cell);
    check_conditions(cell, names.inputs, origin);
}

LibertyHeader read_liberty_header(const LibGroup& library, const std::string& origin)
{
    try {
        return read_header(library);
    } catch (const Error& error) {
        throw Error(origin + ": " + error.what());
    }
}

std::vector<std::string> cell_pins(const LibGroup& cell, const std::string& direction)
{
    std::vector<std::string> names;
    for (const LibGroup* pin : cell.children("pin"))
        if (!pin->args.empty() && pin->has("direction") && pin->value("direction") == direction)
            names.push_back(pin->args.front());
    std::sort(names.begin(), names.end());
    return names;
}

}
