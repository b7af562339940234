"""Write the SPICE netlist of the synthesized control from the gate-level Verilog.

Usage: verilog_to_spice.py NETLIST.v SG13G2_STDCELL.spice > sar_ctrl.spice

Cell pins follow the order of the kit's .subckt lines, and the subcircuit's
pins follow those of sar_ctrl_cosim. The kit cells themselves are left out
because the simulator supplies them.
"""

import re
import sys

NAME = "sar_ctrl"
PINS = (["vdd", "vss", "clk", "rst_n", "slow", "chan0", "chan1", "scan", "cmp",
         "trk_top", "trk_in", "drv_en", "cmp_clk", "mode"] + [f"mux_en{i}" for i in range(4)]
        + [f"dacp{i}" for i in range(20)] + [f"dacn{i}" for i in range(20)]
        + [f"dout{i}" for i in range(10)] + ["valid", "dout_chan0", "dout_chan1"])
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def cell_pins(path):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    text = re.sub(r"\n\+", " ", open(path).read())
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def net(name):
    """SPICE name of a Verilog net: escapes dropped, bus[3] becomes bus3."""
    name = name.strip().lstrip("\\").strip()
    if re.search(r"['\s]", name):
        raise ValueError(f"constant or odd net {name!r} in the netlist")
    return re.sub(r"\[(\d+)\]$", r"\1", name).replace("[", "_").replace("]", "_").replace(".", "_")


def parse(path):
    text = re.sub(r"/\*.*?\*/", "", open(path).read(), flags=re.S)
    header = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);", text, re.S)
    if header is None:
        raise ValueError(f"no module in {path}")
    widths = {name: (int(msb), int(lsb)) for msb, lsb, name in
              re.findall(r"^\s*(?:input|output)\s+\[(\d+):(\d+)\]\s+(\w+)\s*;", text, re.M)}
    ports = []
    for port in header.group(2).split(","):
        port = port.strip()
        if port in widths:
            msb, lsb = widths[port]
            ports += [f"{port}{i}" for i in range(min(msb, lsb), max(msb, lsb) + 1)]
        else:
            ports.append(net(port))
    if re.search(r"^\s*assign\b", text, re.M):
        raise ValueError("the netlist has assign statements; insert buffers in synthesis")
    instances = []
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
    for cell, instance, body in pattern.findall(text):
        connections = dict(re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", body))
        instances.append((cell, instance, connections))
    return ports, instances


def main(verilog, library):
    pins = cell_pins(library)
    ports, instances = parse(verilog)
    if sorted(ports) != sorted(PINS[2:]):
        raise ValueError(f"ports {sorted(set(ports) ^ set(PINS[2:]))} differ from the subcircuit")

    lines = [f".subckt {NAME} " + " ".join(PINS)]
    for cell, instance, connections in instances:
        if cell not in pins:
            raise ValueError(f"{cell} is not in {library}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(net(connections[pin]))
            else:
                nodes.append(f"open_{net(instance)}_{pin}")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise ValueError(f"{instance}: pins {sorted(unknown)} not on {cell}")
        lines.append(f"x{net(instance)} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {NAME}")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"verilog_to_spice: {error}")
