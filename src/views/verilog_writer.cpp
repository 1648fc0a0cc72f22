#include "views/verilog_writer.h"

#include "char/boolexpr.h"
#include "char/nldm.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_header.h"
#include "views/netlist_report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>
#include <vector>

namespace unripple {

namespace {

struct Path {
    std::string related, output, polarity, when;
    double rise = 0, fall = 0;
};

std::string optional_value(const LibGroup& group, const std::string& name)
{
    return group.has(name) ? group.value(name) : "";
}

std::string delay_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", value);
    return text;
}

// the fixed point in library units
struct Point {
    double transition = 0, load = 0;
};

Point library_point(const LibGroup& library, const std::string& origin)
{
    std::string time_unit = optional_value(library, "time_unit");
    try {
        if (time_unit.empty())
            throw Error("the library has no time_unit");
        double seconds = parse_unit(time_unit, "s");
        if (std::fabs(seconds / 1e-9 - 1) > 1e-9)
            throw Error("time_unit is " + time_unit + ", and the Verilog models are written in 1ns");

        const LibAttr* load_unit = library.find("capacitive_load_unit");
        std::vector<double> load_value;
        if (!load_unit || load_unit->values.size() != 2 ||
            (load_value = parse_number_list(load_unit->values[0])).size() != 1)
            throw Error("no capacitive_load_unit of one number and a unit");
        LibertyHeader header;
        header.capacitive_load_value = load_value[0];
        header.capacitive_load_unit = load_unit->values[1];
        return {verilog_transition_ns, verilog_load_pf * 1e-12 / header.capacitance_scale()};
    } catch (const Error& error) {
        throw Error(origin + ": " + error.what());
    }
}

double coordinate(const std::string& variable, const Point& point, const std::string& where)
{
    if (variable == "input_net_transition")
        return point.transition;
    if (variable == "total_output_net_capacitance")
        return point.load;
    throw Error(where + " has the variable " + variable +
                ", and a path delay is read at an input transition and a load only");
}

void check_in_index(const std::vector<double>& index, double x, const std::string& variable, const std::string& axis,
                    const std::string& where)
{
    double tolerance = 1e-9 * std::max(std::fabs(index.front()), std::fabs(index.back()));
    if (x < index.front() - tolerance || x > index.back() + tolerance)
        throw Error(where + ": " + (variable == "input_net_transition" ? "the input transition " : "the load ") +
                    format_number(x) + " lies outside " + axis + " (" + format_number(index.front()) + " to " +
                    format_number(index.back()) + "), and a path delay is never extrapolated");
}

// One table of a timing group at the point. A table may leave its index to its template, and
// the template's variables say which axis is the load.
double table_at(const LibGroup& library, const LibGroup& timing, const std::string& name, const Point& point,
                const std::string& arc)
{
    std::vector<const LibGroup*> found = timing.children(name);
    if (found.empty())
        throw Error(arc + " at line " + std::to_string(timing.line) + " has no " + name + " table");
    if (found.size() > 1)
        throw Error(arc + " has " + name + " twice, again at line " + std::to_string(found[1]->line));

    LibGroup table = *found.front();
    std::string where = arc + " " + name;
    const LibGroup* pattern = table.args.empty() ? nullptr : library.child("lu_table_template", table.args.front());
    if (pattern)
        for (const char* index : {"index_1", "index_2"})
            if (!table.has(index) && pattern->has(index))
                table.attrs.push_back(*pattern->find(index));
    LibertyTable values = read_table(table, where);
    where += " at line " + std::to_string(table.line);

    std::string first = pattern && pattern->has("variable_1") ? pattern->value("variable_1") : "input_net_transition";
    std::string second =
        pattern && pattern->has("variable_2") ? pattern->value("variable_2") : "total_output_net_capacitance";
    double x1 = coordinate(first, point, where);
    check_in_index(values.index_1, x1, first, "index_1", where);
    double delay;
    if (values.index_2.empty()) {
        Table1 line{values.index_1, {}};
        for (const std::vector<double>& row : values.values)
            line.values.push_back(row.front());
        delay = line.lookup(x1);
    } else {
        double x2 = coordinate(second, point, where);
        check_in_index(values.index_2, x2, second, "index_2", where);
        delay = Table2{values.index_1, values.index_2, values.values}.lookup(x1, x2);
    }
    if (delay < 0)
        throw Error(where + " is " + format_number(delay) + " at " + format_number(verilog_transition_ns) + " ns and " +
                    format_number(verilog_load_pf) + " pF, and a path delay cannot be negative");
    return delay;
}

std::string polarity_of(const std::string& sense, const std::string& arc)
{
    if (sense == "negative_unate")
        return "-=>";
    if (sense == "positive_unate")
        return "+=>";
    if (sense.empty() || sense == "non_unate")
        return "=>";
    throw Error(arc + " has timing_sense " + sense + ", which is not a sense");
}

}

