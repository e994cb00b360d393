# ------------------------------------------------------------------------------------------
# pipe.py  ngspice pipe sessions, their cache and pools
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import json
import math
import os
import queue
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

from .bench import SEED
from .deck import PARSER_VERSION, DeckError, Runner, _sub, ngspice_version, template_text

# part of every session key: bump when a block's text or its reading changes
PIPE_VERSION = "1"
# transients before a fresh start (a counted model load)
RESTART_EVERY = 2000
_PROMPT = re.compile(r"^ngspice \d+ -> ")
_PRINT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|"
                    r"no convergence|simulation interrupted|aborted|failed!", re.I)
_NAME = re.compile(r"[a-z][a-z0-9_]*")
# ngspice's words for a met `stop when`: the expected end of a run with a stop condition, an
# error in any other.
_STOPPED = re.compile(r"condition met: stop|^doAnalyses: pause requested$|"
                      r"^tran simulation interrupted$")
_COND = re.compile(r"(v\([a-z0-9_]+\)) (lt|gt) ([-+0-9.e]+)")


class TranFailed(RuntimeError):
    """A transient that failed after its counted retries, with every attempt's reason."""


@dataclass(frozen=True)
class Tran:
    """One transient: its alters, the analysis, and its values as (name, ngspice expression)."""
    alters: tuple[str, ...]
    tstop: float
    tmax: float
    values: tuple[tuple[str, str], ...]
    options: str = ""            # option line for this run alone
    # meas commands; a value named as its own expression prints the measured vector
    measures: tuple[str, ...] = ()
    # stop condition "v(node) lt|gt VALUE" and the vectors saved for it
    stop: str = ""
    saves: tuple[str, ...] = ()
    # stop condition active after this time (s; 0: from the start)
    stop_after: float = 0.0

    def block(self) -> list[str]:
        # check names and condition
        for name, expr in self.values:
            if not _NAME.fullmatch(name) or name.startswith("sp_"):
                raise DeckError(f"value name '{name}' is not a plain lower-case vector name")
        if self.stop and (not _COND.fullmatch(self.stop) or not self.saves):
            raise DeckError(f"stop condition '{self.stop}' is not 'v(node) lt|gt value' with "
                            "saved vectors")
        # alters, options, condition, analysis
        lines = ["destroy all"]
        if self.stop:
            lines += ["delete all", "save " + " ".join(self.saves)]
        lines += list(self.alters)
        if self.options:
            lines.append(f"option {self.options}")
        if self.stop:
            lines.append(f"stop when {self.stop}"
                         + (f" when time gt {self.stop_after:.9e}" if self.stop_after else ""))
        lines.append(f"tran {self.tmax:.9e} {self.tstop:.9e} 0 {self.tmax:.9e}")
        if self.stop:
            lines.append("delete all")      # the breakpoint ends with its run
        # status, end time, stop flag
        lines += ["echo STATUS $curplot", "let sp_tend = time[length(time)-1]"]
        shown = ["sp_tend"]
        if self.stop:
            node, op, val = _COND.fullmatch(self.stop).groups()
            cond = f"({node}[length(time)-1] {op} {val})"
            if self.stop_after:
                cond += f" * (time[length(time)-1] gt {self.stop_after:.9e})"
            lines.append(f"let sp_stop = {cond}")
            shown.append("sp_stop")
        lines += list(self.measures)
        for name, expr in self.values:
            if expr != name:
                lines.append(f"let {name} = {expr}")
            shown.append(name)
        # one print of every value
        lines.append("print " + " ".join(shown))
        if self.options:
            lines.append("option method=trap")     # the session's options back to the circuit's
        return lines


def joined(lines: list[str]) -> list[str]:
    """A block's commands as few input lines as ngspice takes them, joined by ' ; '.

    A command that names a variable ($) gets a line of its own: ngspice expands a line's
    variables when it reads the line, so `$curplot` after a `tran` on the same line would name
    the plot before it."""
    out, cur = [], []
    for line in lines:
        if ";" in line:
            raise DeckError(f"a pipe command holds ';': {line!r}")
        if "$" in line:
            if cur:
                out.append(" ; ".join(cur))
                cur = []
            out.append(line)
        else:
            cur.append(line)
    if cur:
        out.append(" ; ".join(cur))
    return out


