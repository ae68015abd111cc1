import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "tests" / "cases" / "channel_top.sch"
KIT_PREFIX = "sky130_fd_pr__"


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            return [token for token in tokens[2:] if "=" not in token and token != "params:"]
    raise AssertionError(f"{path} has no .subckt {name} line")


def instances(path):
    """Subcircuit names instantiated and defined in one SPICE file, continuation lines joined."""
    text = re.sub(r"'[^']*'", "''", re.sub(r"\n\+", " ", path.read_text()))
    used, defined = set(), set()
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            defined.add(tokens[1].lower())
        elif tokens[0][0] in "xX":
            nodes_and_name = [token for token in tokens if "=" not in token]
            used.add(nodes_and_name[-1].lower())
    return used, defined


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH, so the channel symbol cannot be netlisted")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"the kit's xschem rc file {rcfile} is missing")
    folder = tmp_path_factory.mktemp("symbol")
    # xschem exits 1 without a netlist when HOME has no .xschem folder
    (folder / ".xschem").mkdir()
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
         "-o", str(folder), "-N", "channel_top.spice", str(SCHEMATIC)],
        cwd=folder, env={**os.environ, "HOME": str(folder)}, capture_output=True, text=True, timeout=120)
    path = folder / "channel_top.spice"
    assert result.returncode == 0, f"xschem exited {result.returncode}\n{result.stdout}\n{result.stderr}"
    assert path.is_file(), f"xschem wrote no netlist\n{result.stdout}\n{result.stderr}"
    return path


def included(netlist):
    return [Path(line.split(None, 1)[1].strip().strip('"'))
            for line in netlist.read_text().splitlines() if line.lower().startswith(".include ")]


def test_one_instance_with_the_subckt_port_order(netlist):
    ports = subckt_ports(ROOT / "spice" / "channel.spice", "channel")
    lines = [line.split() for line in netlist.read_text().splitlines()]
    placed = [tokens for tokens in lines if tokens and tokens[0][0] in "xX" and tokens[-1] == "channel"]
    assert len(placed) == 1, f"expected one channel instance, found {placed}"
    # Each net of the test schematic is named after the symbol pin it meets.
    assert placed[0][1:-1] == ports


def test_channel_comes_from_the_hand_written_spice(netlist):
    text = netlist.read_text()
    assert not re.search(r"^\.subckt channel\b", text, re.IGNORECASE | re.MULTILINE), \
        "xschem defined the channel itself rather than including the hand-written SPICE"
    files = included(netlist)
    assert ROOT / "spice" / "channel.spice" in files
    assert ROOT / "spice" / "discriminator.spice" in files


def test_included_files_define_every_subcircuit_below_the_channel(netlist):
    files = included(netlist)
    missing = [str(path) for path in files if not path.is_file()]
    assert not missing, f"included files missing (run make cells): {missing}"
    used, defined = set(), set()
    for path in files:
        file_used, file_defined = instances(path)
        used |= file_used
        defined |= file_defined
    assert "channel" in defined
    undefined = sorted(name for name in used - defined if not name.startswith(KIT_PREFIX))
    assert not undefined, f"subcircuits used but defined by no included file: {undefined}"