std::string verilog_model(const LibGroup& library, const LibGroup& cell, const std::string& origin)
{
    Point point = library_point(library, origin);
    const std::string name = cell.args.empty() ? "" : cell.args.front();
    std::string at = origin + ": " + name + ": ";

    // ports
    std::vector<const LibGroup*> outputs;
    std::vector<std::string> inputs;
    for (const LibGroup* pin : cell.children("pin")) {
        std::string direction = optional_value(*pin, "direction");
        if (pin->args.empty())
            throw Error(at + "a pin without a name at line " + std::to_string(pin->line));
        if (direction == "output")
            outputs.push_back(pin);
        else if (direction == "input")
            inputs.push_back(pin->args.front());
        else
            throw Error(at + "pin " + pin->args.front() + " has direction " + (direction.empty() ? "none" : direction) +
                        ", and a Verilog model takes inputs and outputs only");
    }
    if (outputs.empty())
        throw Error(at + "the cell has no output pin");
    std::map<std::string, int> low;
    for (const std::string& input : inputs)
        low[input] = 0;

    // functions and paths
    std::vector<std::pair<std::string, std::string>> assignments;
    std::vector<Path> paths;
    for (const LibGroup* pin : outputs) {
        const std::string& output = pin->args.front();
        std::string function = optional_value(*pin, "function");
        if (function.empty())
            throw Error(at + "output " + output + " has no function");
        try {
            eval_bool(function, low);
            assignments.push_back({output, verilog_expression(function)});
        } catch (const Error& error) {
            throw Error(at + "output " + output + " function at line " + std::to_string(pin->line) + ": " +
                        error.what());
        }

        for (const LibGroup* timing : pin->children("timing")) {
            std::string related = optional_value(*timing, "related_pin");
            std::string sense = optional_value(*timing, "timing_sense");
            std::string when = optional_value(*timing, "when");
            std::string arc = related + " to " + output + (sense.empty() ? "" : " " + sense) +
                              (when.empty() ? "" : " when " + when);
            try {
                std::string type = optional_value(*timing, "timing_type");
                if (!type.empty() && type != "combinational")
                    throw Error(arc + " at line " + std::to_string(timing->line) + " has timing_type " + type +
                                ", and a Verilog model holds combinational paths only");
                std::vector<std::string> related_pins = split_words(related);
                if (related_pins.empty())
                    throw Error("the timing group at line " + std::to_string(timing->line) + " has no related_pin");
                for (const std::string& input : related_pins)
                    if (!low.count(input))
                        throw Error(arc + " at line " + std::to_string(timing->line) + ": related pin " + input +
                                    " is not an input of the cell");
                if (!when.empty()) {
                    try {
                        eval_bool(when, low);
                    } catch (const Error& error) {
                        throw Error(arc + " at line " + std::to_string(timing->line) + ": when: " + error.what());
                    }
                }
                Path path{"", output, polarity_of(sense, arc), when};
                path.rise = table_at(library, *timing, "cell_rise", point, arc);
                path.fall = table_at(library, *timing, "cell_fall", point, arc);
                for (const std::string& input : related_pins) {
                    path.related = input;
                    paths.push_back(path);
                }
            } catch (const Error& error) {
                throw Error(at + error.what());
            }
        }
    }

    // Verilog allows ifnone only beside state-dependent paths of the same pin pair, and one
    // unconditional path a pair
    std::map<std::pair<std::string, std::string>, int> conditional, unconditional;
    for (const Path& path : paths)
        ++(path.when.empty() ? unconditional : conditional)[{path.related, path.output}];
    for (const auto& [pair, count] : unconditional)
        if (count > 1)
            throw Error(at + pair.first + " to " + pair.second + " has " + std::to_string(count) +
                        " timing groups without a when, and one Verilog path cannot hold them");

    std::ostringstream text;
    // the file name alone, so that a model written in a build folder equals the committed one
    text << "// generated by unripple lib from " << std::filesystem::path(origin).filename().string()
         << "; do not edit\n"
         << "`timescale 1ns/1ps\n\n"
         << "`celldefine\n"
         << "module " << name << " (";
    std::vector<std::string> ports;
    for (const LibGroup* pin : outputs)
        ports.push_back(pin->args.front());
    ports.insert(ports.end(), inputs.begin(), inputs.end());
    for (size_t i = 0; i < ports.size(); ++i)
        text << (i ? ", " : "") << ports[i];
    text << ");\n";
    for (const LibGroup* pin : outputs)
        text << "    output " << pin->args.front() << ";\n";
    for (const std::string& input : inputs)
        text << "    input " << input << ";\n";

    text << "\n";
    for (const auto& [output, expression] : assignments)
        text << "    assign " << output << " = " << expression << ";\n";

    if (!paths.empty()) {
        text << "\n    // cell_rise and cell_fall at " << format_number(verilog_transition_ns)
             << " ns input transition and " << format_number(verilog_load_pf)
             << " pF load, bilinear between index points\n"
             << "    specify\n";
        for (const Path& path : paths) {
            std::string pair = "(" + path.related + " " + path.polarity + " " + path.output + ")";
            std::string delays = "(" + delay_text(path.rise) + ", " + delay_text(path.fall) + ")";
            text << "        ";
            if (!path.when.empty())
                text << "if (" << verilog_expression(path.when) << ") ";
            else if (conditional.count({path.related, path.output}))
                text << "ifnone ";
            text << pair << " = " << delays << ";\n";
        }
        text << "    endspecify\n";
    }
    text << "endmodule\n"
         << "`endcelldefine\n";
    return text.str();
}

}
