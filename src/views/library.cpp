#include "views/library.h"
#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "kit/lef.h"
#include "kit/liberty_header.h"
#include "views/liberty_writer.h"

#include <algorithm>
#include <filesystem>
#include <set>

namespace fs = std::filesystem;

namespace unripple {

LibOutcome write_library(const LibOptions& options)
{
    std::string folder = options.build + "/char/" + options.corner + "/" + options.netlist_kind;
    std::vector<std::string> cells = options.cells;
    if (cells.empty()) {
        if (!fs::is_directory(folder))
            throw Error("no characterisation database in " + folder + "; run unripple char first");
        for (const auto& entry : fs::directory_iterator(folder)) {
            std::string name = entry.path().filename().string();
            const std::string tail = ".status.json";
            if (name.size() > tail.size() && name.compare(name.size() - tail.size(), tail.size(), tail) == 0)
                cells.push_back(name.substr(0, name.size() - tail.size()));
        }
        std::sort(cells.begin(), cells.end());
        if (cells.empty())
            throw Error("no characterised cell in " + folder);
    }

    Kit kit = kit_for_cell(cells.front());
    check_corner_in_kit(kit, options.corner);
    Corner corner = parse_corner(options.corner);
    LibGroup kit_library =
        parse_liberty_file_cells(kit.liberty(options.corner), std::set<std::string>(cells.begin(), cells.end()));
    LibertyHeader header = read_header(kit_library);
    std::string library_name = "unripple_" + kit.library + "__" + options.corner;

    fs::path output(options.output);
    std::string cell_folder = (output.has_parent_path() ? output.parent_path().string() + "/" : "") + options.corner;

    LibOutcome outcome;
    std::vector<std::string> texts, origins;
    for (const std::string& cell : cells) {
        std::string status_file = status_path(options.build, options.corner, options.netlist_kind, cell);
        std::string db_file = database_path(options.build, options.corner, options.netlist_kind, cell);
        std::string cell_file = cell_folder + "/" + cell + ".lib";
        std::string reason;
        nlohmann::json db;
        try {
            nlohmann::json status = nlohmann::json::parse(read_file(status_file));
            if (status.at("status") != "ok")
                reason = "its latest char run failed: " + status.value("reason", std::string("no reason given"));
            else {
                db = nlohmann::json::parse(read_file(db_file));
                if (db.at("inputs_hash") != status.at("inputs_hash"))
                    reason = "its results were made from other inputs than its latest char run";
                else if (db.at("inputs_hash") !=
                         cell_inputs(cell, corner, header, kit_library, options.build, options.netlist_kind).hash)
                    reason = "its results were made from other code, decks, models, netlist or grids than "
                             "the current ones; run char again";
            }
        } catch (const Error& error) {
            reason = error.what();
        } catch (const std::exception& error) {
            reason = std::string("unreadable database: ") + error.what();
        }
        if (reason.empty()) {
            LibraryParts parts = cell_library(header, library_name, db, lef_cell_area(kit.lef(), cell));
            std::string text = render_library(parts);
            texts.push_back(text);
            origins.push_back(cell_file);
            outcome.written.push_back(cell);
            write_atomic(cell_file, text);
        } else {
            outcome.left_out.push_back(cell + ": " + reason);
            std::error_code ignored;
            fs::remove(cell_file, ignored);
        }
    }
    if (texts.empty()) {
        // an earlier merged library would still carry the figures of the cells left out
        std::error_code ignored;
        fs::remove(options.output, ignored);
        throw Error("no cell could be written; left out: " + outcome.left_out.front());
    }
    write_atomic(options.output, merge_libraries(texts, origins));
    return outcome;
}

}
