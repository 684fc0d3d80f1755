import ctypes
import fcntl
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import CancelledError, ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import corners
from .spiceout import RunError, first_error, read_figures, require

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
    # Estimated peak memory in bytes, for the pool's admission, and a reader of the log other than the plain one.
    memory: int = 0
    reader: object = None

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
        raise RunError("ngspice is not on PATH: install ngspice 45 or put it on PATH")
    return path


# INPUTS OF A RUN

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?", re.I)
SECTION_END = re.compile(r"^\s*\.endl\b", re.I)
_digests = {}
_version = {}


def digest(path):
    """SHA-256 of one file, kept while its size and time stamp stay the same."""
    stat = path.stat()
    key = (str(path), stat.st_size, stat.st_mtime_ns)
    if key not in _digests:
        _digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[key]


def included(text, folder, found, section=None, source="deck"):
    """Adds every file that ngspice reads for the `.include` and `.lib` lines of text, in order.

    With a section, only the lines between `.lib section` and its `.endl` count, as ngspice reads them."""
    inside = section is None
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if section is not None:
            if match and match.group(1).lower() == "lib" and match.group(3) is None:
                inside = match.group(2).lower() == section.lower()
                continue
            if SECTION_END.match(line):
                inside = False
                continue
        if not inside or not match:
            continue
        name = match.group(2).strip("\"'")
        wanted = match.group(3) if match.group(1).lower() == "lib" else None
        if match.group(1).lower() == "lib" and wanted is None:
            continue
        path = Path(os.path.normpath(Path(folder) / name))
        # ngspice follows the links of a .lib file and reads its section's includes beside the real file,
        # while an .include keeps its path as written, so each file is hashed where ngspice reads it.
        if wanted is not None:
            path = Path(os.path.realpath(path))
        if not path.is_file():
            raise RunError(f"{source}: {path} is missing")
        key = (str(path), (wanted or "").lower())
        if key in found:
            continue
        found[key] = digest(path)
        included(path.read_text(errors="replace"), path.parent, found, wanted, str(path))
    return found


