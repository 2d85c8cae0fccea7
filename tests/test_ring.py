# ---------------------------------------------------------------------------
# test_ring.py
# Ring SPEF against its netlist and its script
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).parents[1]
RING    = ROOT / "ring"
NETLIST = RING / "ro11.v"
SPEF    = RING / "ro11.spef"
SCRIPT  = RING / "make_spef.sh"
CASES   = Path(__file__).parent / "cases" / "ring"
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
           / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")

RING_NETS = {"en"} | {f"n{index}" for index in range(11)}
UNITS     = ("*T_UNIT", "*C_UNIT", "*R_UNIT")


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def read_netlist(path: Path) -> dict:
    """Nets, ports and the pins on each net of a flat gate-level module."""
    text = re.sub(r"//[^\n]*", "", path.read_text())
    ports = set(re.findall(r"\b(?:input|output|inout)\s+(\w+)\s*;", text))
    nets = set(ports)
    for names in re.findall(r"\bwire\s+([\w\s,]+);", text):
        nets.update(name.strip() for name in names.split(","))
    pins = {net: {("port", net)} for net in ports}
    instances = {}
    for master, instance, body in re.findall(
            r"\b(sky130_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text):
        instances[instance] = master
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body):
            pins.setdefault(net, set()).add((instance, pin))
    return {"nets": nets, "instances": instances, "pins": pins}


def read_spef(path: Path) -> dict:
    """Units, name map, D_NET names and connections of a SPEF file."""
    units, names, nets, pins = set(), {}, [], {}
    section, net = None, None

    def resolve(word: str) -> str:
        return names.get(word, word)

    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if key in UNITS:
            units.add(key)
        if key == "*NAME_MAP":
            section = "map"
        elif key == "*PORTS":
            section = "ports"
        elif key == "*D_NET":
            net = resolve(words[1])
            nets.append(net)
            pins[net] = set()
            section = "net"
        elif key == "*CONN":
            section = "conn"
        elif key in ("*CAP", "*RES", "*END"):
            section = "net" if key != "*END" else None
        elif section == "map":
            if len(words) != 2 or not re.fullmatch(r"\*\d+", key):
                raise ValueError(f"{path} line {number}: unparsed name map line '{line}'")
            names[key] = words[1]
        elif section == "conn":
            if net is None:
                raise ValueError(f"{path} line {number}: connection outside a D_NET")
            if key == "*P" and len(words) >= 2:
                pins[net].add(("port", resolve(words[1])))
            elif key == "*I" and len(words) >= 2 and ":" in words[1]:
                instance, pin = words[1].rsplit(":", 1)
                pins[net].add((resolve(instance), pin))
            else:
                raise ValueError(f"{path} line {number}: unparsed connection '{line}'")
    return {"units": units, "names": names, "nets": nets, "pins": pins}


def mismatches(spef: dict, netlist: dict) -> list:
    """Every way in which the SPEF names or connects what the netlist lacks."""
    problems = []
    known = netlist["nets"] | set(netlist["instances"])
    for name in spef["names"].values():
        if name not in known:
            problems.append(f"name map entry {name} is no net or cell of the netlist")
    for net in spef["nets"]:
        if net not in netlist["nets"]:
            problems.append(f"D_NET {net} is no net of the netlist")
            continue
        for instance, pin in sorted(spef["pins"][net]):
            if instance != "port" and instance not in netlist["instances"]:
                problems.append(f"D_NET {net} connects cell {instance}, which the netlist lacks")
        if spef["pins"][net] != netlist["pins"].get(net, set()):
            problems.append(f"D_NET {net} connects {sorted(spef['pins'][net])}, "
                            f"the netlist {sorted(netlist['pins'].get(net, set()))}")
    for net in sorted(netlist["nets"] - set(spef["nets"])):
        problems.append(f"net {net} has no D_NET")
    for unit in UNITS:
        if unit not in spef["units"]:
            problems.append(f"no {unit} line")
    return problems


# ---------------------------------------------------------------------------
# Committed SPEF
# ---------------------------------------------------------------------------
def test_netlist_reader_sees_the_ring():
    netlist = read_netlist(NETLIST)
    assert netlist["nets"] == RING_NETS
    assert len(netlist["instances"]) == 11
    assert netlist["pins"]["en"] == {("port", "en"), ("u_nand", "B"), ("u_nand", "C")}


def test_spef_matches_netlist():
    spef = read_spef(SPEF)
    assert mismatches(spef, read_netlist(NETLIST)) == []
    assert sorted(spef["nets"]) == sorted(RING_NETS)


def test_spef_says_it_is_generated():
    lines = SPEF.read_text().splitlines()
    assert lines[0].startswith("// Generated by ring/make_spef.sh")
    assert '*DATE "generated by ring/make_spef.sh"' in lines


def test_opensta_reads_spef_without_warning():
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(RING / "flow" / "read_spef.tcl")],
        env={**os.environ, "RING_LIBERTY": str(LIBERTY), "RING_VERILOG": str(NETLIST),
             "RING_SPEF": str(SPEF)},
        capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert "Found 0 unannotated drivers." in output
    assert "Found 0 partially unannotated drivers." in output


# ---------------------------------------------------------------------------
# Faulty SPEF files
# ---------------------------------------------------------------------------
def test_unknown_names_are_caught():
    problems = mismatches(read_spef(CASES / "unknown_names.spef"), read_netlist(NETLIST))
    text = "\n".join(problems)
    assert "name map entry n99 is no net or cell of the netlist" in text
    assert "name map entry u_inv11 is no net or cell of the netlist" in text
    assert "D_NET n99 is no net of the netlist" in text
    assert "D_NET n0 connects cell u_inv11, which the netlist lacks" in text
    assert "net n5 has no D_NET" in text
    assert "no *R_UNIT line" in text
    assert "D_NET en" not in text


def test_garbled_name_map_fails():
    with pytest.raises(ValueError, match=r"line 10: unparsed name map line"):
        read_spef(CASES / "garbled_map.spef")


# ---------------------------------------------------------------------------
# Script refusals
# ---------------------------------------------------------------------------
def run_script(*arguments, path=None):
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = f"{path}:{env['PATH']}"
    return subprocess.run(["bash", str(SCRIPT), *arguments], env=env,
                          capture_output=True, text=True, timeout=60)


def test_script_refuses_other_openroad(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "openroad"
    fake.write_text("#!/bin/sh\necho '25Q1 '\n")
    fake.chmod(0o755)
    result = run_script("-j", "1", str(tmp_path / "build"), path=tools)
    assert result.returncode == 1
    assert "openroad version '25Q1' found, '26Q2' expected" in result.stderr
    assert not (tmp_path / "build").exists()


def test_script_refuses_build_folder_in_repository():
    result = run_script("-j", "1", str(ROOT / "build" / "ro11_flow"))
    assert result.returncode == 1
    assert "lies inside the repository" in result.stderr
    assert not (ROOT / "build" / "ro11_flow").exists()
