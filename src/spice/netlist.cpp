#include "spice/netlist.h"
#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>

namespace unripple {

const char* const pg_pins[4] = {"VPWR", "VGND", "VPB", "VNB"};

bool is_pg_pin(const std::string& port)
{
    return std::find(std::begin(pg_pins), std::end(pg_pins), port) != std::end(pg_pins);
}

// continuation lines (+) joined, comments dropped
static std::vector<std::string> logical_lines(const std::string& text)
{
    std::vector<std::string> lines;
    for (const std::string& raw : split_lines(text)) {
        std::string line = trim(raw);
        if (line.empty() || line[0] == '*')
            continue;
        if (line[0] == '+') {
            if (!lines.empty())
                lines.back() += " " + line.substr(1);
            continue;
        }
        lines.push_back(line);
    }
    return lines;
}

Subckt parse_subckt(const std::string& text, const std::string& cell, const std::string& origin)
{
    std::vector<std::string> raw = split_lines(text);
    Subckt result;
    result.name = cell;

    // the raw text is kept as written, for the decks
    bool inside = false;
    for (const std::string& line : raw) {
        std::vector<std::string> words = split_words(line);
        if (!inside && words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == cell)
            inside = true;
        if (inside)
            result.text += line + "\n";
        if (inside && !words.empty() && lower(words[0]) == ".ends") {
            inside = false;
            break;
        }
    }
    if (result.text.empty())
        throw Error("cell " + cell + " is not in " + origin);
    if (inside)
        throw Error("subcircuit " + cell + " in " + origin + " has no .ends");

    std::map<std::string, std::set<std::string>> roles;   // node -> gate, diffusion
    bool first = true;
    for (const std::string& line : logical_lines(result.text)) {
        std::vector<std::string> words = split_words(line);
        if (first) {
            for (size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos)
                    break;
                result.ports.push_back(words[i]);
            }
            first = false;
            continue;
        }
        char kind = char(std::tolower(static_cast<unsigned char>(words[0][0])));
        if (kind != 'x' && kind != 'm')
            continue;
        std::vector<std::string> nodes;
        for (size_t i = 1; i < words.size() && words[i].find('=') == std::string::npos; ++i)
            nodes.push_back(words[i]);
        if (nodes.size() < 5)
            continue;
        std::string model = lower(nodes.back());
        if (model.find("fet") == std::string::npos)
            continue;
        roles[nodes[0]].insert("diffusion");
        roles[nodes[1]].insert("gate");
        roles[nodes[2]].insert("diffusion");
    }

    for (const char* pin : pg_pins)
        if (std::find(result.ports.begin(), result.ports.end(), pin) == result.ports.end())
            throw Error("cell " + cell + " in " + origin + " has no " + pin + " port");
    for (const std::string& port : result.ports) {
        if (is_pg_pin(port))
            continue;
        auto found = roles.find(port);
        if (found == roles.end())
            throw Error("port " + port + " of " + cell + " in " + origin + " reaches no transistor");
        if (found->second.count("diffusion"))
            result.outputs.push_back(port);
        else
            result.inputs.push_back(port);
    }
    std::sort(result.inputs.begin(), result.inputs.end());
    std::sort(result.outputs.begin(), result.outputs.end());
    if (result.inputs.empty() || result.outputs.empty())
        throw Error("cell " + cell + " in " + origin + " needs at least one input and one output");
    return result;
}

static std::string resolved_text(const std::string& path, int depth)
{
    if (depth > 8)
        throw Error("includes nested deeper than eight files at " + path);
    std::string text = read_file(path);
    std::string result = text;
    std::filesystem::path folder = std::filesystem::path(path).parent_path();
    for (const std::string& line : split_lines(text)) {
        std::vector<std::string> words = split_words(line);
        if (words.size() < 2)
            continue;
        std::string keyword = lower(words[0]);
        if (keyword != ".include" && keyword != ".inc")
            continue;
        std::string target = trim(line.substr(line.find(words[0]) + words[0].size()));
        if (target.size() >= 2 && (target.front() == '"' || target.front() == '\'') && target.back() == target.front())
            target = target.substr(1, target.size() - 2);
        std::filesystem::path included(target);
        if (included.is_relative())
            included = folder / included;
        if (!file_exists(included.string()))
            throw Error(path + " includes " + target + ", which is missing");
        if (!result.empty() && result.back() != '\n')
            result += "\n";
        result += resolved_text(included.string(), depth + 1);
    }
    return result;
}

std::string resolved_netlist_text(const std::string& netlist_path)
{
    return resolved_text(netlist_path, 0);
}

Subckt read_subckt(const std::string& netlist_path, const std::string& cell)
{
    return parse_subckt(resolved_netlist_text(netlist_path), cell, netlist_path);
}

void check_kit_ports(const Subckt& cell, const Subckt& kit_cell, const std::string& origin)
{
    for (const std::string& pin : kit_cell.ports)
        if (std::find(cell.ports.begin(), cell.ports.end(), pin) == cell.ports.end())
            throw Error("cell " + cell.name + " in " + origin + " has no " + pin + " port, which the kit's cell has");
    for (const std::string& port : cell.ports)
        if (std::find(kit_cell.ports.begin(), kit_cell.ports.end(), port) == kit_cell.ports.end())
            throw Error("cell " + cell.name + " in " + origin + " has a port " + port + ", which the kit's cell lacks");
}

std::string instance_line(const Subckt& cell, const std::string& instance)
{
    std::string line = instance;
    for (const std::string& port : cell.ports)
        line += " " + lower(port);
    return line + " " + cell.name;
}

}
