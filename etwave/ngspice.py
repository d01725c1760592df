"""ngspice 45 through libngspice (ctypes), one library instance per worker process.

How a run works:
- A *deck* is the full text of a SPICE circuit whose stimulus and load are `.param`s.
  A worker loads a deck once (`source`), and each point of the deck is simulated by
  `alterparam NAME=VALUE` for every parameter, `reset`, and the point's `tran` command.
  So one model load serves many points.
- Every worker process has its own run folder with a copy of the kit's .spiceinit
  (libngspice reads .spiceinit from the current folder when it starts) and the deck.
  PDK=ihp-sg13g2 is set in every worker; ngspice runs with one thread.
- A point's result (the vectors asked for) is cached under the SHA-256 of the point's
  full deck text (the deck with the point's parameter values written into its .param
  line, plus the tran command), of every kit file the deck reads, and of the ngspice
  library itself.  A second run of the same point reads the cache.
- A failed run (an error line from ngspice, a time vector that stops before the stop
  time, a missing vector, a controlled exit of the library) raises SimulationError
  naming the deck and the point.  Nothing is given a default value.

Two libngspice instances in one process break each other, so every worker is its own
process (concurrent.futures with the spawn method).
"""
from __future__ import annotations

import contextlib
import ctypes
import ctypes.util
import hashlib
import subprocess
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from . import kit

LIBNAME = "libngspice.so.0"
ERROR_PAT = re.compile(r"(^|\W)(error|fatal|timestep too small|singular matrix|aborted|"
                       r"unknown model|could not find|can't find|cannot open|no such file)",
                       re.IGNORECASE)
# ngspice prints these harmless lines with the word 'error' or 'warning' in them.
BENIGN_PAT = re.compile(r"(reltol|abstol|^stdout\s*$|trtol|errors? and warnings? will be)", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that did not give a complete result."""


TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
STEP_RETRY = (0.987, 0.951)     # maximum-step factors of the retries after 'Timestep too small'


def _scaled_max_step(tran: str, factor: float, where: str) -> str:
    """The tran command 'tran TSTEP TSTOP TSTART TMAX' with TMAX multiplied by factor."""
    parts = tran.split()
    if len(parts) != 5 or parts[0].lower() != "tran":
        raise SimulationError(f"{where}: cannot retry {tran!r}: it has no maximum step")
    try:
        tmax = float(parts[4])
    except ValueError:
        raise SimulationError(f"{where}: cannot read the maximum step of {tran!r}") from None
    return " ".join(parts[:4] + [f"{tmax * factor:.4g}"])


@dataclass(frozen=True)
class Point:
    """One simulation: parameter values, the tran command and the vectors to return."""
    label: str                       # names the point in messages, e.g. 'slew=0.0186ns load=0.001pF'
    params: tuple[tuple[str, float], ...]
    tran: str                        # e.g. 'tran 1p 12n 0 4.7p'
    tstop: float                     # seconds; the time vector must reach it
    vectors: tuple[str, ...]         # e.g. ('time', 'v(q)', 'v(clk)')


@dataclass(frozen=True)
class Deck:
    name: str                        # names the deck in messages and run folders
    text: str                        # full deck text; its .param line holds the defaults
    param_line: str                  # the exact '.param ...' line the points rewrite


def point_deck_text(deck: Deck, point: Point) -> str:
    """The full deck text of one point: the .param line with the point's values, and its tran."""
    if deck.param_line not in deck.text:
        raise SimulationError(f"deck {deck.name}: its .param line is not in its text")
    values = " ".join(f"{k}={v!r}" for k, v in point.params)
    text = deck.text.replace(deck.param_line, f".param {values}", 1)
    return text + f"\n* analysis\n.control\n{point.tran}\n.endc\n"


# ---------------------------------------------------------------- kit file digests
_KIT_DIGEST: str | None = None


def _included_files(path: Path, seen: set[Path]) -> None:
    """Every file a model file reads through .include/.lib, recursively (relative to its folder)."""
    path = path.resolve()
    if path in seen:
        return
    seen.add(path)
    for line in path.read_text(errors="replace").splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".include") or (low.startswith(".lib") and len(s.split()) >= 2 and not low.startswith(".library")):
            parts = s.split()
            if len(parts) < 2:
                continue
            name = parts[1].strip("'\"")
            if low.startswith(".lib") and len(parts) == 2:
                continue  # '.LIB section' opens a section; it names no file
            p = Path(name) if os.path.isabs(name) else path.parent / name
            if p.is_file():
                _included_files(p, seen)