# counted retries, one option each
RETRIES = (
    ("retry 1 of 2: tmax a quarter as long", lambda t: replace(t, tmax=t.tmax / 4)),
    ("retry 2 of 2: method=gear", lambda t: replace(t, options="method=gear")),
)


def parse_block(lines: list[str], tran: Tran) -> dict[str, float]:
    """The values of one block's output, or ValueError with the reason the transient failed."""
    # status and printed values
    plot, got = None, {}
    for raw in lines:
        if _PROMPT.match(raw):
            continue
        line = raw.strip()
        if tran.stop and _STOPPED.search(line):
            continue
        if _ERROR.search(line):
            raise ValueError(f"ngspice: {line}")
        if line.startswith("STATUS "):
            plot = line.split(None, 1)[1]
            continue
        m = _PRINT.match(line)
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"garbled value line: {line}") from None
    # fresh plot, full length or stopped
    if plot is None or not plot.startswith("tran"):
        raise ValueError(f"no fresh tran plot (status plot {plot})")
    tend = got.get("sp_tend")
    if tend is None:
        raise ValueError(f"analysis ended at {tend} s before tstop {tran.tstop:g} s")
    if tend < tran.tstop * (1 - 1e-9):
        if not tran.stop:
            raise ValueError(f"analysis ended at {tend} s before tstop {tran.tstop:g} s")
        if got.get("sp_stop") != 1.0:
            raise ValueError(f"analysis ended at {tend} s before tstop {tran.tstop:g} s, and "
                             f"its stop condition ({tran.stop}) does not hold there")
    # every value a number
    out = {}
    for name, _ in tran.values:
        v = got.get(name)
        if v is None or not math.isfinite(v):
            raise ValueError(f"value {name} missing or not a number")
        out[name] = v
    out["tend"] = tend
    return out


class Store:
    """One session key's cache: block key -> values or failure reason, one JSON-lines file.

    A failure is replayed, not rerun."""

    def __init__(self, runner: Runner, key: str):
        self.runner = runner
        self.cfile = runner.cache_dir / "pipe" / key[:2] / f"{key}.jsonl"
        self.data: dict[str, dict[str, float] | str] = {}
        self.lock = threading.Lock()
        if runner.cache and self.cfile.exists():
            for line in self.cfile.read_text().splitlines():
                try:
                    rec = json.loads(line)
                    self.data[rec["k"]] = rec["v"] if "v" in rec else str(rec["fail"])
                except (ValueError, KeyError, TypeError):
                    continue        # a garbled line is run again

    def get(self, k: str):
        with self.lock:
            return self.data.get(k)

    def put(self, k: str, rec: dict, value) -> None:
        if not self.runner.cache:
            return
        with self.lock:
            self.data[k] = value
            self.cfile.parent.mkdir(parents=True, exist_ok=True)
            with open(self.cfile, "a") as f:
                f.write(json.dumps(rec) + "\n")


