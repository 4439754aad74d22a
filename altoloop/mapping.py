# ----------------------------------------------------------------------------
# mapping.py: Yosys mapping checked by exhaustive simulation
# ----------------------------------------------------------------------------

import argparse
import importlib.resources
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from altoloop import cells, report, trinv

CORNER       = "tt_025C_1v80"
STAGE_BIASES = trinv.PAIRS
DESIGNS      = Path("tests") / "cases" / "mapping"
KIT_DESIGN   = "adder4"
STAGE_DESIGN = "stage_logic"
STAGE_MODEL  = Path("cells") / f"{trinv.STAGE}.v"
MAX_INPUTS   = 16       # 65,536 vectors
TOOL_SECONDS = 300

INSTANCE = re.compile(r"^\s*(?!module\b)(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\($")
PORT     = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?([A-Za-z_][\w$]*)\s*;$")
RESULT   = re.compile(r"^mapping: vectors (\d+) illegal (\d+) unknown (\d+) mismatches (\d+)$")
FIRST    = re.compile(r"^mapping: first mismatch (.*)$")
LIBRARY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", re.M)


class MappingError(RuntimeError):
    def __init__(self, design, library, step, detail):
        super().__init__(f"{design} on {library} ({step}): {detail}")
        self.design = design
        self.library = library
        self.step = step
        self.detail = detail


@dataclass
class Mapping:
    design: str
    library: str
    libraries: list
    folder: Path
    netlist: Path
    cells: dict
    yosys: str = ""


@dataclass
class Simulation:
    vectors: int
    illegal: int
    mismatches: int
    iverilog: str = ""


@dataclass
class Check:
    mapping: Mapping
    simulation: Simulation


# ----------------------------------------------------------------------------
# Paths and tools
# ----------------------------------------------------------------------------

def shown(path):
    """A path under $PDK_ROOT or relative to the project's root, for reports and errors."""
    absolute = Path(os.path.abspath(path))
    for base, label in ((cells.pdk_root(), "$PDK_ROOT"), (trinv.project_root(), None)):
        try:
            relative = absolute.relative_to(os.path.abspath(base))
        except ValueError:
            continue
        return f"{label}/{relative}" if label else str(relative)
    return str(absolute)


def kit_verilog():
    folder = cells.kit_paths()["liberty"].parents[1] / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def kit_library(corner=CORNER):
    return trinv.project_root() / "liberty" / corner / "alto_loop.lib"


def stage_libraries(corner=CORNER):
    folder = trinv.project_root() / "liberty" / corner
    return [folder / trinv.library_file(bias) for bias in STAGE_BIASES]


def library_label(kit, stage=None):
    return f"{shown(stage)} beside {shown(kit)}" if stage else shown(kit)


def require_tool(name, design, library):
    path = shutil.which(name)
    if path is None:
        raise MappingError(design, library, name, f"{name} is not on PATH")
    return path


def run_tool(command, folder, log_name, design, library, step):
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                             timeout=TOOL_SECONDS, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MappingError(design, library, step,
                           f"{command[0]} ran past {TOOL_SECONDS} s") from None
    except OSError as error:
        raise MappingError(design, library, step, f"{command[0]} did not start: {error}") from None
    (folder / log_name).write_text(run.stdout + run.stderr)
    return run


