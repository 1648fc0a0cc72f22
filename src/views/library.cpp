#include "views/library.h"
#include "char/characterise.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/corner.h"
#include "kit/kit.h"
#include "kit/lef.h"
#include "kit/liberty_header.h"
#include "views/liberty_writer.h"
#include "views/library_check.h"
#include "views/charge_file.h"
#include "views/macro_writer.h"
#include "views/verilog_writer.h"

#include "source_dir.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>

namespace fs = std::filesystem;

namespace unripple {

std::string library_path(const LibOptions& options)
{
    if (!options.output.empty())
        return options.output;
    return options.build + "/lib/unripple_" + cell_folder_name(options.corner, options.netlist_kind) + ".lib";
}

std::string macro_library_path(const LibOptions& options)
{
    if (!options.macro.empty())
        return options.macro;
    return options.build + "/lib/unripple_" + cell_folder_name(options.corner, options.netlist_kind) + "_macro.lib";
}

std::string verilog_folder(const LibOptions& options)
{
    if (!options.verilog.empty())
        return options.verilog;
    return options.build + "/verilog/" + cell_folder_name(options.corner, options.netlist_kind);
}

std::string cell_folder_name(const std::string& corner, const std::string& netlist_kind)
{
    check_netlist_kind(netlist_kind);
    return netlist_kind == "plain" ? corner : corner + "_" + netlist_kind;
}

std::string library_name(const std::string& kit_library, const std::string& corner, const std::string& netlist_kind)
{
    return "unripple_" + kit_library + "__" + cell_folder_name(corner, netlist_kind);
}

LibOutcome write_library(const LibOptions& options)
{
    // waveforms are never committed, so the macro library stays out of the committed lib/ folder
    fs::path macro_file(macro_library_path(options));
    fs::path macro_folder = fs::weakly_canonical(fs::absolute(macro_file).parent_path());
    fs::path committed_folder = fs::weakly_canonical(fs::path(UNRIPPLE_SOURCE_DIR) / "lib");
    if (std::mismatch(committed_folder.begin(), committed_folder.end(), macro_folder.begin(), macro_folder.end())
            .first == committed_folder.end())
        throw Error("the macro library holds waveforms and is never written under " + committed_folder.string() +
                    "; give --macro a path under the build folder");

    // output paths, before anything is read or written
    fs::path output(library_path(options));
    check_output_file(output.string(), "library");
    check_output_file(macro_file.string(), "macro library");
    std::string cell_folder = (output.has_parent_path() ? output.parent_path().string() + "/" : "") +
                              cell_folder_name(options.corner, options.netlist_kind);
    check_output_folder(cell_folder, "per-cell folder");
    std::string model_folder = verilog_folder(options);
    check_output_folder(model_folder, "Verilog folder");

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

    // a cell named on the command line and never characterised is a mistake, not a cell to leave out
    for (const std::string& cell : options.cells)
        if (!fs::exists(status_path(options.build, options.corner, options.netlist_kind, cell)) &&
            !fs::exists(database_path(options.build, options.corner, options.netlist_kind, cell)))
            throw Error(cell + " has no status or database in " + folder + "; run unripple char for it first");

    // each output once, and never a folder
    std::vector<std::string> cell_files;
    std::set<std::string> release_only;
    for (const std::string& cell : options.release)
        if (std::find(cells.begin(), cells.end(), cell) == cells.end())
            release_only.insert(cell);
    for (const std::string& cell : cells)
        cell_files.push_back(cell_folder + "/" + cell + ".lib");
    for (const std::string& cell : release_only)
        cell_files.push_back(cell_folder + "/" + cell + ".lib");
    size_t liberty_files = cell_files.size();
    for (size_t i = 0; i < liberty_files; ++i)
        cell_files.push_back(cell_files[i].substr(0, cell_files[i].size() - 4) + charge_file_suffix);
    for (const std::string& path : cell_files) {
        std::error_code error;
        if (fs::exists(path, error) && !fs::is_regular_file(path, error))
            throw Error("the per-cell file " + path + " is taken by a folder or another kind of file");
    }
    std::vector<std::string> model_files;
    for (const std::string& cell : cells)
        model_files.push_back(model_folder + "/" + cell + ".v");
    for (const std::string& cell : release_only)
        model_files.push_back(model_folder + "/" + cell + ".v");
    for (const std::string& path : model_files) {
        std::error_code error;
        if (fs::exists(path, error) && !fs::is_regular_file(path, error))
            throw Error("the Verilog model " + path + " is taken by a folder or another kind of file");
    }
    std::vector<std::pair<std::string, std::string>> roles = {{output.string(), "the library"},
                                                              {macro_file.string(), "the macro library"}};
    for (const std::string& path : cell_files)
        roles.push_back({path, "a per-cell file"});
    for (const std::string& path : model_files)
        roles.push_back({path, "a Verilog model"});
    std::map<fs::path, std::string> targets;
    for (const auto& [path, role] : roles) {
        auto [at, added] = targets.emplace(fs::weakly_canonical(fs::absolute(path)), role);
        if (!added)
            throw Error(path + " is named as " + at->second + " and as " + role + "; each needs its own file");
    }

    Kit kit = kit_for_cell(cells.front());
    check_corner_in_kit(kit, options.corner);
    // signoff simulates the netlist of every cell in the library, committed ones too
    std::vector<std::string> netlist_cells = cells;
    netlist_cells.insert(netlist_cells.end(), release_only.begin(), release_only.end());
    prepare_netlists(netlist_cells, options.build, options.netlist_kind);
    Corner corner = parse_corner(options.corner);
    LibGroup kit_library = parse_liberty_file_cells(kit.liberty(options.corner),
                                                    std::set<std::string>(netlist_cells.begin(), netlist_cells.end()));
    LibertyHeader header = read_header(kit_library);
    std::string library_name = unripple::library_name(kit.library, options.corner, options.netlist_kind);
    LibraryParts macro_parts;
    macro_parts.header = macro_library_header(header, library_name + "_macro");

    // every cell's text before any file is touched
    LibOutcome outcome;
    std::vector<std::string> texts, origins, stale_files;
    std::vector<std::pair<std::string, std::string>> charges;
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
        if (!reason.empty()) {
            outcome.left_out.push_back(cell + ": " + reason);
            stale_files.push_back(cell_file);
            stale_files.push_back(model_folder + "/" + cell + ".v");
            stale_files.push_back(cell_folder + "/" + cell + charge_file_suffix);
            continue;
        }
        double area = lef_cell_area(kit.lef(), cell);
        try {
            texts.push_back(render_library(cell_library(header, library_name, db, area)));
        } catch (const std::exception& error) {
            throw Error("cannot make the library of " + cell + " from " + db_file + ": " + error.what());
        }
        double reference = options.reference_slew
                               ? reference_for_slew(db, *options.reference_slew, header.time_scale())
                               : db.value("reference_transition", std::nan(""));
        try {
            MacroCell macro = macro_cell(header, db, area, reference);
            macro_parts.cells[cell] = macro.text;
            outcome.macro_left_out.insert(outcome.macro_left_out.end(), macro.left_out.begin(), macro.left_out.end());
        } catch (const std::exception& error) {
            throw Error("cannot make the macro library of " + cell + " from " + db_file + ": " + error.what());
        }
        try {
            charges.push_back({cell_folder + "/" + cell + charge_file_suffix, charge_file_text(db)});
        } catch (const std::exception& error) {
            throw Error("cannot make the charge file of " + cell + " from " + db_file + ": " + error.what());
        }
        origins.push_back(cell_file);
        outcome.written.push_back(cell);
    }
    if (texts.empty())
        throw Error("no cell could be written, so " + output.string() + " is kept as it was; left out: " +
                    outcome.left_out.front());

