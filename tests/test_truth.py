# ---------------------------------------------------------------------------
# test_truth.py
# DC truth table refuses a netlist with exchanged gates
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SWAPPED = ROOT / "tests" / "cases" / "swapped"


def test_swapped_nand_is_refused_with_its_vector(tmp_path):
    out = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "yoke", "char", str(SWAPPED), "--corner", "tt", "--vdd", "1.8",
         "--temp", "25", "-o", str(out)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert "sky130_fd_sc_hd__nand2_1" in result.stderr
    assert "with A=0 B=1, Y settles at" in result.stderr
    assert "where the function gives 1" in result.stderr
    assert list(out.rglob("*.lib")) == []
    assert list(out.rglob("*.mvtm.json")) == []
    assert list(out.rglob("*.v")) == []
