"""Block simulations that give the behavioural model its parameters at one corner."""

import math
import os
import re
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from alpsar.array import GROUP_UNITS
from alpsar.record import read_wrdata
from alpsar.spice import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
LSB = 1.6 / 1024
VREFT, VREFB, VCM = 0.95, 0.15, 0.55
GROUPS = len(GROUP_UNITS)
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|unknown subckt|could not find|singular matrix", re.I | re.M)


# RUNS

def simulate(folder, name, lines):
    """Write and run one deck in folder; return its log text, its log path and ngspice's CPU seconds."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    before = os.times()
    text, _ = run_ngspice(deck, f"{name}.log", LOG_ERROR)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return text, deck.with_suffix(".log"), cpu


def read_values(text, names, log):
    """{name: float} of the lines "name = number" in a log; the last line of a name wins."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ValueError(f"{log}: no value for {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise ValueError(f"{log}: {name} = {found[-1]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{log}: {name} = {found[-1]} is not finite")
        values[name] = value
    return values


def read_sweep(path, name):
    """(frequency, values) of one real vector that wrdata wrote over an AC or noise sweep."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header != ["frequency", name]:
        raise ValueError(f"{path}: header {' '.join(header)}, not frequency {name}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: garbled or truncated rows") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled or truncated rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    return data[:, 0], data[:, 1]


@contextmanager
def naming(log):
    """Add the log's name to any ValueError raised inside."""
    try:
        yield
    except ValueError as error:
        if str(log) in str(error):
            raise
        raise ValueError(f"{error} (see {log})") from None


def includes(header, netlist, core=False):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    if core:
        lines.append(f'.include "{ROOT}/spice/alpsar.spice"')
    return lines


# ARRAY CAPACITANCES

ARRAY_FREQUENCY = 1e6
PLATES = [f"b{group}" for group in range(GROUPS)]


def array_deck(header, netlist, copies=1):
    # Every bottom plate and the substrate sit at AC ground through their own
    # source, so each source's current is the top plate's charge on that plate alone.
    # Copies in one run each take their own mismatch draw.
    lines = ["alpsar capacitances of the capacitor arrays, top plates driven at one frequency",
             *includes(header, netlist)]
    for copy in range(copies):
        names = [f"{plate}_{copy}" for plate in PLATES]
        lines += [f"vtop_{copy} top_{copy} 0 dc 0 ac 1"]
        lines += [f"v{name} {name} 0 dc 0" for name in names]
        lines += [f"vground_{copy} ground_{copy} 0 dc 0",
                  f"xarray_{copy} top_{copy} " + " ".join(names) + f" ground_{copy} cdac"]
    lines += [".control", "set num_threads=1", "set numdgt=12",
              f"ac lin 1 {ARRAY_FREQUENCY:g} {ARRAY_FREQUENCY:g}"]
    for copy in range(copies):
        for name in PLATES + ["ground", "top"]:
            lines += [f"let i_{name}_{copy} = imag(i(v{name}_{copy}))", f"print i_{name}_{copy}"]
    lines += [".endc", ".end"]
    return lines


def capacitances(currents, frequency=ARRAY_FREQUENCY, volts=1.0):
    """Capacitances in fF from the imaginary AC currents into the plates' sources.

    currents holds i_b0 to i_b19, i_ground and i_top (the drive, which delivers
    all of them and so reads their sum with the opposite sign).
    """
    scale = 1e15 / (2 * math.pi * frequency * volts)
    group = [currents[f"i_{plate}"] * scale for plate in PLATES]
    top = currents["i_ground"] * scale
    total = -currents["i_top"] * scale
    if min(group) <= 0 or top < 0:
        raise ValueError("a plate draws no charge from the top plate, or draws it with the wrong sign")
    if abs(total - sum(group) - top) > 1e-6 * total:
        raise ValueError(f"the plates take {sum(group) + top:.4f} fF of the {total:.4f} fF that the top plate drives")
    return group, top


def array_capacitances(folder, header, netlist, copies=1):
    """{group_ff, top_ff, cpu_s} of one array, or a list of them, one a copy, each with its own draw."""
    text, log, cpu = simulate(folder, "array_capacitances", array_deck(header, netlist, copies))
    arrays = []
    for copy in range(copies):
        names = [f"i_{name}_{copy}" for name in PLATES + ["ground", "top"]]
        with naming(log):
            values = read_values(text, names, log)
            group, top = capacitances({name[:-len(f"_{copy}")]: value for name, value in values.items()})
        arrays.append({"group_ff": group, "top_ff": top, "cpu_s": cpu / copies})
    return arrays[0] if copies == 1 else arrays


# SETTLING

T_MSB = 2e-9  # start of the MSB step's input edge
T_LSB = 182e-9  # 180 ns for the MSB step, enough for a tail of up to 12 ns
T_STOP = 222e-9
EDGE = 0.5e-9
MSB_HALF, LSB_HALF = 1, 17  # the halves of weights 256 and 1 that sit at VREFB at mid-scale
MIDSCALE_P = [1, 0] * 9 + [1, 0]
MIDSCALE_N = [0, 1] * 9 + [0, 1]
CORE_PINS = " ".join([f"dacp{bit}" for bit in range(GROUPS)] + [f"dacn{bit}" for bit in range(GROUPS)])
CHANNELS = 4
LEGS = [f"{channel}{side}" for channel in range(CHANNELS) for side in "pn"]
MSB_WINDOW = (4, 0.05)  # fit window, LSB of residue
LSB_WINDOW = (0.5, 0.05)
RESIDUE_TIMES = (20e-9, 25e-9)
TAIL_MISS = 0.4  # largest log error of the fit inside its window, 49 %

# An LSB step is about 1.5 mV on the top-plate difference, and 1 % of it must be
# resolved. Against these tolerances the tails moved by up to 0.016 LSB at reltol 1e-4,
# 0.009 LSB at 3e-5 and 0.001 LSB with vntol at 1 uV (tt, extracted array).
SETTLING_TOLERANCES = "reltol=1e-5 vntol=1e-7"


def core_legs(sources=None):
    """Every channel pin of the core behind its own 1 kOhm leg, each leg's source at VCM unless sources names it."""
    lines = []
    for leg in LEGS:
        source = (sources or {}).get(leg, f"{VCM:g}")
        lines += [f"vin{leg}_src in{leg} 0 {source}", f"rin{leg} in{leg} ch{leg} 1k"]
    return lines


def core_instance():
    channels = " ".join(f"ch{leg}" for leg in LEGS)
    enables = " ".join(f"mux_en{channel}" for channel in range(CHANNELS))
    return (f"xcore vdd 0 {channels} vreft vrefb vcm ibias trk_top trk_in drv_en cmp_clk mode {enables} "
            f"{CORE_PINS} cmp alpsar_core")


def driver_source(name, level, vdd, steps=()):
    """A driver input through 50 Ohm: DC at level, or a PWL that toggles at each time in steps."""
    if not steps:
        return [f"v{name}_src {name}_src 0 dc {level * vdd:g}", f"r{name} {name}_src {name} 50"]
    points = [f"0 {level * vdd:g}"]
    for at in steps:
        points += [f"{at:.6g} {level * vdd:g}", f"{at + EDGE:.6g} {(1 - level) * vdd:g}"]
        level = 1 - level
    return [f"v{name}_src {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} 50"]


def settling_deck(header, netlist, vdd):
    lines = ["alpsar settling of an MSB and an LSB half group through the drivers and references",
             *includes(header, netlist, core=True),
             "* SUPPLY, REFERENCES AND BIAS",
             f"vsupply vdd 0 {vdd}",
             f"vreft_src reft_src 0 {VREFT}", "rreft reft_src vreft 200",
             f"vrefb_src refb_src 0 {VREFB}", "rrefb refb_src vrefb 200",
             f"vcm_src cm_src 0 {VCM}", "rvcm cm_src vcm 200",
             "ibias_src vdd ibias dc 5u", "ribias vdd ibias 10meg",
             "* SWITCHES AND MULTIPLEXER OPEN, DRIVERS ENABLED, COMPARATOR IN RESET, FAST MODE",
             *core_legs(),
             "rtrk_top trk_top 0 50", "rtrk_in trk_in 0 50", "rcmp_clk cmp_clk 0 50", "rmode mode 0 50",
             *[f"rmux_en{channel} mux_en{channel} 0 50" for channel in range(CHANNELS)],
             f"vdrv_en_src drv_en_src 0 {vdd}", "rdrv_en drv_en_src drv_en 50",
             "* DRIVER INPUTS AT MID-SCALE, P AND N SIDES OPPOSITE"]
    for side, levels in (("p", MIDSCALE_P), ("n", MIDSCALE_N)):
        for bit, level in enumerate(levels):
            steps = {MSB_HALF: [T_MSB], LSB_HALF: [T_LSB]}.get(bit, [])
            lines += driver_source(f"dac{side}{bit}", level, vdd, steps)
    half = 0.5 * (VREFT - VREFB) * 256 / 1024
    lines += ["* CORE",
              core_instance(),
              "xload cmp_load cmp vdd 0 sg13g2_inv_1",
              "* The top plates start as after sampling an input 256 LSB below mid-scale, so",
              "* the MSB step ends near balance, where the preamp's gate load is that of the",
              "* last decisions. They float, so rshunt gives the operating point its path.",
              "* The multiplexer's outputs float too, and hold mid-scale as after tracking.",
              f".ic v(xcore.topp)={VCM - half:g} v(xcore.topn)={VCM + half:g} "
              f"v(xcore.vinp)={VCM:g} v(xcore.vinn)={VCM:g}",
              ".options rshunt=1e12",
              f".nodeset v(cmp)=0 v(xcore.cmpb)={vdd}",
              f".options method=gear {SETTLING_TOLERANCES}",
              ".save v(xcore.topp) v(xcore.topn)",
              f".tran 0.5n {T_STOP:.6g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
              "let difference = v(xcore.topn) - v(xcore.topp)",
              "wrdata settling.txt difference", ".endc", ".end"]
    return lines


def level(time, value, start, end):
    """Mean of value between start and end, from the samples that fall there."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float(np.mean(value[inside]))


def fit_tail(time, value, start, end, final, step, upper, lower):
    """(delay, tau) of the exponential that fits the tail of a step's residue.

    The residue is (final - value) / step, 1 before the step. The fit window opens
    after the last time between start and end that the residue stands above upper
    (the slew and any kick are over) and closes where it first falls below lower.
    log(residue) is fitted there by a line, so that residue = exp(-(t - start - delay) / tau).
    """
    residue = (final - value) / step
    span = (time >= start) & (time < end)
    above = np.nonzero(span & (np.abs(residue) > upper))[0]
    if above.size == 0:
        raise ValueError(f"the residue never stands above {upper:g} of the step")
    first = above[-1] + 1
    below = np.nonzero(span & (np.arange(time.size) > first) & (np.abs(residue) < lower))[0]
    if below.size == 0:
        raise ValueError(f"the residue never falls below {lower:g} of the step")
    t, r = time[first:below[0]] - start, residue[first:below[0]]
    if t.size < 4:
        raise ValueError(f"only {t.size} points between {upper:g} and {lower:g} of the step")
    if np.any(r <= 0):
        raise ValueError("the residue changes sign inside the fit window")
    slope, intercept = np.polyfit(t, np.log(r), 1)
    if not slope < 0:
        raise ValueError("the residue does not decay inside the fit window")
    miss = np.max(np.abs(np.log(r) - (slope * t + intercept)))
    if miss > TAIL_MISS:
        raise ValueError(f"the tail is not one exponential: the fit misses a point by "
                         f"{100 * (math.exp(miss) - 1):.0f} %")
    tau = -1 / slope
    return float(intercept * tau), float(tau)


def settling_figures(time, difference):
    """Attenuation, and the delay, time constant and residues of both steps, from topn - topp.

    Times count from the middle of the driver input's edge. The MSB step takes the
    difference down by 256 LSB times the attenuation, and the LSB step by 1.
    """
    initial = level(time, difference, T_MSB - 1.5e-9, T_MSB)
    middle = level(time, difference, T_LSB - 2e-9, T_LSB)
    final = level(time, difference, T_STOP - 2e-9, T_STOP)
    attenuation = (initial - middle) / (256 * LSB)
    if not 0.5 < attenuation < 1:
        raise ValueError(f"top-plate attenuation {attenuation:.4f}, outside 0.5 to 1")
    figures = {"attenuation_v_per_v": attenuation}
    lsb = LSB * attenuation
    for name, edge, before, after, weight, (upper, lower), end in (
            ("msb", T_MSB, initial, middle, 256, MSB_WINDOW, T_LSB),
            ("lsb", T_LSB, middle, final, 1, LSB_WINDOW, T_STOP)):
        start = edge + EDGE / 2
        step = after - before
        if abs(abs(step) / lsb - weight) > 0.1 * weight:
            raise ValueError(f"the {name} step is {abs(step) / lsb:.3f} LSB, not {weight}")
        delay, tau = fit_tail(time, difference, start, end, after, step, upper / weight, lower / weight)
        # What the MSB step leaves must stay a tenth of the LSB step's lowest fitted residue.
        left = weight * math.exp(-(end - 1e-9 - start - delay) / tau)
        if left > lower / 10:
            raise ValueError(f"the {name} step still has {left:.4f} LSB to go when the record moves on")
        figures[f"{name}_delay_ns"] = delay * 1e9
        figures[f"{name}_tau_ns"] = tau * 1e9
        for at in RESIDUE_TIMES:
            left = (after - np.interp(start + at, time, difference)) * np.sign(step) / lsb
            figures[f"{name}_residue_{at * 1e9:.0f}ns_lsb"] = float(left)
    figures["lsb_step_lsb"] = abs(final - middle) / lsb
    return figures


def settling(folder, header, netlist, vdd):
    _, log, cpu = simulate(folder, "settling", settling_deck(header, netlist, vdd))
    with naming(log):
        columns = read_wrdata(Path(folder) / "settling.txt", ["difference"])
        if columns["time"][-1] < T_STOP * (1 - 1e-6):
            raise ValueError(f"the record ends at {columns['time'][-1] * 1e9:.2f} ns")
        figures = settling_figures(columns["time"], columns["difference"])
    return {**figures, "cpu_s": cpu}


# PREAMP

MODES = ("fast", "slow")
AC_POINTS = "dec 20 1k 10g"
BAND = (1e3, 10e9)


def preamp_deck(header, netlist, vdd, mode):
    lines = [f"alpsar preamp in {mode} mode: gain, bandwidth and noise with the latch as its load",
             *includes(header, netlist),
             f"vsupply vdd 0 {vdd}",
             "ib 0 ibias 5u", "rb ibias 0 10meg",
             "* TOP PLATES",
             f"vip srcp 0 dc {VCM} ac 1", f"vin srcn 0 dc {VCM}",
             "rip srcp inp 1k", "rin srcn inn 1k",
             "xcp inp 0 cap_cmim w=36.8u l=36.8u", "xcn inn 0 cap_cmim w=36.8u l=36.8u",
             "xwp inp 0 cparasitic c=0.34p", "xwn inn 0 cparasitic c=0.34p",
             f"vmode modesrc 0 dc {vdd if mode == 'slow' else 0}", "rmode modesrc mode 50",
             "vclk clk 0 dc 0",
             "xpre vdd 0 ibias mode inp inn op on preamp",
             "xsa vdd 0 clk op on q qb strongarm",
             "* The latch rests in reset, and q and qb start resolved.",
             f".nodeset v(q)=0 v(qb)={vdd}",
             "* PROBES OF RESISTOR NOISE",
             "* The same capacitor behind a kit poly resistor and behind an ideal one must",
             "* show the same kT/C, or the preamp's loads are silent in .noise.",
             "vprobe probe_src 0 dc 0 ac 1",
             "xrprobe probe_src poly 0 rppd w=0.5e-6 l=48.3814e-6 m=1 b=0", "cpoly poly 0 1p",
             "rideal probe_src ideal 25k", "cideal ideal 0 1p",
             ".options sparse",
             ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
             f"alter vip dc = {VCM + 1e-3}", f"alter vin dc = {VCM - 1e-3}", "op",
             "let above = v(op) - v(on)", "set above = $&above",
             f"alter vip dc = {VCM - 1e-3}", f"alter vin dc = {VCM + 1e-3}", "op",
             "let gain = ($above - v(op) + v(on)) / 4m", "print gain",
             "let outcm = (v(op) + v(on)) / 2", "print outcm",
             f"alter vip dc = {VCM}", f"alter vin dc = {VCM}",
             f"ac {AC_POINTS}",
             "let response = mag(v(op) - v(on)) / mag(v(inp) - v(inn))",
             f"wrdata preamp_{mode}_response.txt response",
             f"noise v(op, on) vip {AC_POINTS}",
             "let onoise = onoise_total", "print onoise",
             "setplot previous", f"wrdata preamp_{mode}_noise.txt onoise_spectrum",
             f"noise v(poly) vprobe {AC_POINTS}", "let poly = onoise_total", "print poly",
             f"noise v(ideal) vprobe {AC_POINTS}", "let ideal = onoise_total", "print ideal",
             ".endc", ".end"]
    return lines


def band_integral(frequency, density, low, high):
    """Integral of a positive density (per Hz) from low to high, a power law between points as ngspice takes it."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"the band {low:.4g} to {high:.4g} Hz lies outside the sweep")
    if not np.all(density > 0):
        raise ValueError("a density in the band is not positive")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    ratio = points[1:] / points[:-1]
    exponent = np.log(values[1:] / values[:-1]) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, values[:-1] * points[:-1] * np.log(ratio),
                      values[:-1] * points[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def bandwidth(frequency, response):
    """-3 dB frequency of a magnitude response, from its first point, interpolated in log frequency."""
    target = response[0] / math.sqrt(2)
    below = np.nonzero(response < target)[0]
    if below.size == 0:
        raise ValueError("the response stays within 3 dB over the whole sweep")
    k = below[0]
    span = (response[k - 1] - target) / (response[k - 1] - response[k])
    return float(math.exp(math.log(frequency[k - 1]) + span * math.log(frequency[k] / frequency[k - 1])))


def preamp_figures(gain, onoise, frequency, response, spectrum):
    """Figures of one mode from the DC gain, the integrated and spectral output noise and the AC response."""
    if not gain > 1:
        raise ValueError(f"preamp gain {gain:.3f}")
    noise_bandwidth = band_integral(frequency, (response / response[0]) ** 2, *BAND)
    input_density = (spectrum / response) ** 2
    return {"gain_v_per_v": gain,
            "bandwidth_mhz": bandwidth(frequency, response) / 1e6,
            "noise_1k_10g_uv": 1e6 * onoise / gain,
            "noise_bandwidth_mhz": noise_bandwidth / 1e6,
            "noise_1k_to_noise_bandwidth_uv": 1e6 * math.sqrt(band_integral(frequency, input_density,
                                                                            BAND[0], noise_bandwidth))}


def preamp(folder, header, netlist, vdd, modes=MODES):
    figures, cpu = {}, 0.0
    for mode in modes:
        name = f"preamp_{mode}"
        text, log, seconds = simulate(folder, name, preamp_deck(header, netlist, vdd, mode))
        cpu += seconds
        with naming(log):
            if "Using SPARSE" not in text or "KLU" in text:
                raise ValueError("the noise runs did not use the Sparse solver")
            values = read_values(text, ["gain", "outcm", "onoise", "poly", "ideal"], log)
            if abs(values["poly"] / values["ideal"] - 1) > 0.02:
                raise ValueError(f"the poly resistor shows {values['poly'] * 1e6:.2f} uV of kT/C "
                                 f"against {values['ideal'] * 1e6:.2f} uV behind an ideal one")
            frequency, response = read_sweep(Path(folder) / f"{name}_response.txt", "response")
            noise_frequency, spectrum = read_sweep(Path(folder) / f"{name}_noise.txt", "onoise_spectrum")
            if frequency.shape != noise_frequency.shape or not np.allclose(frequency, noise_frequency, rtol=1e-9):
                raise ValueError("the AC and noise sweeps have different points")
            for key, value in preamp_figures(values["gain"], values["onoise"], frequency, response,
                                             spectrum).items():
                figures[f"{mode}_{key}"] = value
        figures[f"{mode}_output_cm_v"] = values["outcm"]
    return {**figures, "cpu_s": cpu}


# LATCH NOISE

LATCH_CLOCK = 1e-9  # start of the clock edge in the latch's transient
LATCH_STOP = 2.5e-9
LATCH_POINTS = "dec 20 1k 100g"
LATCH_RECORD = ["clk", "dp", "dn", "ln", "lp", "gm1", "gm2", "vth3", "vth4"]


def probe_latch(netlist):
    """The netlist's strongarm with its integration nodes dp and dn brought out as ports."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+strongarm\s+(.*?)^\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"{netlist}: no subcircuit strongarm")
    lines = found[0].splitlines()
    ports = lines[0].split()[2:]
    while len(lines) > 1 and lines[1].startswith("+"):
        ports += lines.pop(1)[1:].split()
    if ports != ["vdd", "vss", "clk", "inp", "inn", "q", "qb"]:
        raise ValueError(f"{netlist}: strongarm has the ports {' '.join(ports)}")
    return [".subckt strongarm_probe vdd vss clk inp inn q qb dp dn"] + lines[1:-1] + [".ends strongarm_probe"]


def latch_noise_deck(header, netlist, vdd, modes=MODES):
    lines = ["alpsar latch noise at the instant evaluation starts",
             *includes(header, netlist), *probe_latch(netlist),
             f"vsupply vdd 0 {vdd}"]
    for mode in modes:
        m = mode
        lines += [f"* {mode.upper()} MODE",
                  "* preamp at balance, for the latch's input common mode",
                  f"ib_{m} 0 ibias_{m} 5u", f"rb_{m} ibias_{m} 0 10meg",
                  f"vtop_{m} top_{m} 0 {VCM}",
                  f"vmode_{m} mode_{m} 0 {vdd if mode == 'slow' else 0}",
                  f"xpre_{m} vdd 0 ibias_{m} mode_{m} top_{m} top_{m} op_{m} on_{m} preamp",
                  f"xload_{m} vdd 0 0 op_{m} on_{m} load_q_{m} load_qb_{m} strongarm",
                  "* latch inputs from noiseless sources, the difference from vdiff",
                  f"vcm_{m} cm_{m} 0 dc {VCM}",
                  f"vdiff_{m} diff_{m} 0 dc 0 ac 1",
                  f"einp_{m} inp_{m} cm_{m} diff_{m} 0 0.5", f"einn_{m} inn_{m} cm_{m} diff_{m} 0 -0.5",
                  "* clock high with dp and dn held at VDD, their currents sensed",
                  f"vdp_{m} dp_{m} 0 dc {vdd}", f"vdn_{m} dn_{m} 0 dc {vdd}",
                  f"hdp_{m} sense_p_{m} 0 vdp_{m} 1k", f"hdn_{m} sense_n_{m} 0 vdn_{m} 1k",
                  f"xprobe_{m} vdd 0 vdd inp_{m} inn_{m} q_{m} qb_{m} dp_{m} dn_{m} strongarm_probe"]
    lines += [".nodeset " + " ".join(f"v(q_{m})=0 v(qb_{m})={vdd}" for m in modes),
              ".options sparse",
              ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
              "op"]
    for m in modes:
        lines += [f"let cm = (v(op_{m}) + v(on_{m})) / 2", "set cm = $&cm", f"alter vcm_{m} dc = $cm",
                  f"let cm_{m} = cm", f"print cm_{m}"]
    lines += ["op"]
    for m in modes:
        lines += [f"let gm_{m} = (@n.xprobe_{m}.xm1.nsg13_lv_nmos[gm] + @n.xprobe_{m}.xm2.nsg13_lv_nmos[gm]) / 2",
                  f"print gm_{m}"]
    for m in modes:
        lines += [f"noise v(sense_p_{m}, sense_n_{m}) vdiff_{m} {LATCH_POINTS}",
                  "setplot previous", f"wrdata latch_{m}_noise.txt inoise_spectrum"]
    lines += [".endc", ".end"]
    return lines


def latch_integration_deck(header, netlist, vdd, common_modes):
    modes = list(common_modes)
    lines = ["alpsar latch integration phase from its clock edge, inputs balanced",
             *includes(header, netlist),
             f"vsupply vdd 0 {vdd}",
             f"vclk_src clk_src 0 pulse(0 {vdd} {LATCH_CLOCK:g} 0.5n 0.5n 20n 40n)"]
    saves, columns = [], []
    for mode in modes:
        m = mode
        lines += [f"vin_{m} in_{m} 0 dc {common_modes[mode]:.9g}",
                  f"rclk_{m} clk_src clk_{m} 50",
                  f"xlatch_{m} vdd 0 clk_{m} in_{m} in_{m} q_{m} qb_{m} strongarm"]
        nodes = {"clk": f"v(clk_{m})", "dp": f"v(xlatch_{m}.dp)", "dn": f"v(xlatch_{m}.dn)",
                 "ln": f"v(xlatch_{m}.ln)", "lp": f"v(xlatch_{m}.lp)",
                 "gm1": f"@n.xlatch_{m}.xm1.nsg13_lv_nmos[gm]", "gm2": f"@n.xlatch_{m}.xm2.nsg13_lv_nmos[gm]",
                 "vth3": f"@n.xlatch_{m}.xm3.nsg13_lv_nmos[vth]", "vth4": f"@n.xlatch_{m}.xm4.nsg13_lv_nmos[vth]"}
        saves += nodes.values()
        columns.append((m, nodes))
    lines += [".nodeset " + " ".join(f"v(q_{m})=0 v(qb_{m})={vdd}" for m in modes),
              ".save " + " ".join(saves),
              f".tran 1p {LATCH_STOP:g}",
              ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "run"]
    for m, nodes in columns:
        lines += [f"let {m}_{key} = {value}" for key, value in nodes.items()]
        lines += [f"wrdata latch_{m}_integration.txt " + " ".join(f"{m}_{key}" for key in LATCH_RECORD)]
    lines += [".endc", ".end"]
    return lines


def integration(columns, prefix, vdd):
    """(duration, charge gain) of the integration phase from the latch's transient record.

    The phase starts as the latch's clock crosses VDD / 2 and ends when either
    cross-coupled NMOS (XM3 or XM4) reaches its threshold from gate to source. The
    charge gain is the integral of the input devices' mean gm up to the end.
    """
    column = lambda key: columns[f"{prefix}{key}"]  # noqa: E731
    time = columns["time"]
    margin = np.maximum(column("lp") - column("dp") - column("vth3"), column("ln") - column("dn") - column("vth4"))
    if margin[0] >= 0:
        raise ValueError("the cross-coupled pair is on before the clock")
    clock = np.nonzero(column("clk") >= vdd / 2)[0]
    if clock.size == 0:
        raise ValueError("the latch's clock never rises")
    after = np.nonzero((margin >= 0) & (np.arange(time.size) > clock[0]))[0]
    if after.size == 0:
        raise ValueError("the cross-coupled pair never turns on")
    last = after[0]
    share = -margin[last - 1] / (margin[last] - margin[last - 1])
    end = time[last - 1] + share * (time[last] - time[last - 1])
    k = clock[0]
    start = np.interp(vdd / 2, column("clk")[k - 1:k + 1], time[k - 1:k + 1])
    gm = (column("gm1") + column("gm2")) / 2
    points = np.concatenate((time[:last], [end]))
    values = np.concatenate((gm[:last], [gm[last - 1] + share * (gm[last] - gm[last - 1])]))
    charge_gain = float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))
    if not charge_gain > 0:
        raise ValueError("the input devices carry no gm while integrating")
    return float(end - start), charge_gain


def latch_figures(gm, charge_gain, frequency, density):
    """Input-referred noise of the integration phase, in uV rms.

    A white density S integrated over a time T through a gm that stays put gives a
    variance of S / (2 T), so the integration's noise bandwidth is 1 / (2 T). With
    gm rising and falling over the phase, T is the charge gain over the starting gm.
    """
    if not gm > 0:
        raise ValueError(f"the input pair's gm at the start of evaluation is {gm}")
    time = charge_gain / gm
    noise_bandwidth = 1 / (2 * time)
    return {"gm_ms": gm * 1e3,
            "integration_time_ps": time * 1e12,
            "integration_noise_bandwidth_ghz": noise_bandwidth / 1e9,
            "noise_estimate_integration_uv": 1e6 * math.sqrt(band_integral(frequency, density ** 2, 1e3,
                                                                            noise_bandwidth))}


def latch_noise(folder, header, netlist, vdd, modes=MODES):
    # ESTIMATE
    # ngspice has no periodic noise and devices are silent in transient, so the
    # latch's noise is estimated for its integration phase alone: the input-referred
    # density of .noise at the instant evaluation starts (clock high, dp and dn still
    # at VDD, inputs at the preamp's output common mode), integrated from 1 kHz to the
    # noise bandwidth of the integration time that a transient of the same latch gives.
    # Regeneration and the reset's kT/C on dp and dn are left out.
    text, log, cpu = simulate(folder, "latch_noise", latch_noise_deck(header, netlist, vdd, modes))
    values = read_values(text, [f"{kind}_{mode}" for mode in modes for kind in ("cm", "gm")], log)
    common_modes = {mode: values[f"cm_{mode}"] for mode in modes}
    _, transient, seconds = simulate(folder, "latch_integration",
                                     latch_integration_deck(header, netlist, vdd, common_modes))
    cpu += seconds
    figures = {}
    for mode in modes:
        prefix = f"{mode}_"
        with naming(transient):
            columns = read_wrdata(Path(folder) / f"latch_{mode}_integration.txt",
                                  [prefix + key for key in LATCH_RECORD])
            duration, charge_gain = integration(columns, prefix, vdd)
        with naming(log):
            frequency, density = read_sweep(Path(folder) / f"latch_{mode}_noise.txt", "inoise_spectrum")
            noise = latch_figures(values[f"gm_{mode}"], charge_gain, frequency, density)
        figures[f"{mode}_input_cm_v"] = values[f"cm_{mode}"]
        figures[f"{mode}_integration_phase_ps"] = duration * 1e12
        for key, value in noise.items():
            figures[f"{mode}_{key}"] = value
    return {**figures, "cpu_s": cpu}
