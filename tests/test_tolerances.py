import re
from pathlib import Path

import pytest

from benches import stress

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def options(text):
    return " ".join(re.findall(r"(?m)^\.options (.*)$", text))


# CONVERTER DECKS
# ngspice cuts trtol to 1 in decks with XSPICE devices; dc and transfer restore 7, and modes,
# which stopped at 7 with the multiplexer, sets 3.
@pytest.mark.parametrize("deck, trtol", [("dc.sp", 7), ("transfer.sp", 7), ("modes.sp", 3)])
def test_converter_decks_set_their_trtol(deck, trtol):
    assert f"xtrtol={trtol}" in options((BENCHES / deck).read_text()).split()


@pytest.mark.parametrize("deck", ["dc.sp", "transfer.sp", "modes.sp"])
def test_converter_decks_cap_the_step_at_half_a_clock(deck):
    tran = re.search(r"(?m)^\.tran 0\.5n \S+ 0 (\S+)$", (BENCHES / deck).read_text())
    assert tran[1] == "25n"


def test_modes_runs_at_one_trtol_from_the_start():
    text = (BENCHES / "modes.sp").read_text() + (BENCHES / "record.spice").read_text()
    assert "resume" not in text and "stop when" not in text


# COMPARATOR SEARCH
def control_values(text):
    """The numbers that a deck's control block sets with let, by name."""
    control = re.search(r"(?s)\.control\n(.*?)\.endc", text)
    if not control:
        raise ValueError("the deck has no control block")
    return {name: float(value) for name, value in re.findall(r"(?m)^let (\w+) = ([-+.\deE]+)$", control.group(1))}


def test_offset_search_spans_200_mv_in_steps_of_at_most_half_a_millivolt():
    values = control_values((BENCHES / "comparator.sp").read_text())
    assert values["span"] == pytest.approx(0.2)
    assert 0.3e-3 < values["span"] / 2 ** values["steps"] < 0.5e-3


def test_each_search_step_runs_15_ns_with_a_2_ns_cap():
    text = (BENCHES / "comparator_search.spice").read_text()
    assert re.findall(r"(?m)^\s*tran (.*)$", text) == ["0.5n 15n 0 2n"]


def test_a_deck_without_a_control_block_fails():
    with pytest.raises(ValueError):
        control_values("comparator\nlet steps = 9\n.end\n")


# STRESS
def test_stress_keeps_trtol_1(tmp_path):
    deck, _ = stress.write_deck(tmp_path, "header.spice", "cells.spice", {"vinp"})
    text = deck.read_text()
    assert "xtrtol" not in text
    assert re.search(r"(?m)^\.options method=gear reltol=1e-4$", text)
