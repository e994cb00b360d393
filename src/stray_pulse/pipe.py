"""ngspice in pipe mode: one circuit, its models loaded once, then transients one at a time.

A search whose next height depends on the last result (the noise-immunity search of the build
and of the own checks) drives one session: `ngspice -p` reads a circuit deck (a template in
decks/ with no .control block), loads the models once, and then takes each transient as a
block of commands on its standard input. A block sets the run's waveforms and load with
`alter`, runs one `tran` after `destroy all`, prints the plot name, the last time point and
the requested vectors at full precision (`print` with numdgt=15; `echo` and `meas` keep six or
seven digits, too few for a slope from two runs 4 mV apart), and ends with an echo of a
sentinel. An ngspice error, a stale plot, a short end time or a value that is not a number
fails that transient alone (design review F6); counted retries each change one stated option
(tmax a quarter as long, then method=gear). A session whose ngspice has stopped is started
again, and that start is counted as a model load.

Cache (design review F15): each transient's values are stored under the session's key (the
circuit text with no project path in it, the included files, the model tree's hash, the ngspice
version, the parser version) and the block's own text, in one JSON-lines file per session key.
A session whose transients are all cached starts no ngspice.

The commands each session sent are written to `commands.sp` beside `circuit.sp` in its run
folder, so `ngspice -p circuit.sp < commands.sp` repeats the session by hand.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .bench import SEED
from .deck import PARSER_VERSION, DeckError, Runner, _sub, ngspice_version, template_text

# Part of every session key: bump when the block's text or its reading changes.
PIPE_VERSION = "1"
_PROMPT = re.compile(r"^ngspice \d+ -> ")
_PRINT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|"
                    r"no convergence|simulation interrupted|aborted|failed!", re.I)
_NAME = re.compile(r"[a-z][a-z0-9_]*")


class TranFailed(RuntimeError):
    """A transient that failed after its counted retries; carries every attempt's reason."""


@dataclass(frozen=True)
class Tran:
    """One transient of a session: the alters that set it up, the analysis, and the vectors
    printed after it, each (name, ngspice expression over the analysis' vectors)."""
    alters: tuple[str, ...]
    tstop: float
    tmax: float
    values: tuple[tuple[str, str], ...]
    options: str = ""            # an `option` line for this transient alone (a retry's change)

    def block(self) -> list[str]:
        for name, _ in self.values:
            if not _NAME.fullmatch(name) or name.startswith("sp_"):
                raise DeckError(f"value name '{name}' is not a plain lower-case vector name")
        lines = ["destroy all", *self.alters]
        if self.options:
            lines.append(f"option {self.options}")
        lines += [f"tran {self.tmax:.9e} {self.tstop:.9e} 0 {self.tmax:.9e}",
                  "echo STATUS $curplot",
                  "let sp_tend = time[length(time)-1]", "print sp_tend"]
        for name, expr in self.values:
            lines += [f"let {name} = {expr}", f"print {name}"]
        if self.options:
            lines.append("option method=trap")     # the session's options back to the circuit's
        return lines


# The counted retries of a failed transient: each changes one stated option (F6).
RETRIES = (
    ("retry 1 of 2: tmax a quarter as long", lambda t: Tran(t.alters, t.tstop, t.tmax / 4,
                                                           t.values, t.options)),
    ("retry 2 of 2: method=gear", lambda t: Tran(t.alters, t.tstop, t.tmax, t.values,
                                                "method=gear")),
)


def parse_block(lines: list[str], tran: Tran) -> dict[str, float]:
    """The values of one block's output, or ValueError with the reason the transient failed."""
    plot, got = None, {}
    for raw in lines:
        if _PROMPT.match(raw):
            continue
        line = raw.strip()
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
    if plot is None or not plot.startswith("tran"):
        raise ValueError(f"no fresh tran plot (status plot {plot})")
    tend = got.get("sp_tend")
    if tend is None or tend < tran.tstop * (1 - 1e-9):
        raise ValueError(f"analysis ended at {tend} s before tstop {tran.tstop:g} s")
    out = {}
    for name, _ in tran.values:
        v = got.get(name)
        if v is None or not math.isfinite(v):
            raise ValueError(f"value {name} missing or not a number")
        out[name] = v
    out["tend"] = tend
    return out


