#include "kit/liberty_header.h"

#include "common/error.h"
#include "common/files.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace unripple {

double parse_unit(const std::string& text, const std::string& base)
{
    std::string unit = trim(text);
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(unit.c_str(), &end);
    if (end == unit.c_str() || errno == ERANGE || !std::isfinite(value))
        throw Error("unit '" + text + "' has no leading number");

    std::string suffix = trim(std::string(end));
    if (suffix.size() < base.size() || lower(suffix.substr(suffix.size() - base.size())) != lower(base))
        throw Error("unit '" + text + "' is not in " + base);

    std::string prefix = suffix.substr(0, suffix.size() - base.size());
    static const std::pair<const char*, double> scales[] = {
        {"", 1}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3}};
    for (const auto& [name, scale] : scales)
        if (prefix == name)
            return value * scale;
    throw Error("unit '" + text + "' has an unknown prefix '" + prefix + "'");
}

double LibertyHeader::time_scale() const { return parse_unit(time_unit, "s"); }
double LibertyHeader::voltage_scale() const { return parse_unit(voltage_unit, "V"); }
double LibertyHeader::current_scale() const { return parse_unit(current_unit, "A"); }
double LibertyHeader::leakage_power_scale() const { return parse_unit(leakage_power_unit, "W"); }

double LibertyHeader::capacitance_scale() const
{
    std::string unit = lower(trim(capacitive_load_unit));
    if (unit == "pf")
        return 1e-12 * capacitive_load_value;
    if (unit == "ff")
        return 1e-15 * capacitive_load_value;
    throw Error("capacitive_load_unit '" + capacitive_load_unit + "' is neither pf nor ff");
}

static double to_number(const std::string& text, const LibAttr& attr)
{
    std::vector<double> numbers = parse_number_list(text);
    if (numbers.size() != 1)
        throw Error("line " + std::to_string(attr.line) + ": attribute '" + attr.name + "' is not a number: '" +
                    text + "'");
    return numbers.front();
}

static const LibAttr& complex_attr(const LibGroup& group, const std::string& name, size_t count)
{
    const LibAttr* attr = group.find(name);
    if (!attr)
        throw Error("library has no attribute '" + name + "'");
    if (attr->values.size() != count)
        throw Error("line " + std::to_string(attr->line) + ": attribute '" + name + "' needs " +
                    std::to_string(count) + " values");
    return *attr;
}

LibertyHeader read_header(const LibGroup& library)
{
    LibertyHeader header;
    if (library.type != "library" || library.args.empty())
        throw Error("line " + std::to_string(library.line) + ": expected a named library group, found '" +
                    library.type + "'");
    header.library_name = library.args.front();

    header.delay_model = library.value("delay_model");
    header.time_unit = library.value("time_unit");
    header.voltage_unit = library.value("voltage_unit");
    header.current_unit = library.value("current_unit");
    header.leakage_power_unit = library.value("leakage_power_unit");
    header.pulling_resistance_unit = library.value("pulling_resistance_unit");

    const LibAttr& load = complex_attr(library, "capacitive_load_unit", 2);
    header.capacitive_load_value = to_number(load.values[0], load);
    header.capacitive_load_unit = trim(load.values[1]);

    header.input_threshold_pct_rise = library.number("input_threshold_pct_rise");
    header.input_threshold_pct_fall = library.number("input_threshold_pct_fall");
    header.output_threshold_pct_rise = library.number("output_threshold_pct_rise");
    header.output_threshold_pct_fall = library.number("output_threshold_pct_fall");
    header.slew_lower_threshold_pct_rise = library.number("slew_lower_threshold_pct_rise");
    header.slew_lower_threshold_pct_fall = library.number("slew_lower_threshold_pct_fall");
    header.slew_upper_threshold_pct_rise = library.number("slew_upper_threshold_pct_rise");
    header.slew_upper_threshold_pct_fall = library.number("slew_upper_threshold_pct_fall");
    header.slew_derate_from_library = library.number("slew_derate_from_library");

    header.nom_process = library.number("nom_process");
    header.nom_temperature = library.number("nom_temperature");
    header.nom_voltage = library.number("nom_voltage");

    header.default_operating_conditions = library.value("default_operating_conditions");
    const LibGroup* conditions = library.child("operating_conditions", header.default_operating_conditions);
    if (!conditions)
        throw Error("library has no operating_conditions group '" + header.default_operating_conditions + "'");
    header.operating.name = header.default_operating_conditions;
    header.operating.process = conditions->number("process");
    header.operating.temperature = conditions->number("temperature");
    header.operating.voltage = conditions->number("voltage");
    header.operating.tree_type = conditions->value("tree_type");

    for (const LibAttr& attr : library.attrs) {
        if (attr.name != "voltage_map")
            continue;
        if (attr.values.size() != 2)
            throw Error("line " + std::to_string(attr.line) + ": voltage_map needs a name and a voltage");
        header.voltage_map.emplace_back(trim(attr.values[0]), to_number(attr.values[1], attr));
    }
    if (header.voltage_map.empty())
        throw Error("library has no attribute 'voltage_map'");
    return header;
}

