import numpy as np
import pytest

from alpsar.record import NAMES, conversions, read_wrdata
from benches import codes_post, dc

VDD = 1.2
LSB = 1.6 / 1024


def write_record(path, codes, inputs, slow=0, channels=None, named=None):
    """Two-level waveforms of a converter: sample falls, then valid pulses with the code.

    Conversion k samples inputs[k] on channels[k] (channel 0 by default), every
    other channel sits at 0.55 V, and dout_chan names named[k] (channels[k] by default).
    """
    step = 1e-9
    channels = channels or [0] * len(codes)
    named = named or channels
    time = np.arange(0, 100 * len(codes) + 100) * step
    columns = {name: np.zeros_like(time) for name in NAMES}
    for channel in range(4):
        columns[f"in{channel}p"][:] = columns[f"in{channel}n"][:] = 0.55
    for k, (code, x, channel, name) in enumerate(zip(codes, inputs, channels, named)):
        base = 100 * k
        columns["sample"][(time >= base * step) & (time < (base + 10) * step)] = VDD
        window = (time >= (base - 50) * step) & (time < (base + 50) * step)
        columns[f"in{channel}p"][window] = 0.55 + x * LSB / 2
        columns[f"in{channel}n"][window] = 0.55 - x * LSB / 2
        pulse = (time >= (base + 60) * step) & (time < (base + 70) * step)
        columns["valid"][pulse] = VDD
        loaded = time >= (base + 60) * step
        for bit in range(10):
            columns[f"dout{bit}"][loaded] = VDD * ((code >> bit) & 1)
        for bit in range(2):
            columns[f"dout_chan{bit}"][loaded] = VDD * ((name >> bit) & 1)
    columns["slow"][:] = VDD * slow
    with open(path, "w") as handle:
        handle.write("time " + " ".join(NAMES) + "\n")
        for row in zip(time, *(columns[name] for name in NAMES)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_codes_and_inputs_are_paired(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [5, 1023, 512], [-100.5, 300.0, 0.5], slow=1)
    result = conversions(read_wrdata(path, NAMES), VDD, LSB)
    assert [code for _, code, _, _ in result] == [5, 1023, 512]
    assert [x for x, _, _, _ in result] == pytest.approx([-100.5, 300.0, 0.5], abs=1e-3)
    assert all(slow == 1 for _, _, slow, _ in result)
    assert all(channel == 0 for *_, channel in result)


def test_each_input_comes_from_its_own_channel(tmp_path):
    path = tmp_path / "record.txt"
    inputs = [-499.5, 509.5, -387.5, 484.5, -219.5]
    write_record(path, [12, 1021, 124, 996, 292], inputs, channels=[0, 1, 2, 3, 0])
    result = conversions(read_wrdata(path, NAMES), VDD, LSB)
    assert [channel for *_, channel in result] == [0, 1, 2, 3, 0]
    assert [x for x, *_ in result] == pytest.approx(inputs, abs=1e-3)


def test_a_wrong_channel_gives_the_wrong_input(tmp_path):
    # Conversion 1 samples channel 1, but dout_chan names channel 2, which sits at 0.55 V
    path = tmp_path / "record.txt"
    write_record(path, [12, 1021], [-499.5, 509.5], channels=[0, 1], named=[0, 2])
    result = conversions(read_wrdata(path, NAMES), VDD, LSB)
    assert result[1][3] == 2
    assert result[1][0] == pytest.approx(0.0, abs=1e-3)
    assert result[0][0] == pytest.approx(-499.5, abs=1e-3)


def test_bit_order_is_lsb_first(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [1, 512], [0, 0])
    assert [code for _, code, *_ in conversions(read_wrdata(path, NAMES), VDD, LSB)] == [1, 512]


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [5], [0])
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:50] + [text[50][:20]]) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(path, NAMES)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [5], [0])
    text = path.read_text().replace("e-0", "x-0", 1)
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, NAMES)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [5], [0])
    with pytest.raises(ValueError):
        read_wrdata(path, NAMES + ["dout10"])


@pytest.mark.parametrize("name", ["dout_chan1", "in3n"])
def test_a_record_without_a_channel_column_fails(tmp_path, name):
    path = tmp_path / "record.txt"
    write_record(path, [5], [0])
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(name, "unnamed")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=name):
        read_wrdata(path, NAMES)


def test_a_garbled_channel_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [5], [0], channels=[1])
    lines = path.read_text().splitlines()
    column = lines[0].split().index("dout_chan0")
    row = lines[80].split()
    row[column] = "1.2e+0x"
    lines[80] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        read_wrdata(path, NAMES)


def test_a_channel_bit_between_rails_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [5], [0], channels=[1])
    columns = read_wrdata(path, NAMES)
    columns["dout_chan0"] = columns["dout_chan0"] * 0.5
    with pytest.raises(ValueError, match="between the rails"):
        conversions(columns, VDD, LSB)


def test_record_without_conversion_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [], [])
    with pytest.raises(ValueError):
        conversions(read_wrdata(path, NAMES), VDD, LSB)


def test_bit_between_rails_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [5], [0])
    columns = read_wrdata(path, NAMES)
    columns["dout0"] = columns["dout0"] * 0.5
    with pytest.raises(ValueError):
        conversions(columns, VDD, LSB)


# CHANNEL OF THE CONVERTER BENCHES
def test_codes_of_channel_0_pass(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [12, 1021], [-499.5, 509.5])
    codes_post.check_channel(conversions(read_wrdata(path, NAMES), VDD, LSB))


@pytest.mark.parametrize("channels", [[0, 3], [1, 0]])
def test_a_code_from_another_channel_fails(tmp_path, channels):
    path = tmp_path / "record.txt"
    write_record(path, [12, 1021], [-499.5, 509.5], channels=channels)
    with pytest.raises(ValueError, match="channel"):
        codes_post.check_channel(conversions(read_wrdata(path, NAMES), VDD, LSB))


def test_dc_expects_the_scan_order():
    dc.check_channels([0, 1, 2, 3, 0, 1, 2, 3])


@pytest.mark.parametrize("channels", [[0, 1, 2, 3, 0, 1, 3, 2], [1, 1, 2, 3, 0, 1, 2, 3], [0] * 8])
def test_dc_fails_on_a_code_from_the_wrong_channel(channels):
    with pytest.raises(ValueError, match="channel"):
        dc.check_channels(channels)