class Session:
    """One circuit in one ngspice -p, started on the first transient the cache does not hold.
    Use as a context manager; it holds one of the runner's run folders (one worker) while its
    ngspice runs."""

    def __init__(self, runner: Runner, label: str, template: str, globals_: dict[str, str],
                 includes: dict[str, str]):
        self.runner = runner
        self.label = label
        self.text = _sub(template_text(template), {"RETRY_NOTE": "pipe session", **globals_},
                         partial=False)
        self.includes = includes
        h = hashlib.sha256()
        for part in (self.text, json.dumps(includes, sort_keys=True), runner.model_hash,
                     ngspice_version(), PARSER_VERSION, PIPE_VERSION):
            h.update(part.encode())
            h.update(b"\0")
        self.key = h.hexdigest()
        self.cfile = runner.cache_dir / "pipe" / self.key[:2] / f"{self.key}.jsonl"
        # block key -> values, or the reason a run failed (a failure is replayed, not rerun)
        self.cache: dict[str, dict[str, float] | str] = {}
        if runner.cache and self.cfile.exists():
            for line in self.cfile.read_text().splitlines():
                try:
                    rec = json.loads(line)
                    self.cache[rec["k"]] = rec["v"] if "v" in rec else str(rec["fail"])
                except (ValueError, KeyError, TypeError):
                    continue        # a garbled line is run again
        self.proc: subprocess.Popen | None = None
        self.folder: Path | None = None
        self.sent = 0
        self.transients = 0
        self.cached = 0
        self.starts = 0
        self.closed = False

    # -- process ---------------------------------------------------------------------------
    def _start(self) -> None:
        if self.folder is None:
            self.folder = self.runner._folders.get()
            for f in self.folder.iterdir():
                if f.is_file():
                    f.unlink()
            for name, body in self.includes.items():
                (self.folder / name).write_text(body)
            (self.folder / "circuit.sp").write_text(self.text)
        env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(self.folder))
        self.proc = subprocess.Popen(["ngspice", "-p", "circuit.sp"], cwd=self.folder, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.starts += 1
        with self.runner._lock:
            self.runner.counts.decks += 1
            self.runner.counts.model_loads += 1
        try:
            lines = self._send(["set num_threads=1", "set numdgt=15", f"set rndseed={SEED}"])
        except EOFError as exc:
            self._stop()
            raise TranFailed(f"{self.label}: ngspice stopped while the circuit loaded: {exc}") \
                from None
        bad = [l.strip() for l in lines if not _PROMPT.match(l) and _ERROR.search(l)]
        if bad:
            self._stop()
            raise TranFailed(f"{self.label}: the circuit did not load: {bad[0]}")

    def _send(self, lines: list[str]) -> list[str]:
        self.sent += 1
        mark = f"SP_DONE_{self.sent}"
        with open(self.folder / "commands.sp", "a") as f:
            f.write("\n".join(lines) + "\n")
        try:
            self.proc.stdin.write("\n".join(lines) + f"\necho {mark}\n")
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
        with self.runner._lock:
            self.runner.counts.ngspice_cpu_s += ru.ru_utime + ru.ru_stime
        self.proc = None

    def close(self) -> None:
        self.closed = True
        self._stop()
        if self.folder is not None:
            self.runner._folders.put(self.folder)
            self.folder = None

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    # -- transients ------------------------------------------------------------------------
    def _cache_key(self, block: list[str]) -> str:
        return hashlib.sha256("\n".join(block).encode()).hexdigest()

    def _once(self, tran: Tran) -> dict[str, float]:
        block = tran.block()
        k = self._cache_key(block)
        if k in self.cache:
            self.cached += 1
            with self.runner._lock:
                self.runner.counts.cached_transients += 1
            hit = self.cache[k]
            if isinstance(hit, str):
                raise ValueError(hit)
            return dict(hit)
        if self.closed:
            raise TranFailed(f"{self.label}: the session is closed")
        if self.proc is None:
            self._start()
        try:
            lines = self._send(block)
        except EOFError as exc:
            self._stop()
            raise ValueError(str(exc)) from None
        finally:
            self.transients += 1
            with self.runner._lock:
                self.runner.counts.transients += 1
        try:
            vals = parse_block(lines, tran)
        except ValueError as exc:
            self._store(k, {"k": k, "fail": str(exc)}, str(exc))
            raise
        self._store(k, {"k": k, "v": vals}, vals)
        return vals

    def _store(self, k: str, rec: dict, value) -> None:
        if self.runner.cache:
            self.cache[k] = value
            self.cfile.parent.mkdir(parents=True, exist_ok=True)
            with open(self.cfile, "a") as f:
                f.write(json.dumps(rec) + "\n")

    def run(self, tran: Tran) -> dict[str, float]:
        """The transient's values (and `tend`); its counted retries where it fails; TranFailed
        with every attempt's reason where all fail."""
        reasons = []
        for n, (note, change) in enumerate((("first run", None), *RETRIES)):
            t = change(tran) if change else tran
            if n:
                with self.runner._lock:
                    self.runner.counts.retried_entries += 1
            try:
                return self._once(t)
            except ValueError as exc:
                reasons.append(f"{note}: {exc}")
        with self.runner._lock:
            self.runner.counts.failed_entries += 1
        raise TranFailed(f"{self.label}: " + "; ".join(reasons))
