import os
from dataclasses import dataclass
from pathlib import Path

from .spiceout import RunError


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        temp = f"n{abs(round(self.temp)):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"


def parse(name):
    try:
        process, temp, volts = name.split("_")
        if not temp.endswith("C") or "v" not in volts:
            raise ValueError
        temp = temp[:-1]
        temp = -float(temp[1:]) if temp.startswith("n") else float(temp)
        corner = Corner(process, temp, float(volts.replace("v", ".")))
    except ValueError:
        raise ValueError(f"not a corner name: {name!r}") from None
    if corner.name != name:
        raise ValueError(f"not a corner name: {name!r}")
    return corner


SUPPLY_GRID = (1.80, 1.40, 1.20, 1.00, 0.90, 0.80, 0.70, 0.60, 0.55, 0.50,
               0.45, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library():
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RunError(f"{path} is missing: set PDK_ROOT to the folder that holds sky130A "
                       f"(now {pdk_root()})")
    return path