def session_key(runner: Runner, text: str, includes: dict[str, str]) -> str:
    h = hashlib.sha256()
    for part in (text, json.dumps(includes, sort_keys=True), runner.model_hash,
                 ngspice_version(), PARSER_VERSION, PIPE_VERSION):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def _cpu_of(pid: int) -> float:
    """A running process's own CPU seconds (user + system) from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class Session:
    """One circuit in one ngspice -p, started on the first transient the cache does not hold,
    in a run folder of its own. Use as a context manager."""

    def __init__(self, runner: Runner, label: str, template: str, globals_: dict[str, str],
                 includes: dict[str, str], store: Store | None = None):
        self.runner = runner
        self.label = label
        self.template = template
        self.text = _sub(template_text(template), {"RETRY_NOTE": "pipe session", **globals_},
                         partial=False)
        self.includes = includes
        self.key = session_key(runner, self.text, includes)
        self.store = store if store is not None else Store(runner, self.key)
        if self.store.cfile.name != f"{self.key}.jsonl":
            raise DeckError(f"{label}: a store of another circuit")
        self.proc: subprocess.Popen | None = None
        self.folder: Path | None = None
        self.sent = 0
        self.since_start = 0
        self.transients = 0
        self.cached = 0
        self.starts = 0
        self.cpu_s = 0.0             # ngspice CPU of this session's processes (each stopped)
        self.closed = False

    # process
    def _start(self) -> None:
        # run folder
        if self.folder is None:
            self.folder = self.runner.session_folder()
            for name, body in self.includes.items():
                (self.folder / name).write_text(body)
            (self.folder / "circuit.sp").write_text(self.text)
        # start, settings, load CPU
        env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(self.folder))
        with self.runner.slots:
            self.proc = subprocess.Popen(["ngspice", "-p", "circuit.sp"], cwd=self.folder,
                                         env=env, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True, bufsize=1)
            self.starts += 1
            with self.runner._lock:
                self.runner.counts.decks += 1
                self.runner.counts.model_loads += 1
            try:
                lines = self._send(["set num_threads=1", "set numdgt=15", f"set rndseed={SEED}"])
            except EOFError as exc:
                self._stop()
                raise TranFailed(f"{self.label}: ngspice stopped while the circuit loaded: "
                                 f"{exc}") from None
            try:
                load_cpu = _cpu_of(self.proc.pid)
            except (OSError, IndexError, ValueError):
                load_cpu = 0.0      # the process has gone: its failure follows below
            with self.runner._lock:
                self.runner.counts.model_load_cpu_s += load_cpu
                self.runner.counts.measured_loads += 1
                self.runner.counts.charge(self.template, loads=1, load_cpu=load_cpu)
        bad = [l.strip() for l in lines if not _PROMPT.match(l) and _ERROR.search(l)]
        if bad:
            self._stop()
            raise TranFailed(f"{self.label}: the circuit did not load: {bad[0]}")

    def _send(self, lines: list[str]) -> list[str]:
        self.sent += 1
        mark = f"SP_DONE_{self.sent}"
        text = "\n".join(joined(lines)) + "\n"
        with open(self.folder / "commands.sp", "a") as f:
            f.write(text)
        try:
            self.proc.stdin.write(text + f"echo {mark}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            raise EOFError(f"ngspice stopped: {exc}") from exc
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise EOFError("ngspice stopped before the block ended")
            if line.strip() == mark:
                return out
            out.append(line.rstrip("\n"))

    def _stop(self) -> None:
        if self.proc is None:
            return
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.proc.stdout.read()
        self.proc.stdout.close()
        _, _, ru = os.wait4(self.proc.pid, 0)
        self.cpu_s += ru.ru_utime + ru.ru_stime
        with self.runner._lock:
            self.runner.counts.ngspice_cpu_s += ru.ru_utime + ru.ru_stime
            self.runner.counts.charge(self.template, cpu=ru.ru_utime + ru.ru_stime)
        self.proc = None

    def close(self) -> None:
        self.closed = True
        self._stop()
        self.folder = None

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    # transients
    def _cache_key(self, block: list[str]) -> str:
        return hashlib.sha256("\n".join(block).encode()).hexdigest()

    def _once(self, tran: Tran) -> dict[str, float]:
        # cache hit
        block = tran.block()
        k = self._cache_key(block)
        hit = self.store.get(k)
        if hit is not None:
            self.cached += 1
            with self.runner._lock:
                self.runner.counts.cached_transients += 1
            if isinstance(hit, str):
                raise ValueError(hit)
            return dict(hit)
        # start or restart
        if self.closed:
            raise TranFailed(f"{self.label}: the session is closed")
        if self.proc is not None and self.since_start >= RESTART_EVERY:
            self._stop()
        if self.proc is None:
            self._start()
            self.since_start = 0
        # run the block
        self.since_start += 1
        try:
            with self.runner.slots:
                lines = self._send(block)
        except EOFError as exc:
            self._stop()
            raise ValueError(str(exc)) from None
        finally:
            self.transients += 1
            with self.runner._lock:
                self.runner.counts.transients += 1
                self.runner.counts.charge(self.template, transients=1)
        # read and store
        try:
            vals = parse_block(lines, tran)
        except ValueError as exc:
            self.store.put(k, {"k": k, "fail": str(exc)}, str(exc))
            raise
        self.store.put(k, {"k": k, "v": vals}, vals)
        return vals

    def run(self, tran: Tran, retries=RETRIES,
            check: Callable[[dict[str, float]], str | None] | None = None) -> dict[str, float]:
        """The transient's values (and `tend`); its counted retries where it fails, each
        changing one stated option; TranFailed with every attempt's reason where all fail.
        `check` is a measurement's own test of the values (a reason, or None), failing the run
        like an ngspice error."""
        reasons = []
        for n, (note, change) in enumerate((("first run", None), *retries)):
            t = change(tran) if change else tran
            if n:
                with self.runner._lock:
                    self.runner.counts.retried_entries += 1
            try:
                vals = self._once(t)
                why = check(vals) if check else None
                if why is None:
                    return vals
                reasons.append(f"{note}: {why}")
            except ValueError as exc:
                reasons.append(f"{note}: {exc}")
        with self.runner._lock:
            self.runner.counts.failed_entries += 1
        raise TranFailed(f"{self.label}: " + "; ".join(reasons))


class Pool:
    """Up to one session of one circuit per worker, started as transients need them and kept
    across calls until closed (model loads: at most one per worker), sharing one cache store.
    `map` runs a list of transients in parallel and gives each its values or its TranFailed."""

    def __init__(self, runner: Runner, label: str, template: str, globals_: dict[str, str],
                 includes: dict[str, str], size: int | None = None):
        self.runner = runner
        self.label = label
        self.args = (template, globals_, includes)
        self.size = size or runner.workers
        first = Session(runner, label, template, globals_, includes)
        self.store = first.store
        self.made = [first]
        self.idle: queue.LifoQueue[Session] = queue.LifoQueue()
        self.idle.put(first)
        self.lock = threading.Lock()
        self.closed = False

    def _take(self) -> Session:
        try:
            return self.idle.get_nowait()
        except queue.Empty:
            pass
        with self.lock:
            if self.closed:
                raise TranFailed(f"{self.label}: the pool is closed")
            if len(self.made) < self.size:
                s = Session(self.runner, f"{self.label} #{len(self.made)}", *self.args,
                            store=self.store)
                self.made.append(s)
                return s
        return self.idle.get()

    def run(self, tran: Tran, retries=RETRIES, check=None) -> dict[str, float]:
        s = self._take()
        try:
            return s.run(tran, retries, check)
        finally:
            self.idle.put(s)

    def map(self, trans: list[Tran], retries=RETRIES, check=None) -> list:
        """Each transient's values, or the TranFailed it ended with, in the order given."""
        def one(t):
            try:
                return self.run(t, retries, check)
            except TranFailed as exc:
                return exc
        if len(trans) <= 1:
            return [one(t) for t in trans]
        with ThreadPoolExecutor(max_workers=min(self.size, len(trans))) as ex:
            return list(ex.map(one, trans))

    @property
    def starts(self) -> int:
        return sum(s.starts for s in self.made)

    @property
    def transients(self) -> int:
        return sum(s.transients for s in self.made)

    @property
    def cached(self) -> int:
        return sum(s.cached for s in self.made)

    def close(self) -> None:
        with self.lock:
            self.closed = True
        for s in self.made:
            s.close()

    def __enter__(self) -> "Pool":
        return self

    def __exit__(self, *exc) -> None:
        self.close()
