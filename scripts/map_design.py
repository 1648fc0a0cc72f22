#!/usr/bin/env python3
"""Maps a Verilog design onto a Liberty library with Yosys and ABC, and writes its cell counts."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile


class MappingError(Exception):
    pass


def library_cells(path):
    cells = {}
    current = None
    with open(path, encoding="utf-8") as library:
        for line in library:
            found = re.match(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', line)
            if found:
                current = found.group(1)
                cells[current] = None
                continue
            area = re.match(r"\s*area\s*:\s*([-+0-9.eE]+)\s*;", line)
            if area and current and cells[current] is None:
                cells[current] = float(area.group(1))
    if not cells:
        raise MappingError(f"{path}: no cell in the library")
    return cells


def run_yosys(design, liberty, folder):
    netlist = os.path.join(folder, "mapped.json")
    log = os.path.join(folder, "yosys.log")
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog -sv {design}",
        "synth -auto-top -flatten",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_json {netlist}",
    ])
    # ABC writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR=folder)
    result = subprocess.run(["yosys", "-q", "-l", log, "-p", script], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = open(log, encoding="utf-8", errors="replace").read() if os.path.exists(log) else ""
    if result.returncode != 0:
        errors = [line.strip() for line in (text + "\n" + result.stdout).splitlines() if "ERROR" in line]
        raise MappingError(f"{design}: Yosys failed: {errors[0] if errors else 'exit ' + str(result.returncode)}")

    # ABC's own notes come back prefixed with "ABC:" and are not Yosys's warnings
    warnings = [line for line in text.splitlines() if line.startswith("Warning:")]
    if warnings:
        raise MappingError(f"{design}: Yosys warned {len(warnings)} times, first: {warnings[0]}")
    if not os.path.exists(netlist):
        raise MappingError(f"{design}: Yosys wrote no netlist")
    areas = re.findall(r"Chip area for (?:top )?module '[^']*': ([-+0-9.eE]+)", text)
    with open(netlist, encoding="utf-8") as source:
        return json.load(source), float(areas[-1]) if areas else None


def count_cells(netlist, library):
    modules = netlist.get("modules", {})
    tops = [name for name, module in modules.items()
            if module.get("attributes", {}).get("top") and name not in library]
    if len(tops) != 1:
        raise MappingError(f"the mapped netlist has {len(tops)} top modules, not one")
    counts = {}
    for cell in modules[tops[0]].get("cells", {}).values():
        kind = cell["type"]
        if kind.startswith("$"):
            raise MappingError(f"unmapped logic left in {tops[0]}: a {kind} cell")
        if kind not in library:
            raise MappingError(f"{tops[0]} holds {kind}, which is not in the library")
        counts[kind] = counts.get(kind, 0) + 1
    if not counts:
        raise MappingError(f"{tops[0]} holds no cell after mapping")
    return tops[0], counts


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], capture_output=True,
                              text=True, check=True).stdout.strip() or "unknown"
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def report_text(top, counts, library, command):
    lines = [f"# Yosys mapping of {top}", "",
             f"Made by `{command}` at commit {commit()}.", "",
             "| cell | count | area (um2) |", "| --- | --- | --- |"]
    total_area = 0.0
    for kind in sorted(counts):
        area = counts[kind] * (library[kind] or 0.0)
        total_area += area
        lines.append(f"| {kind} | {counts[kind]} | {area:.3f} |")
    lines.append(f"| total | {sum(counts.values())} | {total_area:.3f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("design")
    parser.add_argument("liberty")
    parser.add_argument("report")
    options = parser.parse_args()
    command = " ".join(["scripts/map_design.py", options.design, options.liberty, options.report])
    try:
        for path in (options.design, options.liberty):
            if not os.path.isfile(path):
                raise MappingError(f"missing file {path}")
        library = library_cells(options.liberty)
        with tempfile.TemporaryDirectory(prefix="map_design_") as folder:
            netlist, yosys_area = run_yosys(os.path.abspath(options.design), os.path.abspath(options.liberty),
                                            folder)
        top, counts = count_cells(netlist, library)

        # the counts against Yosys's own sum of the areas
        area = sum(count * (library[kind] or 0.0) for kind, count in counts.items())
        if yosys_area is None:
            raise MappingError(f"{options.design}: Yosys's stat printed no chip area")
        if abs(area - yosys_area) > 1e-3 * max(1.0, yosys_area):
            raise MappingError(f"cell areas sum to {area:.3f} um2 but Yosys's stat gives {yosys_area:.3f} um2")
        text = report_text(top, counts, library, command)
        folder = os.path.dirname(os.path.abspath(options.report))
        os.makedirs(folder, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", dir=folder, delete=False, encoding="utf-8") as temporary:
            temporary.write(text)
        os.replace(temporary.name, options.report)
    except (MappingError, OSError, ValueError) as error:
        print(f"map_design: {error}", file=sys.stderr)
        return 1
    print(f"map_design: {top} mapped to {sum(counts.values())} cells of {len(counts)} kinds, "
          f"report in {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
