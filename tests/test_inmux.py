import numpy as np
import pytest

from benches import inmux

TIME = np.arange(0, len(inmux.LEVELS) * inmux.PERIOD + 0.25e-9, 0.5e-9)


def staircase(time, shift=0.0, second=None):
    """The bench's PWL staircase evaluated on time."""
    text = inmux.staircase(inmux.LEVELS, shift, second)
    numbers = np.array([float(word) for word in text[4:-1].split()])
    return np.interp(time, numbers[0::2], numbers[1::2])


def record(ohm=200.0, drive=1.0, leak=2e-12):
    """A record of a switch of ohm whose gate sits drive above the channel while en0 is high."""
    channel = staircase(TIME)
    test = staircase(TIME, inmux.TEST_STEP, -inmux.TEST_STEP)
    vin = (channel * inmux.TEST_OHM + test * ohm) / (inmux.TEST_OHM + ohm)
    phase = TIME % inmux.PERIOD
    on = (phase > inmux.RISE + inmux.EDGE) & (phase < inmux.RISE + 2 * inmux.HALF + 1.5 * inmux.EDGE)
    result = {"time": TIME, "v(ch0)": channel, "v(vin)": vin, "v(test)": test,
              "v(xmux.vg0)": np.where(on, channel + drive, 0.0)}
    result.update({f"i(v{name})": np.full_like(TIME, leak) for name in inmux.OFF_LEVELS})
    return result


def test_known_resistance_and_gate_drive():
    values = inmux.figures(inmux.measure(record()))
    assert values["inmux_ron_max_ohm"] == pytest.approx(200.0, rel=1e-6)
    assert values["inmux_ron_min_ohm"] == pytest.approx(200.0, rel=1e-6)
    assert values["inmux_ron_spread_pct"] == pytest.approx(0.0, abs=1e-4)
    assert values["inmux_vgs_min_v"] == pytest.approx(1.0)
    assert values["inmux_off_current_pa"] == pytest.approx(2.0)
    assert values["inmux_on_ns"] == pytest.approx(0.5, abs=0.5)
    assert values["inmux_off_ns"] == pytest.approx(0.5, abs=0.5)


def test_resistance_that_rises_with_the_level():
    columns = record()
    ohm = 150 + 100 * (columns["v(ch0)"] - 0.15) / 0.8
    columns["v(vin)"] = (columns["v(ch0)"] * inmux.TEST_OHM + columns["v(test)"] * ohm) / (inmux.TEST_OHM + ohm)
    values = inmux.figures(inmux.measure(columns))
    assert values["inmux_ron_max_ohm"] == pytest.approx(250.0, rel=1e-3)
    assert values["inmux_ron_min_ohm"] == pytest.approx(150.0, rel=1e-3)


def test_switch_that_never_closes_fails():
    columns = record()
    columns["v(vin)"] = columns["v(test)"].copy()
    with pytest.raises(ValueError):
        inmux.measure(columns)


def test_gate_that_never_rises_fails():
    columns = record()
    columns["v(xmux.vg0)"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        inmux.measure(columns)


def test_short_record_fails():
    columns = {name: value[: len(TIME) // 2] for name, value in record().items()}
    with pytest.raises(ValueError):
        inmux.measure(columns)


def write(path, columns):
    names = ["time", *inmux.COLUMNS]
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_record_file_round_trip(tmp_path):
    write(tmp_path / "inmux.txt", record(ohm=220.0))
    columns = inmux.read_wrdata(tmp_path / "inmux.txt", inmux.COLUMNS)
    assert inmux.figures(inmux.measure(columns))["inmux_ron_max_ohm"] == pytest.approx(220.0, rel=1e-5)


def test_garbled_record_fails(tmp_path):
    write(tmp_path / "inmux.txt", record())
    path = tmp_path / "inmux.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        inmux.read_wrdata(path, inmux.COLUMNS)


def test_missing_column_fails(tmp_path):
    columns = record()
    write(tmp_path / "inmux.txt", columns)
    path = tmp_path / "inmux.txt"
    path.write_text(path.read_text().replace("v(xmux.vg0)", "v(xmux.vg1)", 1))
    with pytest.raises(ValueError):
        inmux.read_wrdata(path, inmux.COLUMNS)


def test_deck_drives_every_channel(tmp_path):
    deck = inmux.write_deck(tmp_path, "header.spice", "cells.spice")
    text = deck.read_text()
    assert "xmux vdd 0 en0 en1 en2 en3 ch0 ch1 ch2 ch3 vin inmux" in text
    for name in ["vch0", "vch1", "vch2", "vch3", "ven1", "ven2", "ven3"]:
        assert f"\n{name} " in text
    assert "set num_threads=1" in text