def kit_digest() -> str:
    """SHA-256 over the kit's .spiceinit, its OSDI models, cornerMOSlv.lib and every file it
    includes, and the libngspice shared object."""
    global _KIT_DIGEST
    if _KIT_DIGEST is None:
        files: set[Path] = set()
        _included_files(kit.corner_lib_file(), files)
        files.add(kit.spiceinit().resolve())
        osdi = kit.ngspice_dir() / "osdi"
        files.update(p.resolve() for p in osdi.glob("*.osdi"))
        h = hashlib.sha256()
        for p in sorted(files):
            h.update(str(p.name).encode())
            h.update(hashlib.sha256(p.read_bytes()).digest())
        h.update(hashlib.sha256(_libngspice_path().read_bytes()).digest())
        _KIT_DIGEST = h.hexdigest()
    return _KIT_DIGEST


def _libngspice_path() -> Path:
    """The file the dynamic loader gives for libngspice.so.0: the first LD_LIBRARY_PATH folder
    that holds it, else the loader's cache (ldconfig -p; ldconfig from PATH or its usual
    folders).  It is part of every cache key, so a file that cannot be found is an error
    that says so, never a silent change of every key."""
    for d in filter(None, os.environ.get("LD_LIBRARY_PATH", "").split(":")):
        if (Path(d) / LIBNAME).is_file():
            return (Path(d) / LIBNAME).resolve()
    tried = []
    for exe in dict.fromkeys(filter(None, (shutil.which("ldconfig"), "/sbin/ldconfig", "/usr/sbin/ldconfig"))):
        try:
            r = subprocess.run([exe, "-p"], capture_output=True, text=True, timeout=30)
        except (OSError, subprocess.SubprocessError) as e:
            tried.append(f"{exe}: {e}")
            continue
        for line in r.stdout.splitlines():
            if line.strip().startswith(LIBNAME) and "=>" in line:
                p = Path(line.split("=>")[1].strip())
                if p.is_file():
                    return p.resolve()
        tried.append(f"{exe} -p lists no {LIBNAME}")
    raise SimulationError(f"cannot find the file of {LIBNAME} for the cache key (LD_LIBRARY_PATH, ldconfig): "
                          f"{'; '.join(tried) or 'no ldconfig found'}")


def point_key(deck: Deck, point: Point, extra_files: tuple[Path, ...] = ()) -> str:
    h = hashlib.sha256()
    h.update(point_deck_text(deck, point).encode())
    h.update(",".join(point.vectors).encode())
    h.update(kit_digest().encode())
    for p in extra_files:
        h.update(hashlib.sha256(Path(p).read_bytes()).digest())
    return h.hexdigest()


