# ---------------------------------------------------------------------------
# test_ngspice.py
# Session errors, batch runs and process control
# ---------------------------------------------------------------------------

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from yoke import ngspice
from yoke.ngspice import (MeasureFailure, Session, SessionError, SimulationError, read_raw, run_measure,
                          stop_all, write_vector)

ROOT    = Path(__file__).resolve().parents[1]
GARBLED = ROOT / "tests" / "cases" / "garbled"
CELL    = "sky130_fd_sc_hd__inv_1"

# Polls of /proc, 50 ms apart, and the guard against a hung run in s
POLLS    = 200
INTERVAL = 0.05
GUARD    = 600

DIVIDER = """\
* divider
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.end
"""

GARBLED_DIVIDER = """\
* divider with an unclosed parenthesis
V1 in 0 1
R1 in out r=(1k*
R2 out 0 1k
.end
"""

# A .control loop that never ends and holds its memory steady
ENDLESS = """\
* endless loop
V1 in 0 1
R1 in 0 1k
.control
let count = 0
while count >= 0
let count = count + 1
end
.endc
.end
"""

MEASURED = """\
* divider with one measure
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
R2 out 0 1k
.tran 10p 2n
.meas tran half FIND v(out) AT=1.5n
.end
"""

NEVER_CROSSED = """\
* divider whose output never reaches the level
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
R2 out 0 1k
.tran 10p 2n
.meas tran half WHEN v(out)=0.9 RISE=1
.end
"""

HELPER = """\
import sys
from pathlib import Path
from yoke.ngspice import run_measure
run_measure(Path(sys.argv[1]).read_text(), Path(sys.argv[2]), "endless", "endless deck")
"""


