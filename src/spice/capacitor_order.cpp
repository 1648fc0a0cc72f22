#include "spice/capacitor_order.h"
#include "common/files.h"

#include <algorithm>
#include <tuple>
#include <vector>

namespace unripple {

namespace {

bool is_capacitor(const std::string& line)
{
    std::string text = trim(line);
    return !text.empty() && (text.front() == 'C' || text.front() == 'c');
}

bool is_continuation(const std::string& line)
{
    std::string text = trim(line);
    return !text.empty() && text.front() == '+';
}

struct Capacitor {
    std::string body;                   // the first line after its name
    std::vector<std::string> more;      // continuation lines
};

}

std::string sorted_capacitors(const std::string& netlist)
{
    std::vector<std::string> lines = split_lines(netlist);
    std::vector<Capacitor> capacitors;
    std::vector<size_t> places;
    std::vector<bool> taken(lines.size(), false);
    for (size_t i = 0; i < lines.size(); ++i) {
        if (!is_capacitor(lines[i]))
            continue;
        std::string text = trim(lines[i]);
        size_t name_end = text.find_first_of(" \t");
        Capacitor capacitor{name_end == std::string::npos ? "" : trim(text.substr(name_end)), {}};
        places.push_back(i);
        taken[i] = true;
        while (i + 1 < lines.size() && is_continuation(lines[i + 1])) {
            capacitor.more.push_back(lines[++i]);
            taken[i] = true;
        }
        capacitors.push_back(capacitor);
    }
    std::sort(capacitors.begin(), capacitors.end(), [](const Capacitor& a, const Capacitor& b) {
        return std::tie(a.body, a.more) < std::tie(b.body, b.more);
    });

    std::string out;
    size_t next = 0;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (!taken[i]) {
            out += lines[i] + "\n";
            continue;
        }
        if (next < places.size() && places[next] == i) {
            const Capacitor& capacitor = capacitors[next];
            out += "C" + std::to_string(next) + (capacitor.body.empty() ? "" : " " + capacitor.body) + "\n";
            for (const std::string& line : capacitor.more)
                out += line + "\n";
            ++next;
        }
    }
    return out;
}

}
