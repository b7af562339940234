import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar.spice import link_cosim_images, subckt_blocks  # noqa: E402

KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TCLK = 50e-9

# The reset is released before the first rising clock edge (25 ns), so the synchronizer lets
# go at the second and slot 0 starts at the third, 50 ns earlier than in the other benches.
TRST = 5e-9
T0 = 125e-9               # slot 0 of conversion 0
SLOT_CLOCKS = 8
SLOTS = 16
INPUT_LSB = 100.5

# Slots of a slow conversion as the analog run splits them: sampling (0 to 3) and the
# first decision (4) once each, and the later decisions (5 to 15) as many times as slot 5.
SAMPLING_SLOTS = 4
DECISION_SLOTS = SLOTS - SAMPLING_SLOTS - 1

OUTPUTS = (["trk_top", "trk_in", "drv_en", "cmp_clk", "mode"] + [f"mux_en{i}" for i in range(4)]
           + [f"dacp{i}" for i in range(20)] + [f"dacn{i}" for i in range(20)]
           + [f"dout{i}" for i in range(10)] + ["valid", "dout_chan0", "dout_chan1"])
PINS = ["vdd", "vss", "clk", "rst_n", "slow", "chan0", "chan1", "scan", "cmp"] + OUTPUTS

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!|"
                    r"unable to open|no such (vector|variable|command)|unknown subckt|"
                    r"too (few|many) parameters", re.I | re.M)


# MEASUREMENT
def read_figures(text, names):
    """The value of each name printed once as 'name = number' in an ngspice log."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", text)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times, once expected")
        try:
            value = float(values[0])
        except ValueError:
            raise ValueError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {values[0]} is not finite")
        found[name] = value
    return found


def check_log(text, name):
    if match := ERRORS.search(text):
        raise RuntimeError(f"{name}: ngspice reported '{match.group(0).strip()}'")


def check_edge(name, time, edge, tclk):
    """A control edge must come within half a clock after its clock edge, or the control is out of step."""
    if not edge < time < edge + tclk / 2:
        raise ValueError(f"{name} at {time * 1e9:.2f} ns, expected just after {edge * 1e9:.2f} ns")


def positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} {value:g} is not positive")


def slow_analog(sampling_charge, first_charge, decision_charge, tclk):
    """Analog charge of a slow conversion from its measured slots, the later decision slots taken as slot 5."""
    for name, value in (("sampling charge", sampling_charge), ("first decision charge", first_charge),
                        ("decision charge", decision_charge)):
        positive(name, value)
    charge = sampling_charge + first_charge + DECISION_SLOTS * decision_charge
    return {
        "analog_sampling_pc": 1e12 * sampling_charge,
        "analog_first_pc": 1e12 * first_charge,
        "analog_decision_pc": 1e12 * decision_charge,
        "analog_decision_slots": DECISION_SLOTS,
        "analog_conv_pc": 1e12 * charge,
        "analog_ua": 1e6 * charge / (SLOTS * SLOT_CLOCKS * tclk),
    }


def slow_logic(conversion_charge, clock_charge, tclk):
    """Logic charge of a slow conversion: one fast conversion's work and 112 idle clocks of 128."""
    positive("charge per conversion", conversion_charge)
    positive("charge per idle clock", clock_charge)
    idle_clocks = SLOTS * (SLOT_CLOCKS - 1)
    charge = conversion_charge + idle_clocks * clock_charge
    return {
        "logic_conv_pc": 1e12 * conversion_charge,
        "logic_clock_fc": 1e15 * clock_charge,
        "logic_idle_clocks": idle_clocks,
        "logic_ua": 1e6 * charge / (SLOTS * SLOT_CLOCKS * tclk),
    }


def slow_supply(analog, logic):
    return {**analog, **logic, "supply_ua": analog["analog_ua"] + logic["logic_ua"]}


# KIT CELLS
def instantiated_cells(netlist):
    """Kit cells that a netlist instantiates, in lower case."""
    return {line.split()[-1].lower() for line in netlist.splitlines()
            if re.match(r"(?i)x\S*\s.*\ssg13g2_\w+\s*$", line)}


def defined_cells(library):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", library)}


