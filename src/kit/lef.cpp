#include "kit/lef.h"

#include "common/error.h"
#include "common/files.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace unripple {

namespace {

struct Word {
    std::string text;
    int line;
};

std::vector<Word> lef_words(const std::string& text)
{
    std::vector<Word> words;
    int number = 0;
    for (std::string line : split_lines(text)) {
        ++number;
        size_t comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        size_t semicolon = 0;
        while ((semicolon = line.find(';', semicolon)) != std::string::npos) {
            line.replace(semicolon, 1, " ; ");
            semicolon += 3;
        }
        for (std::string& word : split_words(line))
            words.push_back({std::move(word), number});
    }
    return words;
}

bool read_length(const std::string& text, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && errno != ERANGE && std::isfinite(value) && value > 0;
}

}

double lef_cell_area(const std::string& lef_path, const std::string& cell)
{
    std::vector<Word> words = lef_words(read_file(lef_path));

    size_t at = 0;
    while (at + 1 < words.size() && !(words[at].text == "MACRO" && words[at + 1].text == cell))
        ++at;
    if (at + 1 >= words.size())
        throw Error(lef_path + ": no MACRO " + cell);
    int macro_line = words[at].line;

    for (at += 2; at < words.size(); ++at) {
        if (words[at].text == "END" && at + 1 < words.size() && words[at + 1].text == cell)
            break;
        if (words[at].text != "SIZE")
            continue;

        int line = words[at].line;
        double width = 0, height = 0;
        bool good = at + 4 < words.size() && read_length(words[at + 1].text, width) &&
                    words[at + 2].text == "BY" && read_length(words[at + 3].text, height) &&
                    words[at + 4].text == ";";
        if (!good)
            throw Error(lef_path + ":" + std::to_string(line) + ": garbled SIZE in MACRO " + cell);
        return width * height;
    }
    throw Error(lef_path + ":" + std::to_string(macro_line) + ": MACRO " + cell + " has no SIZE");
}

}
