import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells, corners, measure, runner, study
from .spiceout import RunError

STA = runner.ROOT / "sta"
STA_SCRIPT = STA / "timed_path.tcl"
NETLIST = STA / "timed_path.v"
SPEF = STA / "timed_path.spef"
TOP = "timed_path"
CORNERS = ("tt_025C_1v80", "tt_025C_0v60")
FLOP = "ulv_sdff_1"
ROOT_BUFFER = "ulv_clkbuf_b15_8"
LIBRARIES = ("ulv_sdff.lib", "ulv_clkbuf_b15.lib")
BOUND = 0.10
# Halving the time step may move a simulated figure by at most this share of itself, a tenth of the bound.
STEP_MOVE = BOUND / 10
TIMEOUT = 600

# Clock period of the timed path, about twice its slowest data arrival at each corner. The
# simulation draws the same clock, with one launch edge for rising data and the next for falling data.
PERIOD = {"tt_025C_1v80": 2e-9, "tt_025C_0v60": 1e-6}

ANALYSES = ("max", "min")
CYCLES = ("rise", "fall")
CLOCK_FIGURES = ("launch_clock", "capture_clock")
DATA_FIGURES = ("clock_to_q", "data_arrival")
CHECKS = (("setup", "max"), ("hold", "min"))


class PathError(RunError):
    pass


# NETLIST AND WIRE LOADS

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*$")
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"^\s*(module|input|output|wire|endmodule)\b")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


def read_netlist(path=NETLIST):
    """Instances of the hand-written path netlist, one a line, each pin named."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{runner.shown(path)} is missing")
    instances = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//", 1)[0].strip()
        if not text or DECLARATION.match(text):
            continue
        match = INSTANCE.match(text)
        if not match:
            raise PathError(f"{runner.shown(path)}:{number}: cannot read {text[:60]!r}")
        cell, name, body = match.groups()
        pins = dict(CONNECTION.findall(body))
        if len(pins) != body.count("."):
            raise PathError(f"{runner.shown(path)}:{number}: cannot read the pins of {name}")
        instances.append(Instance(name, cell, pins))
    if not instances:
        raise PathError(f"{runner.shown(path)} holds no instance")
    return instances


SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
SPEF_OHMS = {"OHM": 1.0, "KOHM": 1e3}
# OpenSTA drops the load pins' capacitance from a net whose *CONN pins no *RES joins to its capacitance, and
# then times the net on the wire alone. Every load pin is therefore joined by a link of at most LINK_LIMIT,
# which the deck draws as a plain connection.
LINK_LIMIT = 1.0


def read_spef(path=SPEF):
    """Lumped capacitance of every net, in farads. A net's total must equal the sum of its *CAP lines, and
    *RES links of at most LINK_LIMIT must join each of its pins to its capacitance."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{runner.shown(path)} is missing")
    capacitance = ohms = None
    loads = {}
    net = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        where = f"{runner.shown(path)}:{number}"
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS:
                raise PathError(f"{where}: cannot read the capacitance unit")
            capacitance = number_of(fields[1], where) * SPEF_UNITS[fields[2].upper()]
        elif fields[0] == "*R_UNIT":
            if len(fields) != 3 or fields[2].upper() not in SPEF_OHMS:
                raise PathError(f"{where}: cannot read the resistance unit")
            ohms = number_of(fields[1], where) * SPEF_OHMS[fields[2].upper()]
        elif fields[0] == "*D_NET":
            if net is not None or capacitance is None or ohms is None or len(fields) != 3:
                raise PathError(f"{where}: a net starts before the units or inside another net")
            net = dict(name=fields[1], total=number_of(fields[2], where), summed=0.0, pins=set(), nodes=set(),
                       links=[], section=None)
        elif fields[0] in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise PathError(f"{where}: {fields[0]} outside a net")
            net["section"] = fields[0]
        elif fields[0] == "*END":
            if net is None:
                raise PathError(f"{where}: *END outside a net")
            joined(net, where)
            loads[net["name"]] = net["total"] * capacitance
            net = None
        elif net is not None and net["section"] == "*CONN":
            if len(fields) < 3 or fields[0] not in ("*P", "*I"):
                raise PathError(f"{where}: cannot read the pin {line.strip()!r}")
            net["pins"].add(fields[1])
        elif net is not None and net["section"] == "*CAP":
            if len(fields) != 3:
                raise PathError(f"{where}: a lumped *CAP line holds an index, a node and a value")
            net["summed"] += number_of(fields[2], where)
            net["nodes"].add(fields[1])
        elif net is not None and net["section"] == "*RES":
            if len(fields) != 4:
                raise PathError(f"{where}: a *RES line holds an index, two nodes and a value")
            if number_of(fields[3], where) * ohms > LINK_LIMIT:
                raise PathError(f"{where}: the timed path takes lumped capacitance, and {fields[3]} is more "
                                f"than a {LINK_LIMIT:g} ohm link")
            net["links"].append((fields[1], fields[2]))
        elif net is not None:
            raise PathError(f"{where}: cannot read {line.strip()[:60]!r}")
    if net is not None:
        raise PathError(f"{runner.shown(path)}: net {net['name']} has no *END")
    if not loads:
        raise PathError(f"{runner.shown(path)} holds no net")
    return loads


