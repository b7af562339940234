import math

import numpy as np
import pytest

from alpsar import blocks
from alpsar.array import GROUP_UNITS

LSB = blocks.LSB


# LOG VALUES

def test_values_are_read_by_name():
    text = "gain = 9.9275594\nonoise = 1.3185e-03\n  poly = 6.43e-05\n"
    values = blocks.read_values(text, ["gain", "onoise", "poly"], "run.log")
    assert values == {"gain": 9.9275594, "onoise": 1.3185e-3, "poly": 6.43e-5}


def test_a_missing_value_names_the_log():
    with pytest.raises(ValueError, match="run.log: no value for ideal"):
        blocks.read_values("gain = 9.9\n", ["gain", "ideal"], "run.log")


@pytest.mark.parametrize("line", ["gain = 9.9.1", "gain = nan", "gain = -inf", "gain = 1.2e"])
def test_a_garbled_or_infinite_value_fails(line):
    with pytest.raises(ValueError):
        blocks.read_values(line + "\n", ["gain"], "run.log")


def test_a_name_does_not_match_a_longer_one():
    with pytest.raises(ValueError):
        blocks.read_values("gain_fast = 9.9\n", ["gain"], "run.log")


def test_a_sweep_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency response\n 1e3 9.9\n 1e4 9.8\n")
    frequency, values = blocks.read_sweep(path, "response")
    assert list(frequency) == [1e3, 1e4] and list(values) == [9.9, 9.8]


@pytest.mark.parametrize("text", [" frequency other\n 1e3 9.9\n 1e4 9.8\n",
                                  " frequency response\n 1e3 9.9\n 1e4\n",
                                  " frequency response\n 1e3 9.9\n 1e4 x\n",
                                  " frequency response\n 1e4 9.9\n 1e3 9.8\n",
                                  " frequency response\n"])
def test_a_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        blocks.read_sweep(path, "response")


# ARRAY CAPACITANCES

def currents(group_ff, top_ff, frequency=blocks.ARRAY_FREQUENCY):
    scale = 2 * math.pi * frequency * 1e-15
    values = {f"i_b{g}": c * scale for g, c in enumerate(group_ff)}
    values["i_ground"] = top_ff * scale
    values["i_top"] = -(sum(group_ff) + top_ff) * scale
    return values


def test_currents_of_known_ratio_give_the_capacitances():
    unit = 2.47
    groups = [unit * units for units in GROUP_UNITS]
    group, top = blocks.capacitances(currents(groups, 60.4))
    assert group == pytest.approx(groups, rel=1e-12)
    assert top == pytest.approx(60.4, rel=1e-12)
    assert group[0] / group[16] == pytest.approx(256)


def test_a_plate_with_the_wrong_sign_fails():
    groups = [2.47 * units for units in GROUP_UNITS]
    values = currents(groups, 60.4)
    values["i_b5"] *= -1
    with pytest.raises(ValueError):
        blocks.capacitances(values)


def test_currents_that_do_not_add_up_fail():
    values = currents([2.47 * units for units in GROUP_UNITS], 60.4)
    values["i_top"] *= 1.01
    with pytest.raises(ValueError, match="top plate drives"):
        blocks.capacitances(values)


@pytest.mark.parametrize("copies", [1, 2])
def test_the_array_deck_drives_each_plate_through_its_own_source(copies):
    lines = blocks.array_deck("header.spice", "cells.spice", copies)
    for copy in range(copies):
        assert (f"xarray_{copy} top_{copy} " + " ".join(f"b{g}_{copy}" for g in range(20))
                + f" ground_{copy} cdac") in lines
        for name in [f"b{g}_{copy}" for g in range(20)] + [f"ground_{copy}"]:
            assert sum(line.startswith(f"v{name} {name} 0 ") for line in lines) == 1
    assert sum(line.startswith("xarray") for line in lines) == copies
    assert "set num_threads=1" in lines


# SETTLING

