import re
import sys
from pathlib import Path

# PATHS
# Device name pattern, and which of its terminals (counted from 1 after the name) sits on VDD.
PATHS = (
    ("IB1_SOURCE", r"XRD1[A-Z]+", 2),
    ("IB1_WELL", r"XMP1|XMC1", 4),
    ("IB2_SOURCE", r"XRD2[A-Z]+", 2),
    ("IB2_WELL", r"XMP2|XMC2", 4),
    ("R1_C2", r"XR1|XC2", 2),
    ("REPLICA_R1_C2", r"XR1_REPLICA|XC2_REPLICA", 2),
    ("CBP", r"XCBP", 2),
    ("CMD", r"XCMD", 2),
)
PORTS = tuple(port for port, _, _ in PATHS)
# The channel's other cells, each on a supply of its own.
CELL_PORTS = (("xbias", "BIAS"), ("xdisc", "DISCRIMINATOR"), ("xd2c", "CONVERTER"))


def rewrite(netlist, what, name, new_name, ports, device):
    """The netlist with subcircuit name renamed, VDD dropped from its ports and the supply ports added at
    the end, and each of its device lines that touches VDD passed through device(words)."""
    out = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if line.startswith(f".subckt {name} "):
            if "VDD" not in words:
                raise ValueError(f"the {what}'s .subckt line has no VDD port")
            words[1] = new_name
            words.remove("VDD")
            out.append(" ".join(words + list(ports)))
            inside = True
        elif inside and line.startswith(".ends"):
            out.append(f".ends {new_name}")
            inside = False
        elif inside and "VDD" in words and not line.startswith(("*", "+")):
            out.append(" ".join(device(words)))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def split_core(netlist):
    """Return the core as preamp_core_paths, with the path ports in place of VDD."""
    moved = {port: 0 for port in PORTS}

    def device(words):
        for port, pattern, terminal in PATHS:
            if re.fullmatch(pattern, words[0]):
                if words[terminal] != "VDD":
                    raise ValueError(f"{words[0]}: terminal {terminal} is {words[terminal]}, not VDD")
                words[terminal] = port
                moved[port] += 1
                break
        else:
            raise ValueError(f"{words[0]} has a VDD terminal on no supply path")
        if "VDD" in words:
            raise ValueError(f"{words[0]} keeps a second VDD terminal")
        return words

    text = rewrite(netlist, "core", "preamp_core", "preamp_core_paths", PORTS, device)
    missing = [port for port, count in moved.items() if count == 0]
    if missing:
        raise ValueError("no device moved onto " + ", ".join(missing))
    return text


def split_channel(netlist):
    """Return the channel as channel_split, its core on preamp_core_paths and each other cell on its own supply."""
    seen = set()

    def device(words):
        name = words[0].lower()
        if name == "xpre":
            if words[-1] != "preamp_core":
                raise ValueError("xpre is not a preamp_core")
            words.remove("VDD")
            words = words[:-1] + list(PORTS) + ["preamp_core_paths"]
        elif name in dict(CELL_PORTS):
            words[words.index("VDD")] = dict(CELL_PORTS)[name]
        else:
            raise ValueError(f"{words[0]} in the channel has a VDD terminal on no supply path")
        seen.add(name)
        return words

    ports = PORTS + tuple(port for _, port in CELL_PORTS)
    text = rewrite(netlist, "channel", "channel", "channel_split", ports, device)
    missing = {"xpre", *dict(CELL_PORTS)} - seen
    if missing:
        raise ValueError("the channel has no " + ", ".join(sorted(missing)))
    return text


def main(argv):
    core, channel, target = argv
    text = split_core(Path(core).read_text()) + split_channel(Path(channel).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* Written by alpd_timing.supply_split from {core} and {channel}; do not edit.\n" + text)


if __name__ == "__main__":
    main(sys.argv[1:])