def netlist_digest(path):
    """One hash over a netlist and every file it includes."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{shown(path)} is missing")
    found = {(str(path), ""): digest(path)}
    included(path.read_text(errors="replace"), path.parent, found, source=str(path))
    return hashlib.sha256("\n".join(f"{d} {p}" for (p, _), d in found.items()).encode()).hexdigest()


def ngspice_version():
    path = ngspice()
    if path not in _version:
        try:
            printed = subprocess.run([path, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                     timeout=60).stdout
        except (OSError, subprocess.SubprocessError) as error:
            raise RunError(f"{path} -v failed: {error}") from None
        lines = [line.strip("* ").strip() for line in printed.splitlines() if "ngspice" in line.lower()]
        if not lines:
            raise RunError(f"{path} -v printed no version")
        _version[path] = lines[0]
    return _version[path]


def inputs(text, folder):
    """What a run reads, one line a file, and the key over them and the deck."""
    found = included(text, folder, {})
    lines = [f"ngspice {ngspice_version()}", f"deck {hashlib.sha256(text.encode()).hexdigest()}"]
    lines += [f"file {digest_} {path}" + (f" section {section}" if section else "")
              for (path, section), digest_ in found.items()]
    listing = "\n".join(lines) + "\n"
    return listing, hashlib.sha256(listing.encode()).hexdigest()


# RUNS

def reusable(folder, key, expect, reader=None):
    """Figures of an earlier run whose key, over the deck and all it read, is the same."""
    log, done = folder / "run.log", folder / "inputs.sha256"
    if not (log.is_file() and done.is_file()) or done.read_text().strip() != key:
        return None
    try:
        figures = (reader or read_figures)(log.read_text(errors="replace"), str(log))
        require(figures, expect, str(log))
    except RunError:
        return None
    return figures


_libc = ctypes.CDLL(None, use_errno=True)
PR_SET_PDEATHSIG = 1


def _die_with_worker():
    # The worker may be stopped at any time; the kernel then ends its ngspice too.
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    _libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL)


def execute(run):
    folder = run.folder
    text = render(run.template, dict(run.context, corner=run.corner))
    listing, key = inputs(text, folder)
    figures = reusable(folder, key, run.expect, run.reader)
    if figures is not None:
        return figures, 0.0
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    (folder / "inputs.txt").write_text(listing)
    log = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.call([ngspice(), "-b", deck.name], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment,
                               preexec_fn=_die_with_worker)
    seconds = time.monotonic() - start
    logged = log.read_text(errors="replace")
    netlist = shown(run.context.get("netlist", deck))
    if code != 0:
        raise RunError(f"{netlist}: ngspice failed ({first_error(logged) or f'exit {code}'}), log {log}")
    try:
        figures = (run.reader or read_figures)(logged, str(log))
        require(figures, run.expect, str(log))
    except RunError as error:
        raise RunError(f"{netlist}: {error}") from None

    # The key is written last, so a run that was stopped part way is never taken again.
    (folder / "inputs.sha256").write_text(key + "\n")
    return figures, seconds


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# POOL

_pool = None
_stopped = False


class Interrupted(RunError):
    def __init__(self, text, number=signal.SIGINT):
        super().__init__(text)
        self.number = number


def jobs():
    value = os.environ.get("IFCLOCKSTUDY_JOBS", "")
    if not value:
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise RunError(f"IFCLOCKSTUDY_JOBS={value!r}: give a whole number of worker processes, 1 or more")
    return int(value)


def _worker_signals():
    # Ctrl-C reaches the whole process group, and the main process alone decides what stops.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


_lock = None


def claim():
    """Holds the build folder for this process until it ends, since two runs in one folder rerun and read
    each other's decks."""
    global _lock
    if _lock is not None:
        return
    path = BUILD / "run" / "lock"
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = open(path, "a+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        raise RunError(f"another run is using {shown(BUILD)}: wait for it, or give this one its own "
                       "IFCLOCKSTUDY_BUILD") from None
    _lock = handle


def pool():
    global _pool
    if _stopped:
        raise Interrupted("the run was stopped")
    if _pool is None:
        claim()
        _pool = ProcessPoolExecutor(max_workers=jobs(), initializer=_worker_signals)
    return _pool


def stop():
    """Ends every worker at once; each worker's ngspice dies with it, and queued decks never start."""
    global _pool, _stopped
    _stopped = True
    if _pool is None:
        return
    executor, _pool = _pool, None
    # ProcessPoolExecutor has no public call that ends busy workers before Python 3.14.
    workers = list((executor._processes or {}).values())
    for process in workers:
        process.terminate()
    executor.shutdown(wait=False, cancel_futures=True)
    for process in workers:
        process.join(timeout=10)
        if process.is_alive():
            process.kill()


def reopen():
    """Lets a new session in the same process start workers again after a stop."""
    global _stopped
    _stopped = False


