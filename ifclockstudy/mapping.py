import hashlib
import itertools
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, runner
from .checks import libparse

SYNTH = runner.ROOT / "synth"
YOSYS_SCRIPT = SYNTH / "map.tcl"
STA_SCRIPT = runner.ROOT / "sta" / "read_mapped.tcl"
DESIGNS = {"counter": SYNTH / "counter.v", "register_bank": SYNTH / "register_bank.v"}
CLOCKED = SYNTH / "register_bank.v"
COMPANION = {"ulv": "ulv_sdff.lib", "kitref": "kitref_dfxtp_1.lib"}
KIT = "sky130_fd_sc_hd"
KIT_FALLBACK_CORNER = "tt_025C_1v80"
TIMEOUT = 600

# ABC prints this note whenever it is handed logic without flip-flops, which every network here is, so the
# note alone does not fail a run.
ABC_NOTES = ("The network is combinational",)

UNMAPPED_FLOP = re.compile(r"\$_?(?:[a-z]*dff|[a-z]*dlatch|sr\b|sr_|ff\b|ff_)", re.I)


class MappingError(ValueError):
    pass


# LIBERTY FUNCTIONS

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|([!'&*|+^()])|(\S))")


def function_tokens(text):
    found = []
    for name, constant, operator, other in FUNCTION_TOKEN.findall(text):
        if other:
            raise MappingError(f"cannot read {other!r} in function {text!r}")
        found.append(("name", name) if name else ("constant", int(constant)) if constant else ("op", operator))
    return found


def function_value(text, values):
    """Value of a Liberty function for the pin values given, each 0 or 1."""
    items = function_tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def either():
        value = exclusive()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == ("op", "^"):
            take()
            value ^= both()
        return value

    def both():
        value = negated()
        while True:
            kind, token = peek()
            if (kind, token) in (("op", "&"), ("op", "*")):
                take()
            elif not (kind in ("name", "constant") or token in ("!", "(")):
                return value
            value &= negated()

    def negated():
        if peek() == ("op", "!"):
            take()
            return 1 - negated()
        value = single()
        while peek() == ("op", "'"):
            take()
            value = 1 - value
        return value

    def single():
        kind, token = peek()
        if kind == "end":
            raise MappingError(f"function {text!r} ends early")
        take()
        if kind == "name":
            if token not in values:
                raise MappingError(f"function {text!r} names {token}, which is no input pin")
            return values[token]
        if kind == "constant":
            return token
        if token == "(":
            value = either()
            if peek() != ("op", ")"):
                raise MappingError(f"unbalanced parentheses in function {text!r}")
            take()
            return value
        raise MappingError(f"cannot read function {text!r}")

    value = either()
    if position != len(items):
        raise MappingError(f"cannot read function {text!r}")
    return value


def rows(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


# CELLS OF A LIBRARY

@dataclass
class Flop:
    cell: str
    clock: str
    data: str
    output: str
    area: float
    scan_in: str = ""
    scan_enable: str = ""
    scan_enable_off: int = 0

    @property
    def route(self):
        return "techmap" if self.scan_in else "dfflibmap"

    def defines(self):
        return [f"SCAN_CELL={self.cell}", f"CLOCK_PIN={self.clock}", f"DATA_PIN={self.data}",
                f"SCAN_IN_PIN={self.scan_in}", f"SCAN_ENABLE_PIN={self.scan_enable}",
                f"SCAN_ENABLE_OFF=1'b{self.scan_enable_off}", f"OUTPUT_PIN={self.output}"]


@dataclass
class Buffer:
    cell: str
    input: str
    output: str


@dataclass
class Library:
    path: Path
    name: str
    cells: list
    flops: list = field(default_factory=list)
    buffers: list = field(default_factory=list)
    sequential: set = field(default_factory=set)
    multi_output: set = field(default_factory=set)
    refused: list = field(default_factory=list)

    @property
    def family(self):
        return self.path.stem.split("_")[0]

    def flop(self):
        """The flip-flop the flow maps onto: the smallest in area where the library holds several."""
        return min(self.flops, key=lambda f: (f.area, f.cell)) if self.flops else None


def pins(cell, direction):
    return [pin.args[0] for pin in cell.find("pin") if pin.attributes.get("direction") == direction]


def as_flop(cell):
    """The cell as a rising-edge flip-flop that the flow can tie off, or the reason it is none."""
    name = cell.args[0]
    state = cell.find("ff")[0]
    for key in ("clear", "preset"):
        if key in state.attributes:
            return None, f"{name} has an asynchronous {key}"
    clock = state.attributes.get("clocked_on", "").strip()
    inputs = pins(cell, "input")
    if clock not in inputs:
        return None, f"{name} is clocked on {clock!r}, which is no rising edge of an input pin"
    outputs = [pin.args[0] for pin in cell.find("pin") if pin.attributes.get("direction") == "output"
               and pin.attributes.get("function", "").strip() == state.args[0]]
    if not outputs:
        return None, f"{name} has no output pin whose function is {state.args[0]}"
    others = [pin for pin in inputs if pin != clock]
    next_state = state.attributes.get("next_state", "")
    area = float(cell.attributes.get("area", 0))

    if len(others) == 1:
        data = others[0]
        if all(function_value(next_state, row) == row[data] for row in rows(others)):
            return Flop(name, clock, data, outputs[0], area), None
    if len(others) == 3:
        # A multiplexer reads the same with data and scan input swapped and the enable inverted, so the
        # roles the Liberty gives its pins choose between the two readings.
        declared = scan_roles(cell)
        readings = []
        for enable, off in itertools.product(others, (0, 1)):
            for data, scan_in in itertools.permutations([pin for pin in others if pin != enable]):
                if all(function_value(next_state, row) == row[data if row[enable] == off else scan_in]
                       for row in rows(others)):
                    roles = {data: "data", scan_in: "scan_in", enable: "scan_enable"}
                    if all(roles[pin] == role for pin, role in declared.items() if pin in roles):
                        readings.append(Flop(name, clock, data, outputs[0], area, scan_in, enable, off))
        if len(readings) == 1:
            return readings[0], None
        if len(readings) > 1:
            return None, f"{name} gives no nextstate_type to tell its data pin from its scan input"
    return None, f"{name} has next_state {next_state!r} on inputs {', '.join(others)}, which is neither one " \
                 "data pin nor a data pin and a scan input under one scan enable"


def scan_roles(cell):
    """Role of each input pin as the Liberty declares it, by nextstate_type or by the test cell's signal_type."""
    roles = {}
    for test in cell.find("test_cell"):
        for pin in test.find("pin"):
            kind = pin.attributes.get("signal_type", "")
            if kind in ("test_scan_in", "test_scan_enable"):
                roles[pin.args[0]] = kind.removeprefix("test_")
    for pin in cell.find("pin"):
        if pin.attributes.get("nextstate_type") in ("data", "scan_in", "scan_enable"):
            roles[pin.args[0]] = pin.attributes["nextstate_type"]
    return roles


def as_buffer(cell):
    inputs = pins(cell, "input")
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or "function" not in outputs[0].attributes:
        return None
    try:
        follows = all(function_value(outputs[0].attributes["function"], row) == row[inputs[0]] for row in rows(inputs))
    except MappingError:
        follows = False
    return Buffer(cell.args[0], inputs[0], outputs[0].args[0]) if follows else None


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{runner.shown(path)} is missing")
    try:
        group = libparse.parse(path.read_text())
    except (libparse.LibertyError, UnicodeDecodeError) as error:
        raise MappingError(f"{runner.shown(path)}: {error}") from None
    library = Library(path, group.args[0] if group.args else path.stem, [])
    for cell in group.find("cell"):
        name = cell.args[0]
        library.cells.append(name)
        if len(pins(cell, "output")) > 1:
            library.multi_output.add(name)
        if any(cell.find(kind) for kind in ("ff", "latch", "ff_bank", "latch_bank", "statetable")):
            library.sequential.add(name)
        if cell.find("ff"):
            try:
                flop, reason = as_flop(cell)
            except MappingError as error:
                flop, reason = None, f"{name}: {error}"
            if flop:
                library.flops.append(flop)
            else:
                library.refused.append(reason)
        elif name not in library.sequential:
            buffer = as_buffer(cell)
            if buffer:
                library.buffers.append(buffer)
    return library


_kit = {}


def kit_library(path):
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _kit:
        _kit[key] = read_library(path)
    return _kit[key]


# KIT LOGIC

CELL_GROUP = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]|\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.S)


def without_cells(text, names):
    """The Liberty text with the top-level cell groups of the names given cut out."""
    depth = 0
    start = None
    cuts = []
    for match in CELL_GROUP.finditer(text):
        token = match.group(0)
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if start is not None and depth == 1:
                cuts.append((start, match.end()))
                start = None
        elif match.group(1) and depth == 1 and start is None and match.group(1) in names:
            start = match.start()
    if depth != 0 or start is not None:
        raise MappingError("kit Liberty ends inside a group")
    kept = []
    position = 0
    for begin, end in cuts:
        kept.append(text[position:begin])
        position = end
    kept.append(text[position:])
    return "".join(kept), len(cuts)


def kit_lists():
    folder = corners.pdk_root() / "sky130A" / "libs.tech" / "openlane" / KIT
    names = set()
    for list_name in ("no_synth.cells", "drc_exclude.cells"):
        path = folder / list_name
        if not path.is_file():
            raise MappingError(f"{path} is missing: set PDK_ROOT to the folder that holds sky130A "
                               f"(now {corners.pdk_root()})")
        names.update(line.split()[0] for line in path.read_text().splitlines() if line.strip())
    return names


@dataclass
class Logic:
    path: Path
    corner: str
    library: Library
    note: str


def logic_library(corner, defined, build):
    """The kit's Liberty of the corner, or of tt_025C_1v80 where the kit ships none, less the cells that
    synthesis must not use and those that the libraries of the run define themselves."""
    folder = corners.pdk_root() / "sky130A" / "libs.ref" / KIT / "lib"
    kit_corner = corner
    source = folder / f"{KIT}__{corner}.lib"
    note = ""
    if not source.is_file():
        kit_corner = KIT_FALLBACK_CORNER
        source = folder / f"{KIT}__{kit_corner}.lib"
        note = f" (the kit ships no {corner} Liberty)"
    if not source.is_file():
        raise MappingError(f"{source} is missing: set PDK_ROOT to the folder that holds sky130A "
                           f"(now {corners.pdk_root()})")
    kit = kit_library(source)

    # Cut, not -dont_use: OpenSTA must read the same cells, and two cells of one name in two libraries
    # make it warn on every difference between them.
    removed = (kit_lists() | kit.multi_output | set(defined)) & set(kit.cells)
    key = hashlib.sha256((runner.digest(source) + " ".join(sorted(removed))).encode()).hexdigest()[:12]
    path = build / "mapping" / "logic" / f"{source.stem}.{key}.lib"
    if not path.is_file():
        text, cut = without_cells(source.read_text(), removed)
        if cut != len(removed):
            raise MappingError(f"{source}: cut {cut} of the {len(removed)} cells it should lose")
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + f".{os.getpid()}.partial")
        partial.write_text(f"/* {source.name} without {', '.join(sorted(removed))} */\n" + text)
        os.replace(partial, path)
    kept = Library(path, kit.name, [c for c in kit.cells if c not in removed],
                  sequential=kit.sequential - removed)
    return Logic(path, kit_corner, kept, note)


