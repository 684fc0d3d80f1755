import math
import re

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERRORS = (
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"\berror:", re.I),
    re.compile(r"\bfailed\b", re.I),
    re.compile(r"\bfatal\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"\bundefined\b", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown (subckt|model|parameter)", re.I),
)


class RunError(RuntimeError):
    pass


def read_figures(text, source="log"):
    """Figures printed as `name = value`, with any ngspice error raised."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        for pattern in ERRORS:
            if pattern.search(line):
                raise RunError(f"{source}:{number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise RunError(f"{source}:{number}: figure {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise RunError(f"{source}:{number}: figure {name} is not finite")
        if name in figures and figures[name] != value:
            raise RunError(f"{source}:{number}: figure {name} printed twice with different values")
        figures[name] = value
    return figures


def first_error(text):
    """The first line of an ngspice log that reports an error, or an empty string."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERRORS):
            return line.strip()
    return ""


def require(figures, names, source="log"):
    missing = [n for n in names if n not in figures]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise RunError(f"{source}: figures not printed: {shown}")
    return [figures[n] for n in names]