def kit_cells(names, library):
    """The kit library's definitions of the named cells. A cell that it lacks fails."""
    blocks = subckt_blocks(library)
    if missing := sorted(set(names) - set(blocks)):
        raise RuntimeError(f"the kit's library defines no {', '.join(missing)}")
    return "\n\n".join(blocks[cell] for cell in sorted(names)) + "\n"


# DECKS
def project_file(path, folder):
    """A copy of a project file in the run folder, with $ROOT filled in and d_cosim images linked beside it."""
    text = path.read_text().replace("$ROOT", str(ROOT))

    text = link_cosim_images(text, folder)
    copy = folder.resolve() / path.name
    copy.write_text(text)
    return copy


def seconds(value):
    return f"{value * 1e9:.6g}n"


# The kit-cell control stopped with "timestep too small" on the slow edge of the gated slot
# clock (64 flops on one clock gate) until every node got a 1 TOhm shunt. It leaks at most
# 1.2 pA a node, some nanoamperes in all.
SHUNT = ".options rshunt=1e12"

# A relative tolerance of 1e-3 halves the analog run, and its charges came out within 1 % of
# those at 1e-4. The kit-cell control stops with "timestep too small" on a clock edge at 1e-3.
# At 3e-4 its charge per fast conversion came out 1.5 % above that at 1e-4 (tt), well within a
# tenth of either supply row's margin, in two thirds of the time.
TOLERANCE = ".options reltol=1e-3"
LOGIC_TOLERANCE = ".options reltol=3e-4"
# With the channel register the slot clock gate drives 68 flops, and the run over a fast
# conversion stopped with "timestep too small" on clk a nanosecond after a clock edge, as the
# slot clock crossed mid-rail, at 3e-4, 1e-4 and 1e-3 alike. A step cap of the clock's
# 0.5 ns edge lets it finish (doc/failures.rst, "Control run stopped on the slot clock edge").
LOGIC_STEP = 0.5e-9


def deck(title, includes, body, control):
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{path}"' for path in includes]
    lines += [SHUNT, body, ".control", "set num_threads=1", "run", control, ".endc", ".end", ""]
    return "\n".join(lines)


TIMING = f""".param tclk={TCLK * 1e9:g}n trst={TRST * 1e9:g}n t0={T0 * 1e9:g}n
.csparam vhalf={{vdd/2}}
"""

# Channel 0 is converted with scan low, and the other channels rest at the common mode.
CHANNEL_PINS = """vchan0_src chan0_src 0 0
vchan1_src chan1_src 0 0
vscan_src scan_src 0 0
"""

INPUT = f"""
.param cm=0.55 lsb={{1.6/1024}} x={INPUT_LSB}
vin0p_src in0p 0 {{cm+x*lsb/2}}
vin0n_src in0n 0 {{cm-x*lsb/2}}
""" + "".join(f"vin{k}{side}_src in{k}{side} 0 {{cm}}\n" for k in (1, 2, 3) for side in "pn") + CHANNEL_PINS


def window_charge(name, start, end, source="vsupply"):
    return f"meas tran {name}_q integ i({source}) from={seconds(start)} to={seconds(end)}\nlet {name} = -{name}_q\n"


