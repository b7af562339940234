import re

import numpy as np
import pytest

from alpsar.search import WEIGHTS
from alpsar.sinefit import harmonic_bins
from benches import sampling

LSB = sampling.LSB
VDD = 1.2
STEP = sampling.STEP


# PATTERNS

@pytest.mark.parametrize("threshold", [-511, -300, -1, 0, 1, 32, 255, 256, 511])
def test_pattern_sets_its_threshold(threshold):
    p, n = sampling.pattern(threshold)
    weights = [w for w in WEIGHTS for _ in (0, 1)]
    # a half at VREFT adds w/2 on the p side and takes w/2 on the n side
    assert sum(w * (2 * h - 1) / 2 for w, h in zip(weights, p[:18])) == threshold
    assert sum(w * (2 * h - 1) / 2 for w, h in zip(weights, n[:18])) == -threshold
    assert p[18:] == [1, 0] and n[18:] == [0, 1]


def test_every_threshold_has_a_pattern():
    for threshold in range(-511, 512):
        sampling.pattern(threshold)


@pytest.mark.parametrize("threshold", [512, -512, 3.5])
def test_threshold_outside_the_array_fails(threshold):
    with pytest.raises(ValueError):
        sampling.pattern(threshold)


def test_mid_scale_is_capacitor_32_up():
    p, _ = sampling.pattern(32)
    assert p[:18] == [1, 0, 1, 0, 1, 0, 1, 1] + [1, 0] * 5


def test_thresholds_follow_the_source_within_the_range():
    centres = sampling.thresholds()
    assert centres.size == sampling.COUNT
    assert np.all(np.abs(centres - sampling.source(sampling.edge_times())) <= 5)
    assert np.max(np.abs(centres)) <= 511 - STEP // 2


def test_the_deck_caps_the_step_at_1_ns(tmp_path):
    text = sampling.write_deck(tmp_path, "header.spice", "cells.spice", VDD).read_text()
    tran = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)$", text)
    assert float(tran[2]) == pytest.approx(sampling.TSTOP)
    assert float(tran[3]) == pytest.approx(1e-9)


def test_plan_is_coherent():
    assert sampling.FREQUENCY * sampling.COUNT * sampling.TSAMPLE == pytest.approx(sampling.CYCLES)
    assert 550e3 < sampling.FREQUENCY < 650e3


# RECORD

def record(samples, gain=0.9, settle=0.0, tau=5e-9, swap=False):
    """Columns as the deck writes them: trk_top, and topn - topp that reads the samples."""
    time = np.arange(0, sampling.TSTOP, 0.1e-9)
    starts = sampling.edge_times()
    centres = sampling.thresholds()
    sample = np.zeros_like(time)
    difference = np.zeros_like(time)
    for start, x, centre in zip(starts, samples, centres):
        sample[(time >= start - 3 * sampling.TSLOT) & (time < start)] = VDD
        for offset, level in ((1.0, centre - STEP / 2), (2.0, centre + STEP / 2)):
            window = (time >= start + offset * sampling.TSLOT) & (time < start + (offset + 1.0) * sampling.TSLOT)
            ramp = 1 + settle * np.exp(-(time[window] - start - offset * sampling.TSLOT) / tau)
            difference[window] = gain * LSB * (x - level) * ramp
    columns = {"time": time, "sample": sample, "topn": difference / 2 + 0.55, "topp": -difference / 2 + 0.55}
    if swap:
        columns["topn"], columns["topp"] = columns["topp"], columns["topn"]
    return columns


def test_samples_and_attenuation_are_recovered():
    x = sampling.source(sampling.edge_times()) + np.linspace(-1.5, 2.5, sampling.COUNT)
    columns = record(x, gain=0.88)
    starts = sampling.sample_edges(columns, VDD)
    samples, gain = sampling.read_samples(columns, starts, sampling.thresholds())
    assert gain == pytest.approx(0.88, rel=1e-4)
    assert samples == pytest.approx(x, abs=0.01)


def test_distortion_is_recovered_from_the_reads():
    phase = 2 * np.pi * sampling.FREQUENCY * sampling.edge_times() + np.radians(sampling.PHASE)
    x = 512 * np.sin(phase) + 512 * 10 ** (-60 / 20) * np.sin(3 * phase)
    columns = record(x)
    samples, _ = sampling.read_samples(columns, sampling.sample_edges(columns, VDD), sampling.thresholds())
    figures = sampling.dynamic_figures(samples, sampling.CYCLES / sampling.COUNT)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.1)


def test_swapped_top_plates_fail():
    columns = record(sampling.source(sampling.edge_times()), swap=True)
    with pytest.raises(ValueError, match="attenuation"):
        sampling.read_samples(columns, sampling.sample_edges(columns, VDD), sampling.thresholds())


def test_unsettled_read_fails():
    columns = record(sampling.source(sampling.edge_times()), settle=1.0, tau=20e-9)
    with pytest.raises(ValueError, match="moves"):
        sampling.read_samples(columns, sampling.sample_edges(columns, VDD), sampling.thresholds())


def test_sample_far_from_its_code_fails():
    x = sampling.source(sampling.edge_times())
    x[4] += 40
    columns = record(x)
    with pytest.raises(ValueError, match="from its code"):
        sampling.read_samples(columns, sampling.sample_edges(columns, VDD), sampling.thresholds())


def test_missing_sample_edge_fails():
    columns = record(sampling.source(sampling.edge_times()))
    cut = columns["time"] < sampling.edge_times()[-1] - 10e-9
    columns = {name: values[cut] for name, values in columns.items()}
    with pytest.raises(ValueError, match="edges"):
        sampling.sample_edges(columns, VDD)


