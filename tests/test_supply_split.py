from pathlib import Path

import pytest

from alpd_timing.supply_split import PORTS, main, split_channel, split_core

CASES = Path(__file__).resolve().parent / "cases"
CORE = (CASES / "supply_split_core.spice").read_text()
CHANNEL = (CASES / "supply_split_channel.spice").read_text()


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_core_keeps_no_vdd_terminal():
    text = split_core(CORE)
    body = [line for line in text.splitlines() if not line.startswith(("*", "+"))]
    assert not any("VDD" in line.split() for line in body)
    assert device(text, ".subckt")[1:] == ["preamp_core_paths", "IN", "YD", "YG", "PRE", "REFERENCE", "VTHP", "VTHN",
                                           "VB1", "VCAS", "VBP", "VBPC", "VSS", *PORTS]


@pytest.mark.parametrize("name, node, port", [
    ("XMP1", 4, "IB1_WELL"), ("XMC1", 4, "IB1_WELL"), ("XRD1A", 2, "IB1_SOURCE"),
    ("XMP2", 4, "IB2_WELL"), ("XMC2", 4, "IB2_WELL"), ("XRD2AB", 2, "IB2_SOURCE"),
    ("XR1", 2, "R1_C2"), ("XC2", 2, "R1_C2"), ("XR1_REPLICA", 2, "REPLICA_R1_C2"),
    ("XC2_REPLICA", 2, "REPLICA_R1_C2"), ("XCBP", 2, "CBP"), ("XCMD", 2, "CMD"),
])
def test_core_terminal_on_its_path(name, node, port):
    assert device(split_core(CORE), name)[node] == port


def test_core_other_devices_unchanged():
    assert device(split_core(CORE), "XM1") == device(CORE, "XM1")


def test_core_device_on_no_path_refused():
    with pytest.raises(ValueError, match="XCNEW"):
        split_core(CORE.replace(".ends", "XCNEW PRE VDD sky130_fd_pr__cap_mim_m3_1 W=2 L=2\n.ends"))


def test_core_path_with_no_device_refused():
    with pytest.raises(ValueError, match="CMD"):
        split_core(CORE.replace("XCMD MD VDD", "XCMD MD VSS"))


def test_core_without_vdd_port_refused():
    with pytest.raises(ValueError, match="VDD port"):
        split_core(CORE.replace("VBPC VDD VSS\n", "VBPC VSS\n"))


def test_channel_cells_on_their_supplies():
    text = split_channel(CHANNEL)
    assert device(text, "xbias")[8] == "BIAS"
    assert device(text, "xdisc")[7] == "DISCRIMINATOR"
    assert device(text, "xd2c")[5] == "CONVERTER"
    assert device(text, "xpre")[-len(PORTS) - 1:] == [*PORTS, "preamp_core_paths"]
    assert device(text, "cwire_pre") == device(CHANNEL, "cwire_pre")
    assert device(text, ".ends") == [".ends", "channel_split"]


def test_channel_unknown_cell_on_vdd_refused():
    with pytest.raises(ValueError, match="xnew"):
        split_channel(CHANNEL.replace(".ends", "xnew A VDD VSS cell\n.ends"))


def test_main_writes_both_with_a_generated_note(tmp_path):
    core, channel, target = CASES / "supply_split_core.spice", CASES / "supply_split_channel.spice", tmp_path / "split.spice"
    main([str(core), str(channel), str(target)])
    text = target.read_text()
    assert text.startswith("* Written by alpd_timing.supply_split")
    assert ".subckt preamp_core_paths" in text and ".subckt channel_split" in text
