#pragma once

#include "sim_test_support.h"

#include "kit/kit.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"
#include "views/liberty_writer.h"
#include "views/macro_writer.h"

#include <nlohmann/json.hpp>

#include <map>
#include <string>

namespace unripple_test {

using nlohmann::json;

inline const std::string inv8 = "sky130_fd_sc_hd__inv_8";
constexpr double reference = 0.01e-9;
constexpr double load = 0.0005e-12;

// a pulse from the input's crossing, on every pg pin with a share of its own
inline json waves(double height)
{
    json result;
    for (const auto& [pin, share] : std::map<std::string, double>{{"VPWR", 1.0}, {"VGND", -0.9}, {"VPB", 0.01}, {"VNB", -0.01}})
        result[pin] = {{"t", {-8e-12, 2e-12, 30e-12, 120e-12}}, {"i", {0.0, share * height, 0.3 * share * height, 0.0}}};
    return result;
}

// inv_8's two events on a plain netlist at the reference transition and the smallest load, both
// kept with a fit
inline json inv8_database()
{
    json events = json::array(), fits = json::array();
    for (const char* edge : {"rise", "fall"}) {
        json point = {{"transition", reference}, {"loads", {{"Y", load}}}, {"probe", false}, {"grid", true},
                      {"waves", waves(1e-3)}, {"side_waves", json::object()}};
        events.push_back({{"pin", "A"}, {"edge", edge}, {"side", json::object()},
                          {"switching", {{"Y", std::string(edge) == "rise" ? "fall" : "rise"}}}, {"points", {point}}});
        json fit = {{"loads", {{"Y", load}}}, {"strongest", "VPWR"}, {"time_step", 1e-12}, {"widths", json::array()},
                    {"project", {{"width_ref", 40e-12}, {"slope", 0.3}}}, {"paper", {{"width_ref", 30e-12}}},
                    {"unseen", json::array()}};
        fits.push_back({{"event", events.size() - 1}, {"name", std::string("A ") + edge}, {"kept", true},
                        {"reason", ""}, {"loads", {fit}}});
    }
    return {{"cell", inv8},
            {"netlist", "plain"},
            {"inputs", {"A"}},
            {"outputs", {"Y"}},
            {"functions", {{"Y", "!A"}}},
            {"vdd", 1.8},
            {"leakage", {{{"row", 0}, {"when", "!A"}, {"power", 1e-12}}, {{"row", 1}, {"when", "A"}, {"power", 1e-12}}}},
            {"reference_load", {{"Y", load}}},
            {"load_index", {load}},
            {"transition_index", {reference, 0.0230506e-9}},
            {"reference_transition", reference},
            {"events", events},
            {"scaling", {{"training", json::array()}, {"unseen", json::array()}, {"reference_transition", reference},
                         {"events", fits}}}};
}

// a macro library of inv_8 with the kit's header, written by the product's writer
inline std::string macro_library(const json& db)
{
    unripple::Kit kit = unripple::kit_for_cell(inv8);
    unripple::LibertyHeader header =
        unripple::read_header(unripple::parse_liberty_file_cells(kit.liberty("tt_025C_1v80"), {inv8}));
    unripple::LibraryParts parts;
    parts.header = unripple::macro_library_header(header, "check_macro");
    parts.cells[inv8] = unripple::macro_cell(header, db, 10.0, reference).text;
    return unripple::render_library(parts);
}

}
