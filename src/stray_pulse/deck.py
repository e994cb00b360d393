# ------------------------------------------------------------------------------------------
# deck.py  Deck filling, batch runs, entry status and cache
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import tempfile
import threading
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

# part of the cache key: bump when the reading of ngspice output changes
PARSER_VERSION = "2"
ENTRY_BEGIN = "@ENTRY_BEGIN@"
ENTRY_END = "@ENTRY_END@"
_PLACEHOLDER = re.compile(r"@[A-Z][A-Z0-9_]*@")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ERROR = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|"
                    r"no convergence|simulation interrupted|aborted", re.I)


class DeckError(RuntimeError):
    """A deck that cannot be filled or an ngspice that cannot run."""


class EntryFailed(RuntimeError):
    """A table entry whose run failed after its retries, with the reasons."""


@dataclass
class Entry:
    key: str                      # unique within the deck; [A-Za-z0-9_.]
    values: dict[str, str]        # the entry section's placeholders
    measures: list[str]           # names the entry must echo as MEAS lines
    analysis: str = "tran"        # plot prefix the status line must show
    tstop: float | None = None    # the analysis' last time point (tran); None for dc
    data: list[str] = field(default_factory=list)  # files the entry writes (raw, or wrdata text)


@dataclass
class Retry:
    """One counted retry: a note written into the deck, and the one option it changes."""
    note: str
    globals_update: dict[str, str] = field(default_factory=dict)
    entry_update: Callable[[Entry], Entry] | None = None


@dataclass
class DeckSpec:
    name: str                      # label for logs and counts
    template: str                  # file name in stray_pulse/decks/, or a path
    globals: dict[str, str]
    entries: list[Entry]
    include_files: dict[str, str]  # file name in the run folder -> text (e.g. the cell netlist)
    retries: list[Retry] = field(default_factory=list)
    # measurement's own test of an entry: a reason to fail it (retried as any failure), or None
    check: Callable[[Entry, dict[str, float]], str | None] | None = None


@dataclass
class EntryResult:
    key: str
    ok: bool
    measures: dict[str, float] = field(default_factory=dict)
    data: dict[str, list[list[float]]] = field(default_factory=dict)
    reason: str = ""
    attempts: int = 1
    note: str = ""
    # ROW records by name, one per run of a search
    rows: dict[str, list[list[float]]] = field(default_factory=dict)


@dataclass
class Counts:
    decks: int = 0
    model_loads: int = 0
    transients: int = 0
    dc_sweeps: int = 0
    cached_decks: int = 0
    cached_transients: int = 0    # pipe sessions' transients served by the cache
    retried_entries: int = 0
    failed_entries: int = 0
    ngspice_cpu_s: float = 0.0
    # Load CPU is measured for pipe sessions only (once the circuit has loaded); a batch deck's
    # load is not measured apart from its runs.
    model_load_cpu_s: float = 0.0
    measured_loads: int = 0
    wall_s: float = 0.0
    cores: int = 0
    # per template: ngspice CPU, transients, model loads, load CPU
    by_template: dict = field(default_factory=dict)

    def charge(self, template: str, cpu: float = 0.0, transients: int = 0, loads: int = 0,
               load_cpu: float = 0.0) -> None:
        k = Path(template).stem
        d = self.by_template.setdefault(k, {"cpu_s": 0.0, "transients": 0, "model_loads": 0,
                                            "load_cpu_s": 0.0})
        d["cpu_s"] += cpu
        d["transients"] += transients
        d["model_loads"] += loads
        d["load_cpu_s"] += load_cpu

    def add(self, other: "Counts") -> None:
        for k, d in other.by_template.items():
            self.charge(k, d["cpu_s"], d["transients"], d["model_loads"], d["load_cpu_s"])
        for k in ("decks", "model_loads", "transients", "dc_sweeps", "cached_decks",
                  "cached_transients", "retried_entries", "failed_entries", "measured_loads"):
            setattr(self, k, getattr(self, k) + getattr(other, k))
        self.ngspice_cpu_s += other.ngspice_cpu_s
        self.model_load_cpu_s += other.model_load_cpu_s