def analog_deck(folder, kit):
    # Conversion 0 runs fast and conversion 1 slow, so slot 0 of the slow conversion moves the
    # array from a finished search, as in a run of slow conversions. The preamp settles to its
    # slow tail within that slot, which is counted and makes the figure slightly high.
    slot, start = SLOT_CLOCKS * TCLK, T0 + SLOTS * TCLK
    first, decision = start + SAMPLING_SLOTS * slot, start + (SAMPLING_SLOTS + 1) * slot
    stop = decision + slot
    body = TOLERANCE + "\n" + TIMING + INPUT + f"""vslow_src slow_src 0 pwl(0 0 {seconds(T0 + SLOTS * TCLK / 2)} 0 {seconds(T0 + SLOTS * TCLK / 2 + 0.5e-9)} {{vdd}})

* LATCH START STATE
.nodeset v(xdut.cmp)=0 v(xdut.xcore.cmpb)={{vdd}}

.save v(xdut.trk_top) v(xdut.cmp_clk) i(vsupply)
.tran 2n {seconds(stop + 5e-9)}
"""
    control = (f"""meas tran track_start when v(xdut.trk_top)=$&vhalf rise=1 td={seconds(start - TCLK / 2)}
meas tran track_end when v(xdut.trk_top)=$&vhalf fall=1 td={seconds(start + TCLK / 2)}
meas tran first_fire when v(xdut.cmp_clk)=$&vhalf rise=1 td={seconds(start + TCLK / 2)}
meas tran second_fire when v(xdut.cmp_clk)=$&vhalf rise=1 td={seconds(stop - TCLK)}
"""
               + window_charge("sampling_charge", start, first)
               + window_charge("first_charge", first, decision)
               + window_charge("decision_charge", decision, stop)
               + window_charge("idle_charge", decision + 2 * TCLK, decision + 7 * TCLK)
               + "print sampling_charge first_charge decision_charge idle_charge\n")
    files = [ROOT / "spice/alpsar.spice", ROOT / "spice/sar_ctrl_cosim.spice", ROOT / "benches/fixture.spice"]
    return deck("alpsar analog blocks over the first five slots of a slow conversion",
                [kit] + [project_file(path, folder) for path in files], body, control)


def logic_circuit(slow, cmp_source):
    nodes = ["vdd", "0"] + PINS[2:]
    loads = "\n".join(f"xload_{name} load_{name} {name} vddload 0 sg13g2_inv_1" for name in OUTPUTS)
    return TIMING + f"""
vsupply vdd 0 {{vdd}}
vload vddload 0 {{vdd}}

vclk_src clk_src 0 pulse(0 {{vdd}} {{tclk/2}} 0.5n 0.5n {{tclk/2-0.5n}} {{tclk}})
rclk clk_src clk 50
vrst_src rst_src 0 pwl(0 0 {{trst}} 0 {{trst+0.5n}} {{vdd}})
rrst rst_src rst_n 50
vslow_src slow_src 0 {"{vdd}" if slow else "0"}
rslow slow_src slow 50
{CHANNEL_PINS}rchan0 chan0_src chan0 50
rchan1 chan1_src chan1 50
rscan scan_src scan 50
{cmp_source}
rcmp cmp_src cmp 50

xctrl {" ".join(nodes)} sar_ctrl

{loads}
"""


def conversion_deck(folder, kit):
    # The comparator output changes in the low half of every clock, as the latch resolves,
    # so the decisions alternate. The window opens a quarter clock into slot 1, clear of the
    # clock edges, and closes at the same point of conversion 1. It therefore holds the start
    # of conversion 1, which loads dout and raises valid, and not that of conversion 0 after
    # reset, which does neither.
    source = "vcmp_src cmp_src 0 pulse(0 {vdd} {tclk+2n} 0.5n 0.5n {tclk-0.5n} {2*tclk})"
    start = T0 + TCLK + TCLK / 4
    end = start + SLOTS * TCLK
    body = LOGIC_TOLERANCE + "\n" + logic_circuit(False, source) + f""".save v(trk_top) i(vsupply)
.tran 2n {seconds(end + 5e-9)} 0 {seconds(LOGIC_STEP)}
"""
    control = f"""meas tran conv_start when v(trk_top)=$&vhalf rise=1 td={seconds(T0 - TCLK / 2)}
meas tran conv_end when v(trk_top)=$&vhalf rise=1 td={seconds(T0 + (SLOTS - 0.5) * TCLK)}
""" + window_charge("conversion_charge", start, end) + "print conversion_charge\n"
    netlist = project_file(ROOT / "build/synth/sar_ctrl.spice", folder)
    return deck("alpsar control over a fast conversion", [kit, netlist], body, control)