def exit_status(body):
    """Runs a stage's body with SIGINT and SIGTERM ending the workers and their ngspice, and gives its exit
    status: the body's own, 128 plus the signal number once stopped, or 1 on a run error."""
    def stopped(number, frame):
        stop()
        raise Interrupted(f"stopped by {signal.Signals(number).name}", number)

    handlers = {number: signal.signal(number, stopped) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        return body()
    except Interrupted as error:
        print(f"error: {error}; workers and their ngspice runs ended", file=sys.stderr)
        return 128 + error.number
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        stop()
        for number, handler in handlers.items():
            signal.signal(number, handler)


# PROGRESS

class Progress:
    """Decks done of decks queued and their core-seconds in one stage, over every thread that queues decks.

    A terminal gets one line that updates in place, and a log a plain line every EVERY decks and at the
    last deck queued so far."""
    EVERY = 25

    def __init__(self, out=None):
        self.lock = threading.Lock()
        self.out = out
        self.start("")

    def start(self, stage):
        self.stage, self.queued, self.done, self.seconds, self.shown = stage, 0, 0, 0.0, False

    def queue(self, count):
        with self.lock:
            self.queued += count

    def finish(self, seconds):
        with self.lock:
            self.done += 1
            self.seconds += seconds
            out = self.out or sys.stderr
            line = f"{self.stage}: {self.done} of {self.queued} decks, {self.seconds:.0f} core-seconds"
            if out.isatty():
                print(f"\r{line}", end="", file=out, flush=True)
                self.shown = True
            elif self.done % self.EVERY == 0 or self.done == self.queued:
                print(line, file=out, flush=True)

    def close(self):
        with self.lock:
            if self.shown:
                print(file=self.out or sys.stderr, flush=True)
            self.shown = False


progress = Progress()


# ADMISSION
# A deck that states its memory starts only while the decks already started, with it, stay under this share of
# the machine's memory, so a pool of large decks may run fewer decks than it has workers.
ADMIT_SHARE = 0.8
_admission = threading.Condition()
_held = 0


def machine_memory():
    return os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES")


def admitted(held, wanted, total):
    """Whether a deck of wanted bytes may start beside decks holding held bytes, on a machine of total bytes."""
    return held + wanted < ADMIT_SHARE * total


def _release(memory):
    global _held
    with _admission:
        _held -= memory
        _admission.notify_all()


def admit(run, total=None):
    """Waits until run fits beside the decks started before it, then counts it as started."""
    global _held
    if not run.memory:
        return
    total = total or machine_memory()
    with _admission:
        if not admitted(0, run.memory, total):
            raise RunError(f"{run.folder}: its estimated {run.memory / 2**30:.1f} GB is over {ADMIT_SHARE:.0%} of "
                           f"the machine's {total / 2**30:.1f} GB")
        while not admitted(_held, run.memory, total):
            _admission.wait()
        _held += run.memory


def submit(run):
    admit(run)
    try:
        future = pool().submit(execute, run)
    except BaseException:
        _release(run.memory)
        raise
    if run.memory:
        future.add_done_callback(lambda _: _release(run.memory))
    return future


def run_all(runs):
    """Runs every deck, one ngspice thread each, and returns their figures in the order given."""
    names = [str(r.folder) for r in runs]
    if len(set(names)) != len(names):
        raise ValueError("two runs share a folder")
    progress.queue(len(runs))
    futures = [submit(run) for run in runs]
    results = []
    try:
        for run, future in zip(runs, futures):
            try:
                figures, seconds = future.result()
            except CancelledError:
                raise Interrupted("the run was stopped") from None
            except BrokenProcessPool:
                if _stopped:
                    raise Interrupted("the run was stopped") from None
                raise RunError(f"a worker process died while running {run.folder}") from None
            results.append(figures)
            log_time(run, seconds)
            progress.finish(seconds)
    finally:
        for future in futures:
            future.cancel()
    return results


def times_mark():
    path = BUILD / "run" / "times.tsv"
    return len(path.read_text().splitlines()) if path.is_file() else 0


def times_since(mark, stage):
    """Core-seconds of each run of one stage logged after the mark, by cell, corner and run name."""
    path = BUILD / "run" / "times.tsv"
    rows = path.read_text().splitlines()[mark:] if path.is_file() else []
    found = {}
    for number, row in enumerate(rows, mark + 1):
        fields = row.split("\t")
        if len(fields) != 5:
            raise RunError(f"{path}:{number}: not a time row")
        if fields[0] == stage:
            found[tuple(fields[1:4])] = float(fields[4])
    return found


def log_time(run, seconds):
    path = BUILD / "run" / "times.tsv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as out:
        out.write(f"{run.stage}\t{run.cell}\t{run.corner}\t{run.name}\t{seconds:.2f}\n")
    if os.environ.get("IFCLOCKSTUDY_VERBOSE"):
        print(f"  {run.stage} {run.cell} {run.corner} {run.name}: {seconds:.1f} s", file=sys.stderr)
