# ---------------------------------------------------------------------------
# test_kit.py
# Kit paths and Liberty header conventions
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from yoke import kit

ROOT      = Path(os.environ["PDK_ROOT"])
LIB_PATH  = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def real_header(process: str) -> str:
    """Text of the kit file before its first cell group, left open."""
    text = kit.header_text(kit.header_path(process, ROOT))
    return text[: text.rstrip().rfind("}")]


def write_library(path: Path, header: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + '  cell ("case") {\n    area : 1.0;\n  }\n}\n')
    return path


def changed(header: str, attribute: str, value: str) -> str:
    pattern = re.compile(rf"^(\s*{attribute}\s*:).*$", re.MULTILINE)
    text, count = pattern.subn(rf"\g<1> {value};", header)
    assert count == 1
    return text


def fake_kit(root: Path, change: dict[str, tuple[str, str]] | None = None) -> Path:
    for process, name in kit.HEADER_FILES.items():
        header = real_header(process)
        if change and process in change:
            header = changed(header, *change[process])
        write_library(root / LIB_PATH / name, header)
    return root


# ---------------------------------------------------------------------------
# Real headers
# ---------------------------------------------------------------------------


def test_three_headers_agree_on_library_conventions():
    conventions = {process: kit.read_conventions(process, ROOT) for process in ("tt", "ss", "ff")}
    for found in conventions.values():
        assert found.input_threshold_rise == found.input_threshold_fall == 0.5
        assert found.output_threshold_rise == found.output_threshold_fall == 0.5
        assert found.slew_lower_rise == found.slew_lower_fall == 0.2
        assert found.slew_upper_rise == found.slew_upper_fall == 0.8
        assert found.slew_derate == 1.0
        assert found.time_unit == "1ns"
        assert found.capacitive_load_unit == (1.0, "pf")
        assert found.time_scale == pytest.approx(1e-9, rel=1e-12, abs=0.0)
        assert found.capacitance_scale == pytest.approx(1e-12, rel=1e-12, abs=0.0)
        assert found.default_max_transition == pytest.approx(1.5e-9, rel=1e-12, abs=0.0)
    assert conventions["ss"].source.endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")


# ---------------------------------------------------------------------------
# Garbled header
# ---------------------------------------------------------------------------


def test_unchanged_copy_is_accepted(tmp_path):
    path = write_library(tmp_path / "copy.lib", real_header("tt"))
    assert kit.read_header(path).slew_lower_rise == 0.2


@pytest.mark.parametrize("value", ["abc", "150", "100", "0"])
def test_garbled_threshold_is_refused(tmp_path, value):
    header = changed(real_header("tt"), "slew_lower_threshold_pct_rise", value)
    path = write_library(tmp_path / "garbled.lib", header)
    with pytest.raises(kit.KitError, match="garbled.lib: slew_lower_threshold_pct_rise"):
        kit.read_header(path)


def test_threshold_past_limit_names_the_attribute(tmp_path):
    header = changed(real_header("tt"), "input_threshold_pct_rise", "100.01")
    path = write_library(tmp_path / "garbled.lib", header)
    with pytest.raises(kit.KitError, match="input_threshold_pct_rise 100.01"):
        kit.read_header(path)


@pytest.mark.parametrize("value, share", [("99.99", 0.9999), ("0.01", 0.0001)])
def test_threshold_just_inside_limit_is_accepted(tmp_path, value, share):
    header = changed(real_header("tt"), "input_threshold_pct_rise", value)
    path = write_library(tmp_path / "edge.lib", header)
    assert kit.read_header(path).input_threshold_rise == pytest.approx(share, rel=1e-12, abs=0.0)


def test_missing_header_file_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.read_header(tmp_path / "absent.lib")


# ---------------------------------------------------------------------------
# Kit and process names
# ---------------------------------------------------------------------------


def test_unknown_kit_is_named():
    with pytest.raises(kit.KitError, match="kit nokit not found"):
        kit.header_path("tt", ROOT, kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.read_conventions("tt", ROOT, kit="nokit")


def test_unknown_process_is_refused():
    with pytest.raises(kit.KitError, match="unknown process 'nokit'"):
        kit.header_path("nokit", ROOT)
    with pytest.raises(kit.KitError, match="unknown process 'nokit'"):
        kit.read_conventions("nokit", ROOT)


# ---------------------------------------------------------------------------
# Headers that disagree
# ---------------------------------------------------------------------------


def test_fake_kit_with_equal_headers_is_accepted(tmp_path):
    root = fake_kit(tmp_path)
    assert kit.read_conventions("ss", root).output_threshold_rise == 0.5


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_differing_thresholds_are_refused(tmp_path, process):
    root = fake_kit(tmp_path, {process: ("output_threshold_pct_rise", "45.0")})
    with pytest.raises(kit.KitError, match="output_threshold_rise differs") as error:
        kit.read_conventions("tt", root)
    assert kit.HEADER_FILES[process] in str(error.value)
    assert "0.45" in str(error.value)


def test_differing_units_are_refused(tmp_path):
    root = fake_kit(tmp_path, {"ff": ("time_unit", '"1ps"')})
    with pytest.raises(kit.KitError, match="time_unit differs"):
        kit.read_conventions("ff", root)


def test_missing_header_in_kit_is_refused(tmp_path):
    root = fake_kit(tmp_path)
    (root / LIB_PATH / kit.HEADER_FILES["ff"]).unlink()
    with pytest.raises(kit.KitError, match="ff_n40C_1v95.lib not found"):
        kit.read_conventions("tt", root)


# ---------------------------------------------------------------------------
# Path of the model library
# ---------------------------------------------------------------------------


def linked_root(tmp_path: Path, name: str) -> Path:
    link = tmp_path / name
    link.symlink_to(ROOT, target_is_directory=True)
    return link


@pytest.mark.parametrize("name, what", [
    ("pdk space", "a space"),
    ("pdk\ttab", "a tab"),
    ("pdk'quote", "a single quote"),
    ('pdk"quote', "a double quote"),
])
def test_model_library_path_that_ngspice_cannot_read_is_refused(tmp_path, name, what):
    root = linked_root(tmp_path, name)
    with pytest.raises(kit.KitError) as caught:
        kit.model_library(kit.pdk_root(str(root)))
    text = str(caught.value)
    assert f"device model library {root}/sky130A/libs.tech/combined/sky130.lib.spice holds {what}" in text
    assert "which ngspice's .lib cannot read" in text
    assert "point PDK_ROOT at a link without spaces or quotes" in text


@pytest.mark.parametrize("name", ["pdk;semicolon", "pdk(parens)", "pdk,comma", "pdk$dollar", "pdk_plain"])
def test_model_library_path_that_ngspice_reads_is_accepted(tmp_path, name):
    root = linked_root(tmp_path, name)
    assert kit.model_library(kit.pdk_root(str(root))) == root / "sky130A" / "libs.tech" / "combined" / \
        "sky130.lib.spice"
