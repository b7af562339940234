import re
from pathlib import Path

import numpy as np
import pytest

from benches import stress

NETLIST = """
.subckt bootstrap vdd vss en vs vg
XMSW vs vg boot_bot vss sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p
XCB boot_top boot_bot cap_cmim w=16u l=16u m=1
.ends
.subckt topswitch vss top vcm vg
XMTOP top vg vcm vss sg13_lv_nmos w=2u l=0.13u
.ends
.subckt dacdrv_64 vdd vss vin vg bp
XMSW bp vg vin vss sg13_lv_nmos w=0.4u l=0.13u
XMPD bp pgate vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends
.subckt bootstrap_mux vdd vss en vs vg
XMSW vs vg boot_bot vss sg13_lv_nmos w=0.6u l=0.13u
XCB boot_top boot_bot cap_cmim w=14u l=14u m=1
.ends
.subckt inmux vdd vss en0 ch0 vin
xboot0 vdd vss en0 ch0 vg0 bootstrap_mux
XMSW0 vin vg0 ch0 vss sg13_lv_nmos w=6u l=0.13u
.ends
.subckt core vdd vss ch0p vinp vcm trk mux_en0
xmux vdd vss mux_en0 ch0p vinp inmux
xboot vdd vss trk vinp vgp bootstrap
xtop vss topp vcm vgp topswitch
xdrv vdd vss vinp vgp bp0 dacdrv_64
xbuf trkb trk vdd vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt adc vdd vss ch0p vcm clk
xcore vdd vss ch0p vinp vcm trk mux_en0 core
.ends
"""
TOP = "xdut vdd 0 ch0p vcm clk adc\n"


def devices(text=NETLIST + TOP):
    return {device.path: device for device in stress.find_devices(*stress.parse_netlist([text]))}


# NETLIST

def test_terminals_map_to_hierarchical_nodes():
    found = devices()
    assert found["xdut.xcore.xboot.xmsw"].nodes == {
        "d": "xdut.vinp", "g": "xdut.xcore.vgp", "s": "xdut.xcore.xboot.boot_bot", "b": "0"}
    assert found["xdut.xcore.xmux.xmsw0"].nodes == {
        "d": "xdut.vinp", "g": "xdut.xcore.xmux.vg0", "s": "ch0p", "b": "0"}
    assert found["xdut.xcore.xmux.xboot0.xmsw"].nodes["g"] == "xdut.xcore.xmux.vg0"
    assert found["xdut.xcore.xtop.xmtop"].nodes["d"] == "xdut.xcore.topp"
    assert found["xdut.xcore.xdrv.xmpd"].nodes["g"] == "xdut.xcore.xdrv.pgate"
    assert found["xdut.xcore.xdrv.xmpd"].nodes["s"] == "vdd"


def test_only_stressed_cells_are_taken():
    found = devices()
    assert sorted(found) == ["xdut.xcore.xboot.xmsw", "xdut.xcore.xdrv.xmpd",
                             "xdut.xcore.xdrv.xmsw", "xdut.xcore.xmux.xboot0.xmsw",
                             "xdut.xcore.xmux.xmsw0", "xdut.xcore.xtop.xmtop"]
    assert {path: device.group for path, device in found.items()}["xdut.xcore.xdrv.xmsw"] == "driver"
    assert found["xdut.xcore.xtop.xmtop"].group == "switch"
    assert found["xdut.xcore.xboot.xmsw"].group == "boot"


def test_multiplexer_bootstraps_are_in_the_mux_group():
    found = devices()
    assert found["xdut.xcore.xmux.xmsw0"].group == "mux"
    assert found["xdut.xcore.xmux.xboot0.xmsw"].group == "mux"


def test_first_definition_is_kept():
    later = ".subckt topswitch vss top vcm vg\nXMOTHER top vg vcm vss sg13_lv_nmos w=2u l=0.13u\n.ends\n"
    found = stress.find_devices(*stress.parse_netlist([NETLIST, later + TOP]))
    assert "xdut.xcore.xtop.xmtop" in {device.path for device in found}


def test_unknown_cell_inside_a_stressed_cell_fails():
    with pytest.raises(ValueError):
        devices(NETLIST.replace("sg13_lv_pmos", "sg13_lv_pmoss") + TOP)


