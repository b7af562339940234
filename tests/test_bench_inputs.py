import re
from pathlib import Path

import numpy as np
import pytest

from alpsar.search import convert, special_paths

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def deck_inputs(name):
    text = (BENCHES / name).read_text()
    found = {int(k): float(v) for k, v in re.findall(r"\bx(\d+)=(-?[\d.]+)", text)}
    assert found, f"{name} lists no inputs"
    return [found[k] for k in sorted(found)]


def test_dc_inputs_take_every_special_path():
    taken = set()
    for x in deck_inputs("dc.sp"):
        taken |= {path for path, used in special_paths(x).items() if used}
    assert {"no_carry", "carry_d8", "carry_d4", "all_ones_d8", "all_ones_d4"} <= taken


def test_dc_inputs_span_full_scale():
    inputs = deck_inputs("dc.sp")
    assert len(inputs) == 8
    assert min(inputs) < -480 and max(inputs) > 480


def test_transfer_inputs_sit_on_coarse_levels_and_all_ones():
    inputs = deck_inputs("transfer.sp")
    assert len(inputs) == 12
    levels = set()
    for x in inputs:
        trace = []
        convert(x, trace=trace)
        levels |= {int(trace[k][0]) for k in range(3)}
    on_level = [x for x in inputs if x - 0.5 in levels]
    assert len(on_level) >= 7
    assert sum(special_paths(x)["all_ones_d8"] for x in inputs) >= 3


@pytest.mark.parametrize("x", [-499.5, 100.5])
def test_special_paths_known_cases(x):
    paths = special_paths(x)
    assert paths["carry_d4"] == (x == -499.5)
    assert paths["carry_d8"] == (x == 100.5)


# DC CHANNELS
def deck_value(text, params):
    """A number or a braced expression of a deck, with SPICE suffixes on its numbers."""
    text = re.sub(r"(?<![\w.])(\d+(?:\.\d+)?)n\b", r"(\1e-9)", text.strip("{}"))
    return eval(text, {}, dict(params))  # noqa: S307


def deck_sources(name):
    """{node: [(time, volts), ...]} of the PWL sources of a deck, its .param values filled in."""
    text = (BENCHES / name).read_text()
    params = {"vdd": 1.2}
    for line in re.findall(r"(?m)^\.param (.*)$", text):
        for key, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            params[key] = deck_value(value, params)
    sources = {}
    for node, points in re.findall(r"(?m)^v\w+ (\w+) 0 pwl\((.*)\)$", text):
        values = [deck_value(word, params) for word in re.findall(r"\{[^}]*\}|\S+", points)]
        sources[node] = list(zip(values[::2], values[1::2]))
    return sources, params


def test_dc_converts_each_input_on_its_channel_in_turn():
    sources, params = deck_sources("dc.sp")
    tconv, tclk, t0 = params["tconv"], params["tclk"], params["t0"]
    expected = deck_inputs("dc.sp")
    for k, x in enumerate(expected):
        channel = k % 4
        start, sample = t0 + k * tconv, t0 + k * tconv + 3 * tclk
        for side, sign in (("p", 1), ("n", -1)):
            points = sources[f"in{channel}{side}"]
            times, volts = zip(*points)
            # the source holds its level over the whole of the channel's tracking
            level = np.interp([start - tclk, start, sample, sample + tclk], times, volts)
            assert level == pytest.approx([0.55 + sign * x * params["lsb"] / 2] * 4, abs=1e-9)


def test_dc_sources_move_only_while_their_channel_is_idle():
    sources, params = deck_sources("dc.sp")
    tconv, t0 = params["tconv"], params["t0"]
    for node, points in sources.items():
        channel = int(node[2])
        for (t_a, v_a), (t_b, v_b) in zip(points, points[1:]):
            if v_a != v_b:
                conversion = int((t_a - t0) // tconv)
                assert conversion % 4 != channel and int((t_b - t0) // tconv) == conversion


def test_dc_inputs_alternate_between_the_ends_of_the_range():
    inputs = deck_inputs("dc.sp")
    assert sorted(inputs) == [-499.5, -387.5, -219.5, -91.5, 100.5, 324.5, 484.5, 509.5]
    assert all(a * b < 0 for a, b in zip(inputs, inputs[1:]))


def test_dc_runs_with_scan_high_and_the_channel_pins_low():
    text = (BENCHES / "dc.sp").read_text()
    assert re.search(r"(?m)^vscan_src scan_src 0 \{vdd\}$", text)
    for pin in ("chan0", "chan1", "slow"):
        assert re.search(rf"(?m)^v{pin}_src {pin}_src 0 0$", text)