# RUNS

@dataclass
class Result:
    label: str
    passed: bool = False
    faults: list = field(default_factory=list)
    summary: str = ""
    netlist: Path = None

    def line(self, shown=4):
        if self.passed:
            return f"{self.label}: pass, {self.summary}"
        more = len(self.faults) - shown
        return f"{self.label}: FAIL, " + "; ".join(self.faults[:shown]) + (f"; and {more} more" if more > 0 else "")


@dataclass
class Run:
    label: str
    corner: str
    tested: Library
    flops: Library
    design: Path
    logic: Logic
    folder: Path
    stem: str
    buffer: Buffer = None

    def setup(self):
        flop = self.flops.flop()
        libraries = [self.flops.path] + ([self.tested.path] if self.buffer else [])
        values = dict(design=self.design, top=self.design.stem, logic_liberty=self.logic.path,
                      flop_liberty=self.flops.path, flop_cell=flop.cell, flop_clock=flop.clock,
                      flop_route=flop.route, clock_buffer=self.buffer.cell if self.buffer else "",
                      buffer_input=self.buffer.input if self.buffer else "",
                      buffer_output=self.buffer.output if self.buffer else "",
                      netlist=self.output("v"), json=self.output("json"))
        lines = [f"set {name} {braced(value)}" for name, value in values.items()]
        lines.append("set cell_libraries [list " + " ".join(braced(p) for p in libraries) + "]")
        lines.append("set techmap_defines [list " + " ".join(braced(d) for d in flop.defines()) + "]")
        return "\n".join(lines) + "\n"

    def output(self, suffix):
        return self.folder / f"{self.stem}.{suffix}"