namespace {

std::vector<const LibGroup*> pins_of(const LibGroup& cell)
{
    std::vector<const LibGroup*> pins;
    for (const LibGroup& group : cell.groups) {
        if (group.type == "pin")
            pins.push_back(&group);
        else if (group.type == "bus" || group.type == "bundle")
            for (const LibGroup* pin : group.children("pin"))
                pins.push_back(pin);
    }
    return pins;
}

std::string direction_of(const LibGroup& pin)
{
    const LibAttr* attr = pin.find("direction");
    return attr && !attr->values.empty() ? trim(attr->values.front()) : "";
}

std::vector<double> index_values(const LibAttr& attr)
{
    std::string joined;
    for (const std::string& value : attr.values)
        joined += (joined.empty() ? "" : ", ") + value;
    try {
        return parse_number_list(joined);
    } catch (const Error& error) {
        throw Error("line " + std::to_string(attr.line) + ": " + attr.name + ": " + error.what());
    }
}

// a table may leave its index to its template
std::vector<double> table_index(const LibGroup& library, const LibGroup& table, const std::string& name)
{
    if (const LibAttr* attr = table.find(name))
        return index_values(*attr);
    if (!table.args.empty())
        for (const char* kind : {"lu_table_template", "power_lut_template"})
            if (const LibGroup* pattern = library.child(kind, table.args.front()))
                if (const LibAttr* attr = pattern->find(name))
                    return index_values(*attr);
    throw Error("line " + std::to_string(table.line) + ": table '" + table.type + "' has no " + name);
}

std::string template_variable(const LibGroup& library, const LibGroup& table, const std::string& name)
{
    if (table.args.empty())
        return "";
    const LibGroup* pattern = library.child("lu_table_template", table.args.front());
    const LibAttr* attr = pattern ? pattern->find(name) : nullptr;
    return attr && !attr->values.empty() ? trim(attr->values.front()) : "";
}

const LibGroup* first_delay_table(const LibGroup& cell)
{
    for (const LibGroup* pin : pins_of(cell)) {
        if (direction_of(*pin) != "output" && direction_of(*pin) != "inout")
            continue;
        for (const LibGroup* timing : pin->children("timing"))
            for (const LibGroup& table : timing->groups)
                if (table.type == "cell_rise" || table.type == "cell_fall")
                    return &table;
    }
    return nullptr;
}

const LibGroup* first_power_table(const LibGroup& cell)
{
    for (const LibGroup* pin : pins_of(cell)) {
        if (direction_of(*pin) != "input")
            continue;
        for (const LibGroup* power : pin->children("internal_power"))
            for (const LibGroup& table : power->groups)
                if (table.type == "rise_power" || table.type == "fall_power")
                    return &table;
    }
    return nullptr;
}

}

CellGrids read_cell_grids(const LibGroup& library, const std::string& cell)
{
    const LibGroup* group = library.child("cell", cell);
    if (!group)
        throw Error("cell '" + cell + "' is not in library '" +
                    (library.args.empty() ? library.type : library.args.front()) + "'");

    const LibGroup* delay = first_delay_table(*group);
    if (!delay)
        throw Error("line " + std::to_string(group->line) + ": cell '" + cell + "' has no cell_rise or cell_fall table");

    CellGrids grids;
    grids.transition = table_index(library, *delay, "index_1");
    grids.load = table_index(library, *delay, "index_2");

    // a template that names the load as variable_1 puts the load in index_1
    if (template_variable(library, *delay, "variable_1") == "total_output_net_capacitance")
        std::swap(grids.transition, grids.load);

    if (const LibGroup* power = first_power_table(*group))
        grids.hidden_transition = table_index(library, *power, "index_1");
    else
        grids.hidden_transition = grids.transition;

    if (grids.transition.empty() || grids.load.empty())
        throw Error("line " + std::to_string(delay->line) + ": cell '" + cell + "' has an empty delay index");
    return grids;
}

}