def test_wrong_node_count_fails():
    with pytest.raises(ValueError):
        devices(NETLIST.replace("xtop vss topp vcm vgp topswitch", "xtop vss topp vgp topswitch") + TOP)


def test_missing_ends_fails():
    with pytest.raises(ValueError):
        stress.parse_netlist([NETLIST.rsplit(".ends", 1)[0] + TOP])


# MEASUREMENT

def columns(time, **nodes):
    result = {"time": time, "rst_n": np.where(time >= 20e-9, 1.32, 0.0)}
    result.update({name: np.broadcast_to(value, time.shape).astype(float) for name, value in nodes.items()})
    return result


def device(name, group, d, g, s):
    return stress.Device(name, group, {"d": d, "g": g, "s": s, "b": "0"})


TIME = np.linspace(0, 100e-9, 1001)


def test_known_stress_and_its_time():
    gate = 0.15 + 2.05 * np.exp(-((TIME - 60e-9) / 5e-9) ** 2)
    record = columns(TIME, drain=1.0, gate=gate, source=0.15)
    (volts, _, pair, at), = stress.device_stress([device("m1", "boot", "drain", "gate", "source")], record, 20e-9)
    assert volts == pytest.approx(2.05, abs=1e-3)
    assert pair == "g-s"
    assert at == pytest.approx(60e-9, abs=0.2e-9)


def test_negative_gate_drain_voltage_counts():
    record = columns(TIME, drain=1.0, gate=0.2, source=0.6)
    (volts, _, pair, _), = stress.device_stress([device("m1", "driver", "drain", "gate", "source")], record, 0)
    assert volts == pytest.approx(0.8)
    assert pair == "g-d"


def test_ground_terminal_reads_zero():
    record = columns(TIME, drain=1.25, gate=0.3)
    (volts, _, pair, _), = stress.device_stress([device("m1", "driver", "drain", "gate", "0")], record, 0)
    assert volts == pytest.approx(1.25)
    assert pair == "d-s"


def test_spike_before_reset_release_is_ignored():
    gate = np.where((TIME > 4e-9) & (TIME < 6e-9), 3.0, 0.5)
    record = columns(TIME, drain=0.0, gate=gate, source=0.0)
    start = stress.reset_release(record, 1.32)
    assert start == pytest.approx(20e-9, abs=0.1e-9)
    (volts, _, _, _), = stress.device_stress([device("m1", "boot", "drain", "gate", "source")], record, start)
    assert volts == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    record = columns(TIME, high=1.5, low=1.3, middle=1.35)
    listed = [device("a", "boot", "high", "0", "0"), device("b", "boot", "low", "0", "0"),
              device("c", "switch", "middle", "0", "0"), device("d", "driver", "low", "0", "0"),
              device("e", "mux", "middle", "low", "0")][::order]
    values = stress.figures(stress.device_stress(listed, record, 0), 1.32)
    assert values["stress_boot_v"] == pytest.approx(1.5)
    assert values["stress_switch_v"] == pytest.approx(1.35)
    assert values["stress_driver_v"] == pytest.approx(1.3)
    assert values["stress_mux_v"] == pytest.approx(1.35)
    assert values["stress_max_v"] == pytest.approx(1.5)
    assert values["oxide_margin_v"] == pytest.approx(-0.08)


def test_worst_multiplexer_device_sets_the_margin():
    record = columns(TIME, high=1.5, low=1.3, gate=np.where(TIME > 50e-9, 2.2, 0.0))
    listed = [device("a", "boot", "high", "0", "0"), device("c", "switch", "low", "0", "0"),
              device("d", "driver", "low", "0", "0"), device("e", "mux", "low", "gate", "0")]
    values = stress.figures(stress.device_stress(listed, record, 0), 1.32)
    assert values["stress_mux_v"] == pytest.approx(2.2)
    assert values["oxide_margin_v"] == pytest.approx(1.42 - 2.2)


def test_empty_group_fails():
    record = columns(TIME, high=1.5)
    with pytest.raises(ValueError):
        stress.figures(stress.device_stress([device("a", "boot", "high", "0", "0")], record, 0), 1.32)


