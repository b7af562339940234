import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar.blocks import CHANNELS, core_instance, core_legs  # noqa: E402
from alpsar.record import edges, read_wrdata  # noqa: E402
from alpsar.search import WEIGHTS, Array  # noqa: E402
from alpsar.sinefit import check_record, dynamic_figures  # noqa: E402
from alpsar.spice import run_ngspice  # noqa: E402

LSB = 1.6 / 1024
CM = 0.55
AMPLITUDE = 512  # LSB of the differential input, full scale
PHASE = 10  # degrees, so that no sample falls on a peak

# SAMPLING PLAN
# A sample takes six slots: precharge and tracking (slots 0 to 2), the sample edge and
# the input switches' release (slot 3), and two reads (slots 4 and 5). The edges are the
# control's, and the decision slots are left out. 3 cycles in 17 samples put the
# fundamental on DFT bin 3 and harmonics 2 to 5 on bins 6, 8, 5 and 2, and the three
# unselected channels carry full-scale sines on bins 1, 4 and 7, the bins left over.
# Harmonics 6 to 8 of the selected sine fold onto those bins too, so the crosstalk read
# there holds them as well as the coupled tones. A read slot before the first sample lets
# the drivers start as after a read.
TSLOT = 50e-9
TSAMPLE = 6 * TSLOT
T0 = TSLOT
COUNT = 17
CYCLES = 3
FREQUENCY = CYCLES / (COUNT * TSAMPLE)  # 588 kHz
TSTOP = T0 + COUNT * TSAMPLE

# CHANNELS
SELECTED = 0
OTHER_BINS = {1: 1, 2: 4, 3: 7}  # unselected channel: DFT bin of its sine
OTHER_PHASE = 30  # degrees

# The reads set each sample's own code, less and more STEP / 2, in slots 4 and 5, as the
# last decisions of a conversion do. The preamp's gate charge is nonlinear in the
# differential top-plate voltage, so a read at mid-scale would show distortion that the
# converter, deciding near balance, does not have. Each read takes a whole slot, because
# the drawn array at ss_cold is still moving by more than 0.02 LSB half a slot after the
# first move, a residue that the converter's redundancy absorbs but a read of the
# sampled charge must not see.
STEP = 8
READ_BEFORE = 1e-9  # before each read slot ends
STEP_CAP = 1e-9
SETTLE_LSB = 0.02
RESIDUE_LSB = 16

PHASES = [("trk_top", 0, 3 * TSLOT, "sg13g2_buf_1"),  # high from, for, buffer
          ("trk_in", 0.5 * TSLOT, 3 * TSLOT, "sg13g2_buf_1"),
          (f"mux_en{SELECTED}", 0.5 * TSLOT, 3 * TSLOT, "sg13g2_buf_1")]
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|unknown subckt|could not find", re.I | re.M)
NAMES = ["vinp", "vcm", "sample", "topp", "topn", "gate", "top_gate"]


# PLAN

def source(t):
    """Differential input in LSB at time t."""
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * np.asarray(t) + np.radians(PHASE))


def other_frequency(channel):
    return OTHER_BINS[channel] / (COUNT * TSAMPLE)


def channel_sources():
    """{leg: source} of every channel pin: the test sine on the selected channel, another full-scale sine on each other."""
    sines = {SELECTED: (FREQUENCY, PHASE), **{k: (other_frequency(k), OTHER_PHASE) for k in OTHER_BINS}}
    sources = {}
    for channel, (frequency, phase) in sines.items():
        for side, sign in (("p", 1), ("n", -1)):
            sources[f"{channel}{side}"] = f"sin({CM} {sign * AMPLITUDE * LSB / 2:g} {frequency:.8g} 0 0 {phase})"
    return sources


def edge_times():
    return T0 + np.arange(COUNT) * TSAMPLE + 3 * TSLOT


def states(threshold):
    """Capacitor states (+1, 0, -1 a weight) whose threshold is the whole number threshold."""
    if threshold != round(threshold) or abs(threshold) > sum(WEIGHTS):
        raise ValueError(f"no array state has the threshold {threshold}")
    remainder, state = int(threshold), {}
    for weight in WEIGHTS:
        state[weight] = int(np.clip(np.round(remainder / weight), -1, 1))
        remainder -= weight * state[weight]
    return state


def pattern(threshold):
    """Driver inputs (dacp0 to 19, dacn0 to 19) that set the array to threshold in conversion.

    The n side takes the complement of every capacitor half, and the dummy rests
    at mid on both sides, as the control drives them after the precharge.
    """
    array = Array(1)
    for weight, level in states(threshold).items():
        array.state[weight][:] = level
    halves = [int(level[0]) for level in array.halves()]
    if array.threshold()[0] != threshold:
        raise ValueError(f"the pattern of {threshold} gives {array.threshold()[0]}")
    return halves, [1 - half for half in halves[:18]] + [0, 1]


def thresholds():
    """Each sample's code from the source at its edge, kept inside the array's range."""
    centre = np.round(source(edge_times()))
    limit = sum(WEIGHTS) - STEP // 2
    return np.clip(centre, -limit, limit).astype(int)