# ---------------------------------------------------------------- the library in one process
class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgSpice:
    """The libngspice instance of this process.  Create it once per process, in its run folder."""

    def __init__(self, run_dir: Path):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.spiceinit(), self.run_dir / ".spiceinit")
        os.environ["PDK"] = kit.kit_name()
        os.environ["OMP_NUM_THREADS"] = "1"
        os.chdir(self.run_dir)
        try:
            self.lib = ctypes.CDLL(LIBNAME)
        except OSError as e:
            raise SimulationError(f"cannot load {LIBNAME} (ngspice 45 shared library): {e}") from e
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines: list[str] = []
        self.exited = False
        self._cb = (_SendChar(self._on_char), _SendStat(lambda s, i, u: 0),
                    _Exit(self._on_exit), _BG(lambda r, i, u: 0))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None)
        bad = self.error_lines(self.lines)
        if bad:
            raise SimulationError("ngspice could not start with the kit's .spiceinit:\n" + "\n".join(bad[:20]))
        self.command("set num_threads=1")
        self.loaded: str | None = None
        self.solve_seconds = 0.0
        self.retries = 0

    def _on_char(self, s, _id, _u):
        self.lines.append(s.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, _id, _u):
        self.exited = True
        self.lines.append(f"ngspice asked to exit with status {status}")
        return 0

    def command(self, cmd: str) -> list[str]:
        if self.exited:
            raise SimulationError("libngspice has exited in this process")
        start = len(self.lines)
        rc = self.lib.ngSpice_Command(cmd.encode())
        out = self.lines[start:]
        if rc != 0 or self.exited:
            raise SimulationError(f"ngspice command {cmd!r} failed (rc={rc}):\n" + "\n".join(out[-30:]))
        return out

    @staticmethod
    def error_lines(out: list[str]) -> list[str]:
        bad = []
        for line in out:
            text = line[7:] if line.startswith(("stdout ", "stderr ")) else line
            if ERROR_PAT.search(text) and not BENIGN_PAT.search(text):
                bad.append(text)
        return bad

    def load(self, deck: Deck) -> None:
        digest = hashlib.sha256(deck.text.encode()).hexdigest()
        if self.loaded == digest:
            return
        if self.loaded is not None:
            self.command("remcirc")
        path = self.run_dir / f"{deck.name}.sp"
        path.write_text(deck.text)
        out = self.command(f"source {path}")
        bad = self.error_lines(out)
        if bad:
            self.loaded = None
            raise SimulationError(f"deck {deck.name} ({path}) did not load:\n" + "\n".join(bad[:20]))
        self.loaded = digest

    def vector(self, name: str) -> np.ndarray:
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p or not p.contents.v_realdata or p.contents.v_length <= 0:
            raise SimulationError(f"vector {name!r} is not in the result")
        v = p.contents
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()

    def run(self, deck: Deck, point: Point) -> dict[str, np.ndarray]:
        self.load(deck)
        where = f"deck {deck.name}, point {point.label}"
        for k, v in point.params:
            self.command(f"alterparam {k}={v!r}")
        tran = point.tran
        for attempt in range(len(STEP_RETRY) + 1):
            out = self.command("reset")
            t0 = time.perf_counter()
            out += self.command(tran)
            self.solve_seconds += time.perf_counter() - t0
            bad = self.error_lines(out)
            if bad and attempt < len(STEP_RETRY) and any(TOO_SMALL.search(b) for b in bad):
                # ngspice's 'Timestep too small' at a source breakpoint depends on the maximum
                # step (shared tool notes "Facts about the tools on this machine kind", section on
                # ngspice 45); the same transient with a slightly smaller maximum step is
                # run instead, and counted.  Any other error, or a third failure, stops.
                tran = _scaled_max_step(point.tran, STEP_RETRY[attempt], where)
                self.retries += 1
                continue
            break
        if bad:
            raise SimulationError(f"ngspice failed on {where} ({tran}):\n" + "\n".join(bad[:20]))
        try:
            res = {n: self.vector(n) for n in point.vectors}
            t = res["time"] if "time" in res else self.vector("time")
        except SimulationError as e:
            raise SimulationError(f"{e} on {where}") from None
        if len(t) < 3 or abs(t[-1] - point.tstop) > 1e-3 * point.tstop:
            raise SimulationError(f"ngspice stopped early on {where}: last time {t[-1]:.4g} s, "
                                  f"stop time {point.tstop:.4g} s")
        return res


