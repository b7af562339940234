import re
from pathlib import Path

import pytest

import benches.current as current
import benches.current_slow as bench
from benches.current_slow import (check_edge, check_log, instantiated_cells, kit_cells, read_figures,
                                  slow_analog, slow_logic, slow_supply)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TCLK = 50e-9
SLOT = 8 * TCLK


# SUPPLY ARITHMETIC
def test_slow_logic_known_answer():
    # 32 pC per conversion and 100 fC per idle clock over 128 clocks of 50 ns
    figures = slow_logic(32e-12, 100e-15, TCLK)
    assert figures["logic_ua"] == pytest.approx(6.75, rel=1e-9)
    assert figures["logic_conv_pc"] == pytest.approx(32.0)
    assert figures["logic_clock_fc"] == pytest.approx(100.0)
    assert figures["logic_idle_clocks"] == 112


def test_idle_clocks_weigh_112_of_128():
    without_idle = slow_logic(64e-12, 1e-18, TCLK)["logic_ua"]
    idle_only = slow_logic(1e-18, 64e-12, TCLK)["logic_ua"]
    assert idle_only / without_idle == pytest.approx(112, rel=1e-4)


def test_slow_analog_known_answer():
    # 40 pC over slots 0 to 3, 4 pC in slot 4 and 3 pC in each of slots 5 to 15
    figures = slow_analog(40e-12, 4e-12, 3e-12, TCLK)
    assert figures["analog_conv_pc"] == pytest.approx(77.0)
    assert figures["analog_ua"] == pytest.approx(77e-12 / 6.4e-6 * 1e6, rel=1e-9)
    assert figures["analog_decision_slots"] == 11
    assert figures["analog_sampling_pc"] == pytest.approx(40.0)
    assert figures["analog_first_pc"] == pytest.approx(4.0)
    assert figures["analog_decision_pc"] == pytest.approx(3.0)


def test_later_decisions_weigh_eleven_slots():
    once = slow_analog(1e-18, 5e-12, 1e-18, TCLK)["analog_ua"]
    eleven = slow_analog(1e-18, 1e-18, 5e-12, TCLK)["analog_ua"]
    assert eleven / once == pytest.approx(11, rel=1e-4)


def test_supply_is_the_sum_of_its_parts():
    figures = slow_supply(slow_analog(40e-12, 4e-12, 3e-12, TCLK), slow_logic(32e-12, 100e-15, TCLK))
    assert figures["supply_ua"] == pytest.approx(figures["analog_ua"] + 6.75, rel=1e-9)
    assert {"analog_ua", "logic_ua", "analog_decision_pc", "logic_clock_fc"} <= set(figures)


@pytest.mark.parametrize("conversion, clock", [(-32e-12, 100e-15), (32e-12, -100e-15), (0.0, 100e-15)])
def test_logic_charge_of_the_wrong_sign_fails(conversion, clock):
    with pytest.raises(ValueError):
        slow_logic(conversion, clock, TCLK)


@pytest.mark.parametrize("charges", [(-40e-12, 4e-12, 3e-12), (40e-12, -4e-12, 3e-12),
                                     (40e-12, 4e-12, -3e-12), (40e-12, 4e-12, float("nan"))])
def test_analog_charge_of_the_wrong_sign_fails(charges):
    with pytest.raises(ValueError):
        slow_analog(*charges, TCLK)


# LOG READING
LOG = """No. of Data Rows : 3620
conv_start          =  9.753000e-07
conversion_charge_q =  -3.210000e-11 from=  9.753000e-07 to=  1.775300e-06
conversion_charge = 3.210000e-11
"""


def test_figures_are_read():
    assert read_figures(LOG, ["conversion_charge", "conv_start"]) == {
        "conversion_charge": pytest.approx(3.21e-11), "conv_start": pytest.approx(9.753e-7)}


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        read_figures(LOG, ["clock_charge"])


@pytest.mark.parametrize("line", ["conversion_charge = 3.2.1e-11", "conversion_charge = nan", "conversion_charge = "])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError):
        read_figures(line + "\n", ["conversion_charge"])


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError):
        read_figures(LOG + "conversion_charge = 4.0e-11\n", ["conversion_charge"])


@pytest.mark.parametrize("text", [
    "Error: unknown subckt: xctrl\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n",
    " meas tran slot_fall when v(trk_top)=0.6 fall=1 failed!\n",
])
def test_simulator_errors_fail(text):
    with pytest.raises(RuntimeError):
        check_log(LOG + text, "logic_idle")


def test_clean_log_passes():
    check_log(LOG, "logic_idle")


def test_window_edge_just_after_clock():
    edge = 575e-9
    check_edge("slot_edge", edge + 0.4e-9, edge, TCLK)


