import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar.record import edges, read_wrdata  # noqa: E402
from alpsar.spice import link_cosim_images, run_ngspice, subckt_blocks  # noqa: E402

LSB = 1.6 / 1024
CM = 0.55
TCLK = 50e-9
TRST = 30e-9
TCONV = 16 * TCLK
T0 = 175e-9  # slot 0 of the first conversion
# Scan takes channels 0, 1 and 2 in turn. Each channel holds full scale of the
# sign opposite to its neighbours, so every conversion starts from the other end
# of the range and every off switch has full scale across it.
CHANNELS = [-511.5, 511.5, -511.5, 511.5]
CONVERSIONS = 3
TSTOP = T0 + (CONVERSIONS + 0.5) * TCONV
CHUNK = 24  # nodes a wrdata file

PROJECT_FILES = ["spice/alpsar.spice", "spice/sar_ctrl_cosim.spice", "benches/fixture.spice"]
GROUPS = [("bootstrap", "boot"), ("topswitch", "switch"), (r"dacdrv(_\w+)?", "driver"), ("inmux", "mux")]
FLOATING = ["xdut.xcore.vinp", "xdut.xcore.vinn"]
TRACK = "xdut.trk_in"
TURN_OFF = 20e-9  # the input bootstraps have turned off, and the drivers not yet started
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
PASSIVE = re.compile(r"cap_\w+|cparasitic|rppd|rhigh|rsil")
GROUND = {"0", "gnd"}
KIT_CELL = re.compile(r"sg13g2_\w+")
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PAIRS = [("g", "s"), ("g", "d"), ("d", "s")]


@dataclass
class Device:
    path: str  # hierarchical name, e.g. xdut.xcore.xbootp.xmsw
    group: str
    nodes: dict  # terminal (d g s b) to hierarchical node


# NETLIST

def spice_lines(text):
    """Logical lines of a SPICE text, lower case, without comments or control blocks."""
    joined = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    control = False
    for line in joined:
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif not control:
            yield line


def instance(line):
    """(name, nodes, subcircuit) of an X line."""
    words = line.split()
    kept = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        kept.append(word)
    if len(kept) < 2:
        raise ValueError(f"instance without nodes: {line}")
    return words[0], kept[:-1], kept[-1]


def parse_netlist(texts):
    """Subcircuits {name: (ports, instances)} and the top-level instances of several texts.

    A subcircuit defined twice keeps its first definition, as in ngspice.
    """
    subckts, top = {}, []
    for text in texts:
        scope, ports, body = None, None, None
        for line in spice_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if scope is not None:
                    raise ValueError(f"nested .subckt {words[1]} in {scope}")
                scope = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                body = []
            elif words[0] == ".ends":
                if scope is None:
                    raise ValueError(".ends without .subckt")
                subckts.setdefault(scope, (ports, body))
                scope = None
            elif words[0].startswith("x"):
                (top if scope is None else body).append(instance(line))
        if scope is not None:
            raise ValueError(f"subcircuit {scope} has no .ends")
    return subckts, top


def group_of(cell):
    for pattern, group in GROUPS:
        if re.fullmatch(pattern, cell):
            return group
    return None