def joined(net, where):
    """Faults a net whose total is not its *CAP sum or whose pins the *RES links leave apart."""
    if not math.isclose(net["summed"], net["total"], rel_tol=1e-9, abs_tol=1e-12):
        raise PathError(f"{where}: net {net['name']} totals {net['total']} but its *CAP lines sum to "
                        f"{net['summed']}")
    group = {node: node for node in net["pins"] | net["nodes"] | {n for link in net["links"] for n in link}}

    def root(node):
        while group[node] != node:
            node = group[node]
        return node

    for first, second in net["links"]:
        group[root(first)] = root(second)
    if len({root(node) for node in group}) > 1:
        raise PathError(f"{where}: the *RES links of net {net['name']} leave its pins apart, and OpenSTA would "
                        "time it without their capacitance")


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise PathError(f"{where}: {text!r} is no capacitance")
    return value


def nets(instances):
    return {net for instance in instances for net in instance.pins.values() if net and not net.startswith("1'b")}


SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
TIES = {"1'b0": "0", "1'b1": "vpwr"}


def deck_instances(instances):
    """Each instance with its nodes in the order of its subcircuit's ports."""
    rows = []
    for instance in instances:
        cell = cells.get(instance.cell)
        nodes = []
        for port in cell.ports():
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
                continue
            net = instance.pins.get(port)
            if net is None:
                raise PathError(f"{runner.shown(NETLIST)}: {instance.name} leaves {port} unconnected")
            nodes.append(TIES.get(net, net))
        extra = set(instance.pins) - set(cell.ports())
        if extra:
            raise PathError(f"{runner.shown(NETLIST)}: {instance.name} names pins {sorted(extra)} that "
                            f"{instance.cell} lacks")
        rows.append(dict(name=instance.name, cell=instance.cell, nodes=nodes))
    return rows


# LIBERTY

def library_paths(corner, liberty=None):
    folder = Path(liberty or runner.ROOT / "libs") / corner
    paths = [folder / name for name in LIBRARIES]
    for path in paths:
        if not path.is_file():
            raise PathError(f"{runner.shown(path)} is missing")
    return paths