def test_truncated_record_fails():
    columns = record(sampling.source(sampling.edge_times()))
    cut = columns["time"] < sampling.edge_times()[-1] + 60e-9
    columns = {name: values[cut] for name, values in columns.items()}
    with pytest.raises(ValueError, match="ends"):
        sampling.read_samples(columns, sampling.sample_edges(columns, VDD), sampling.thresholds())


# OVERDRIVE AND SWITCH DELAY

def test_overdrive_at_each_edge():
    time = np.arange(0, sampling.TSTOP, 0.1e-9)
    vinp = 0.55 + 0.4 * np.sin(2 * np.pi * sampling.FREQUENCY * time)
    columns = {"time": time, "vinp": vinp, "gate": vinp + 1.0 - 0.1 * vinp}
    drive = sampling.overdrive(columns, sampling.edge_times())
    assert drive == pytest.approx(1.0 - 0.1 * np.interp(sampling.edge_times(), time, vinp), abs=1e-6)


def switch_record(delay):
    time = np.arange(0, sampling.TSTOP, 0.1e-9)
    gate = np.full_like(time, 1.6)
    for start in sampling.edge_times():
        gate[(time > start + delay) & (time < start + 2 * sampling.TSLOT)] = 0.0
    return {"time": time, "vcm": np.full_like(time, 0.55), "top_gate": gate}


def test_switch_delay():
    delays = sampling.switch_delays(switch_record(1.5e-9), sampling.edge_times())
    assert delays == pytest.approx(1.5e-9, abs=0.1e-9)


def test_switch_that_stays_on_fails():
    with pytest.raises(ValueError, match="stays on"):
        sampling.switch_delays(switch_record(40e-9), sampling.edge_times())


# CHANNELS
def test_the_other_channels_take_the_bins_that_the_harmonics_leave():
    harmonics = harmonic_bins(sampling.CYCLES, sampling.COUNT, 5)
    others = list(sampling.OTHER_BINS.values())
    assert harmonics == [3, 6, 8, 5, 2]
    assert len(set(others)) == 3 and not set(others) & set(harmonics)
    assert max(others) <= sampling.COUNT // 2
    for channel, bin in sampling.OTHER_BINS.items():
        assert sampling.other_frequency(channel) * sampling.COUNT * sampling.TSAMPLE == pytest.approx(bin)


def test_the_deck_samples_through_the_selected_channel(tmp_path):
    text = sampling.write_deck(tmp_path, "header.spice", "cells.spice", VDD).read_text()
    track = re.search(r"(?m)^vtrk_in_src trk_in_src 0 (pulse\(.*\))$", text)[1]
    assert re.search(rf"(?m)^vmux_en0_src mux_en0_src 0 {re.escape(track)}$", text)
    assert re.search(r"(?m)^xbuf_mux_en0 mux_en0 mux_en0_50 vdd 0 sg13g2_buf_1$", text)
    for channel in (1, 2, 3):
        assert re.search(rf"(?m)^rmux_en{channel} mux_en{channel} 0 50$", text)
        assert not re.search(rf"(?m)^vmux_en{channel}_src", text)
    core = re.search(r"(?m)^xcore (.*) alpsar_core$", text)[1].split()
    assert core[2:10] == [f"ch{k}{side}" for k in range(4) for side in "pn"]
    assert core[19:23] == [f"mux_en{k}" for k in range(4)]


def test_every_channel_carries_its_own_full_scale_sine(tmp_path):
    text = sampling.write_deck(tmp_path, "header.spice", "cells.spice", VDD).read_text()
    frequencies = {0: sampling.FREQUENCY, **{k: sampling.other_frequency(k) for k in (1, 2, 3)}}
    for channel, frequency in frequencies.items():
        for side, sign in (("p", 1), ("n", -1)):
            found = re.search(rf"(?m)^vin{channel}{side}_src in{channel}{side} 0 sin\((\S+) (\S+) (\S+) ", text)
            assert float(found[1]) == 0.55
            assert float(found[2]) == pytest.approx(sign * 0.4, rel=1e-3)
            assert float(found[3]) == pytest.approx(frequency, rel=1e-7)
            assert re.search(rf"(?m)^rin{channel}{side} in{channel}{side} ch{channel}{side} 1k$", text)


def tones(levels_db, bins=(1, 4, 7)):
    n = np.arange(sampling.COUNT)
    x = 512 * np.sin(2 * np.pi * sampling.CYCLES * n / sampling.COUNT + 0.2)
    for level, bin in zip(levels_db, bins):
        x = x + 512 * 10 ** (level / 20) * np.sin(2 * np.pi * bin * n / sampling.COUNT + 1.1)
    return x


@pytest.mark.parametrize("levels", [(-90, -80, -100), (-100, -90, -80), (-80, -100, -90)])
def test_crosstalk_is_the_largest_unselected_tone(levels):
    assert sampling.crosstalk(tones(levels)) == pytest.approx(-80, abs=0.01)


def test_crosstalk_leaves_out_the_harmonics_of_the_selected_sine():
    assert sampling.crosstalk(tones((-60, -60), bins=(2, 6))) < -200


@pytest.mark.parametrize("samples", [np.full(17, np.nan), np.zeros(11), np.zeros(3)])
def test_crosstalk_of_a_garbled_or_short_record_fails(samples):
    with pytest.raises(ValueError):
        sampling.crosstalk(samples)
