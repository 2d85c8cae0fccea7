# ---------------------------------------------------------------------------
# ngspice.py
# ngspice sessions, batch runs and process control
# ---------------------------------------------------------------------------

from __future__ import annotations

import ctypes
import os
import re
import shutil
import signal
import subprocess
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from .errors import YokeError

# The kit's start-up settings (sky130A libs.tech/ngspice/spinit) come first,
# because without ngbehavior=hsa ngspice picks another BSIM4 bin of
# pfet_01v8 at ff and its rise delays come out up to 5% slow
SPICEINIT        = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
INPUTRC          = "set history-size 0\n"
PR_SET_PDEATHSIG = 1

# Any of these in ngspice's output voids the run
FAILURE = re.compile(
    r"\berror\b|timestep too small|aborted|no such|interrupted|could not find|unknown model|"
    r"singular matrix|stepping failed|there aren't any circuits",
    re.IGNORECASE,
)

# ngspice's account of a netlist it could not expand, quoted when it exits
NETLIST_FAULT = re.compile(r"expression err|not found|undefined parameter", re.IGNORECASE)

# ngspice's report of a .meas that found no value
MEASURE_FAILED = re.compile(r"^\s*\.meas\S*\s+tran\s+\w+\b.*\bfailed", re.IGNORECASE)

# ngspice's report of a deck that its source command could not open
SOURCE_FAILED = re.compile(r"command 'source' failed", re.IGNORECASE)

# ngspice's source splits a file name at white space, and a quote ends it
UNREADABLE = re.compile(r"[\s'\"]")


class SimulationError(YokeError):
    pass


class SessionError(SimulationError):
    """A fault of the run folder or of ngspice's start, which says nothing of the cell."""


class MeasureFailure(YokeError, ValueError):
    pass


def executable() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH; install ngspice 45 or add it to PATH")
    return path


def version() -> str:
    process = _start([executable(), "--version"], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                     text=True)
    try:
        output, _ = process.communicate()
    finally:
        _end(process)
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SimulationError("ngspice --version printed no version line")


def template(name: str) -> Template:
    text = resources.files("yoke").joinpath("decks", name).read_text(encoding="utf-8")
    return Template(text)


