import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import corners
from .spiceout import RunError, read_figures, require

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
BUILD = Path(os.environ.get("IFCLOCKSTUDY_BUILD", ROOT / "build"))

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                                  undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                  trim_blocks=True, lstrip_blocks=True)
_environment.filters["spice"] = lambda value: f"{value:.9g}"
# compose reads its values as one expression, so a negative value needs its own parentheses. A lone
# value would make a scalar that cannot be indexed, so every vector ends with a spare zero.
_environment.filters["vector"] = lambda values: " ".join(
    [f"({v:.9g})" if v < 0 else f"{v:.9g}" for v in values] + ["0"])


@dataclass
class Run:
    stage: str
    cell: str
    corner: str
    name: str
    template: str
    context: dict
    expect: list = field(default_factory=list)

    @property
    def folder(self):
        return BUILD / "run" / self.stage / self.cell / self.corner / self.name


def render(template, context):
    corner = corners.parse(context["corner"])
    full = dict(context, process=corner.process, temp=corner.temp, vdd=corner.vdd,
                models=str(corners.model_library()))
    return _environment.get_template(template).render(**full)


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise RunError("ngspice not found on PATH")
    return path


def reusable(folder, text, expect):
    """Figures of an earlier run of the very same deck, so that a stage can be rerun after a failure."""
    deck, log = folder / "deck.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file() or deck.read_text() != text:
        return None
    try:
        figures = read_figures(log.read_text(errors="replace"), str(log))
        require(figures, expect, str(log))
    except RunError:
        return None
    return figures


def execute(run):
    folder = run.folder
    text = render(run.template, dict(run.context, corner=run.corner))
    figures = reusable(folder, text, run.expect)
    if figures is not None:
        return figures, 0.0
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    log = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.call([ngspice(), "-b", deck.name], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    if code != 0:
        raise RunError(f"{log}: ngspice exited with {code}")
    figures = read_figures(text, str(log))
    require(figures, run.expect, str(log))
    return figures, seconds


_pool = None


def pool():
    global _pool
    if _pool is None:
        jobs = int(os.environ.get("IFCLOCKSTUDY_JOBS", len(os.sched_getaffinity(0))))
        _pool = ProcessPoolExecutor(max_workers=jobs)
    return _pool


def run_all(runs):
    """Runs every deck, one ngspice thread each, and returns their figures in the order given."""
    names = [str(r.folder) for r in runs]
    if len(set(names)) != len(names):
        raise ValueError("two runs share a folder")
    futures = [pool().submit(execute, run) for run in runs]
    results = []
    try:
        for run, future in zip(runs, futures):
            figures, seconds = future.result()
            results.append(figures)
            log_time(run, seconds)
    finally:
        for future in futures:
            future.cancel()
    return results


def log_time(run, seconds):
    path = BUILD / "run" / "times.tsv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as out:
        out.write(f"{run.stage}\t{run.cell}\t{run.corner}\t{run.name}\t{seconds:.2f}\n")
    if os.environ.get("IFCLOCKSTUDY_VERBOSE"):
        print(f"  {run.stage} {run.cell} {run.corner} {run.name}: {seconds:.1f} s", file=sys.stderr)