def braced(value):
    text = str(value)
    if re.search(r"[{}\\\n]", text):
        raise MappingError(f"{text!r} cannot be passed to Yosys and OpenSTA")
    return "{" + text + "}"


def corner_folders(folders):
    found = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise MappingError(f"{runner.shown(folder)} is no folder of Liberty")
        found += [(folder, corner) for corner in sorted(folder.iterdir()) if corner.is_dir()]
    return found


def plan(folders, designs=None, clocked=None, build=None):
    """A run for each Liberty file under the folders and design, or the result of a file that failed
    before any tool ran, in the order of the files."""
    designs = DESIGNS if designs is None else designs
    clocked = CLOCKED if clocked is None else Path(clocked)
    build = runner.BUILD if build is None else Path(build)
    places = corner_folders(folders)
    items = []
    for folder in dict.fromkeys(Path(f) for f in folders):
        if not any(place == folder and any(path.glob("*.lib")) for place, path in places):
            items.append(Result(str(runner.shown(folder)), faults=["it holds no Liberty file in a corner folder"]))
    names = {}
    for folder, _ in places:
        if folder not in names:
            taken = folder.name in names.values()
            names[folder] = f"{folder.name}_{len(names)}" if taken else folder.name
    logic = {}

    def logic_for(corner, libraries):
        defined = frozenset(cell for library in libraries for cell in library.cells)
        if (corner, defined) not in logic:
            logic[(corner, defined)] = logic_library(corner, defined, build)
        return logic[(corner, defined)]

    def companion(folder, corner, family):
        wanted = COMPANION.get(family)
        if wanted is None:
            raise MappingError(f"no flip-flop library is named for the {family} family")
        for place in [folder] + [other for other, _ in places if other != folder]:
            path = place / corner / wanted
            if path.is_file():
                library = read_library(path)
                if not library.flop():
                    raise MappingError(f"{runner.shown(path)} holds no flip-flop that the flow can map")
                return library
        raise MappingError(f"it needs {wanted} of {corner}, which no Liberty folder given holds")

    for folder, corner_path in places:
        corner = corner_path.name
        out = build / "mapping" / corner / names[folder]
        for path in sorted(corner_path.glob("*.lib")):
            shown = runner.shown(path)
            try:
                corners.parse(corner)
                library = read_library(path)
                if library.flop():
                    for design in map(Path, designs.values()):
                        items.append(Run(f"{shown} {design.stem}", corner, library, library, design,
                                         logic_for(corner, [library]), out, f"{path.stem}.{design.stem}"))
                elif library.buffers:
                    flops = companion(folder, corner, library.family)
                    for buffer in library.buffers:
                        items.append(Run(f"{shown} {clocked.stem} with {buffer.cell}", corner, library, flops,
                                         clocked, logic_for(corner, [library, flops]), out,
                                         f"{path.stem}.{clocked.stem}.{buffer.cell}", buffer))
                elif library.refused:
                    items.append(Result(str(shown), faults=library.refused))
                else:
                    items.append(Result(str(shown), faults=["it holds no flip-flop and no clock buffer"]))
            except ValueError as error:
                items.append(Result(str(shown), faults=[str(error)]))
    return items


