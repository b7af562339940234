import bisect
import os
import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alpsar.search import convert

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
PERIOD = 50.0
ALL_ONES = 0xFFFFF
FIELDS = ("trk_top", "trk_in", "drv_en", "cmp_clk", "mode", "valid", "dacp", "dacn", "dout", "mux_en", "dout_chan")


def reference(x4):
    trace = []
    code, decisions = convert(x4 / 4, trace=trace)
    first = lambda value: int(np.asarray(value).ravel()[0])
    return first(code), [first(d) for d in decisions], [first(t) for t in trace]


def search_path(x4):
    """Special paths of the search that an input takes."""
    code, decisions, trace = reference(x4)
    x = x4 / 4
    paths = set()
    if decisions[3]:
        paths.add("carry_d8")
    elif all(decisions[0:3]) and x > trace[3]:
        paths.add("all_ones_d8")
    if decisions[7]:
        paths.add("carry_d4")
    elif all(decisions[4:7]) and x > trace[7]:
        paths.add("all_ones_d4")
    if not paths:
        paths.add("no_carry")
    if code == 1023:
        paths.add("full_scale")
    if code == 0:
        paths.add("zero")
    return paths


def pick_inputs():
    by_path = {}
    for x4 in range(-2100, 2101, 3):
        for path in search_path(x4):
            by_path.setdefault(path, []).append(x4)
    chosen = []
    for path in sorted(by_path):
        members = by_path[path]
        chosen += [members[0], members[len(members) // 2], members[-1]]
    generator = random.Random(7)
    chosen += [generator.randint(-2100, 2100) for _ in range(12)]
    return chosen, by_path


# BUILD AND RUN
def compile_testbench(folder, design):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = folder / "sar_ctrl_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "sar_ctrl_tb", "-o", str(image),
               str(design), str(ROOT / "tests/sar_ctrl_tb.sv"),
               "-l", str(STDCELL / "sg13g2_udp.v"), "-l", str(STDCELL / "sg13g2_stdcell.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder, image


@pytest.fixture(scope="session")
def testbench(tmp_path_factory):
    return compile_testbench(tmp_path_factory.mktemp("control"), ROOT / "rtl/sar_ctrl.sv")


@pytest.fixture(scope="session")
def gate_testbench(tmp_path_factory):
    netlist = ROOT / "build/synth/sar_ctrl.v"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; run make synth")
    return compile_testbench(tmp_path_factory.mktemp("gates"), netlist)


def simulate(testbench, name, inputs, slow=0, reset_at=-1, chan=0, scan=0):
    folder, image = testbench
    cases = folder / f"{name}.txt"
    cases.write_text("".join(f"{x4}\n" for x4 in inputs))
    command = ["vvp", "-n", str(image), f"+cases={cases}", f"+conversions={len(inputs)}",
               f"+slow={slow}", f"+reset_at={reset_at}", f"+chan={chan}", f"+scan={scan}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    log = Log(result.stdout)
    log.chan, log.scan = chan, scan
    return log


class Log:
    def __init__(self, text):
        self.events, self.starts, self.resets, self.slow = [], [], [], []
        self.unknown = None
        self.chan, self.scan = 0, 0
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "E":
                self.events.append((float(words[1]), words[2:]))
            elif words[0] == "C":
                self.starts.append((float(words[1]), int(words[2])))
            elif words[0] == "R":
                self.resets.append((float(words[1]), words[2] == "1"))
            elif words[0] == "S":
                self.slow.append((float(words[1]), words[2] == "1"))
            elif line.startswith("unknown_outputs = "):
                self.unknown = int(line.split("=")[1])
        self.times = [time for time, _ in self.events]

    def at(self, time):
        index = bisect.bisect_right(self.times, time) - 1
        assert index >= 0, f"no output before {time} ns"
        words = self.events[index][1]
        values = {name: int(word, 16) for name, word in zip(FIELDS[6:8], words[6:8])}
        values.update({name: int(word) for name, word in zip(FIELDS[:6], words[:6])})
        values["dout"] = int(words[8])
        values["mux_en"] = int(words[9], 2)
        values["dout_chan"] = int(words[10])
        return values

    def level(self, series, time, initial=False):
        value = initial
        for moment, state in series:
            if moment < time:
                value = state
        return value

    def in_reset(self, start, end):
        if not self.level(self.resets, start):
            return True
        return any(start <= moment < end for moment, _ in self.resets)

    def rises(self, name, start, end):
        column = FIELDS.index(name)
        count, previous = 0, None
        for time, words in self.events:
            value = words[column]
            if start <= time < end and previous == "0" and value == "1":
                count += 1
            previous = value
        return count


def threshold(dacp):
    return sum((256 >> c) * (((dacp >> (2 * c)) & 1) + ((dacp >> (2 * c + 1)) & 1) - 1) for c in range(9))


def expected_phase(h, slot_clocks):
    clock, low = divmod(h, 2)
    slot, phase = divmod(clock, slot_clocks)
    return {
        "trk_top": int(slot < 3),
        "trk_in": int(slot_clocks <= h < 6 * slot_clocks + 1),
        "drv_en": int(h < slot_clocks or h >= 8 * slot_clocks),
        "cmp_clk": int(slot >= 4 and phase == slot_clocks - 1 and low == 1),
    }, slot


# CHECKS
def check_log(log, inputs):
    """Every failure of the timing rules and codes, as text."""
    failures = []
    if log.unknown != 0:
        failures.append(f"unknown outputs: {log.unknown}")

    for time, words in log.events:
        if log.level(log.resets, time) and "x" in "".join(words).lower():
            failures.append(f"{time}: unknown output after reset")
        if words[1] == "1" and words[2] == "1":
            failures.append(f"{time}: trk_in and drv_en both high")

    # reset holds the switches open for at least one slot
    for moment, high in log.resets:
        if not high:
            continue
        following = [start for start, _ in log.starts if start > moment]
        if following and following[0] - moment < PERIOD:
            failures.append(f"{moment}: no hold slot after reset")
        for time, words in log.events:
            if moment <= time < (following[0] if following else float("inf")):
                if words[0] == "1" or words[1] == "1" or words[9] != "0000":
                    failures.append(f"{time}: switch closed in the hold slot")
                if words[5] == "1" or words[8] != "0":
                    failures.append(f"{time}: valid or dout set before a whole conversion")

    previous_whole = False
    previous_input = None
    channel = previous_channel = 0
    for index, (start, x4) in enumerate(log.starts[:-1]):
        end = log.starts[index + 1][0]
        slow = log.level(log.slow, start)
        slot_clocks = 8 if slow else 1
        whole = not log.in_reset(start, end)
        first = index == 0 or log.in_reset(log.starts[index - 1][0], start)
        previous_channel = channel
        channel = log.chan if not log.scan else 0 if first else (channel + 1) % 4
        if first and any(start <= time < end and words[8] != "0" for time, words in log.events):
            failures.append(f"{start}: dout set in the first conversion after reset")
        if not whole:
            previous_whole = False
            continue
        if end - start != 16 * slot_clocks * PERIOD:
            failures.append(f"{start}: conversion lasts {end - start} ns")
            previous_whole = False
            continue

        code, _, trace = reference(x4)
        thresholds = {}
        for h in range(32 * slot_clocks):
            moment = start + (h + 0.5) * PERIOD / 2
            values = log.at(moment)
            expected, slot = expected_phase(h, slot_clocks)
            expected["mode"] = int(slow)
            expected["valid"] = int(previous_whole and h < 2)
            expected["mux_en"] = expected["trk_in"] << channel
            for name, value in expected.items():
                if values[name] != value:
                    failures.append(f"{moment}: {name} is {values[name]}, expected {value}")
            if h < slot_clocks and (values["dacp"], values["dacn"]) != (ALL_ONES, ALL_ONES):
                failures.append(f"{moment}: no precharge")
            if slot >= 4:
                if values["dacn"] != values["dacp"] ^ ALL_ONES:
                    failures.append(f"{moment}: dacn is not the complement of dacp")
                if values["dacp"] >> 18 != 0b01:
                    failures.append(f"{moment}: dummy not at mid")
                thresholds.setdefault(slot - 3, threshold(values["dacp"]))
        if [thresholds.get(k) for k in range(1, 13)] != trace:
            failures.append(f"{start}: thresholds {thresholds} differ from the reference {trace}")

        counts = {"trk_top": 1, "trk_in": 1, "drv_en": 1, "cmp_clk": 12, "valid": int(previous_whole)}
        for name, count in counts.items():
            seen = log.rises(name, start, end)
            if seen != count:
                failures.append(f"{start}: {name} rises {seen} times, expected {count}")

        if previous_whole:
            dout = log.at(start + 1.0)["dout"]
            wanted = reference(previous_input)[0]
            if dout != wanted:
                failures.append(f"{start}: code {dout} for input {previous_input / 4} LSB, expected {wanted}")
            dout_chan = log.at(start + 1.0)["dout_chan"]
            if dout_chan != previous_channel:
                failures.append(f"{start}: code from channel {dout_chan}, expected {previous_channel}")
        previous_whole, previous_input = True, x4
    return failures


def codes_checked(log):
    return sum(1 for index in range(1, len(log.starts) - 1)
               if not log.in_reset(log.starts[index - 1][0], log.starts[index][0]))


# TESTS
def test_inputs_take_every_path():
    _, by_path = pick_inputs()
    for path in ("no_carry", "carry_d8", "carry_d4", "all_ones_d8", "all_ones_d4", "full_scale", "zero"):
        assert by_path.get(path), path


def test_fast_mode(testbench):
    inputs, _ = pick_inputs()
    log = simulate(testbench, "fast", inputs)
    assert check_log(log, inputs) == []
    assert codes_checked(log) >= len(inputs) - 2


def test_slow_mode(testbench):
    inputs, _ = pick_inputs()
    log = simulate(testbench, "slow", inputs[::3], slow=1)
    assert check_log(log, inputs) == []
    assert codes_checked(log) >= len(inputs[::3]) - 2


def test_mode_changes_only_at_slot_0(testbench):
    inputs, _ = pick_inputs()
    log = simulate(testbench, "toggle", inputs[:10], slow=2)
    assert len({level for _, level in log.slow}) == 2
    assert check_log(log, inputs) == []


def test_reset_inside_a_conversion(testbench):
    inputs, _ = pick_inputs()
    log = simulate(testbench, "reset", inputs[:8], reset_at=3)
    assert sum(1 for _, high in log.resets if not high) == 1
    assert check_log(log, inputs) == []
    assert codes_checked(log) >= 4


def test_channel_pin_selects_the_enable(testbench):
    inputs, _ = pick_inputs()
    for chan in range(4):
        log = simulate(testbench, f"chan{chan}", inputs[:4], chan=chan)
        assert check_log(log, inputs) == []
        assert log.rises("trk_in", 0, float("inf")) >= 4


def test_scan_steps_through_the_channels_from_reset(testbench):
    # A reset in the fourth conversion restarts the scan at channel 0.
    inputs, _ = pick_inputs()
    log = simulate(testbench, "scan", inputs[:10], reset_at=3, chan=2, scan=1)
    assert check_log(log, inputs) == []
    assert codes_checked(log) >= 6


def test_checker_catches_a_wrong_channel(testbench):
    log = simulate(testbench, "wrong_channel", [400, -400, 40], chan=1)
    log.chan = 2
    assert any("channel" in failure or "mux_en" in failure for failure in check_log(log, []))


def test_checker_catches_a_wrong_code(testbench):
    log = simulate(testbench, "wrong", [400, -400, 40])
    corrupted = Log("")
    corrupted.__dict__.update(log.__dict__)
    corrupted.starts = [(time, x4 + 40) for time, x4 in log.starts]
    assert any("code" in failure for failure in check_log(corrupted, []))


def test_gate_level_netlist(gate_testbench):
    inputs, _ = pick_inputs()
    for name, slow, subset, scan in (("gates_fast", 0, inputs, 0), ("gates_toggle", 2, inputs[:8], 1)):
        log = simulate(gate_testbench, name, subset, slow=slow, chan=3, scan=scan)
        assert check_log(log, inputs) == []
        assert codes_checked(log) >= len(subset) - 3