def tool_version(tool, design, library):
    name = Path(tool).name
    try:
        run = subprocess.run([tool, "-V"], capture_output=True, text=True, timeout=60,
                             stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MappingError(design, library, name, f"{name} -V failed: {error}") from None
    lines = (run.stdout + run.stderr).strip().splitlines()
    if not lines:
        raise MappingError(design, library, name, f"{name} -V printed nothing")
    return re.sub(r"^(Yosys|Icarus Verilog version)\s+", "", lines[0].strip())


def checked_file(path, design, library, what):
    path = Path(path)
    if not path.is_file():
        raise MappingError(design, library, "files", f"{what} {shown(path)} does not exist")
    if re.search(r"\s", str(path.resolve())):
        raise MappingError(design, library, "files",
                           f"{what} {shown(path)} has a space in its path, which Yosys splits")
    return path.resolve()


def templates():
    return importlib.resources.files("altoloop") / "yosys"


def abc_commands():
    lines = (templates() / "map.abc").read_text().splitlines()
    return [line.strip() for line in lines if line.strip() and not line.startswith("#")]


def library_cells(path):
    return set(LIBRARY_CELL.findall(Path(path).read_text(errors="replace")))


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

def yosys_error(log):
    """The ERROR line of a Yosys log with its continuation, and what ABC said before it."""
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("ERROR:"):
            text = [line.strip()]
            text += [rest.strip() for rest in lines[index + 1:index + 4]
                     if rest.startswith(" ") and rest.strip()]
            abc = [said[4:].strip() for said in lines[:index]
                   if said.startswith("ABC:") and re.search(r"error|not available|failed|cannot",
                                                            said, re.I)]
            if abc:
                text.append(f"(ABC: {' '.join(abc)})")
            return " ".join(text)
    return None


def stage_instances(text):
    return sum(1 for line in text.splitlines()
               if re.match(rf"^\s*{trinv.STAGE}\s+[\w\\]", line))


def map_design(design, kit, stage=None, folder=None):
    """Map one design onto the kit library, with a stage library read beside it."""
    design = Path(design)
    top = design.stem
    library = library_label(kit, stage)
    design = checked_file(design, top, library, "design")
    kit = checked_file(kit, top, library, "library")
    libraries = [kit]
    if stage is not None:
        libraries.append(checked_file(stage, top, library, "library"))
    yosys = require_tool("yosys", top, library)

    run_name = f"{top}_{Path(libraries[-1]).stem}"
    folder = Path(folder) if folder else trinv.project_root() / "build" / "mapping"
    folder = (folder / run_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    netlist.unlink(missing_ok=True)
    version = tool_version(yosys, top, library)

    # run folder scripts
    (folder / "map.abc").write_text((templates() / "map.abc").read_text())
    script = (templates() / "map.ys").read_text().format(
        libraries=" ".join(str(path) for path in libraries),
        design=design, top=top, mapped=f"{top}_mapped", kit=kit,
        abc_script=folder / "map.abc", stage_cell=trinv.STAGE,
        stat_libraries=" ".join(f"-liberty {path}" for path in libraries),
        netlist=netlist)
    (folder / "map.ys").write_text(script)

    run = run_tool([yosys, "map.ys"], folder, "yosys.log", top, library, "yosys")
    if run.returncode != 0:
        detail = yosys_error(run.stdout + run.stderr) or f"exit code {run.returncode}"
        raise MappingError(top, library, "yosys", detail)
    if not netlist.is_file():
        raise MappingError(top, library, "yosys", f"no netlist {shown(netlist)} was written")

    # cells of the netlist
    known = set().union(*(library_cells(path) for path in libraries))
    text = netlist.read_text()
    used = Counter()
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            if match.group(1) not in known:
                raise MappingError(top, library, "netlist",
                                   f"cell {match.group(1)} of {shown(netlist)} is in no library")
            used[match.group(1)] += 1
    if not used:
        raise MappingError(top, library, "netlist", f"{shown(netlist)} holds no cell")

    # ABC must never place the stage, so the netlist keeps exactly the design's own.
    wanted = stage_instances(design.read_text())
    if used[trinv.STAGE] != wanted:
        raise MappingError(top, library, "netlist",
                           f"{used[trinv.STAGE]} {trinv.STAGE} cells against {wanted} in the "
                           f"design")

    return Mapping(design=top, library=library, libraries=[shown(p) for p in libraries],
                   folder=folder, netlist=netlist, cells=dict(sorted(used.items())),
                   yosys=version)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def netlist_ports(netlist, design, library):
    text = Path(netlist).read_text()
    module = re.search(r"^module\s+([A-Za-z_][\w$]*)\s*\(", text, re.M)
    if module is None:
        raise MappingError(design, library, "testbench", f"{shown(netlist)} holds no module")
    inputs, outputs = [], []
    for line in text.splitlines():
        match = PORT.match(line)
        if not match:
            continue
        kind, high, low, name = match.groups()
        if kind == "inout":
            raise MappingError(design, library, "testbench",
                               f"port {name} of {shown(netlist)} is an inout")
        width = abs(int(high) - int(low)) + 1 if high is not None else 1
        (inputs if kind == "input" else outputs).append((name, width))
    if not inputs or not outputs:
        raise MappingError(design, library, "testbench",
                           f"{shown(netlist)} has {len(inputs)} inputs and {len(outputs)} "
                           f"outputs")
    return module.group(1), inputs, outputs


def testbench(top, mapped, inputs, outputs):
    """Every input vector into the design and its netlist, compared bit by bit."""
    count = sum(width for _, width in inputs)
    connections, places, low = [], {}, 0
    for name, width in inputs:
        bits = f"vector[{low + width - 1}:{low}]" if width > 1 else f"vector[{low}]"
        connections.append(f".{name}({bits})")
        places[name] = low
        low += width

    # C1 = C2 = 0 is not a legal configuration of the stage.
    widths = dict(inputs)
    if widths.get("C1") == 1 and widths.get("C2") == 1:
        illegal = f"vector[{places['C1']}] === 1'b0 && vector[{places['C2']}] === 1'b0"
    else:
        illegal = "1'b0"

    declarations = []
    for name, width in outputs:
        span = f"[{width - 1}:0] " if width > 1 else ""
        declarations.append(f"  wire {span}rtl_{name}, mapped_{name};")
    rtl_ports = ", ".join(connections + [f".{name}(rtl_{name})" for name, _ in outputs])
    mapped_ports = ", ".join(connections + [f".{name}(mapped_{name})" for name, _ in outputs])
    total = sum(width for _, width in outputs)
    rtl_out = ", ".join(f"rtl_{name}" for name, _ in outputs)
    mapped_out = ", ".join(f"mapped_{name}" for name, _ in outputs)

    return "\n".join([
        "// ----------------------------------------------------------------------------",
        f"// testbench.v: every vector of {top} against {mapped}",
        "// ----------------------------------------------------------------------------",
        "",
        "`timescale 1ns / 1ps",
        "",
        "module mapping_testbench;",
        f"  reg  [{count - 1}:0] vector;",
        *declarations,
        f"  wire [{total - 1}:0] rtl_out    = {{{rtl_out}}};",
        f"  wire [{total - 1}:0] mapped_out = {{{mapped_out}}};",
        f"  wire illegal_vector = {illegal};",
        "  integer count, illegal, unknown, mismatches, bit;",
        "  reg differ;",
        "",
        f"  {top} rtl ({rtl_ports});",
        f"  {mapped} mapped ({mapped_ports});",
        "",
        "  initial begin",
        "    illegal = 0;",
        "    unknown = 0;",
        "    mismatches = 0;",
        f"    for (count = 0; count < {2 ** count}; count = count + 1) begin",
        "      vector = count;",
        "      #1;",
        "      if (illegal_vector)",
        "        illegal = illegal + 1;",
        "      else if (^{rtl_out, mapped_out} === 1'bx)",
        "        unknown = unknown + 1;",
        "",
        "      // An x of the design is free in the netlist, so only known bits are compared.",
        "      differ = 1'b0;",
        f"      for (bit = 0; bit < {total}; bit = bit + 1)",
        "        if ((rtl_out[bit] === 1'b0 || rtl_out[bit] === 1'b1) &&",
        "            rtl_out[bit] !== mapped_out[bit])",
        "          differ = 1'b1;",
        "      if (differ) begin",
        "        mismatches = mismatches + 1;",
        "        if (mismatches == 1)",
        "          $display(\"mapping: first mismatch at vector %b, rtl %b, mapped %b\",",
        "                   vector, rtl_out, mapped_out);",
        "      end",
        "    end",
        "    $display(\"mapping: vectors %0d illegal %0d unknown %0d mismatches %0d\",",
        "             count, illegal, unknown, mismatches);",
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])


def compile_error(log):
    for line in log.splitlines():
        if re.search(r"error|syntax|unknown module|not found", line, re.I):
            return line.strip()
    return None


def simulate(design, netlist, library, folder):
    """Drive every input vector into the RTL and the mapped netlist in Icarus Verilog."""
    design = Path(design)
    top = design.stem
    design = checked_file(design, top, library, "design")
    netlist = checked_file(netlist, top, library, "netlist")
    model = checked_file(trinv.project_root() / STAGE_MODEL, top, library, "stage model")
    kit = [checked_file(path, top, library, "kit model") for path in kit_verilog()]
    iverilog = require_tool("iverilog", top, library)
    vvp = require_tool("vvp", top, library)
    version = tool_version(iverilog, top, library)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    mapped, inputs, outputs = netlist_ports(netlist, top, library)
    count = sum(width for _, width in inputs)
    if count > MAX_INPUTS:
        raise MappingError(top, library, "testbench",
                           f"{count} input bits, more than the {MAX_INPUTS} that every "
                           f"vector can be simulated for")
    (folder / "testbench.v").write_text(testbench(top, mapped, inputs, outputs))

    # compile
    image = folder / "testbench.vvp"
    image.unlink(missing_ok=True)
    sources = [folder / "testbench.v", design, netlist, model, *kit]
    run = run_tool([iverilog, "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "mapping_testbench",
                    "-o", str(image), *map(str, sources)], folder, "iverilog.log", top, library,
                   "iverilog")
    if run.returncode != 0 or not image.is_file():
        detail = compile_error(run.stdout + run.stderr) or f"exit code {run.returncode}"
        raise MappingError(top, library, "iverilog", f"the testbench did not compile: {detail}")

    # run
    run = run_tool([vvp, "-n", str(image)], folder, "vvp.log", top, library, "vvp")
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise MappingError(top, library, "vvp",
                           f"the simulation stopped with exit code {run.returncode}")
    results = [RESULT.match(line.strip()) for line in output.splitlines()]
    results = [match for match in results if match]
    if len(results) != 1:
        raise MappingError(top, library, "vvp",
                           f"the simulation printed {len(results)} result lines, one expected "
                           f"(see {shown(folder / 'vvp.log')})")
    vectors, illegal, unknown, mismatches = map(int, results[0].groups())

    # comparison
    if vectors != 2 ** count:
        raise MappingError(top, library, "comparison",
                           f"{vectors} vectors simulated of {2 ** count}")
    if mismatches:
        first = [FIRST.match(line.strip()) for line in output.splitlines()]
        first = next((match.group(1) for match in first if match), "not printed")
        raise MappingError(top, library, "comparison",
                           f"{mismatches} mismatches in {vectors} vectors, first {first}")
    if unknown:
        raise MappingError(top, library, "comparison",
                           f"{unknown} legal vectors of {vectors} give an unknown output")
    return Simulation(vectors=vectors, illegal=illegal, mismatches=mismatches,
                      iverilog=version)


def check_design(design, kit, stage=None, folder=None):
    mapping = map_design(design, kit, stage, folder)
    simulation = simulate(design, mapping.netlist, mapping.library, mapping.folder)
    return Check(mapping=mapping, simulation=simulation)


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def run_check(kit, stages, folder=None):
    """The adder on the kit library, then the stage design on every stage library."""
    designs = trinv.project_root() / DESIGNS
    stages = list(stages)
    if not stages:
        raise MappingError(STAGE_DESIGN, shown(kit), "files",
                           "no stage library was given, so the stage design can't be mapped")
    checks = [check_design(designs / f"{KIT_DESIGN}.v", kit, folder=folder)]
    for stage in stages:
        checks.append(check_design(designs / f"{STAGE_DESIGN}.v", kit, stage, folder))
    return checks


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def mapping_report(checks, corner, revision):
    kit = checks[0].mapping.libraries[0]
    yosys = sorted({check.mapping.yosys for check in checks})
    iverilog = sorted({check.simulation.iverilog for check in checks})
    lines = [
        f"# Mapping check, {corner}",
        "",
        "## 1 Method",
        "",
        f"Every design of {DESIGNS} is mapped by Yosys onto the kit library {kit} with the "
        f"ABC script altoloop/yosys/map.abc ({', '.join(abc_commands())}). The mapped "
        "netlist is then "
        "simulated in Icarus Verilog beside the design for every input vector, the kit cells "
        f"with their functional models (`-DFUNCTIONAL`) and the stage with {STAGE_MODEL}. "
        "The stage design is mapped once for each stage library, which is read with "
        "`read_liberty -lib` beside the kit library and is never given to ABC.",
        "",
        "In every legal vector each output bit must be known and must match. A vector with "
        "C1 and C2 both low is not a legal configuration of the stage, whose model gives x "
        "there while A is low. In those vectors the netlist may give any value where the "
        "design gives x, and every known bit must still match.",
        "",
        f"This report was written at revision {revision} with the tools below.",
        "",
        "| Tool | Version |",
        "|---|---|",
        f"| Yosys | {', '.join(yosys)} |",
        f"| Icarus Verilog | {', '.join(iverilog)} |",
        "",
        "## 2 Results",
        "",
        "The results of each design and library are given below.",
        "",
        "| Design | Library | Cells | Vectors | Illegal vectors | Mismatches |",
        "|---|---|---:|---:|---:|---:|",
    ]
    for check in checks:
        mapping, simulation = check.mapping, check.simulation
        lines.append(f"| {mapping.design} | {mapping.libraries[-1]} | "
                     f"{sum(mapping.cells.values())} | {simulation.vectors} | "
                     f"{simulation.illegal} | {simulation.mismatches} |")

    names = sorted({name for check in checks for name in check.mapping.cells})
    runs = [f"{check.mapping.design}, {Path(check.mapping.libraries[-1]).stem}"
            for check in checks]
    lines += [
        "",
        "## 3 Cells used",
        "",
        "The count of each cell in each mapped netlist is given below, by design and library.",
        "",
        "| Cell | " + " | ".join(runs) + " |",
        "|---|" + "---:|" * len(runs),
    ]
    for name in names:
        counts = [str(check.mapping.cells.get(name, 0)) for check in checks]
        lines.append(f"| {name} | " + " | ".join(counts) + " |")
    return "\n".join(lines) + "\n"


def write_report(checks, path, corner, revision):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(mapping_report(checks, corner, revision))
    return path


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def parser(add_help=True):
    parse = argparse.ArgumentParser(prog="alto-loop map", add_help=add_help,
                                    description="Yosys mapping check by simulation")
    parse.add_argument("--corner", default=CORNER)
    parse.add_argument("--kit", help="kit library (default liberty/CORNER/alto_loop.lib)")
    parse.add_argument("--stages", nargs="+", metavar="LIB",
                       help="stage libraries (default the five bias corners of CORNER)")
    parse.add_argument("--folder", help="run folders (default build/mapping)")
    parse.add_argument("--report", help="report (default reports/mapping_CORNER.md)")
    return parse


def main(argv=None):
    return run(parser().parse_args(argv))


def run(args):
    try:
        kit = Path(args.kit) if args.kit else kit_library(args.corner)
        stages = [Path(path) for path in args.stages] if args.stages \
            else stage_libraries(args.corner)
        revision = report.git_revision()
        checks = run_check(kit, stages, args.folder)
        out = Path(args.report) if args.report \
            else trinv.project_root() / "reports" / f"mapping_{args.corner}.md"
        write_report(checks, out, args.corner, revision)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"alto-loop map: {error}", file=sys.stderr)
        return 1

    for check in checks:
        mapping, simulation = check.mapping, check.simulation
        used = ", ".join(f"{number} {name}" for name, number in mapping.cells.items())
        print(f"{mapping.design} on {mapping.library}: {used}; {simulation.vectors} vectors, "
              f"{simulation.mismatches} mismatches")
    print(f"{shown(out)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