# filling
def template_text(template: str) -> str:
    p = Path(template)
    if p.is_file():
        return p.read_text()
    q = Path(__file__).parent / "decks" / template
    if not q.is_file():
        raise DeckError(f"no deck template {template}")
    return q.read_text()


def fill(template: str, globals_: dict[str, str], entries: list[Entry]) -> str:
    """The deck text: the entry section once per entry, then every placeholder filled.

    A placeholder left unfilled is an error, never an empty string."""
    lines = template.splitlines()
    try:
        b = next(i for i, l in enumerate(lines) if ENTRY_BEGIN in l)
        e = next(i for i, l in enumerate(lines) if ENTRY_END in l)
    except StopIteration as exc:
        raise DeckError("template has no entry section") from exc
    section = "\n".join(lines[b + 1:e])
    body = []
    for ent in entries:
        if not re.fullmatch(r"[A-Za-z0-9_.]+", ent.key):
            raise DeckError(f"entry key '{ent.key}' has characters ngspice would split")
        body.append(_sub(section, {**ent.values, "KEY": ent.key}, partial=True))
    text = "\n".join(lines[:b + 1] + body + lines[e:]) + "\n"
    text = _sub(text, globals_, partial=False)
    return text


def _sub(text: str, values: dict[str, str], partial: bool) -> str:
    def rep(m):
        k = m.group(0)[1:-1]
        if k in ("ENTRY_BEGIN", "ENTRY_END"):
            return m.group(0)
        if k in values:
            return str(values[k])
        if partial:
            return m.group(0)
        raise DeckError(f"placeholder {m.group(0)} left unfilled")
    return _PLACEHOLDER.sub(rep, text)


# parsing
def parse_output(log: str, entries: list[Entry], folder: Path | None = None) -> dict[str, EntryResult]:
    """Each entry's result from the ENTRY/STATUS/TEND/MEAS lines of an ngspice log."""
    blocks: dict[str, list[str]] = {}
    cur = None
    for line in log.splitlines():
        m = re.match(r"^\s*ENTRY\s+(\S+)\s*$", line)
        if m:
            cur = m.group(1)
            blocks[cur] = []
            continue
        if cur is not None:
            blocks[cur].append(line)
    out = {}
    for ent in entries:
        out[ent.key] = _parse_entry(ent, blocks.get(ent.key), folder)
    return out


def _parse_entry(ent: Entry, lines: list[str] | None, folder: Path | None) -> EntryResult:
    r = EntryResult(ent.key, ok=False)
    if lines is None:
        r.reason = "entry never started (ngspice stopped before it)"
        return r
    # records, status, end time, measures
    errs = [l.strip() for l in lines if _ERROR.search(l)]
    plot, tend, meas, recs = None, None, {}, {}
    for l in lines:
        m = re.match(r"^\s*ROW\s+(\S+)\s+(\S+)((?:\s+\S+)+)\s*$", l)
        if m and m.group(1) == ent.key:
            try:
                recs.setdefault(m.group(2), []).append([float(x) for x in m.group(3).split()])
            except ValueError:
                r.reason = f"garbled ROW line: {l.strip()}"
                return r
        m = re.match(r"^\s*STATUS\s+(\S+)\s+(\S+)\s*$", l)
        if m and m.group(1) == ent.key:
            plot = m.group(2)
        m = re.match(r"^\s*TEND\s+(\S+)\s+(%s)\s*$" % _NUMBER, l)
        if m and m.group(1) == ent.key:
            tend = float(m.group(2))
        m = re.match(r"^\s*MEAS\s+(\S+)\s+(\S+)\s+(%s)\s*$" % _NUMBER, l)
        if m and m.group(1) == ent.key:
            meas[m.group(2)] = float(m.group(3))
    # judge the entry
    r.rows = recs
    if errs:
        r.reason = "ngspice: " + errs[0]
        return r
    if plot is None or not plot.startswith(ent.analysis):
        r.reason = f"no fresh {ent.analysis} plot (status plot {plot})"
        return r
    if ent.tstop is not None:
        if tend is None or tend < ent.tstop * (1 - 2e-5):  # echo prints 6 digits
            r.reason = f"analysis ended at {tend} s before tstop {ent.tstop} s"
            return r
    missing = [n for n in ent.measures if n not in meas or not math.isfinite(meas[n])]
    if missing:
        r.reason = "measure failed: " + ", ".join(missing)
        return r
    # data files
    r.measures = {n: meas[n] for n in ent.measures}
    for f in ent.data:
        p = (folder / f) if folder else Path(f)
        try:
            rows = read_raw(p) if f.endswith(".raw") else \
                [[float(x) for x in l.split()] for l in p.read_text().splitlines() if l.strip()]
        except Exception as exc:  # spicelib raises its own types for a garbled file
            r.reason = f"data file {f} missing or garbled: {exc}"
            return r
        if not rows:
            r.reason = f"data file {f} is empty"
            return r
        r.data[f] = rows
    r.ok = True
    return r