# ---------------------------------------------------------------- the worker pool
_NG: NgSpice | None = None


def _worker_init(run_root: str) -> None:
    global _NG
    _NG = NgSpice(Path(run_root) / f"worker-{os.getpid()}")


def _worker_run(deck: Deck, points: list[Point], keep_errors: bool = False
                ) -> tuple[list[dict[str, np.ndarray] | SimulationError], float, float, int]:
    if _NG is None:
        raise SimulationError("the ngspice worker was not initialised")
    t0 = time.process_time()
    s0 = _NG.solve_seconds
    r0 = _NG.retries
    results: list = []
    for p in points:
        try:
            results.append(_NG.run(deck, p))
        except SimulationError as e:
            if not keep_errors or "did not load" in str(e) or _NG.exited:
                raise
            results.append(e)
    return results, time.process_time() - t0, _NG.solve_seconds - s0, _NG.retries - r0


@dataclass
class RunStats:
    points: int = 0
    cached: int = 0
    cpu_seconds: float = 0.0       # worker CPU time of the points simulated
    solve_seconds: float = 0.0     # wall time inside ngspice's tran command, summed over workers
    wall_seconds: float = 0.0
    workers: int = 0
    retries: int = 0               # runs repeated with a smaller maximum step after 'Timestep too small'
    notes: list[str] = field(default_factory=list)


def default_workers() -> int:
    """ETWAVE_WORKERS if set, else the number of cores this process may run on (its CPU
    affinity, so that `taskset -c 0,1` gives two workers), one ngspice run per core."""
    env = os.environ.get("ETWAVE_WORKERS")
    if env:
        try:
            n = int(env)
        except ValueError:
            raise SimulationError(f"ETWAVE_WORKERS={env!r} is not a whole number") from None
        if n < 1:
            raise SimulationError(f"ETWAVE_WORKERS={env!r}: at least one worker is needed")
        return n
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


def cache_dir() -> Path:
    env = os.environ.get("ETWAVE_CACHE")
    return Path(env) if env else Path(__file__).resolve().parent.parent / "build" / "cache"


def est_cost(point: Point) -> float:
    """A point's rough cost, for ordering only: its stop time over its maximum time step
    (the tran command's fourth field; without one, its stop time alone)."""
    f = point.tran.split()
    try:
        return point.tstop / _seconds(f[4])
    except (IndexError, ValueError, ZeroDivisionError):
        return point.tstop


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)