def alive(pid: int) -> bool:
    """True while the process exists and is not a zombie."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except FileNotFoundError:
        return False
    return fields[0] != "Z"


def children(parent: int) -> list[int]:
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            head, tail = (entry / "stat").read_text().rsplit(")", 1)
        except (FileNotFoundError, ProcessLookupError):
            continue
        if head.endswith("(ngspice") and int(tail.split()[1]) == parent:
            found.append(int(entry.name))
    return found


@pytest.fixture
def session(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    opened = Session(tmp_path / "run", deck).__enter__()
    yield opened
    opened.kill()


# ---------------------------------------------------------------------------
# Garbled netlist
# ---------------------------------------------------------------------------


def test_garbled_netlist_fails_the_cell(tmp_path):
    # The timeout only guards against a hang, and the test fails when it fires
    result = subprocess.run(
        [sys.executable, "-m", "yoke", "char", str(GARBLED), "--corner", "tt", "--vdd", "1.8",
         "--temp", "25", "-o", str(tmp_path / "build"), "--cells", "inv_1", "--no-cache"],
        cwd=ROOT, capture_output=True, text=True, timeout=GUARD)
    assert result.returncode == 1, result.stderr
    assert f"yoke char: {CELL}: ngspice exited" in result.stderr
    assert "{(150000u*}" in result.stderr


def hung(number, frame):
    stop_all()
    raise AssertionError("ngspice hung")


def test_session_quotes_the_garbled_expression(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text(GARBLED_DIVIDER)

    # The alarm only guards against a hang, and the test fails when it fires
    previous = signal.signal(signal.SIGALRM, hung)
    signal.alarm(GUARD)
    try:
        with pytest.raises(SimulationError, match=r"while loading garbled\.sp .*Expression err: \(1k\*"):
            Session(tmp_path / "run", deck).__enter__()
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, previous)
    assert ngspice.running() == []


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------


def test_session_answers_a_batch(session):
    lines = session.run(["op", "print v(out)"])
    assert "v(out) = 5.000000e-01" in lines


def test_close_quits_ngspice(session):
    process = session.process
    session.close()
    assert process.returncode == 0
    assert process.pid not in ngspice.running()


def test_kill_ends_ngspice_at_once(session):
    pid = session.pid
    session.kill()
    assert not alive(pid)
    assert pid not in ngspice.running()


def test_stop_all_kills_a_live_session(session):
    pid = session.pid
    assert alive(pid)
    assert ngspice.running() == [pid]

    stop_all()
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)
    assert ngspice.running() == []

    # a second call and the session's own close find nothing to do
    stop_all()
    session.close()


def test_stop_all_from_a_signal_handler(session):
    pid = session.pid
    previous = signal.signal(signal.SIGUSR1, lambda number, frame: stop_all())
    try:
        signal.raise_signal(signal.SIGUSR1)
    finally:
        signal.signal(signal.SIGUSR1, previous)
    assert not alive(pid)
    with pytest.raises(SimulationError):
        session.run(["op"])


def test_session_keeps_no_history_and_leaves_home_alone(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)

    # readline numbers the prompt by the history's length
    with Session(tmp_path / "run", deck) as session:
        lines = [line for _ in range(5) for line in session.run(["op", "print v(out)"])]
    prompts = {int(number) for number in re.findall(r"ngspice (\d+) ->", "\n".join(lines))}
    assert prompts == {1}
    assert list(home.iterdir()) == []


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("inside", [True, False])
def test_session_in_a_folder_with_a_space_reads_writes_and_loads(tmp_path, inside):
    folder = tmp_path / "B space" / "run"
    deck = (folder if inside else tmp_path / "B space") / "divider.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(DIVIDER)
    values = np.array([1.25e-12, 0.0, 3.5e-11, 1.8])
    with Session(folder, deck) as session:
        assert "v(out) = 5.000000e-01" in session.run(["op", "print v(out)"])
        write_vector(folder / "corners.raw", "corners", values)
        lines = session.run(["load corners.raw", "print corners"])
        session.run(["set filetype=binary", "tran 10p 1n", "write point.raw v(out)"])
    printed = [float(line.split()[1]) for line in lines if re.match(r"^\d+\s+\S+$", line.strip())]
    assert printed == pytest.approx(values.tolist(), rel=1e-6, abs=0.0)
    names, table = read_raw(folder / "point.raw")
    assert names == ["time", "v(out)"] and table[-1, 0] * 1e12 == pytest.approx(1000.0, abs=1e-3)


def test_deck_that_ngspice_cannot_read_is_a_fault_of_the_run_folder(tmp_path):
    deck = tmp_path / "run" / "divider.sp"
    with pytest.raises(SessionError, match=r"ngspice could not read its deck divider\.sp in .*run "
                                           r"\(.*No such file or directory\); the run folder "):
        Session(tmp_path / "run", deck).__enter__()
    assert ngspice.running() == []


def test_run_folder_that_cannot_be_made_is_a_fault_of_the_run_folder(tmp_path):
    (tmp_path / "run").write_text("")
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with pytest.raises(SessionError, match=r"ngspice cannot start in .*run/cell \(Not a directory\); give an output folder"):
        Session(tmp_path / "run" / "cell", deck).__enter__()
    assert ngspice.running() == []


@pytest.mark.parametrize("name", ["d space", "d'quote", 'd"quote', "d\ttab"])
def test_deck_name_that_ngspice_cannot_read_is_refused(tmp_path, name):
    deck = tmp_path / name / "divider.sp"
    deck.parent.mkdir()
    deck.write_text(DIVIDER)
    with pytest.raises(SessionError, match="give the deck a name without spaces or quotes"):
        Session(tmp_path / "run", deck).__enter__()
    assert ngspice.running() == []


def test_garbled_netlist_is_no_fault_of_the_run_folder(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text(GARBLED_DIVIDER)
    with pytest.raises(SimulationError) as caught:
        Session(tmp_path / "run", deck).__enter__()
    assert not isinstance(caught.value, SessionError)


# ---------------------------------------------------------------------------
# Rawfiles
# ---------------------------------------------------------------------------

RAW_HEADER = ("Title: divider\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n")
RAW_VALUES = np.array([[0.0, 0.5], [1e-12, 0.25], [2e-12, 0.125]])


def raw_file(path: Path, header: str = RAW_HEADER, values: np.ndarray = RAW_VALUES) -> Path:
    path.write_bytes((header + "Binary:\n").encode() + values.tobytes())
    return path


def test_read_raw_splits_the_vectors(tmp_path):
    names, table = read_raw(raw_file(tmp_path / "point.raw"))
    assert names == ["time", "v(out)"]
    assert np.array_equal(table, RAW_VALUES)


def test_read_raw_reads_what_the_session_writes(session):
    session.run(["set filetype=binary", "tran 10p 1n", "write point.raw v(out) v(in)"])
    names, table = read_raw(session.folder / "point.raw")
    assert names == ["time", "v(out)", "v(in)"]
    assert table[0, 0] == 0.0 and table[-1, 0] == pytest.approx(1e-9, abs=1e-15)
    assert np.all(np.diff(table[:, 0]) > 0.0)
    assert table[:, 1] == pytest.approx(np.full(table.shape[0], 0.5), abs=1e-7)
    assert table[:, 2] == pytest.approx(np.ones(table.shape[0]), abs=1e-7)


def test_session_loads_a_written_vector(session):
    values = np.array([1.25e-12, 0.0, 3.5e-11, 1.8])
    write_vector(session.folder / "corners.raw", "corners", values)
    lines = session.run(["load corners.raw", "print corners"])
    printed = [float(line.split()[1]) for line in lines if re.match(r"^\d+\s+\S+$", line.strip())]
    assert printed == pytest.approx(values.tolist(), rel=1e-6, abs=0.0)


@pytest.mark.parametrize("cut", [-8, 8])
def test_read_raw_refuses_one_value_too_few_or_too_many(tmp_path, cut):
    path = raw_file(tmp_path / "point.raw")
    data = path.read_bytes()
    path.write_bytes(data[:cut] if cut < 0 else data + bytes(cut))
    with pytest.raises(SimulationError, match="bytes of values where 2 variables at 3 points take 48"):
        read_raw(path)


@pytest.mark.parametrize("header, message", [
    (RAW_HEADER.replace("\t1\tv(out)\tvoltage\n", ""), "lists 1 variables where its header gives 2"),
    (RAW_HEADER.replace("No. Points: 3\n", ""), "garbled header"),
    (RAW_HEADER.replace("Flags: real", "Flags: complex"), "holds complex data, not real"),
])
def test_read_raw_refuses_a_garbled_header(tmp_path, header, message):
    with pytest.raises(SimulationError, match=message):
        read_raw(raw_file(tmp_path / "point.raw", header))


def test_read_raw_refuses_an_ascii_or_missing_file(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW_HEADER + "Values:\n 0\t0.0\n\t0.5\n")
    with pytest.raises(SimulationError, match="not a binary rawfile"):
        read_raw(path)
    with pytest.raises(SimulationError, match="ngspice wrote no"):
        read_raw(tmp_path / "absent.raw")


# ---------------------------------------------------------------------------
# Batch run
# ---------------------------------------------------------------------------


def test_run_measure_returns_the_value(tmp_path):
    value = run_measure(MEASURED, tmp_path, "half", "divider")
    assert value == pytest.approx(0.5, rel=1e-3, abs=1e-6)
    assert (tmp_path / "half.meas.log").exists()
    assert ngspice.running() == []


def test_run_measure_reports_a_failed_measure(tmp_path):
    with pytest.raises(MeasureFailure, match="divider: the half measure failed"):
        run_measure(NEVER_CROSSED, tmp_path, "half", "divider")


def test_run_measure_reports_a_rejected_deck(tmp_path):
    with pytest.raises(SimulationError, match=r"divider: ngspice rejected half\.meas\.sp"):
        run_measure(GARBLED_DIVIDER, tmp_path, "half", "divider")


def test_batch_run_dies_with_its_parent(tmp_path):
    deck = tmp_path / "endless.sp"
    deck.write_text(ENDLESS)
    helper = subprocess.Popen([sys.executable, "-c", HELPER, str(deck), str(tmp_path / "run")],
                              cwd=ROOT)
    found = []
    try:
        for _ in range(POLLS):
            found = children(helper.pid)
            if found:
                break
            time.sleep(INTERVAL)
        assert len(found) == 1, "the helper started no ngspice run"
        assert alive(found[0])

        helper.kill()
        helper.wait()
        for _ in range(POLLS):
            if not alive(found[0]):
                break
            time.sleep(INTERVAL)
        assert not alive(found[0]), "ngspice outlived the process that started it"
    finally:
        helper.kill()
        helper.wait()
        for pid in found:
            if alive(pid):
                os.kill(pid, signal.SIGKILL)