def read_raw(path: Path) -> list[list[float]]:
    """Rows of an ngspice raw file (spicelib): the scale first, then each saved vector."""
    from spicelib import RawRead
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} does not exist")
    raw = RawRead(str(path), dialect="ngspice", verbose=False)
    cols = [raw.get_trace(n).get_wave() for n in raw.get_trace_names()]
    return [[float(v) for v in row] for row in zip(*cols)]


# running
_VERSION_LOCK = threading.Lock()
_NGSPICE_VERSION: str | None = None


def ngspice_version() -> str:
    global _NGSPICE_VERSION
    with _VERSION_LOCK:
        if _NGSPICE_VERSION is None:
            exe = shutil.which("ngspice")
            if not exe:
                raise DeckError("ngspice is not on PATH")
            out = subprocess.run([exe, "-v"], capture_output=True, text=True).stdout
            m = re.search(r"ngspice-(\S+)", out)
            if not m:
                raise DeckError(f"cannot read the ngspice version from: {out[:200]}")
            _NGSPICE_VERSION = m.group(1)
        return _NGSPICE_VERSION


def usable_cores() -> int:
    """Cores this process may use: the affinity mask, capped by the cgroup's cpu.max quota."""
    n = len(os.sched_getaffinity(0))
    try:
        quota, period = Path("/sys/fs/cgroup/cpu.max").read_text().split()[:2]
        if quota != "max":
            n = min(n, max(1, math.ceil(int(quota) / int(period))))
    except (OSError, ValueError):
        pass  # no cgroup v2 limit: the affinity mask alone
    return max(1, n)