def test_missing_node_fails():
    with pytest.raises(ValueError):
        stress.device_stress([device("a", "boot", "high", "0", "0")], columns(TIME), 0)


def test_reset_never_released_fails():
    record = columns(TIME)
    record["rst_n"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        stress.reset_release(record, 1.32)


# RECORD

def write_chunk(path, time, names):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for k, at in enumerate(time):
            handle.write(" ".join(f"{value:.8e}" for value in [at, *(0.1 * k for _ in names)]) + "\n")


def write_record(folder, nodes, time):
    names = sorted(nodes)
    write_chunk(folder / "stress_reset.txt", time, ["rst_n"])
    count = (len(names) + stress.CHUNK - 1) // stress.CHUNK
    for k in range(count):
        write_chunk(folder / f"stress_{k:02d}.txt", time, names[k * stress.CHUNK:(k + 1) * stress.CHUNK])
    return count


NODES = {f"xdut.n{k}" for k in range(30)}


def test_record_is_joined_across_files(tmp_path):
    count = write_record(tmp_path, NODES, np.arange(5) * 1e-9)
    assert count == 2
    record = stress.read_record(tmp_path, NODES, count)
    assert set(record) == NODES | {"time", "rst_n"}
    assert record["xdut.n29"][3] == pytest.approx(0.3)


def test_other_time_base_fails(tmp_path):
    count = write_record(tmp_path, NODES, np.arange(5) * 1e-9)
    write_chunk(tmp_path / "stress_01.txt", np.arange(5) * 2e-9, sorted(NODES)[stress.CHUNK:])
    with pytest.raises(ValueError):
        stress.read_record(tmp_path, NODES, count)


def test_garbled_number_fails(tmp_path):
    count = write_record(tmp_path, NODES, np.arange(5) * 1e-9)
    path = tmp_path / "stress_00.txt"
    path.write_text(path.read_text().replace("e-09", "x-09", 1))
    with pytest.raises(ValueError):
        stress.read_record(tmp_path, NODES, count)


def test_missing_file_fails(tmp_path):
    count = write_record(tmp_path, NODES, np.arange(5) * 1e-9)
    (tmp_path / "stress_01.txt").unlink()
    with pytest.raises(OSError):
        stress.read_record(tmp_path, NODES, count)


def test_missing_column_fails(tmp_path):
    count = write_record(tmp_path, NODES, np.arange(5) * 1e-9)
    with pytest.raises(ValueError):
        stress.read_record(tmp_path, NODES | {"xdut.n30"}, count)


# INPUTS

def levels(side):
    lines = stress.input_sources()
    return [float(line.split()[-1]) for line in lines if line.split()[1].endswith(side)]


def test_channels_sit_at_full_scale_of_alternating_sign():
    assert levels("p") == pytest.approx([0.1504, 0.9496, 0.1504, 0.9496], abs=1e-4)
    assert np.add(levels("p"), levels("n")) == pytest.approx([1.1] * 4)


def test_sources_drive_the_fixture_nodes():
    nodes = [line.split()[1] for line in stress.input_sources()]
    assert sorted(nodes) == sorted(f"in{k}{side}" for k in range(4) for side in "pn")


def test_scan_takes_channels_of_opposite_sign_in_turn():
    signs = np.sign(stress.CHANNELS[:stress.CONVERSIONS])
    assert list(signs) == [-1, 1, -1]
    assert stress.TSTOP == pytest.approx(stress.T0 + 3.5 * stress.TCONV)


def test_deck_drives_scan_and_channel_pins(tmp_path):
    deck, _ = stress.write_deck(tmp_path, "header.spice", "cells.spice", {"xdut.n1"})
    text = deck.read_text()
    assert "vscan_src scan_src 0 {vdd}" in text
    assert "vchan0_src chan0_src 0 0" in text and "vchan1_src chan1_src 0 0" in text
    assert "vin3n_src in3n 0" in text


# FLOATING INPUT NODES

def floating_record(vinp, vinn, track):
    return columns(TIME, **{stress.TRACK: track, stress.FLOATING[0]: vinp, stress.FLOATING[1]: vinn})


TRACKING = np.where((TIME > 30e-9) & (TIME < 40e-9) | (TIME > 80e-9), 1.2, 0.0)


def test_known_drop_and_kick_while_the_multiplexer_is_open():
    drop = np.where(TIME > 45e-9, 0.8, 0.0)
    kick = np.where((TIME > 65e-9) & (TIME < 70e-9), 0.03, 0.0)
    vinp = 0.95 - drop - kick
    vinn = 0.15 + np.where(TIME > 80e-9, 0.8, 0.0) + kick / 2
    values = stress.floating_excursion(floating_record(vinp, vinn, TRACKING), 1.2, 20e-9)
    assert values["float_drop_v"] == pytest.approx(0.8)
    assert values["float_kick_v"] == pytest.approx(0.03, abs=1e-6)
    assert values["float_min_v"] == pytest.approx(0.12)
    assert values["float_max_v"] == pytest.approx(0.95)


def test_tracking_moves_are_not_kicks():
    vinn = np.where(TIME > 80e-9, 0.95, 0.15)
    values = stress.floating_excursion(floating_record(0.55, vinn, TRACKING), 1.2, 20e-9)
    assert values["float_kick_v"] == pytest.approx(0.0, abs=1e-9)
    assert values["float_drop_v"] == pytest.approx(0.0, abs=1e-9)


def test_opening_shorter_than_the_turn_off_fails():
    track = np.where((TIME > 30e-9) & (TIME < 40e-9) | (TIME > 50e-9), 1.2, 0.0)
    with pytest.raises(ValueError):
        stress.floating_excursion(floating_record(0.55, 0.55, track), 1.2, 20e-9)


def test_input_switches_that_never_open_fail():
    with pytest.raises(ValueError):
        stress.floating_excursion(floating_record(0.55, 0.55, np.zeros_like(TIME)), 1.2, 20e-9)


def test_missing_floating_node_fails():
    record = floating_record(0.55, 0.55, TRACKING)
    del record[stress.FLOATING[1]]
    with pytest.raises(ValueError):
        stress.floating_excursion(record, 1.2, 20e-9)


# KIT CELLS

LIBRARY = (Path(__file__).parent / "cases" / "stress_library.spice").read_text()
CONTROL = ".subckt ctrl vdd vss clk\nxbuf clk_cell clk vdd vss sg13g2_buf_1\n.ends\n"
LOADS = "xctrl vdd 0 clk ctrl\nxload load dout vdd 0 sg13g2_inv_1\n"


def kit_names(blocks):
    return [block.split()[1] for block in blocks]


def test_kit_cells_used_and_undefined_are_copied():
    blocks = stress.kit_cells(*stress.parse_netlist([NETLIST + CONTROL + TOP + LOADS]), LIBRARY)
    assert kit_names(blocks) == ["sg13g2_buf_1", "sg13g2_inv_1"]
    assert blocks[0].rstrip().endswith(".ends")
    assert "XN1 X net1" in blocks[0]


def test_kit_cell_already_defined_is_not_copied():
    defined = ".subckt sg13g2_inv_1 y a vdd vss\n.ends\n"
    blocks = stress.kit_cells(*stress.parse_netlist([defined, NETLIST + CONTROL + TOP + LOADS]), LIBRARY)
    assert kit_names(blocks) == ["sg13g2_buf_1"]


def test_kit_cell_missing_from_library_fails():
    with pytest.raises(ValueError):
        stress.kit_cells(*stress.parse_netlist([NETLIST + CONTROL + TOP + LOADS]),
                         LIBRARY.replace("sg13g2_inv_1", "sg13g2_inv_2"))


def test_deck_carries_the_kit_cells(tmp_path):
    blocks = stress.kit_cells(*stress.parse_netlist([NETLIST + CONTROL + TOP + LOADS]), LIBRARY)
    deck, count = stress.write_deck(tmp_path, "header.spice", "cells.spice", {"xdut.n1", "vdd"}, blocks)
    text = deck.read_text().lower()
    assert count == 1
    assert text.index(".subckt sg13g2_buf_1") < text.index(".subckt alpsar_core")
    assert text.count(".subckt sg13g2_inv_1") == 1
