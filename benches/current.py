import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.current_slow import (INPUT, SLOTS, T0, TCLK, TIMING, TOLERANCE, check_edge,  # noqa: E402
                                  conversion_charge, conversion_deck, deck, kit_include, positive, project_file,
                                  read_figures, report, run, seconds, simulate, window_charge)

# The window opens a quarter clock into slot 1 of conversion 0, clear of the clock edges, and
# closes one conversion later. It holds the start of conversion 1 (array precharge from a
# finished search, dout load, valid) in place of the start of conversion 0 after reset, so it
# stands for a conversion after a settled one. The control run uses the same window.
START = T0 + TCLK + TCLK / 4
END = START + SLOTS * TCLK

# Late in the high half of slot 10 the array has settled and the latch is in reset, so only
# bias and leakage flow.
QUIET = (T0 + 10 * TCLK + 15e-9, T0 + 10 * TCLK + 24e-9)

SOURCES = {"supply": "vsupply", "reference": "vreft_src", "refb": "vrefb_src", "vcm": "vcm_src"}


def analog_deck(folder, kit):
    body = TOLERANCE + "\n" + TIMING + INPUT + f"""vslow_src slow_src 0 0

.save v(xdut.trk_top) v(valid) {" ".join(f"i({source})" for source in SOURCES.values())}
.tran 2n {seconds(END + 5e-9)}
"""
    control = (f"""meas tran track_1 when v(xdut.trk_top)=$&vhalf rise=2
meas tran valid_1 when v(valid)=$&vhalf rise=1
"""
               + "".join(window_charge(f"{name}_charge", START, END, source) for name, source in SOURCES.items())
               + window_charge("static_charge", *QUIET)
               + "print " + " ".join(f"{name}_charge" for name in [*SOURCES, "static"]) + "\n")
    files = [ROOT / "spice/alpsar.spice", ROOT / "spice/sar_ctrl_cosim.spice", ROOT / "benches/fixture.spice"]
    return deck("alpsar analog blocks over a fast conversion after a settled one",
                [kit] + [project_file(path, folder) for path in files], body, control)


def fast_supply(analog, logic_charge):
    """Currents in uA of one fast conversion from the analog run's charges and the control's charge."""
    for name in ("supply_charge", "static_charge"):
        positive(name, analog[name])
    positive("charge per conversion", logic_charge)
    window = END - START
    figures = {"analog_ua": 1e6 * analog["supply_charge"] / window,
               "logic_conv_pc": 1e12 * logic_charge,
               "logic_ua": 1e6 * logic_charge / window}
    figures["supply_ua"] = figures["analog_ua"] + figures["logic_ua"]

    # VREFB sinks charge, so its figure reads negative.
    for name in ("reference", "refb", "vcm"):
        figures[f"{name}_ua"] = 1e6 * analog[f"{name}_charge"] / window
    figures["analog_static_ua"] = 1e6 * analog["static_charge"] / (QUIET[1] - QUIET[0])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kit = kit_include(folder)
    logs = simulate(folder, {"logic_conversion": conversion_deck(folder, kit), "analog": analog_deck(folder, kit)})

    # trk_top rises at slot 0 of conversions 0 and 1, and valid once, at slot 0 of conversion 1
    names = ["track_1", "valid_1"] + [f"{name}_charge" for name in [*SOURCES, "static"]]
    analog = read_figures(logs["analog"], names)
    check_edge("track_1", analog["track_1"], T0 + SLOTS * TCLK, TCLK)
    check_edge("valid_1", analog["valid_1"], T0 + SLOTS * TCLK, TCLK)

    report(fast_supply(analog, conversion_charge(logs["logic_conversion"])))


if __name__ == "__main__":
    run(main, "current")