def clock_transition(buffer_library):
    """The geometric middle of the root buffer's input slew index, in seconds, which is the middle entry of the
    library's seven-point index. A drive-8 table may hold slew rows that the library's index lacks, so its own
    middle entry can lie elsewhere."""
    tables = study.read_liberty(buffer_library)
    for key, table in tables.items():
        if key[0] == ROOT_BUFFER and key[3] == "combinational" and key[4] == "cell_rise":
            index = table["index_1"]
            middle = measure.geometric(index[0], index[-1], measure.SLEW_POINTS)[measure.SLEW_POINTS // 2]
            return measure.rounded(middle) * 1e-9
    raise PathError(f"{runner.shown(buffer_library)} has no cell_rise table of {ROOT_BUFFER}")


def expected_checks(flop_library):
    """The setup and hold edges of D that the Liberty holds with SI and SE low."""
    found = set()
    for key in study.read_liberty(flop_library):
        cell, pin, related, kind, table = key[:5]
        when = key[5] if len(key) > 5 else ""
        if (cell, pin, related) != (FLOP, "D", "CLK") or when not in ("", "!SI&!SE"):
            continue
        for check, _ in CHECKS:
            if kind == f"{check}_rising" and table in ("rise_constraint", "fall_constraint"):
                found.add((check, table.split("_")[0]))
    return found


# OPENSTA

def sta_names():
    names = []
    for analysis in ANALYSES:
        names += [f"{analysis}_{figure}" for figure in CLOCK_FIGURES]
        names += [f"{analysis}_{cycle}_{figure}" for cycle in CYCLES for figure in DATA_FIGURES]
    names += [f"{check}_{cycle}_{kind}" for check, _ in CHECKS for cycle in CYCLES for kind in ("slack", "library")]
    return names


STA_LINE = re.compile(r"([a-z_]+) (\S+)")
COUNT_LINE = re.compile(r"figures (\d+)")
FAULT = re.compile(r"\b(warning|error)\b", re.I)


def read_sta(text, status):
    """Figures of the OpenSTA log, in seconds, or None where OpenSTA found no check. Any line that is not a
    figure, any warning or error, a missing, repeated or unreadable figure and a wrong count fail."""
    expected = sta_names()
    optional = {name for name in expected if name.endswith(("_slack", "_library"))}
    figures = {}
    count = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if FAULT.search(line):
            raise PathError(f"OpenSTA log line {number}: {line}")
        if count is not None:
            raise PathError(f"OpenSTA log line {number} follows the count: {line[:80]!r}")
        total = COUNT_LINE.fullmatch(line)
        if total:
            count = int(total.group(1))
            continue
        match = STA_LINE.fullmatch(line)
        if not match or match.group(1) not in expected:
            raise PathError(f"cannot read line {number} of the OpenSTA log: {line[:80]!r}")
        name, value = match.groups()
        if name in figures:
            raise PathError(f"OpenSTA log line {number}: {name} printed twice")
        if value == "none" and name in optional:
            figures[name] = None
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise PathError(f"OpenSTA log line {number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise PathError(f"OpenSTA log line {number}: {name} is not finite")
    if status != 0:
        raise PathError(f"sta ended with exit status {status}")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise PathError(f"the OpenSTA log lacks {', '.join(missing)}")
    if count != len(expected):
        raise PathError("the OpenSTA log ends before its count of figures" if count is None else
                        f"the OpenSTA log counts {count} figures where {len(expected)} are expected")
    return figures


def sta_path():
    path = shutil.which("sta")
    if path is None:
        raise PathError("sta is not on PATH: install OpenSTA 3.1, which times the path")
    return path


def braced(value):
    return "{" + str(value) + "}"


def run_sta(corner, folder, liberty=None):
    """Times the path in OpenSTA with the corner's Liberty, writes and reads back its SDF, and returns the
    figures with the seconds it took."""
    tool = sta_path()
    for path in (STA_SCRIPT, NETLIST, SPEF):
        if not path.is_file():
            raise PathError(f"{runner.shown(path)} is missing")
    libraries = library_paths(corner, liberty)
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / f"{TOP}.sdf"
    sdf.unlink(missing_ok=True)
    setup = folder / "setup.tcl"
    setup.write_text("\n".join([
        f"set libraries [list {' '.join(braced(p) for p in libraries)}]",
        f"set netlist {braced(NETLIST)}",
        f"set spef {braced(SPEF)}",
        f"set sdf {braced(sdf)}",
        f"set period {PERIOD[corner] * 1e9:.9g}",
        f"set clock_transition {clock_transition(libraries[1]) * 1e9:.9g}", ""]))
    log = folder / "sta.log"
    start = time.monotonic()
    try:
        done = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                              env=dict(os.environ, TIMED_PATH_SETUP=str(setup)), stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True, errors="replace",
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta did not end within {TIMEOUT} s at {corner}") from None
    except OSError as error:
        raise PathError(f"sta did not start: {error}") from None
    seconds = time.monotonic() - start
    log.write_text(done.stdout)
    try:
        figures = read_sta(done.stdout, done.returncode)
    except PathError as error:
        raise PathError(f"{corner}: {error} (log {log})") from None
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise PathError(f"{corner}: OpenSTA wrote no SDF to {sdf}")
    return figures, seconds


# NGSPICE

def edges(first, period, transition, vdd, count):
    """Points of a clock of `count` periods whose rising edges fall at first + k * period."""
    half = transition / 1.2
    points = [(0.0, 0.0)]
    for k in range(count):
        rise = first + k * period
        fall = rise + period / 2
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return points


def deck_run(corner_name, tmax, liberty=None):
    """The path at the corner's delay step and again at half of it, in one session."""
    corner = corners.parse(corner_name)
    vdd = corner.vdd
    instances = read_netlist()
    loads = read_spef()
    unknown = sorted(set(loads) - nets(instances))
    if unknown:
        raise PathError(f"{runner.shown(SPEF)} names nets {unknown} that {runner.shown(NETLIST)} lacks")
    period = PERIOD[corner_name]
    transition = clock_transition(library_paths(corner_name, liberty)[1])
    first = transition
    # D falls as the clock port falls, once the launching flip-flop has switched and long before the next edge
    # needs it, so neither its hold nor its setup moves the figures.
    data_fall = first + period / 2
    flop = cells.get(FLOP)
    storage = {}
    for instance, (master, slave) in (("launch", (1, 0)), ("capture", (0, 0))):
        for node, level in flop.storage_levels(master, slave, vdd).items():
            storage[f"x{instance}.{node}"] = level
    used = sorted({i.cell for i in instances})
    context = dict(title=f"timed path {corner_name}", cell=TOP,
                   netlist=str(NETLIST), netlists=[str(cells.get(c).path) for c in used],
                   instances=deck_instances(instances), loads=sorted(loads.items()),
                   clock=edges(first, period, transition, vdd, 2),
                   data=[(0.0, vdd), (data_fall - transition / 1.2, vdd), (data_fall + transition / 1.2, 0.0)],
                   storage=sorted(storage.items()), steps=[tmax, tmax / 2], tstop=first + 2 * period,
                   before=first + period - transition / 1.2, after=first + 2 * period - transition)
    expect = [f"{name}_{k}" for k in range(2) for name in SPICE_NAMES]
    return runner.Run("paths", TOP, corner_name, "path", "timed_path.sp.j2", context, expect)


SPICE_NAMES = ["unsettled"] + [f"{cycle}_{figure}" for cycle in CYCLES for figure in CLOCK_FIGURES + DATA_FIGURES]


def simulated(figures, source, k=0):
    """The figures of the k-th step of the deck, which the launched data must have settled in."""
    if figures[f"unsettled_{k}"] != 0:
        raise PathError(f"{source}: the launched data did not settle within a clock period")
    return {name: figures[f"{name}_{k}"] for name in SPICE_NAMES if name != "unsettled"}


def step_moves(coarse, fine):
    """Share of itself by which each figure moves when the step is halved."""
    return {name: abs(coarse[name] - fine[name]) / abs(fine[name]) for name in fine}


# COMPARISON

@dataclass
class Row:
    corner: str
    figure: str
    sta: float
    spice: float

    @property
    def error(self):
        return (self.sta - self.spice) / abs(self.spice)

    @property
    def passed(self):
        return abs(self.error) <= BOUND


def compare(corner, sta, spice):
    """One row per OpenSTA figure and simulated cycle. The launch and capture clock arrivals stand against
    both simulated clock edges, and CLK-to-Q and data arrival against the cycle of the same data edge."""
    rows = []
    for analysis in ANALYSES:
        for figure in CLOCK_FIGURES:
            for cycle in CYCLES:
                rows.append(Row(corner, f"{analysis} {figure} ({cycle} data)", sta[f"{analysis}_{figure}"],
                                spice[f"{cycle}_{figure}"]))
        for cycle in CYCLES:
            for figure in DATA_FIGURES:
                rows.append(Row(corner, f"{analysis} {cycle} {figure}", sta[f"{analysis}_{cycle}_{figure}"],
                                spice[f"{cycle}_{figure}"]))
    return rows


def worst(rows):
    """The row with the largest error, either side of the simulated value."""
    if not rows:
        raise PathError("nothing to compare")
    return max(rows, key=lambda row: abs(row.error))


def slacks(corner, sta, spice, expected):
    """OpenSTA's setup and hold slack beside the same check on the simulated arrivals, with OpenSTA's library
    time. They are figures, not judged. A check that the Liberty holds but OpenSTA does not report, or the
    reverse, fails."""
    period = PERIOD[corner]
    rows = []
    for check, _ in CHECKS:
        for cycle in CYCLES:
            slack, library = sta[f"{check}_{cycle}_slack"], sta[f"{check}_{cycle}_library"]
            held = (check, cycle) in expected
            if (slack is None) != (library is None):
                raise PathError(f"{corner}: OpenSTA gives {check} {cycle} a slack or a library time, not both")
            if held and slack is None:
                raise PathError(f"{corner}: the Liberty holds a {check} check on {cycle} D that OpenSTA does "
                                "not report")
            if not held and slack is not None:
                raise PathError(f"{corner}: OpenSTA reports a {check} check on {cycle} D that the Liberty lacks")
            if slack is None:
                rows.append(dict(check=check, cycle=cycle, sta=None, spice=None, library=None))
                continue
            capture = spice[f"{cycle}_capture_clock"]
            arrival = spice[f"{cycle}_data_arrival"]
            if check == "setup":
                spice_slack = period + capture - library - arrival
            else:
                spice_slack = arrival - capture - library
            rows.append(dict(check=check, cycle=cycle, sta=slack, spice=spice_slack, library=library))
    return rows


# STAGE

def judge(corner_names, liberty=None):
    """OpenSTA's figures against one deck per corner, with the deck's figures at half the step."""
    found = []
    for corner in corner_names:
        folder = runner.BUILD / "paths" / corner
        sta, sta_seconds = run_sta(corner, folder, liberty)
        expected = expected_checks(library_paths(corner, liberty)[0])
        tmax = study.steps(corner)["delay"]
        found.append(dict(corner=corner, sta=sta, sta_seconds=sta_seconds, expected=expected, tmax=tmax,
                          run=deck_run(corner, tmax, liberty)))
    decks = runner.run_all([item["run"] for item in found])
    results = []
    for item, figures in zip(found, decks):
        corner = item["corner"]
        spice, finer = (simulated(figures, str(item["run"].folder), k) for k in range(2))
        results.append(dict(corner=corner, rows=compare(corner, item["sta"], spice), tmax=item["tmax"],
                            slacks=slacks(corner, item["sta"], spice, item["expected"]),
                            moves=step_moves(spice, finer), sta_seconds=item["sta_seconds"]))
    return results


def picoseconds(value, corner):
    return f"{value * 1e12:,.1f} ps" if corners.parse(corner).vdd > 1 else f"{value * 1e9:,.2f} ns"


def absent(result):
    return ", ".join(f"{row['check']} {row['cycle']}" for row in result["slacks"] if row["sta"] is None)


def report(results, provenance, seconds, path):
    lines = ["# Timed paths", "",
             "We time one path in OpenSTA with our Liberty and simulate the same path at transistor level in "
             "ngspice. The path is a clock tree of ulv_clkbuf_b15_8 into two ulv_sdff_1, with three levels to "
             "the launching flip-flop and two to the capturing one, and four ulv_clkbuf_b15_1 between Q and D "
             f"(sta/{NETLIST.name}). Every net carries the lumped capacitance of sta/{SPEF.name} in both tools.",
             "",
             f"Run `{provenance['command']}` at commit {provenance['commit']}, seed {provenance['seed']}.", "",
             "## Design", "",
             "| nets | capacitance (fF) |", "|---|---|"]
    groups = {}
    for net, farads in sorted(read_spef().items()):
        groups.setdefault(round(farads * 1e15, 6), []).append(net)
    lines += [f"| {', '.join(nets)} | {value:g} |" for value, nets in sorted(groups.items(), reverse=True)]
    lines += ["", "A clock net's 15 fF is 5 fF of wire and 10 fF for the side branches that it also drives. "
             "Each load pin is joined to its net by a 1 milliohm link in the SPEF, since OpenSTA times a net whose "
             "pins no resistance joins on its wire capacitance alone, and ngspice joins them directly.", "",
             "The clock port ramps straight across the 20 to 80% thresholds with the middle entry of the library's "
             "slew index. SI and SE are tied low. The launching flip-flop holds 0 and D is high at the first edge, "
             "which launches rising data. D falls with the clock port half a period later, and the next edge "
             "launches falling data.", "",
             "## Measurement", "",
             "| figure | OpenSTA | ngspice |", "|---|---|---|",
             "| launch clock | arrival at launch/CLK | 50% at launch/CLK less 50% at the clock port |",
             "| CLK-to-Q | arrival at launch/Q less the launch clock | 50% at launch/Q less 50% at launch/CLK |",
             "| data arrival | arrival at capture/D | 50% at capture/D less 50% at the clock port |",
             "| capture clock | arrival at capture/CLK without the period | 50% at capture/CLK less 50% at "
             "the clock port |", "",
             "OpenSTA reads the SPEF, writes the path's SDF and reads it back before it reports, and any warning "
             "or error fails the gate. We report the max and min analyses and both data edges separately, "
             "without taking a worst. Each figure must lie within 10% of the simulated one.", ""]
    for result in results:
        corner = result["corner"]
        passed = not faults(result)
        lines += [f"## {corner}", "",
                  f"Maximum time step {picoseconds(result['tmax'], corner)}, clock period "
                  f"{picoseconds(PERIOD[corner], corner)}. {'Pass' if passed else 'Fail'}, worst error "
                  f"{worst(result['rows']).error * 100:+.2f}% ({worst(result['rows']).figure}).", "",
                  "| figure | OpenSTA | ngspice | error | verdict |", "|---|---|---|---|---|"]
        for row in result["rows"]:
            lines.append(f"| {row.figure} | {picoseconds(row.sta, corner)} | {picoseconds(row.spice, corner)} "
                         f"| {row.error * 100:+.2f}% | {'pass' if row.passed else 'fail'} |")
        lines += ["", "| check | OpenSTA slack | slack on the simulated arrivals | library time |",
                  "|---|---|---|---|"]
        for slack in result["slacks"]:
            if slack["sta"] is None:
                lines.append(f"| {slack['check']} {slack['cycle']} | no check | no check | not in the Liberty |")
            else:
                lines.append(f"| {slack['check']} {slack['cycle']} | {picoseconds(slack['sta'], corner)} | "
                             f"{picoseconds(slack['spice'], corner)} | {picoseconds(slack['library'], corner)} |")
        if all(slack["sta"] is None for slack in result["slacks"]):
            lines += ["", f"The {corner} Liberty of ulv_sdff_1 has no setup or hold table, so there is no slack "
                          "to compare."]
        largest = max(result["moves"], key=result["moves"].get)
        lines += ["", f"Halving the step to {picoseconds(result['tmax'] / 2, corner)} moves the simulated figures "
                      f"by at most {result['moves'][largest] * 100:.3f}% ({largest}), against "
                      f"{STEP_MOVE * 100:.0f}%.", ""]
    lines += ["## Not covered", "",
              "- Slack is a figure and no gate. The slack on the simulated arrivals takes OpenSTA's library setup "
              "or hold time, so it differs from OpenSTA's only by the arrivals.",
              *(f"- At {result['corner']} the Liberty holds no {absent(result)} check on D, so those have no "
                "slack. signoff/pending lists what was left out." for result in results if absent(result)),
              "- The scan paths through SI and SE, and corners other than the ones above, are not timed.", "",
              "## Cost", "",
              f"{seconds['decks']:.1f} core-seconds of ngspice, where a deck reused from an earlier run counts "
              f"none, {seconds['sta']:.1f} s of OpenSTA and {seconds['wall']:.1f} s of wall time.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def faults(result):
    """One line for each figure past the bound and each figure that moves by a tenth of it at half the step."""
    found = [f"timed path {row.corner}: {row.figure} misses by {row.error * 100:+.2f}% (OpenSTA {row.sta:.4e} s, "
             f"ngspice {row.spice:.4e} s) against {BOUND * 100:.0f}%" for row in result["rows"] if not row.passed]
    found += [f"timed path {result['corner']}: {name} moves by {move * 100:.3f}% at half the step, against "
              f"{STEP_MOVE * 100:.0f}%" for name, move in result["moves"].items() if not move < STEP_MOVE]
    return found


def run(corner_names=CORNERS, report_folder=None, liberty=None, command="python -m ifclockstudy paths"):
    """The timed-path gate at each corner; True when every figure lies within the bound and holds within a
    tenth of it at half the step."""
    started = time.monotonic()
    before = runner.progress.seconds
    results = judge(corner_names, liberty)
    seconds = dict(decks=runner.progress.seconds - before, sta=sum(r["sta_seconds"] for r in results),
                   wall=time.monotonic() - started)
    ok = True
    for result in results:
        for line in faults(result):
            ok = False
            print(line)
        top = worst(result["rows"])
        print(f"timed path {result['corner']}: {len(result['rows'])} figures, worst {top.error * 100:+.2f}% "
              f"({top.figure}), {'fail' if faults(result) else 'pass'}", flush=True)
    provenance = dict(study.provenance("paths", corner_names[0], [TOP]), command=command)
    if report_folder is not None:
        report(results, provenance, seconds, Path(report_folder) / "timed_paths.md")
    return ok

