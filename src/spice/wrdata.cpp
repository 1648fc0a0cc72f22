#include "spice/wrdata.h"
#include "common/error.h"
#include "common/files.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace unripple {

const std::vector<double>& Waveforms::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw Error("no waveform named " + name);
}

Waveforms parse_wrdata(const std::string& text, const std::vector<std::string>& names, const std::string& origin)
{
    Waveforms result;
    result.names = names;
    result.columns.resize(names.size());
    size_t expected = names.size() + 1;
    int line_number = 0;
    for (const std::string& line : split_lines(text)) {
        ++line_number;
        std::vector<std::string> words = split_words(line);
        if (words.empty())
            continue;
        if (words.size() != expected)
            throw Error(origin + ":" + std::to_string(line_number) + ": " + std::to_string(words.size()) +
                        " columns where " + std::to_string(expected) + " were written");
        std::vector<double> row;
        for (const std::string& word : words) {
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end || errno == ERANGE || !std::isfinite(value))
                throw Error(origin + ":" + std::to_string(line_number) + ": garbled value '" + word + "'");
            row.push_back(value);
        }
        if (!result.time.empty() && row[0] < result.time.back())
            throw Error(origin + ":" + std::to_string(line_number) + ": time runs backwards");
        // ngspice repeats a time point at a breakpoint; the later sample stands
        if (!result.time.empty() && row[0] == result.time.back()) {
            for (size_t i = 0; i < names.size(); ++i)
                result.columns[i].back() = row[i + 1];
            continue;
        }
        result.time.push_back(row[0]);
        for (size_t i = 0; i < names.size(); ++i)
            result.columns[i].push_back(row[i + 1]);
    }
    if (result.time.size() < 2)
        throw Error(origin + ": fewer than two time points");
    return result;
}

Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& names)
{
    return parse_wrdata(read_file(path), names, path);
}

}
