#include "spice/deck.h"
#include "common/error.h"
#include "common/files.h"

#include "source_dir.h"

#include <cstdlib>
#include <set>

namespace unripple {

std::string render_template(const std::string& text, const std::map<std::string, std::string>& fields,
                            const std::string& origin)
{
    std::string out;
    std::set<std::string> used;
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out += text.substr(position);
            break;
        }
        size_t close = text.find("}}", open);
        if (close == std::string::npos)
            throw Error(origin + ": unclosed {{ in template");
        out += text.substr(position, open - position);
        std::string name = trim(text.substr(open + 2, close - open - 2));
        auto found = fields.find(name);
        if (found == fields.end())
            throw Error(origin + ": template field {{" + name + "}} has no value");
        out += found->second;
        used.insert(name);
        position = close + 2;
    }
    for (const auto& [name, value] : fields)
        if (!used.count(name))
            throw Error(origin + ": value for " + name + " is not used by the template");
    return out;
}

std::string deck_template(const std::string& name)
{
    const char* folder = std::getenv("UNRIPPLE_DECKS");
    std::string base = folder && *folder ? folder : std::string(UNRIPPLE_SOURCE_DIR) + "/decks";
    return read_file(base + "/" + name + ".sp");
}

}