def execute(run):
    result = Result(run.label, netlist=run.output("v"))
    tools = {tool: shutil.which(tool) for tool in ("yosys", "sta")}
    missing = [tool for tool, path in tools.items() if path is None]
    if missing:
        result.faults = [f"{tool} is not on PATH" for tool in missing]
        return result
    for path in (run.design, YOSYS_SCRIPT, STA_SCRIPT, SYNTH / "scan_flop_map.v"):
        if not path.is_file():
            result.faults.append(f"{runner.shown(path)} is missing")
    if result.faults:
        return result

    run.folder.mkdir(parents=True, exist_ok=True)
    setup = run.output("setup.tcl")
    setup.write_text(run.setup())
    for suffix in ("v", "json"):
        run.output(suffix).unlink(missing_ok=True)
    environment = dict(os.environ, MAPPING_SETUP=str(setup))

    # YOSYS
    status, text = tool_run([tools["yosys"], "-c", str(YOSYS_SCRIPT)], environment, run.output("yosys.log"))
    result.faults += yosys_faults(text, status)
    if status != 0:
        return result
    try:
        netlist = json.loads(run.output("json").read_text())
    except (OSError, ValueError) as error:
        result.faults.append(f"cannot read the netlist Yosys wrote: {error}")
        return result
    result.faults += unmapped(netlist, run.design.stem)
    if result.faults:
        return result

    # OPENSTA
    status, text = tool_run([tools["sta"], "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], environment,
                            run.output("sta.log"))
    links, faults = read_links(text, status)
    result.faults += faults
    if faults:
        return result

    faults, summary = judge(netlist, run.design.stem, links, run)
    result.faults += faults
    result.summary = summary
    result.passed = not result.faults
    return result


def tool_run(command, environment, log):
    try:
        done = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        text = f"ERROR: {Path(command[0]).name} did not end within {TIMEOUT} s"
        log.write_text(text + "\n")
        return -1, text
    except OSError as error:
        text = f"ERROR: {Path(command[0]).name} did not start: {error}"
        log.write_text(text + "\n")
        return -1, text
    log.write_text(done.stdout)
    return done.returncode, done.stdout


# JUDGEMENT

def yosys_faults(text, status):
    faults = []
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("ERROR:")]
    if status != 0:
        shown = errors[0] if errors else f"exit status {status}, last line {lines[-1] if lines else 'none'!r}"
        faults.append(f"Yosys failed: {shown.removeprefix('ERROR:').strip()}")
    for line in lines:
        if line.startswith("Warning:"):
            faults.append(f"Yosys warning: {line.removeprefix('Warning:').strip()}")
        abc = re.match(r"ABC:\s*(warning|error)\b:?\s*(.*)", line, re.I)
        if abc and not any(note in line for note in ABC_NOTES):
            faults.append(f"ABC {abc.group(1).lower()}: {abc.group(2)}")
    return list(dict.fromkeys(faults))