    // the rest of the release from its committed per-cell files, each read and held to the
    // inputs that char would use now
    std::vector<std::string> kept_cells, sources = origins;
    if (!options.release.empty()) {
        if (!outcome.left_out.empty())
            throw Error("release library not written: " + outcome.left_out.front());
        std::set<std::string> release(options.release.begin(), options.release.end());
        for (const std::string& cell : cells)
            if (!release.count(cell))
                throw Error(cell + " is characterised but not in the release list, so " + output.string() +
                            " is kept as it was");
        if (options.committed.empty())
            throw Error("a release list needs the committed library whose per-cell files it takes");
        fs::path committed(options.committed);
        std::string committed_folder =
            (committed.has_parent_path() ? committed.parent_path().string() + "/" : "") +
            cell_folder_name(options.corner, options.netlist_kind);
        for (const std::string& cell : options.release) {
            if (!release_only.count(cell))
                continue;
            std::string file = committed_folder + "/" + cell + ".lib";
            if (!file_exists(file))
                throw Error(cell + " is in the release but neither characterised here nor committed as " + file);
            std::string text = read_file(file);
            std::string hash = read_cell_file(text, file, cell);
            if (hash.empty())
                throw Error(file + ": " + cell + " carries no " + inputs_hash_attribute +
                            ", so its inputs are unknown; characterise it again with unripple char");
            if (hash != cell_inputs(cell, corner, header, kit_library, options.build, options.netlist_kind).hash)
                throw Error(file + ": " + cell + " was made from other code, decks, models, netlist or grids "
                            "than the current ones; characterise it again with unripple char");

            // the charge file goes with its Liberty, made from the same database
            std::string charge_path = committed_folder + "/" + cell + charge_file_suffix;
            if (!file_exists(charge_path))
                throw Error(cell + " is committed as " + file + " without its charge file " + charge_path +
                            "; write both again with unripple lib");
            std::string charge = read_file(charge_path);
            ChargeFile committed_charge = read_charge_file(charge, charge_path);
            if (committed_charge.cell != cell || committed_charge.inputs_hash != hash)
                throw Error(charge_path + " was made from other inputs than " + file + "; write both again with "
                            "unripple lib");
            charges.push_back({cell_folder + "/" + cell + charge_file_suffix, charge});

            texts.push_back(text);
            origins.push_back(cell_folder + "/" + cell + ".lib");
            sources.push_back(file);
            kept_cells.push_back(cell);
        }
    }
    std::string merged = merge_libraries(texts, sources);
    std::string macro = render_library(macro_parts);
    outcome.kept = kept_cells;
    LibGroup merged_library = read_written_library(merged, "the merged text of " + output.string());
    outcome.library_cells = merged_library.children("cell").size();

    // Verilog models from the merged text, so committed cells get theirs as fresh ones do
    std::vector<std::pair<std::string, std::string>> models;
    for (const LibGroup* cell : merged_library.children("cell"))
        models.push_back({model_folder + "/" + cell->args.front() + ".v",
                          verilog_model(merged_library, *cell, output.string())});
    outcome.verilog_models = models.size();

    // files, now that every text is made; the merged library is staged with the rest, so no
    // per-cell file changes unless its write will succeed
    StagedFiles staged;
    for (size_t i = 0; i < texts.size(); ++i)
        staged.write(origins[i], texts[i]);
    staged.write(output.string(), merged);
    staged.write(macro_file.string(), macro);
    for (const auto& [path, text] : models)
        staged.write(path, text);
    for (const auto& [path, text] : charges)
        staged.write(path, text);
    staged.rename_all();

    // a left-out cell's own file would still carry its older figures
    for (const std::string& file : stale_files) {
        std::error_code ignored;
        fs::remove(file, ignored);
    }
    return outcome;
}

}