@pytest.mark.parametrize("shift", [-TCLK + 0.4e-9, TCLK + 0.4e-9, -0.1e-9])
def test_window_edge_out_of_step_fails(shift):
    with pytest.raises(ValueError):
        check_edge("slot_edge", 575e-9 + shift, 575e-9, TCLK)


# KIT CELLS
# The bench's cell list names only the project's blocks, so the kit cells of the control,
# the cosim wrapper and the output loads must come from the kit's library.
def test_instantiated_kit_cells_are_found():
    control = (CASES / "current_control.spice").read_text()
    assert instantiated_cells(control) == {"sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_lgcp_1"}


def test_kit_cells_are_copied_from_the_library():
    library = (CASES / "current_kit_library.spice").read_text()
    text = kit_cells({"sg13g2_inv_1", "sg13g2_buf_1"}, library)
    assert re.findall(r"(?im)^\.subckt\s+(\S+)", text) == ["sg13g2_buf_1", "sg13g2_inv_1"]
    assert text.lower().count(".ends") == 2


def test_cell_missing_from_the_library_fails():
    library = (CASES / "current_kit_library.spice").read_text()
    with pytest.raises(RuntimeError, match="sg13g2_dfrbp_1"):
        kit_cells({"sg13g2_inv_1", "sg13g2_dfrbp_1"}, library)