# DECK

def pwl(levels, vdd):
    """PWL of one driver input: high from each slot 0, levels[m] = (first, second) read in slots 4 and 5."""
    points = [(0.0, levels[0][0])]
    for m, (first, second) in enumerate(levels[1:]):
        start = T0 + m * TSAMPLE
        points += [(start, 1), (start + 4 * TSLOT, first), (start + 5 * TSLOT, second)]
    text, level = [], points[0][1]
    for at, new in points:
        if at > 0 and new != level:
            text += [f"{at:.6g} {level * vdd:g}", f"{at + 0.5e-9:.6g} {new * vdd:g}"]
        level = new
    return "pwl(0 " + f"{points[0][1] * vdd:g} " + " ".join(text) + f" {TSTOP:.6g} {level * vdd:g})"


def driver_inputs(vdd):
    """Sources of the 40 driver inputs through 50 Ohm: mid-scale before the first sample, then each read."""
    reads = [pattern(32)] + [(pattern(t - STEP // 2), pattern(t + STEP // 2)) for t in thresholds()]
    lines = []
    for side, index in (("p", 0), ("n", 1)):
        for bit in range(20):
            levels = [(reads[0][index][bit],) * 2] + [(a[index][bit], b[index][bit]) for a, b in reads[1:]]
            lines += [f"vdac{side}{bit}_src dac{side}{bit}_src 0 {pwl(levels, vdd)}",
                      f"rdac{side}{bit} dac{side}{bit}_src dac{side}{bit} 50"]
    return lines


def write_deck(folder, header, netlist, vdd):
    lines = ["alpsar sampling of a full-scale sine through the multiplexer and the front end of both sides",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/spice/alpsar.spice"',
             "* SUPPLY, REFERENCES AND BIAS",
             f"vsupply vdd 0 {vdd}",
             "vreft_src reft_src 0 0.95", "rreft reft_src vreft 200",
             "vrefb_src refb_src 0 0.15", "rrefb refb_src vrefb 200",
             "vcm_src cm_src 0 0.55", "rvcm cm_src vcm 200",
             "ibias_src vdd ibias dc 5u", "ribias vdd ibias 10meg",
             "* INPUT LEGS", *core_legs(channel_sources()),
             "* PHASES"]
    for name, start, width, cell in PHASES:
        lines += [f"v{name}_src {name}_src 0 pulse(0 {vdd} {T0 + start:.6g} 0.5n 0.5n {width - 0.5e-9:.6g} {TSAMPLE:.6g})",
                  f"r{name} {name}_src {name}_50 50", f"xbuf_{name} {name} {name}_50 vdd 0 {cell}"]
    lines += ["* The other channels' bootstraps hold their gates at vss.",
              *[f"rmux_en{k} mux_en{k} 0 50" for k in range(CHANNELS) if k != SELECTED]]
    # drv_en falls with trk_in at mid-slot 0 and rises at slot 4
    lines += [f"vdrv_en_src drv_en_src 0 pulse({vdd} 0 {T0 + 0.5 * TSLOT:.6g} 0.5n 0.5n "
              f"{3.5 * TSLOT - 0.5e-9:.6g} {TSAMPLE:.6g})",
              "rdrv_en drv_en_src drv_en_50 50", "xbuf_drv_en drv_en drv_en_50 vdd 0 sg13g2_buf_8",
              "* DRIVER INPUTS", *driver_inputs(vdd),
              "* The comparator stays in reset and loads the preamp, in fast mode.",
              "rcmp_clk cmp_clk 0 50", "rmode mode 0 50",
              "* MULTIPLEXER, FRONT END, PREAMP AND COMPARATOR",
              core_instance(),
              "xload cmp_load cmp vdd 0 sg13g2_inv_1",
              "* The top plates start floating in slot 4, as in the converter decks.",
              ".options rshunt=1e12",
              f".nodeset v(cmp)=0 v(xcore.cmpb)={vdd}",
              # At 3e-4 the run takes about a fifth fewer points than at 1e-4, and moved sampling_thd_db
              # by at most 0.71 dB, the crosstalk by 0.94 dB and the SNDR by 0.01 dB at the three
              # corners. At 1e-3 it stopped with "timestep too small" on vreft at tt and ff_hot.
              ".options method=gear reltol=3e-4",
              ".save v(xcore.vinp) v(vcm) v(trk_top) v(xcore.topp) v(xcore.topn) v(xcore.vgp) v(xcore.vgtp)",
              # A 1 ns step cap, above the 0.5 ns print step, takes 30 % fewer points and moved
              # sampling_thd_db by 0.8 dB at most. At 2 ns the run stopped with "timestep too small".
              f".tran 0.5n {TSTOP:.6g} 0 {STEP_CAP:g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "let vinp = v(xcore.vinp)", "let vcm = v(vcm)",
              "let sample = v(trk_top)", "let topp = v(xcore.topp)", "let topn = v(xcore.topn)",
              "let gate = v(xcore.vgp)", "let top_gate = v(xcore.vgtp)",
              "wrdata sampling.txt " + " ".join(NAMES), ".endc", ".end"]
    deck = folder / "sampling.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# MEASUREMENT

def sample_edges(columns, vdd):
    """Falling edges of trk_top, one a sample, evenly spaced."""
    falling = edges(columns["time"], columns["sample"], vdd / 2, rising=False)
    if falling.size != COUNT:
        raise ValueError(f"{falling.size} sample edges, {COUNT} expected")
    if np.max(np.abs(np.diff(falling) - TSAMPLE)) > 0.1e-9:
        raise ValueError("the sample edges are not evenly spaced")
    return falling


def switch_delays(columns, starts):
    """Time from each trk_top edge until the top-plate switch's gate falls below VCM plus 0.3 V."""
    time = columns["time"]
    falling = edges(time, columns["top_gate"] - columns["vcm"], 0.3, rising=False)
    delays = []
    for start in starts:
        after = falling[(falling > start) & (falling < start + TSLOT / 2)]
        if after.size == 0:
            raise ValueError(f"the top-plate switch stays on after {start * 1e9:.1f} ns")
        delays.append(after[0] - start)
    return np.array(delays)


def read_samples(columns, starts, centres):
    """Samples in LSB from the top-plate difference read in slots 4 and 5, and the attenuation.

    The first read holds the pattern of centre - STEP / 2, the second centre + STEP / 2,
    so their difference is STEP LSB times the attenuation. Each read must have settled.
    """
    time = columns["time"]
    difference = columns["topn"] - columns["topp"]
    at = lambda when: np.interp(when, time, difference)  # noqa: E731
    first = starts + 2 * TSLOT - READ_BEFORE
    second = starts + 3 * TSLOT - READ_BEFORE
    if second[-1] > time[-1]:
        raise ValueError("the record ends before the last read")
    below, above = at(first), at(second)

    gain = (below - above) / (STEP * LSB)
    if not np.all((gain > 0.5) & (gain < 1)):
        raise ValueError(f"top-plate attenuation {np.min(gain):.3f} to {np.max(gain):.3f}, outside 0.5 to 1")
    gain = float(np.mean(gain))
    for read in (first, second):
        drift = np.abs(at(read) - at(read - 5e-9)) / (gain * LSB)
        if np.max(drift) > SETTLE_LSB:
            raise ValueError(f"a read moves by {np.max(drift):.3f} LSB in its last 5 ns")
    residue = (below + above) / 2 / (gain * LSB)
    if np.max(np.abs(residue)) > RESIDUE_LSB:
        raise ValueError(f"a sample lies {np.max(np.abs(residue)):.1f} LSB from its code")
    return centres + residue, gain


def crosstalk(samples):
    """Largest tone of the samples on an unselected channel's bin, in dB of full scale."""
    samples = check_record(samples)
    if samples.size != COUNT:
        raise ValueError(f"{samples.size} samples, {COUNT} expected")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)) / COUNT) ** 2 * 2
    full_scale = AMPLITUDE ** 2 / 2
    return 10 * np.log10(max(np.max(spectrum[list(OTHER_BINS.values())]), 1e-300) / full_scale)