def prepare_folder(folder: Path) -> None:
    """Make a run folder whose .spiceinit holds the kit's start-up and one thread.

    OMP_NUM_THREADS is not honoured by ngspice, so the thread count must
    come from a .spiceinit in the working folder.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


# ---------------------------------------------------------------------------
# Process control
# ---------------------------------------------------------------------------

# Live ngspice processes of this process, by pid
_running: dict[int, subprocess.Popen] = {}

# A forked worker starts with its own empty list, so it never kills the
# runs of the process it was forked from
os.register_at_fork(after_in_child=_running.clear)

_libc = ctypes.CDLL(None, use_errno=True)


def die_with_parent(number: int = signal.SIGKILL, parent: int | None = None) -> None:
    """Have the kernel send a signal to this process when its parent ends.

    The kernel sends it when the thread that forked ends, so a session
    must be opened on a thread that outlives it. A parent that ended
    before the prctl took effect is caught by the parent pid check.
    """
    if _libc.prctl(PR_SET_PDEATHSIG, number, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if parent is not None and os.getppid() != parent:
        os._exit(1)


def _start(arguments: list[str], **options) -> subprocess.Popen:
    parent = os.getpid()
    process = subprocess.Popen(arguments, preexec_fn=lambda: die_with_parent(signal.SIGKILL, parent), **options)
    _running[process.pid] = process
    return process


def _end(process: subprocess.Popen) -> None:
    """Kill a process unless it has ended, reap it and forget it."""
    # Popen.wait takes a lock that an interrupted wait may hold, so the
    # child is reaped with waitpid to stay safe inside a signal handler
    try:
        process.kill()
    except OSError:
        pass
    if process.returncode is None:
        try:
            _, status = os.waitpid(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        except ChildProcessError:
            process.returncode = -signal.SIGKILL
    _running.pop(process.pid, None)


def running() -> list[int]:
    """Process ids of the live ngspice runs that this process started."""
    return list(_running)


def stop_all() -> None:
    """Kill and reap every ngspice process that this process started."""
    for process in list(_running.values()):
        _end(process)


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------


class Session:
    """One ngspice process that loads a deck once and runs many batches."""

    def __init__(self, folder: Path, deck: Path):
        self.folder = Path(folder)
        self.deck = Path(deck)
        self.batches = 0
        self.process: subprocess.Popen | None = None
        self.log = None

    def __enter__(self) -> "Session":
        # The deck is named relative to the run folder, which is ngspice's
        # working folder, so that a space above the run folder never
        # reaches the source command
        home = self.folder.resolve()
        name = os.path.relpath(self.deck.resolve(), home)
        if UNREADABLE.search(name):
            raise SessionError(f"ngspice's source cannot read the deck name {name!r} from {self.folder}; "
                               "give the deck a name without spaces or quotes")
        try:
            prepare_folder(self.folder)
            (home / ".inputrc").write_text(INPUTRC)
            self.log = (self.folder / "session.log").open("w")
        except OSError as error:
            raise SessionError(f"ngspice cannot start in {self.folder} ({error.strerror or error}); "
                               "give an output folder that can be written") from None

        # ngspice reads commands through readline, which scans its whole
        # history for each new line and starts from ~/.ngspice_history, a
        # file that every session rewrites when it quits. Each session
        # keeps no history and has the run folder as its home.
        environment = {**os.environ, "HOME": str(home), "INPUTRC": str(home / ".inputrc")}
        try:
            self.process = _start(
                [executable(), "-p"],
                cwd=self.folder,
                env=environment,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                bufsize=1,
            )
        except OSError as error:
            self._close_log()
            raise SessionError(f"ngspice cannot start in {self.folder} ({error.strerror or error})") from None
        try:
            # A netlist error makes an interactive ngspice ask "Run Spice
            # anyway? y/n" on stdin, which takes the batch's marker as its
            # answer and then waits for ever. With interactive unset, ngspice
            # exits with its error instead.
            self.run(["unset interactive", f"source {name}"])
        except BaseException:
            self.kill()
            raise
        return self

    def __exit__(self, *details) -> None:
        self.close()

    @property
    def pid(self) -> int | None:
        return None if self.process is None else self.process.pid

    def close(self) -> None:
        """Quit ngspice and wait for it to end."""
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
            self.process.stdout.close()
            _running.pop(self.process.pid, None)
            self.process = None
        self._close_log()

    def kill(self) -> None:
        """Kill ngspice at once, for a run that is being abandoned."""
        if self.process is not None:
            _end(self.process)
            for stream in (self.process.stdin, self.process.stdout):
                try:
                    stream.close()
                except (BrokenPipeError, OSError):
                    pass
            self.process = None
        self._close_log()

    def _close_log(self) -> None:
        if self.log is not None:
            self.log.close()
            self.log = None

    def run(self, commands: list[str]) -> list[str]:
        """Send a batch and return its output; any failure line raises."""
        if self.process is None:
            raise SimulationError("ngspice session is not open")
        self.batches += 1
        marker = f"@@yoke-batch-{self.batches}@@"
        text = "\n".join(commands) + f"\necho {marker}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice exited before batch {self.batches}") from None

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise self._ended(lines)

        failures = [line for line in lines if FAILURE.search(line)]
        if failures:
            raise SimulationError("; ".join(failure.strip() for failure in failures[:3]))
        return lines

    def _ended(self, lines: list[str]) -> SimulationError:
        """Reap an ngspice that quit in a batch and describe why it quit."""
        self.process.wait()
        status = self.process.returncode
        self.kill()
        opened = [index for index, line in enumerate(lines) if SOURCE_FAILED.search(line)]
        if self.batches == 1 and opened:
            detail = "; ".join(line.strip() for line in lines[opened[0] + 1:opened[0] + 2] if line.strip())
            return SessionError(f"ngspice could not read its deck {self.deck.name} in {self.folder} "
                                f"({detail or lines[opened[0]].strip()}); the run folder may have been removed "
                                "or cleared by another process, which is no fault of the cell")
        failures = [line.strip() for line in lines
                    if FAILURE.search(line) or NETLIST_FAULT.search(line)]
        if not failures:
            failures = [line.strip() for line in lines[-3:] if line.strip()]
        if self.batches == 1:
            stage = f"while loading {self.deck.name} (correct the netlist line it names)"
        else:
            stage = f"in batch {self.batches}"
        return SimulationError(f"ngspice exited with status {status} {stage}: " + "; ".join(failures[:3]))


# ---------------------------------------------------------------------------
# Rawfiles
# ---------------------------------------------------------------------------


def write_vector(path: Path, name: str, values: np.ndarray) -> None:
    """A binary rawfile of one real vector, for ngspice's load command."""
    values = np.ascontiguousarray(values, dtype=np.float64)
    header = (f"Title: {name}\nDate: none\nPlotname: {name}\nFlags: real\n"
              f"No. Variables: 1\nNo. Points: {values.size}\nVariables:\n\t0\t{name}\tnotype\nBinary:\n")
    Path(path).write_bytes(header.encode("ascii") + values.tobytes())


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """Names and values of a real binary rawfile from ngspice's write, one column a vector."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SimulationError(f"ngspice wrote no {path}") from None
    end = data.find(b"\nBinary:\n")
    if end < 0:
        raise SimulationError(f"{path} is not a binary rawfile (no Binary: line); set filetype=binary "
                              f"before write")
    lines = data[:end].decode("ascii", errors="replace").splitlines()
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and not line.startswith(("\t", " ")):
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        listed = lines[lines.index("Variables:") + 1:]
    except (KeyError, ValueError):
        raise SimulationError(f"{path} has a garbled header (variables, points or their list missing)") from None
    if "real" not in fields.get("flags", "").lower().split():
        raise SimulationError(f"{path} holds {fields.get('flags', 'unflagged')} data, not real")
    names = [line.split()[1] for line in listed if len(line.split()) >= 3]
    if count < 1 or points < 0 or len(names) != count:
        raise SimulationError(f"{path} lists {len(names)} variables where its header gives {count}")

    body = len(data) - end - len("\nBinary:\n")
    if body != 8 * count * points:
        raise SimulationError(f"{path} holds {body} bytes of values where {count} variables at {points} "
                              f"points take {8 * count * points}; another run may have written it")
    table = np.frombuffer(data, dtype=np.float64, offset=len(data) - body).reshape(points, count)
    return names, table.copy()


# ---------------------------------------------------------------------------
# Batch run
# ---------------------------------------------------------------------------


def run_measure(deck_text: str, folder: Path, name: str, label: str) -> float:
    """Run a deck with ngspice -b and return the value of its one .meas.

    The deck is written to NAME.meas.sp in the folder and its output to
    NAME.meas.log. A rejected deck raises SimulationError, and a measure
    that failed or printed other than one value raises MeasureFailure.
    """
    folder = Path(folder)
    prepare_folder(folder)
    path = folder / f"{name}.meas.sp"
    path.write_text(deck_text)

    process = _start([executable(), "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                     stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        stdout, stderr = process.communicate()
    finally:
        _end(process)
    output = stdout + stderr
    (folder / f"{name}.meas.log").write_text(output)

    # measure failures first, because ngspice also reports them as errors
    lines = output.splitlines()
    measure_failures = [line.strip() for line in lines if MEASURE_FAILED.search(line)]
    if measure_failures:
        raise MeasureFailure(f"{label}: the {name} measure failed ({measure_failures[0]})")
    failures = [line.strip() for line in lines if FAILURE.search(line)]
    if process.returncode != 0 or failures:
        detail = "; ".join(failures[:3]) or f"exit status {process.returncode}"
        raise SimulationError(f"{label}: ngspice rejected {path.name} ({detail})")

    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(output)
    if len(found) != 1:
        raise MeasureFailure(f"{label}: ngspice printed {len(found)} results for the {name}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureFailure(f"{label}: the {name} measure failed ('{found[0]}')") from None