@pytest.fixture
def kit_project(tmp_path, monkeypatch):
    """A project whose control, cosim wrapper and fixture each use sg13g2_buf_1, a kit and a cell list."""
    project = tmp_path / "project"
    for path in ("build/synth/sar_ctrl.spice", "spice/sar_ctrl_cosim.spice", "benches/fixture.spice"):
        (project / path).parent.mkdir(parents=True, exist_ok=True)
        (project / path).write_text("xbuf a b vdd vss sg13g2_buf_1\n")
    library = tmp_path / "pdk" / bench.KIT_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text((CASES / "current_kit_library.spice").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    monkeypatch.setattr(bench, "ROOT", project)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_kit_include_adds_only_cells_the_netlist_lacks(kit_project):
    text = bench.kit_include(kit_project).read_text()
    assert re.findall(r"(?im)^\.subckt\s+(\S+)", text) == ["sg13g2_buf_1"]


def test_kit_include_path_holds_from_the_run_folder(kit_project, monkeypatch):
    # ngspice runs in the folder, so a relative include would point one level too deep
    (kit_project / "run").mkdir()
    monkeypatch.chdir(kit_project)
    assert bench.kit_include(Path("run")).is_absolute()


# DECK WINDOWS
def windows(text):
    """{name: (from, to)} in seconds of the supply integrals of a deck."""
    found = re.findall(r"meas tran (\w+)_q integ i\(vsupply\) from=(\S+)n to=(\S+)n", text)
    return {name: (float(start) * 1e-9, float(end) * 1e-9) for name, start, end in found}


def stop_time(text):
    return float(re.search(r"(?m)^\.tran \S+ (\S+)n", text).group(1)) * 1e-9


@pytest.fixture
def decks(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_analog_windows_make_one_slow_conversion(decks):
    text = bench.analog_deck(decks, decks / "kit_cells.spice")
    found = windows(text)
    start = bench.T0 + 16 * TCLK
    sampling, first, decision = found["sampling_charge"], found["first_charge"], found["decision_charge"]
    assert sampling[0] == pytest.approx(start)
    assert sampling[1] - sampling[0] == pytest.approx(4 * SLOT)
    assert first == pytest.approx((sampling[1], sampling[1] + SLOT))
    assert decision == pytest.approx((first[1], first[1] + SLOT))
    counted = (sampling[1] - sampling[0]) + (first[1] - first[0]) + 11 * (decision[1] - decision[0])
    assert counted == pytest.approx(16 * SLOT)
    assert stop_time(text) > decision[1]


def test_analog_idle_window_is_quiet_clocks_of_slot_5(decks):
    found = windows(bench.analog_deck(decks, decks / "kit_cells.spice"))
    decision = found["decision_charge"][0]
    assert found["idle_charge"] == pytest.approx((decision + 2 * TCLK, decision + 7 * TCLK))


def test_analog_deck_uses_the_cosim_control_alone(decks):
    text = bench.analog_deck(decks, decks / "kit_cells.spice")
    includes = re.findall(r'(?m)^\.include "(\S+)"', text)
    assert any(path.endswith("sar_ctrl_cosim.spice") for path in includes)
    assert not any(path.endswith("synth/sar_ctrl.spice") or path.endswith("/sar_ctrl.spice") for path in includes)
    assert ".nodeset v(xdut.cmp)=0 v(xdut.xcore.cmpb)={vdd}" in text


def test_analog_deck_runs_slow_from_conversion_1(decks):
    text = bench.analog_deck(decks, decks / "kit_cells.spice")
    rise = re.search(r"(?m)^vslow_src slow_src 0 pwl\(0 0 (\S+)n", text)
    assert bench.T0 < float(rise.group(1)) * 1e-9 < bench.T0 + 16 * TCLK


def edge_distance(time):
    """Distance to the nearest clock edge, rising at 25 ns and every 50 ns, falling in between."""
    phase = time % (TCLK / 2)
    return min(phase, TCLK / 2 - phase)


def test_conversion_window_is_one_conversion_between_clock_edges(decks):
    text = bench.conversion_deck(decks, decks / "kit_cells.spice")
    start, end = windows(text)["conversion_charge"]
    assert end - start == pytest.approx(16 * TCLK)
    assert start > bench.T0 + TCLK
    assert edge_distance(start) > 5e-9 and edge_distance(end) > 5e-9
    assert stop_time(text) > end


def test_idle_window_is_seven_clocks(decks):
    text = bench.idle_deck(decks, decks / "kit_cells.spice")
    start, end = [float(value) * 1e-9 for value in
                  re.search(r"integ i\(vsupply\) from=(\S+)n to=(\S+)n", text).groups()]
    assert end - start == pytest.approx(7 * TCLK)
    assert "idle_charge/7" in text


# FAST BENCH
def test_fast_supply_known_answer():
    # 80 pC in the analog window, 24 pC in the control, 7.5 pC from VREFT, all over 800 ns
    analog = {"supply_charge": 80e-12, "reference_charge": 7.5e-12, "refb_charge": -7e-12,
              "vcm_charge": 0.4e-12, "static_charge": 0.18e-12}
    figures = current.fast_supply(analog, 24e-12)
    assert figures["analog_ua"] == pytest.approx(100.0)
    assert figures["logic_ua"] == pytest.approx(30.0)
    assert figures["supply_ua"] == pytest.approx(130.0)
    assert figures["reference_ua"] == pytest.approx(9.375)
    assert figures["refb_ua"] == pytest.approx(-8.75)
    assert figures["logic_conv_pc"] == pytest.approx(24.0)
    assert figures["analog_static_ua"] == pytest.approx(20.0)


@pytest.mark.parametrize("supply, logic", [(-80e-12, 24e-12), (80e-12, -24e-12), (80e-12, float("nan"))])
def test_fast_charge_of_the_wrong_sign_fails(supply, logic):
    analog = {"supply_charge": supply, "reference_charge": 7.5e-12, "refb_charge": -7e-12,
              "vcm_charge": 0.4e-12, "static_charge": 0.18e-12}
    with pytest.raises(ValueError):
        current.fast_supply(analog, logic)


def test_fast_analog_deck_uses_the_cosim_control_and_starts_the_latch_resolved(decks):
    text = current.analog_deck(decks, decks / "kit_cells.spice")
    includes = re.findall(r'(?m)^\.include "(\S+)"', text)
    assert any(path.endswith("sar_ctrl_cosim.spice") for path in includes)
    assert not any(path.endswith("/sar_ctrl.spice") for path in includes)
    assert any(path.endswith("fixture.spice") for path in includes)
    fixture = (ROOT / "benches/fixture.spice").read_text()
    assert re.search(r"(?m)^\.nodeset v\(xdut\.cmp\)=0 v\(xdut\.xcore\.cmpb\)=\{vdd\}", fixture)
    assert re.search(r"(?m)^vslow_src slow_src 0 0$", text)


def test_fast_windows_are_one_conversion_between_clock_edges(decks):
    found = windows(current.analog_deck(decks, decks / "kit_cells.spice"))
    start, end = found["supply_charge"]
    assert end - start == pytest.approx(16 * TCLK)
    assert start > bench.T0 + TCLK
    assert edge_distance(start) > 5e-9 and edge_distance(end) > 5e-9
    assert re.findall(r"integ i\((\w+)\) from=(\S+) to=(\S+)", current.analog_deck(decks, decks / "kit_cells.spice"))[:4] == [
        (source, f"{start * 1e9:.6g}n", f"{end * 1e9:.6g}n") for source in ("vsupply", "vreft_src", "vrefb_src", "vcm_src")]


def test_fast_control_window_is_the_analog_window(decks):
    analog = windows(current.analog_deck(decks, decks / "kit_cells.spice"))["supply_charge"]
    logic = windows(bench.conversion_deck(decks, decks / "kit_cells.spice"))["conversion_charge"]
    assert logic == pytest.approx(analog)


def test_fast_static_window_is_late_in_the_high_half_of_slot_10(decks):
    start, end = windows(current.analog_deck(decks, decks / "kit_cells.spice"))["static_charge"]
    slot = bench.T0 + 10 * TCLK
    assert slot < start < end < slot + TCLK / 2


def test_fast_analog_run_stops_within_conversion_1(decks):
    # A second whole conversion would double the run
    text = current.analog_deck(decks, decks / "kit_cells.spice")
    assert current.END < stop_time(text) < bench.T0 + 1.5 * 16 * TCLK


def test_slow_analog_run_stops_after_slot_5(decks):
    # Two whole slow conversions would be 13 us of the converter
    text = bench.analog_deck(decks, decks / "kit_cells.spice")
    assert stop_time(text) < bench.T0 + 16 * TCLK + 6 * SLOT + TCLK


# NODE SHUNT
# Without it the kit-cell control stopped on the edge of its gated slot clock
@pytest.mark.parametrize("build", [bench.analog_deck, bench.conversion_deck, bench.idle_deck])
def test_slow_decks_shunt_every_node(decks, build):
    text = build(decks, decks / "kit_cells.spice")
    assert re.search(r"(?m)^\.options rshunt=1e12$", text)
    assert text.index(".options rshunt") < text.index(".tran")


def test_fast_analog_deck_shunts_every_node(decks):
    text = current.analog_deck(decks, decks / "kit_cells.spice")
    assert re.search(r"(?m)^\.options rshunt=1e12$", text)
    assert text.index(".options rshunt") < text.index(".tran")


# TOLERANCES
def test_control_run_over_a_conversion_is_at_3e_4(decks):
    text = bench.conversion_deck(decks, decks / "kit_cells.spice")
    assert re.search(r"(?m)^\.options reltol=3e-4$", text)
    assert text.index(".options reltol=3e-4") < text.index(".tran")


def test_control_run_over_a_conversion_caps_its_step_at_the_clock_edge(decks):
    text = bench.conversion_deck(decks, decks / "kit_cells.spice")
    assert re.search(r"(?m)^\.tran 2n [0-9.]+n 0 0\.5n$", text)


@pytest.mark.parametrize("build", [bench.analog_deck, current.analog_deck])
def test_analog_runs_are_at_1e_3(decks, build):
    assert re.search(r"(?m)^\.options reltol=1e-3$", build(decks, decks / "kit_cells.spice"))


# CHANNELS
def subckt_ports(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)\n(?!\+)", text)
    return found[1].replace("\n+", " ").split()


def test_control_alone_takes_the_control_pin_order():
    ports = subckt_ports((ROOT / "spice/sar_ctrl_cosim.spice").read_text(), "sar_ctrl")
    assert bench.PINS == ports
    assert bench.PINS[5:9] == ["chan0", "chan1", "scan", "cmp"]
    assert bench.OUTPUTS[-2:] == ["dout_chan0", "dout_chan1"]


@pytest.mark.parametrize("build", [bench.conversion_deck, bench.idle_deck])
def test_control_alone_converts_channel_0_with_scan_low(decks, build):
    text = build(decks, decks / "kit_cells.spice")
    for pin in ("chan0", "chan1", "scan"):
        assert re.search(rf"(?m)^v{pin}_src {pin}_src 0 0$", text)
        assert re.search(rf"(?m)^r{pin} {pin}_src {pin} 50$", text)
    assert re.search(r"(?m)^xctrl vdd 0 clk rst_n slow chan0 chan1 scan cmp trk_top .* dout_chan1 sar_ctrl$", text)
    for name in ("mux_en3", "dout_chan1"):
        assert re.search(rf"(?m)^xload_{name} load_{name} {name} vddload 0 sg13g2_inv_1$", text)


@pytest.mark.parametrize("build", [bench.analog_deck, current.analog_deck])
def test_converter_runs_take_channel_0_and_rest_the_others(decks, build):
    text = build(decks, decks / "kit_cells.spice")
    assert re.search(r"(?m)^vin0p_src in0p 0 \{cm\+x\*lsb/2\}$", text)
    assert re.search(r"(?m)^vin0n_src in0n 0 \{cm-x\*lsb/2\}$", text)
    for k in (1, 2, 3):
        for side in "pn":
            assert re.search(rf"(?m)^vin{k}{side}_src in{k}{side} 0 \{{cm\}}$", text)
    for pin in ("chan0", "chan1", "scan"):
        assert re.search(rf"(?m)^v{pin}_src {pin}_src 0 0$", text)
    assert not re.search(r"(?m)^v\w+ inp ", text)
