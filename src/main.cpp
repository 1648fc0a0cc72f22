#include "char/characterise.h"
#include "checks/energy_check.h"
#include "checks/ring_check.h"
#include "checks/scaling_check.h"
#include "common/error.h"
#include "common/files.h"
#include "kit/corner.h"
#include "ring/ring.h"
#include "ring/rings_report.h"
#include "spice/process.h"
#include "views/change_report.h"
#include "views/library.h"
#include "views/netlist_report.h"
#include "views/plot.h"
#include "views/states_report.h"

#include <CLI/CLI.hpp>

#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <iostream>

using namespace unripple;

namespace {

// An enumerated value is checked as the command line is parsed, by the check that the command
// itself makes, so a misspelt one exits 2 with one line before anything runs.
CLI::Validator checked_value(const std::function<void(const std::string&)>& check, const std::string& kind)
{
    return CLI::Validator(
        [check](std::string& value) -> std::string {
            try {
                check(value);
            } catch (const Error& error) {
                return error.what();
            }
            return "";
        },
        kind, kind);
}

CLI::Validator netlist_kind_value()
{
    return checked_value(check_netlist_kind, "netlist kind");
}

CLI::Validator corner_value()
{
    return checked_value([](const std::string& name) { parse_corner(name); }, "corner");
}

std::string command_line(int argc, char** argv)
{
    std::string text = "unripple";
    for (int i = 1; i < argc; ++i)
        text += std::string(" ") + argv[i];
    return text;
}

// A report names the command and commit that made it. The commit is read before the run,
// because a report written into the tree would itself mark the tree dirty.
void stamp_report(const std::string& path, const std::string& title, const std::string& command,
                  const std::string& made_at)
{
    if (path.empty() || !file_exists(path))
        return;
    std::string body = read_file(path);
    write_atomic(path, "# " + title + "\n\nMade by `" + command + "` at commit " + made_at + ".\n\n" + body);
}

}