def simulate(jobs: list[tuple[Deck, Point]], run_root: Path, workers: int | None = None,
             use_cache: bool = True, chunk: int = 1, progress=None,
             stats: RunStats | None = None, keep_errors: bool = False,
             pool: "WorkerPool | None" = None) -> list[dict[str, np.ndarray]]:
    """Simulate every (deck, point), in parallel worker processes; results in the same order.

    progress: a callable(done, total, label) called as points finish (None: print to stderr).
    keep_errors: a point whose transient ngspice cannot finish gives its SimulationError in
    its place (not cached) instead of stopping the run; a deck that does not load still stops
    it.  The constraint searches use this: such a probe is a failed probe (etwave.constraint).
    pool: a WorkerPool kept open across calls (many short rounds); None: a pool for this call.
    """
    stats = stats if stats is not None else RunStats()
    t_start = time.perf_counter()
    results: list[dict[str, np.ndarray] | None] = [None] * len(jobs)
    cdir = cache_dir()
    keys = [point_key(d, p) for d, p in jobs]
    todo: dict[str, list[int]] = {}
    decks: dict[str, Deck] = {}
    for i, ((deck, point), key) in enumerate(zip(jobs, keys)):
        f = cdir / key[:2] / f"{key}.npz"
        if use_cache and f.is_file():
            with np.load(f) as z:
                results[i] = {n: z[_safe(n)] for n in point.vectors}
            stats.cached += 1
            continue
        dh = hashlib.sha256(deck.text.encode()).hexdigest()
        decks[dh] = deck
        todo.setdefault(dh, []).append(i)
    total = len(jobs)
    done = total - sum(len(v) for v in todo.values())
    report = progress or _print_progress
    if done:
        report(done, total, f"{done} from cache")
    if todo:
        n = pool.workers if pool is not None else min(workers or default_workers(),
                                                      sum(len(v) for v in todo.values()))
        stats.workers = max(stats.workers, n)
        # Longest first: decks by their points' summed cost, each deck's points by cost
        # (est_cost), so that the cheap points fill the end of the run; points of one deck
        # stay together, so a worker reloads a deck only when it moves on to the next.
        batches = []
        order = sorted(todo.items(), key=lambda kv: -sum(est_cost(jobs[i][1]) for i in kv[1]))
        for dh, idx in order:
            idx = sorted(idx, key=lambda i: -est_cost(jobs[i][1]))
            for k in range(0, len(idx), chunk):
                batches.append((dh, idx[k:k + chunk]))
        run_root = Path(run_root)
        run_root.mkdir(parents=True, exist_ok=True)
        own = pool is None
        ex = (ProcessPoolExecutor(max_workers=n, mp_context=get_context("spawn"), initializer=_worker_init,
                                  initargs=(str(run_root),)) if own else pool.executor)
        with (ex if own else contextlib.nullcontext(ex)):
            futs = {ex.submit(_worker_run, decks[dh], [jobs[i][1] for i in idx], keep_errors): idx
                    for dh, idx in batches}
            for fut in as_completed(futs):
                idx = futs[fut]
                try:
                    res, cpu, solve, retries = fut.result()   # a SimulationError propagates with its deck and point
                except BrokenProcessPool as e:
                    d, p = jobs[idx[0]]
                    raise SimulationError(f"an ngspice worker died on deck {d.name}, points "
                                          f"{', '.join(jobs[i][1].label for i in idx)}") from e
                stats.cpu_seconds += cpu
                stats.solve_seconds += solve
                stats.retries += retries
                for i, r in zip(idx, res):
                    results[i] = r
                    if isinstance(r, SimulationError):
                        stats.notes.append(f"failed run kept: {r}".splitlines()[0])
                        continue
                    key = keys[i]
                    f = cdir / key[:2] / f"{key}.npz"
                    f.parent.mkdir(parents=True, exist_ok=True)
                    tmp = f.with_name(f"{f.stem}.{os.getpid()}.tmp.npz")   # one writer per name
                    np.savez(tmp, **{_safe(k): v for k, v in r.items()})
                    os.replace(tmp, f)
                done += len(idx)
                report(done, total, jobs[idx[-1]][1].label)
    stats.points += total
    stats.wall_seconds += time.perf_counter() - t_start
    missing = [jobs[i][1].label for i, r in enumerate(results) if r is None]
    if missing:
        raise SimulationError(f"no result for {len(missing)} points, e.g. {missing[:3]}")
    return results  # type: ignore[return-value]


class WorkerPool:
    """ngspice worker processes kept open across simulate() calls (a context manager): the
    constraint searches simulate one probe per search in each of many short rounds."""

    def __init__(self, run_root: Path, workers: int | None = None):
        self.workers = workers or default_workers()
        Path(run_root).mkdir(parents=True, exist_ok=True)
        self.executor = ProcessPoolExecutor(max_workers=self.workers, mp_context=get_context("spawn"),
                                            initializer=_worker_init, initargs=(str(run_root),))

    def __enter__(self) -> "WorkerPool":
        return self

    def __exit__(self, *exc) -> None:
        self.executor.shutdown(wait=True, cancel_futures=True)


def _safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _print_progress(done: int, total: int, label: str) -> None:
    print(f"  ngspice: {done}/{total} points ({label})", file=sys.stderr, flush=True)
