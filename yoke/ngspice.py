# ---------------------------------------------------------------------------
# ngspice.py
# Live ngspice session driven through its pipe mode
# ---------------------------------------------------------------------------

from __future__ import annotations

import re
import shutil
import subprocess
from importlib import resources
from pathlib import Path
from string import Template

from .errors import YokeError

SPICEINIT = "set num_threads=1\n"

# Any of these in ngspice's output voids the run
FAILURE = re.compile(
    r"\berror\b|timestep too small|aborted|no such|interrupted|could not find|unknown model|"
    r"singular matrix|stepping failed|there aren't any circuits",
    re.IGNORECASE,
)


class SimulationError(YokeError):
    pass


def executable() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def version() -> str:
    result = subprocess.run([executable(), "--version"], capture_output=True, text=True, check=False)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SimulationError("ngspice --version printed no version line")


def template(name: str) -> Template:
    text = resources.files("yoke").joinpath("decks", name).read_text(encoding="utf-8")
    return Template(text)


def prepare_folder(folder: Path) -> None:
    """Make a run folder whose .spiceinit keeps ngspice on one thread.

    OMP_NUM_THREADS is not honoured by ngspice, so the setting must come
    from a .spiceinit in the working folder.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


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
        self.log = (self.folder / "session.log").open("w")

    def __enter__(self) -> "Session":
        prepare_folder(self.folder)
        self.process = subprocess.Popen(
            [executable(), "-p"],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.run([f"source {self.deck.resolve()}"])
        return self

    def __exit__(self, *details) -> None:
        self.close()

    def close(self) -> None:
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
            self.process = None
        self.log.close()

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
            raise SimulationError(f"ngspice exited during batch {self.batches}: " + " | ".join(lines[-5:]))

        failures = [line for line in lines if FAILURE.search(line)]
        if failures:
            raise SimulationError("; ".join(failure.strip() for failure in failures[:3]))
        return lines