def idle_deck(folder, kit):
    # Slot 1 of the first slow conversion. The slot clock must pulse at its first edge and not
    # again before slot 2, so the window holds the seven clocks in between.
    first, second = T0 + SLOT_CLOCKS * TCLK, T0 + 2 * SLOT_CLOCKS * TCLK
    body = logic_circuit(True, "vcmp_src cmp_src 0 0") + f""".save v(xctrl.slot_clk) i(vsupply)
.tran 2n {seconds(second + 5e-9)}
"""
    control = f"""meas tran slot_edge when v(xctrl.slot_clk)=$&vhalf rise=1 td={seconds(first - TCLK / 2)}
meas tran next_edge when v(xctrl.slot_clk)=$&vhalf rise=1 td={seconds(first + TCLK / 2)}
meas tran idle_charge integ i(vsupply) from={seconds(first + TCLK)} to={seconds(second)}
let clock_charge = -idle_charge/{SLOT_CLOCKS - 1}
print clock_charge
"""
    netlist = project_file(ROOT / "build/synth/sar_ctrl.spice", folder)
    return deck("alpsar control over the idle clocks of a slow slot", [kit, netlist], body, control)


# RUNS
def simulate(folder, decks):
    """Run the decks side by side and return each one's log. A run that fails stops the others."""
    started = {}
    try:
        for name, text in decks.items():
            (folder / f"{name}.sp").write_text(text)
            handle = open(folder / f"{name}.log", "w")
            started[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                              stderr=subprocess.STDOUT), handle)
        outputs = {}
        for name, (process, handle) in started.items():
            code = process.wait()
            handle.close()
            output = (folder / f"{name}.log").read_text(errors="replace")
            if code != 0:
                raise RuntimeError(f"{name}: ngspice exited with {code}, see {folder / name}.log")
            check_log(output, name)
            outputs[name] = output
        return outputs
    finally:
        for process, handle in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            handle.close()


def kit_include(folder):
    """The kit cells that the decks use and the bench's cell list leaves out, in one file."""
    defined = defined_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    used = {"sg13g2_inv_1"}
    for path in (ROOT / "build/synth/sar_ctrl.spice", ROOT / "spice/sar_ctrl_cosim.spice", ROOT / "benches/fixture.spice"):
        used |= instantiated_cells(path.read_text())
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBRARY
    path = folder.resolve() / "kit_cells.spice"
    path.write_text(kit_cells(used - defined, library.read_text()))
    return path


def conversion_charge(log):
    """The control's charge over a fast conversion, once its window has been checked against the clock."""
    logic = read_figures(log, ["conv_start", "conv_end", "conversion_charge"])
    check_edge("conv_start", logic["conv_start"], T0, TCLK)
    check_edge("conv_end", logic["conv_end"], T0 + SLOTS * TCLK, TCLK)
    return logic["conversion_charge"]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def run(main, bench):
    try:
        main()
    except (OSError, KeyError, RuntimeError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kit = kit_include(folder)
    slot, conversion = SLOT_CLOCKS * TCLK, SLOTS * TCLK

    # The three runs share nothing, so they run at once and the bench takes as long as the longest.
    logs = simulate(folder, {"logic_conversion": conversion_deck(folder, kit), "logic_idle": idle_deck(folder, kit),
                             "analog": analog_deck(folder, kit)})

    idle = read_figures(logs["logic_idle"], ["slot_edge", "next_edge", "clock_charge"])
    check_edge("slot_edge", idle["slot_edge"], T0 + slot, TCLK)
    check_edge("next_edge", idle["next_edge"], T0 + 2 * slot, TCLK)

    names = ["track_start", "track_end", "first_fire", "second_fire",
             "sampling_charge", "first_charge", "decision_charge", "idle_charge"]
    analog = read_figures(logs["analog"], names)
    start = T0 + conversion
    check_edge("track_start", analog["track_start"], start, TCLK)
    check_edge("track_end", analog["track_end"], start + 3 * slot, TCLK)
    check_edge("first_fire", analog["first_fire"], start + 5 * slot - TCLK / 2, TCLK)
    check_edge("second_fire", analog["second_fire"], start + 6 * slot - TCLK / 2, TCLK)

    figures = slow_supply(slow_analog(analog["sampling_charge"], analog["first_charge"], analog["decision_charge"], TCLK),
                          slow_logic(conversion_charge(logs["logic_conversion"]), idle["clock_charge"], TCLK))
    positive("idle charge", analog["idle_charge"])
    figures["analog_idle_ua"] = 1e6 * analog["idle_charge"] / (5 * TCLK)
    report(figures)


if __name__ == "__main__":
    run(main, "current_slow")
