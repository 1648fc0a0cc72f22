#include "spice/extract.h"
#include "spice/capacitor_order.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/netlist.h"
#include "spice/process.h"

#include <filesystem>
#include <sys/wait.h>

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

    fs::remove_all(options.run_folder);
    fs::create_directories(options.run_folder);
    write_atomic(options.run_folder + "/extract.tcl", extraction_script(kit.gds(), cells));

    ChildCommand command;
    command.arguments = {options.magic, "-dnull", "-noconsole", "-rcfile", kit.magicrc(), "extract.tcl"};
    command.folder = options.run_folder;
    command.output = "magic.log";
    command.environment = {"PDK_ROOT=" + kit.pdk_root, "PDK=" + kit.pdk};
    int status = wait_child(start_child(command));
    throw_if_stopped();
    std::string log = options.run_folder + "/magic.log";
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error("Magic failed (" +
                    (WIFEXITED(status) ? "exit " + std::to_string(WEXITSTATUS(status))
                                       : "signal " + std::to_string(WTERMSIG(status))) +
                    ") extracting " + cells.front() + (cells.size() > 1 ? " and others" : "") + "; see " + log);

    // every netlist is read and checked before any is written
    std::vector<std::string> texts;
    for (const std::string& cell : cells) {
        std::string file = options.run_folder + "/" + cell + ".spice";
        if (!file_exists(file))
            throw Error("Magic wrote no netlist for " + cell + " (" + file + " is missing); see " + log);
        std::string text = read_file(file);
        Subckt subckt = parse_subckt(text, cell, "Magic's extraction " + file);
        texts.push_back(sorted_capacitors(text));
    }
    for (size_t i = 0; i < cells.size(); ++i) {
        std::string target = out_folder + "/" + cells[i] + ".spice";
        if (!file_exists(target) || read_file(target) != texts[i])
            write_atomic(target, texts[i]);
    }
    fs::remove_all(options.run_folder);
}

}