INSTANCE_LINE = re.compile(r"instance (\S+) (\S+)/([^/\s]+)")
COUNT_LINE = re.compile(r"linked (\d+)")


def read_links(text, status):
    """Library and cell of each instance from the OpenSTA log, with every fault that the log shows."""
    faults = []
    links = {}
    count = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if re.search(r"\b(warning|error)\b", line, re.I):
            faults.append(f"OpenSTA: {line}")
            continue
        instance = INSTANCE_LINE.fullmatch(line)
        total = COUNT_LINE.fullmatch(line)
        if instance and count is None:
            links[instance.group(1)] = (instance.group(2), instance.group(3))
        elif total and count is None:
            count = int(total.group(1))
        else:
            faults.append(f"cannot read line {number} of the OpenSTA log: {line[:80]!r}")
    if status != 0:
        faults.append(f"sta ended with exit status {status}")
    if count is None:
        faults.append("the OpenSTA log ends before its count of linked instances")
    elif count != len(links):
        faults.append(f"the OpenSTA log names {len(links)} of the {count} instances it linked")
    return links, faults


def unmapped(netlist, top):
    """A fault for each cell that Yosys left as one of its own, a flip-flop named as such."""
    module = netlist.get("modules", {}).get(top) if isinstance(netlist, dict) else None
    if module is None:
        return [f"the netlist holds no module {top}"]
    faults = []
    for name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind.startswith("$"):
            what = "flip-flop" if UNMAPPED_FLOP.match(kind) else "cell"
            faults.append(f"{what} {name} ({kind}) left unmapped after the techmap")
    return faults


