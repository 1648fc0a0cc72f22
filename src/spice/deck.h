#pragma once

#include <map>
#include <string>

namespace unripple {

// replaces every {{name}} of a template; a field the template names but the map lacks,
// or a map entry the template never uses, is an error
std::string render_template(const std::string& text, const std::map<std::string, std::string>& fields,
                            const std::string& origin);

// decks/NAME.sp from the source tree, or from UNRIPPLE_DECKS when set
std::string deck_template(const std::string& name);

}