def find_devices(subckts, top, depth=12):
    """Every MOS inside an instance of a stressed cell, with its terminals on hierarchical nodes."""
    found = []

    def resolve(node, mapping, prefix):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        return f"{prefix}{node}"

    def walk(instances, mapping, prefix, group, level):
        if level > depth:
            raise ValueError(f"hierarchy deeper than {depth} levels at {prefix}")
        for name, nodes, cell in instances:
            nodes = [resolve(node, mapping, prefix) for node in nodes]
            if cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(nodes):
                    raise ValueError(f"{prefix}{name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
                walk(body, dict(zip(ports, nodes)), f"{prefix}{name}.", group or group_of(cell), level + 1)
            elif group and MOS.fullmatch(cell):
                if len(nodes) != 4:
                    raise ValueError(f"{prefix}{name}: a MOS needs four terminals")
                found.append(Device(f"{prefix}{name}", group, dict(zip("dgsb", nodes))))
            elif group and not PASSIVE.fullmatch(cell):
                raise ValueError(f"{prefix}{name}: {cell} is neither defined nor a kit device")

    walk(top, {}, "", None, 0)
    return found


def kit_cells(subckts, top, library):
    """Definitions of the kit cells that the texts instantiate and do not define, taken from the kit's library."""
    used = {cell for _, _, cell in top + [item for _, body in subckts.values() for item in body]
            if KIT_CELL.fullmatch(cell) and cell not in subckts}
    blocks = subckt_blocks(library)
    missing = sorted(used - set(blocks))
    if missing:
        raise ValueError(f"the kit's library defines no {', '.join(missing)}")
    return [blocks[cell] for cell in sorted(used)]


# MEASUREMENT

def reset_release(columns, vdd, node="rst_n"):
    rising = edges(columns["time"], columns[node], vdd / 2, rising=True)
    if rising.size == 0:
        raise ValueError(f"{node} never rises, so the reset is never released")
    return rising[0]


def device_stress(devices, columns, start):
    """(volts, device, pair, time) of each device's largest |Vgs|, |Vgd| or |Vds| from start on."""
    time = columns["time"]
    window = time >= start
    if not np.any(window):
        raise ValueError("the record ends before the reset is released")
    zero = np.zeros_like(time)

    def voltage(node):
        if node == "0":
            return zero
        if node not in columns:
            raise ValueError(f"no column for node {node}")
        return columns[node]

    result = []
    for device in devices:
        worst = None
        for first, second in PAIRS:
            difference = np.abs(voltage(device.nodes[first]) - voltage(device.nodes[second]))[window]
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst[0]:
                worst = (float(difference[index]), device, f"{first}-{second}", float(time[window][index]))
        result.append(worst)
    return result


def figures(stress, vdd):
    """Worst stress of each group, of all, and the margin to VDD + 0.1 V."""
    values = {}
    for _, group in GROUPS:
        members = [item[0] for item in stress if item[1].group == group]
        if not members:
            raise ValueError(f"no {group} device in the netlist")
        values[f"stress_{group}_v"] = max(members)
    values["stress_max_v"] = max(values.values())
    values["oxide_margin_v"] = vdd + 0.1 - values["stress_max_v"]
    return values


def floating_excursion(columns, vdd, start):
    """How the input nodes move while the input switches are open.

    The input bootstraps pull their node down as they turn off (drop), and the
    bottom plates kick it behind the open input switches from then on (kick).
    """
    time = columns["time"]
    falls = edges(time, columns[TRACK], vdd / 2, rising=False)
    rises = edges(time, columns[TRACK], vdd / 2, rising=True)
    falls = falls[falls >= start]
    if falls.size == 0:
        raise ValueError("the input switches never open after the reset")
    low, high, drop, kick = np.inf, -np.inf, 0.0, 0.0
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if later.size else time[-1]
        if end < fall + TURN_OFF:
            raise ValueError(f"the input switches close again {(end - fall) * 1e9:.1f} ns after opening")
        inside = (time >= fall) & (time < end)
        driven = (time >= fall + TURN_OFF) & (time < end)
        for node in FLOATING:
            if node not in columns:
                raise ValueError(f"no column for node {node}")
            held, settled = np.interp([fall, fall + TURN_OFF], time, columns[node])
            low, high = min(low, float(columns[node][inside].min())), max(high, float(columns[node][inside].max()))
            drop = max(drop, float(abs(held - settled)))
            kick = max(kick, float(np.max(np.abs(columns[node][driven] - settled))))
    return {"float_min_v": low, "float_max_v": high, "float_drop_v": drop, "float_kick_v": kick}


# DECK

def input_sources():
    """One source a leg of every channel, at the channel's own level."""
    lines = []
    for k, x in enumerate(CHANNELS):
        lines += [f"vin{k}p_src in{k}p 0 {CM + x * LSB / 2:.6f}", f"vin{k}n_src in{k}n 0 {CM - x * LSB / 2:.6f}"]
    return lines


def project_text(path, folder):
    """A project file with $ROOT filled in, and every d_cosim image linked into the run folder."""
    return link_cosim_images((ROOT / path).read_text().replace("$ROOT", str(ROOT)), folder)


def write_deck(folder, header, netlist, nodes, cells=()):
    names = sorted(nodes)
    chunks = [names[at:at + CHUNK] for at in range(0, len(names), CHUNK)]
    lines = ["alpsar stress of the switches, bootstraps, drivers and multiplexer",
             f'.include "{header}"', f'.include "{netlist}"']
    if cells:
        lines += ["* KIT CELLS", *cells]
    for path in PROJECT_FILES:
        lines += [f"* {path}", project_text(path, folder)]
    lines += ["* STRESS CASE",
              f".param tclk={TCLK:g} trst={TRST:g}",
              *input_sources(),
              "vslow_src slow_src 0 0",
              "vchan0_src chan0_src 0 0",
              "vchan1_src chan1_src 0 0",
              "vscan_src scan_src 0 {vdd}",
              # A 1 ns step cap takes about an eighth fewer points than the 0.5 ns print step
              # and moved the margin by at most 0.5 mV (ss_cold, +7.9 mV against +7.4 mV); a
              # 5 ns cap, or reltol 3e-4, moved it by more than a tenth of the margin.
              ".options method=gear reltol=1e-4",
              f".tran 0.5n {TSTOP:.6g} 0 1n"]
    lines.append(".save v(rst_n)")
    lines += ["+ " + " ".join(f"v({name})" for name in chunk) for chunk in chunks]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata stress_reset.txt rst_n"]
    lines += [f"wrdata stress_{k:02d}.txt " + " ".join(chunk) for k, chunk in enumerate(chunks)]
    lines += [".endc", ".end"]
    deck = folder / "stress.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, len(chunks)


def read_record(folder, nodes, count):
    """Every saved node on one time base."""
    names = sorted(nodes)
    columns = read_wrdata(folder / "stress_reset.txt", ["rst_n"])
    for k in range(count):
        part = read_wrdata(folder / f"stress_{k:02d}.txt", names[k * CHUNK:(k + 1) * CHUNK])
        if not np.array_equal(part.pop("time"), columns["time"]):
            raise ValueError(f"stress_{k:02d}.txt has another time base")
        columns.update(part)
    return columns


LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|unknown subckt|could not find", re.I | re.M)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # Devices and nodes
    texts = [netlist.read_text()] + [(ROOT / path).read_text() for path in PROJECT_FILES]
    subckts, top = parse_netlist(texts)
    devices = find_devices(subckts, top)
    nodes = ({node for device in devices for node in device.nodes.values()} | set(FLOATING) | {TRACK}) - {"0"}
    print(f"{len(devices)} devices on {len(nodes)} nodes", file=sys.stderr)

    # The bench's cell list may leave out the kit cells of the control's pins and
    # the output loads, so those are copied from the kit's own library.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBRARY
    cells = kit_cells(subckts, top, kit.read_text())
    if cells:
        print(f"{len(cells)} kit cells from {kit}", file=sys.stderr)

    # Simulation
    deck, count = write_deck(folder, os.environ["SIGNOFF_HEADER"], netlist, nodes, cells)
    text, seconds = run_ngspice(deck, "stress.log", LOG_ERROR)
    print(f"ngspice ran {seconds:.0f} s at {corner}", file=sys.stderr)

    # Stress
    columns = read_record(folder, nodes, count)
    if columns["time"][-1] < TSTOP * 0.999:
        raise SystemExit(f"the record stops at {columns['time'][-1] * 1e9:.1f} ns of {TSTOP * 1e9:.1f} ns")
    start = reset_release(columns, vdd)
    stress = device_stress(devices, columns, start)
    values = figures(stress, vdd)
    values.update(floating_excursion(columns, vdd, start))

    for volts, device, pair, at in sorted(stress, key=lambda item: -item[0])[:5]:
        print(f"{device.path} {pair} {volts:.3f} V at {at * 1e9:.2f} ns ({corner})", file=sys.stderr)
    for _, group in GROUPS:
        volts, device, pair, at = max((item for item in stress if item[1].group == group), key=lambda item: item[0])
        print(f"worst of {group}: {device.path} {pair} {volts:.3f} V at {at * 1e9:.2f} ns", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"stress: {error}")
