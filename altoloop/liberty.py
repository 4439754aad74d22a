# ----------------------------------------------------------------------------
# liberty.py: Liberty group reader and library writer
# ----------------------------------------------------------------------------

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups
                if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} groups {label}, expected one")
        return found[0]


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*\[\]\']+|[(){}:;,]|\\\n|/\*.*?\*/|//[^\n]*|\S',
                   re.DOTALL)


def tokens(text, source):
    for match in TOKEN.finditer(text):
        token = match.group(0)
        if token.startswith("/*") or token.startswith("//") or token == "\\\n":
            continue
        if token == "\\":
            continue
        yield token, match.start()


def parse(text, source="<text>"):
    """Parse Liberty text into a tree of Groups; the top group is returned."""
    stream = list(tokens(text, source))
    position = 0

    def fail(message, index):
        offset = stream[index][1] if index < len(stream) else len(text)
        line = text.count("\n", 0, offset) + 1
        raise LibertyError(f"{source}:{line}: {message}")

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def body(group, index):
        while index < len(stream):
            token = stream[index][0]
            # The file holds one library group and nothing after it, so a
            # stray brace, attribute or second group fails at its own line.
            if group.kind == "" and group.groups:
                fail(f"text after the {group.groups[0].kind} group", index)
            if token == "}":
                if group.kind == "":
                    fail("unexpected '}' outside any group", index)
                return index + 1
            if token in "(){}:;,":
                fail(f"unexpected {token!r}", index)
            name = token
            index += 1
            if index >= len(stream):
                fail(f"{name}: cut short", index)
            mark = stream[index][0]
            if group.kind == "" and mark != "(":
                fail(f"{name}: outside any group", index - 1)
            if mark == ":":
                if index + 2 >= len(stream) or stream[index + 2][0] != ";":
                    fail(f"{name}: attribute without ';'", index)
                group.attributes[name] = value(stream[index + 1][0])
                index += 3
            elif mark == "(":
                args, index = arguments(index + 1)
                if index < len(stream) and stream[index][0] == "{":
                    child = Group(name, args)
                    group.groups.append(child)
                    index = body(child, index + 1)
                    if index > len(stream) or stream[index - 1][0] != "}":
                        fail(f"{name}: group not closed", index - 1)
                else:
                    if group.kind == "":
                        fail(f"{name}: outside any group", index - 1)
                    if index < len(stream) and stream[index][0] == ";":
                        index += 1
                    group.complex.setdefault(name, []).append(args)
            else:
                fail(f"{name}: expected ':' or '('", index)
        if group.kind != "":
            fail(f"{group.kind} {group.args}: group not closed", index)
        return index

    def arguments(index):
        args = []
        while index < len(stream) and stream[index][0] != ")":
            token = stream[index][0]
            if token != ",":
                args.append(value(token))
            index += 1
        if index >= len(stream):
            fail("argument list not closed", index)
        return args, index + 1

    top = Group("", [])
    body(top, 0)
    if not top.groups:
        raise LibertyError(f"{source}: no library group")
    return top.groups[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    return parse(path.read_text(), str(path))


# Braces inside comments and strings do not count.
BRACE = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|[{}]', re.DOTALL)


@functools.lru_cache(maxsize=4)
def library_source(path):
    return Path(path).read_text()


def group_span(text, kind, name, source):
    """Start and end of one named group in Liberty text, found without parsing."""
    match = re.search(r'\b' + kind + r'\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not match:
        raise LibertyError(f"{source}: no {kind} {name}")
    depth = 0
    for mark in BRACE.finditer(text, match.end() - 1):
        if mark.group(0) == "{":
            depth += 1
        elif mark.group(0) == "}":
            depth -= 1
            if depth == 0:
                return match.start(), mark.end()
    raise LibertyError(f"{source}: {kind} {name} is not closed")


def cell_block(path, cell):
    """The text of one cell group of a large library, found without parsing the rest."""
    text = library_source(str(path))
    start, end = group_span(text, "cell", cell, path)
    return "library (block) {\n" + text[start:end] + "\n}\n"


def numbers(text):
    return [float(v) for v in text.replace("\\", " ").replace(",", " ").split()]


def table_values(group):
    """index_1, index_2 and values of a timing or power table group."""
    index_1 = numbers(group.complex["index_1"][0][0])
    index_2 = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else None
    rows = [numbers(row) for row in group.complex["values"][0]]
    return index_1, index_2, rows


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

TIME = 1e-9
CAPACITANCE = 1e-12
LEAKAGE = 1e-9
ENERGY = 1e-12
SUPPLIES = (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
            ("VPB", "nwell", None), ("VNB", "pwell", None))


def quoted_list(values, scale):
    return '"' + ", ".join(f"{v / scale:.7g}" for v in values) + '"'


def table_lines(kind, template, grid, values, scale, indent):
    pad = " " * indent
    rows = [quoted_list(row, scale) for row in np.asarray(values)]
    joint = ", \\\n" + pad + "            "
    return [f"{pad}{kind} (\"{template}\") {{",
            f"{pad}    index_1 ({quoted_list(grid.slews, TIME)});",
            f"{pad}    index_2 ({quoted_list(grid.loads, CAPACITANCE)});",
            f"{pad}    values ({joint.join(rows)});",
            f"{pad}}}"]


def template_names(cell):
    return f"delay_{cell.short}", f"energy_{cell.short}"


def shown_path(path):
    """A path below the working folder as relative, so a written file names no home."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def netlist_words(library):
    own = sorted({shown_path(model.cell.netlist) for model in library.cells if model.cell.netlist})
    if own:
        return f"   netlist {', '.join(own)} with the combined sky130A models"
    return "   sky130_fd_sc_hd SPICE netlists with the combined sky130A models"


def library_text(library):
    corner, thresholds = library.corner, library.thresholds
    header = [
        f"/* {library.name}: generated by alto-loop, do not edit",
        f"   command: {library.command}",
        "   every value below comes from the project's own ngspice runs of the",
        netlist_words(library) + " */",
        f"library (\"{library.name}\") {{",
        "    technology (\"cmos\");",
        "    delay_model : \"table_lookup\";",
        "    time_unit : \"1ns\";",
        "    voltage_unit : \"1V\";",
        "    current_unit : \"1mA\";",
        "    leakage_power_unit : \"1nW\";",
        "    pulling_resistance_unit : \"1kohm\";",
        "    capacitive_load_unit (1, \"pf\");",
        "    nom_process : 1;",
        f"    nom_temperature : {corner.temp:g};",
        f"    nom_voltage : {corner.vdd:g};",
        f"    default_operating_conditions : \"{corner.name}\";",
        f"    operating_conditions (\"{corner.name}\") {{",
        "        process : 1;",
        f"        temperature : {corner.temp:g};",
        f"        voltage : {corner.vdd:g};",
        "    }",
        f"    voltage_map (\"VPWR\", {corner.vdd:g});",
        f"    voltage_map (\"VPB\", {corner.vdd:g});",
        "    voltage_map (\"VGND\", 0);",
        "    voltage_map (\"VNB\", 0);",
    ]
    for edge in ("rise", "fall"):
        header += [
            f"    input_threshold_pct_{edge} : {100 * thresholds.input(edge):g};",
            f"    output_threshold_pct_{edge} : {100 * thresholds.output(edge):g};",
            f"    slew_lower_threshold_pct_{edge} : {100 * thresholds.slew_lower(edge):g};",
            f"    slew_upper_threshold_pct_{edge} : {100 * thresholds.slew_upper(edge):g};",
        ]
    header.append(f"    slew_derate_from_library : {thresholds.slew_derate:g};")
    body = []
    for model in library.cells:
        delay, energy = template_names(model.cell)
        for name, group, slew in ((delay, "lu_table_template", "input_net_transition"),
                                  (energy, "power_lut_template", "input_transition_time")):
            body += [f"    {group} (\"{name}\") {{",
                     f"        variable_1 : {slew};",
                     "        variable_2 : total_output_net_capacitance;",
                     f"        index_1 ({quoted_list(model.grid.slews, TIME)});",
                     f"        index_2 ({quoted_list(model.grid.loads, CAPACITANCE)});",
                     "    }"]
    for model in library.cells:
        body += cell_lines(model, *template_names(model.cell))
    return "\n".join(header + body + ["}", ""])


def cell_lines(model, delay_template, power_template):
    cell, grid = model.cell, model.grid
    leakage = model.leakage
    lines = [f"    cell (\"{cell.name}\") {{",
             f"        area : {cell.area:.6g};"]
    if cell.dont_use:
        lines.append("        dont_use : true;")
    lines.append(f"        cell_leakage_power : {np.mean(list(leakage.values())) / LEAKAGE:.6g};")
    for when, power in leakage.items():
        lines += ["        leakage_power () {",
                  f"            when : \"{when}\";",
                  f"            value : {power / LEAKAGE:.6g};",
                  "        }"]
    for name, kind, bias in SUPPLIES:
        if name not in cell.ports:
            continue
        lines += [f"        pg_pin (\"{name}\") {{",
                  f"            pg_type : {kind};",
                  f"            voltage_name : \"{name}\";"]
        if bias and bias in cell.ports:
            lines.append(f"            related_bias_pin : \"{bias}\";")
        lines.append("        }")
    for pin in cell.inputs:
        rise, fall = model.rise_capacitance[pin], model.fall_capacitance[pin]
        lines += [f"        pin (\"{pin}\") {{",
                  "            direction : input;",
                  "            related_power_pin : \"VPWR\";",
                  "            related_ground_pin : \"VGND\";",
                  f"            capacitance : {(rise + fall) / 2 / CAPACITANCE:.6g};",
                  f"            rise_capacitance : {rise / CAPACITANCE:.6g};",
                  f"            fall_capacitance : {fall / CAPACITANCE:.6g};",
                  f"            max_transition : {grid.slews[-1] / TIME:.7g};",
                  "        }"]
    # Bias pins carry a corner's level, not a signal, so they take a direction alone.
    for port, _ in cell.bias:
        lines += [f"        pin (\"{port}\") {{",
                  "            direction : input;",
                  "        }"]
    for output in cell.outputs:
        lines += [f"        pin (\"{output}\") {{",
                  "            direction : output;",
                  f"            function : \"{cell.functions[output]}\";",
                  "            related_power_pin : \"VPWR\";",
                  "            related_ground_pin : \"VGND\";",
                  f"            max_capacitance : {grid.loads[-1] / CAPACITANCE:.7g};",
                  f"            max_transition : {grid.slews[-1] / TIME:.7g};"]
        for arc in (a for a in model.arcs if a.output == output):
            for when, tables in ((None, arc.tables),) + tuple(arc.whens):
                lines += ["            timing () {",
                          f"                related_pin : \"{arc.related}\";",
                          f"                timing_sense : {arc.sense};",
                          "                timing_type : combinational;"]
                if when:
                    lines += [f"                when : \"{when}\";",
                              f"                sdf_cond : \"{sdf_condition(when)}\";"]
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines += table_lines(kind, delay_template, grid, tables[kind], TIME, 16)
                lines.append("            }")
        for arc in (a for a in model.arcs if a.output == output):
            lines += ["            internal_power () {",
                      f"                related_pin : \"{arc.related}\";"]
            for kind in ("rise_power", "fall_power"):
                lines += table_lines(kind, power_template, grid, arc.tables[kind], ENERGY, 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def sdf_condition(when):
    """A when string as an SDF condition (A&!B as A == 1'b1 && B == 1'b0)."""
    terms = []
    for term in when.split("&"):
        term = term.strip()
        pin, level = (term[1:], "1'b0") if term.startswith("!") else (term, "1'b1")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
            raise LibertyError(f"when {when!r}: {term!r} is not a pin or its complement")
        terms.append(f"{pin} == {level}")
    return " && ".join(terms)


# ----------------------------------------------------------------------------
# Carried cells
# ----------------------------------------------------------------------------

def header_end(text, source):
    """Where a library written here ends its header: the first template or cell."""
    match = re.search(r"^\s*(lu_table_template|power_lut_template|cell)\s*\(", text, re.MULTILINE)
    if not match:
        raise LibertyError(f"{source}: no template or cell")
    return match.start()


def without_comments(text):
    return re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL).strip()


def carried_text(fresh, base_text, source):
    """The base library's text with the fresh library's cells and templates in place
    of its own; every other cell of the base is carried as it stands.

    Both must have been written for the same corner and thresholds, so their headers
    must agree apart from the comment."""
    parse(base_text, source)
    fresh_text = library_text(fresh)
    fresh_head = fresh_text[:header_end(fresh_text, "the fresh library")]
    base_head = base_text[:header_end(base_text, source)]
    if without_comments(fresh_head) != without_comments(base_head):
        raise LibertyError(f"{source}: its header differs from the fresh library's, so it was "
                           f"written for another corner, name or thresholds")
    text = fresh_head + base_text[len(base_head):]
    for model in fresh.cells:
        for kind, name in zip(("lu_table_template", "power_lut_template", "cell"),
                              template_names(model.cell) + (model.cell.name,)):
            start, end = group_span(text, kind, name, source)
            fresh_start, fresh_end = group_span(fresh_text, kind, name, "the fresh library")
            text = text[:start] + fresh_text[fresh_start:fresh_end] + text[end:]
    return text


def carried_cells(fresh, base_text, source):
    names = [cell.args[0] for cell in parse(base_text, source).find("cell")]
    return [name for name in names if name not in {model.cell.name for model in fresh.cells}]


def write_library(library, path, base=None):
    """Write a library; with base, a committed library whose other cells are carried."""
    path = Path(path)
    if base is not None:
        base = Path(base)
        if not base.is_file():
            raise LibertyError(f"{base}: no library to carry cells from")
        text = carried_text(library, base.read_text(), str(base))
    else:
        text = library_text(library)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