def overdrive(columns, starts):
    """Gate overdrive of the 256 input switch at each trk_top edge, before the top-plate switch opens."""
    time = columns["time"]
    return np.interp(starts, time, columns["gate"]) - np.interp(starts, time, columns["vinp"])


def measure(folder, header, netlist, vdd):
    """Figures of the sampling run, and its samples against the source at each edge.

    Returns (figures, source, slope, samples): the source in LSB at the nominal
    edges, its slope in LSB per ns, and the held samples in LSB.
    """
    deck = write_deck(folder, header, netlist, vdd)
    _, seconds = run_ngspice(deck, "sampling.log", LOG_ERROR)

    columns = read_wrdata(folder / "sampling.txt", NAMES)
    starts = sample_edges(columns, vdd)
    delays = switch_delays(columns, starts)
    samples, gain = read_samples(columns, starts, thresholds())
    dynamic = dynamic_figures(samples, CYCLES / COUNT)
    drive = overdrive(columns, starts)

    figures = {"sampling_gain": gain,
               "sampling_amplitude_lsb": dynamic["amplitude"],
               "sampling_sndr_db": dynamic["sndr_db"],
               "sampling_thd_db": dynamic["thd_db"],
               "sampling_crosstalk_db": crosstalk(samples),
               "sampling_sfdr_db": dynamic["sfdr_db"],
               "sampling_delay_ns": 1e9 * np.mean(delays),
               "sampling_overdrive_min_v": np.min(drive),
               "sampling_overdrive_max_v": np.max(drive),
               "sampling_seconds": seconds}
    times = edge_times()
    phase = 2 * np.pi * FREQUENCY * times + np.radians(PHASE)
    slope = AMPLITUDE * 2 * np.pi * FREQUENCY * 1e-9 * np.cos(phase)
    return figures, source(times), slope, samples