class Runner:
    """Runs decks in a pool: one run folder and one single-threaded ngspice per worker.

    Every ngspice, deck or pipe session, works only while it holds one of the CPU slots."""

    def __init__(self, build: Path, model_hash: str, workers: int | None = None,
                 cache: bool = True, log: Callable[[str], None] | None = None):
        self.build = Path(build)
        self.cache_dir = self.build / "cache"
        # run folders of this process alone
        (self.build / "run").mkdir(parents=True, exist_ok=True)
        self.run_dir = Path(tempfile.mkdtemp(prefix=f"p{os.getpid()}-", dir=self.build / "run"))
        self.model_hash = model_hash
        self.workers = workers or usable_cores()
        self.cache = cache
        self.counts = Counts(cores=self.workers)
        self._lock = threading.Lock()
        self.slots = threading.BoundedSemaphore(self.workers)
        self._sessions = 0
        self._folders: queue.Queue[Path] = queue.Queue()
        for i in range(self.workers):
            d = self.run_dir / f"w{i}"
            d.mkdir(parents=True, exist_ok=True)
            self._folders.put(d)
        self.log = log or (lambda s: None)

    def session_folder(self) -> Path:
        """A new run folder for one pipe session."""
        with self._lock:
            self._sessions += 1
            d = self.run_dir / f"s{self._sessions}"
        d.mkdir(parents=True, exist_ok=True)
        return d

    # cache key
    def key(self, text: str, includes: dict[str, str]) -> str:
        h = hashlib.sha256()
        for part in (text, json.dumps(includes, sort_keys=True), self.model_hash,
                     ngspice_version(), PARSER_VERSION):
            h.update(part.encode())
            h.update(b"\0")
        return h.hexdigest()

    def run(self, spec: DeckSpec) -> dict[str, EntryResult]:
        """One deck, then its counted retries for the entries that failed."""
        results = self._run_once(spec, spec.entries, spec.globals, note="")
        # counted retries of the failed entries
        for attempt, retry in enumerate(spec.retries, start=1):
            failed = [e for e in spec.entries if not results[e.key].ok]
            if not failed:
                break
            ents = [retry.entry_update(e) if retry.entry_update else e for e in failed]
            g = {**spec.globals, **retry.globals_update}
            note = f"retry {attempt} of {len(spec.retries)}: {retry.note}"
            with self._lock:
                self.counts.retried_entries += len(ents)
            again = self._run_once(spec, ents, g, note=note)
            for e in failed:
                r = again[e.key]
                r.attempts = attempt + 1
                r.note = note
                if not r.ok:
                    r.reason = f"{results[e.key].reason}; after {note}: {r.reason}"
                results[e.key] = r
        with self._lock:
            self.counts.failed_entries += sum(1 for r in results.values() if not r.ok)
        return results

    @staticmethod
    def _checked(spec: DeckSpec, entries: list[Entry], results: dict[str, EntryResult]):
        if spec.check:
            for e in entries:
                r = results[e.key]
                if r.ok:
                    why = spec.check(e, r.measures)
                    if why:
                        r.ok, r.reason = False, why
        return results

    def _run_once(self, spec: DeckSpec, entries: list[Entry], globals_: dict[str, str],
                  note: str) -> dict[str, EntryResult]:
        g = dict(globals_)
        g.setdefault("RETRY_NOTE", note or "first run")
        text = fill(template_text(spec.template), g, entries)
        k = self.key(text, spec.include_files)
        # cached deck
        cfile = self.cache_dir / k[:2] / f"{k}.json"
        if self.cache and cfile.exists():
            try:
                stored = json.loads(cfile.read_text())
                results = {key: EntryResult(**v) for key, v in stored.items()}
                if set(results) == {e.key for e in entries}:
                    with self._lock:
                        self.counts.cached_decks += 1
                    return self._checked(spec, entries, results)
            except (ValueError, TypeError):
                pass  # a garbled cache file is run again
        # run ngspice in a free worker folder
        folder = self._folders.get()
        try:
            for f in folder.iterdir():
                if f.is_file():
                    f.unlink()
            for name, body in spec.include_files.items():
                (folder / name).write_text(body)
            deck = folder / "deck.sp"
            deck.write_text(text)
            logf = folder / "ngspice.log"
            env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
            with self.slots:
                proc = subprocess.Popen(["ngspice", "-b", "-o", logf.name, deck.name],
                                        cwd=folder, env=env, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
                stdout = proc.stdout.read()
                proc.stdout.close()
                # wait4 gives this child's own CPU time, exact also with parallel workers
                _, status, ru = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
            cpu = ru.ru_utime + ru.ru_stime
            log = logf.read_text() if logf.exists() else ""
            results = parse_output(log + "\n" + stdout, entries, folder)
            # ngspice 45 in batch mode exits 1 when the deck's last analysis aborted; entries that
            # finished before it keep their own complete status.
            if proc.returncode != 0:
                for r in results.values():
                    if not r.ok:
                        r.reason += f" (ngspice exit {proc.returncode})"
            with self._lock:
                self.counts.decks += 1
                self.counts.model_loads += 1
                # a search echoes one ROW "run" record per transient; other entries run one
                n_tran = sum(len(results[e.key].rows.get("run", [])) or 1
                             for e in entries if e.analysis == "tran")
                self.counts.transients += n_tran
                self.counts.dc_sweeps += sum(1 for e in entries if e.analysis == "dc")
                self.counts.ngspice_cpu_s += cpu
                self.counts.charge(spec.template, cpu=cpu, transients=n_tran, loads=1)
            results = self._checked(spec, entries, results)
            self.log(f"deck {spec.name}{' (' + note + ')' if note else ''}: "
                     f"{sum(r.ok for r in results.values())}/{len(results)} entries ok")
        finally:
            self._folders.put(folder)
        # store only an all-ok deck
        if self.cache and all(r.ok for r in results.values()):
            cfile.parent.mkdir(parents=True, exist_ok=True)
            tmp = cfile.with_suffix(".tmp%d" % threading.get_ident())
            tmp.write_text(json.dumps({k2: v.__dict__ for k2, v in results.items()}))
            tmp.replace(cfile)
        return results
