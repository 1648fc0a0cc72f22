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


TOKEN = re.compile(r'\\[ \t\r]*\n|/\*.*?\*/|//[^\n]*|"(?:\\.|[^"\\])*"|[(){}:;,]|[^\s(){}:;,"\\]+|\s+', re.S)


# the library group as nested dicts of type, args, attrs (name: value and line), groups and line
def liberty_groups(path):
    try:
        with open(path, encoding="utf-8") as source:
            text = source.read()
    except UnicodeDecodeError as error:
        raise MappingError(f"{path}: not UTF-8 text (byte {error.start})") from None
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            raise MappingError(f"{path}:{line}: unexpected character {text[position]!r}")
        word = found.group(0)
        if not (word.isspace() or word.startswith(("/*", "//", "\\"))):
            tokens.append((word[1:-1] if word.startswith('"') else word, line, word.startswith('"')))
        line += word.count("\n")
        position = found.end()

    index = 0
    open_groups = []

    # the groups open at the fault, without the library around them
    def fail(at, what):
        where = ", ".join(f"{kind} ({args[0]})" if args else kind for kind, args in open_groups[1:])
        raise MappingError(f"{path}:{at}: {where + ': ' if where else ''}{what}")

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            fail(line, "the file ends inside a group")
        word, at, quoted = tokens[index]
        if expected and (word != expected or quoted):
            fail(at, f"expected '{expected}', found '{word}'")
        index += 1
        return word, at

    def arguments():
        values = []
        while True:
            word, _ = take()
            if word == ")":
                return values
            if word != ",":
                values.append(word)

    def group(kind, args, at):
        node = {"type": kind, "args": args, "attrs": {}, "groups": [], "line": at}
        open_groups.append((kind, args))
        while True:
            name, at = take()
            if name == "}":
                open_groups.pop()
                return node
            mark, _ = take()
            if mark == ":":
                value, _ = take()
                take(";")
                node["attrs"][name] = (value, at)
            elif mark == "(":
                values = arguments()
                end, end_at = take()
                if end == "{":
                    node["groups"].append(group(name, values, at))
                elif end != ";":
                    fail(end_at, f"expected ';' or '{{' after {name} (...), found '{end}'")
            else:
                fail(at, f"expected ':' or '(' after '{name}', found '{mark}'")

    if not tokens:
        fail(1, "no library group")
    kind, at = take()
    take("(")
    args = arguments()
    take("{")
    library = group(kind, args, at)
    if index != len(tokens):
        fail(tokens[index][1], f"'{tokens[index][0]}' after the library's closing brace")
    return library


# the function's value at each input vector, the first input most significant
def truth_table(function, inputs, where):
    words = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\].]*|[01]|\S", function)
    table = []
    for vector in range(2 ** len(inputs)):
        values = {name: (vector >> (len(inputs) - 1 - k)) & 1 for k, name in enumerate(inputs)}
        position = 0

        def peek():
            return words[position] if position < len(words) else None

        def operand():
            nonlocal position
            word = peek()
            if word is None:
                raise MappingError(f"{where}: function \"{function}\" ends where an operand is due")
            position += 1
            if word == "!":
                value = 1 - operand()
            elif word == "(":
                value = either()
                if peek() != ")":
                    raise MappingError(f"{where}: function \"{function}\" has an unclosed '('")
                position += 1
            elif word in ("0", "1"):
                value = int(word)
            elif word in values:
                value = values[word]
            elif re.match(r"[A-Za-z_]", word):
                raise MappingError(f"{where}: function \"{function}\" holds '{word}', which is no input pin")
            else:
                raise MappingError(f"{where}: function \"{function}\" has '{word}' where an operand is due")
            while peek() == "'":
                position += 1
                value = 1 - value
            return value

        def exclusive():
            nonlocal position
            value = operand()
            while peek() == "^":
                position += 1
                value ^= operand()
            return value

        def both():
            nonlocal position
            value = exclusive()
            while peek() is not None and peek() not in ("|", "+", ")", "^", "'"):
                if peek() in ("&", "*"):
                    position += 1
                value &= exclusive()
            return value

        def either():
            nonlocal position
            value = both()
            while peek() in ("|", "+"):
                position += 1
                value |= both()
            return value

        result = either()
        if position != len(words):
            raise MappingError(f"{where}: function \"{function}\" has '{words[position]}' left over")
        table.append(result)
    return table


# area by cell, and the kinds of cell that ABC needs and the library lacks
def library_cells(path):
    library = liberty_groups(path)
    cells = {}
    found = set()
    for cell in library["groups"]:
        if cell["type"] != "cell" or not cell["args"]:
            continue
        name = cell["args"][0]
        area = cell["attrs"].get("area")
        try:
            cells[name] = float(area[0]) if area else None
        except ValueError:
            raise MappingError(f"{path}:{area[1]}: cell ({name}): area '{area[0]}' is not a number") from None

        # ABC leaves out a dont_use cell, and a cell of several outputs is no buffer
        dont_use = cell["attrs"].get("dont_use")
        if dont_use and dont_use[0].lower() == "true":
            continue
        pins = [pin for pin in cell["groups"] if pin["type"] == "pin" and pin["args"]]
        inputs = [pin["args"][0] for pin in pins if pin["attrs"].get("direction", ("",))[0] == "input"]
        outputs = [pin for pin in pins if pin["attrs"].get("direction", ("",))[0] == "output"]
        if len(outputs) != 1 or "function" not in outputs[0]["attrs"] or len(inputs) + 1 != len(pins):
            continue
        function, line = outputs[0]["attrs"]["function"]
        table = truth_table(function, inputs, f"{path}:{line}: cell ({name}), pin ({outputs[0]['args'][0]})")
        if table == [0, 1]:
            found.add("buffer")
        elif table == [1, 0]:
            found.add("inverter")
        elif len(inputs) == 2 and sum(table) in (1, 3):
            found.add("and2")
    if not cells:
        raise MappingError(f"{path}: no cell in the library")
    missing = [text for kind, text in ABC_NEEDS if kind not in found]
    return cells, missing


# Each is needed whatever the design: without it ABC's &nf stops (status B for a missing buffer or
# inverter, status 6 for a missing two-input gate) and Yosys names only the design.
ABC_NEEDS = [
    ("inverter", "inverter (a one-input cell of function !A)"),
    ("buffer", "buffer (a one-input cell of function A)"),
    ("and2", "two-input AND or OR (a cell of function A&B or A|B with any inputs or the output inverted, "
             "such as !(A&B))"),
]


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
        library, missing = library_cells(options.liberty)
        if missing:
            raise MappingError(f"{options.liberty}: ABC cannot map with this library, which has no "
                               f"{' and no '.join(missing)}")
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
