#pragma once

#include "kit/liberty_header.h"

#include <nlohmann/json.hpp>

#include <map>
#include <string>
#include <vector>

namespace unripple {

// a whole library split so that per-cell files merge without reading them as Liberty
struct LibraryParts {
    std::string header;                              // from "library (" through the last header attribute
    std::map<std::string, std::string> templates;    // by name
    std::map<std::string, std::string> cells;        // by name
};

std::string render_library(const LibraryParts& parts);
LibraryParts split_library(const std::string& text, const std::string& origin);

// per-cell libraries into one: their headers must be equal, a template of one name must read
// the same in each, and a cell may come from one file only
std::string merge_libraries(const std::vector<std::string>& texts, const std::vector<std::string>& origins);

std::string library_header(const LibertyHeader& header, const std::string& name);

// the cell attribute that carries the database's inputs hash, declared in the header of every
// library that cell_library makes, so that a committed per-cell file can be held to what char
// would use now
constexpr const char* inputs_hash_attribute = "unripple_inputs_hash";

// VPWR primary_power, VGND primary_ground, VPB nwell and VNB pwell, as a cell group holds them
std::string pg_pin_groups();

// one cell from its characterisation database, with its inputs hash; area in square microns
LibraryParts cell_library(const LibertyHeader& header, const std::string& library_name, const nlohmann::json& db,
                          double area);

}