def settling_record(delay=8e-9, tau=3e-9, attenuation=0.95, lsb_delay=1e-9, lsb_tau=2e-9, kick=0.0):
    """topn - topp as the settling deck writes it, each step's residue step * exp(-(t - delay) / tau)."""
    time = np.arange(0, blocks.T_STOP + 0.05e-9, 0.05e-9)
    lsb = LSB * attenuation
    initial, middle = 256 * lsb + 3 * lsb, 3 * lsb
    final = middle - lsb
    difference = np.full_like(time, initial)
    for edge, before, after, d, t_c in ((blocks.T_MSB, initial, middle, delay, tau),
                                        (blocks.T_LSB, middle, final, lsb_delay, lsb_tau)):
        start = edge + blocks.EDGE / 2
        later = time >= start
        residue = np.minimum(1, np.exp(-(time[later] - start - d) / t_c))
        difference[later] = after + (before - after) * residue
    # a kick against the LSB step, gone before its tail
    near = (time > blocks.T_LSB + blocks.EDGE / 2) & (time < blocks.T_LSB + 1e-9)
    difference[near] += kick * lsb
    return time, difference


def test_a_known_exponential_recovers_its_time_constant_and_delay():
    time, difference = settling_record(delay=8e-9, tau=3e-9, lsb_delay=1e-9, lsb_tau=2e-9)
    figures = blocks.settling_figures(time, difference)
    assert figures["attenuation_v_per_v"] == pytest.approx(0.95, rel=1e-6)
    assert figures["msb_tau_ns"] == pytest.approx(3, rel=0.01)
    assert figures["msb_delay_ns"] == pytest.approx(8, abs=0.05)
    assert figures["lsb_tau_ns"] == pytest.approx(2, rel=0.01)
    assert figures["lsb_delay_ns"] == pytest.approx(1, abs=0.05)
    assert figures["lsb_step_lsb"] == pytest.approx(1, rel=1e-4)


def test_the_residues_follow_the_fit():
    time, difference = settling_record(delay=8e-9, tau=3e-9)
    figures = blocks.settling_figures(time, difference)
    for at in (20, 25):
        assert figures[f"msb_residue_{at}ns_lsb"] == pytest.approx(256 * math.exp(-(at - 8) / 3), rel=1e-3)
        assert figures[f"lsb_residue_{at}ns_lsb"] == pytest.approx(math.exp(-(at - 1) / 2), abs=1e-6)


@pytest.mark.parametrize("tau", [1.5e-9, 3.5e-9])
def test_other_time_constants_are_told_from_3_ns(tau):
    time, difference = settling_record(tau=tau)
    assert blocks.settling_figures(time, difference)["msb_tau_ns"] == pytest.approx(tau * 1e9, rel=0.01)


def test_a_step_not_settled_before_the_next_fails():
    time, difference = settling_record(tau=20e-9)
    with pytest.raises(ValueError, match="still has|one exponential"):
        blocks.settling_figures(time, difference)


def test_a_kick_before_the_tail_is_left_out_of_the_fit():
    time, difference = settling_record(kick=-2)
    assert blocks.settling_figures(time, difference)["lsb_tau_ns"] == pytest.approx(2, rel=0.01)


def test_a_step_that_never_settles_fails():
    time, difference = settling_record(tau=30e-9)
    with pytest.raises(ValueError):
        blocks.settling_figures(time, difference)


def test_a_step_that_rings_through_the_window_fails():
    time, difference = settling_record()
    start = blocks.T_MSB + blocks.EDGE / 2
    later = (time > start + 12e-9) & (time < blocks.T_LSB)
    difference[later] += 0.2 * LSB * np.sin(2 * np.pi * (time[later] - start) / 2e-9)
    with pytest.raises(ValueError, match="one exponential|sign"):
        blocks.settling_figures(time, difference)


def test_the_settling_deck_steps_two_halves_on_each_side_oppositely():
    lines = blocks.settling_deck("header.spice", "cells.spice", 1.2)
    sources = [line for line in lines if line.startswith("vdac")]
    assert len(sources) == 40
    steps = {line.split()[0]: line for line in sources if "pwl(" in line}
    assert sorted(steps) == ["vdacn17_src", "vdacn1_src", "vdacp17_src", "vdacp1_src"]
    for bit in (1, 17):
        assert steps[f"vdacp{bit}_src"].startswith(f"vdacp{bit}_src dacp{bit}_src 0 pwl(0 0 ")
        assert steps[f"vdacn{bit}_src"].startswith(f"vdacn{bit}_src dacn{bit}_src 0 pwl(0 1.2 ")
    assert sum(line.startswith("rdac") and line.endswith(" 50") for line in lines) == 40
    assert "set num_threads=1" in lines


