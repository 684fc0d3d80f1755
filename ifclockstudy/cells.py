import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_DIR = ROOT / "cells"
SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Cell:
    name: str
    variant: str
    kind: str
    inputs: tuple
    outputs: tuple
    clock: str = ""
    next_state: str = ""
    # Storage nodes and whether each holds the inverse of the stored value.
    master: dict = field(default_factory=dict)
    slave: dict = field(default_factory=dict)
    max_capacitance: float = 50e-15
    netlist: Path = None
    function: str = ""
    library: str = "ulv"
    footprint: float = 0.0

    @property
    def path(self):
        return self.netlist or CELL_DIR / f"{self.name}.spice"

    @property
    def sequential(self):
        return bool(self.clock)

    def ports(self):
        text = self.path.read_text()
        match = re.search(rf"^\s*\.subckt\s+{re.escape(self.name)}\s+(.*)$", text, re.I | re.M)
        if not match:
            raise ValueError(f"{self.path}: no .subckt {self.name}")
        ports = match.group(1).split()
        missing = set(self.inputs + self.outputs + SUPPLY_PORTS) - set(ports)
        if missing:
            raise ValueError(f"{self.path}: ports {sorted(missing)} missing")
        return ports

    def devices(self):
        rows = []
        for line in self.path.read_text().splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            if "m" in params:
                raise ValueError(f"{self.path}: m= on {fields[0]}")
            rows.append((fields[0], fields[5] if len(fields) > 5 else "", float(params["w"]), float(params["l"])))
        return rows

    def gate_area(self):
        return sum(w * l for _, _, w, l in self.devices())

    def area(self):
        """Footprint where the cell has a layout, else the summed gate area."""
        return self.footprint or self.gate_area()

    def next_value(self, levels):
        return evaluate(self.next_state, levels)

    def side_states(self, value):
        """Static data-pin levels that store `value` on the clock edge."""
        pins = [p for p in self.inputs if p != self.clock]
        states = []
        for bits in itertools.product((0, 1), repeat=len(pins)):
            levels = dict(zip(pins, bits))
            if self.next_value(levels) == value:
                states.append(levels)
        return states

    def storage_levels(self, master_value, slave_value, vdd):
        levels = {}
        for nodes, value in ((self.master, master_value), (self.slave, slave_value)):
            for node, inverted in nodes.items():
                levels[node] = vdd * (value ^ inverted)
        return levels


def evaluate(expression, levels):
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    python = re.sub(r"\b([A-Za-z_]\w*)\b",
                    lambda m: m.group(1) if m.group(1) in ("not", "and", "or") else f"_[{m.group(1)!r}]",
                    python)
    return int(bool(eval(python, {"__builtins__": {}}, {"_": levels})))


SDFF = dict(kind="sdff", inputs=("CLK", "D", "SI", "SE"), outputs=("Q",), clock="CLK",
            next_state="(SE&SI)|(!SE&D)")

CLKBUF = dict(kind="buf", inputs=("A",), outputs=("X",), function="A")

# Drive 8 has eight times the output device of drive 1, and so eight times its max_capacitance.
CELLS = {cell.name: cell for cell in (
    Cell("ulv_sdff_1", "sdff", master={"m1": 1}, slave={"s1": 1}, **SDFF),
    Cell("ulv_sdff_iso_1", "sdff_iso", master={"m1": 1}, slave={"s1": 0}, **SDFF),
    *(Cell(f"ulv_clkbuf_{beta}_{drive}", f"clkbuf_{beta}", max_capacitance=50e-15 * drive, **CLKBUF)
      for beta in ("b10", "b15", "b20") for drive in (1, 8)),
)}

# KIT CELLS
# Run on the netlist that signoff extracts from the kit's layout with C-only parasitics. The storage
# nodes are the extracted nets of the master and slave loops.
EXTRACTED = ROOT / "build" / "extracted"


def kit_cell(name, *args, **keywords):
    return Cell(name, *args, library="kitref", netlist=EXTRACTED / f"{name}.spice", **keywords)


for _cell in (
    kit_cell("sky130_fd_sc_hd__dfxtp_1", "dfxtp_1", "dff", ("CLK", "D"), ("Q",), clock="CLK", next_state="D",
             master={"a_466_413": 1, "a_634_159": 0}, slave={"a_891_413": 0, "a_1059_315": 1},
             footprint=7.36 * 2.72),
    kit_cell("sky130_fd_sc_hd__sdfxtp_1", "sdfxtp_1", "sdff", ("CLK", "D", "SCD", "SCE"), ("Q",), clock="CLK",
             next_state="(D&!SCE)|(SCD&SCE)", master={"a_933_413": 1, "a_1092_183": 0},
             slave={"a_1349_413": 0, "a_1520_315": 1}, footprint=9.66 * 2.72),
    kit_cell("sky130_fd_sc_hd__clkbuf_1", "clkbuf_1", "buf", ("A",), ("X",), function="A",
             footprint=1.38 * 2.72),
    kit_cell("sky130_fd_sc_hd__clkbuf_8", "clkbuf_8", "buf", ("A",), ("X",), function="A",
             max_capacitance=400e-15, footprint=5.06 * 2.72),
):
    CELLS[_cell.name] = _cell

VARIANTS = {}
for _cell in CELLS.values():
    VARIANTS.setdefault(_cell.variant, []).append(_cell.name)


def get(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}: the cells are {', '.join(CELLS)}") from None
