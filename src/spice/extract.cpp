#include "spice/extract.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/liberty_header.h"
#include "kit/liberty_parse.h"
#include "spice/netlist.h"
#include "spice/process.h"

#include <algorithm>
#include <filesystem>
#include <tuple>

namespace fs = std::filesystem;

namespace unripple {

std::string extracted_netlist_path(const std::string& build, const std::string& cell)
{
    return build + "/netlists/extracted/" + cell + ".spice";
}

// a Tcl word in braces, refused when braces or a backslash would change its meaning
static std::string braced(const std::string& word)
{
    if (word.find_first_of("{}\\") != std::string::npos)
        throw Error("cannot pass '" + word + "' to Magic's Tcl");
    return "{" + word + "}";
}

std::string canonical_extraction(const std::string& text)
{
    struct Capacitor {
        std::string first, second, value;
    };
    std::vector<std::string> lines = split_lines(text);
    std::vector<Capacitor> capacitors;
    size_t first_capacitor = lines.size();
    std::vector<std::string> kept;
    for (size_t i = 0; i < lines.size(); ++i) {
        std::vector<std::string> words = split_words(lines[i]);
        bool capacitor = !words.empty() && (words[0][0] == 'C' || words[0][0] == 'c');
        if (!capacitor) {
            kept.push_back(lines[i]);
            continue;
        }
        if (words.size() != 4)
            throw Error("unexpected capacitor line in Magic's netlist: " + trim(lines[i]));
        if (i + 1 < lines.size() && !trim(lines[i + 1]).empty() && trim(lines[i + 1])[0] == '+')
            throw Error("a capacitor line of Magic's netlist continues on the next line: " + trim(lines[i]));
        first_capacitor = std::min(first_capacitor, kept.size());
        Capacitor c{words[1], words[2], words[3]};
        if (c.second < c.first)
            std::swap(c.first, c.second);
        capacitors.push_back(c);
    }
    std::sort(capacitors.begin(), capacitors.end(), [](const Capacitor& a, const Capacitor& b) {
        return std::tie(a.first, a.second, a.value) < std::tie(b.first, b.second, b.value);
    });
    std::vector<std::string> written;
    for (size_t n = 0; n < capacitors.size(); ++n)
        written.push_back("C" + std::to_string(n) + " " + capacitors[n].first + " " + capacitors[n].second + " " +
                          capacitors[n].value);
    kept.insert(kept.begin() + std::min(first_capacitor, kept.size()), written.begin(), written.end());
    std::string result;
    for (const std::string& line : kept)
        result += line + "\n";
    return result;
}

std::string extraction_script(const std::string& gds, const std::vector<std::string>& cells)
{
    // Read-only GDS cells keep their layout in the GDS, so Magic writes no .mag file, and the
    // .ext and .spice files go to the working folder.
    std::string text = "gds readonly true\n"
                       "gds read " + braced(gds) + "\n";
    for (const std::string& cell : cells)
        text += "load " + braced(cell) + "\n"
                "extract all\n"
                "ext2spice lvs\n"
                "ext2spice cthresh 0\n"
                "ext2spice -o " + braced(cell + ".spice") + "\n";
    return text + "quit -noprompt\n";
}

void extract_cells(const Kit& kit, const std::vector<std::string>& cells, const std::string& out_folder,
                   const ExtractOptions& options)
{
    if (cells.empty())
        throw Error("no cell to extract");
    for (const std::string& file : {kit.gds(), kit.magicrc()})
        if (!file_exists(file))
            throw Error("extraction needs the kit's " + file + ", which is missing");
    if (options.run_folder.empty())
        throw Error("extraction needs a run folder of its own");

    // cell names as char checks them, before Magic starts
    for (const std::string& cell : cells)
        kit_for_cell(cell);
    check_corner_in_kit(kit, options.corner);
    LibGroup library = parse_liberty_file_cells(kit.liberty(options.corner), {cells.begin(), cells.end()});
    for (const std::string& cell : cells)
        read_cell_grids(library, cell);
    std::string kit_text = resolved_netlist_text(kit.netlist());
    std::vector<Subckt> kit_cells;
    for (const std::string& cell : cells)
        kit_cells.push_back(parse_subckt(kit_text, cell, kit.netlist()));

    fs::remove_all(options.run_folder);
    fs::create_directories(options.run_folder);
    write_atomic(options.run_folder + "/extract.tcl", extraction_script(kit.gds(), cells));

    ChildCommand command;
    command.arguments = {options.magic, "-dnull", "-noconsole", "-rcfile", kit.magicrc(), "extract.tcl"};
    command.folder = options.run_folder;
    command.output = "magic.log";
    command.environment = {"PDK_ROOT=" + kit.pdk_root, "PDK=" + kit.pdk};
    int status = 0;
    try {
        status = wait_child(start_child(command));
        throw_if_stopped();
    } catch (const Stopped&) {
        std::error_code ignored;
        fs::remove_all(options.run_folder, ignored);
        throw;
    }
    std::string log = options.run_folder + "/magic.log";
    std::string how = failure_text(status);
    if (!how.empty())
        throw Error("Magic failed (" + how + ") extracting " + cells.front() + (cells.size() > 1 ? " and others" : "") + "; see " + log);

    // every netlist is read and checked before any is written
    std::vector<std::string> texts;
    for (size_t i = 0; i < cells.size(); ++i) {
        std::string file = options.run_folder + "/" + cells[i] + ".spice";
        if (!file_exists(file))
            throw Error("Magic wrote no netlist for " + cells[i] + " (" + file + " is missing); see " + log);
        std::string text = canonical_extraction(read_file(file));
        std::string origin = "Magic's extraction " + file;
        check_kit_ports(parse_subckt(text, cells[i], origin), kit_cells[i], origin);
        texts.push_back(text);
    }
    for (size_t i = 0; i < cells.size(); ++i) {
        std::string target = out_folder + "/" + cells[i] + ".spice";
        if (!file_exists(target) || read_file(target) != texts[i])
            write_atomic(target, texts[i]);
    }
    fs::remove_all(options.run_folder);
}

}