def test_the_settling_deck_takes_the_core_pin_order_with_the_multiplexer_open():
    lines = blocks.settling_deck("header.spice", "cells.spice", 1.2)
    core = [line for line in lines if line.startswith("xcore ")]
    assert len(core) == 1
    pins = core[0].split()[1:-1]
    assert core[0].split()[-1] == "alpsar_core"
    assert pins[:14] == ["vdd", "0", "ch0p", "ch0n", "ch1p", "ch1n", "ch2p", "ch2n", "ch3p", "ch3n",
                         "vreft", "vrefb", "vcm", "ibias"]
    assert pins[14:23] == ["trk_top", "trk_in", "drv_en", "cmp_clk", "mode",
                           "mux_en0", "mux_en1", "mux_en2", "mux_en3"]
    assert pins[23:63] == [f"dacp{bit}" for bit in range(20)] + [f"dacn{bit}" for bit in range(20)]
    assert pins[63:] == ["cmp"]
    for channel in range(4):
        assert f"rmux_en{channel} mux_en{channel} 0 50" in lines
        for side in "pn":
            assert f"vin{channel}{side}_src in{channel}{side} 0 0.55" in lines
            assert f"rin{channel}{side} in{channel}{side} ch{channel}{side} 1k" in lines
    initial = next(line for line in lines if line.startswith(".ic "))
    assert "v(xcore.vinp)=0.55" in initial and "v(xcore.vinn)=0.55" in initial


def test_the_mid_scale_pattern_sets_threshold_zero():
    weights = [w for w in (256, 128, 64, 32, 16, 8, 4, 2, 1) for _ in (0, 1)]
    for side, sign in ((blocks.MIDSCALE_P, 1), (blocks.MIDSCALE_N, -1)):
        assert sum(w * (2 * h - 1) / 2 for w, h in zip(weights, side[:18])) == 0
    assert blocks.MIDSCALE_P[blocks.MSB_HALF] == 0 and blocks.MIDSCALE_P[blocks.LSB_HALF] == 0
    assert weights[blocks.MSB_HALF] == 256 and weights[blocks.LSB_HALF] == 1


# PREAMP

def single_pole(gain=10.0, pole=150e6):
    frequency = np.logspace(3, 10, 141)
    response = gain / np.sqrt(1 + (frequency / pole) ** 2)
    return frequency, response


def test_band_integral_of_power_laws():
    frequency = np.logspace(3, 10, 141)
    assert blocks.band_integral(frequency, np.full_like(frequency, 2.0), 1e3, 1e9) == pytest.approx(2 * (1e9 - 1e3))
    assert blocks.band_integral(frequency, 1e6 / frequency, 1e4, 1e8) == pytest.approx(1e6 * math.log(1e4))
    assert blocks.band_integral(frequency, frequency ** -2, 2e3, 5e9) == pytest.approx(1 / 2e3 - 1 / 5e9)


def test_a_band_outside_the_sweep_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(ValueError):
        blocks.band_integral(frequency, np.ones_like(frequency), 1e3, 2e10)


def test_a_single_pole_gives_its_bandwidth_and_noise_bandwidth():
    frequency, response = single_pole()
    spectrum = response * 10e-9  # a flat 10 nV per root Hz at the input
    figures = blocks.preamp_figures(10.0, 1e-3, frequency, response, spectrum)
    assert figures["bandwidth_mhz"] == pytest.approx(150, rel=0.01)
    assert figures["noise_bandwidth_mhz"] == pytest.approx(150 * math.atan(1e10 / 150e6), rel=0.01)
    assert figures["noise_1k_10g_uv"] == pytest.approx(100)
    band = figures["noise_bandwidth_mhz"] * 1e6
    assert figures["noise_1k_to_noise_bandwidth_uv"] == pytest.approx(1e6 * 10e-9 * math.sqrt(band), rel=0.01)


def test_a_response_flat_over_the_sweep_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(ValueError):
        blocks.bandwidth(frequency, np.full_like(frequency, 10.0))


# LATCH

LATCH_NETLIST = """* cells
.subckt strongarm vdd vss clk inp inn q qb
XM1 dp inp tl vss sg13_lv_nmos w=2u l=0.2u
XM2 dn inn tl vss sg13_lv_nmos w=2u l=0.2u
.ends
"""