int main(int argc, char** argv)
{
    CLI::App app{"unripple: supply-current macro models and Liberty views of sky130_fd_sc_hd cells"};
    app.require_subcommand(1);

    CharOptions char_options;
    std::string cell_list;
    auto* char_command = app.add_subcommand("char", "characterise cells with ngspice");
    char_command->add_option("--cells", cell_list, "cell list, one a line")->required();
    char_command->add_option("--corner", char_options.corner, "kit corner, such as tt_025C_1v80")->check(corner_value());
    char_command->add_option("--netlist", char_options.netlist_kind, "netlist kind: plain or extracted")
        ->check(netlist_kind_value());
    char_command->add_option("-j,--jobs", char_options.workers, "ngspice processes at once")->check(CLI::Range(1, 256));
    char_command->add_option("--build", char_options.build, "build folder");
    char_command->add_option("--cache", char_options.cache,
                             "result cache folder; UNRIPPLE_CACHE or BUILD/cache by default");
    char_command->add_flag("--no-cache", [&](int64_t) { char_options.use_cache = false; }, "simulate every point afresh");
    char_command->add_option("--launcher", char_options.spice.launcher, "prefix for each ngspice run");
    char_command->add_option("--report", char_options.report, "markdown report of counts and times");
    char_command->add_option("--compact-report", char_options.compact_report,
                             "markdown report of C_cir and C_well per cell and state");
    char_command->add_option("--scaling-report", char_options.scaling_report,
                             "markdown report of the scaling rule and charge closure");
    char_command->add_option("--unseen", char_options.unseen,
                             "input transitions (ns) that the scaling fit leaves out, one a line");

    LibOptions lib_options;
    std::string lib_cells;
    auto* lib_command = app.add_subcommand("lib", "write Liberty from the characterisation database");
    lib_command->add_option("-o,--output", lib_options.output,
                            "merged library, BUILD/lib/unripple_CORNER.lib by default (unripple_CORNER_extracted.lib on "
                            "extracted netlists); per-cell files go in CORNER/ (CORNER_extracted/) beside it");
    lib_command->add_option("--corner", lib_options.corner, "kit corner")->check(corner_value());
    lib_command->add_option("--netlist", lib_options.netlist_kind, "netlist kind: plain or extracted")
        ->check(netlist_kind_value());
    lib_command->add_option("--cells", lib_cells, "cell list; default every characterised cell");
    lib_command->add_option("--build", lib_options.build, "build folder");
    std::string release_cells;
    lib_command->add_option("--release", release_cells,
                            "cell list of the whole release; cells that --cells leaves out come from the committed "
                            "per-cell files");
    lib_command->add_option("--committed", lib_options.committed,
                            "committed library whose CORNER/ folder holds the per-cell files for --release");
    lib_command->add_option("--macro", lib_options.macro,
                            "macro library of current waveforms, BUILD/lib/unripple_CORNER_macro.lib by default "
                            "(unripple_CORNER_extracted_macro.lib on extracted netlists)");
    lib_command->add_option("--verilog", lib_options.verilog,
                            "folder of the cells' Verilog models, BUILD/verilog/CORNER by default "
                            "(CORNER_extracted on extracted netlists)");
    double reference_slew = 0;
    auto* reference_slew_option = lib_command->add_option(
        "--ref-slew", reference_slew, "grid transition, in library time units, at which the macro library's "
                                      "waveforms are taken; the smallest by default");

    EnergyCheckOptions energy;
    auto* check_command = app.add_subcommand("check", "the project's own checks against direct ngspice runs");
    check_command->require_subcommand(0, 1);
    auto* energy_command = check_command->add_subcommand("energy", "switching and hidden energy at unseen points");
    energy_command->add_option("--cell", energy.cell, "cell")->required();
    energy_command->add_option("--lib", energy.liberty, "Liberty to judge")->required();
    energy_command->add_option("--points", energy.points, "unseen points, CELL TRANSITION LOAD in library units")
        ->required();
    energy_command->add_option("--header", energy.header, "model header to include in place of the kit's models");
    energy_command->add_option("--netlist-file", energy.netlist, "netlist to include in place of the kit's");
    energy_command->add_option("--workdir", energy.workdir, "run folder");
    energy_command->add_option("--cache", energy.cache,
                               "result cache folder; UNRIPPLE_CACHE or build/cache by default");
    energy_command->add_flag("--no-cache", [&](int64_t) { energy.use_cache = false; }, "simulate every point afresh");
    energy_command->add_option("-j,--jobs", energy.workers, "ngspice processes at once")->check(CLI::Range(1, 256));
    energy_command->add_option("--report", energy.report, "markdown table of every comparison");
    energy_command->add_flag("--report-only", energy.report_only, "exit 0 whatever the figures, for a signoff bench");

    PlotOptions plot;
    std::string extract_list, extract_build = "build";
    auto* extract_command =
        app.add_subcommand("extract", "extract cells from the kit's GDS with Magic into BUILD/netlists/extracted");
    extract_command->add_option("--cells", extract_list, "cell list, one a line")->required();
    extract_command->add_option("--build", extract_build, "build folder");

    auto* plot_command = app.add_subcommand("plot", "draw a pin's supply currents, scaled and direct");
    plot_command->add_option("--cell", plot.cell, "cell")->required();
    plot_command->add_option("--arc", plot.pin, "input pin whose events are drawn")->required();
    plot_command->add_option("--corner", plot.corner, "kit corner")->check(corner_value());
    plot_command->add_option("--netlist", plot.netlist_kind, "netlist kind: plain or extracted")
        ->check(netlist_kind_value());
    plot_command->add_option("--build", plot.build, "build folder");

    ScalingCheckOptions scaling;
    auto* scaling_command =
        check_command->add_subcommand("scaling", "the scaling rule of the macro library at unseen transitions");
    scaling_command->add_option("--cell", scaling.cell, "cell")->required();
    scaling_command->add_option("--macro", scaling.macro, "macro library to judge")->required();
    scaling_command->add_option("--lib", scaling.liberty, "timing library, for output transitions and loads")
        ->required();
    scaling_command->add_option("--points", scaling.points, "unseen input transitions in ns, one a line")->required();
    scaling_command->add_option("--pending", scaling.pending, "pending list that names events left out");
    scaling_command->add_option("--header", scaling.header, "model header to include in place of the kit's models");
    scaling_command->add_option("--netlist-file", scaling.netlist, "netlist to include in place of the kit's");
    scaling_command->add_option("--workdir", scaling.workdir, "run folder");
    scaling_command->add_option("--cache", scaling.cache,
                                "result cache folder; UNRIPPLE_CACHE or build/cache by default");
    scaling_command->add_flag("--no-cache", [&](int64_t) { scaling.use_cache = false; }, "simulate every point afresh");
    scaling_command->add_option("-j,--jobs", scaling.workers, "ngspice processes at once")->check(CLI::Range(1, 256));
    scaling_command->add_option("--report", scaling.report, "markdown table of every comparison");
    scaling_command->add_flag("--report-only", scaling.report_only, "exit 0 whatever the figures, for a signoff bench");

    NetlistReportOptions netlists;
    auto* report_command = app.add_subcommand("report", "reports that compare libraries");
    report_command->require_subcommand(1);
    auto* netlists_command =
        report_command->add_subcommand("netlists", "plain against extracted netlists and both against the kit");
    netlists_command->add_option("--plain", netlists.plain, "Liberty of plain netlists")->required();
    netlists_command->add_option("--extracted", netlists.extracted, "Liberty of extracted netlists")->required();
    netlists_command->add_option("--corner", netlists.corner, "kit corner")->check(corner_value());
    netlists_command->add_option("--build", netlists.build, "build folder that holds both kinds of database");
    netlists_command->add_option("--kit-lib", netlists.kit_liberty, "Liberty to compare against, the kit's own by default");
    netlists_command->add_option("--commit", netlists.commit, "commit to name, the source folder's HEAD by default");
    auto* kit_limit_option = netlists_command->add_option("--kit-limit", netlists.kit_limit_pct,
                                 "percent; fail when a cell's extracted kit median is above it");
    netlists_command->add_option("--release", netlists.release,
                                 "cell list of the extracted release, whose cells alone must meet --kit-limit");
    netlists_command->add_option("-o,--output", netlists.output, "markdown report")->required();

    ChangeReportOptions change;
    auto* change_command =
        report_command->add_subcommand("change", "the largest change per cell between two versions of a library");
    change_command->add_option("--before", change.before, "earlier Liberty")->required();
    change_command->add_option("--after", change.after, "later Liberty of the same cells")->required();
    change_command->add_option("--title", change.title, "the report's title");
    change_command->add_option("--commit", change.commit, "commit to name, the source folder's HEAD by default");
    change_command->add_option("-o,--output", change.output, "markdown report")->required();

    StatesReportOptions states;
    auto* states_command = report_command->add_subcommand(
        "states", "conditional timing groups per cell and the largest spread of a state from the slowest");
    states_command->add_option("--lib", states.liberty, "Liberty to read")->required();
    states_command->add_option("--commit", states.commit, "commit to name, the source folder's HEAD by default");
    states_command->add_option("-o,--output", states.output, "markdown report")->required();

    RingOptions ring;
    auto* ro_command = app.add_subcommand("ro", "write the views of a ring oscillator of one cell into BUILD/ro/NAME");
    ro_command->add_option("--cell", ring.cell, "cell")->required();
    ro_command->add_option("--stages", ring.stages, "odd number of stages, three or more")->required();
    ro_command->add_option("--pin", ring.pin, "input pin of the ring, the first through which the cell inverts by default");
    ro_command->add_option("--state", ring.state, "side state such as A2_N=0,B1=0,B2=1, the first that inverts by default");
    ro_command->add_option("--wire-cap", ring.wire_cap, "wire capacitance on each stage's output, in pF");
    ro_command->add_option("--name", ring.name, "folder name under BUILD/ro, ro{N}_{cell} by default");
    ro_command->add_option("--lib", ring.lib, "Liberty whose cell and charge file the ring takes");
    ro_command->add_option("--emit", ring.emit, "views beside ring.v, chain.v, ring.spef and ring.json: sdf, specify, spice");
    ro_command->add_option("--build", ring.build, "build folder");

    RingCheckOptions ring_check;
    check_command->add_option("name", ring_check.name,
                              "ring under BUILD/ro: OpenSTA, Icarus and ngspice on its period and supply current");
    check_command->add_option("--build", ring_check.build, "build folder of the ring");
    check_command->add_option("--header", ring_check.header, "model header in place of ring.sp's models");
    check_command->add_option("--netlist-file", ring_check.netlist, "netlist in place of ring.sp's subckt");
    check_command->add_option("--workdir", ring_check.workdir, "run folder, kept after the check");
    check_command->add_flag("--report-only", ring_check.report_only, "exit 0 whatever the figures, for a signoff bench");

    RingsReportOptions rings_report;
    auto* rings_command = report_command->add_subcommand("rings", "pin, state, load, slews, SDF delays and the predictions of rings");
    rings_command->add_option("--ring", rings_report.rings, "ring folder, such as build/ro/ro13_mux2i")->required();
    rings_command->add_option("--commit", rings_report.commit, "commit to name, the source folder's HEAD by default");
    rings_command->add_option("--histogram", rings_report.histogram,
                              "ring whose stage delay histogram is drawn, the first checked one by default");
    rings_command->add_option("-o,--output", rings_report.output, "markdown report")->required();

    try {
        app.parse(argc, argv);
    } catch (const CLI::CallForHelp& help) {
        return app.exit(help);
    } catch (const CLI::ParseError& error) {
        std::cerr << "unripple: " << error.what() << std::endl;
        return 2;
    }

    std::string command = command_line(argc, argv);
    std::string made_at =
        char_options.report.empty() && char_options.compact_report.empty() && char_options.scaling_report.empty() &&
                energy.report.empty() && scaling.report.empty()
            ? ""
            : source_commit();
    if (*char_command || *extract_command || *energy_command || *scaling_command || *check_command)
        catch_stop_signals();

    // every output path of the command, before it reads or runs anything
    auto check_command_paths = [&] {
        if (*char_command)
            check_outputs({{char_options.report, "report"},
                           {char_options.scaling_report, "scaling report"},
                           {char_options.compact_report, "compact report"}},
                          {{cell_list, "cell list"}, {char_options.unseen, "list of unseen transitions"}});
        if (*lib_command) {
            lib_options.output = library_path(lib_options);
            lib_options.macro = macro_library_path(lib_options);
            lib_options.verilog = verilog_folder(lib_options);
            check_outputs({{lib_options.output, "library"}, {lib_options.macro, "macro library"}},
                          {{lib_cells, "cell list"},
                           {release_cells, "release list"},
                           {release_cells.empty() ? "" : lib_options.committed, "committed library"}});
            check_output_folder(lib_options.verilog, "Verilog folder");
        }
        if (*energy_command)
            check_outputs({{energy.report, "report"}}, {{energy.liberty, "library"},
                                                       {energy.points, "list of unseen points"},
                                                       {energy.header, "model header"},
                                                       {energy.netlist, "netlist"}});
        if (*scaling_command)
            check_outputs({{scaling.report, "report"}}, {{scaling.macro, "macro library"},
                                                        {scaling.liberty, "library"},
                                                        {scaling.points, "list of unseen transitions"},
                                                        {scaling.pending, "pending list"},
                                                        {scaling.header, "model header"},
                                                        {scaling.netlist, "netlist"}});
        if (*netlists_command) {
            if (kit_limit_option->count() && !(std::isfinite(netlists.kit_limit_pct) && netlists.kit_limit_pct > 0))
                throw Error("--kit-limit " + format_number(netlists.kit_limit_pct) +
                            " is no limit; the kit median gate needs a percentage above 0");
            check_outputs({{netlists.output, "report"}}, {{netlists.plain, "plain library"},
                                                          {netlists.extracted, "extracted library"},
                                                          {netlists.kit_liberty, "kit library"},
                                                          {netlists.release, "release list"}});
        }
        if (*change_command)
            check_outputs({{change.output, "report"}}, {{change.before, "earlier library"}, {change.after, "later library"}});
        if (*states_command)
            check_outputs({{states.output, "report"}}, {{states.liberty, "library"}});
        if (*rings_command) {
            std::vector<PathRole> inputs;
            for (const std::string& folder : rings_report.rings) {
                inputs.push_back({folder + "/ring.json", "ring description"});
                inputs.push_back({folder + "/check.json", "check result"});
            }
            check_outputs({{rings_report.output, "report"}}, inputs);
        }
        if (*check_command && check_command->get_subcommands().empty() && !ring_check.name.empty()) {
            check_outputs({{ring_check.build + "/ro/" + ring_check.name + "/check.json", "check result"}},
                          {{ring_check.header, "model header"}, {ring_check.netlist, "netlist"}});
            if (!ring_check.workdir.empty())
                check_output_folder(ring_check.workdir, "run folder");
        }
        if (*char_command) {
            check_output_folder(char_options.build + "/char", "database folder");
            check_output_folder(char_options.build + "/runs", "run folder");
        }
        if (*energy_command)
            check_output_folder(energy.workdir, "run folder");
        if (*scaling_command)
            check_output_folder(scaling.workdir, "run folder");
        if (*extract_command)
            check_output_folder(extract_build + "/netlists/extracted", "netlist folder");
        if (*ro_command)
            check_output_folder(ring.build + "/ro", "ring folder");
    };

    try {
        check_command_paths();
        if (*char_command) {
            auto started = std::filesystem::file_time_type::clock::now();
            int status = run_char(read_cell_list(cell_list), char_options);
            std::string at = " at " + char_options.corner + ", " + char_options.netlist_kind + " netlists";
            // a report that this run did not rewrite keeps its own stamp
            for (const auto& [path, title] : {std::pair{char_options.report, "Characterisation" + at},
                                              std::pair{char_options.scaling_report, "Scaling rule and charge closure" + at},
                                              std::pair{char_options.compact_report, "Compact parameters" + at}})
                if (!path.empty() && file_exists(path) && std::filesystem::last_write_time(path) >= started)
                    stamp_report(path, title, command, made_at);
            return status;
        }
        if (*lib_command) {
            if (reference_slew_option->count())
                lib_options.reference_slew = reference_slew;
            if (!lib_cells.empty())
                lib_options.cells = read_cell_list(lib_cells);
            if (!release_cells.empty())
                lib_options.release = read_cell_list(release_cells);
            LibOutcome outcome = write_library(lib_options);
            for (const std::string& cell : outcome.left_out)
                std::cout << "lib: left out " << cell << std::endl;
            for (const std::string& cell : outcome.kept)
                std::cout << "lib: " << cell << " taken from its committed file" << std::endl;
            std::cout << "lib: " << outcome.library_cells << " cells written to "
                      << lib_options.output << std::endl;
            for (const std::string& part : outcome.macro_left_out)
                std::cout << "lib: macro library leaves out " << part << std::endl;
            std::cout << "lib: " << outcome.written.size() << " cells written to " << lib_options.macro << std::endl;
            std::cout << "lib: " << outcome.verilog_models << " Verilog models written to " << lib_options.verilog
                      << std::endl;
            return 0;
        }
        if (*netlists_command) {
            netlists.command = command;
            int status = run_netlist_report(netlists);
            std::cout << "report: " << netlists.output << std::endl;
            return status;
        }
        if (*change_command) {
            change.command = command;
            run_change_report(change);
            std::cout << "report: " << change.output << std::endl;
            return 0;
        }
        if (*states_command) {
            states.command = command;
            run_states_report(states);
            std::cout << "report: " << states.output << std::endl;
            return 0;
        }
        if (*ro_command) {
            ring.command = command;
            std::string folder = write_ring(ring);
            std::cout << "ro: " << folder << std::endl;
            return 0;
        }
        if (*check_command && check_command->get_subcommands().empty()) {
            if (ring_check.name.empty())
                throw Error("check needs a ring name or one of its checks: energy, scaling");
            return run_ring_check(ring_check);
        }
        if (*rings_command) {
            rings_report.command = command;
            run_rings_report(rings_report);
            std::cout << "report: " << rings_report.output << std::endl;
            return 0;
        }
        if (*extract_command) {
            std::vector<std::string> cells = read_cell_list(extract_list);
            prepare_netlists(cells, extract_build, "extracted");
            std::cout << "extract: " << cells.size() << " netlists in " << extract_build << "/netlists/extracted" << std::endl;
            return 0;
        }
        if (*plot_command) {
            std::string picture = run_plot(plot);
            std::cout << "plot: " << picture << std::endl;
            return 0;
        }
        if (*scaling_command) {
            int status = run_scaling_check(scaling);
            stamp_report(scaling.report, "Scaling rule at unseen transitions, " + scaling.cell, command, made_at);
            return status;
        }
        if (*energy_command) {
            int status = run_energy_check(energy);
            stamp_report(energy.report, "Energy at unseen points, " + energy.cell, command, made_at);
            return status;
        }
    } catch (const Stopped& stop) {
        std::cerr << "unripple: " << stop.what() << "; every earlier database, status and report is left as it was"
                  << std::endl;
        return 128 + stop.signal();
    } catch (const std::exception& error) {
        std::cerr << "unripple: " << error.what() << std::endl;
        return 2;
    }
    return 2;
}