def judge(netlist, top, links, run):
    """Faults of a mapped netlist against the rules of the gate, and the cells it mapped to."""
    faults = unmapped(netlist, top)
    if faults:
        return faults, ""
    module = netlist["modules"][top]
    cells = module.get("cells", {})
    if set(cells) != set(links):
        faults.append(f"OpenSTA linked {len(links)} instances where the netlist holds {len(cells)}")
        return faults, ""

    # FLIP-FLOPS
    libraries = {run.flops.name: run.flops, run.tested.name: run.tested, run.logic.library.name: run.logic.library}
    flop_cells = {flop.cell: flop for flop in run.flops.flops}
    flops = []
    for name, (library, cell) in sorted(links.items()):
        if library not in libraries:
            faults.append(f"{name} is linked to {library}/{cell}, a library the run did not read")
        elif cell in libraries[library].sequential:
            if library == run.flops.name and cell in flop_cells:
                flops.append(name)
            else:
                faults.append(f"flip-flop {name} is {library}/{cell}, not a cell of {run.flops.path.name}")

    # CLOCK NETS
    drivers = {}
    for name, cell in cells.items():
        for port, bits in cell.get("connections", {}).items():
            if cell.get("port_directions", {}).get(port) == "output":
                for bit in bits:
                    drivers[bit] = name
    inputs = {bit for port in module.get("ports", {}).values() if port.get("direction") == "input"
              for bit in port.get("bits", [])}
    buffers = {buffer.cell: buffer for buffer in run.tested.buffers} if run.buffer else {}

    def clock_path(name):
        bits = cells[name]["connections"].get(flop_cells[links[name][1]].clock, [])
        chain = []
        while len(bits) == 1 and bits[0] not in inputs:
            driver = drivers.get(bits[0])
            if driver is None or driver in chain:
                return chain, f"the clock of {name} reaches no input port"
            library, cell = links[driver]
            if library != run.tested.name or cell not in buffers:
                return chain, (f"the clock of {name} passes {library}/{cell} ({driver}), "
                               f"which is no clock buffer of {run.tested.path.name}")
            chain.append(driver)
            bits = cells[driver]["connections"].get(buffers[cell].input, [])
        if len(bits) != 1:
            return chain, f"the clock of {name} reaches no input port"
        if run.buffer and not chain:
            return chain, f"the clock of {name} passes no clock buffer of {run.tested.path.name}"
        return chain, None

    on_clock = set()
    for name in flops:
        chain, fault = clock_path(name)
        on_clock.update(chain)
        if fault:
            faults.append(fault)

    # OWN CELLS
    counts = {}
    for library, cell in links.values():
        counts[(library, cell)] = counts.get((library, cell), 0) + 1
    own = sorted((cell, n) for (library, cell), n in counts.items() if library == run.tested.name)
    if not own:
        faults.append(f"{run.tested.path.name} maps to no cell of its own")
    if run.buffer and not on_clock:
        faults.append(f"no clock buffer of {run.tested.path.name} stands on the clock")

    logic = sum(n for (library, _), n in counts.items() if library == run.logic.library.name)
    parts = [f"{cell} {n}" for cell, n in own]
    if run.buffer:
        flop_counts = [f"{cell} {n}" for (library, cell), n in sorted(counts.items()) if library == run.flops.name]
        parts = [f"{' '.join(parts)} on the clock of {', '.join(flop_counts)} from {run.flops.path.name}"]
    parts.append(f"{logic} kit logic cells of {run.logic.corner}{run.logic.note}")
    return faults, ", ".join(parts)


# STAGE

def default_folders():
    return [runner.ROOT / "libs"] + ([runner.BUILD / "lib"] if (runner.BUILD / "lib").is_dir() else [])


def gate(folders, designs=None, clocked=None, build=None):
    items = plan(folders, designs, clocked, build)
    runs = [item for item in items if isinstance(item, Run)]
    with ThreadPoolExecutor(max_workers=max(1, min(runner.jobs(), len(runs)))) as pool:
        done = iter(list(pool.map(execute, runs)))
    return [next(done) if isinstance(item, Run) else item for item in items]


def run(folders=None):
    folders = default_folders() if not folders else folders
    print("mapping " + ", ".join(str(runner.shown(f)) for f in folders), flush=True)
    results = gate(folders)
    for result in results:
        print(result.line(), flush=True)
    passed = sum(result.passed for result in results)
    print(f"mapping: {passed} of {len(results)} runs pass", flush=True)
    if not results:
        print("mapping: no Liberty found, so nothing was mapped", flush=True)
    return bool(results) and passed == len(results)