def test_the_probe_latch_brings_out_its_integration_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LATCH_NETLIST)
    lines = blocks.probe_latch(netlist)
    assert lines[0] == ".subckt strongarm_probe vdd vss clk inp inn q qb dp dn"
    assert lines[1:3] == ["XM1 dp inp tl vss sg13_lv_nmos w=2u l=0.2u", "XM2 dn inn tl vss sg13_lv_nmos w=2u l=0.2u"]
    assert lines[-1] == ".ends strongarm_probe"


@pytest.mark.parametrize("text", ["* no latch\n", LATCH_NETLIST.replace("q qb", "q")])
def test_a_latch_that_is_missing_or_has_other_ports_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError):
        blocks.probe_latch(netlist)


@pytest.mark.parametrize("modes", [("fast", "slow"), ("fast",)])
def test_the_latch_decks_hold_the_modes_asked_for(tmp_path, modes):
    # dc's model converts in fast mode alone, so its latch runs leave the slow mode out
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LATCH_NETLIST)
    noise = "\n".join(blocks.latch_noise_deck("header.spice", netlist, 1.2, modes))
    integration = "\n".join(blocks.latch_integration_deck("header.spice", netlist, 1.2,
                                                          {mode: 0.8 for mode in modes}))
    for mode in ("fast", "slow"):
        assert (f"xprobe_{mode} " in noise) == (mode in modes)
        assert (f"latch_{mode}_noise.txt" in noise) == (mode in modes)
        assert (f"xlatch_{mode} " in integration) == (mode in modes)
    assert "vmode_fast mode_fast 0 0" in noise


def latch_record(vdd=1.2, gm=0.6e-3, on_at=1.5e-9, step=1e-12):
    """Clock rising at 1.2 ns, gm of the pair on from then, XM3 reaching its threshold at on_at."""
    time = np.arange(0, 2.5e-9, step)
    clock_at = 1.2e-9
    prefix = "fast_"
    columns = {"time": time,
               prefix + "clk": np.where(time >= clock_at, vdd, 0.0),
               prefix + "gm1": np.where(time >= clock_at, gm, 0.0),
               prefix + "gm2": np.where(time >= clock_at, gm, 0.0),
               prefix + "vth3": np.full_like(time, 0.5), prefix + "vth4": np.full_like(time, 0.5),
               prefix + "lp": np.full_like(time, vdd), prefix + "ln": np.full_like(time, vdd)}
    # dp falls linearly from VDD at the clock to VDD - 0.5 V at on_at
    falling = np.clip((time - clock_at) / (on_at - clock_at), 0, None) * 0.5
    columns[prefix + "dp"] = vdd - falling
    columns[prefix + "dn"] = vdd - falling * 0.9
    return columns


def test_the_integration_phase_ends_at_the_threshold():
    duration, charge_gain = blocks.integration(latch_record(), "fast_", 1.2)
    assert duration == pytest.approx(0.3e-9, abs=2e-12)
    assert charge_gain == pytest.approx(0.6e-3 * 0.3e-9, rel=0.01)


def test_a_latch_that_never_integrates_fails():
    columns = latch_record()
    columns["fast_dp"] = np.full_like(columns["time"], 1.2)
    columns["fast_dn"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(ValueError, match="never turns on"):
        blocks.integration(columns, "fast_", 1.2)


def test_a_flat_density_over_the_integration_bandwidth():
    frequency = np.logspace(3, 11, 161)
    density = np.full_like(frequency, 8e-9)
    figures = blocks.latch_figures(0.6e-3, 0.6e-3 * 30e-12, frequency, density)
    assert figures["integration_time_ps"] == pytest.approx(30)
    assert figures["integration_noise_bandwidth_ghz"] == pytest.approx(1 / (2 * 30e-12) / 1e9)
    # S / (2 T), the variance of white noise integrated over T
    assert figures["noise_estimate_integration_uv"] == pytest.approx(1e6 * 8e-9 / math.sqrt(2 * 30e-12), rel=1e-3)


def test_an_error_after_a_run_names_its_log():
    with pytest.raises(ValueError, match=r"no record \(see settling.log\)"):
        with blocks.naming("settling.log"):
            raise ValueError("no record")
